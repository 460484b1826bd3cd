#!/usr/bin/env python3
"""Taps bench: each tap of the delay line forced in turn, trimmed so that D falls on N0, then the
signal path at that code.

The search picks a tap from the frequency and the corner, so the top bench at one corner runs one
tap. Here every tap runs at the typical corner with a code found by a binary search on the
measured residue D - N0 (the detector is gated off), all in one ngspice session a tap. The I/Q
error does not depend on the code, only on the tap's edges, so a tap that cannot reach half a
period at 0.8 GHz runs at a frequency of the band where it can.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vq import cpu  # noqa: E402
from vq import measure  # noqa: E402
from vq import decks  # noqa: E402
from vq.decks import CODE_BITS, includes, logged, search_lines, set_code_lines  # noqa: E402
from vq.decks import snapshot_parents  # noqa: E402

# Clock a tap (Hz), with T/2 inside the tap's range at tt: tap 1 reaches about 600 ps, so it
# runs at 0.9 GHz (T/2 = 556 ps), and tap 4 starts near 810 ps, so it runs at 0.5 GHz.
FCLK = {1: 900e6, 2: 800e6, 3: 800e6, 4: 500e6}

def tap_deck(tap, fclk, vdd, probe_periods=3.5, path_periods=8):
    """One session: a binary search of the code on D - N0, then the path at the best code.

    A trial reads the first N0 edge after probe_periods, once the line has reached its periodic
    state, and D within half a period of it, so it stops one period after the probe. The path's
    first four periods settle and the last four are measured."""
    taps = "\n".join(f"vtap{k} tap{k} 0 {vdd if k == tap else 0}" for k in (4, 3, 2, 1))
    caps = "\n".join(f"vcap{k} cap{k} 0 {{c{k}*{vdd}}}" for k in range(CODE_BITS - 1, -1, -1))
    code_params = " ".join(f"c{k}=1" for k in range(CODE_BITS - 1, -1, -1))
    return f"""* taps bench: tap {tap} forced, code trimmed on D - N0, then the path
{includes()}
.param period={{1/{fclk}}} edge=100p
.param {code_params}
.param t_probe={{{probe_periods}*period}}
.param t_search={{t_probe+period}}
.param t_path={{{path_periods}*period}}
.csparam t_search={{t_search}}
.csparam t_path={{t_path}}
.csparam t_probe={{t_probe}}
.csparam t_window={{period/2}}
.csparam half={{{vdd}/2}}

* sources
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
vpd pd_en 0 0
{taps}
{caps}
vclkp clk_p_src 0 pwl(0 0 {{edge}} {vdd} {{period/2}} {vdd} {{period/2+edge}} 0 {{period}} 0) r=0
vclkn clk_n_src 0 pwl(0 {vdd} {{edge}} 0 {{period/2}} 0 {{period/2+edge}} {vdd} {{period}} {vdd}) r=0
rclkp clk_p_src clk_p 200
rclkn clk_n_src clk_n 200
cclkp clk_p 0 30f
cclkn clk_n 0 30f

* DUT
xcore clk_p clk_n en pd_en tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0
+ ck0 ck90 ck180 ck270 early late ref_div avdd 0 dvdd 0 quad_core

* loads: four flip-flop clock pins as one instance (m = 4) and 20 fF per output
{decks.LOADS}
.save v(ck0) v(ck90) v(xcore.a) v(xcore.b) v(xcore.d) v(xcore.n0)

* control
.control
set num_threads=1
let code = {2 ** CODE_BITS - 1}
let best_code = code
let best_residue = 1
{search_lines(tap)}
echo "trim_code = $&best_code"
echo "trim_residue = $&best_residue"

* path at the best code
{set_code_lines("best_code")}
reset
tran 2p $&t_path 0 10p
set wr_singlescale
set wr_vecnames
wrdata path.txt v(ck0) v(ck90) v(xcore.a) v(xcore.b) v(xcore.d) v(xcore.n0)
.endc
.end
"""


def run(deck, name, work):
    return decks.run(deck, name, work, timeout=3600)


def tap_figures(tap, fclk, vdd, work):
    folder = work / f"tap{tap}"
    folder.mkdir(exist_ok=True)
    log = run(tap_deck(tap, fclk, vdd), "taps", folder)
    trials = re.findall(r"(?m)^trial tap \d code ", log)
    if len(trials) != CODE_BITS or re.search(r"(?m)^trial_failed = 1", log):
        raise RuntimeError(f"tap {tap}: the search did not measure all {CODE_BITS} trials")
    code = int(round(logged(log, "trim_code")))

    path = decks.path_figures(folder / "path.txt", fclk, vdd)
    error, duty_i, duty_q = path["phase_err_deg"], path["duty_i_pct"], path["duty_q_pct"]
    ratio = path["ratio"]
    if not path["valid"]:
        # the trim did not reach N0 (the tap cannot span half a period here): no figure
        raise RuntimeError(f"tap {tap} at {fclk / 1e9:g} GHz: residue {ratio:.2f} of half B - A "
                           f"at code {code}")
    return {f"phase_err_deg_tap{tap}": error, f"duty_i_pct_tap{tap}": duty_i,
            f"duty_q_pct_tap{tap}": duty_q, f"trim_code_tap{tap}": code,
            f"residue_ratio_tap{tap}": ratio, f"fclk_ghz_tap{tap}": fclk / 1e9}


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    snapshot_parents(work)
    figures = {}
    for tap in (1, 2, 3, 4):
        figures.update(tap_figures(tap, FCLK[tap], vdd, work))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(cpu.line())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, measure.MeasureError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"taps: {error}", file=sys.stderr)
        sys.exit(1)
