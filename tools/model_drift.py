#!/usr/bin/env python3
"""Model predictions of the drift bench's cases.

usage: model_drift.py ends [--jobs N]      block runs of the model bench at the ends signoff has
                                           no corner for (0.8 GHz, benches/model.py --blocks-only)
       model_drift.py predict              the predictions against the drift bench's figures

For each case the code is found by cal_fsm against the model with the parameters of the end
where the drift bench searched (model/vq_model_top.sv), and the model's functions are then
evaluated with the other end's parameters at that tap and code held (model/vq_model_hold.sv).
The model is also evaluated at the tap and code that the drift bench itself held, which
separates a miss of the search from a miss of the path.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import fit_model  # noqa: E402
import model  # noqa: E402
from vq.measure import MeasureError  # noqa: E402

OUT = ROOT / "build" / "model_drift"
RUNS = ROOT / "build" / "runs"
BLOCK_FCLK = 800e6
FCLKS = (500e6, 800e6)

# ends: process, temperature (C), supply (V)
ENDS = {
    "tt_cold": ("tt", -20.0, 1.8), "tt_hot": ("tt", 100.0, 1.8),
    "tt_low": ("tt", 27.0, 1.62), "tt_high": ("tt", 27.0, 1.98),
    "ss_cold": ("ss", -20.0, 1.62), "ss_hot": ("ss", 100.0, 1.62),
    "ff_cold": ("ff", -20.0, 1.98), "ff_hot": ("ff", 100.0, 1.98),
}
# the drift bench's cases: process, case, end of the search, end of the path
CASES = [
    ("tt", "temp_up", "tt_cold", "tt_hot"), ("tt", "temp_down", "tt_hot", "tt_cold"),
    ("tt", "supply_up", "tt_low", "tt_high"), ("tt", "supply_down", "tt_high", "tt_low"),
    ("ss", "temp_up", "ss_cold", "ss_hot"), ("ss", "temp_down", "ss_hot", "ss_cold"),
    ("ff", "temp_up", "ff_cold", "ff_hot"), ("ff", "temp_down", "ff_hot", "ff_cold"),
]
HOLD_FIGURES = ("hold_tap", "hold_code", "hold_phase_err_deg", "hold_duty_i_pct",
                "hold_duty_q_pct", "hold_replica_ps", "hold_residue_ps", "hold_spacing_i_ps",
                "hold_spacing_q_ps", "hold_term_elements_deg", "hold_term_e_deg")
# the drift bench's case with the code found and run at the end where a case's search ran
STATIC_CASES = {"temp_up": "at_cold", "temp_down": "at_hot", "supply_up": "at_low",
                "supply_down": "at_high"}
BENCH_FIGURES = ("phase_err_deg", "duty_i_pct", "duty_q_pct", "lock_tap", "lock_code",
                 "spacing_i_ps", "spacing_q_ps", "drift_ps")


class DriftError(Exception):
    """A prediction cannot be made."""


def signoff_run(process):
    """The model bench's own run at a process corner (0.8 GHz), which holds the header, the
    netlist and the parents that the runs by hand reuse."""
    return RUNS / f"model3_{process}" / "spec" / "model" / f"{process}_fclk_800000000.0"


def end_folder(end):
    """Where an end's params.txt lies: the signoff run when the end is the corner's own, or the
    run by hand."""
    process, temp, supply = ENDS[end]
    own = signoff_run(process)
    if (own / "header.spice").exists():
        try:
            if header_conditions((own / "header.spice").read_text()) == (process, temp, supply):
                return own
        except DriftError:
            pass
    return OUT / "ends" / end


# headers

def header_conditions(text):
    """Process, temperature and supply of a signoff header: its fet corner include, .temp and
    .param vdd, each exactly once."""
    process = re.findall(r"(?m)^\.include \S*/parameters_fet_(\w+)\.spice\s*$", text)
    temp = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", text)
    supply = re.findall(r"(?m)^\.param vdd=(\S+)\s*$", text)
    if len(process) != 1 or len(temp) != 1 or len(supply) != 1:
        raise DriftError("the header has not exactly one fet corner, .temp and .param vdd")
    try:
        return process[0], float(temp[0]), float(supply[0])
    except ValueError as error:
        raise DriftError(f"the header's .temp or vdd is not a number: {error}") from error


def header_at(text, temp, supply):
    """A signoff header moved to another temperature and supply."""
    header_conditions(text)
    text = re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    text = re.sub(r"(?m)^\.param vdd=\S+\s*$", f".param vdd={supply:g}", text)
    return f"* moved to {temp:g} C and {supply:g} V by tools/model_drift.py\n" + text


# block runs at the ends

def run_end(end):
    """The model bench's block runs at one end, in OUT/ends/END. Returns (end, exit code)."""
    process, temp, supply = ENDS[end]
    source = signoff_run(process)
    work = OUT / "ends" / end
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text(header_at((source / "header.spice").read_text(), temp,
                                                 supply))
    home = work / "home"
    home.mkdir(exist_ok=True)
    (home / ".spiceinit").write_text((source.parents[2] / "spice" / ".spiceinit").read_text())
    env = dict(os.environ, HOME=str(home), SIGNOFF_DIR=str(work), SIGNOFF_CORNER=process,
               SIGNOFF_PROCESS=process, SIGNOFF_VDD=f"{supply:g}", SIGNOFF_TEMP=f"{temp:g}",
               SIGNOFF_FCLK=f"{BLOCK_FCLK:g}", SIGNOFF_HEADER=str(work / "header.spice"),
               SIGNOFF_NETLIST=str(source / "cells.spice"))
    with open(work / "command.log", "w") as log:
        run = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--blocks-only",
                              "--parents", str(source)], cwd=ROOT, env=env, stdout=log,
                             stderr=subprocess.STDOUT)
    return end, run.returncode


def ends(jobs):
    missing = [end for end in ENDS if not (end_folder(end) / "params.txt").exists()]
    for end in ENDS:
        if end not in missing:
            print(f"{end}: {end_folder(end) / 'params.txt'} is there")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run_end, missing))
    for end, code in results:
        print(f"{end}: {'done' if code == 0 else 'FAILED'} ({OUT / 'ends' / end / 'command.log'})")
    return 0 if all(code == 0 for _, code in results) else 1


# model runs

def end_params(end):
    """An end's parameter file, checked: its header must be at the end's conditions, and the
    file must read as parameters with the block runs' clock."""
    folder = end_folder(end)
    params = folder / "params.txt"
    if not params.exists():
        raise DriftError(f"{end}: no {params} (run tools/model_drift.py ends)")
    conditions = header_conditions((folder / "header.spice").read_text())
    if conditions != ENDS[end]:
        raise DriftError(f"{end}: {folder} ran at {conditions}, not {ENDS[end]}")
    try:
        values = fit_model.read_params(params)
    except (fit_model.FitError, ValueError) as error:
        raise DriftError(f"{end}: {params} is not a parameter file: {error}") from error
    if values.get("fclk_hz") != BLOCK_FCLK:
        raise DriftError(f"{end}: {params} is not from block runs at {BLOCK_FCLK:g} Hz")
    return params


def parse_figures(text, names, prefix):
    """'name = value' lines starting with prefix; each of names exactly once."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"({prefix}\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            if match.group(1) in figures:
                raise DriftError(f"{match.group(1)} is given twice")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise DriftError("no " + ", ".join(missing))
    return figures


def compile_hold(work):
    image = work / "vq_model_hold.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-s", "vq_model_hold", "-o", str(image),
                          str(ROOT / "model" / "vq_model.sv"),
                          str(ROOT / "model" / "vq_model_hold.sv")],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise DriftError("vq_model_hold does not compile:\n" + run.stderr[-2000:])
    return image


def hold(image, params, fclk, tap, code, log):
    """The model's figures with params at a held tap and code."""
    run = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+fclk={fclk:.6g}",
                          f"+tap={tap}", f"+code={code}"], capture_output=True, text=True,
                         timeout=60)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", run.stdout + run.stderr):
        raise DriftError(f"the model failed: see {log}")
    return parse_figures(run.stdout, HOLD_FIGURES, "hold_")


def search(params, fclk, work):
    """cal_fsm against the model at one end; (tap, code) and the model's figures there."""
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = model.run_model(params, fclk, work)
    except (RuntimeError, MeasureError) as error:
        raise DriftError(f"the model's search at {params}: {error}") from error
    return int(figures["model_tap"]), int(figures["model_code"]), figures


# the drift bench's figures

def bench_log(process, fclk):
    folder = RUNS / f"drift_{process}_{fclk / 1e6:.0f}" / "spec" / "drift"
    logs = sorted(folder.glob("*/command.log"))
    if len(logs) != 1:
        raise DriftError(f"{folder} holds {len(logs)} drift runs, expected one")
    return logs[0]


def bench_case(text, case):
    """The drift bench's figures of one case from its log."""
    names = [f"{name}_{case}" for name in BENCH_FIGURES]
    figures = parse_figures(text, names, "")
    return {name: figures[f"{name}_{case}"] for name in BENCH_FIGURES}


# predictions

def predict():
    OUT.mkdir(parents=True, exist_ok=True)
    image = compile_hold(OUT)
    rows = []
    lines = []
    for fclk in FCLKS:
        for process, case, found, measured in CASES:
            label = f"{process}_{fclk / 1e6:.0f}_{case}"
            work = OUT / "predict" / label
            work.mkdir(parents=True, exist_ok=True)
            found_params, measured_params = end_params(found), end_params(measured)
            tap, code, at_found = search(found_params, fclk, work)
            ahead = hold(image, measured_params, fclk, tap, code, work / "hold.log")
            log = bench_log(process, fclk).read_text()
            bench = bench_case(log, case)
            bench_static = bench_case(log, STATIC_CASES[case])
            bench_tap, bench_code = int(bench["lock_tap"]), int(bench["lock_code"])
            at_bench = hold(image, measured_params, fclk, bench_tap, bench_code,
                            work / "hold_bench_code.log")
            row = dict(process=process, fclk=fclk, case=case, found=found, measured=measured,
                       tap=tap, code=code, bench=bench, ahead=ahead, at_bench=at_bench,
                       static=at_found["model_phase_err_deg"],
                       bench_static=bench_static["phase_err_deg"])
            rows.append(row)
            for name, value in (("model_tap", tap), ("model_code", code),
                                ("model_static_phase_err_deg", row["static"]),
                                ("bench_static_phase_err_deg", row["bench_static"]),
                                ("phase_err_deg", ahead["hold_phase_err_deg"]),
                                ("duty_i_pct", ahead["hold_duty_i_pct"]),
                                ("duty_q_pct", ahead["hold_duty_q_pct"]),
                                ("spacing_q_ps", ahead["hold_spacing_q_ps"]),
                                ("residue_ps", ahead["hold_residue_ps"]),
                                ("phase_err_deg_bench_code", at_bench["hold_phase_err_deg"]),
                                ("bench_phase_err_deg", bench["phase_err_deg"])):
                lines.append(f"{name}_{label} = {value:.6g}")
    (OUT / "predictions.txt").write_text("\n".join(lines) + "\n")
    table = markdown(rows)
    (OUT / "predictions.md").write_text(table)
    print(table, end="")
    return 0


def markdown(rows):
    head = ("| corner, clock | case | model: held | bench: held | model phase error (deg) | "
            "model at the bench's code (deg) | bench (deg) | model duty I / Q (%) | "
            "bench duty I / Q (%) | model Q spacing (ps) | bench Q spacing (ps) | "
            "at the search end, model / bench (deg) |")
    lines = [head, "|" + "---|" * 12]
    for row in rows:
        bench, ahead, at_bench = row["bench"], row["ahead"], row["at_bench"]
        lines.append(
            f"| {row['process']}, {row['fclk'] / 1e9:g} GHz | {row['case']} | "
            f"{row['tap']}, {row['code']} | {int(bench['lock_tap'])}, {int(bench['lock_code'])} | "
            f"{ahead['hold_phase_err_deg']:+.2f} | {at_bench['hold_phase_err_deg']:+.2f} | "
            f"{bench['phase_err_deg']:.2f} | "
            f"{ahead['hold_duty_i_pct']:.2f} / {ahead['hold_duty_q_pct']:.2f} | "
            f"{bench['duty_i_pct']:.2f} / {bench['duty_q_pct']:.2f} | "
            f"{ahead['hold_spacing_q_ps']:.0f} | {bench['spacing_q_ps']:.0f} | "
            f"{row['static']:+.2f} / {row['bench_static']:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("ends")
    run.add_argument("--jobs", type=int, default=2, help="block runs side by side (one ngspice each)")
    commands.add_parser("predict")
    args = parser.parse_args(argv)
    try:
        return ends(args.jobs) if args.command == "ends" else predict()
    except (DriftError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_drift: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
