"""d_cosim's order of the cal_fsm output bits on the XSPICE port list of its wrapper."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CAL_CLOCK = 5e-9


def rtl_outputs(path):
    """Output ports in declaration order as (name, msb), msb None for a single bit."""
    outputs = []
    for match in re.finditer(r"output\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", path.read_text()):
        outputs.append((match.group(2), None if match.group(1) is None else int(match.group(1))))
    return outputs


def spice_name(name, bit):
    # tap[k] is net tap(k+1); every other bus keeps its bit number
    return f"d_{name}" if bit is None else f"d_{name}{bit + 1 if name == 'tap' else bit}"


def rtl_inputs(path):
    """Input ports in declaration order as (name, msb), msb None for a single bit."""
    inputs = []
    for match in re.finditer(r"input\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", path.read_text()):
        inputs.append((match.group(2), None if match.group(1) is None else int(match.group(1))))
    return inputs


def expected_ports(outputs):
    ports = []
    for name, msb in outputs:
        ports += [spice_name(name, None)] if msb is None else [spice_name(name, bit) for bit in range(msb, -1, -1)]
    return ports


def cosim_lists():
    text = (ROOT / "spice" / "cal_fsm_cosim.spice").read_text().replace("\n+", " ")
    match = re.search(r"^afsm\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+cal_fsm_cosim", text, re.MULTILINE)
    assert match, "no afsm line in cal_fsm_cosim.spice"
    return match.group(1).split(), match.group(2).split()


def cosim_ports():
    return cosim_lists()[1]


def test_stand_in_has_the_ports_of_cal_fsm():
    stand_in, rtl = ROOT / "tests" / "cases" / "cosim_order.sv", ROOT / "rtl" / "cal_fsm.sv"
    assert rtl_outputs(stand_in) == rtl_outputs(rtl)
    assert rtl_inputs(stand_in) == rtl_inputs(rtl)


def test_wrapper_inputs_follow_declaration_order():
    # the inputs are named as the RTL's, d_clk for clk and d_ref for ref_div
    names = {"d_clk": "d_clk", "d_ref_div": "d_ref"}
    expected = []
    for name, msb in rtl_inputs(ROOT / "rtl" / "cal_fsm.sv"):
        bits = [f"d_{name}"] if msb is None else [f"d_{name}{bit}" for bit in range(msb, -1, -1)]
        expected += [names.get(bit, bit) for bit in bits]
    assert cosim_lists()[0] == expected


def test_wrapper_names_follow_declaration_order():
    assert cosim_ports() == expected_ports(rtl_outputs(ROOT / "rtl" / "cal_fsm.sv"))


DECK = """* d_cosim bit order
vclk clk 0 pulse(0 1.8 2.5n 100p 100p 2.4n 5n)
vrst rst_n 0 pwl(0 0 5n 0 5.1n 1.8)
ven en 0 1.8
aadc [clk rst_n {held}] [{inputs}] adc_logic
.model adc_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
afsm [{inputs}] [{ports}] order_cosim
.model order_cosim d_cosim simulation="ivlng" sim_args=["order.vvp"] delay=50p
adac [{ports}] [{nets}] dac_logic
.model dac_logic dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p input_load=1e-15
.control
tran 10p 130n
{measures}
.endc
.end
"""


def test_walking_one_lands_in_port_order(tmp_path):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "order.vvp"),
                    str(ROOT / "tests" / "cases" / "cosim_order.sv")], check=True)
    inputs, ports = cosim_lists()
    held = " ".join(["en"] * (len(inputs) - 2))
    nets = [port[2:] for port in ports]
    measures = "\n".join(f"meas tran t_{net} when v({net})=0.9 rise=1" for net in nets)
    deck = DECK.format(inputs=" ".join(inputs), held=held, ports=" ".join(ports),
                       nets=" ".join(nets), measures=measures)
    (tmp_path / "order.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "order.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    times = {}
    for net in nets:
        match = re.search(rf"^t_{net}\s*=\s*([-+0-9.eE]+)", run.stdout, re.MULTILINE)
        assert match, f"no rise on {net}"
        times[net] = float(match.group(1))
    # one calibration clock between neighbours, in port-list order
    for earlier, later in zip(nets, nets[1:]):
        assert times[later] - times[earlier] == pytest.approx(CAL_CLOCK, abs=0.2e-9)
