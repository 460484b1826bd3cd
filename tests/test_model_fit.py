"""Tests of the model's fit on made-up block figures with known parameters, and of the model
itself in Icarus on a made-up parameter file."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import fit_model  # noqa: E402
from fit_model import FitError  # noqa: E402

CODES = [0, 1, 8, 31, 32]
NODES = ("a", "b", "c", "d")
SPACINGS = list(range(0, 161, 10))
TERMS = ("code0", "linear", "square", "odd")


def known_edges():
    """Terms of each node's edge per tap and edge (code0, linear, square, odd), unequal
    everywhere."""
    rng = np.random.default_rng(7)
    edges = {}
    for tap in (1, 2, 3, 4):
        for edge in ("rise", "fall"):
            t = 100.0 * tap + (7.0 if edge == "fall" else 0.0)
            for node in NODES:
                t += rng.uniform(40, 200)
                edges[(tap, edge, node)] = np.array(
                    [t, rng.uniform(3, 12) * tap, rng.uniform(0.005, 0.05), -rng.uniform(1, 3)])
    return edges


def edge_time(terms, code):
    return terms[0] + terms[1] * code + terms[2] * code ** 2 + terms[3] * (code % 2)


def e_curve(which, edge, s):
    return (0.001 if which == "i" else 0.002) * s ** 2 + (0.5 if edge == "fall" else 0.0) * s / 100


def figures_text(edges, drop=(), codes=CODES):
    lines = ["# made-up block figures", "fclk_hz = 8e8"]
    for (tap, edge, node), terms in edges.items():
        for code in codes:
            value = edge_time(terms, code)
            lines.append(f"line_t{tap}_c{code}_{node}_{edge}_ps = {value:.6f}")
    for tap in (1, 2, 3, 4):
        for code in codes:
            lines += [f"line_t{tap}_c{code}_n0_rise_skew_ps = {1.5 + 0.01 * code:.4f}",
                      f"line_t{tap}_c{code}_n0_fall_skew_ps = -0.5",
                      f"line_t{tap}_c{code}_p0_duty_shift_ps = -4"]
    for which, tpi in (("i", 94.0), ("q", 96.5)):
        for edge in ("rise", "fall"):
            for n, nominal in enumerate(SPACINGS, 1):
                s = nominal + 0.3
                lines.append(f"pi_{which}_{edge}_n{n}_spacing_ps = {s}")
                lines.append(f"pi_{which}_{edge}_n{n}_mid_ps = {tpi + e_curve(which, edge, s)}")
    lines += ["pd_early_threshold_ps = 2.5", "pd_late_threshold_ps = -1.5"]
    lines = [line for line in lines if not line.startswith(tuple(drop))]
    return "\n".join(lines) + "\n"


def fitted(tmp_path, text):
    path = tmp_path / "blocks.txt"
    path.write_text(text)
    return fit_model.fit(fit_model.read_figures(path))


def test_fit_recovers_the_line(tmp_path):
    edges = known_edges()
    params = fitted(tmp_path, figures_text(edges))
    for tap in (1, 2, 3, 4):
        for edge in ("rise", "fall"):
            t = {node: edges[(tap, edge, node)] for node in NODES}
            for element, start, stop in (("dx1", None, "a"), ("dt", "a", "b"),
                                         ("dx2", "b", "c"), ("dtp", "c", "d")):
                expected = t[stop] - (t[start] if start else 0.0)
                for term, value in zip(TERMS, expected):
                    assert params[f"{element}_{edge}_tap{tap}_{term}_ps"] == pytest.approx(
                        value, abs=1e-6)
    assert params["fit_worst_residual_ps"] == pytest.approx(0.0, abs=1e-6)
    assert params["inbuf_n0_rise_skew_ps"] == pytest.approx(1.5 + 0.01 * np.mean(CODES), abs=1e-6)
    assert params["inbuf_p0_duty_shift_ps"] == pytest.approx(-4.0)
    assert params["pd_early_threshold_ps"] == 2.5
    assert params["pd_late_threshold_ps"] == -1.5


def test_fit_recovers_the_interpolators(tmp_path):
    params = fitted(tmp_path, figures_text(known_edges()))
    assert params["tpi_i_rise_ps"] == pytest.approx(94.0, abs=0.01)
    assert params["tpi_q_fall_ps"] == pytest.approx(96.5, abs=0.01)
    for which in ("i", "q"):
        for edge in ("rise", "fall"):
            # linear between the measured points, so within the curve's bend over 10 ps
            for j, s in enumerate(np.arange(0, 151, 10)):
                assert params[f"e_{which}_{edge}_{j}_ps"] == pytest.approx(
                    e_curve(which, edge, s), abs=0.05)


def shifted(text, name, shift):
    lines = []
    for line in text.splitlines():
        if line.startswith(name + " = "):
            line = f"{name} = {float(line.split(' = ')[1]) + shift:.6f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_fit_reports_and_refuses_a_stray_point(tmp_path):
    # The even codes fix the quadratic and codes 1 and 31 share the odd term, so the one
    # degree of freedom left is code 31 against code 1: 2 ps there shows, 30 ps fails the fit.
    text = figures_text(known_edges())
    params = fitted(tmp_path, shifted(text, "line_t2_c31_c_rise_ps", 2.0))
    assert 0.2 < params["fit_worst_residual_ps"] < 2.0
    with pytest.raises(FitError):
        fitted(tmp_path, shifted(text, "line_t2_c31_c_rise_ps", 30.0))


def test_fit_refuses_codes_that_cannot_fix_the_terms(tmp_path):
    # even codes only: the odd term is not fixed
    with pytest.raises(FitError):
        fitted(tmp_path, figures_text(known_edges(), codes=[0, 2, 8, 32, 40]))


def test_fit_refuses_a_missing_point(tmp_path):
    with pytest.raises(FitError):
        fitted(tmp_path, figures_text(known_edges(), drop=["line_t3_c8_b_fall_ps"]))


def test_fit_refuses_a_missing_threshold(tmp_path):
    with pytest.raises(FitError):
        fitted(tmp_path, figures_text(known_edges(), drop=["pd_late_threshold_ps"]))


def test_fit_refuses_a_short_interpolator_sweep(tmp_path):
    with pytest.raises(FitError):
        fitted(tmp_path, figures_text(known_edges(), drop=["pi_q_rise_n16_", "pi_q_rise_n17_"]))


@pytest.mark.parametrize("line", ["line_t1_c0_a_rise_ps 3", "line_t1_c0_a_rise_ps = 3p",
                                  "fclk_hz = 8e8"])
def test_read_figures_garbled_fails(tmp_path, line):
    path = tmp_path / "blocks.txt"
    path.write_text("fclk_hz = 8e8\n" + line + "\n")
    with pytest.raises(FitError):
        fit_model.read_figures(path)


def test_read_figures_missing_file_fails(tmp_path):
    with pytest.raises(FitError):
        fit_model.read_figures(tmp_path / "none.txt")


def test_written_params_say_generated(tmp_path):
    params = fitted(tmp_path, figures_text(known_edges()))
    out = tmp_path / "params.txt"
    fit_model.write_params(params, out, "made-up figures")
    first = out.read_text().splitlines()[0]
    assert first.startswith("# generated by tools/fit_model.py from made-up figures")


# the model in Icarus

def model_params(dx1=200.0, dx2=200.0, dt=55.0, dtp=50.0, skew=0.0, tpi_q=95.0, e_slope_q=0.0,
                 duty_shift=0.0):
    """A line whose code adds 5 ps a unit to DT1 and to DT2 on both edges (4 ps on odd codes,
    1e-3 ps a code squared), and whose code-0 delays grow by 100 ps an element from one tap to
    the next."""
    params = {"fclk_hz": 8e8, "inbuf_p0_duty_shift_ps": duty_shift, "inbuf_n0_rise_skew_ps": skew,
              "inbuf_n0_fall_skew_ps": 0.0, "e_step_ps": 10.0, "e_points": 16,
              "pd_early_threshold_ps": 1.0, "pd_late_threshold_ps": -1.0}
    for tap in (1, 2, 3, 4):
        for edge in ("rise", "fall"):
            for element, value in (("dx1", dx1), ("dt", dt), ("dx2", dx2), ("dtp", dtp)):
                tunable = element in ("dx1", "dx2")
                params[f"{element}_{edge}_tap{tap}_code0_ps"] = value + 100.0 * (tap - 1)
                params[f"{element}_{edge}_tap{tap}_linear_ps"] = 5.0 if tunable else 0.0
                params[f"{element}_{edge}_tap{tap}_square_ps"] = 1e-3 if tunable else 0.0
                params[f"{element}_{edge}_tap{tap}_odd_ps"] = -1.0 if tunable else 0.0
    for which, tpi, slope in (("i", 95.0, 0.0), ("q", tpi_q, e_slope_q)):
        for edge in ("rise", "fall"):
            params[f"tpi_{which}_{edge}_ps"] = tpi
            for j in range(16):
                params[f"e_{which}_{edge}_{j}_ps"] = slope * 10.0 * j
    return params


PROBE = """`timescale 1ns / 1ps
module probe;
  vq_model model ();
  initial begin
    wait (model.ready);
    $display("answer_short = %0d", model.answer(1, 11, 1250.0));
    $display("answer_long = %0d", model.answer(1, 13, 1250.0));
    $display("answer_tie = %0d", model.answer(1, 12, 1250.0));
    $display("answer_aliased = %0d", model.answer(3, 0, 1250.0));
    $display("replica = %.3f", model.replica(2, 5));
    $display("phase = %.4f", model.phase_error(1, 0, 1250.0));
    $display("duty_i = %.4f", model.duty_i(1, 0, 1250.0));
    $finish;
  end
endmodule
"""


def run_probe(tmp_path, params):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    path = tmp_path / "params.txt"
    fit_model.write_params(params, path, "a made-up line")
    (tmp_path / "probe.sv").write_text(PROBE)
    image = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "probe", "-o", str(image),
                    str(ROOT / "model" / "vq_model.sv"), str(tmp_path / "probe.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+params={path}"], capture_output=True,
                         text=True)
    values = {}
    for line in run.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return run, values


def test_model_answers_and_phase(tmp_path):
    # R(1, c) = 505 + 10 c + 0.002 c^2 - 2 (c mod 2) ps against T/2 = 625 ps: code 11 reads
    # early, 12 (625.3 ps) a tie and 13 late
    run, values = run_probe(tmp_path, model_params())
    assert run.returncode == 0, run.stdout + run.stderr
    assert values["answer_short"] == 1
    assert values["answer_tie"] == 0
    assert values["answer_long"] == -1
    # R(3, 0) = 1305 ps lies 680 ps past T/2, which the detector reads as 570 ps early
    assert values["answer_aliased"] == 1
    assert values["replica"] == pytest.approx(905 + 2 * (25 + 0.025 - 1), abs=1e-6)
    assert values["duty_i"] == pytest.approx(50.0, abs=1e-6)


def test_model_phase_terms(tmp_path):
    # At T = 1250 ps 1 deg is 3.4722 ps. (Dx2 - Dx1)/2 and the input skew's half give 1 deg
    # each, tpiQ - tpiI 1 deg, and E_Q at the Q spacing of 70 ps (slope 0.1) 7 ps; E_I is 0.
    # P0 high 12.5 ps longer than T/2 makes ck0 1 % longer.
    unit = 1250.0 / 360.0
    params = model_params(dx1=250.0, dx2=250.0 + 2 * unit, skew=2 * unit, tpi_q=95.0 + unit,
                          e_slope_q=0.1, duty_shift=12.5)
    run, values = run_probe(tmp_path, params)
    assert run.returncode == 0, run.stdout + run.stderr
    assert values["phase"] == pytest.approx(3.0 + 7.0 / unit, abs=1e-3)
    assert values["duty_i"] == pytest.approx(51.0, abs=1e-4)


def test_model_missing_parameter_fails(tmp_path):
    params = model_params()
    del params["pd_late_threshold_ps"]
    run, values = run_probe(tmp_path, params)
    assert "answer_short" not in values
    assert "pd_late_threshold_ps missing" in run.stdout + run.stderr


def test_params_read_back(tmp_path):
    params = fitted(tmp_path, figures_text(known_edges()))
    out = tmp_path / "params.txt"
    fit_model.write_params(params, out, "made-up figures")
    back = fit_model.read_params(out)
    assert back["tpi_q_fall_ps"] == pytest.approx(params["tpi_q_fall_ps"], rel=1e-5)
    assert len(back) == len(params)
    out.write_text(out.read_text() + "stray line here\n")
    with pytest.raises(FitError):
        fit_model.read_params(out)
