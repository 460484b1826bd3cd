#!/usr/bin/env python3
"""Mismatch bench, one sample: I/Q error of the signal path and the detector's timing offset.

The path runs at fclk with the code held at the typical lock code and the detector gated off, as
after calibration, and the same run checks that the held code is still calibrated in this sample
(held_residue_ratio: |D - N0| over half of B - A, at most 1). The detector's offset is the input
skew (D minus N0 at the detector's pins) at which its early output stops firing, found by
bisection in one ngspice session, so that every trial keeps this sample's mismatch (a trial
repeated after alterparam and reset gives the same edge times to ten digits). The two parts
use different devices, so their errors are independent draws and add per sample.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vq import cpu  # noqa: E402
from vq import measure  # noqa: E402
from vq import decks  # noqa: E402
from vq.decks import includes, snapshot_parents  # noqa: E402

# Typical lock code at 0.8 GHz (tap 1 to 4, code): from the top bench at tt, 0.8 GHz (lock_tap,
# lock_code) on the same netlist
LOCK_TAP = 3
LOCK_CODE = 2

# The held path creeps by a few thousandths of a degree a period after its start-up: two settling
# periods and the worst of the next three stay within 0.02 deg of four and the worst of eight
SETTLE_PERIODS = 2
MEASURED_PERIODS = 3

# D's first edge comes a period after N0's, so a trial of three periods holds two decisions, and
# the probe 20 ps before its end reads the second as late after its N0 edge as a longer trial would
TRIAL_PERIODS = 3
BISECTION_STEPS = 9


def code_levels(vdd):
    taps = [1 if tap == LOCK_TAP else 0 for tap in (4, 3, 2, 1)]
    bits = [(LOCK_CODE >> k) & 1 for k in range(5, -1, -1)]
    names = ["tap4", "tap3", "tap2", "tap1"] + [f"cap{k}" for k in range(5, -1, -1)]
    return "\n".join(f"v{name} {name} 0 {level * vdd}" for name, level in zip(names, list(taps) + bits))


CLOCK = """vclkp clk_p_src 0 pwl(0 0 {{edge}} {{vdd}} {{period/2}} {{vdd}} {{period/2+edge}} 0 {{period}} 0) r=0
vclkn clk_n_src 0 pwl(0 {{vdd}} {{edge}} 0 {{period/2}} 0 {{period/2+edge}} {{vdd}} {{period}} {{vdd}}) r=0
rclkp clk_p_src clk_p{suffix} 200
rclkn clk_n_src clk_n{suffix} 200
cclkp clk_p{suffix} 0 30f
cclkn clk_n{suffix} 0 30f
"""

def path_deck(fclk, vdd):
    return f"""* mismatch: signal path at the held lock code
{includes()}
.param period={{1/{fclk}}} edge=100p
.param t_stop={{{SETTLE_PERIODS + MEASURED_PERIODS}*period}}
.csparam t_stop={{t_stop}}
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{vdd}}
vload vload 0 {{vdd}}
ven en 0 {{vdd}}
vpd pd_en 0 0
{code_levels(vdd)}
{CLOCK.format(suffix='')}
xcore clk_p clk_n en pd_en tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0
+ ck0 ck90 ck180 ck270 early late ref_div avdd 0 dvdd 0 quad_core
{decks.LOADS}
.save v(ck0) v(ck90) v(xcore.a) v(xcore.b) v(xcore.d) v(xcore.n0)
.control
set num_threads=1
tran 2p $&t_stop 0 10p
set wr_singlescale
set wr_vecnames
wrdata path.txt v(ck0) v(ck90) v(xcore.a) v(xcore.b) v(xcore.d) v(xcore.n0)
.endc
.end
"""


def detector_deck(fclk, vdd, steps=BISECTION_STEPS):
    """Bisection of the skew at which early stops firing, inside one ngspice session."""
    return f"""* mismatch: detector timing offset
{includes()}
.param period={{1/{fclk}}} edge=100p skew=0
.param t_stop={{{TRIAL_PERIODS}*period}}
.csparam t_stop={{t_stop}}
.csparam t_probe={{t_stop-20p}}
vavdd avdd 0 {{vdd}}
ven en 0 {{vdd}}
* N0 and P0 from one input buffer, D and its complement from a second one delayed by skew
vclkp clk_p_src 0 pwl(0 0 {{edge}} {{vdd}} {{period/2}} {{vdd}} {{period/2+edge}} 0 {{period}} 0) r=0
vclkn clk_n_src 0 pwl(0 {{vdd}} {{edge}} 0 {{period/2}} 0 {{period/2+edge}} {{vdd}} {{period}} {{vdd}}) r=0
vdlyp dly_p_src 0 pwl(0 0 {{edge}} {{vdd}} {{period/2}} {{vdd}} {{period/2+edge}} 0 {{period}} 0) td={{period+skew}} r=0
vdlyn dly_n_src 0 pwl(0 {{vdd}} {{edge}} 0 {{period/2}} 0 {{period/2+edge}} {{vdd}} {{period}} {{vdd}}) td={{period+skew}} r=0
rclkp clk_p_src clk_p 200
rclkn clk_n_src clk_n 200
rdlyp dly_p_src dly_p 200
rdlyn dly_n_src dly_n 200
cclkp clk_p 0 30f
cclkn clk_n 0 30f
cdlyp dly_p 0 30f
cdlyn dly_n 0 30f
xbuf_clock clk_p clk_n en p0 n0 avdd 0 inbuf
xbuf_replica dly_p dly_n en db d avdd 0 inbuf
xpd d db n0 p0 en early late avdd 0 pd
cw_n0 n0 0 10f
cw_p0 p0 0 10f
cw_d d 0 10f
cw_db db 0 10f
.save v(early) v(late) v(d) v(n0)
.control
set num_threads=1
let low = -80e-12
let high = 80e-12
let step = 0
repeat {steps}
  let middle = (low + high) / 2
  alterparam skew = $&middle
  reset
  tran 2p $&t_stop 0 10p
  let early_end = -100
  meas tran early_end find v(early) at=$&t_probe
  if early_end lt -10
    echo "trial_failed = 1"
  end
  if early_end gt {vdd / 2}
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let middle = (low + high) / 2
alterparam skew = $&middle
reset
tran 2p $&t_stop 0 10p
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(d) v(n0) v(early) v(late)
echo "bisection_steps = $&step"
.endc
.end
"""


def run(deck, name, work):
    return decks.run(deck, name, work, timeout=1800)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    fclk = float(os.environ.get("SIGNOFF_FCLK", "800e6"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1.0 / fclk
    snapshot_parents(work)

    run(path_deck(fclk, vdd), "path", work)
    waves = measure.read_wrdata(work / "path.txt")
    time = waves["time"]
    window = time > SETTLE_PERIODS * period
    _, path_err = measure.phase_error_deg(time[window], measure.wave(waves, "ck0")[window],
                                          measure.wave(waves, "ck90")[window], vdd / 2, period)
    _, held_ratio = measure.residue_valid(
        time[window], measure.wave(waves, "xcore.d")[window], measure.wave(waves, "xcore.n0")[window],
        measure.wave(waves, "xcore.a")[window], measure.wave(waves, "xcore.b")[window], vdd / 2, period)

    log = run(detector_deck(fclk, vdd), "detector", work)
    if re.search(r"(?m)^trial_failed = 1", log):
        raise RuntimeError(f"a bisection trial has no early level: see {work / 'detector.log'}")
    if decks.logged(log, "bisection_steps") != BISECTION_STEPS:
        raise RuntimeError("the bisection stopped short")
    waves = measure.read_wrdata(work / "detector.txt")
    time = waves["time"]
    d_edges = measure.crossings(time, measure.wave(waves, "d"), vdd / 2)
    n_edges = measure.crossings(time, measure.wave(waves, "n0"), vdd / 2)
    n_edges = n_edges[n_edges > 2 * period]
    if d_edges.size == 0 or n_edges.size == 0:
        raise measure.MeasureError("the final detector run has no D edge or no N0 edge to compare")
    skews = [d_edges[np.argmin(np.abs(d_edges - edge))] - edge for edge in n_edges]
    threshold = float(np.mean(skews))
    pd_offset = threshold / period * 360.0

    print(f"path_err_deg = {path_err:.5g}")
    print(f"pd_offset_deg = {pd_offset:.5g}")
    print(f"pd_threshold_ps = {threshold * 1e12:.4g}")
    print(f"iq_err_deg = {path_err + pd_offset:.5g}")
    print(f"held_residue_ratio = {held_ratio:.4g}")
    print(f"held_tap = {LOCK_TAP}")
    print(f"held_code = {LOCK_CODE}")
    print(cpu.line())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, measure.MeasureError, KeyError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
