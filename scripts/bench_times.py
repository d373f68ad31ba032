#!/usr/bin/env python3
"""Bench times of one signoff run, as a table for the README.

Each run folder under spec/BENCH/ holds the deck that signoff wrote (run.sp,
or a command's own files) and the logs that the run left. The time of a run
is taken from the first file's write to the last, so it is the elapsed time
on the machine as it was loaded then, not CPU time.
Mismatch samples of one corner are summed, and their count is given.
"""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Elapsed seconds of one run folder, from its first file's write to its last."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if not any(folder.glob("*.log")):
        raise SystemExit(f"bench_times: {folder} holds no log")
    return max(times) - min(times)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/NAME of one signoff run")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot", help="corners in column order")
    args = parser.parse_args()
    corners = args.corners.split(",")

    # sum the runs of each bench and corner
    spec = args.run / "spec"
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise SystemExit(f"bench_times: no bench folders in {spec}")
    print(f"bench_times: {len(benches)} benches in {spec}", file=sys.stderr)
    print("| Bench | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for bench in benches:
        cells = []
        for corner in corners:
            runs = [folder for folder in bench.iterdir() if folder.is_dir()
                    and (folder.name == corner or folder.name.startswith(corner + "_"))]
            if not runs:
                cells.append("not run")
                continue
            seconds = sum(run_seconds(folder) for folder in runs)
            cells.append(f"{seconds:.0f} s" + (f" ({len(runs)} runs)" if len(runs) > 1 else ""))
        print(f"| {bench.name} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
