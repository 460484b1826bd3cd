"""Phase, duty-cycle, current and lock measurements on ngspice waveforms.

Waveforms come from ngspice's wrdata with wr_singlescale and wr_vecnames set: one header line
of names, then one row per time point with the time first. Every measurement raises
MeasureError when its input is missing, garbled or too short, so that a bench with a broken
waveform prints no figure.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The waveform cannot give the figure asked for."""


# waveform files

def read_wrdata(path):
    """Read a wrdata file into a dict of numpy arrays keyed by vector name ('time' first)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no waveform")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a value that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has a value that is not finite")
    names = [name.lower() for name in header]
    names[0] = "time"
    waves = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(waves["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return waves


def wave(waves, name):
    """One vector of a waveform dict, by ngspice's name (v(x) and x both accepted)."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"no vector {name} in the waveform (have {', '.join(waves)})")


# edges

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs at least two points of time and value")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(edges):
    """Mean spacing of a train of edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges: no period")
    return float(np.mean(np.diff(edges)))


def delays_after(reference, later, span):
    """For each reference edge, the delay to the first later edge within span after it."""
    reference = np.asarray(reference, dtype=float)
    later = np.asarray(later, dtype=float)
    delays = []
    for edge in reference:
        following = later[(later >= edge) & (later < edge + span)]
        if following.size:
            delays.append(following[0] - edge)
    if not delays:
        raise MeasureError("no edge follows the reference within one period")
    return np.array(delays)


# figures

def phase_error_deg(time, i_wave, q_wave, level, clock_period):
    """Worst |I-to-Q rising-edge delay minus a quarter period| in degrees, with its sign.

    Returns (worst_abs, signed) where signed is the error of the period whose magnitude is
    largest (positive: Q late).
    """
    i_edges = crossings(time, i_wave, level, rising=True)
    q_edges = crossings(time, q_wave, level, rising=True)
    if i_edges.size < 2 or q_edges.size < 2:
        raise MeasureError("I or Q has fewer than two rising edges")
    delays = delays_after(i_edges, q_edges, clock_period)
    errors = (delays - clock_period / 4.0) / clock_period * 360.0
    worst = int(np.argmax(np.abs(errors)))
    return float(abs(errors[worst])), float(errors[worst])


def duty_cycle_pct(time, value, level):
    """Mean duty cycle in percent over the whole periods of the waveform (rising to rising)."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges: no duty cycle")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError("a period without exactly one falling edge")
        highs.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(highs))


def average_current_ma(time, current, start, stop):
    """Mean of a supply current between start and stop (trapezoids), in mA, sign as given."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the averaging window lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, current)
    charge = float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2.0)
    return 1e3 * charge / (stop - start)


def full_swing(value, vdd, fraction=0.1):
    """True when a waveform reaches within fraction x vdd of both rails."""
    return float(np.min(value)) < fraction * vdd and float(np.max(value)) > (1 - fraction) * vdd


def quadrature_ok(time, outputs, vdd, clock_period, tolerance_deg=22.5):
    """The main function: four outputs rail to rail at the clock's period, in the order
    0-90-180-270, each step within 90 +- tolerance degrees. Returns (ok, reasons)."""
    reasons = []
    level = vdd / 2.0
    edges = []
    for name, value in outputs:
        if not full_swing(value, vdd):
            reasons.append(f"{name} is not rail to rail")
        rises = crossings(time, value, level, rising=True)
        if rises.size < 2:
            reasons.append(f"{name} does not toggle")
            edges.append(None)
            continue
        measured = period(rises)
        if abs(measured - clock_period) > 0.01 * clock_period:
            reasons.append(f"{name} period {measured * 1e12:.1f} ps, clock {clock_period * 1e12:.1f} ps")
        edges.append(rises)
    if reasons:
        return False, reasons
    for (name, _), first, second in zip(outputs, edges, edges[1:] + edges[:1]):
        steps = delays_after(first, second, clock_period) / clock_period * 360.0
        if np.any(np.abs(steps - 90.0) > tolerance_deg):
            reasons.append(f"step after {name} is {steps.min():.1f} to {steps.max():.1f} deg")
    return not reasons, reasons


def lock_cycles(time, reset_n, done, vdd, cal_period):
    """Calibration clocks from the release of reset to the rise of done."""
    releases = crossings(time, reset_n, vdd / 2.0, rising=True)
    locks = crossings(time, done, vdd / 2.0, rising=True)
    if releases.size != 1:
        raise MeasureError(f"reset is released {releases.size} times, expected once")
    locks = locks[locks > releases[0]]
    if locks.size == 0:
        return math.inf
    return float((locks[0] - releases[0]) / cal_period)


def residue_valid(time, replica, inverted_clock, first_tap, fine_tap, level, clock_period):
    """Lock validity of the delay line: |D - N0| within half of B - A, edge by edge.

    Returns (valid, worst residue over allowed residue)."""
    d_edges = crossings(time, replica, level, rising=True)
    n_edges = crossings(time, inverted_clock, level, rising=True)
    a_edges = crossings(time, first_tap, level, rising=True)
    b_edges = crossings(time, fine_tap, level, rising=True)
    fine = float(np.mean(delays_after(a_edges, b_edges, clock_period / 2.0)))
    residues = []
    for edge in n_edges:
        nearest = d_edges[np.argmin(np.abs(d_edges - edge))] if d_edges.size else None
        if nearest is None:
            raise MeasureError("the replica has no rising edge")
        residues.append(nearest - edge)
    worst = float(np.max(np.abs(residues)))
    ratio = worst / (fine / 2.0)
    return ratio < 1.0, ratio


def transition_times(time, value, start_level, end_level):
    """For each crossing of start_level towards end_level, the time until value first crosses
    end_level (a rising transition when end_level is higher, else a falling one)."""
    rising = end_level > start_level
    starts = crossings(time, value, start_level, rising=rising)
    ends = crossings(time, value, end_level, rising=rising)
    durations = []
    for begin in starts:
        after = ends[ends > begin]
        if after.size:
            durations.append(after[0] - begin)
    if not durations:
        raise MeasureError("no complete transition between the two levels")
    return np.array(durations)


def spacing(time, first, second, level, clock_period):
    """Mean delay from each edge of first to the next like edge of second within half a period,
    as (rising, falling): an interpolator's input spacing on each edge."""
    result = []
    for rising in (True, False):
        first_edges = crossings(time, first, level, rising=rising)
        second_edges = crossings(time, second, level, rising=rising)
        result.append(float(np.mean(delays_after(first_edges, second_edges, clock_period / 2.0))))
    return tuple(result)


def trial_table(time, tap_bus, code_bus, search_on, early, late, replica, inverted_clock, level,
                min_duration=1e-9):
    """The search's trials: one row a setting (tap, code) held while search_on is high, with the
    detector's outputs at the end of the trial and the residue D - N0 on the last N0 edge.
    Settings held for less than min_duration are the code buffers' skew while the bus changes, or
    the last code while the detector is gated off, and are left out.

    tap_bus and code_bus are sampled integers; early, late, search_on, replica and inverted_clock
    are voltages judged against level. Returns a list of dicts (tap, code, start, stop, early,
    late, residue; residue is None when the trial holds no N0 edge with a D edge beside it)."""
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(x, dtype=float) for x in (tap_bus, code_bus, search_on, early, late,
                                                    replica, inverted_clock)]
    if any(a.shape != time.shape for a in arrays) or time.size < 2:
        raise MeasureError("the trial vectors differ in length from time")
    tap_bus, code_bus, search_on, early, late, replica, inverted_clock = arrays
    active = search_on > level
    if not np.any(active):
        raise MeasureError("the search never runs")
    setting = np.round(tap_bus) * 64 + np.round(code_bus)
    change = np.nonzero((np.diff(setting) != 0) | (np.diff(active.astype(int)) != 0))[0] + 1
    bounds = np.concatenate(([0], change, [time.size]))
    d_edges = crossings(time, replica, level, rising=True)
    n_edges = crossings(time, inverted_clock, level, rising=True)
    rows = []
    for first, stop in zip(bounds[:-1], bounds[1:]):
        if not active[first]:
            continue
        last = stop - 1
        start_time, stop_time = time[first], time[min(stop, time.size - 1)]
        if stop_time - start_time < min_duration:
            continue
        inside = n_edges[(n_edges > start_time) & (n_edges <= stop_time)]
        residue = None
        if inside.size and d_edges.size:
            edge = inside[-1]
            residue = float(d_edges[np.argmin(np.abs(d_edges - edge))] - edge)
        rows.append(dict(tap=int(round(tap_bus[first])), code=int(round(code_bus[first])),
                         start=float(start_time), stop=float(stop_time),
                         early=bool(early[last] > level), late=bool(late[last] > level),
                         residue=residue))
    return rows


# benches

def _printed(name, value):
    print(f"{name} = {value:.6g}")


def top_figures(path, cal_period=5e-9, settle_periods=2):
    """Figures of the top bench from its waveform file."""
    waves = read_wrdata(path)
    time = waves["time"]
    vdd = float(np.median(wave(waves, "avdd")))
    clock = crossings(time, wave(waves, "clk_p"), vdd / 2.0, rising=True)
    clock_period = period(clock)

    done = wave(waves, "cal_done")
    lock = lock_cycles(time, wave(waves, "rst_n"), done, vdd, cal_period)
    locked = math.isfinite(lock)
    start = time[0]
    if locked:
        done_at = crossings(time, done, vdd / 2.0, rising=True)[-1]
        start = done_at + settle_periods * clock_period
    window = time >= start
    if np.count_nonzero(window) < 10 or time[-1] - start < 4 * clock_period:
        raise MeasureError("fewer than four clock periods after lock")
    t = time[window]
    outputs = [(name, wave(waves, name)[window]) for name in ("ck0", "ck90", "ck180", "ck270")]

    ok, reasons = quadrature_ok(t, outputs, vdd, clock_period)
    for reason in reasons:
        print(f"note: {reason}")
    error, signed = phase_error_deg(t, outputs[0][1], outputs[1][1], vdd / 2.0, clock_period)
    duty_i = duty_cycle_pct(t, outputs[0][1], vdd / 2.0)
    duty_q = duty_cycle_pct(t, outputs[1][1], vdd / 2.0)
    whole = int((t[-1] - t[0]) / clock_period)
    stop = t[-1]
    current = -average_current_ma(time, wave(waves, "isupply"), stop - whole * clock_period, stop)
    err = float(wave(waves, "cal_err")[-1]) > vdd / 2.0
    valid, ratio = residue_valid(t, wave(waves, "d")[window], wave(waves, "n0")[window],
                                 wave(waves, "a")[window], wave(waves, "b")[window],
                                 vdd / 2.0, clock_period)

    _printed("quad_ok", 1 if (ok and locked and not err) else 0)
    _printed("phase_err_deg", error)
    _printed("phase_err_signed_deg", signed)
    _printed("duty_i_pct", duty_i)
    _printed("duty_q_pct", duty_q)
    _printed("lock_cycles", lock if locked else 999)
    _printed("code_valid", 1 if (locked and not err and valid) else 0)
    _printed("residue_ratio", ratio)
    _printed("idd_ma", current)


def pwrdn_figures(path, window=20e-9):
    """Supply current with en low over the last window before en starts to rise (ipd), and with
    en high and the clock still stopped over the last window of the transient (istop), in uA.
    The ipd window ends where en leaves 1 % of the supply: en's edge couples charge into the
    supply, which would pull a window ending at its midpoint below the disabled current."""
    waves = read_wrdata(path)
    time = waves["time"]
    vdd = float(np.median(wave(waves, "avdd")))
    en = wave(waves, "en")
    rises = crossings(time, en, vdd / 2.0, rising=True)
    if rises.size != 1:
        raise MeasureError(f"en rises {rises.size} times, expected once")
    starts = crossings(time, en, 0.01 * vdd, rising=True)
    starts = starts[starts <= rises[0]]
    if starts.size == 0:
        raise MeasureError("en does not start from its low level")
    enabled = starts[-1]
    if enabled - time[0] < window or time[-1] - enabled < 2 * window:
        raise MeasureError("the transient is too short for two averaging windows")
    current = wave(waves, "isupply")
    ipd = -average_current_ma(time, current, enabled - window, enabled) * 1e3
    istop = -average_current_ma(time, current, time[-1] - window, time[-1]) * 1e3
    _printed("ipd_ua", ipd)
    _printed("istop_ua", istop)


def search_report(path, settle_periods=2):
    """The search's trials and the interpolators' mix transitions of a top-bench waveform, as
    text for the bench record (no figures)."""
    waves = read_wrdata(path)
    time = waves["time"]
    vdd = float(np.median(wave(waves, "avdd")))
    level = vdd / 2.0
    rows = trial_table(time, wave(waves, "tap_bus"), wave(waves, "code_bus"), wave(waves, "pd_en"),
                       wave(waves, "early"), wave(waves, "late"), wave(waves, "d"),
                       wave(waves, "n0"), level)
    print("trial tap code start_ns early late residue_ps")
    for number, row in enumerate(rows, 1):
        residue = "-" if row["residue"] is None else f"{row['residue'] * 1e12:.1f}"
        print(f"{number} {row['tap']} {row['code']} {row['start'] * 1e9:.2f} "
              f"{int(row['early'])} {int(row['late'])} {residue}")
    clock_period = period(crossings(time, wave(waves, "clk_p"), level, rising=True))
    done = crossings(time, wave(waves, "cal_done"), level, rising=True)
    start = (done[-1] if done.size else time[0]) + settle_periods * clock_period
    window = time >= start
    t = time[window]
    pairs = [("I (A to B)", "a", "b"), ("Q (C to N0)", "xvq.xcore.c", "n0")]
    print("spacing rising_ps falling_ps (after lock)")
    for label, first, second in pairs:
        if first in waves or f"v({first})" in waves:
            rise, fall = spacing(t, wave(waves, first)[window], wave(waves, second)[window], level,
                                 clock_period)
            print(f"{label} {rise * 1e12:.1f} {fall * 1e12:.1f}")
    print("mix fall_20_80_ps rise_20_80_ps (after lock)")
    for name in ("mix0", "mix90", "mix180", "mix270"):
        value = wave(waves, name)[window]
        falls = transition_times(time[window], value, 0.8 * vdd, 0.2 * vdd)
        rises = transition_times(time[window], value, 0.2 * vdd, 0.8 * vdd)
        print(f"{name} {np.mean(falls) * 1e12:.1f} {np.mean(rises) * 1e12:.1f}")


def variant_figures(path, cal_period=5e-9, settle_periods=2):
    """Figures of a top-bench variant: the state at the end, and the outputs after the last rise
    of done. The deck writes the time of its event (clock start, en rise, recalibration request)
    as the constant vector 'event'; the relock is counted in calibration clocks from it."""
    waves = read_wrdata(path)
    time = waves["time"]
    vdd = float(np.median(wave(waves, "avdd")))
    level = vdd / 2.0
    event = float(wave(waves, "event")[-1])
    if not time[0] <= event < time[-1]:
        raise MeasureError(f"the event at {event * 1e9:.2f} ns is outside the transient")
    done = wave(waves, "cal_done")
    rises = crossings(time, done, level, rising=True)
    after = rises[rises > event]
    done_end = float(done[-1]) > level
    err_end = float(wave(waves, "cal_err")[-1]) > level
    _printed("done_rises", rises.size)
    _printed("done_end", int(done_end))
    _printed("err_end", int(err_end))
    _printed("lock_tap", round(float(wave(waves, "tap_bus")[-1])))
    _printed("lock_code", round(float(wave(waves, "code_bus")[-1])))
    if not (done_end and after.size):
        _printed("quad_ok", 0)
        _printed("relock_cycles", 999)
        return
    _printed("relock_cycles", float((after[-1] - event) / cal_period))
    clock = crossings(time, wave(waves, "clk_p"), level, rising=True)
    start = after[-1]
    clock_period = period(clock[clock > start])
    window = time >= start + settle_periods * clock_period
    if time[-1] - (start + settle_periods * clock_period) < 4 * clock_period:
        raise MeasureError("fewer than four clock periods after the last lock")
    t = time[window]
    outputs = [(name, wave(waves, name)[window]) for name in ("ck0", "ck90", "ck180", "ck270")]
    ok, reasons = quadrature_ok(t, outputs, vdd, clock_period)
    for reason in reasons:
        print(f"note: {reason}")
    error, signed = phase_error_deg(t, outputs[0][1], outputs[1][1], level, clock_period)
    _printed("quad_ok", 1 if (ok and not err_end) else 0)
    _printed("clock_period_ps", clock_period * 1e12)
    _printed("phase_err_deg", error)
    _printed("phase_err_signed_deg", signed)
    _printed("duty_i_pct", duty_cycle_pct(t, outputs[0][1], level))
    _printed("duty_q_pct", duty_cycle_pct(t, outputs[1][1], level))


def main(argv):
    """python3 -m vq.measure top|pwrdn|variant|search [FILE]: a relative FILE is taken in
    $SIGNOFF_DIR. search prints the trial table and mix transitions of a top-bench waveform (no
    figures)."""
    kinds = ("top", "pwrdn", "variant", "search")
    if len(argv) not in (1, 2) or argv[0] not in kinds:
        print("usage: python3 -m vq.measure top|pwrdn|variant|search [WAVEFORM_FILE]",
              file=sys.stderr)
        return 2
    if argv[0] == "search":
        argv = [argv[0], argv[1] if len(argv) == 2 else "top.txt"]
    path = Path(argv[1] if len(argv) == 2 else f"{argv[0]}.txt")
    if not path.is_absolute():
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / path
    try:
        if argv[0] == "top":
            top_figures(path)
        elif argv[0] == "variant":
            variant_figures(path)
        elif argv[0] == "search":
            search_report(path)
        else:
            pwrdn_figures(path)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
