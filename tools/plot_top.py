#!/usr/bin/env python3
"""Plot the top bench's outputs after lock, and the search's replica against N0, to a PNG.

usage: plot_top.py TOP_WAVEFORM OUTPUT_PNG TITLE
Generator of doc/top_tt_0p5ghz.png (from the top bench's top.txt of a signoff run).
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from vq import measure  # noqa: E402


def main(argv):
    waves = measure.read_wrdata(argv[0])
    time = waves["time"] * 1e9
    vdd = float(np.median(measure.wave(waves, "avdd")))
    done = measure.crossings(time, measure.wave(waves, "cal_done"), vdd / 2)
    start = done[-1] + 4.0 if done.size else time[-1] - 8.0
    window = (time > start) & (time < start + 4.0)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=False)
    for name in ("ck0", "ck90", "ck180", "ck270"):
        top.plot(time[window], measure.wave(waves, name)[window], label=name, linewidth=1)
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=7, ncol=4)
    top.set_title(argv[2], fontsize=9)
    search = time < (done[-1] + 2 if done.size else time[-1])
    bottom.plot(time[search], measure.wave(waves, "cal_done")[search], label="cal_done", linewidth=1)
    bottom.plot(time[search], measure.wave(waves, "rst_n")[search], label="rst_n", linewidth=1)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
