import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import ci_times  # noqa: E402


def write(folder, relative, text):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_last_value_of_a_log():
    assert ci_times.run_cpu("x = 1\ncpu_s = 12.5\nmore\ncpu_s = 40.0\n") == 40.0
    assert ci_times.run_cpu("cpu_s = 3\n") == 3.0


def test_log_without_cpu_is_none():
    assert ci_times.run_cpu("lock_code = 5\n") is None
    assert ci_times.run_cpu("cpu_s = fast\n") is None


def test_runs_grouped_by_bench_and_fault(tmp_path, capsys):
    config = tmp_path / "vicinal_quad"
    write(config, "spec/top/tt_fclk_8e8/run.log", "cpu_s = 500.0\n")
    write(config, "spec/top/ss_fclk_8e8/run.log", "cpu_s = 100.0\n")
    write(config, "spec/drift/tt_fclk_8e8/command.log", "cpu_s = 60.0\n")
    write(config, "faults/pi_en/run/spec/pwrdn/ff/run.log", "cpu_s = 6.0\n")
    write(config, "faults/pi_en/run.log", "SIGNOFF FAIL\n")
    table = ci_times.collect([config])
    assert table[("vicinal_quad", "top")] == [100.0, 500.0]
    assert table[("vicinal_quad", "drift")] == [60.0]
    assert table[("vicinal_quad", "faults/pi_en")] == [6.0]
    assert ci_times.main([str(config)]) == 0
    out = capsys.readouterr().out
    assert "| vicinal_quad | top | 2 | 600 | 10.0 |" in out
    assert "| all | | | 666 | 11.1 |" in out


def test_missing_cpu_line_fails(tmp_path, capsys):
    config = tmp_path / "pi_quad"
    write(config, "spec/interp/tt/run.log", "cpu_s = 20.0\n")
    write(config, "spec/interp/ss/run.log", "no figure\n")
    assert ci_times.main([str(config)]) == 1
    assert "1 without cpu_s" in capsys.readouterr().out


def test_missing_folder_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        ci_times.collect([tmp_path / "absent"])
