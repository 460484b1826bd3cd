"""Synthesis of the calibration RTL in Yosys: no latch but the kit's two clock gates."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"


def test_rtl_has_no_latch_but_the_clock_gates(tmp_path):
    assert shutil.which("yosys"), "yosys is not installed"
    script = tmp_path / "latches.ys"
    script.write_text(
        f"read_liberty -lib {LIBERTY}\n"
        f"read_slang --top cal_fsm {ROOT / 'rtl' / 'cal_fsm.sv'} {ROOT / 'rtl' / 'cal_search.sv'}\n"
        "hierarchy -check -top cal_fsm\n"
        "proc\n"
        "flatten\n"
        "opt\n"
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*\n"
        "select -assert-count 2 t:sky130_fd_sc_hd__dlclkp_1\n"
        "select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr*\n")
    run = subprocess.run(["yosys", "-q", str(script)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
