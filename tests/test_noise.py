"""Tests of the phase-noise floor estimate."""

import math

import numpy as np
import pytest

from vq import noise


def figures(vn=1e-3, sr=1e10):
    values = {f"vn_{name}": vn for name in ("fine", "stage", "tap", "pi")}
    values.update({f"sr_{name}": sr for name in ("fine", "stage", "tap", "df", "pi")})
    return values


def test_variance_counts_every_stage():
    stages = len(noise.Q_PATH)
    assert stages == 12
    assert noise.jitter_variance(figures()) == pytest.approx(stages * (1e-3 / 1e10) ** 2)


def test_variance_scales_with_noise_and_slew():
    base = noise.jitter_variance(figures())
    assert noise.jitter_variance(figures(vn=2e-3)) == pytest.approx(4 * base)
    assert noise.jitter_variance(figures(sr=2e10)) == pytest.approx(base / 4)


def test_floor_known_value():
    # 100 fs rms at 1 GHz: (2 pi)^2 * 1e9 * 1e-26 = 3.948e-16 -> -154.04 dBc/Hz
    assert noise.floor_dbc(1e9, 1e-26) == pytest.approx(10 * math.log10(3.9478e-16), abs=0.01)
    assert noise.floor_dbc(2e9, 1e-26) - noise.floor_dbc(1e9, 1e-26) == pytest.approx(3.01, abs=0.01)


def test_read_figures_and_missing_input():
    parsed = noise.read_figures("vn_fine = 1.5e-3\nnoise junk\nsr_fine = 2e10\n")
    assert parsed == {"vn_fine": 1.5e-3, "sr_fine": 2e10}
    with pytest.raises(noise.NoiseError):
        noise.jitter_variance(parsed)
    bad = figures()
    bad["sr_tap"] = 0.0
    with pytest.raises(noise.NoiseError):
        noise.jitter_variance(bad)
    with pytest.raises(noise.NoiseError):
        noise.floor_dbc(8e8, 0.0)


def test_main_fails_without_log(tmp_path):
    assert noise.main([str(tmp_path / "run.log")]) == 1
    (tmp_path / "run.log").write_text("vn_fine = 1e-3\n")
    assert noise.main([str(tmp_path / "run.log")]) == 1


def write_spectrum(path, ratio=5e4, fc=4e8, columns=2):
    """One pole: S(f) = (Si / C^2) / ((2 pi)^2 (f^2 + fc^2)), split over the device columns."""
    frequency = np.logspace(6, 11, 51)
    density = ratio / ((2 * np.pi) ** 2 * (frequency ** 2 + fc ** 2))
    each = np.sqrt(density / columns)
    header = "frequency " + " ".join(f"onoise.m.x{k}" for k in range(columns))
    rows = [" ".join(f"{v:.8e}" for v in [f] + [e] * columns) for f, e in zip(frequency, each)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_current_over_capacitance_of_a_known_spectrum(tmp_path):
    write_spectrum(tmp_path / "s.txt", ratio=5e4, fc=4e8, columns=3)
    frequency, density = noise.read_spectrum(tmp_path / "s.txt")
    assert noise.current_over_capacitance(frequency, density) == pytest.approx(5e4, rel=0.01)
    # whole band of one pole: (Si / C^2) / (8 pi fc) over 1 MHz to 100 GHz
    assert noise.whole_band(frequency, density) == pytest.approx(5e4 / (8 * np.pi * 4e8), rel=0.03)


def test_transition_variance_known_value_and_slew():
    # Si/C^2 5e4 V^2/s, slew 1e10 V/s, half 0.9 V: dt = 90 ps, sigma_v^2 = 5e4 * 90e-12 / 2
    # = 2.25e-6 V^2, sigma_t^2 = 2.25e-26 s^2
    assert noise.transition_variance(5e4, 1.0, 1e10, 0.9) == pytest.approx(2.25e-26, rel=1e-6)
    # twice the slew: half the window and half the voltage-to-time factor squared
    ratio = noise.transition_variance(5e4, 1.0, 1e10, 0.9) / noise.transition_variance(5e4, 1.0, 2e10, 0.9)
    assert ratio == pytest.approx(8, rel=1e-6)
    # a slow edge never counts more than the whole band
    assert noise.transition_variance(5e4, 1e-6, 1e6, 0.9) == pytest.approx(1e-6 / 1e12)


def test_transition_path_reads_every_node(tmp_path):
    for node in ("fine", "stage", "tap", "mix", "pi"):
        write_spectrum(tmp_path / f"spectrum_{node}.txt", ratio=5e4)
    values = figures()
    values.update(sr_mix=1e10, half_v=0.9)
    total = noise.transition_jitter_variance(values, tmp_path)
    assert total == pytest.approx(len(noise.TRANSITION_PATH) * 2.25e-26, rel=0.02)
    (tmp_path / "spectrum_mix.txt").unlink()
    with pytest.raises(noise.NoiseError):
        noise.transition_jitter_variance(values, tmp_path)


def test_garbled_spectrum_fails(tmp_path):
    (tmp_path / "s.txt").write_text("frequency a b\n1e6 1e-7\n2e6 x 1e-7\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "s.txt")
    (tmp_path / "s.txt").write_text("no header\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "s.txt")
    # a spectrum that stops below the capacitive band cannot give Si / C^2
    frequency = np.logspace(6, 9, 31)
    with pytest.raises(noise.NoiseError):
        noise.current_over_capacitance(frequency, 1e-15 * np.ones_like(frequency))
