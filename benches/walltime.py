#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# walltime.py    Wall time of each sign-off bench run
# ------------------------------------------------------------------------------
"""Prints the wall time of every bench run that a signoff report covers.

The time of a run is taken from its folder: from the deck that signoff wrote
to the last file that the run left.
"""

import sys
from pathlib import Path


def run_times(spec_folder):
    rows = []
    for run in sorted(path for path in spec_folder.glob("*/*") if path.is_dir()):
        files = [path for path in run.rglob("*") if path.is_file()]
        if not files:
            continue
        times = [path.stat().st_mtime for path in files]
        deck = run / "run.sp"
        begin = deck.stat().st_mtime if deck.exists() else min(times)
        rows.append((run.parent.name, run.name, max(times) - begin))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: walltime.py build/signoff/NAME/report.json", file=sys.stderr)
        return 2
    spec_folder = Path(argv[1]).parent / "spec"
    if not spec_folder.is_dir():
        print(f"walltime: no run folders in {spec_folder}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'corner':<10} {'wall s':>8}")
    for bench, corner, seconds in run_times(spec_folder):
        print(f"{bench:<12} {corner:<10} {seconds:8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
