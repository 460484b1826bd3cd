#!/usr/bin/env python3
"""Icarus bench of cal_fsm around the real-number model at tt, ss and ff: compiles the RTL, the
model and the bench once, runs them with each corner's parameter file, prints the figures.

Failures and unknown outputs add up over the corners. Exits non-zero when the compile or a run
fails, when a corner's parameter file is missing, or when a run does not print both figures.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vq import cpu  # noqa: E402

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CORNERS = ("tt", "ss", "ff")
FIGURES = ("failures", "unknown_outputs")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    params = {corner: ROOT / "model" / "params" / f"{corner}.txt" for corner in CORNERS}
    missing = [str(path) for path in params.values() if not path.is_file()]
    if missing:
        sys.stderr.write("missing model parameters: " + ", ".join(missing) + "\n")
        return 1
    image = work / "cal_fsm_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "cal_fsm_tb",
         "-o", str(image), str(ROOT / "rtl" / "cal_fsm.sv"), str(ROOT / "rtl" / "cal_search.sv"),
         str(ROOT / "model" / "vq_model.sv"), str(ROOT / "tb" / "cal_fsm_tb.sv"),
         str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        sys.stderr.write(compile_run.stdout + compile_run.stderr)
        return 1
    totals = dict.fromkeys(FIGURES, 0)
    for corner in CORNERS:
        run = subprocess.run(["vvp", "-n", str(image), f"+params={params[corner]}"],
                             capture_output=True, text=True, timeout=600)
        (work / f"cal_fsm_tb_{corner}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            sys.stderr.write(run.stdout + run.stderr)
            return 1
        figures = {}
        for line in run.stdout.splitlines():
            match = re.fullmatch(r"(failures|unknown_outputs) = (\d+)", line.strip())
            if match:
                figures[match.group(1)] = int(match.group(2))
            elif line.startswith(("FAIL", "pass")):
                print(f"{corner}: {line}")
        if set(figures) != set(FIGURES):
            sys.stderr.write(f"the bench did not print both figures at {corner}\n" + run.stdout)
            return 1
        for name in FIGURES:
            totals[name] += figures[name]
    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    print(cpu.line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
