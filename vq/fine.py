"""Fine-delay mismatch Dt' - Dt of the delay line in place, from the fine bench's waveform.

Dt is B - A across DF1 and Dt' is D - C across DF2, each on like edges. Each also carries the
skew of the complementary rails that feed its fine delay, which changes sign from the rising to
the falling transition, so the mean over both transitions leaves the fine delays' own difference.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from vq import measure
from vq.measure import MeasureError

SETTLE_PERIODS = 3


def link_delay(time, first, second, level, rising, start, end, clock_period):
    """Mean delay from each edge of first within [start, end] to second's nearest like edge.
    The rails that feed a fine delay can be skewed by more than its own delay, so the nearest
    edge may come first; it must lie within half a period."""
    first_edges = measure.crossings(time, first, level, rising)
    second_edges = measure.crossings(time, second, level, rising)
    first_edges = first_edges[(first_edges >= start) & (first_edges <= end)]
    if first_edges.size == 0 or second_edges.size == 0:
        raise MeasureError("no edge to pair in the measured window")
    delays = []
    for edge in first_edges:
        nearest = second_edges[np.argmin(np.abs(second_edges - edge))]
        if abs(nearest - edge) >= clock_period / 2:
            raise MeasureError(f"no like edge within half a period of {edge * 1e9:.3f} ns")
        delays.append(nearest - edge)
    return float(np.mean(delays))


def fine_mismatch_ps(time, a, b, c, d, level, clock_period, settle_periods=SETTLE_PERIODS):
    """Dt' - Dt in ps, averaged over the rising and the falling transition, from the edges of A
    and C after settle_periods and at least half a period before the end of the waveform."""
    time = np.asarray(time, dtype=float)
    start = settle_periods * clock_period
    end = time[-1] - clock_period / 2
    if end <= start:
        raise MeasureError("the waveform ends before the measured window")
    figures = {}
    for name, rising in (("rise", True), ("fall", False)):
        dt = link_delay(time, a, b, level, rising, start, end, clock_period)
        dtp = link_delay(time, c, d, level, rising, start, end, clock_period)
        figures[f"dt_{name}_ps"] = dt * 1e12
        figures[f"dtp_{name}_ps"] = dtp * 1e12
    figures["fine_mismatch_ps"] = (figures["dtp_rise_ps"] + figures["dtp_fall_ps"]
                                   - figures["dt_rise_ps"] - figures["dt_fall_ps"]) / 2
    return figures


def fine_figures(path, clock_period):
    waves = measure.read_wrdata(path)
    time = waves["time"]
    nodes = [measure.wave(waves, f"xcore.{node}") for node in ("a", "b", "c", "d")]
    level = float(np.max(nodes[0])) / 2
    return fine_mismatch_ps(time, *nodes, level, clock_period)


def logged_fclk(text):
    """The clock that the deck echoes as fine_fclk_hz; exactly one positive value."""
    values = re.findall(r"(?m)^fine_fclk_hz = ([-+0-9.eE]+)\s*$", text)
    if len(values) != 1:
        raise MeasureError(f"the log holds {len(values)} values of fine_fclk_hz, expected one")
    fclk = float(values[0])
    if not fclk > 0:
        raise MeasureError(f"fine_fclk_hz is {values[0]}")
    return fclk


def main(argv):
    """python3 -m vq.fine [FOLDER]: fine.txt and run.log of a fine-bench run, in $SIGNOFF_DIR
    unless a folder is given."""
    if len(argv) > 1:
        print("usage: python3 -m vq.fine [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        try:
            log = (folder / "run.log").read_text()
        except OSError as error:
            raise MeasureError(f"cannot read the run's log: {error}") from error
        figures = fine_figures(folder / "fine.txt", 1.0 / logged_fclk(log))
    except MeasureError as error:
        print(f"fine: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
