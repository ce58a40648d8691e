#!/usr/bin/env python3
"""Real time of each bench run of a sign-off run, from its run folder's deck and log."""

import sys
from pathlib import Path


def main(folder):
    runs = sorted(Path(folder).glob("spec/*/*/run.log"))
    if not runs:
        print(f"bench_times: no bench runs under {folder}", file=sys.stderr)
        return 1
    totals = {}
    for log in runs:
        seconds = log.stat().st_mtime - (log.parent / "run.sp").stat().st_mtime
        bench = log.parent.parent.name
        print(f"{bench:16s} {log.parent.name:40s} {seconds:8.0f} s")
        totals[bench] = max(totals.get(bench, 0.0), seconds)
    for bench, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"longest run of {bench}: {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/solflip"))
