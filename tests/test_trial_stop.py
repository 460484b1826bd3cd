"""A search trial that halts once its edges have passed reads the same residue as one that runs to
its end, on ideal edges with known offsets."""

import re
import shutil
import subprocess

import pytest

from vq import decks

T = 1e-9
VDD = 1.8

DECK = """* trial halt: N0 and D from ideal sources
.csparam t_probe={probe}
.csparam t_search={search}
.csparam t_window={window}
.subckt edges
vn0 n0 0 pulse(0 {vdd} {n0_delay} 20p 20p {n0_high} {period})
vd d 0 pulse(0 {vdd} {d_delay} 20p 20p {d_high} {period})
rn0 n0 0 1k
rd d 0 1k
.ends edges
xcore edges
.control
set num_threads=1
let half = {half}
let t_end = 0
let edges = 0
{full}
echo "full $&residue"
{stopped}
echo "stopped $&residue"
let t_last = time[length(time) - 1]
echo "halt $&t_end last $&t_last"
.endc
.end
"""


def trial(tmp_path, d_offset, d_high=0.5, n0_delay=0.6 * T):
    """(residue of the full trial, residue of the halting trial, time it halted, last time,
    whether it halted) for N0 rising n0_delay into each period and D d_offset after it, high for
    d_high of a period."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = DECK.format(probe=3.5 * T, search=4.5 * T, window=T / 2, vdd=VDD, half=VDD / 2,
                       period=T, n0_delay=n0_delay, n0_high=T / 2 - 20e-12,
                       d_delay=(n0_delay + d_offset) % T, d_high=d_high * T - 20e-12,
                       full="\n".join(decks.residue_lines()),
                       stopped="\n".join(decks.residue_lines(stop=True)))
    (tmp_path / "trial.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "trial.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "trial_failed" not in log and "failed!" not in log, log
    number = r"([-+0-9.eE]+)"
    full = float(re.search(rf"(?m)^full {number}", log).group(1))
    stopped = float(re.search(rf"(?m)^stopped {number}", log).group(1))
    halt = re.search(rf"(?m)^halt {number} last {number}", log)
    return full, stopped, float(halt.group(1)), float(halt.group(2)), "condition met" in log


@pytest.mark.parametrize("offset", [30e-12, -30e-12, 0.4 * T, -0.4 * T])
def test_halting_trial_reads_the_same_residue(tmp_path, offset):
    full, stopped, halt, last, halted = trial(tmp_path, offset)
    assert halted
    assert full == pytest.approx(offset, abs=1e-13)
    assert stopped == full
    assert halt < 4.5 * T
    assert halt == pytest.approx(3.61 * T + max(offset, 0), abs=20e-12)


def test_long_d_pulse_before_the_window_resumes(tmp_path):
    # D rises 0.55 T before N0 and is still high when N0 rises: the halt would come before the
    # rise of D that the trial reads, half a period later, so the trial runs on to its end
    full, stopped, _, last, halted = trial(tmp_path, -0.55 * T, d_high=0.7)
    assert halted
    assert full == pytest.approx(0.45 * T, abs=1e-13)
    assert stopped == full
    assert last == pytest.approx(4.5 * T)


def test_n0_high_at_the_probe_resumes(tmp_path):
    # N0 rose just before the probe: the edge read is the next one, a period later
    full, stopped, _, last, halted = trial(tmp_path, 30e-12, n0_delay=0.45 * T)
    assert halted
    assert full == pytest.approx(30e-12, abs=1e-13)
    assert stopped == full
    assert last == pytest.approx(4.5 * T)
