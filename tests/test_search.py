"""Tests of the search and contention readings of the top-bench waveform."""

import numpy as np
import pytest

from vq import measure
from vq.measure import MeasureError

VDD = 1.8
T = 1.25e-9


def square(time, delay, period=T, edge=40e-12):
    phase = np.mod(time - delay, period)
    value = np.clip(phase / edge, 0, 1) * VDD
    return np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / edge, 0, 1) * VDD, value)


def test_transition_times_of_a_ramp():
    time = np.linspace(0, 1e-9, 10001)
    rising = np.clip((time - 100e-12) / 100e-12, 0, 1) * VDD
    assert measure.transition_times(time, rising, 0.2 * VDD, 0.8 * VDD) == pytest.approx([60e-12], abs=0.2e-12)
    falling = VDD - rising
    assert measure.transition_times(time, falling, 0.8 * VDD, 0.2 * VDD) == pytest.approx([60e-12], abs=0.2e-12)


def test_transition_times_direction_must_exist():
    time = np.linspace(0, 1e-9, 10001)
    rising = np.clip((time - 100e-12) / 100e-12, 0, 1) * VDD
    with pytest.raises(MeasureError):
        measure.transition_times(time, rising, 0.8 * VDD, 0.2 * VDD)
    with pytest.raises(MeasureError):
        measure.transition_times(time, np.zeros_like(time), 0.2 * VDD, 0.8 * VDD)


def test_transition_times_include_a_contention_plateau():
    # mix falls halfway when the first input switches, holds for the spacing, then falls
    time = np.linspace(0, 1e-9, 20001)
    for spacing in (35e-12, 70e-12):
        first = np.clip((time - 100e-12) / 20e-12, 0, 1) * 0.5 * VDD
        second = np.clip((time - 100e-12 - spacing) / 20e-12, 0, 1) * 0.5 * VDD
        mix = VDD - first - second
        # 0.8 VDD is crossed 8 ps into the first step, 0.2 VDD 12 ps into the second
        assert measure.transition_times(time, mix, 0.8 * VDD, 0.2 * VDD) == pytest.approx(
            [spacing + 4e-12], abs=0.2e-12)


def trial_signals(time, settings, residues):
    """Bus values and waveforms for trials of equal length with a known residue each."""
    count = len(settings)
    length = time[-1] / (count + 1)
    index = np.minimum((time // length).astype(int), count)
    tap_bus = np.array([settings[min(i, count - 1)][0] for i in index], dtype=float)
    code_bus = np.array([settings[min(i, count - 1)][1] for i in index], dtype=float)
    search_on = np.where(index < count, VDD, 0.0)
    n0 = square(time, T / 2)
    offset = np.array([residues[min(i, count - 1)] for i in index])
    d = square(time - offset, T / 2)
    early = np.where(offset < 0, VDD, 0.0)
    late = np.where(offset > 0, VDD, 0.0)
    return tap_bus, code_bus, search_on, early, late, d, n0


def test_trial_table_known_trials():
    time = np.arange(0, 40 * T, 1e-12)
    settings = [(4, 0), (3, 0), (3, 31), (3, 15)]
    residues = [80e-12, -25e-12, 200e-12, 10e-12]
    signals = trial_signals(time, settings, residues)
    rows = measure.trial_table(time, *signals, VDD / 2)
    assert [(row["tap"], row["code"]) for row in rows] == settings
    for row, residue in zip(rows, residues):
        assert row["residue"] == pytest.approx(residue, abs=0.5e-12)
        assert row["early"] == (residue < 0)
        assert row["late"] == (residue > 0)


def test_trial_table_residue_sign_follows_the_edges():
    time = np.arange(0, 20 * T, 1e-12)
    for residue in (-30e-12, 30e-12):
        signals = trial_signals(time, [(2, 5)], [residue])
        (row,) = measure.trial_table(time, *signals, VDD / 2)
        assert row["residue"] == pytest.approx(residue, abs=0.5e-12)


def test_trial_table_needs_a_search_and_equal_vectors():
    time = np.arange(0, 20 * T, 1e-12)
    tap_bus, code_bus, search_on, early, late, d, n0 = trial_signals(time, [(2, 5)], [10e-12])
    with pytest.raises(MeasureError):
        measure.trial_table(time, tap_bus, code_bus, np.zeros_like(time), early, late, d, n0, VDD / 2)
    with pytest.raises(MeasureError):
        measure.trial_table(time, tap_bus[:-1], code_bus, search_on, early, late, d, n0, VDD / 2)


def test_search_report_fails_on_a_missing_vector(tmp_path, capsys):
    path = tmp_path / "top.txt"
    path.write_text("time v(avdd) v(clk_p)\n0 1.8 0\n1e-9 1.8 1.8\n")
    assert measure.main(["search", str(path)]) == 1
    assert measure.main(["search", str(tmp_path / "absent.txt")]) == 1


def test_trial_table_drops_bus_glitches():
    time = np.arange(0, 40 * T, 1e-12)
    settings = [(3, 0), (3, 31)]
    tap_bus, code_bus, search_on, early, late, d, n0 = trial_signals(time, settings, [-7e-12, 300e-12])
    # the code passes 4 and 6 for 20 ps each on its way from 0 to 31
    change = np.argmax(code_bus == 31)
    code_bus[change:change + 20] = 4
    code_bus[change + 20:change + 40] = 6
    rows = measure.trial_table(time, tap_bus, code_bus, search_on, early, late, d, n0, VDD / 2)
    assert [(row["tap"], row["code"]) for row in rows] == settings


def test_spacing_per_edge_and_order():
    time = np.arange(0, 10 * T, 1e-12)
    first = square(time, 100e-12)
    # the second signal rises 110 ps and falls 40 ps after the first
    phase = np.mod(time - 210e-12, T)
    second = np.clip(phase / 40e-12, 0, 1) * VDD
    fall_start = T / 2 - 70e-12
    second = np.where(phase > fall_start, np.clip(1 - (phase - fall_start) / 40e-12, 0, 1) * VDD, second)
    rise, fall = measure.spacing(time, first, second, VDD / 2, T)
    assert rise == pytest.approx(110e-12, abs=0.5e-12)
    assert fall == pytest.approx(40e-12, abs=0.5e-12)
    # swapped, the next edge of the first signal is T - 110 ps away, beyond half a period
    with pytest.raises(MeasureError):
        measure.spacing(time, second, first, VDD / 2, T)
    with pytest.raises(MeasureError):
        measure.spacing(time, first, np.zeros_like(time), VDD / 2, T)
