"""Tests of the fine-delay mismatch measurement on signals with known answers."""

import numpy as np
import pytest

from vq import fine
from vq.measure import MeasureError

VDD = 1.8
T = 1.25e-9
STOP = 4 * T + 2e-9


def clock(time, rise, fall_delay=0.0, edge=40e-12):
    """A 50 % clock of 0..VDD whose rising edges start at rise + k T and whose falling edges
    start fall_delay after rise + k T + T/2."""
    value = np.zeros_like(time)
    for k in range(-1, int(STOP / T) + 2):
        start = rise + k * T
        stop = start + T / 2 + fall_delay
        value = np.maximum(value, np.clip((time - start) / edge, 0, 1)
                           * np.clip(1 - (time - stop) / edge, 0, 1))
    return value * VDD


def chain(time, dt_rise, dt_fall, dtp_rise, dtp_fall):
    """A, B, C and D with B - A and D - C given per transition (s)."""
    a = clock(time, 0.30e-9)
    b = clock(time, 0.30e-9 + dt_rise, dt_fall - dt_rise)
    c = clock(time, 0.60e-9)
    d = clock(time, 0.60e-9 + dtp_rise, dtp_fall - dtp_rise)
    return a, b, c, d


@pytest.fixture
def time():
    return np.arange(0, STOP, 1e-12)


def test_known_mismatch(time):
    figures = fine.fine_mismatch_ps(time, *chain(time, 43e-12, 80e-12, 67e-12, 47e-12),
                                    VDD / 2, T)
    assert figures["dt_rise_ps"] == pytest.approx(43, abs=0.05)
    assert figures["dt_fall_ps"] == pytest.approx(80, abs=0.05)
    assert figures["dtp_rise_ps"] == pytest.approx(67, abs=0.05)
    assert figures["dtp_fall_ps"] == pytest.approx(47, abs=0.05)
    assert figures["fine_mismatch_ps"] == pytest.approx(-4.5, abs=0.05)


def test_rail_skew_cancels(time):
    # the same fine delays with a rail skew of +-20 ps added to D on opposite transitions
    plain = fine.fine_mismatch_ps(time, *chain(time, 40e-12, 60e-12, 50e-12, 50e-12), VDD / 2, T)
    skewed = fine.fine_mismatch_ps(time, *chain(time, 40e-12, 60e-12, 70e-12, 30e-12), VDD / 2, T)
    assert plain["fine_mismatch_ps"] == pytest.approx(0, abs=0.05)
    assert skewed["fine_mismatch_ps"] == pytest.approx(0, abs=0.05)


def test_sign_follows_the_replica(time):
    slow = fine.fine_mismatch_ps(time, *chain(time, 40e-12, 40e-12, 60e-12, 60e-12), VDD / 2, T)
    fast = fine.fine_mismatch_ps(time, *chain(time, 60e-12, 60e-12, 40e-12, 40e-12), VDD / 2, T)
    assert slow["fine_mismatch_ps"] == pytest.approx(20, abs=0.05)
    assert fast["fine_mismatch_ps"] == pytest.approx(-20, abs=0.05)


def test_nearest_edge_may_come_first(time):
    # D falls 38 ps before C on the falling transition
    figures = fine.fine_mismatch_ps(time, *chain(time, 40e-12, 40e-12, 60e-12, -38e-12),
                                    VDD / 2, T)
    assert figures["dtp_fall_ps"] == pytest.approx(-38, abs=0.05)
    assert figures["fine_mismatch_ps"] == pytest.approx(-29, abs=0.05)


def test_window_skips_the_first_periods(time):
    a, b, c, d = chain(time, 40e-12, 40e-12, 40e-12, 40e-12)
    # B 100 ps late before three periods only: the figure must not see it
    late = clock(time, 0.30e-9 + 140e-12)
    b = np.where(time < 3 * T - 0.2e-9, late, b)
    figures = fine.fine_mismatch_ps(time, a, b, c, d, VDD / 2, T)
    assert figures["fine_mismatch_ps"] == pytest.approx(0, abs=0.05)


def test_no_edge_within_half_a_period(time):
    a, b, c, d = chain(time, 40e-12, 40e-12, 40e-12, 40e-12)
    with pytest.raises(MeasureError):
        fine.fine_mismatch_ps(time, a, np.zeros_like(b), c, d, VDD / 2, T)
    # D stops toggling after its fourth rise: the later C edges have no partner
    stuck = np.where(time > 4 * T, VDD, d)
    with pytest.raises(MeasureError):
        fine.fine_mismatch_ps(time, a, b, c, stuck, VDD / 2, T)


def test_waveform_too_short(time):
    short = time < 3 * T
    with pytest.raises(MeasureError):
        fine.fine_mismatch_ps(time[short], *(w[short] for w in chain(time, 4e-11, 4e-11, 4e-11,
                                                                     4e-11)), VDD / 2, T)


def write_run(folder, time, waves, log="fine_fclk_hz = 8e+08\n"):
    rows = ["time v(xcore.a) v(xcore.b) v(xcore.c) v(xcore.d)"]
    rows += [" ".join(f"{x:.6e}" for x in row) for row in zip(time[::5], *(w[::5] for w in waves))]
    (folder / "fine.txt").write_text("\n".join(rows) + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)


def test_main_prints_the_figure(tmp_path, time, capsys):
    write_run(tmp_path, time, chain(time, 43e-12, 80e-12, 67e-12, 47e-12))
    assert fine.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fine_mismatch_ps"]) == pytest.approx(-4.5, abs=0.1)


@pytest.mark.parametrize("log", [None, "", "fine_fclk_hz = 8e+08\nfine_fclk_hz = 6e+08\n",
                                 "fine_fclk_hz = -8e+08\n"])
def test_main_fails_without_one_clock(tmp_path, time, log):
    write_run(tmp_path, time, chain(time, 43e-12, 80e-12, 67e-12, 47e-12), log)
    assert fine.main([str(tmp_path)]) == 1


def test_main_fails_on_garbled_waveform(tmp_path, time):
    write_run(tmp_path, time, chain(time, 43e-12, 80e-12, 67e-12, 47e-12))
    text = (tmp_path / "fine.txt").read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "fine.txt").write_text("\n".join(text) + "\n")
    assert fine.main([str(tmp_path)]) == 1
    (tmp_path / "fine.txt").unlink()
    assert fine.main([str(tmp_path)]) == 1


def test_main_fails_on_missing_node(tmp_path, time):
    write_run(tmp_path, time, chain(time, 43e-12, 80e-12, 67e-12, 47e-12))
    text = (tmp_path / "fine.txt").read_text().replace("v(xcore.d)", "v(xcore.e)", 1)
    (tmp_path / "fine.txt").write_text(text)
    assert fine.main([str(tmp_path)]) == 1
