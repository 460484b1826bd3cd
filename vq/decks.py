"""Pieces shared by the command benches that write their own decks of quad_core."""

import os
import re
import subprocess
from pathlib import Path

from vq import measure

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["quad_core.spice", "dly_tune.spice", "pd.spice"]
CODE_BITS = 6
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

# The delay line with the loads that it sees in quad_core, for trials that read only its own
# edges. The detector is gated off there, so of pd only its input gating stays (its outputs hold
# still), and of the divider only the two flip-flops whose clock pins P0 and N0 drive (the others
# sit in reset behind div1).
LINE_LEFT_OUT = ("xpd", "xdiv2", "xdiv3", "cw_early", "cw_late")
LINE_PORTS_LEFT_OUT = ("early", "late", "ref_div")
PD_GATING = ("xnand_d", "xinv_d", "xnand_db", "xinv_db", "xnand_n0", "xinv_n0", "xnand_p0",
             "xinv_p0")


def subckt(text, name):
    """(ports, element lines) of one .subckt in a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for element in lines[index + 1:]:
                if element.lower().startswith(".ends"):
                    return words[2:], body
                body.append(element)
    raise RuntimeError(f"no subcircuit {name}")


def line_subckt(quad_core, pd):
    """quad_line from the text of quad_core.spice and pd.spice: quad_core without the parts in
    LINE_LEFT_OUT, with pd's input gating wired as quad_core wires pd."""
    ports, body = subckt(quad_core, "quad_core")
    kept = [element for element in body if element.split()[0] not in LINE_LEFT_OUT]
    instance = [element.split() for element in body if element.split()[0] == "xpd"]
    if len(kept) != len(body) - len(LINE_LEFT_OUT) or len(instance) != 1:
        raise RuntimeError("quad_core no longer has the parts that quad_line leaves out")
    for element in kept:
        stray = set(element.split()[1:]) & set(LINE_PORTS_LEFT_OUT)
        if stray:
            raise RuntimeError(f"quad_line leaves out {', '.join(sorted(stray))}, which "
                               f"{element.split()[0]} uses")
    pd_ports, pd_body = subckt(pd, "pd")
    pins = dict(zip(pd_ports, instance[0][1:-1]))
    gating = [element.split() for element in pd_body if element.split()[0] in PD_GATING]
    if len(gating) != len(PD_GATING):
        raise RuntimeError("pd no longer has the input gating that quad_line keeps")
    gating = [" ".join([words[0]] + [pins.get(word, f"pd_{word}") for word in words[1:-1]]
                       + [words[-1]]) for words in gating]
    line_ports = [port for port in ports if port not in LINE_PORTS_LEFT_OUT]
    return "\n".join([f".subckt quad_line {' '.join(line_ports)}", *kept,
                      "* phase detector's input gating", *gating, ".ends quad_line", ""])


def line(work):
    """quad_line from the parents' snapshot in the run folder."""
    return line_subckt((work / "quad_core.spice").read_text(), (work / "pd.spice").read_text())


def snapshot_parents(work):
    """Copy the hand-written parents into the run folder once, so that every deck of this run
    reads the same netlist even while the sources are edited."""
    for name in PARENTS:
        (work / name).write_text((ROOT / "spice" / name).read_text())


def includes():
    """Models and cells from signoff, the parents' snapshot, the kit's standard cells, and the
    KLU solver, which runs these transients in about two thirds of the time of the default one
    (a .noise analysis must not use it)."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    work = Path(os.environ["SIGNOFF_DIR"])
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {work / name}" for name in PARENTS]
    lines.append(f".include {STDCELLS.format(pdk=pdk)}")
    lines.append(".options klu")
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


def logged(log, name):
    """The last 'name = number' of an ngspice log."""
    values = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", log)
    if not values:
        raise RuntimeError(f"the log has no {name}")
    return float(values[-1])


def clock_sources(vdd, long_first=False):
    """The top bench's input clock: 50 % duty, 100 ps edges, 200 ohm and 30 fF at each pin.
    long_first holds the first high phase for a whole period: from the operating point the first
    edge runs slow (190 ps on DT1 at ss, tap 4), and the narrow first pulse that this leaves
    was lost in DT2, which shifted the count of every later edge."""
    if long_first:
        return f"""vclkp clk_p_src 0 pwl(0 0 {{edge}} {vdd} {{period}} {vdd} {{period+edge}} 0
+ {{1.5*period}} 0 {{1.5*period+edge}} {vdd} {{2*period}} {vdd} {{2*period+edge}} 0 {{2.5*period}} 0) r={{1.5*period}}
vclkn clk_n_src 0 pwl(0 {vdd} {{edge}} 0 {{period}} 0 {{period+edge}} {vdd}
+ {{1.5*period}} {vdd} {{1.5*period+edge}} 0 {{2*period}} 0 {{2*period+edge}} {vdd} {{2.5*period}} {vdd}) r={{1.5*period}}
rclkp clk_p_src clk_p 200
rclkn clk_n_src clk_n 200
cclkp clk_p 0 30f
cclkn clk_n 0 30f"""
    return f"""vclkp clk_p_src 0 pwl(0 0 {{edge}} {vdd} {{period/2}} {vdd} {{period/2+edge}} 0 {{period}} 0) r=0
vclkn clk_n_src 0 pwl(0 {vdd} {{edge}} 0 {{period/2}} 0 {{period/2+edge}} {vdd} {{period}} {vdd}) r=0
rclkp clk_p_src clk_p 200
rclkn clk_n_src clk_n 200
cclkp clk_p 0 30f
cclkn clk_n 0 30f"""


# code search in one ngspice session

def set_code_lines(vector):
    """Control lines that set the code parameters c5..c0 from a vector."""
    lines = []
    for k in range(CODE_BITS):
        lines.append(f"let level = floor({vector} / {2 ** k}) - 2 * floor({vector} / {2 ** (k + 1)})")
        lines.append(f"alterparam c{k} = $&level")
    return "\n".join(lines)


def alter_code_lines(vector):
    """Control lines that set the code sources vcap5..vcap0 from a vector with alter, at the
    level of the control vector rail, so that no reset is needed."""
    lines = []
    for k in range(CODE_BITS):
        bit = f"floor({vector} / {2 ** k}) - 2 * floor({vector} / {2 ** (k + 1)})"
        lines.append(f"let level = ({bit}) * rail")
        lines.append(f"alter vcap{k} dc = $&level")
    return "\n".join(lines)


def stop_lines():
    """A trial's transient that halts once N0 has risen after t_probe and D has risen within
    t_window before it or at any time after it, the two edges that the trial reads.

    The halt is the first time point at which both are high, so the transient up to it is the
    one that runs to t_search. If either edge is missing from what has run, the transient
    resumes to t_search: N0 high at t_probe or D high for longer than half a period would
    otherwise halt it before an edge. The deck makes the vectors half, t_end and edges
    before its first transient."""
    return [
        "stop when time > $&t_probe when v(xcore.n0) > $&half when v(xcore.d) > $&half",
        "tran 2p $&t_search 0 10p",
        "delete all",
        "let t_end = time[length(time) - 1]",
        "if t_end lt t_search",
        "  let edges = 0",
        "  meas tran n0_min min v(xcore.n0) from=$&t_probe",
        "  if n0_min lt half",
        "    meas tran t_n0 when v(xcore.n0)=$&half rise=1 from=$&t_probe",
        "    let t_from = t_n0 - t_window",
        "    meas tran d_min min v(xcore.d) from=$&t_from",
        "    if d_min lt half",
        "      let edges = 1",
        "    end",
        "  end",
        "  if edges eq 0",
        "    resume",
        "  end",
        "end",
    ]


def residue_lines(stop=False):
    """One trial's transient and its residue D - N0 on the last N0 edge. A failed measure keeps
    its old value, so both edge times are cleared first. With stop, the transient halts once
    both edges have passed (stop_lines)."""
    return [
        *(stop_lines() if stop else ["tran 2p $&t_search 0 10p"]),
        "let t_n0 = 0",
        "let t_d = 0",
        "meas tran t_n0 when v(xcore.n0)=$&half rise=1 from=$&t_probe",
        "let t_from = t_n0 - t_window",
        "meas tran t_d when v(xcore.d)=$&half rise=1 from=$&t_from",
        "if t_n0 le t_probe",
        "  echo \"trial_failed = 1\"",
        "end",
        "if t_d le t_from",
        "  echo \"trial_failed = 1\"",
        "end",
        "let residue = t_d - t_n0",
    ]


def search_lines(tap, conditions="", in_place=False):
    """Binary search: clear bits from the top, keep a bit set while D reads early (D before N0).
    A failed measure keeps its old value, so both edge times are cleared before each trial.
    conditions are control lines run after each reset (a reset restores the deck's options).

    in_place sets each trial's code with alter (alter_code_lines) instead of alterparam and a
    reset, which re-reads the whole deck, and halts each trial once its edges have passed
    (stop_lines). The deck's options, temperature and altered sources then carry over from one
    trial to the next."""
    lines = []
    for bit in range(CODE_BITS - 1, -1, -1):
        lines += [f"* bit {bit}", f"let trial = code - {2 ** bit}"]
        if in_place:
            lines.append(alter_code_lines("trial"))
        else:
            lines += [set_code_lines("trial"), "reset"]
        if conditions:
            lines.append(conditions)
        lines += [
            *residue_lines(stop=in_place),
            f"echo \"trial tap {tap} code $&trial residue $&residue\"",
            "if abs(residue) lt abs(best_residue)",
            "  let best_residue = residue",
            "  let best_code = trial",
            "end",
            "if residue ge 0",
            "  let code = trial",
            "end",
        ]
    return "\n".join(lines)


def path_figures(path, fclk, vdd, settle_periods=4):
    """Phase error, duty cycles and the residue check of a path waveform (ck0, ck90 and the
    internal edges a, b, d, n0), measured after settle_periods."""
    period = 1.0 / fclk
    waves = measure.read_wrdata(path)
    time = waves["time"]
    window = time > settle_periods * period
    t = time[window]
    ck0 = measure.wave(waves, "ck0")[window]
    ck90 = measure.wave(waves, "ck90")[window]
    error, _ = measure.phase_error_deg(t, ck0, ck90, vdd / 2, period)
    duty_i = measure.duty_cycle_pct(t, ck0, vdd / 2)
    duty_q = measure.duty_cycle_pct(t, ck90, vdd / 2)
    valid, ratio = measure.residue_valid(
        t, measure.wave(waves, "xcore.d")[window], measure.wave(waves, "xcore.n0")[window],
        measure.wave(waves, "xcore.a")[window], measure.wave(waves, "xcore.b")[window],
        vdd / 2, period)
    return dict(phase_err_deg=error, duty_i_pct=duty_i, duty_q_pct=duty_q, valid=valid,
                ratio=ratio)
