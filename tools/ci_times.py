#!/usr/bin/env python3
"""CPU seconds of each bench of one or more sign-off runs, from the "cpu_s = N" line that every
deck and command bench prints last.

    python3 tools/ci_times.py build/signoff/vicinal_quad build/signoff/pi_quad ...

A bench's run folder lies below a spec folder and holds run.log (a deck) or command.log (a
command bench); signoff's own log of a fault's rerun, beside that rerun's spec folder, is not a
bench run. Runs are grouped by the configuration and the bench, or by the fault for the runs under
a fault's folder. A run whose log has no cpu_s line is counted as missing, never as zero, and makes
the exit status 1.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

LOGS = ("run.log", "command.log")
CPU = re.compile(r"(?m)^cpu_s = ([0-9.]+)\s*$")


def run_cpu(log_text):
    """The last cpu_s of a run's log, or None when it printed none."""
    values = CPU.findall(log_text)
    return float(values[-1]) if values else None


def group_of(config, relative):
    """(config, group) of a run folder: spec/BENCH/RUN gives the bench, anything else the
    first two folder levels (a fault's own runs)."""
    parts = relative.parts
    if len(parts) >= 3 and parts[0] == "spec":
        return config, parts[1]
    return config, "/".join(parts[:2])


def collect(folders):
    """{(config, group): [cpu seconds or None, ...]} over every run folder below the given
    sign-off output folders."""
    table = defaultdict(list)
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise FileNotFoundError(f"no sign-off output folder {folder}")
        for log in sorted(path for name in LOGS for path in folder.rglob(name)):
            relative = log.parent.relative_to(folder)
            if "spec" not in relative.parts:
                continue
            table[group_of(folder.name, relative)].append(run_cpu(log.read_text(errors="replace")))
    return table


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    table = collect(argv)
    if not table:
        print("no run logs found", file=sys.stderr)
        return 1
    status = 0
    total = 0.0
    print("| configuration | bench | runs | CPU s | CPU min |")
    print("|---|---|---|---|---|")
    for (config, group), values in sorted(table.items()):
        known = [value for value in values if value is not None]
        missing = len(values) - len(known)
        total += sum(known)
        note = f" ({missing} without cpu_s)" if missing else ""
        status = 1 if missing else status
        print(f"| {config} | {group} | {len(values)}{note} | {sum(known):.0f} | {sum(known) / 60:.1f} |")
    print(f"| all | | | {total:.0f} | {total / 60:.1f} |")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
