#!/usr/bin/env python3
"""MIM coupling summary."""

import argparse
import re
import sys
from pathlib import Path

FIGURES = {"pump": ["vout_25u"], "steady": ["vout_mean", "ripple_pp"],
           "pump_3v3": ["vout_25u"], "steady_3v3": ["vout_mean", "ripple_pp"]}
UNITS = {"vout_25u": "V", "vout_mean": "V", "ripple_pp": "mV"}
# rows of the sign-off that these figures stand in for
STAND_IN_ROWS = {"pump_strength", "vout_mean", "ripple", "pump_strength_3v3", "vout_mean_3v3", "ripple_3v3"}
RUN_NAME = re.compile(r"^(stripped|extracted)_(\w+)_(tt|ss_cold|ff_hot)$")
NETLISTS = {"stripped": "extraction less the bare MIM coupling", "extracted": "sign-off extraction"}

# limits of the rows that these figures stand in for: pump_strength, vout_mean and
# ripple, and the same rows of the 3.3 V range
LIMITS = {("pump", "vout_25u"): (5.15, None), ("steady", "vout_mean"): (4.85, 5.15),
          ("steady", "ripple_pp"): (None, 40.0), ("pump_3v3", "vout_25u"): (3.4, None),
          ("steady_3v3", "vout_mean"): (3.201, 3.399), ("steady_3v3", "ripple_pp"): (None, 40.0)}


def verdict(name, value):
    low, high = LIMITS[name]
    if value is None:
        return "missing"
    if low is not None and value < low or high is not None and value > high:
        return "missed"
    return "met"


def limit_text(name):
    low, high = LIMITS[name]
    return " and ".join(part for part in (low is not None and f">= {low:g}", high is not None and f"<= {high:g}") if part)


def printed_figures(log, bench, corner):
    """Figures from the line that signoff sim prints for the bench, e.g. 'pump ss_cold: vout_25u=5.47, ...'."""
    for line in log.read_text().splitlines():
        if line.startswith(f"{bench} {corner}:"):
            pairs = re.findall(r"(\w+)=([-+\d.eE]+)", line.split(":", 1)[1])
            return {name: float(value) for name, value in pairs}
    return {}


def other_misses(log):
    """Rows outside the stand-in's that signoff sim reported missed in the log, or None if one of its own was."""
    missed = set(re.findall(r"^row (\w+), missed", log.read_text(), re.M)) if log.exists() else set()
    if missed & STAND_IN_ROWS:
        return None
    return missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of the runs and their logs")
    parser.add_argument("runs", nargs="+", help="runs, each NETLIST_BENCH_CORNER")
    args = parser.parse_args()

    # read each run's printed figures
    rows, failed = [], 0
    for run in args.runs:
        match = RUN_NAME.match(run)
        if not match:
            print(f"mim coupling: run {run!r} is not NETLIST_BENCH_CORNER", file=sys.stderr)
            return 1
        netlist, bench, corner = match.groups()
        log = args.folder / f"{run}.log"
        print(f"reading {log}", flush=True)
        code_file = args.folder / f"{run}.rc"
        code = code_file.read_text().strip() if code_file.exists() else "none"
        found = printed_figures(log, bench, corner) if log.exists() else {}

        # signoff sim exits 1 when any row of the bench misses at this corner,
        # also a row that the sign-off holds only at another corner
        others = other_misses(log)
        if code == "1" and others:
            print(f"note: {run}: exit 1 from rows outside the stand-in, missed at {corner}: "
                  f"{', '.join(sorted(others))}", flush=True)
            code = "0 (1 from other rows)"
        for name in FIGURES[bench]:
            value = found.get(name)
            judged = verdict((bench, name), value)
            rows.append([f"{bench}.{name}", corner, NETLISTS[netlist],
                         "missing" if value is None else f"{value:.5g}", UNITS[name], limit_text((bench, name)),
                         judged, code])
            failed += judged != "met" or not code.startswith("0")

    # one table of figures, each held to its row's limits
    header = ["Figure", "Corner", "Netlist", "Value", "Unit", "Limit", "Verdict", "Exit"]
    widths = [max(len(row[index]) for row in [header, *rows]) for index in range(len(header))]
    print()
    for row in [header, ["-" * width for width in widths], *rows]:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    print()
    print(f"mim coupling: {len(rows) - failed} of {len(rows)} figures met" + (", FAILED" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
