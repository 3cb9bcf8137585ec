# ----------------------------------------------------------------------------------------
# tooltime.py  Tools' time of an ORFS run from its logs
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

# time wrapper line
ELAPSED = re.compile(r"Elapsed time: ([0-9:.]+)\[h:\]min:sec\. CPU time: user ([0-9.]+) "
                     r"sys ([0-9.]+)")


def seconds(clock: str) -> float:
    """h:m:s, m:s or s as seconds."""
    total = 0.0
    for part in clock.split(":"):
        total = total * 60 + float(part)
    return total


def steps(logs: Path) -> list[tuple[str, float, float]]:
    """Each step's log name, elapsed seconds and CPU seconds (user and sys)."""
    found = []
    for log in sorted(logs.rglob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = ELAPSED.search(line)
            if match:
                cpu = float(match.group(2)) + float(match.group(3))
                found.append((log.stem, seconds(match.group(1)), cpu))
    return found


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m uvring.ring.tooltime",
                                 description="sum the tools' time of an ORFS run")
    ap.add_argument("logs", type=Path, help="the run's logs folder (WORK_HOME/logs)")
    args = ap.parse_args(argv)

    found = steps(args.logs)
    if not found:
        print(f"uvring.ring.tooltime: no elapsed time in {args.logs}", file=sys.stderr)
        return 1

    for stem, elapsed, cpu in found:
        print(f"  {stem:<28} {elapsed:8.1f} s wall {cpu:8.1f} s cpu")
    elapsed_sum = sum(step[1] for step in found)
    cpu_sum = sum(step[2] for step in found)
    print(f"== tools: {elapsed_sum:.1f} s wall, {cpu_sum:.1f} s cpu in {len(found)} steps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
