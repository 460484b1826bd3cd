"""Tests of the top-bench variant figures on a made-up waveform with known answers."""

import numpy as np
import pytest

from vq import measure
from vq.measure import MeasureError

VDD = 1.8
T = 1.25e-9
CAL = 5e-9


def square(time, delay, period=T, edge=40e-12):
    phase = np.mod(time - delay, period)
    value = np.clip(phase / edge, 0, 1) * VDD
    return np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / edge, 0, 1) * VDD, value)


def step(time, at):
    return np.clip((time - at) / 100e-12, 0, 1) * VDD


def waveform(tmp_path, event=20e-9, done_at=(10e-9, 170e-9), err=False, q_offset=10e-12,
             columns=None):
    time = np.arange(0, 200e-9, 5e-12)
    done = np.zeros_like(time)
    for number, at in enumerate(done_at):
        done = done + step(time, at) - (step(time, done_at[number + 1] - 5e-9)
                                        if number + 1 < len(done_at) else 0)
    waves = {
        "time": time, "v(clk_p)": square(time, 0.0), "v(cal_done)": done,
        "v(cal_err)": step(time, 190e-9) if err else np.zeros_like(time),
        "v(avdd)": np.full_like(time, VDD),
        "v(ck0)": square(time, 200e-12), "v(ck90)": square(time, 200e-12 + T / 4 + q_offset),
        "v(ck180)": square(time, 200e-12 + T / 2), "v(ck270)": square(time, 200e-12 + 3 * T / 4),
        "tap_bus": np.full_like(time, 3.0), "code_bus": np.full_like(time, 5.0),
        "event": np.full_like(time, event),
    }
    names = columns if columns is not None else list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path = tmp_path / "variant.txt"
    np.savetxt(path, rows, header=" ".join(names), comments="")
    return path


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return printed


def test_relock_counted_from_the_event(tmp_path, capsys):
    measure.variant_figures(waveform(tmp_path, event=20e-9))
    result = figures(capsys)
    assert result["done_rises"] == 2
    assert result["relock_cycles"] == pytest.approx((170e-9 + 50e-12 - 20e-9) / CAL, abs=0.05)
    assert result["quad_ok"] == 1
    assert result["phase_err_deg"] == pytest.approx(10e-12 / T * 360, abs=0.02)
    assert result["phase_err_signed_deg"] > 0
    assert result["clock_period_ps"] == pytest.approx(1250, abs=0.5)
    assert (result["lock_tap"], result["lock_code"]) == (3, 5)


def test_q_early_gives_the_same_error_of_the_other_sign(tmp_path, capsys):
    measure.variant_figures(waveform(tmp_path, q_offset=-10e-12))
    result = figures(capsys)
    assert result["phase_err_deg"] == pytest.approx(2.88, abs=0.02)
    assert result["phase_err_signed_deg"] == pytest.approx(-2.88, abs=0.02)


def test_error_at_the_end_fails_the_function(tmp_path, capsys):
    measure.variant_figures(waveform(tmp_path, err=True))
    result = figures(capsys)
    assert result["err_end"] == 1
    assert result["quad_ok"] == 0


def test_no_lock_after_the_event(tmp_path, capsys):
    measure.variant_figures(waveform(tmp_path, event=180e-9))
    result = figures(capsys)
    assert result["quad_ok"] == 0
    assert result["relock_cycles"] == 999


def test_missing_event_or_event_outside_fails(tmp_path):
    names = ["time", "v(clk_p)", "v(cal_done)", "v(cal_err)", "v(avdd)", "v(ck0)", "v(ck90)",
             "v(ck180)", "v(ck270)", "tap_bus", "code_bus"]
    with pytest.raises(MeasureError):
        measure.variant_figures(waveform(tmp_path, columns=names))
    with pytest.raises(MeasureError):
        measure.variant_figures(waveform(tmp_path, event=500e-9))
