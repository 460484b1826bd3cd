import re
import subprocess
import sys
import time

from vq import cpu


def test_children_count():
    before = cpu.seconds()
    subprocess.run([sys.executable, "-c", "x = 0\nfor i in range(3_000_000): x += i"], check=True)
    assert cpu.seconds() - before > 0.05


def test_sleep_is_not_cpu():
    before = cpu.seconds()
    time.sleep(0.3)
    assert cpu.seconds() - before < 0.15


def test_line_format():
    assert re.fullmatch(r"cpu_s = [0-9]+\.[0-9]", cpu.line())
