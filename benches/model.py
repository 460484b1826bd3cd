#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the model's parameters fitted from them, the
real-number model with cal_fsm in Icarus, then the transistor path at the model's code.

Three block sessions feed the model. The delay line runs with the loads that it sees in quad_core
and the detector gated off, one short transient a tap and code, and gives the edges of P0, N0, A,
B, C and D. The
interpolator core runs alone from bench drivers with its spacing stepped every period, and the
detector runs from copies of the cells that drive it in quad_core with its skew stepped every
period. The model's phase error is then checked against quad_core's own ck0 and ck90 at the
code that the model's search finds.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vq import cpu  # noqa: E402
from vq import measure  # noqa: E402
from vq import decks  # noqa: E402
from vq.decks import includes, snapshot_parents  # noqa: E402
from vq.measure import MeasureError  # noqa: E402
sys.path.insert(0, str(ROOT / "tools"))
import fit_model  # noqa: E402

CODE_BITS = 6
# Codes swept on every tap: the fit has four terms (see tools/fit_model.py), so one code is
# left over to check it.
LINE_CODES = [0, 1, 8, 31, 32]
TAPS = (1, 2, 3, 4)
LINE_NODES = ["p0", "n0", "a", "b", "c", "d"]
# edges of P0 that a line point is read on, counted from the start
LINE_RISE = 4
LINE_FALL = 3

# interpolator sweep: spacing (ps) of each period after one period at rest
PI_SPACINGS = list(range(0, 161, 10))
# detector sweep: skew D - N0 (ps) of each period after two periods at the first skew, in
# quarter-ps steps across the thresholds and the tie zone
PD_SKEWS = list(range(-12, -4)) + [step / 4 for step in range(-16, 17)] + list(range(5, 13))
PD_SETTLE = 2
PD_OFFSET_SETTLE = 4
# The D source runs ahead of N0's by the delay of its longer chain. A first short run at this
# lead measures the rest, so that the quarter-ps steps land on the thresholds.
PD_LEAD = 150e-12
PD_OFFSET_PERIODS = 8

PATH_PERIODS = 7
PATH_SETTLE = 4

# The line and detector decks read no output clock, so each output's four load flip-flops are
# replaced there by their clock pins' capacitance, 4 x 1.79 fF from the kit's liberty at tt, beside
# the wire. At tt the line's edges moved by 0.009 ps at most and a line point ran about a fifth
# faster. The path keeps the flip-flops, since its figures are the outputs' edges.
CLOCK_PIN_FF = 1.794
LIGHT_LOADS = f""".subckt ck_load ck vload
cw ck 0 {20 + 4 * CLOCK_PIN_FF:.1f}f
.ends ck_load
xl0 ck0 vload ck_load
xl90 ck90 vload ck_load
xl180 ck180 vload ck_load
xl270 ck270 vload ck_load
"""


def core_lines(vdd, long_first=False, line=None, loads=decks.LOADS):
    """quad_core with tap and code from parameters t1..t4 and c0..c5, detector gated off; given
    line (the text of quad_line), the delay line with the loads that it sees there. loads are
    the output clocks' loads."""
    taps = "\n".join(f"vtap{k} tap{k} 0 {{t{k}*{vdd}}}" for k in (4, 3, 2, 1))
    caps = "\n".join(f"vcap{k} cap{k} 0 {{c{k}*{vdd}}}" for k in range(CODE_BITS - 1, -1, -1))
    if line:
        dut = f"""{line}
xcore clk_p clk_n en pd_en tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0
+ ck0 ck90 ck180 ck270 avdd 0 dvdd 0 quad_line"""
    else:
        dut = """xcore clk_p clk_n en pd_en tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0
+ ck0 ck90 ck180 ck270 early late ref_div avdd 0 dvdd 0 quad_core"""
    return f"""vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
vpd pd_en 0 0
{taps}
{caps}
{decks.clock_sources(vdd, long_first)}
{dut}
{loads}"""


def setting_lines(tap, code):
    lines = [f"alterparam t{k} = {int(k == tap)}" for k in TAPS]
    lines += [f"alterparam c{k} = {(code >> k) & 1}" for k in range(CODE_BITS)]
    return "\n".join(lines)


def line_deck(fclk, vdd, line):
    """Delay line with its loads: every tap at LINE_CODES, one transient each, stopped once D has
    risen four times and fallen three times. The stop time is estimated from the replicas already
    measured on the tap, and a point whose D edges are missing runs again one period longer."""
    params = " ".join([f"t{k}=0" for k in TAPS] + [f"c{k}=0" for k in range(CODE_BITS)])
    nodes = " ".join(f"v(xcore.{node})" for node in LINE_NODES)
    body = []
    for tap in TAPS:
        body.append(f"* tap {tap}")
        for index, code in enumerate(LINE_CODES):
            if index == 0:
                # the next tap's code-0 replica is at most about 1.4 times this one's
                estimate = "1e-9" if tap == TAPS[0] else "1.5 * zero"
            elif index == 1:
                estimate = "zero"
            else:
                estimate = f"zero + 1.3 * slope * {code}"
            body += [
                f"let t_stop = 3.5 * period + {estimate} + 300e-12",
                setting_lines(tap, code),
                "let tries = 0",
                "let found = 0",
                "while found eq 0",
                "  reset",
                "  tran 2p $&t_stop 0 10p",
                "  let up = v(xcore.d) gt half",
                "  let last = length(up) - 1",
                "  let before = last - 1",
                "  let change = up[1,$&last] - up[0,$&before]",
                "  let rises = mean(change gt 0) * length(change)",
                "  let falls = mean(change lt 0) * length(change)",
                "  if rises gt 3.5",
                "    if falls gt 2.5",
                "      let found = 1",
                "    end",
                "  end",
                "  if found eq 0",
                "    let t_stop = t_stop + period",
                "  end",
                "  let tries = tries + 1",
                "  if tries gt 4",
                f"    echo \"line_failed tap {tap} code {code}\"",
                "    let found = 1",
                "  end",
                "end",
                "meas tran t_p0_rise when v(xcore.p0)=$&half rise=4",
                "meas tran t_d_rise when v(xcore.d)=$&half rise=4",
                "let replica = t_d_rise - t_p0_rise",
                "let zero = replica" if code == 0 else f"let slope = (replica - zero) / {code}",
                f"wrdata line_t{tap}_c{code}.txt {nodes}",
                f"echo \"line_point tap {tap} code {code} replica $&replica tries $&tries\"",
            ]
    control = "\n".join(body)
    return f"""* model bench: delay line with its loads, tap and code swept, detector gated off
{includes()}
.param period={{1/{fclk}}} edge=100p
.param {params}
.csparam period={{period}}
.csparam half={{{vdd}/2}}

* sources and DUT
{core_lines(vdd, long_first=True, line=line, loads=LIGHT_LOADS)}
.save {nodes}

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Every scalar is made before the first transient so that it lives in the constant plot.
let t_stop = 0
let zero = 0
let slope = 0
let replica = 0
let found = 0
let tries = 0
let rises = 0
let falls = 0
let last = 0
let before = 0
{control}
.endc
.end
"""


def pwl_train(times, vdd, rising_first, edge):
    """PWL of a clock whose nth pulse rises at times[n][0] and falls at times[n][1]."""
    low, high = (0, vdd) if rising_first else (vdd, 0)
    points = [(0.0, low)]
    for rise, fall in times:
        points += [(rise, low), (rise + edge, high), (fall, high), (fall + edge, low)]
    return " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)


def pi_deck(fclk, vdd):
    """pi_quad alone. Period n has spacing PI_SPACINGS[n - 1] on both I (A before B) and Q
    (C before N0), on rising and falling edges alike, after one period at rest."""
    period = 1.0 / fclk
    edge = 100e-12
    spacings = [PI_SPACINGS[0]] + PI_SPACINGS
    b, a, n0, c = [], [], [], []
    for n, spacing in enumerate(spacings):
        start = (n + 0.5) * period
        s = spacing * 1e-12
        b.append((start + period / 4, start + 3 * period / 4))
        a.append((start + period / 4 - s, start + 3 * period / 4 - s))
        n0.append((start + period / 2, start + period))
        c.append((start + period / 2 - s, start + period - s))
    t_stop = (len(spacings) + 1.5) * period
    sources = []
    for name, times in (("a", a), ("b", b), ("c", c), ("n0", n0)):
        sources.append(f"vs_{name} s_{name} 0 pwl({pwl_train(times, vdd, True, edge)})")
    for name, times in (("ab", a), ("bb", b), ("cb", c), ("p0", n0)):
        sources.append(f"vs_{name} s_{name} 0 pwl({pwl_train(times, vdd, False, edge)})")
    drivers = "\n".join(f"xdrive_{name} s_{name} {name} vdrive 0 pi_driver"
                        for name in ("a", "ab", "b", "bb", "c", "cb", "n0", "p0"))
    return f"""* model bench: interpolator transfer, spacing stepped every period
{includes()}

* bench driver: two inverters and the rest of a delay-line node, about 120 ps edges at tt
.subckt pi_driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
cnode out vss 16f
.ends pi_driver

* sources
vpi vpi 0 {vdd}
vdrive vdrive 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
{chr(10).join(sources)}
{drivers}

* DUT and loads
xpi a ab b bb c cb n0 p0 en ck0 ck90 ck180 ck270 vpi 0 pi_quad
{decks.LOADS}
.save v(a) v(b) v(c) v(n0) v(ck0) v(ck90)

* control
.control
set num_threads=1
tran 2p {t_stop * 1e12:.1f}p 0 10p
set wr_singlescale
set wr_vecnames
wrdata pi.txt v(a) v(b) v(c) v(n0) v(ck0) v(ck90)
.endc
.end
"""


def pd_deck(fclk, vdd, skews, lead):
    """pd with the cells and loads that drive it in quad_core. N0 and P0 come from an inbuf copy
    on the top bench's clock pins, D and Db from a dly_fine copy behind one DT2 stage and its tap
    multiplexer (tap 1, code 0). Period n sets D - N0 near skews[n] (ps): the D source runs lead
    (s) ahead of its nominal time, which pd_offset measures. Each output drives a synchroniser
    flip-flop's D pin and 2 fF."""
    period = 1.0 / fclk
    edge = 100e-12
    n0, c = [], []
    for n, skew in enumerate(skews):
        start = (n + 0.5) * period
        n0.append((start, start + period / 2))
        c.append((start + skew * 1e-12 - lead, start + period / 2 + skew * 1e-12 - lead))
    t_stop = (len(skews) + 1.0) * period
    ck_load = LIGHT_LOADS[:LIGHT_LOADS.index(".ends ck_load") + len(".ends ck_load")]
    return f"""* model bench: detector thresholds in its own drive and loads, skew D - N0 stepped every period
{includes()}

* bench driver: two inverters and the rest of a delay-line node, about 120 ps edges at tt
.subckt pd_driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.4 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
cnode out vss 16f
.ends pd_driver

{ck_load}

* sources: pd_en low until just before the first edge, which clears both flip-flops
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vdrive vdrive 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
vpd_en pd_en 0 pwl(0 0 {0.2 * period * 1e12:.1f}p 0 {0.3 * period * 1e12:.1f}p {vdd})
vclkn clk_n_src 0 pwl({pwl_train(n0, vdd, True, edge)})
vclkp clk_p_src 0 pwl({pwl_train(n0, vdd, False, edge)})
rclkp clk_p_src clk_p 200
rclkn clk_n_src clk_n 200
cclkp clk_p 0 30f
cclkn clk_n 0 30f
vs_c s_c 0 pwl({pwl_train(c, vdd, True, edge)})
vs_cb s_cb 0 pwl({pwl_train(c, vdd, False, edge)})

* N0 and P0: input buffer, loaded as in quad_core by DT1's first stages, the Q interpolators'
* N0 and P0 inputs, the divider's flip-flops and the wire
xinbuf clk_p clk_n en p0 n0 avdd 0 inbuf
xdt1_p p0 dt1_p 0 0 0 0 0 0 avdd avdd 0 dly_stage
xdt1_n n0 dt1_n 0 0 0 0 0 0 avdd avdd 0 dly_stage
xck90 c n0 en ck90 avdd 0 pi
xck270 cb p0 en ck270 avdd 0 pi
xl90 ck90 vload ck_load
xl270 ck270 vload ck_load
xdiv1 p0 div1_n pd_en 0 0 dvdd dvdd div1 div1_n sky130_fd_sc_hd__dfrbp_1
xdiv_dummy n0 0 0 0 0 dvdd dvdd div_dummy div_dummy_n sky130_fd_sc_hd__dfrbp_1
cw_p0 p0 0 6f
cw_n0 n0 0 6f

* C and Cb: one DT2 stage at code 0 and its tap multiplexer on tap 1, each stage output also
* loaded by the next stage's input
xdrive_c s_c c_in vdrive 0 pd_driver
xdrive_cb s_cb cb_in vdrive 0 pd_driver
xsp1 c_in p1 0 0 0 0 0 0 avdd avdd 0 dly_stage
xsn1 cb_in n1 0 0 0 0 0 0 avdd avdd 0 dly_stage
xsp2 p1 p2 0 0 0 0 0 0 avdd avdd 0 dly_stage
xsn2 n1 n2 0 0 0 0 0 0 avdd avdd 0 dly_stage
xmuxp p1 0 0 0 0 0 0 avdd c avdd 0 tap_mux
xmuxn n1 0 0 0 0 0 0 avdd cb avdd 0 tap_mux
cw_c c 0 4f
cw_cb cb 0 4f

* D and Db: DF2 with the dummy loads and wire of quad_core
xdf2 c cb en db d avdd 0 dly_fine
xstage_dummy_p d stage_dummy_p 0 0 0 0 0 0 avdd avdd 0 dly_stage
xstage_dummy_n db stage_dummy_n 0 0 0 0 0 0 avdd avdd 0 dly_stage
xpi_dummy_p 0 d 0 pi_dummy_p avdd 0 pi
xpi_dummy_n 0 db 0 pi_dummy_n avdd 0 pi
cw_d d 0 3f
cw_db db 0 3f

* DUT and loads
xpd d db n0 p0 pd_en early late avdd 0 pd
xsync_early 0 early 0 0 dvdd dvdd sync_early sky130_fd_sc_hd__dfxtp_1
xsync_late 0 late 0 0 dvdd dvdd sync_late sky130_fd_sc_hd__dfxtp_1
cw_early early 0 2f
cw_late late 0 2f
.save v(d) v(n0) v(early) v(late)

* control
.control
set num_threads=1
tran 2p {t_stop * 1e12:.1f}p 0 10p
set wr_singlescale
set wr_vecnames
wrdata pd.txt v(d) v(n0) v(early) v(late)
.endc
.end
"""


def path_deck(fclk, vdd, tap, code):
    """quad_core at one tap and code with the detector gated off, as after calibration."""
    params = " ".join([f"t{k}={int(k == tap)}" for k in TAPS]
                      + [f"c{k}={(code >> k) & 1}" for k in range(CODE_BITS)])
    return f"""* model bench: transistor path at the model's tap and code
{includes()}
.param period={{1/{fclk}}} edge=100p
.param {params}
.param t_stop={{{PATH_PERIODS}*period}}
.csparam t_stop={{t_stop}}

* sources and DUT
{core_lines(vdd)}
.save v(ck0) v(ck90) v(xcore.a) v(xcore.b) v(xcore.c) v(xcore.d) v(xcore.n0)

* control
.control
set num_threads=1
tran 2p $&t_stop 0 10p
set wr_singlescale
set wr_vecnames
wrdata path.txt v(ck0) v(ck90) v(xcore.a) v(xcore.b) v(xcore.c) v(xcore.d) v(xcore.n0)
.endc
.end
"""


# measurements

def nth(edges, index, what):
    if edges.size <= index:
        raise MeasureError(f"{what}: edge {index + 1} missing ({edges.size} found)")
    return float(edges[index])


def check_link(node, delay, period):
    """A tunable element (to A, to C) delays; a fine delay (to B, to D) stays within half a
    period either way, since the rails that feed it can be skewed by more than its own delay
    (ss, tap 4, code 31: D fell 38 ps before C)."""
    if node in ("a", "c") and delay <= 0:
        raise MeasureError(f"{node} comes before the edge that launches it")
    if node in ("b", "d") and abs(delay) >= period / 2:
        raise MeasureError(f"{node} lies {delay * 1e12:.0f} ps from the edge that launches it")


def line_point(waves, period):
    """Edge times of one delay-line point, in ps, on P0's fourth rising and third falling edges.
    Every rail starts low at the operating point, so the nth edge of each belongs to the nth
    like edge of P0. The line needs three periods to reach its periodic state: A's first rise
    came 60 ps late at tt, and R(1, 0) at ss from the third edges was still 1.1 ps above the
    path's. The third fall comes half a period before the fourth rise. It lay within 0.09 ps of
    the fourth at tt and ff, and within 0.76 ps at ss, on tap 4 above code 8 and tap 3 at code 32.
    a..d are against P0's like edge, n0 skews against P0's like edge plus half a period (on the
    third rises and the second falls), and p0_duty_shift is P0's high time minus half a period,
    from the rise before the third fall."""
    time = waves["time"]
    vdd = float(np.max(measure.wave(waves, "xcore.p0")))
    level = vdd / 2
    rises = {}
    falls = {}
    for node in LINE_NODES:
        value = measure.wave(waves, f"xcore.{node}")
        rises[node] = measure.crossings(time, value, level, rising=True)
        falls[node] = measure.crossings(time, value, level, rising=False)
    rise_index = LINE_RISE - 1
    fall_index = LINE_FALL - 1
    p0_rise = nth(rises["p0"], rise_index, "p0 rise")
    p0_fall = nth(falls["p0"], fall_index, "p0 fall")
    figures = {}
    for transition, edges, start, index in (("rise", rises, p0_rise, rise_index),
                                            ("fall", falls, p0_fall, fall_index)):
        previous = start
        for node in ("a", "b", "c", "d"):
            edge = nth(edges[node], index, f"{node} {transition}")
            check_link(node, edge - previous, period)
            figures[f"{node}_{transition}"] = (edge - start) * 1e12
            previous = edge
    # N0's fourth rise and third fall can lie beyond the stop time; the input buffer settles
    # within one edge
    n0_rise = nth(rises["n0"], fall_index, "n0 rise")
    figures["n0_rise_skew"] = (n0_rise - nth(rises["p0"], fall_index, "p0 rise")
                               - period / 2) * 1e12
    n0_fall = nth(falls["n0"], 1, "n0 fall")
    figures["n0_fall_skew"] = (n0_fall - nth(falls["p0"], 0, "p0 fall") - period / 2) * 1e12
    p0_high = p0_fall - nth(rises["p0"], fall_index, "p0 rise")
    figures["p0_duty_shift"] = (p0_high - period / 2) * 1e12
    return figures


def pi_points(waves, count, period):
    """Per stepped period n (1..count) and edge, each interpolator's input spacing and its mid
    delay (output edge minus the mean of its input edges), in ps. I is ck0 = PI(A, B), Q is
    ck90 = PI(C, N0)."""
    time = waves["time"]
    vdd = float(np.max(measure.wave(waves, "ck0")))
    level = vdd / 2
    figures = {}
    for name, early, late, output in (("i", "a", "b", "ck0"), ("q", "c", "n0", "ck90")):
        for edge, rising in (("rise", True), ("fall", False)):
            first = measure.crossings(time, measure.wave(waves, early), level, rising)
            second = measure.crossings(time, measure.wave(waves, late), level, rising)
            out = measure.crossings(time, measure.wave(waves, output), level, rising)
            for n in range(1, count + 1):
                t_first = nth(first, n, f"{early} {edge}")
                t_second = nth(second, n, f"{late} {edge}")
                t_out = nth(out, n, f"{output} {edge}")
                if not t_first <= t_out <= t_first + period / 2:
                    raise MeasureError(f"{output} {edge} {n} is not paired with its inputs")
                figures[f"pi_{name}_{edge}_n{n}_spacing"] = (t_second - t_first) * 1e12
                figures[f"pi_{name}_{edge}_n{n}_mid"] = (t_out - (t_first + t_second) / 2) * 1e12
    return figures


def pd_thresholds(waves, period, first):
    """Early and late thresholds (ps) of the detector from a stepped skew sweep. The skew of
    period n is D - N0 at the pins; each output is read 0.9 period after its N0 edge, before the
    next decision. early fires below its threshold and late above its own; each must flip
    exactly once, and the threshold is the mean of the skews on both sides of the flip."""
    time = waves["time"]
    level = float(np.max(measure.wave(waves, "n0"))) / 2
    n0 = measure.crossings(time, measure.wave(waves, "n0"), level, rising=True)
    d = measure.crossings(time, measure.wave(waves, "d"), level, rising=True)
    if n0.size < first + 2 or d.size != n0.size:
        raise MeasureError("the detector sweep has missing clock edges")
    skews = (d - n0)[first:]
    if np.any(np.diff(skews) <= 0):
        raise MeasureError("the detector's skew does not increase period by period")
    figures = {}
    for name, fires_below in (("early", True), ("late", False)):
        fires = np.interp(n0[first:] + 0.9 * period, time, measure.wave(waves, name)) > level
        flips = np.nonzero(fires[:-1] != fires[1:])[0]
        if flips.size != 1:
            raise MeasureError(f"{name} flips {flips.size} times over the sweep, expected once")
        k = int(flips[0])
        if fires[k] != fires_below:
            side = "above" if fires_below else "below"
            raise MeasureError(f"{name} fires {side} its threshold")
        figures[f"pd_{name}_threshold"] = float((skews[k] + skews[k + 1]) / 2) * 1e12
    return figures


def pd_offset(waves, period, first):
    """Mean D - N0 (s) on rising edges at the detector's pins after the first periods."""
    time = waves["time"]
    window = time > first * period
    level = float(np.max(measure.wave(waves, "n0"))) / 2
    return signed_spacing(time[window], measure.wave(waves, "n0")[window],
                          measure.wave(waves, "d")[window], level, True)


def signed_spacing(time, first, second, level, rising):
    """Mean of (second's nearest like edge - first's edge); the order may be either way, as
    the Q interpolator's inputs are at ff (N0 before C)."""
    first_edges = measure.crossings(time, first, level, rising)
    second_edges = measure.crossings(time, second, level, rising)
    if first_edges.size == 0 or second_edges.size == 0:
        raise MeasureError("no edge to pair for a spacing")
    gaps = [second_edges[np.argmin(np.abs(second_edges - edge))] - edge for edge in first_edges]
    return float(np.mean(gaps))


def path_figures(waves, period):
    """Phase error (signed, deg), duty cycles (%) and the spacings of the transistor path."""
    time = waves["time"]
    window = time > PATH_SETTLE * period
    t = time[window]
    vdd = float(np.max(measure.wave(waves, "ck0")))
    level = vdd / 2

    def cut(name):
        return measure.wave(waves, name)[window]

    _, signed = measure.phase_error_deg(t, cut("ck0"), cut("ck90"), level, period)
    i_rise, i_fall = (signed_spacing(t, cut("xcore.a"), cut("xcore.b"), level, rising)
                      for rising in (True, False))
    q_rise, q_fall = (signed_spacing(t, cut("xcore.c"), cut("xcore.n0"), level, rising)
                      for rising in (True, False))
    return {"path_phase_err_deg": signed,
            "path_duty_i_pct": measure.duty_cycle_pct(t, cut("ck0"), level),
            "path_duty_q_pct": measure.duty_cycle_pct(t, cut("ck90"), level),
            "path_spacing_i_rise_ps": i_rise * 1e12, "path_spacing_i_fall_ps": i_fall * 1e12,
            "path_spacing_q_rise_ps": q_rise * 1e12, "path_spacing_q_fall_ps": q_fall * 1e12,
            "path_residue_ps": signed_spacing(t, cut("xcore.n0"), cut("xcore.d"), level, True)
            * 1e12}


# runs

def cpu_seconds():
    return cpu.seconds()


def run_deck(deck, name, work):
    folder = work / name
    folder.mkdir(exist_ok=True)
    log = decks.run(deck, name, folder, timeout=7200)
    return folder, log


def block_figures(fclk, vdd, work):
    """The three block sessions and their figures, as 'name = value' lines for the fit."""
    period = 1.0 / fclk
    figures = {"fclk_hz": fclk}

    folder, log = run_deck(line_deck(fclk, vdd, decks.line(work)), "line", work)
    if re.search(r"(?m)^line_failed", log):
        raise RuntimeError("the delay-line sweep missed D's edges at some point")
    for tap in TAPS:
        for code in LINE_CODES:
            waves = measure.read_wrdata(folder / f"line_t{tap}_c{code}.txt")
            for name, value in line_point(waves, period).items():
                figures[f"line_t{tap}_c{code}_{name}_ps"] = value

    folder, _ = run_deck(pi_deck(fclk, vdd), "pi", work)
    waves = measure.read_wrdata(folder / "pi.txt")
    for name, value in pi_points(waves, len(PI_SPACINGS), period).items():
        figures[f"{name}_ps"] = value

    folder, _ = run_deck(pd_deck(fclk, vdd, [0.0] * PD_OFFSET_PERIODS, PD_LEAD), "pd_offset",
                         work)
    offset = pd_offset(measure.read_wrdata(folder / "pd.txt"), period, PD_OFFSET_SETTLE)
    if abs(offset) > period / 4:
        raise MeasureError(f"D lies {offset * 1e12:.0f} ps from N0 in the detector's offset run")
    figures["pd_offset_ps"] = offset * 1e12

    skews = [PD_SKEWS[0]] * PD_SETTLE + PD_SKEWS
    folder, _ = run_deck(pd_deck(fclk, vdd, skews, PD_LEAD + offset), "pd", work)
    waves = measure.read_wrdata(folder / "pd.txt")
    for name, value in pd_thresholds(waves, period, PD_SETTLE).items():
        figures[f"{name}_ps"] = value
    return figures


def rtl_sources():
    """cal_fsm and the modules it instantiates, with the kit's cell models for its clock gate."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return (sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
            + [str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")])


def run_model(params, fclk, work):
    """cal_fsm and the model in Icarus; the model's printed figures."""
    image = work / "vq_model_top.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "vq_model_top", "-o",
         str(image), str(ROOT / "model" / "vq_model.sv"), str(ROOT / "model" / "vq_model_top.sv")]
        + rtl_sources(), capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RuntimeError("the model does not compile:\n" + compile_run.stderr[-2000:])
    run = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+fclk={fclk:.6g}"],
                         capture_output=True, text=True, timeout=600)
    (work / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", run.stdout + run.stderr):
        raise RuntimeError(f"the model run failed: see {work / 'model.log'}")
    return model_figures(run.stdout)


MODEL_FIGURES = ("model_done", "model_err", "model_tap", "model_code", "model_lock_clocks",
                 "model_phase_err_deg", "model_duty_i_pct", "model_duty_q_pct",
                 "model_replica_ps", "model_residue_ps", "model_term_elements_deg",
                 "model_term_input_deg", "model_term_e_deg", "model_term_pi_deg", "model_dt_ps",
                 "model_dtp_ps", "model_fine_mismatch_ps")


def model_figures(text):
    """The model run's 'name = value' lines; every one of MODEL_FIGURES must be there once."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(model_\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            if match.group(1) in figures:
                raise MeasureError(f"the model prints {match.group(1)} twice")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise MeasureError("the model printed no " + ", ".join(missing))
    if figures["model_done"] != 1 or figures["model_err"] != 0:
        raise MeasureError("the model's search did not lock")
    return figures


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--blocks-only", action="store_true",
                        help="stop after the parameter file (no model or path run); for block "
                        "runs by hand at a temperature or supply that signoff has no corner for")
    parser.add_argument("--parents", type=Path,
                        help="take quad_core.spice, dly_tune.spice and pd.spice from this folder "
                        "(a signoff run's) instead of spice/")
    return parser.parse_args(argv)


def main(argv):
    args = arguments(argv)
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    fclk = float(os.environ.get("SIGNOFF_FCLK", "800e6"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    period = 1.0 / fclk
    if args.parents:
        for name in decks.PARENTS:
            (work / name).write_text((args.parents / name).read_text())
    else:
        snapshot_parents(work)
    start = cpu_seconds()

    figures = block_figures(fclk, vdd, work)
    blocks = work / "blocks.txt"
    blocks.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    params = work / "params.txt"
    if args.blocks_only:
        temp = os.environ.get("SIGNOFF_TEMP", "?")
        source = (f"the model bench's block runs at {corner} process, {vdd:g} V, {temp} C, "
                  f"{fclk / 1e9:g} GHz (benches/model.py --blocks-only, header "
                  f"{os.environ['SIGNOFF_HEADER']})")
    else:
        source = (f"the model bench's block runs at {corner}, {fclk / 1e9:g} GHz "
                  f"(signoff sim signoff/vicinal_quad.toml model --corner {corner} "
                  f"--at fclk={fclk / 1e6:g}e6)")
    fit_model.write_params(fit_model.fit(fit_model.read_figures(blocks)), params, source)
    block_cpu = cpu_seconds() - start
    if args.blocks_only:
        print(f"block_cpu_s = {block_cpu:.6g}")
        return 0

    model = run_model(params, fclk, work)
    tap, code = int(model["model_tap"]), int(model["model_code"])

    folder, _ = run_deck(path_deck(fclk, vdd, tap, code), "path", work)
    path = path_figures(measure.read_wrdata(folder / "path.txt"), period)

    results = dict(model)
    results.update(path)
    results["err_deg"] = abs(model["model_phase_err_deg"] - path["path_phase_err_deg"])
    results["fit_worst_residual_ps"] = fit_model.read_params(params)["fit_worst_residual_ps"]
    results["dt_ps"] = model["model_dt_ps"]
    results["dtp_ps"] = model["model_dtp_ps"]
    results["block_cpu_s"] = block_cpu
    results["cpu_s"] = cpu_seconds() - start
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, MeasureError, fit_model.FitError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
