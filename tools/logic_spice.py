#!/usr/bin/env python3
"""The calibration logic on transistors: cal_fsm synthesised by Yosys onto sky130_fd_sc_hd and
written as a subcircuit of the kit's cell netlists (make logic-spice, into build/logic)."""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = KIT / "spice/sky130_fd_sc_hd.spice"
TOP = "cal_fsm"
SOURCES = [ROOT / "rtl/cal_fsm.sv", ROOT / "rtl/cal_search.sv"]

# the flow's own exclusions on sky130hd: probe cells and the low-power cells with extra supplies
DONT_USE = "-dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__lpflow_*"

GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPWR", "VPB")


class NetlistError(Exception):
    pass


def synthesise(json_path, log_path):
    """Yosys onto the kit's cells in the order of the flow's own synthesis (ties from conb_1, a
    buffer where one net feeds two ports), flat; the netlist as JSON."""
    script = "\n".join([
        f"read_liberty -lib {LIBERTY}",
        f"read_slang --top {TOP} " + " ".join(str(source) for source in SOURCES),
        f"hierarchy -check -top {TOP}",
        "setattr -mod -unset keep_hierarchy",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {LIBERTY} {DONT_USE}",
        "opt",
        "setundef -zero",
        f"abc -liberty {LIBERTY} {DONT_USE}",
        "splitnets",
        "opt_clean -purge",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "insbuf -buf sky130_fd_sc_hd__buf_4 A X",
        "check -assert -mapped",
        f"write_json {json_path}",
    ])
    run = subprocess.run(["yosys", "-q", "-l", str(log_path), "-p", script], capture_output=True,
                         text=True, timeout=300)
    if run.returncode != 0:
        raise NetlistError("yosys failed:\n" + (run.stdout + run.stderr)[-3000:])


def cell_pins(text):
    """Pin order of every .subckt in the kit's SPICE, continuation lines joined."""
    pins = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*(?:\n\+[^\n]*)*)", text,
                             re.MULTILINE | re.IGNORECASE):
        pins[match.group(1)] = match.group(2).replace("\n+", " ").split()
    return pins


def port_bits(module):
    """(bit number, SPICE name) of every port in declaration order, each bus MSB first."""
    bits = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        offset = port.get("offset", 0)
        numbered = [(bit, name if width == 1 else f"{name}{offset + index}")
                    for index, bit in enumerate(port["bits"])]
        bits += numbered if port.get("upto") else numbered[::-1]
    return bits


def directions(netlist, kind):
    """Pin directions of a kit cell, from its blackbox in the netlist."""
    ports = netlist["modules"].get(kind, {}).get("ports", {})
    return {pin: port["direction"] for pin, port in ports.items()}


def subcircuit(netlist, pins, top=TOP):
    """The top module as a .subckt whose ports are the RTL's, then vdd and vss."""
    module = netlist["modules"].get(top)
    if module is None:
        raise NetlistError(f"the netlist has no module {top}")
    names = {}
    ports = []
    for bit, name in port_bits(module):
        if not isinstance(bit, int):
            raise NetlistError(f"port bit {name} is tied to {bit!r}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name} are one net")
        names[bit] = name
        ports.append(name)

    def net(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to {bit!r}; ties must come from conb cells")
        return names.setdefault(bit, f"n{bit}")

    lines = [f".subckt {top} " + " ".join(ports) + " vdd vss"]
    for index, (instance, cell) in enumerate(module["cells"].items(), 1):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"{instance} is a {kind}, which the kit's SPICE does not have")
        connections = cell["connections"]
        unknown = set(connections) - set(pins[kind])
        if unknown:
            raise NetlistError(f"{instance} ({kind}) connects pins the cell lacks: {sorted(unknown)}")
        nodes = []
        for pin in pins[kind]:
            if pin in GROUND_PINS:
                nodes.append("vss")
            elif pin in SUPPLY_PINS:
                nodes.append("vdd")
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{instance}.{pin} has {len(bits)} bits")
                nodes.append(net(bits[0], f"{instance}.{pin}"))
            elif directions(netlist, kind).get(pin) == "output":
                nodes.append(f"nc{index}_{pin.lower()}")
            else:
                raise NetlistError(f"{instance}.{pin} ({kind}) is not connected")
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/logic")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    json_path = args.out / f"{TOP}.json"
    try:
        synthesise(json_path, args.out / "yosys.log")
        text = subcircuit(json.loads(json_path.read_text()), cell_pins(CELLS.read_text()))
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        return 1
    header = (f"* {TOP} on the kit's sky130_fd_sc_hd cells: generated by tools/logic_spice.py "
              "from rtl/, do not edit\n")
    (args.out / f"{TOP}.spice").write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
