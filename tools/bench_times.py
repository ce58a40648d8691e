#!/usr/bin/env python3
"""Real time of each bench run of a sign-off run, from its run folder's files."""

import sys
from pathlib import Path

# a deck run writes run.sp then run.log; a command run writes command.log.cmd then command.log
RUNS = (("run.log", "run.sp"), ("command.log", "command.log.cmd"))


def main(folder):
    runs = sorted((log, log.parent / first) for last, first in RUNS
                  for log in Path(folder).glob(f"spec/*/*/{last}"))
    if not runs:
        print(f"bench_times: no bench runs under {folder}", file=sys.stderr)
        return 1
    totals = {}
    for log, first in runs:
        if not first.exists():
            print(f"bench_times: {log} has no {first.name} beside it", file=sys.stderr)
            return 1
        seconds = log.stat().st_mtime - first.stat().st_mtime
        bench = log.parent.parent.name
        print(f"{bench:16s} {log.parent.name:40s} {seconds:8.0f} s")
        totals[bench] = max(totals.get(bench, 0.0), seconds)
    for bench, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"longest run of {bench}: {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/solflip"))
