"""Phase-noise floor of the clock path, estimated from per-stage .noise results.

Each stage biased at its trip point gives an integrated output noise vn (V rms); over its slew
rate sr (V/s) at mid-supply that is a timing jitter vn / sr per edge. Independent stages add in
variance, and a white jitter sampled once per period has a phase-noise floor
L = (2 pi)^2 fclk sigma^2 (single sideband). This is an estimate: ngspice has no periodic noise
analysis and its devices are silent in transient.
"""

import math
import os
import re
import sys
from pathlib import Path

# stages of the Q path at the typical lock at 0.8 GHz (inbuf, DT1 and DT2 at tap 3, DF1, the
# interpolator): (noise copy, slew node)
Q_PATH = (
    [("fine", "fine")] * 2            # inbuf, both stages counted as its output stage
    + [("stage", "stage")] * 3 + [("tap", "tap")]
    + [("fine", "df")]
    + [("stage", "stage")] * 3 + [("tap", "tap")]
    + [("pi", "pi")]
)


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
        variance = jitter_variance(figures)
        print(f"jitter_fs = {math.sqrt(variance) * 1e15:.4g}")
        print(f"pn_floor_dbc = {floor_dbc(figures['noise_fclk'], variance):.4g}")
    except (OSError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
