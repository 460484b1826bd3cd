"""Phase-noise floor of the clock path, estimated from per-stage .noise results.

Two estimates of the timing jitter per edge, both from stages biased at their trip points.
Wideband: the integrated output noise vn (V rms) of each stage over its slew rate sr (V/s).
Transition: the noise current of the devices that drive a node, integrated over the node's
transition only. Independent stages add in variance, and a white jitter sampled once per period
has a phase-noise floor L = (2 pi)^2 fclk sigma^2 (single sideband). Both are estimates: ngspice
has no periodic noise analysis and its devices are silent in transient.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# stages of the Q path at the typical lock at 0.8 GHz (inbuf, DT1 and DT2 at tap 3, DF1, the
# interpolator): (noise copy, slew node)
Q_PATH = (
    [("fine", "fine")] * 2            # inbuf, both stages counted as its output stage
    + [("stage", "stage")] * 3 + [("tap", "tap")]
    + [("fine", "df")]
    + [("stage", "stage")] * 3 + [("tap", "tap")]
    + [("pi", "pi")]
)


# the same path node by node for the transition estimate: (spectrum file, slew node); the
# interpolator counts its mix node and its output inverter apart
TRANSITION_PATH = (
    [("fine", "fine")] * 2
    + [("stage", "stage")] * 3 + [("tap", "tap")]
    + [("fine", "df")]
    + [("stage", "stage")] * 3 + [("tap", "tap")]
    + [("mix", "mix"), ("pi", "pi")]
)

# band in which a node's impedance is its capacitance alone, above its pole and below the
# devices' own gate and junction resistances: S(f) (2 pi f)^2 is flat there at Si / C^2
CAPACITIVE_BAND = (5e9, 3e10)


class NoiseError(Exception):
    """A figure the estimate needs is missing or not usable."""


def read_figures(text):
    """'name = number' lines of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def jitter_variance(figures, path=Q_PATH):
    """Sum over the path of (vn / sr)^2, in s^2."""
    total = 0.0
    for noise, slew in path:
        try:
            vn, sr = figures[f"vn_{noise}"], figures[f"sr_{slew}"]
        except KeyError as missing:
            raise NoiseError(f"no figure {missing.args[0]}") from missing
        if not (vn > 0 and sr > 0 and math.isfinite(vn) and math.isfinite(sr)):
            raise NoiseError(f"unusable noise {vn} or slew {sr} for {noise}")
        total += (vn / sr) ** 2
    return total


def read_spectrum(path):
    """Frequency and summed density (V^2/Hz) of a wrdata file of per-device spectra."""
    try:
        rows = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"no spectrum {path}") from error
    if len(rows) < 3 or not rows[0].split() or rows[0].split()[0] != "frequency":
        raise NoiseError(f"{path} is not a spectrum with a header")
    try:
        data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise NoiseError(f"unreadable number in {path}") from error
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[1] != len(rows[0].split()):
        raise NoiseError(f"{path} has ragged or missing columns")
    frequency, density = data[:, 0], np.sum(data[:, 1:] ** 2, axis=1)
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequency) > 0)):
        raise NoiseError(f"{path} has a non-positive density or unordered frequencies")
    return frequency, density


def current_over_capacitance(frequency, density, band=CAPACITIVE_BAND):
    """Si / C^2 (V^2/s) of a node: the median of S(f) (2 pi f)^2 over the capacitive band."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise NoiseError("too few points in the capacitive band")
    return float(np.median(density[inside] * (2 * np.pi * frequency[inside]) ** 2))


def whole_band(frequency, density):
    """Integrated density (V^2) over the whole spectrum, trapezoids on its own grid."""
    return float(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2))


def transition_variance(ratio, total, sr, half):
    """Timing variance (s^2) of one edge at a node.

    A white noise current Si (A^2/Hz, one-sided) integrated over the transition dt = half / sr
    into the node's capacitance C gives sigma_v^2 = Si dt / (2 C^2), never more than the
    node's noise over the whole band (total). Over the slew, sigma_t = sigma_v / sr."""
    if not all(x > 0 and math.isfinite(x) for x in (ratio, total, sr, half)):
        raise NoiseError(f"unusable figures Si/C^2 {ratio}, total {total}, slew {sr}, half {half}")
    dt = half / sr
    return min(ratio * dt / 2, total) / sr ** 2


def transition_jitter_variance(figures, folder, path=TRANSITION_PATH):
    """Sum over the path of the transition estimate, spectra read from the run folder."""
    if "half_v" not in figures:
        raise NoiseError("no half_v in the log")
    nodes = {}
    total = 0.0
    for node, slew in path:
        if node not in nodes:
            frequency, density = read_spectrum(Path(folder) / f"spectrum_{node}.txt")
            nodes[node] = (current_over_capacitance(frequency, density),
                           whole_band(frequency, density))
        if f"sr_{slew}" not in figures:
            raise NoiseError(f"no figure sr_{slew}")
        total += transition_variance(*nodes[node], figures[f"sr_{slew}"], figures["half_v"])
    return total


def floor_dbc(fclk, variance):
    """Phase-noise floor in dBc/Hz of a white jitter of this variance sampled at fclk."""
    if fclk <= 0 or variance <= 0:
        raise NoiseError("frequency and variance must be positive")
    return 10.0 * math.log10((2 * math.pi) ** 2 * fclk * variance)


def main(argv):
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = read_figures(path.read_text())
        if "noise_fclk" not in figures:
            raise NoiseError("no noise_fclk in the log")
        wideband = jitter_variance(figures)
        transition = transition_jitter_variance(figures, path.parent)
        fclk = figures["noise_fclk"]
        print(f"jitter_wideband_fs = {math.sqrt(wideband) * 1e15:.4g}")
        print(f"pn_floor_wideband_dbc = {floor_dbc(fclk, wideband):.4g}")
        print(f"jitter_fs = {math.sqrt(transition) * 1e15:.4g}")
        # the row reads the transition estimate: an edge passes a node's trip point in dt, far
        # shorter than the node's own time constant, so the stage's gain over the whole band
        # never builds up on a passing edge
        print(f"pn_floor_dbc = {floor_dbc(fclk, transition):.4g}")
    except (OSError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
