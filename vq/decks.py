"""Pieces shared by the command benches that write their own decks of quad_core."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["quad_core.spice", "dly_tune.spice", "pd.spice"]
STDCELLS = "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# the four load flip-flops of each output as one instance (m = 4): loads need no mismatch of
# their own
LOADS = """.subckt ck_load ck vload
xf ck 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1 m=4
cw ck 0 20f
.ends ck_load
xl0 ck0 vload ck_load
xl90 ck90 vload ck_load
xl180 ck180 vload ck_load
xl270 ck270 vload ck_load
"""


def snapshot_parents(work):
    """Copy the hand-written parents into the run folder once, so that every deck of this run
    reads the same netlist even while the sources are edited."""
    for name in PARENTS:
        (work / name).write_text((ROOT / "spice" / name).read_text())


def includes():
    """Models and cells from signoff, the parents' snapshot, the kit's standard cells."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    work = Path(os.environ["SIGNOFF_DIR"])
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {work / name}" for name in PARENTS]
    lines.append(f".include {STDCELLS.format(pdk=pdk)}")
    return "\n".join(lines)


def run(deck, name, work, timeout):
    """Write a deck into the run folder and run ngspice on it; any error raises."""
    (work / f"{name}.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True,
                          text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (work / f"{name}.log").write_text(log)
    if proc.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted|failed!", log):
        raise RuntimeError(f"ngspice failed on {name}: see {work / (name + '.log')}")
    return log
