#!/usr/bin/env python3
"""Plots of the datasheet from the figures and waveforms of one sign-off run.

usage: plot_datasheet.py SIGNOFF_DIR OUTPUT_DIR
SIGNOFF_DIR is a `signoff run` folder of vicinal_quad (build/signoff/vicinal_quad). Generator of
doc/datasheet_corners.png, doc/datasheet_calibration.png and doc/datasheet_interp.png.
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vq import measure  # noqa: E402

CORNERS = ("tt", "ss", "ff")
FREQUENCIES = (500e6, 800e6)


def row_values(table, row):
    """{(corner, fclk): value} of one row of spec/values.csv."""
    values = {}
    for entry in table:
        if entry["row"] != row:
            continue
        match = re.fullmatch(r"(\w+) fclk=([0-9.e+]+)", entry["where"])
        if match:
            values[(match.group(1), float(match.group(2)))] = float(entry["value"])
    return values


def corners_plot(table, output):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3))
    rows = (("phase_error", "phase error (deg)", (0, 4)), ("duty_i", "duty cycle I (%)", (47, 53)),
            ("duty_q", "duty cycle Q (%)", (47, 53)))
    width = 0.35
    for axis, (row, label, limits) in zip(axes, rows):
        values = row_values(table, row)
        if not values:
            raise SystemExit(f"no values of row {row}")
        for offset, fclk in zip((-width / 2, width / 2), FREQUENCIES):
            heights = [values.get((corner, fclk), np.nan) for corner in CORNERS]
            axis.bar(np.arange(len(CORNERS)) + offset, heights, width, label=f"{fclk / 1e9:g} GHz")
        for limit in limits:
            if limit:
                axis.axhline(limit, color="red", linewidth=0.8, linestyle="--")
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_ylabel(label)
        if row != "phase_error":
            axis.set_ylim(46, 54)
    axes[0].legend(fontsize=7)
    figure.suptitle("after calibration, extracted interpolator core, other blocks schematic",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def calibration_plot(waveform, output):
    waves = measure.read_wrdata(waveform)
    time = waves["time"]
    vdd = float(np.median(measure.wave(waves, "avdd")))
    level = vdd / 2
    rows = measure.trial_table(time, measure.wave(waves, "tap_bus"), measure.wave(waves, "code_bus"),
                               measure.wave(waves, "pd_en"), measure.wave(waves, "early"),
                               measure.wave(waves, "late"), measure.wave(waves, "d"),
                               measure.wave(waves, "n0"), level)
    done = measure.crossings(time, measure.wave(waves, "cal_done"), level)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    ns = time * 1e9
    upper.step(ns, measure.wave(waves, "code_bus"), where="post", label="code", linewidth=1)
    upper.step(ns, 10 * measure.wave(waves, "tap_bus"), where="post", label="10 x tap", linewidth=1)
    upper.set_ylabel("setting")
    upper.legend(fontsize=7, loc="upper right")
    starts = [row["start"] * 1e9 for row in rows if row["residue"] is not None]
    residues = [row["residue"] * 1e12 for row in rows if row["residue"] is not None]
    colours = ["tab:blue" if row["early"] else "tab:orange" if row["late"] else "grey"
               for row in rows if row["residue"] is not None]
    lower.scatter(starts, residues, c=colours, s=14)
    lower.axhline(0, color="black", linewidth=0.6)
    lower.set_ylabel("D - N0 (ps)")
    lower.set_xlabel("time (ns); blue early, orange late")
    for axis in (upper, lower):
        for edge in done[:1]:
            axis.axvline(edge * 1e9, color="green", linewidth=0.8, linestyle=":")
    upper.set_title("search at tt, 0.8 GHz (top bench, done dotted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def interp_table(text):
    """E(spacing) of each interpolator and edge from a model parameter file: e_step_ps, e_points
    and lines e_<i|q>_<rise|fall>_<k>_ps. Returns (spacings in ps, {label: offsets in ps})."""
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2:
            try:
                values[parts[0]] = float(parts[1])
            except ValueError:
                continue
    if "e_step_ps" not in values or "e_points" not in values:
        raise SystemExit("the parameter file has no interpolator table")
    points = int(values["e_points"])
    spacings = [k * values["e_step_ps"] for k in range(points)]
    curves = {}
    for path in ("i", "q"):
        for edge in ("rise", "fall"):
            names = [f"e_{path}_{edge}_{k}_ps" for k in range(points)]
            if any(name not in values for name in names):
                raise SystemExit(f"the parameter file misses part of E of {path} {edge}")
            curves[f"{path.upper()}, {edge}"] = [values[name] for name in names]
    return spacings, curves


def interp_plot(parameters, output):
    """The interpolators' offset from the midpoint against the input spacing, E(s), as the model's
    parameter file of the corner holds it."""
    spacings, curves = interp_table(Path(parameters).read_text())
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for label, offsets in curves.items():
        axis.plot(spacings, offsets, marker="o", markersize=2.5, linewidth=1, label=label)
    axis.set_xlabel("input spacing (ps)")
    axis.set_ylabel("E: output - midpoint - tpi (ps)")
    axis.set_title("interpolator transfer at tt (model bench's pi_quad run, extracted)", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    run, out = Path(argv[0]), Path(argv[1])
    with open(run / "spec" / "values.csv") as handle:
        table = list(csv.DictReader(handle))
    corners_plot(table, out / "datasheet_corners.png")
    calibration_plot(run / "spec" / "top" / "tt_fclk_800000000.0" / "top.txt",
                     out / "datasheet_calibration.png")
    parameters = sorted((run / "spec" / "model").glob("tt*/params.txt"))
    if not parameters:
        raise SystemExit("no model parameter file of tt in the run")
    interp_plot(parameters[0], out / "datasheet_interp.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
