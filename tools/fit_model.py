#!/usr/bin/env python3
"""Parameters of the real-number model from the model bench's block figures.

usage: fit_model.py FIGURES PARAMS --source TEXT
FIGURES holds 'name = value' lines as the model bench writes them; PARAMS gets one 'name value'
line a parameter, after a first line that says it is generated, by this command, from TEXT.

The fit, per corner:

  Delay line. For tap k, edge e (rise or fall) and node x in A, B, C, D, with t_x the edge of x
  after P0's like edge and c the code (0 to 63),
      t_x(k, c) = t_x0 + s1 c + s2 c^2 + g (c mod 2)   (least squares over the swept codes)
  Every stage's bank takes the code except stage 2's, which takes it one bit down, so bit 0
  weighs less than half of bit 1: g carries that. s2 carries the slower edges that a loaded
  stage hands to the next one (code 31 of tap 3 at tt came 34 ps above the sum of its bits).
  The model's elements are differences of these fits, which are fits of the differences:
      Dx1 = t_A,  Dt = t_B - t_A,  Dx2 = t_C - t_B,  Dt' = t_D - t_C,
      R(k, c) = Dx1 + Dt + Dx2 + Dt' = t_D (rising edges).

  Input buffer. Means over every delay-line point of
      N0 - P0 - T/2 on rising and on falling edges, and P0's high time minus T/2.

  Interpolators. For I = PI(A, B) and Q = PI(C, N0) and each edge, the mid delay
      M(s) = t_out - (t_early + t_late)/2 against the measured spacing s,
  interpolated linearly; tpi = M(0) (extrapolated from the two smallest spacings) and
      E(s) = M(s) - tpi on a grid of E_STEP ps from 0 to E_LAST ps.

  Detector. The early and late thresholds as measured: early fires while D - N0 is below its
  threshold, late while it is above its own.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

TAPS = (1, 2, 3, 4)
EDGES = ("rise", "fall")
NODES = ("a", "b", "c", "d")
TERMS = ("code0", "linear", "square", "odd")
ELEMENTS = (("dx1", None, "a"), ("dt", "a", "b"), ("dx2", "b", "c"), ("dtp", "c", "d"))
E_STEP = 10.0
E_LAST = 150.0
# The fitted edges must follow the swept ones to within this much, or the fit fails. At tt the
# worst is 0.4 ps; at ss tap 4 (R from 1.1 to 2.1 ns over codes 0 to 32) the quadratic leaves
# 5.3 ps, on a tap that the search only tests at code 0 at 0.8 GHz.
FIT_LIMIT_PS = 6.0

LINE = re.compile(r"^line_t(\d)_c(\d+)_(\w+?)_ps$")
PI = re.compile(r"^pi_([iq])_(rise|fall)_n(\d+)_(spacing|mid)_ps$")


class FitError(Exception):
    """The figures cannot give the parameters."""


def read_figures(path):
    """'name = value' lines; a blank line or a '#' comment is skipped, anything else fails."""
    figures = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise FitError(f"{path}:{number}: not a 'name = value' line")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise FitError(f"{path}:{number}: {match.group(2)} is not a number") from error
        if not np.isfinite(value):
            raise FitError(f"{path}:{number}: {match.group(2)} is not finite")
        if match.group(1) in figures:
            raise FitError(f"{path}:{number}: {match.group(1)} is given twice")
        figures[match.group(1)] = value
    if not figures:
        raise FitError(f"{path} holds no figures")
    return figures


def basis(code):
    return [1.0, float(code), float(code) ** 2, float(code % 2)]


def fit_codes(codes, values):
    """Least squares of values on basis(code). Returns (terms, worst residual)."""
    codes = list(codes)
    matrix = np.array([basis(code) for code in codes])
    if len(codes) < len(TERMS) or np.linalg.matrix_rank(matrix) < len(TERMS):
        raise FitError(f"codes {codes} cannot fix {len(TERMS)} terms")
    values = np.asarray(values, dtype=float)
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = float(np.max(np.abs(matrix @ solution - values)))
    return solution, residual


def line_table(figures):
    """{(tap, code): {name: value}} from the line_t{tap}_c{code}_{name}_ps figures."""
    table = {}
    for name, value in figures.items():
        match = LINE.match(name)
        if match:
            key = (int(match.group(1)), int(match.group(2)))
            table.setdefault(key, {})[match.group(3)] = value
    return table


def fit_line(figures):
    table = line_table(figures)
    params = {}
    worst = 0.0
    for tap in TAPS:
        codes = sorted(code for (k, code) in table if k == tap)
        if not codes:
            raise FitError(f"no delay-line point on tap {tap}")
        for edge in EDGES:
            fits = {}
            for node in NODES:
                name = f"{node}_{edge}"
                try:
                    values = [table[(tap, code)][name] for code in codes]
                except KeyError as error:
                    raise FitError(f"tap {tap}: {name} missing at some code") from error
                fits[node], residual = fit_codes(codes, values)
                worst = max(worst, residual)
            for element, start, stop in ELEMENTS:
                terms = fits[stop] - (fits[start] if start is not None else 0.0)
                for term, value in zip(TERMS, terms):
                    params[f"{element}_{edge}_tap{tap}_{term}_ps"] = float(value)
    if worst > FIT_LIMIT_PS:
        raise FitError(f"the code fit misses a swept edge by {worst:.2f} ps")
    params["fit_worst_residual_ps"] = worst
    for name in ("n0_rise_skew", "n0_fall_skew", "p0_duty_shift"):
        values = [point[name] for point in table.values() if name in point]
        if len(values) != len(table):
            raise FitError(f"{name} missing at some delay-line point")
        params[f"inbuf_{name}_ps"] = float(np.mean(values))
    return params


def fit_pi(figures):
    params = {"e_step_ps": E_STEP, "e_points": int(E_LAST / E_STEP) + 1}
    grid = np.arange(0.0, E_LAST + E_STEP / 2, E_STEP)
    for which in ("i", "q"):
        for edge in EDGES:
            points = {}
            for name, value in figures.items():
                match = PI.match(name)
                if match and match.group(1) == which and match.group(2) == edge:
                    points.setdefault(int(match.group(3)), {})[match.group(4)] = value
            if len(points) < 3 or any(len(point) != 2 for point in points.values()):
                raise FitError(f"interpolator {which} {edge}: spacing or mid delay missing")
            spacing = np.array([points[n]["spacing"] for n in sorted(points)])
            mid = np.array([points[n]["mid"] for n in sorted(points)])
            order = np.argsort(spacing)
            spacing, mid = spacing[order], mid[order]
            if np.any(np.diff(spacing) <= 0):
                raise FitError(f"interpolator {which} {edge}: two periods share one spacing")
            if spacing[0] > E_STEP or spacing[-1] < E_LAST:
                raise FitError(f"interpolator {which} {edge}: the sweep does not span 0 to "
                               f"{E_LAST:g} ps")
            slope = (mid[1] - mid[0]) / (spacing[1] - spacing[0])
            tpi = float(mid[0] - slope * spacing[0])
            curve = np.interp(grid, spacing, mid)
            curve[0] = tpi
            params[f"tpi_{which}_{edge}_ps"] = tpi
            for j, value in enumerate(curve):
                params[f"e_{which}_{edge}_{j}_ps"] = float(value - tpi)
    return params


def fit(figures):
    """Every parameter of the model from the block figures."""
    if "fclk_hz" not in figures:
        raise FitError("fclk_hz missing")
    params = {"fclk_hz": figures["fclk_hz"]}
    params.update(fit_line(figures))
    params.update(fit_pi(figures))
    for name in ("pd_early_threshold_ps", "pd_late_threshold_ps"):
        if name not in figures:
            raise FitError(f"{name} missing")
        params[name] = figures[name]
    return params


def write_params(params, path, source):
    lines = [f"# generated by tools/fit_model.py from {source}; do not edit"]
    for name, value in params.items():
        lines.append(f"{name} {value:.6g}" if isinstance(value, float) else f"{name} {value}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """A parameter file back as a dict ('name value' lines after '#' comments)."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: not a 'name value' line")
        params[fields[0]] = float(fields[1])
    return params


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("figures")
    parser.add_argument("params")
    parser.add_argument("--source", required=True,
                        help="the runs that made FIGURES, for the first line of PARAMS")
    args = parser.parse_args(argv)
    try:
        params = fit(read_figures(args.figures))
    except FitError as error:
        print(f"fit_model: {error}", file=sys.stderr)
        return 1
    write_params(params, args.params, args.source)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
