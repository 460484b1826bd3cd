import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import supply_breakdown as breakdown  # noqa: E402
from vq import decks  # noqa: E402

VDD = 1.8
# made-up exponents R ~ V ** a of each element
EXPONENTS = {"input_buffer": -0.1, "driver": -0.8, "bank_switches": -0.6, "multiplexer": -0.3,
             "fine_delays": -0.2}


def replica(levels, base=600.0):
    """R of a line whose elements scale it by (V / VDD) ** a each."""
    value = base
    for element, level in breakdown.ELEMENTS.items():
        value *= (levels[level] / VDD) ** EXPONENTS[element]
    return value


def log_text(skip=None, extra=""):
    lines = ["Circuit: supply breakdown", "Note: something else"]
    for point, _, _, fclk in breakdown.POINTS:
        for setting, levels in breakdown.settings(VDD):
            if (point, setting) == skip:
                continue
            lines.append(f"supply_point {point} {setting} {3.6 / fclk:.6g} {replica(levels):.6f}")
    return "\n".join(lines) + "\n" + extra


# arithmetic

def test_power_law_gives_its_exponent():
    assert breakdown.sensitivity(100 * 1.71 ** -2, 100 * 1.89 ** -2, 1.71, 1.89) == \
        pytest.approx(-2.0)
    assert breakdown.sensitivity(1.71, 1.89, 1.71, 1.89) == pytest.approx(1.0)


def test_bad_sensitivity_inputs_raise():
    with pytest.raises(breakdown.BreakdownError):
        breakdown.sensitivity(-1.0, 600.0, 1.71, 1.89)
    with pytest.raises(breakdown.BreakdownError):
        breakdown.sensitivity(600.0, 600.0, 1.8, 1.8)


def test_breakdown_of_a_known_line():
    figures = breakdown.breakdown(breakdown.read_points(log_text(), VDD), VDD)
    whole = sum(EXPONENTS.values())
    for point, _, _, _ in breakdown.POINTS:
        assert figures[f"{point}_r_ps"] == pytest.approx(600.0)
        assert figures[f"{point}_all_dlnr_dlnv"] == pytest.approx(whole, abs=1e-5)
        assert figures[f"{point}_sum_dlnr_dlnv"] == pytest.approx(whole, abs=1e-5)
        assert figures[f"{point}_sum_over_all"] == pytest.approx(1.0, abs=1e-5)
        for element, exponent in EXPONENTS.items():
            assert figures[f"{point}_{element}_dlnr_dlnv"] == pytest.approx(exponent, abs=1e-5)
            assert figures[f"{point}_{element}_share"] == pytest.approx(exponent / whole, abs=1e-5)
    assert figures["t3_c2_driver_share"] == pytest.approx(0.4, abs=1e-4)


def test_settings_move_one_element_or_all():
    runs = dict(breakdown.settings(VDD))
    assert runs["nominal"] == {level: VDD for level in breakdown.LEVELS}
    assert runs["bank_switches_low"]["switch"] == pytest.approx(1.71)
    assert runs["bank_switches_low"]["stage"] == VDD
    assert runs["multiplexer_high"]["mux"] == pytest.approx(1.89)
    assert all(value == pytest.approx(1.71) for value in runs["all_low"].values())


# log reading

def test_missing_point_raises():
    with pytest.raises(breakdown.BreakdownError, match="no t4_c13 driver_high"):
        breakdown.read_points(log_text(skip=("t4_c13", "driver_high")), VDD)


def test_garbled_line_raises():
    with pytest.raises(breakdown.BreakdownError, match="cannot read"):
        breakdown.read_points(log_text(extra="supply_point t3_c2 nominal 4.5e-9\n"), VDD)
    with pytest.raises(breakdown.BreakdownError, match="cannot read"):
        breakdown.read_points(log_text(extra="supply_point t3_c2 nominal 4.5e-9 abc\n"), VDD)


def test_repeated_line_raises():
    with pytest.raises(breakdown.BreakdownError, match="twice"):
        breakdown.read_points(log_text(extra="supply_point t3_c2 nominal 4.5e-09 600.0\n"), VDD)


def test_failed_measure_raises():
    # a failed meas leaves both times at -1: R reads 0 ps and P0 -1 s
    text = log_text(skip=("t1_c0", "all_low")) + "supply_point t1_c0 all_low -1 0\n"
    with pytest.raises(breakdown.BreakdownError, match="fourth rise"):
        breakdown.read_points(text, VDD)


# netlists

DLY_TUNE = (ROOT / "spice" / "dly_tune.spice").read_text()
QUAD_CORE = (ROOT / "spice" / "quad_core.spice").read_text()
PD = (ROOT / "spice" / "pd.spice").read_text()


def test_dly_tune_split_by_instance_name():
    ports, text = breakdown.split_dly_tune(DLY_TUNE)
    split_ports, body = decks.subckt(text, "dly_tune_split")
    assert split_ports == [p for port in ports
                           for p in (["vdd_stage", "vdd_mux"] if port == "vdd" else [port])]
    for element in body:
        words = element.split()
        assert "vdd" not in words
        if words[0].startswith("xs"):
            assert "vdd_stage" in words and "vdd_mux" not in words
        if words[0].startswith("xmux"):
            assert "vdd_mux" in words and "vdd_stage" not in words
        if words[0].startswith("xhead"):
            assert "vdd_stage" in words and "vdd_mux" not in words
        if words[0].startswith("xtap"):
            assert "vdd_stage" not in words
    assert any(element.startswith("xhead") for element in body)
    assert len(body) == len(decks.subckt(DLY_TUNE, "dly_tune")[1])


def test_dly_tune_split_follows_new_instances():
    text = DLY_TUNE.replace(".ends", "xmuxq p1 n2 p3 n4 tap4 tap3 tap2 tap1 q vdd vss tap_mux\n"
                            "cpar q vss 1f\n.ends")
    _, split = breakdown.split_dly_tune(text)
    assert "xmuxq p1 n2 p3 n4 tap4 tap3 tap2 tap1 q vdd_mux vss tap_mux" in split


def test_unknown_element_on_vdd_raises():
    text = DLY_TUNE.replace(".ends", "xkeep en outp outn vdd vss keeper\n.ends")
    with pytest.raises(breakdown.BreakdownError, match="xkeep"):
        breakdown.split_dly_tune(text)


def test_line_split_moves_only_the_elements():
    tune_ports, _ = breakdown.split_dly_tune(DLY_TUNE)
    cell_ports = {"inbuf": ["inp", "inn", "en", "outp", "outn", "vdd", "vss"],
                  "dly_fine": ["inp", "inn", "en", "outp", "outn", "vdd", "vss"]}
    ports, text = breakdown.split_line(decks.line_subckt(QUAD_CORE, PD), cell_ports, tune_ports)
    _, body = decks.subckt(text, "quad_line_split")
    lines = {element.split()[0]: element for element in body}
    assert lines["xinbuf"] == "xinbuf clk_p clk_n en p0 n0 vdd_inbuf avss inbuf"
    assert lines["xdf2"] == "xdf2 c cb en db d vdd_fine avss dly_fine"
    assert lines["xdt1"].endswith("cap0 vdd_stage vdd_mux avss dly_tune_split")
    assert lines["xpi"].endswith("avdd avss pi_quad")
    assert lines["xstage_dummy_p"].endswith("avdd avdd avss dly_stage")
    assert "avdd" in ports


def test_line_without_an_element_raises():
    tune_ports, _ = breakdown.split_dly_tune(DLY_TUNE)
    line = decks.line_subckt(QUAD_CORE, PD).replace(" dly_fine\n", " dly_fine_other\n")
    with pytest.raises(breakdown.BreakdownError, match="dly_fine"):
        breakdown.split_line(line, {"inbuf": ["a", "b", "en", "c", "d", "vdd", "vss"]},
                             tune_ports)
