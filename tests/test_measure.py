"""Tests of the waveform measurements on signals with known answers."""

import math

import numpy as np
import pytest

from vq import measure
from vq.measure import MeasureError

VDD = 1.8
T = 1.25e-9


def square(time, delay, duty=0.5, period=T, edge=40e-12):
    """A trapezoidal clock of 0..VDD: rises at delay + k*period, high for duty*period."""
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(phase / edge, 0, 1) * VDD
    value = np.where(phase > high, np.clip(1 - (phase - high) / edge, 0, 1) * VDD, value)
    return value


@pytest.fixture
def time():
    return np.arange(0, 10 * T, 1e-12)


def test_crossings_rising_and_falling(time):
    value = square(time, 100e-12)
    rises = measure.crossings(time, value, VDD / 2, rising=True)
    falls = measure.crossings(time, value, VDD / 2, rising=False)
    assert rises[0] == pytest.approx(120e-12, abs=0.5e-12)
    assert falls[0] == pytest.approx(100e-12 + T / 2 + 20e-12, abs=0.5e-12)


def test_phase_error_known_offset(time):
    i_wave = square(time, 100e-12)
    q_wave = square(time, 100e-12 + T / 4 + 10e-12)
    worst, signed = measure.phase_error_deg(time, i_wave, q_wave, VDD / 2, T)
    assert worst == pytest.approx(10e-12 / T * 360, abs=0.01)
    assert signed > 0


def test_phase_error_sign_when_q_early(time):
    i_wave = square(time, 100e-12)
    q_wave = square(time, 100e-12 + T / 4 - 10e-12)
    worst, signed = measure.phase_error_deg(time, i_wave, q_wave, VDD / 2, T)
    assert signed == pytest.approx(-2.88, abs=0.01)
    assert worst == pytest.approx(2.88, abs=0.01)


def test_phase_error_uses_rising_edges(time):
    # Q falls a quarter period after I rises: its rising edge is three quarters away
    i_wave = square(time, 100e-12)
    q_wave = square(time, 100e-12 + T / 4 - T / 2)
    worst, _ = measure.phase_error_deg(time, i_wave, q_wave, VDD / 2, T)
    assert worst == pytest.approx(180.0, abs=0.1)


def test_phase_error_picks_worst_period_in_either_order(time):
    i_wave = square(time, 100e-12)
    for first, second in ((5e-12, 20e-12), (20e-12, 5e-12)):
        offset = np.where(time < 5 * T, first, second)
        q_wave = square(time - offset, 100e-12 + T / 4)
        worst, _ = measure.phase_error_deg(time, i_wave, q_wave, VDD / 2, T)
        assert worst == pytest.approx(20e-12 / T * 360, abs=0.05)


def test_duty_cycle_known(time):
    assert measure.duty_cycle_pct(time, square(time, 50e-12, duty=0.5), VDD / 2) == pytest.approx(50.0, abs=0.05)
    assert measure.duty_cycle_pct(time, square(time, 50e-12, duty=0.25), VDD / 2) == pytest.approx(25.0, abs=0.05)
    assert measure.duty_cycle_pct(time, square(time, 50e-12, duty=0.53), VDD / 2) == pytest.approx(53.0, abs=0.05)


def test_duty_cycle_of_inverted_signal(time):
    inverted = VDD - square(time, 50e-12, duty=0.3)
    assert measure.duty_cycle_pct(time, inverted, VDD / 2) == pytest.approx(70.0, abs=0.05)


def test_average_current_known():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.average_current_ma(time, current, 0, 10e-9) == pytest.approx(-2.0, abs=0.01)
    assert measure.average_current_ma(time, current, 6e-9, 10e-9) == pytest.approx(-3.0, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.average_current_ma(time, current, 5e-9, 12e-9)


def test_quadrature_ok_and_swapped(time):
    outputs = [(name, square(time, 100e-12 + k * T / 4)) for k, name in enumerate(("ck0", "ck90", "ck180", "ck270"))]
    ok, reasons = measure.quadrature_ok(time, outputs, VDD, T)
    assert ok, reasons
    swapped = [outputs[0], outputs[3], outputs[2], outputs[1]]
    ok, _ = measure.quadrature_ok(time, swapped, VDD, T)
    assert not ok


def test_quadrature_needs_full_swing_and_the_clock_period(time):
    outputs = [(name, square(time, k * T / 4)) for k, name in enumerate(("ck0", "ck90", "ck180", "ck270"))]
    weak = [(name, 0.5 * value + 0.4) for name, value in outputs]
    assert not measure.quadrature_ok(time, weak, VDD, T)[0]
    halved = [(name, square(time, k * T / 2, period=2 * T)) for k, name in enumerate(("ck0", "ck90", "ck180", "ck270"))]
    assert not measure.quadrature_ok(time, halved, VDD, T)[0]


def test_lock_cycles():
    time = np.linspace(0, 200e-9, 20001)
    reset_n = np.where(time > 10e-9, VDD, 0.0)
    done = np.where(time > 10e-9 + 29 * 5e-9, VDD, 0.0)
    assert measure.lock_cycles(time, reset_n, done, VDD, 5e-9) == pytest.approx(29.0, abs=0.01)
    assert math.isinf(measure.lock_cycles(time, reset_n, np.zeros_like(time), VDD, 5e-9))


def test_residue_valid(time):
    a = square(time, 100e-12)
    b = square(time, 170e-12)
    n0 = square(time, T / 2)
    assert measure.residue_valid(time, square(time, T / 2 + 30e-12), n0, a, b, VDD / 2, T)[0]
    assert not measure.residue_valid(time, square(time, T / 2 - 40e-12), n0, a, b, VDD / 2, T)[0]


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_read_wrdata_rejects_bad_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt")
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path, ""))
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path, "time v(a)\n0 1\n1e-9\n"))
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path, "time v(a)\n0 1\n1e-9 x\n"))
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path, "time v(a)\n0 1\n0 2\n"))
    waves = measure.read_wrdata(write(tmp_path, "time v(a)\n0 1\n1e-9 2\n"))
    assert list(measure.wave(waves, "a")) == [1.0, 2.0]
    with pytest.raises(MeasureError):
        measure.wave(waves, "b")


def test_flat_signal_has_no_period(time):
    with pytest.raises(MeasureError):
        measure.duty_cycle_pct(time, np.zeros_like(time), VDD / 2)
    with pytest.raises(MeasureError):
        measure.phase_error_deg(time, np.zeros_like(time), square(time, 0), VDD / 2, T)


def test_phase_error_worst_is_by_magnitude_in_either_order(time):
    i_wave = square(time, 100e-12)
    for first, second in ((-20e-12, 5e-12), (5e-12, -20e-12)):
        offset = np.where(time < 5 * T, first, second)
        q_wave = square(time - offset, 100e-12 + T / 4)
        worst, signed = measure.phase_error_deg(time, i_wave, q_wave, VDD / 2, T)
        assert worst == pytest.approx(20e-12 / T * 360, abs=0.05)
        assert signed == pytest.approx(-20e-12 / T * 360, abs=0.05)


def test_pwrdn_windows(tmp_path):
    time = np.linspace(0, 90e-9, 9001)
    en = np.where(time > 40e-9, VDD, 0.0)
    # 5 uA while disabled (after a start-up spike), 300 uA once enabled
    current = np.where(time < 41e-9, -5e-6, -300e-6)
    current = np.where(time < 5e-9, -1e-3, current)
    rows = "\n".join(f"{t:.6e} {VDD} {e} {i:.6e}" for t, e, i in zip(time, en, current))
    path = tmp_path / "pwrdn.txt"
    path.write_text("time v(avdd) v(en) isupply\n" + rows + "\n")
    measure.pwrdn_figures(path)


def test_pwrdn_values(tmp_path, capsys):
    test_pwrdn_windows(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["ipd_ua"]) == pytest.approx(5.0, abs=0.01)
    assert float(printed["istop_ua"]) == pytest.approx(300.0, abs=0.1)


def test_pwrdn_window_ends_before_the_enable_edge(tmp_path, capsys):
    # en rises over 100 ps from 40 ns; its edge couples -2 mA into the supply from 10 to 60 ps
    time = np.linspace(0, 90e-9, 90001)
    en = np.clip((time - 40e-9) / 100e-12, 0.0, 1.0) * VDD
    current = np.where(time < 40.2e-9, -5e-6, -300e-6)
    current = np.where((time > 40.01e-9) & (time < 40.06e-9), 2e-3, current)
    rows = "\n".join(f"{t:.6e} {VDD} {e:.6e} {i:.6e}" for t, e, i in zip(time, en, current))
    path = tmp_path / "pwrdn.txt"
    path.write_text("time v(avdd) v(en) isupply\n" + rows + "\n")
    measure.pwrdn_figures(path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["ipd_ua"]) == pytest.approx(5.0, abs=0.05)


def test_pwrdn_needs_one_enable_edge(tmp_path):
    time = np.linspace(0, 80e-9, 801)
    rows = "\n".join(f"{t:.6e} {VDD} 0 -1e-6" for t in time)
    path = tmp_path / "pwrdn.txt"
    path.write_text("time v(avdd) v(en) isupply\n" + rows + "\n")
    with pytest.raises(MeasureError):
        measure.pwrdn_figures(path)
