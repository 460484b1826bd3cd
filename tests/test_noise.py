"""Tests of the phase-noise floor estimate."""

import math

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
