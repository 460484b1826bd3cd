#!/usr/bin/env python3
"""Supply sensitivity of the replica R = D - P0, element by element.

The delay line runs as quad_core loads it, with each element's supply on its own source. The
interpolators, the detector's gating, the dummies and the divider stay on the nominal supply.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vq import cpu  # noqa: E402
from vq import decks  # noqa: E402
from vq.corners import CORNERS, header  # noqa: E402

CODE_BITS = 6
TAPS = (4, 3, 2, 1)
STEP = 0.05
LEAVES = ["inbuf", "keeper", "dly_stage", "tap_mux", "dly_fine", "pi"]

# lock points at tt: tap 3, code 2 at 0.8 GHz and tap 4, code 13 at 0.5 GHz (from the line's
# R(tap, code) at tt), and tap 1, code 0, the shortest replica
POINTS = [("t3_c2", 3, 2, 0.8e9), ("t4_c13", 4, 13, 0.5e9), ("t1_c0", 1, 0, 0.8e9)]

# elements and the levels that carry their supply: the switches' level is the code bits' high
# level, and the multiplexer's also sets its select levels
LEVELS = ["inbuf", "stage", "switch", "mux", "fine"]
SUPPLY_SOURCES = ["inbuf", "stage", "mux", "fine"]
ELEMENTS = {
    "input_buffer": "inbuf",
    "driver": "stage",
    "bank_switches": "switch",
    "multiplexer": "mux",
    "fine_delays": "fine",
}
WHOLE = "all"

# split nets inside quad_line, by the cell whose vdd pin they take
CELL_SUPPLY = {"inbuf": "vdd_inbuf", "dly_fine": "vdd_fine"}
STAGE_SUPPLY = "vdd_stage"
MUX_SUPPLY = "vdd_mux"
SPLIT_PORTS = ["vdd_inbuf", "vdd_stage", "vdd_mux", "vdd_fine"]


class BreakdownError(RuntimeError):
    pass


# netlists

def instance(element):
    """(name, nodes, cell, parameters) of a subcircuit instance line."""
    words = element.split()
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise BreakdownError(f"cannot read the instance line {element!r}")
    return words[0], words[1:end - 1], words[end - 1], words[end:]


def join(name, nodes, cell, parameters):
    return " ".join([name, *nodes, cell, *parameters])


def split_dly_tune(text):
    """dly_tune_split from the text of dly_tune.spice: the stage instances (xs*) and the stage
    header (xhead*) take vdd_stage, and the multiplexer instances (xmux*) and the select
    inverter (xtap*) vdd_mux, in place of vdd. Any other element on vdd is one the breakdown
    cannot place, so it raises."""
    ports, body = decks.subckt(text, "dly_tune")
    if "vdd" not in ports:
        raise BreakdownError("dly_tune has no vdd port")
    kept = []
    stages = muxes = 0
    for element in body:
        words = element.split()
        if "vdd" not in words[1:]:
            kept.append(element)
            continue
        name = words[0].lower()
        if name.startswith("xmux"):
            net = MUX_SUPPLY
            muxes += 1
        elif name.startswith("xhead"):
            net = STAGE_SUPPLY
        elif name.startswith("xtap"):
            net = MUX_SUPPLY
        elif name.startswith("xs"):
            net = STAGE_SUPPLY
            stages += 1
        else:
            raise BreakdownError(f"{words[0]} in dly_tune is on vdd but is neither a stage (xs*), "
                                 "a header (xhead*), a multiplexer (xmux*) nor a select (xtap*)")
        name, nodes, cell, parameters = instance(element)
        kept.append(join(name, [net if node == "vdd" else node for node in nodes], cell,
                         parameters))
    if stages == 0 or muxes == 0:
        raise BreakdownError(f"dly_tune has {stages} stages and {muxes} multiplexers on vdd")
    split_ports = []
    for port in ports:
        split_ports += [STAGE_SUPPLY, MUX_SUPPLY] if port == "vdd" else [port]
    return ports, "\n".join([f".subckt dly_tune_split {' '.join(split_ports)}", *kept,
                             ".ends dly_tune_split", ""])


def split_line(line, cell_ports, tune_ports):
    """quad_line_split from quad_line's text: each inbuf and dly_fine instance on its own supply
    net, each dly_tune on dly_tune_split with the stage and multiplexer nets. cell_ports maps
    inbuf and dly_fine to their port lists, tune_ports is dly_tune's."""
    ports, body = decks.subckt(line, "quad_line")
    found = {"inbuf": 0, "dly_fine": 0, "dly_tune": 0}
    kept = []
    for element in body:
        if not element.lower().startswith("x"):
            kept.append(element)
            continue
        name, nodes, cell, parameters = instance(element)
        if cell in CELL_SUPPLY:
            position = cell_ports[cell].index("vdd")
            nodes[position] = CELL_SUPPLY[cell]
        elif cell == "dly_tune":
            position = tune_ports.index("vdd")
            nodes[position:position + 1] = [STAGE_SUPPLY, MUX_SUPPLY]
            cell = "dly_tune_split"
        else:
            kept.append(element)
            continue
        found[cell if cell != "dly_tune_split" else "dly_tune"] += 1
        kept.append(join(name, nodes, cell, parameters))
    missing = [cell for cell, count in found.items() if count == 0]
    if missing:
        raise BreakdownError("quad_line has no " + ", ".join(missing))
    return ports, "\n".join([f".subckt quad_line_split {' '.join(ports + SPLIT_PORTS)}", *kept,
                             ".ends quad_line_split", ""])


def leaf_ports(cell):
    path = ROOT / "build" / "sch" / f"{cell}.spice"
    if not path.exists():
        raise BreakdownError(f"{path} is missing: run make netlist")
    return decks.subckt(path.read_text(), cell)[0]


# deck

def settings(vdd):
    """(setting, {level: volts}) in run order: nominal, then each element and the whole at
    -STEP and +STEP."""
    runs = [("nominal", {level: vdd for level in LEVELS})]
    moved = [(element, [level]) for element, level in ELEMENTS.items()] + [(WHOLE, LEVELS)]
    for element, names in moved:
        for side, factor in (("low", 1 - STEP), ("high", 1 + STEP)):
            levels = {level: vdd for level in LEVELS}
            levels.update({level: vdd * factor for level in names})
            runs.append((f"{element}_{side}", levels))
    return runs


def run_lines(point, tap, code, period, setting, levels, vdd):
    """One transient: every supply and level set, R on P0's fourth rise (the line reaches its
    periodic state in three periods)."""
    lines = [f"* {point}, {setting}"]
    lines += [f"alter v{level} dc = {levels[level]:.6g}" for level in SUPPLY_SOURCES]
    lines += [f"alter vtap{k} dc = {levels['mux'] if k == tap else 0:.6g}" for k in TAPS]
    lines += [f"alter vcap{k} dc = {levels['switch'] if (code >> k) & 1 else 0:.6g}"
              for k in range(CODE_BITS - 1, -1, -1)]
    stop = 4.5 * period + 300e-12
    lines += [
        f"tran 2p {stop * 1e12:.1f}p 0 10p",
        "let t_p0 = -1",
        "let t_d = -1",
        f"meas tran t_p0 when v(xcore.p0)={vdd / 2:g} rise=4",
        f"meas tran t_d when v(xcore.d)={vdd / 2:g} rise=4",
        "let r_ps = (t_d - t_p0) * 1e12",
        f"echo \"supply_point {point} {setting} $&t_p0 $&r_ps\"",
        "destroy all",
    ]
    return lines


def includes(corner):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [header(corner, pdk).rstrip()]
    lines += [f".include {ROOT / 'build' / 'sch' / (cell + '.spice')}" for cell in LEAVES]
    lines.append(f".include {ROOT / 'spice' / 'pi_quad.spice'}")
    lines.append(f".include {decks.STDCELLS.format(pdk=pdk)}")
    return "\n".join(lines)


def deck(corner, quad_core, dly_tune, pd):
    vdd = CORNERS[corner]["vdd"]
    tune_ports, tune = split_dly_tune(dly_tune)
    cell_ports = {cell: leaf_ports(cell) for cell in CELL_SUPPLY}
    ports, line = split_line(decks.line_subckt(quad_core, pd), cell_ports, tune_ports)
    nets = [{"avss": "0", "dvss": "0"}.get(port, port) for port in ports + SPLIT_PORTS]
    taps = "\n".join(f"vtap{k} tap{k} 0 0" for k in TAPS)
    caps = "\n".join(f"vcap{k} cap{k} 0 0" for k in range(CODE_BITS - 1, -1, -1))
    control = []
    for point, tap, code, fclk in POINTS:
        control += [f"* point {point}", f"alterparam period = {1 / fclk:.6g}", "reset"]
        for setting, levels in settings(vdd):
            control += run_lines(point, tap, code, 1 / fclk, setting, levels, vdd)
    control = "\n".join(control)
    return f"""* supply breakdown of the delay line: quad_line with each element on its own supply

* includes
{includes(corner)}

* options
.options klu

* parameters
.param period={1 / POINTS[0][3]:.6g} edge=100p

* supplies: interpolators, detector gating, dummies and divider stay on avdd and dvdd
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
vpd pd_en 0 0
vinbuf vdd_inbuf 0 {vdd}
vstage vdd_stage 0 {vdd}
vmux vdd_mux 0 {vdd}
vfine vdd_fine 0 {vdd}
{taps}
{caps}

* input clock: the first high phase held a whole period, as in the model bench's line run
{decks.clock_sources(vdd, long_first=True)}

* split copies of dly_tune and quad_line, made by tools/supply_breakdown.py from the netlists
{tune}
{line}

* DUT and loads
xcore {' '.join(nets)} quad_line_split
{decks.LOADS}
.save v(xcore.p0) v(xcore.d)

* control
.control
set num_threads=1
{control}
.endc
.end
"""


# figures

def read_points(log, vdd):
    """{(point, setting): R in ps} from the log, one line for every point and setting. A line
    that starts like a point but does not read, a repeat, a failed measure or a missing point
    raises."""
    expected = [(point, setting) for point, _, _, _ in POINTS for setting, _ in settings(vdd)]
    periods = {point: 1 / fclk for point, _, _, fclk in POINTS}
    found = {}
    for line in log.splitlines():
        if not line.startswith("supply_point"):
            continue
        match = re.fullmatch(r"supply_point (\S+) (\S+) (\S+) (\S+)\s*", line)
        if not match:
            raise BreakdownError(f"cannot read {line!r}")
        try:
            t_p0, r_ps = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise BreakdownError(f"cannot read {line!r}") from None
        key = (match.group(1), match.group(2))
        if key not in expected:
            raise BreakdownError(f"unexpected point {line!r}")
        if key in found:
            raise BreakdownError(f"{key[0]} {key[1]} is in the log twice")
        period = periods[key[0]]
        if t_p0 < 3 * period or not 0 < r_ps * 1e-12 < period:
            raise BreakdownError(f"{key[0]} {key[1]}: P0 or D missed its fourth rise "
                                 f"(P0 at {t_p0:.4g} s, R {r_ps:.4g} ps)")
        found[key] = r_ps
    missing = [f"{point} {setting}" for point, setting in expected if (point, setting) not in found]
    if missing:
        raise BreakdownError("the log has no " + ", ".join(missing))
    return found


def sensitivity(r_low, r_high, v_low, v_high):
    """d ln R / d ln V between two supplies."""
    if min(r_low, r_high, v_low, v_high) <= 0 or v_low == v_high:
        raise BreakdownError("a sensitivity needs positive delays and two supplies")
    return (math.log(r_high) - math.log(r_low)) / (math.log(v_high) - math.log(v_low))


def breakdown(replicas, vdd):
    """Figures of every point: nominal R, each element's and the whole's d ln R / d ln V, each
    element's share of the whole, the sum of the parts and the sum over the whole."""
    v_low, v_high = vdd * (1 - STEP), vdd * (1 + STEP)
    figures = {}
    for point, _, _, _ in POINTS:
        figures[f"{point}_r_ps"] = replicas[(point, "nominal")]
        slopes = {}
        for element in list(ELEMENTS) + [WHOLE]:
            slopes[element] = sensitivity(replicas[(point, f"{element}_low")],
                                          replicas[(point, f"{element}_high")], v_low, v_high)
        whole = slopes[WHOLE]
        if whole == 0:
            raise BreakdownError(f"{point}: R does not move with the whole supply")
        for element in ELEMENTS:
            figures[f"{point}_{element}_dlnr_dlnv"] = slopes[element]
            figures[f"{point}_{element}_share"] = slopes[element] / whole
        parts = sum(slopes[element] for element in ELEMENTS)
        figures[f"{point}_sum_dlnr_dlnv"] = parts
        figures[f"{point}_all_dlnr_dlnv"] = whole
        figures[f"{point}_sum_over_all"] = parts / whole
    return figures


# run

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", type=Path, help="run folder, build/supply_breakdown/CORNER "
                        "unless given")
    args = parser.parse_args(argv)
    vdd = CORNERS[args.corner]["vdd"]
    out = (args.out or ROOT / "build" / "supply_breakdown" / args.corner).resolve()
    out.mkdir(parents=True, exist_ok=True)

    text = deck(args.corner, *((ROOT / "spice" / name).read_text()
                               for name in ("quad_core.spice", "dly_tune.spice", "pd.spice")))
    (out / "supply.sp").write_text(text)
    (out / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", "supply.sp"], cwd=out, capture_output=True,
                          text=True, timeout=3600)
    log = proc.stdout + proc.stderr
    (out / "supply.log").write_text(log)
    if proc.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted|failed!", log):
        raise BreakdownError(f"ngspice failed: see {out / 'supply.log'}")

    # adding 0.0 prints a share of -0 (code 0 sets no switch) as 0
    for name, value in breakdown(read_points(log, vdd), vdd).items():
        print(f"{name} = {value + 0.0:.6g}")
    print(cpu.line())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BreakdownError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"supply_breakdown: {error}", file=sys.stderr)
        sys.exit(1)
