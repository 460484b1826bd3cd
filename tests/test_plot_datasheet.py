"""Tests of the datasheet plots' readers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_datasheet  # noqa: E402


def table(points=3, skip=None):
    lines = ["# generated", "e_step_ps 10", f"e_points {points}"]
    for path in ("i", "q"):
        for edge in ("rise", "fall"):
            for k in range(points):
                name = f"e_{path}_{edge}_{k}_ps"
                if name != skip:
                    lines.append(f"{name} {k * 1.5 + (0.5 if path == 'q' else 0)}")
    return "\n".join(lines)


def test_interp_table_known_values():
    spacings, curves = plot_datasheet.interp_table(table())
    assert spacings == [0, 10, 20]
    assert curves["I, rise"] == [0, 1.5, 3.0]
    assert curves["Q, fall"] == [0.5, 2.0, 3.5]


def test_interp_table_missing_point_or_table_fails():
    with pytest.raises(SystemExit):
        plot_datasheet.interp_table(table(skip="e_q_rise_1_ps"))
    with pytest.raises(SystemExit):
        plot_datasheet.interp_table("tpi_i_rise_ps 131\n")


def test_row_values_by_corner_and_frequency():
    rows = [{"row": "phase_error", "where": "tt fclk=500000000.0", "value": "1.9"},
            {"row": "phase_error", "where": "ff fclk=800000000.0", "value": "3.7"},
            {"row": "duty_i", "where": "tt fclk=500000000.0", "value": "50.2"}]
    values = plot_datasheet.row_values(rows, "phase_error")
    assert values == {("tt", 500e6): 1.9, ("ff", 800e6): 3.7}
