#!/usr/bin/env python3
"""MIM coupling summary."""

import argparse
import re
import sys
from pathlib import Path

FIGURES = {"pump": ["vout_25u"], "steady": ["vout_mean", "ripple_pp"]}
UNITS = {"vout_25u": "V", "vout_mean": "V", "ripple_pp": "mV"}
NETLISTS = {"stripped": "extraction less the bare MIM coupling", "extracted": "sign-off extraction"}


def printed_figures(log, bench, corner):
    """Figures from the line that signoff sim prints for the bench, e.g. 'pump ss_cold: vout_25u=5.47, ...'."""
    for line in log.read_text().splitlines():
        if line.startswith(f"{bench} {corner}:"):
            pairs = re.findall(r"(\w+)=([-+\d.eE]+)", line.split(":", 1)[1])
            return {name: float(value) for name, value in pairs}
    return {}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of the runs and their logs")
    parser.add_argument("runs", nargs="+", help="runs, each NETLIST_BENCH_CORNER")
    args = parser.parse_args()

    # read each run's printed figures
    rows, failed = [], 0
    for run in args.runs:
        netlist, bench, corner = run.split("_", 2)
        log = args.folder / f"{run}.log"
        print(f"reading {log}", flush=True)
        code_file = args.folder / f"{run}.rc"
        code = code_file.read_text().strip() if code_file.exists() else "none"
        found = printed_figures(log, bench, corner) if log.exists() else {}
        for name in FIGURES[bench]:
            value = found.get(name)
            rows.append([f"{bench}.{name}", corner, NETLISTS[netlist],
                         "missing" if value is None else f"{value:.5g}", UNITS[name], code])
            failed += value is None or code != "0"

    # one table of figures
    header = ["Figure", "Corner", "Netlist", "Value", "Unit", "Exit"]
    widths = [max(len(row[index]) for row in [header, *rows]) for index in range(len(header))]
    print()
    for row in [header, ["-" * width for width in widths], *rows]:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
