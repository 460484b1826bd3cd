"""Drift bench: the code found at one end of temperature or supply, the path at the other end."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vq import cpu as cpu_time  # noqa: E402
from vq import measure  # noqa: E402
from vq import decks  # noqa: E402
from vq.decks import CODE_BITS, includes, logged, residue_lines, search_lines  # noqa: E402
from vq.decks import alter_code_lines  # noqa: E402
from vq.decks import snapshot_parents  # noqa: E402

COLD, HOT = -20.0, 100.0
LOW, HIGH = 1.62, 1.98
NOMINAL_SUPPLY, NOMINAL_TEMP = 1.8, 27.0

# supply window at tt: the code found at 1.8 V held 5 % below and above; at ss and ff (make
# drift-window) the step toward the other end of the range
WINDOW_STEP = 0.09

# A trial reads the first N0 edge after PROBE_PERIODS, once the line has reached its periodic
# state, and D's first rise from half a period before it. It halts as soon as both edges have
# passed, and at the latest one period after the probe. A path settles for SETTLE_PERIODS and is
# measured over the rest.
PROBE_PERIODS = 3.5
PATH_PERIODS = 6
SETTLE_PERIODS = 4

WINDOW_SUPPLY_STEPS = (-0.18, -0.1, -0.05, 0.05, 0.1, 0.18)
WINDOW_TEMPS = (COLD, HOT)


class Point:
    """A supply and temperature at which the deck runs."""

    def __init__(self, name, supply, temp):
        self.name, self.supply, self.temp = name, supply, temp

    def lines(self, fclk):
        """Control lines that move the deck to this point: its supply (supply_lines) and
        temperature."""
        return [*supply_lines(self.supply, fclk), f"option temp={self.temp}"]


# measurements

def edge_offset(time, reference, other, level):
    """Mean of (nearest rising edge of other - rising edge of reference), over every rising edge
    of reference; signed, in seconds."""
    reference_edges = measure.crossings(time, reference, level, rising=True)
    other_edges = measure.crossings(time, other, level, rising=True)
    if reference_edges.size < 2 or other_edges.size < 2:
        raise measure.MeasureError("fewer than two rising edges: no edge offset")
    nearest = [other_edges[np.argmin(np.abs(other_edges - edge))] - edge for edge in reference_edges]
    return float(np.mean(nearest))


def path_drift(path, fclk, supply):
    """Figures of a path waveform held away from its lock: phase error, duty cycles, the signed
    residue D - N0 over half of B - A, and the spacings B - A and N0 - C in ps."""
    figures = decks.path_figures(path, fclk, supply, SETTLE_PERIODS)
    waves = measure.read_wrdata(path)
    window = waves["time"] > SETTLE_PERIODS / fclk
    time = waves["time"][window]
    level = supply / 2

    def edges(name):
        return measure.wave(waves, name)[window]

    fine = edge_offset(time, edges("xcore.a"), edges("xcore.b"), level)
    if fine <= 0:
        raise measure.MeasureError("B does not follow A: no fine delay")
    residue = edge_offset(time, edges("xcore.n0"), edges("xcore.d"), level)
    return dict(phase_err_deg=figures["phase_err_deg"], duty_i_pct=figures["duty_i_pct"],
                duty_q_pct=figures["duty_q_pct"], residue_ratio=residue / (fine / 2),
                residue_ps=residue * 1e12, spacing_i_ps=fine * 1e12,
                spacing_q_ps=edge_offset(time, edges("xcore.c"), edges("xcore.n0"), level) * 1e12)


def _checked(values):
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no cases to take a worst of")
    if not all(np.isfinite(values)):
        raise ValueError("a case has no finite figure")
    return values


def worst_phase(values):
    """The largest phase error of the cases."""
    return max(_checked(values))


def worst_duty(values):
    """The duty cycle farthest from 50 %, as the value itself."""
    return max(_checked(values), key=lambda value: abs(value - 50.0))


# decks

def tap_lines(vector):
    """Control lines that force the tap held in a vector, at the level of the vector rail."""
    lines = []
    for tap in (4, 3, 2, 1):
        lines.append(f"let level = ({vector} eq {tap}) * rail")
        lines.append(f"alter vtap{tap} dc = $&level")
    return "\n".join(lines)


def lock_lines(point, fclk):
    """cal_fsm's search at one point: taps 4, 3 and 2 tested at code 0 going shorter while D
    reads late, then the code search on the chosen tap. Leaves tap_NAME and code_NAME. The
    trials set taps and code with alter, and the point's supply and temperature carry over from
    one trial to the next."""
    lines = [f"* lock at {point.name}", *point.lines(fclk), f"let rail = {point.supply}",
             f"let half = {point.supply / 2}", "let tap_sel = 4", "let zero = 0",
             alter_code_lines("zero")]
    for tap in (4, 3, 2):
        lines += [
            f"if tap_sel eq {tap}",
            tap_lines("tap_sel"),
            *residue_lines(stop=True),
            f"echo \"tap test {tap} residue $&residue\"",
            "if residue ge 0",
            f"  let tap_sel = {tap - 1}",
            "end",
            "end",
        ]
    lines += [
        tap_lines("tap_sel"),
        f"let code = {2 ** CODE_BITS - 1}",
        "let best_code = code",
        "let best_residue = 1",
        search_lines("$&tap_sel", in_place=True),
        f"let tap_{point.name} = tap_sel",
        f"let code_{point.name} = best_code",
        f"echo \"lock_tap_{point.name} = $&tap_sel\"",
        f"echo \"lock_code_{point.name} = $&best_code\"",
        f"echo \"lock_residue_{point.name} = $&best_residue\"",
    ]
    return "\n".join(lines)


def path_lines(case, lock, point, tap, code, fclk):
    """The path at point with the tap and code found at lock held, written to path_CASE.txt."""
    return "\n".join([
        f"* path {case}: {lock.name} code at {point.name}",
        *point.lines(fclk),
        *[f"alter vtap{k} dc = {point.supply if k == tap else 0}" for k in (4, 3, 2, 1)],
        *[f"alter vcap{k} dc = {point.supply if (code >> k) & 1 else 0}" for k in range(CODE_BITS)],
        "tran 2p $&t_path 0 10p",
        f"wrdata path_{case}.txt v(ck0) v(ck90) v(xcore.a) v(xcore.b) v(xcore.c) v(xcore.d) v(xcore.n0)",
    ])


def sources(fclk, supply):
    """Parameters, supplies, tap and code levels and the input clock, shared by both decks.
    supply_lines sets the same sources at another supply."""
    code_params = " ".join(f"c{k}=1" for k in range(CODE_BITS - 1, -1, -1))
    caps = "\n".join(f"vcap{k} cap{k} 0 {{c{k}*supply}}" for k in range(CODE_BITS - 1, -1, -1))
    taps = "\n".join(f"vtap{k} tap{k} 0 {{t{k}*supply}}" for k in (4, 3, 2, 1))
    return f""".param period={{1/{fclk}}} edge=100p supply={supply}
.param t4=1 t3=0 t2=0 t1=0
.param {code_params}
.param t_probe={{{PROBE_PERIODS}*period}}
.param t_search={{t_probe+period}}
.param t_path={{{PATH_PERIODS}*period}}
.csparam t_search={{t_search}}
.csparam t_path={{t_path}}
.csparam t_probe={{t_probe}}
.csparam t_window={{period/2}}

* sources
vavdd avdd 0 {{supply}}
vdvdd dvdd 0 {{supply}}
vload vload 0 {{supply}}
ven en 0 {{supply}}
vpd pd_en 0 0
{taps}
{caps}
vclkp clk_p_src 0 pwl(0 0 {{edge}} {{supply}} {{period/2}} {{supply}} {{period/2+edge}} 0 {{period}} 0) r=0
vclkn clk_n_src 0 pwl(0 {{supply}} {{edge}} 0 {{period/2}} 0 {{period/2+edge}} {{supply}} {{period}} {{supply}}) r=0
rclkp clk_p_src clk_p 200
rclkn clk_n_src clk_n 200
cclkp clk_p 0 30f
cclkn clk_n 0 30f"""


def supply_lines(supply, fclk):
    """Control lines that set every source of sources() that follows the supply, except taps
    and code, with alter. alterparam and a reset would re-read the whole deck, which takes as
    long as a trial."""
    period = 1 / fclk
    clock_p = [0, 0, "100p", supply, period / 2, supply, period / 2 + 100e-12, 0, period, 0]
    clock_n = [0, supply, "100p", 0, period / 2, 0, period / 2 + 100e-12, supply, period, supply]
    return [
        *[f"alter {source} dc = {supply}" for source in ("vavdd", "vdvdd", "vload", "ven")],
        f"alter @vclkp[pwl] = [ {' '.join(str(value) for value in clock_p)} ]",
        f"alter @vclkn[pwl] = [ {' '.join(str(value) for value in clock_n)} ]",
    ]


def search_deck(title, fclk, locks, line):
    """One ngspice session: cal_fsm's search at each lock point, on the delay line with the
    loads that it sees in quad_core (line, the text of quad_line)."""
    state = "\n".join(f"let tap_{lock.name} = 0\nlet code_{lock.name} = 0" for lock in locks)
    body = "\n\n".join(lock_lines(lock, fclk) for lock in locks)
    return f"""* drift bench: {title}, searches
{includes()}
{sources(fclk, locks[0].supply)}

* DUT
{line}
xcore clk_p clk_n en pd_en tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0
+ ck0 ck90 ck180 ck270 avdd 0 dvdd 0 quad_line

* loads: four flip-flop clock pins as one instance (m = 4) and 20 fF per output
{decks.LOADS}
.save v(xcore.d) v(xcore.n0)

* control
* Vectors that the searches change are made here, before the first transient, so that they live
* in the constant plot: one first made after a transient is lost with that transient's plot.
.control
set num_threads=1
let trial = 0
let code = {2 ** CODE_BITS - 1}
let best_code = code
let best_residue = 1
let tap_sel = 4
let rail = {locks[0].supply}
let half = {locks[0].supply / 2}
let level = 0
let t_end = 0
let edges = 0
{state}

{body}
.endc
.end
"""


def path_deck(title, fclk, supply, paths):
    """One ngspice session: the whole quad_core along each path (case, lock, point, tap, code)."""
    body = "\n\n".join(path_lines(*path, fclk) for path in paths)
    return f"""* drift bench: {title}, paths
{includes()}
{sources(fclk, supply)}

* DUT
xcore clk_p clk_n en pd_en tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0
+ ck0 ck90 ck180 ck270 early late ref_div avdd 0 dvdd 0 quad_core

* loads: four flip-flop clock pins as one instance (m = 4) and 20 fF per output
{decks.LOADS}
.save v(ck0) v(ck90) v(xcore.a) v(xcore.b) v(xcore.c) v(xcore.d) v(xcore.n0)

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

{body}
.endc
.end
"""


# runs

def run_session(name, deck, work):
    """Run one session in its own folder; returns (folder, log, CPU seconds)."""
    folder = work / name
    folder.mkdir(exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = decks.run(deck, "drift", folder, timeout=5400)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return folder, log, cpu


def lock_of(log, lock):
    """The tap and code that a session's search found at one lock point. A search that ends
    with no valid lock (tap 1 late at code 0, every trial early) shows as a residue beyond half
    of B - A on the path at that point, which session() rejects."""
    tap = int(round(logged(log, f"lock_tap_{lock.name}")))
    code = int(round(logged(log, f"lock_code_{lock.name}")))
    residue = logged(log, f"lock_residue_{lock.name}")
    if not 1 <= tap <= 4 or not 0 <= code < 2 ** CODE_BITS:
        raise RuntimeError(f"no lock at {lock.name}: tap {tap}, code {code}")
    return tap, code, residue


def session(title, fclk, locks, paths, work):
    """Search at every lock point, then run the path of each case with the code held. Returns
    the figures of each case and the CPU seconds of both sessions."""
    cpu = {}
    _, log, cpu["search"] = run_session("search", search_deck(title, fclk, locks, decks.line(work)),
                                        work)
    trials = re.findall(r"(?m)^trial tap \d code ", log)
    if len(trials) != CODE_BITS * len(locks) or re.search(r"(?m)^trial_failed = 1", log):
        raise RuntimeError("search: the search did not measure every trial")
    halts = len(re.findall(r"condition met: stop", log))
    if len(re.findall(r"simulation interrupted", log)) != halts:
        raise RuntimeError("search: a transient was interrupted other than by its stop")
    found = {lock.name: lock_of(log, lock) for lock in locks}

    paths = [(f"at_{lock.name}", lock, lock) for lock in locks] + paths
    held = [(case, lock, point, *found[lock.name][:2]) for case, lock, point in paths]
    folder, _, cpu["path"] = run_session("path", path_deck(title, fclk, locks[0].supply, held),
                                         work)
    results = {}
    for case, lock, point in paths:
        tap, code, lock_residue = found[lock.name]
        figures = path_drift(folder / f"path_{case}.txt", fclk, point.supply)
        figures.update(lock_tap=tap, lock_code=code, lock_residue_ps=lock_residue * 1e12)
        results[case] = figures

    # the held code must be calibrated where it was found, as in the taps bench
    for lock in locks:
        ratio = results[f"at_{lock.name}"]["residue_ratio"]
        if abs(ratio) >= 1:
            raise RuntimeError(f"residue {ratio:.2f} of half B - A at {lock.name}, where the "
                               f"code was found")
    for case, lock, point in paths:
        results[case]["drift_ps"] = results[case]["residue_ps"] - results[f"at_{lock.name}"]["residue_ps"]
    return results, cpu


def drift_cases(process, supply, temp, fclk, work):
    """The temperature cases at the corner's supply, and at tt the supply cases at its
    temperature and the window around 1.8 V, all searches in one session and all paths in
    another. Returns (figures by case, CPU seconds by session)."""
    cold, hot = Point("cold", supply, COLD), Point("hot", supply, HOT)
    locks = [cold, hot]
    paths = [("temp_up", cold, hot), ("temp_down", hot, cold)]
    if process == "tt":
        low, high = Point("low", LOW, temp), Point("high", HIGH, temp)
        nominal = Point("nominal", NOMINAL_SUPPLY, temp)
        locks += [low, high, nominal]
        paths += [("supply_up", low, high), ("supply_down", high, low)]
        paths += [("window_down", nominal, Point("window_low", NOMINAL_SUPPLY - WINDOW_STEP, temp)),
                  ("window_up", nominal, Point("window_high", NOMINAL_SUPPLY + WINDOW_STEP, temp))]
    return session("code held over temperature and supply", fclk, locks, paths, work)


def window_cases(process, supply, fclk, work):
    """Lock at the nominal point, then the path at steps of supply and temperature: at tt both
    ways, at ss up and at ff down by the window step."""
    nominal = Point("nominal", supply, NOMINAL_TEMP)
    paths = [(f"temp_{temp_name(temp)}", nominal, Point(f"t{temp_name(temp)}", supply, temp))
             for temp in WINDOW_TEMPS]
    steps = {"tt": WINDOW_SUPPLY_STEPS, "ss": (WINDOW_STEP,), "ff": (-WINDOW_STEP,)}[process]
    paths += [(f"supply_{step_name(step)}", nominal,
               Point(f"v{step_name(step)}", round(supply + step, 3), NOMINAL_TEMP))
              for step in steps]
    return session("window around the nominal lock", fclk, [nominal], paths, work)


def temp_name(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


def step_name(step):
    millivolts = round(abs(step) * 1000)
    return f"{'m' if step < 0 else 'p'}{millivolts:03d}mv"


FIGURES = ("phase_err_deg", "duty_i_pct", "duty_q_pct", "lock_tap", "lock_code", "residue_ratio",
           "drift_ps", "spacing_i_ps", "spacing_q_ps", "lock_residue_ps")


def report(results, cpu):
    """Figures of every case, and the worst over the temperature and over the supply cases."""
    lines = []
    for case, figures in results.items():
        lines += [f"{name}_{case} = {figures[name]:.5g}" for name in FIGURES]
    for group in ("temp", "supply", "window"):
        cases = [figures for case, figures in results.items()
                 if case in (f"{group}_up", f"{group}_down")]
        if not cases:
            continue
        prefix = "supply_window" if group == "window" else group
        lines.append(f"{prefix}_phase_err_deg = {worst_phase([c['phase_err_deg'] for c in cases]):.5g}")
        lines.append(f"{prefix}_duty_i_pct = {worst_duty([c['duty_i_pct'] for c in cases]):.5g}")
        lines.append(f"{prefix}_duty_q_pct = {worst_duty([c['duty_q_pct'] for c in cases]):.5g}")
    lines += [f"cpu_s_{name} = {seconds:.1f}" for name, seconds in cpu.items()]
    return lines


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    process = os.environ["SIGNOFF_PROCESS"]
    supply = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    fclk = float(os.environ["SIGNOFF_FCLK"])
    snapshot_parents(work)

    # DRIFT_WINDOW (make drift-window): one lock at the nominal point, paths at steps around it
    if os.environ.get("DRIFT_WINDOW"):
        results, cpu = window_cases(process, supply, fclk, work)
    else:
        results, cpu = drift_cases(process, supply, temp, fclk, work)
    print("\n".join(report(results, cpu)))
    print(cpu_time.line())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, measure.MeasureError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
