"""Tests of the drift bench's measurements and worst-case picks on signals with known answers."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import drift  # noqa: E402
from vq.measure import MeasureError  # noqa: E402

VDD = 1.8
LINE = ".subckt quad_line clk_p\n.ends quad_line\n"
T = 1.25e-9
FCLK = 1 / T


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


def write_path(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def path_columns(time, residue=12e-12, fine=60e-12, q_spacing=40e-12, q_late=10e-12):
    """Internal edges of a held path: B = A + fine, D = N0 + residue, C = N0 - q_spacing."""
    n0 = 300e-12
    return {
        "v(ck0)": square(time, 150e-12),
        "v(ck90)": square(time, 150e-12 + T / 4 + q_late, duty=0.52),
        "v(xcore.a)": square(time, 100e-12),
        "v(xcore.b)": square(time, 100e-12 + fine),
        "v(xcore.c)": square(time, n0 - q_spacing),
        "v(xcore.d)": square(time, n0 + residue),
        "v(xcore.n0)": square(time, n0),
    }


# edge offsets

def test_edge_offset_known_and_signed(time):
    reference = square(time, 200e-12)
    assert drift.edge_offset(time, reference, square(time, 230e-12), VDD / 2) == pytest.approx(30e-12, abs=0.2e-12)
    assert drift.edge_offset(time, reference, square(time, 170e-12), VDD / 2) == pytest.approx(-30e-12, abs=0.2e-12)


def test_edge_offset_uses_rising_edges(time):
    # the other clock falls 30 ps after the reference rises: its rising edge is 595 ps earlier
    other = square(time, 730e-12 - T / 2)
    offset = drift.edge_offset(time, square(time, 700e-12), other, VDD / 2)
    assert offset == pytest.approx(-(T / 2 - 30e-12), abs=0.5e-12)


def test_edge_offset_without_edges_fails(time):
    with pytest.raises(MeasureError):
        drift.edge_offset(time, square(time, 200e-12), np.zeros_like(time), VDD / 2)


# path figures

def test_path_drift_known_answers(tmp_path, time):
    write_path(tmp_path / "path.txt", time, path_columns(time))
    figures = drift.path_drift(tmp_path / "path.txt", FCLK, VDD)
    assert figures["phase_err_deg"] == pytest.approx(10e-12 / T * 360, abs=0.02)
    assert figures["duty_i_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["duty_q_pct"] == pytest.approx(52.0, abs=0.05)
    assert figures["residue_ps"] == pytest.approx(12.0, abs=0.2)
    assert figures["residue_ratio"] == pytest.approx(12.0 / 30.0, abs=0.01)
    assert figures["spacing_i_ps"] == pytest.approx(60.0, abs=0.2)
    assert figures["spacing_q_ps"] == pytest.approx(40.0, abs=0.2)


def test_path_drift_residue_sign(tmp_path, time):
    write_path(tmp_path / "path.txt", time, path_columns(time, residue=-12e-12, q_spacing=64e-12))
    figures = drift.path_drift(tmp_path / "path.txt", FCLK, VDD)
    assert figures["residue_ratio"] == pytest.approx(-0.4, abs=0.01)
    assert figures["spacing_q_ps"] == pytest.approx(64.0, abs=0.2)


def test_path_drift_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        drift.path_drift(tmp_path / "absent.txt", FCLK, VDD)


def test_path_drift_garbled_file_fails(tmp_path):
    (tmp_path / "path.txt").write_text("time v(ck0)\n0 0.1\n1e-12 nonsense\n")
    with pytest.raises(MeasureError):
        drift.path_drift(tmp_path / "path.txt", FCLK, VDD)


def test_path_drift_missing_vector_fails(tmp_path, time):
    columns = path_columns(time)
    del columns["v(xcore.c)"]
    write_path(tmp_path / "path.txt", time, columns)
    with pytest.raises(MeasureError):
        drift.path_drift(tmp_path / "path.txt", FCLK, VDD)


def test_path_drift_reversed_fine_delay_fails(tmp_path, time):
    write_path(tmp_path / "path.txt", time, path_columns(time, fine=-60e-12))
    with pytest.raises(MeasureError):
        drift.path_drift(tmp_path / "path.txt", FCLK, VDD)


# worst cases

@pytest.mark.parametrize("values", [(1.5, 6.2), (6.2, 1.5)])
def test_worst_phase_either_order(values):
    assert drift.worst_phase(values) == 6.2


@pytest.mark.parametrize("values", [(48.0, 51.5), (51.5, 48.0)])
def test_worst_duty_low_side_either_order(values):
    assert drift.worst_duty(values) == 48.0


@pytest.mark.parametrize("values", [(46.0, 55.0), (55.0, 46.0)])
def test_worst_duty_high_side_either_order(values):
    assert drift.worst_duty(values) == 55.0


@pytest.mark.parametrize("pick", [drift.worst_phase, drift.worst_duty])
def test_worst_of_nothing_or_nan_fails(pick):
    with pytest.raises(ValueError):
        pick([])
    with pytest.raises(ValueError):
        pick([50.0, math.nan])


def test_report_worst_per_group():
    base = dict(lock_tap=3, lock_code=5, residue_ratio=0.1, drift_ps=1.0, spacing_i_ps=60.0,
                spacing_q_ps=60.0, lock_residue_ps=0.5)
    results = {
        "temp_up": dict(base, phase_err_deg=1.0, duty_i_pct=50.5, duty_q_pct=48.0),
        "temp_down": dict(base, phase_err_deg=2.5, duty_i_pct=49.0, duty_q_pct=51.0),
        "supply_up": dict(base, phase_err_deg=9.0, duty_i_pct=52.0, duty_q_pct=55.0),
        "supply_down": dict(base, phase_err_deg=3.0, duty_i_pct=47.5, duty_q_pct=49.0),
        "window_down": dict(base, phase_err_deg=0.5, duty_i_pct=50.2, duty_q_pct=48.5),
        "window_up": dict(base, phase_err_deg=1.5, duty_i_pct=49.6, duty_q_pct=50.8),
    }
    lines = drift.report(results, {"temp": 10.0})
    assert "temp_phase_err_deg = 2.5" in lines
    assert "temp_duty_i_pct = 49" in lines
    assert "temp_duty_q_pct = 48" in lines
    assert "supply_phase_err_deg = 9" in lines
    assert "supply_duty_i_pct = 47.5" in lines
    assert "supply_duty_q_pct = 55" in lines
    assert "supply_window_phase_err_deg = 1.5" in lines
    assert "supply_window_duty_i_pct = 49.6" in lines
    assert "supply_window_duty_q_pct = 48.5" in lines
    assert "phase_err_deg_temp_up = 1" in lines


def test_report_case_missing_figure_fails():
    with pytest.raises(KeyError):
        drift.report({"temp_up": dict(phase_err_deg=1.0)}, {})


# logs and decks

def test_lock_of_reads_and_checks():
    lock = drift.Point("cold", 1.8, -20)
    log = "lock_tap_cold = 3\nlock_code_cold = 12\nlock_residue_cold = -2.5E-12\n"
    assert drift.lock_of(log, lock) == (3, 12, pytest.approx(-2.5e-12))
    with pytest.raises(RuntimeError):
        drift.lock_of("lock_tap_cold = 3\n", lock)
    with pytest.raises(RuntimeError):
        drift.lock_of(log.replace("= 3", "= 0"), lock)
    with pytest.raises(RuntimeError):
        drift.lock_of(log.replace("= 12", "= nonsense"), lock)


def sections(deck):
    """Each '* lock at NAME' or '* path CASE' section of a deck as (title, the supply of every
    source that follows it and the temperature at each of its transients)."""
    state, found = {}, []
    for line in (line.strip() for line in deck.splitlines()):
        if line.startswith("* lock at ") or line.startswith("* path "):
            found.append((line, []))
        elif line.startswith("alter v") and not line.startswith(("alter vtap", "alter vcap")):
            state[line.split()[1]] = float(line.split("= ")[1])
        elif line.startswith("alter @vclk"):
            corners = line.split("[ ")[1].rstrip(" ]").replace("100p", "1e-10").split()
            corners = [float(value) for value in corners]
            state[line.split()[1]] = max(corners[1::2])
        elif line.startswith("option temp="):
            state["temp"] = float(line.split("=")[1])
        elif line.startswith("tran ") and found:
            found[-1][1].append(dict(state))
    return found


def test_every_transient_runs_at_its_point(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    cold, hot = drift.Point("cold", 1.8, -20.0), drift.Point("hot", 1.62, 100.0)
    nominal = drift.Point("nominal", 1.8, 27.0)
    search = drift.search_deck("test", FCLK, [cold, hot, nominal], LINE)
    paths = drift.path_deck("test", FCLK, 1.8, [("at_cold", cold, cold, 3, 12),
                                                ("at_hot", hot, hot, 4, 5),
                                                ("temp_up", cold, hot, 3, 12),
                                                ("at_nominal", nominal, nominal, 3, 1)])
    points = {"cold": cold, "hot": hot, "nominal": nominal, "at_cold": cold, "at_hot": hot,
              "temp_up": hot, "at_nominal": nominal}
    sources = ("vavdd", "vdvdd", "vload", "ven", "@vclkp[pwl]", "@vclkn[pwl]")
    for deck, count in ((search, 3), (paths, 4)):
        found = sections(deck)
        assert len(found) == count
        for title, transients in found:
            point = points[re.search(r"(?:lock at|path) (\w+)", title).group(1)]
            assert transients
            for state in transients:
                assert state["temp"] == point.temp
                assert [state[source] for source in sources] == [point.supply] * len(sources)
        lines = [line.strip() for line in deck.splitlines()]
        assert "reset" not in lines and not any(line.startswith("alterparam") for line in lines)
    assert len([run for _, runs in sections(search) for run in runs]) == 3 * (3 + 6)
    assert "avdd 0 dvdd 0 quad_line" in search and "avdd 0 dvdd 0 quad_core" not in search
    assert "avdd 0 dvdd 0 quad_core" in paths and "quad_line" not in paths
    assert "wrdata path_temp_up.txt" in paths


def test_supply_lines_follow_the_deck_clock():
    assert drift.supply_lines(1.62, 800e6) == [
        "alter vavdd dc = 1.62", "alter vdvdd dc = 1.62", "alter vload dc = 1.62",
        "alter ven dc = 1.62",
        "alter @vclkp[pwl] = [ 0 0 100p 1.62 6.25e-10 1.62 7.25e-10 0 1.25e-09 0 ]",
        "alter @vclkn[pwl] = [ 0 1.62 100p 0 6.25e-10 0 7.25e-10 1.62 1.25e-09 1.62 ]"]
    # the deck's own clock has the same corners
    deck = drift.sources(800e6, 1.8)
    assert "pwl(0 0 {edge} {supply} {period/2} {supply} {period/2+edge} 0 {period} 0) r=0" in deck
    assert "edge=100p" in deck


def test_search_trials_alter_and_halt(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = drift.search_deck("test", FCLK, [drift.Point("cold", 1.8, -20.0)], LINE)
    lines = [line.strip() for line in deck.splitlines()]
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 3 + 6
    assert all(lines[index - 1].startswith("stop when time > $&t_probe") for index in trans)
    assert all(lines[index + 1] == "delete all" for index in trans)
    assert not any(line.startswith("alterparam t") or line.startswith("alterparam c")
                   for line in lines)
    assert "alter vcap5 dc = $&level" in lines and "alter vtap4 dc = $&level" in lines


def test_path_holds_the_code_found():
    cold, hot = drift.Point("cold", 1.8, -20.0), drift.Point("hot", 1.62, 100.0)
    lines = drift.path_lines("temp_up", cold, hot, 2, 0b100101, FCLK).splitlines()
    assert [line for line in lines if line.startswith("alter vtap")] == [
        "alter vtap4 dc = 0", "alter vtap3 dc = 0", "alter vtap2 dc = 1.62", "alter vtap1 dc = 0"]
    assert [line for line in lines if line.startswith("alter vcap")] == [
        "alter vcap0 dc = 1.62", "alter vcap1 dc = 0", "alter vcap2 dc = 1.62",
        "alter vcap3 dc = 0", "alter vcap4 dc = 0", "alter vcap5 dc = 1.62"]
    assert (lines.index("alter vavdd dc = 1.62") < lines.index("option temp=100.0")
            < lines.index("tran 2p $&t_path 0 10p"))


def test_trial_reads_one_period_after_the_probe(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = drift.search_deck("test", FCLK, [drift.Point("cold", 1.8, -20.0)], LINE)
    assert ".param t_probe={3.5*period}" in deck
    assert ".param t_search={t_probe+period}" in deck
    assert ".csparam t_probe={t_probe}" in deck


def test_names_of_steps():
    assert drift.step_name(-0.18) == "m180mv"
    assert drift.step_name(0.05) == "p050mv"
    assert drift.temp_name(-20.0) == "m20c"
    assert drift.temp_name(100.0) == "100c"
