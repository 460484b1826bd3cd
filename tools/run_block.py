#!/usr/bin/env python3
"""Run one block bench at one corner: models header, the deck, ngspice on one thread.

usage: run_block.py CORNER DECK [--param NAME=VALUE ...]
The deck's own includes are relative to the deck's folder. Results go to
build/blocks/<deck>_<corner>/ (run.sp, run.log); figures 'name = value' are echoed
with the CPU time, and the exit code is non-zero when ngspice fails.
"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vq.corners import header  # noqa: E402


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    corner, deck = argv[0], Path(argv[1]).resolve()
    params = [a for a in argv[2:] if "=" in a]
    tag = "_".join([deck.stem, corner] + [p.replace("=", "") for p in params])
    out = ROOT / "build" / "blocks" / tag
    out.mkdir(parents=True, exist_ok=True)
    text = deck.read_text()
    title, body = text.split("\n", 1)

    def absolute(match):
        path = Path(os.path.expandvars(match.group(2)))
        if not path.is_absolute():
            path = (deck.parent / path).resolve()
        return f"{match.group(1)}{path}"

    body = re.sub(r"(?im)^(\s*\.include\s+)(\S+)", absolute, body)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    extra = "".join(f".param {p}\n" for p in params)
    (out / "run.sp").write_text(f"{title}\n{header(corner, pdk_root)}{extra}{body}")
    (out / ".spiceinit").write_text("set num_threads=1\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    (out / "run.log").write_text(proc.stdout + proc.stderr)
    for line in proc.stdout.splitlines():
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$", line):
            print(line.strip())
    print(f"cpu_s = {cpu:.1f}")
    failed = proc.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted", proc.stdout + proc.stderr)
    if failed:
        print(f"ngspice failed: see {out}/run.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
