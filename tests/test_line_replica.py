"""quad_line, the delay line that the trim searches and the model's line sweep run on, taken from
quad_core's own netlist."""

from pathlib import Path

import pytest

from vq import decks

ROOT = Path(__file__).resolve().parent.parent
QUAD_CORE = (ROOT / "spice" / "quad_core.spice").read_text()
PD = (ROOT / "spice" / "pd.spice").read_text()


def test_line_keeps_every_element_but_the_detector_and_divider():
    _, core = decks.subckt(QUAD_CORE, "quad_core")
    ports, line = decks.subckt(decks.line_subckt(QUAD_CORE, PD), "quad_line")
    names = [element.split()[0] for element in line]
    assert [element for element in core if element.split()[0] not in decks.LINE_LEFT_OUT
            and element not in line] == []
    assert not set(decks.LINE_LEFT_OUT) & set(names)
    assert len(line) == len(core) - len(decks.LINE_LEFT_OUT) + len(decks.PD_GATING)
    assert "early" not in ports and "ck90" in ports and "dvss" in ports


def test_line_wires_the_detector_gating_as_quad_core_wires_pd():
    _, line = decks.subckt(decks.line_subckt(QUAD_CORE, PD), "quad_line")
    elements = {element.split()[0]: element for element in line}
    assert elements["xnand_d"] == "xnand_d d pd_en avss avss avdd avdd pd_d_n sky130_fd_sc_hd__nand2_4"
    assert elements["xnand_p0"].split()[1:3] == ["p0", "pd_en"]
    assert elements["xinv_n0"].split()[1] == "pd_n0_n"


def test_line_refuses_a_core_without_its_detector():
    core = QUAD_CORE.replace("\nxpd ", "\n* xpd ")
    with pytest.raises(RuntimeError):
        decks.line_subckt(core, PD)


def test_line_refuses_a_kept_element_on_a_port_left_out():
    core = QUAD_CORE.replace("cw_d d avss 3f", "cw_d d ref_div 3f")
    with pytest.raises(RuntimeError):
        decks.line_subckt(core, PD)


def test_line_refuses_a_detector_without_its_gating():
    with pytest.raises(RuntimeError):
        decks.line_subckt(QUAD_CORE, PD.replace("xnand_p0", "xnand_q0"))


def test_line_follows_an_edited_core():
    core = QUAD_CORE.replace("cw_d d avss 3f", "cw_d d avss 5f")
    assert "cw_d d avss 5f" in decks.line_subckt(core, PD)
