#!/usr/bin/env python3
"""Icarus bench of cal_fsm: compiles the RTL and its bench, runs them, prints the figures.

Exits non-zero when the compile or the run fails, or when a figure is missing.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "cal_fsm_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image),
         str(ROOT / "rtl" / "cal_fsm.sv"), str(ROOT / "tb" / "cal_fsm_tb.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        sys.stderr.write(compile_run.stdout + compile_run.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (work / "cal_fsm_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout + run.stderr)
        return 1
    figures = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(failures|unknown_outputs) = (\d+)", line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
        elif line.startswith(("FAIL", "pass")):
            print(line)
    if set(figures) != {"failures", "unknown_outputs"}:
        sys.stderr.write("the bench did not print both figures\n" + run.stdout)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
