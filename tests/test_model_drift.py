"""Tests of the drift predictions' selection of parameter files and figures, and of the held
model in Icarus on made-up parameters."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import fit_model  # noqa: E402
import model_drift  # noqa: E402
from model_drift import DriftError  # noqa: E402
from test_model_fit import model_params  # noqa: E402

HEADER = """* ss fclk=800000000.0
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.option seed=1 reltol=1e-3
.temp -20
.param vdd=1.62
.param fclk=800000000.0
"""


# headers

def test_header_conditions_known():
    assert model_drift.header_conditions(HEADER) == ("ss", -20.0, 1.62)


def test_header_moved_to_other_end():
    moved = model_drift.header_at(HEADER, 100.0, 1.98)
    assert model_drift.header_conditions(moved) == ("ss", 100.0, 1.98)
    assert "parameters_res_high" in moved
    assert moved.count(".param fclk=800000000.0") == 1


@pytest.mark.parametrize("change", [
    (".temp -20\n", ""),
    (".param vdd=1.62\n", ".param vdd=1.62\n.param vdd=1.8\n"),
    ("parameters_fet_ss", "parameters_fet"),
    (".temp -20", ".temp cold"),
])
def test_header_without_one_condition_fails(change):
    with pytest.raises(DriftError):
        model_drift.header_conditions(HEADER.replace(*change))


# parameter files of the ends

@pytest.fixture
def end(tmp_path, monkeypatch):
    """ss_hot as a run by hand under tmp_path, with a made-up parameter file."""
    monkeypatch.setattr(model_drift, "OUT", tmp_path)
    monkeypatch.setattr(model_drift, "RUNS", tmp_path / "runs")
    folder = tmp_path / "ends" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(model_drift.header_at(HEADER, 100.0, 1.62))
    fit_model.write_params(model_params(), folder / "params.txt", "a made-up line")
    return folder


def test_end_params_found(end):
    assert model_drift.end_params("ss_hot") == end / "params.txt"


def test_end_params_missing_fails(end):
    (end / "params.txt").unlink()
    with pytest.raises(DriftError, match="no .*params.txt"):
        model_drift.end_params("ss_hot")


@pytest.mark.parametrize("line", ["dx1_rise_tap1_code0_ps 12 ps", "dx1_rise_tap1_code0_ps twelve"])
def test_end_params_garbled_fails(end, line):
    with open(end / "params.txt", "a") as params:
        params.write(line + "\n")
    with pytest.raises(DriftError, match="not a parameter file"):
        model_drift.end_params("ss_hot")


def test_end_params_at_other_conditions_fails(end):
    (end / "header.spice").write_text(model_drift.header_at(HEADER, -20.0, 1.62))
    with pytest.raises(DriftError, match="ran at"):
        model_drift.end_params("ss_hot")


def test_end_params_from_other_clock_fails(end):
    fit_model.write_params(dict(model_params(), fclk_hz=5e8), end / "params.txt", "a made-up line")
    with pytest.raises(DriftError, match="not from block runs"):
        model_drift.end_params("ss_hot")


def test_own_corner_taken_from_signoff_run(end):
    own = model_drift.signoff_run("ss")
    own.mkdir(parents=True)
    (own / "header.spice").write_text(HEADER)
    assert model_drift.end_folder("ss_cold") == own
    assert model_drift.end_folder("ss_hot") == end


# the drift bench's figures

LOG = """phase_err_deg_temp_up = 0.37758
duty_i_pct_temp_up = 50.468
duty_q_pct_temp_up = 49.609
lock_tap_temp_up = 3
lock_code_temp_up = 6
drift_ps_temp_up = 19.054
spacing_i_ps_temp_up = 32.24
spacing_q_ps_temp_up = 52.3
phase_err_deg_temp_down = 1.1546
duty_i_pct_temp_down = 50.435
duty_q_pct_temp_down = 50.267
lock_tap_temp_down = 3
lock_code_temp_down = 3
drift_ps_temp_down = -21.569
spacing_i_ps_temp_down = 52.283
spacing_q_ps_temp_down = 88.459
temp_phase_err_deg = 1.1546
"""


def test_bench_case_picks_its_own_case():
    up = model_drift.bench_case(LOG, "temp_up")
    down = model_drift.bench_case(LOG, "temp_down")
    assert (up["phase_err_deg"], up["lock_code"], up["spacing_q_ps"]) == (0.37758, 6, 52.3)
    assert (down["phase_err_deg"], down["lock_code"], down["drift_ps"]) == (1.1546, 3, -21.569)


def test_bench_case_missing_figure_fails():
    with pytest.raises(DriftError, match="spacing_q_ps_temp_up"):
        model_drift.bench_case(LOG.replace("spacing_q_ps_temp_up", "spacing_qq_temp_up"), "temp_up")


def test_bench_case_twice_fails():
    with pytest.raises(DriftError, match="twice"):
        model_drift.bench_case(LOG + "lock_code_temp_up = 7\n", "temp_up")


def test_bench_case_absent_fails():
    with pytest.raises(DriftError):
        model_drift.bench_case(LOG, "supply_up")


def test_bench_log_needs_one_run(end):
    folder = model_drift.RUNS / "drift_tt_800" / "spec" / "drift"
    with pytest.raises(DriftError, match="0 drift runs"):
        model_drift.bench_log("tt", 800e6)
    for name in ("tt_fclk_800000000.0", "tt_fclk_800000000.0_old"):
        (folder / name).mkdir(parents=True)
        (folder / name / "command.log").write_text(LOG)
    with pytest.raises(DriftError, match="2 drift runs"):
        model_drift.bench_log("tt", 800e6)


# the held model in Icarus

UNIT = 1250.0 / 360.0


def held(tmp_path, params, tap=1, code=0):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    path = tmp_path / "params.txt"
    fit_model.write_params(params, path, "a made-up line")
    image = model_drift.compile_hold(tmp_path)
    return model_drift.hold(image, path, 8e8, tap, code, tmp_path / "hold.log")


def test_hold_known_spacings_and_phase(tmp_path):
    # tap 1, code 0: A = 250, B = 305, C = 555 and N0 = 625 ps, so the Q spacing is 70 ps and
    # E_Q (slope 0.1) adds 7 ps to ck90; E_I is 0
    figures = held(tmp_path, model_params(dx1=250.0, dx2=250.0, dt=55.0, e_slope_q=0.1))
    assert figures["hold_spacing_i_ps"] == pytest.approx(55.0, abs=1e-3)
    assert figures["hold_spacing_q_ps"] == pytest.approx(70.0, abs=1e-3)
    assert figures["hold_phase_err_deg"] == pytest.approx(7.0 / UNIT, abs=1e-3)
    assert figures["hold_duty_q_pct"] == pytest.approx(50.0, abs=1e-3)


def test_hold_follows_the_held_code_and_sign(tmp_path):
    # code 2 adds 10 ps (and 4e-3 ps) to Dx1 and to Dx2: the Q spacing falls by 20 ps, while a
    # longer Dx2 alone puts Q late by half its excess
    base = held(tmp_path, model_params(dx1=250.0, dx2=250.0, e_slope_q=0.1), code=2)
    assert base["hold_code"] == 2
    assert base["hold_spacing_q_ps"] == pytest.approx(50.0 - 0.008, abs=1e-3)
    late = held(tmp_path, model_params(dx1=250.0, dx2=250.0 + 2 * UNIT), code=0)
    early = held(tmp_path, model_params(dx1=250.0 + 2 * UNIT, dx2=250.0), code=0)
    assert late["hold_term_elements_deg"] == pytest.approx(1.0, abs=1e-3)
    assert early["hold_term_elements_deg"] == pytest.approx(-1.0, abs=1e-3)


def test_hold_missing_parameter_fails(tmp_path):
    params = model_params()
    del params["e_q_rise_3_ps"]
    with pytest.raises(DriftError, match="the model failed"):
        held(tmp_path, params)
    assert "e_q_rise_3_ps missing" in (tmp_path / "hold.log").read_text()


def test_hold_code_out_of_range_fails(tmp_path):
    with pytest.raises(DriftError):
        held(tmp_path, model_params(), code=64)


def test_model_bench_runs_whole_without_options():
    import model
    whole = model.arguments([])
    assert not whole.blocks_only and whole.parents is None
    blocks = model.arguments(["--blocks-only", "--parents", "build/runs/x"])
    assert blocks.blocks_only and blocks.parents == Path("build/runs/x")
