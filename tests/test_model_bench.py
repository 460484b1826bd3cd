"""Tests of the model bench's measurements on waveforms with known edges."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from vq import decks, measure  # noqa: E402
from vq.measure import MeasureError  # noqa: E402

VDD = 1.8
T = 1.25e-9
STEP = 0.5e-12
RAMP = 20e-12


def wave(time, rises, falls, start_high=False):
    """A 0..VDD waveform with RAMP-wide edges whose mid-points lie at the given times."""
    value = np.full(time.shape, VDD if start_high else 0.0)
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = 1 if start_high else 0
    for t, target in edges:
        if target == level:
            raise ValueError("edges must alternate")
        ramp = np.clip((time - (t - RAMP / 2)) / RAMP, 0, 1)
        value = np.where(time >= t - RAMP / 2, (ramp if target else 1 - ramp) * VDD, value)
        level = target
    return value


def clock(time, first_rise, high, count, start_high=False):
    rises = [first_rise + k * T for k in range(count)]
    falls = [r + high for r in rises]
    if start_high:
        falls = [first_rise - T + high + k * T for k in range(count + 1)]
        falls = [f for f in falls if f > 0]
    return rises, falls


# delay line

def line_waves(delays, first_offset=60e-12, n0_skew=2e-12, duty_shift=-5e-12, last_fall=0.0,
               stop=6.1e-9):
    """P0 rising at 100 ps + k T; a..d follow at the given (rise, fall) delays; the first edge of
    every node after P0 comes first_offset late, as the sweep's first edge does, and the fourth
    fall of every node last_fall late. The waveforms end at stop."""
    time = np.arange(0, stop, STEP)
    p0_rises = [100e-12 + k * T for k in range(5)]
    p0_falls = [r + T / 2 + duty_shift for r in p0_rises]
    waves = {"time": time, "v(xcore.p0)": wave(time, p0_rises, p0_falls)}
    n0_rises = [r + T / 2 + n0_skew for r in p0_rises]
    n0_falls = [r for r in p0_rises]
    waves["v(xcore.n0)"] = wave(time, n0_rises[:4], n0_falls, start_high=True)
    for node, (rise, fall) in delays.items():
        rises = [p0_rises[k] + rise + (first_offset if k == 0 else 0) for k in range(4)]
        falls = [p0_falls[k] + fall + (first_offset if k == 0 else 0) + (last_fall if k == 3 else 0)
                 for k in range(4)]
        waves[f"v(xcore.{node})"] = wave(time, rises, falls)
    return waves


DELAYS = {"a": (150e-12, 140e-12), "b": (195e-12, 215e-12), "c": (350e-12, 360e-12),
          "d": (415e-12, 405e-12)}


def test_line_point_known_delays():
    figures = model.line_point(line_waves(DELAYS), T)
    for node, (rise, fall) in DELAYS.items():
        assert figures[f"{node}_rise"] == pytest.approx(rise * 1e12, abs=0.05)
        assert figures[f"{node}_fall"] == pytest.approx(fall * 1e12, abs=0.05)
    assert figures["n0_rise_skew"] == pytest.approx(2.0, abs=0.05)
    assert figures["p0_duty_shift"] == pytest.approx(-5.0, abs=0.05)


def test_line_point_skips_the_first_edge():
    # a 60 ps late first edge must not reach the figures
    early = model.line_point(line_waves(DELAYS, first_offset=0.0), T)
    late = model.line_point(line_waves(DELAYS, first_offset=60e-12), T)
    assert early["d_rise"] == pytest.approx(late["d_rise"], abs=0.05)


def test_line_point_reads_the_third_fall():
    # a fourth fall 30 ps late must not reach the figures
    figures = model.line_point(line_waves(DELAYS, last_fall=30e-12), T)
    for node, (rise, fall) in DELAYS.items():
        assert figures[f"{node}_rise"] == pytest.approx(rise * 1e12, abs=0.05)
        assert figures[f"{node}_fall"] == pytest.approx(fall * 1e12, abs=0.05)


def test_line_point_ends_after_the_fourth_rise():
    # the deck stops once D has risen four times, before P0's fourth fall
    stop = 100e-12 + 3 * T + 500e-12
    waves = line_waves(DELAYS, stop=stop)
    assert measure.crossings(waves["time"], waves["v(xcore.p0)"], VDD / 2, rising=False).size == 3
    figures = model.line_point(waves, T)
    assert figures["d_rise"] == pytest.approx(415.0, abs=0.05)
    assert figures["p0_duty_shift"] == pytest.approx(-5.0, abs=0.05)


def test_line_point_missing_third_fall_fails():
    waves = line_waves(DELAYS, stop=100e-12 + 2 * T + 500e-12)
    with pytest.raises(MeasureError):
        model.line_point(waves, T)


def test_light_loads_keep_the_ports_and_drop_the_flip_flops():
    def lines(text):
        return [line.split() for line in text.splitlines() if line.strip()]
    light, full = lines(model.LIGHT_LOADS), lines(decks.LOADS)
    assert light[0] == full[0]
    assert [line for line in light if line[0].startswith("xl")] == \
        [line for line in full if line[0].startswith("xl")]
    assert not any("dfxtp" in word for line in light for word in line)
    assert model.LIGHT_LOADS.count("27.2f") == 1


def test_line_point_missing_edge_fails():
    waves = line_waves(DELAYS)
    time = waves["time"]
    waves["v(xcore.d)"] = wave(time, [515e-12, 1.765e-9], [1e-9, 2.25e-9])
    with pytest.raises(MeasureError):
        model.line_point(waves, T)


def test_line_point_out_of_order_fails():
    # C before B: a tunable element cannot lead its input
    swapped = dict(DELAYS, c=(180e-12, 360e-12))
    with pytest.raises(MeasureError):
        model.line_point(line_waves(swapped), T)


def test_line_point_fine_delay_may_lead():
    # D falling 20 ps before C, as the skewed rails at ss give it
    leading = dict(DELAYS, d=(415e-12, 340e-12))
    figures = model.line_point(line_waves(leading), T)
    assert figures["d_fall"] - figures["c_fall"] == pytest.approx(-20.0, abs=0.05)


def test_line_point_missing_node_fails():
    waves = line_waves(DELAYS)
    del waves["v(xcore.c)"]
    with pytest.raises(MeasureError):
        model.line_point(waves, T)


# interpolators

def pi_waves(spacings, mid_i, mid_q):
    """Per period n, A leads B and C leads N0 by spacings[n]; ck0 and ck90 sit at the inputs'
    mean plus mid_i(s) and mid_q(s)."""
    time = np.arange(0, (len(spacings) + 2) * T, STEP)
    signals = {name: ([], []) for name in ("a", "b", "c", "n0", "ck0", "ck90")}
    for n, s in enumerate(spacings):
        start = (n + 0.5) * T
        for name, edge in (("b", start + T / 4), ("a", start + T / 4 - s),
                           ("n0", start + T / 2), ("c", start + T / 2 - s),
                           ("ck0", start + T / 4 - s / 2 + mid_i(s)),
                           ("ck90", start + T / 2 - s / 2 + mid_q(s))):
            signals[name][0].append(edge)
            signals[name][1].append(edge + T / 2)
    waves = {"time": time}
    for name, (rises, falls) in signals.items():
        waves[name] = wave(time, rises, falls)
    return waves


def test_pi_points_known_transfer():
    spacings = [0.0] + [k * 10e-12 for k in range(6)]

    def mid_i(s):
        return 90e-12 + 0.1 * s

    def mid_q(s):
        return 95e-12 + 0.2 * s

    figures = model.pi_points(pi_waves(spacings, mid_i, mid_q), 6, T)
    for n in range(1, 7):
        s = spacings[n]
        for edge in ("rise", "fall"):
            assert figures[f"pi_i_{edge}_n{n}_spacing"] == pytest.approx(s * 1e12, abs=0.05)
            assert figures[f"pi_i_{edge}_n{n}_mid"] == pytest.approx(mid_i(s) * 1e12, abs=0.05)
            assert figures[f"pi_q_{edge}_n{n}_mid"] == pytest.approx(mid_q(s) * 1e12, abs=0.05)


def test_pi_points_missing_output_edge_fails():
    waves = pi_waves([0.0, 10e-12, 20e-12], lambda s: 90e-12, lambda s: 90e-12)
    waves["ck90"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        model.pi_points(waves, 2, T)


# detector

def pd_waves(skews, early_threshold, late_threshold, warmup=2):
    """N0 every period, D at N0 + skew; early high after a period whose skew lies below its
    threshold, late high after one above its own, both settling 500 ps after the clock."""
    skews = [skews[0]] * warmup + list(skews)
    time = np.arange(0, (len(skews) + 1) * T, STEP)
    n0 = [(n + 0.5) * T for n in range(len(skews))]
    d = [edge + s for edge, s in zip(n0, skews)]
    waves = {"time": time, "n0": wave(time, n0, [e + T / 2 for e in n0]),
             "d": wave(time, d, [e + T / 2 for e in d])}
    for name, fires in (("early", [s < early_threshold for s in skews]),
                        ("late", [s > late_threshold for s in skews])):
        rises, falls, level = [], [], False
        for edge, now in zip(n0, fires):
            if now != level:
                (rises if now else falls).append(edge + 500e-12)
                level = now
        waves[name] = wave(time, rises, falls)
    return waves


SKEWS = [k * 1e-12 for k in range(-12, 13)]


@pytest.mark.parametrize("early, late", [(3.2e-12, -2.2e-12), (-2.2e-12, 3.2e-12)])
def test_pd_thresholds_known(early, late):
    figures = model.pd_thresholds(pd_waves(SKEWS, early, late), T, 2)
    # the threshold is the mean of the skews on both sides of the flip
    assert figures["pd_early_threshold"] == pytest.approx(np.floor(early * 1e12) + 0.5, abs=0.05)
    assert figures["pd_late_threshold"] == pytest.approx(np.floor(late * 1e12) + 0.5, abs=0.05)


def test_pd_thresholds_swapped_polarity_fails():
    waves = pd_waves(SKEWS, 0.5e-12, -0.5e-12)
    waves["early"], waves["late"] = waves["late"], waves["early"]
    with pytest.raises(MeasureError):
        model.pd_thresholds(waves, T, 2)


def test_pd_thresholds_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        model.pd_thresholds(pd_waves(SKEWS, 20e-12, -0.5e-12), T, 2)


@pytest.mark.parametrize("skew", [3.2e-12, -4.7e-12])
def test_pd_offset_known(skew):
    waves = pd_waves([skew] * 6, 0.0, 0.0)
    assert model.pd_offset(waves, T, 2) == pytest.approx(skew, abs=0.05e-12)


def test_pd_offset_skips_the_first_periods():
    # D 60 ps late on the first two periods, 2 ps late afterwards
    waves = pd_waves([60e-12] * 2 + [2e-12] * 4, 0.0, 0.0, warmup=0)
    assert model.pd_offset(waves, T, 2) == pytest.approx(2e-12, abs=0.05e-12)


def test_pd_offset_missing_d_fails():
    waves = pd_waves([1e-12] * 6, 0.0, 0.0)
    waves["d"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        model.pd_offset(waves, T, 2)


# transistor path

def test_path_phase_error_sign():
    time = np.arange(0, model.PATH_PERIODS * T, STEP)
    rises = [0.1e-9 + k * T for k in range(model.PATH_PERIODS - 1)]
    late = 3.47e-12
    waves = {"time": time,
             "ck0": wave(time, rises, [r + 0.51 * T for r in rises]),
             "ck90": wave(time, [r + T / 4 + late for r in rises],
                          [r + T / 4 + late + 0.48 * T for r in rises])}
    for name, offset in (("xcore.a", -0.3e-9), ("xcore.b", -0.25e-9), ("xcore.c", 0.0),
                         ("xcore.n0", 0.06e-9), ("xcore.d", 0.062e-9)):
        waves[f"v({name})"] = wave(time, [r + offset + T / 4 for r in rises],
                                   [r + offset + 3 * T / 4 for r in rises])
    figures = model.path_figures(waves, T)
    assert figures["path_phase_err_deg"] == pytest.approx(1.0, abs=0.02)
    assert figures["path_duty_i_pct"] == pytest.approx(51.0, abs=0.05)
    assert figures["path_duty_q_pct"] == pytest.approx(48.0, abs=0.05)
    assert figures["path_residue_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["path_spacing_q_rise_ps"] == pytest.approx(60.0, abs=0.05)


# model run output

GOOD = "\n".join(f"{name} = 1" if name == "model_done" else f"{name} = 0"
                 for name in model.MODEL_FIGURES)


def test_model_figures_parsed():
    figures = model.model_figures(GOOD + "\nnoise line\n")
    assert figures["model_done"] == 1
    assert set(model.MODEL_FIGURES) <= set(figures)


def test_model_figures_missing_fails():
    text = "\n".join(line for line in GOOD.splitlines() if "model_code" not in line)
    with pytest.raises(MeasureError):
        model.model_figures(text)


def test_model_figures_not_locked_fails():
    with pytest.raises(MeasureError):
        model.model_figures(GOOD.replace("model_done = 1", "model_done = 0"))


def test_model_figures_twice_fails():
    with pytest.raises(MeasureError):
        model.model_figures(GOOD + "\nmodel_code = 5\n")


def test_signed_spacing_either_order():
    time = np.arange(0, 5 * T, STEP)
    rises = [0.1e-9 + k * T for k in range(4)]
    first = wave(time, rises, [r + T / 2 for r in rises])
    later = wave(time, [r + 7e-12 for r in rises], [r + T / 2 + 7e-12 for r in rises])
    earlier = wave(time, [r - 5e-12 for r in rises], [r + T / 2 - 5e-12 for r in rises])
    assert model.signed_spacing(time, first, later, VDD / 2, True) == pytest.approx(7e-12, abs=0.05e-12)
    assert model.signed_spacing(time, first, earlier, VDD / 2, False) == pytest.approx(-5e-12, abs=0.05e-12)
    with pytest.raises(MeasureError):
        model.signed_spacing(time, first, np.zeros_like(time), VDD / 2, True)
