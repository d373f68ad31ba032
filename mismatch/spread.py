#!/usr/bin/env python3
"""Mismatch spread of one bench."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_figure(log, name):
    """Last value printed as 'name = number' in an ngspice log, or None."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\b", log.read_text(errors="replace"), re.MULTILINE)
    return float(found[-1]) if found else None


def failed_runs(log):
    """Runs that signoff itself reported as failed, from its summary lines."""
    if not log or not log.exists():
        return []
    return re.findall(r"^(\w+ .*?): (\d+ of \d+ runs failed.*)$", log.read_text(errors="replace"), re.MULTILINE)


def cpu_seconds(log):
    """CPU time of the whole run, from the line that /usr/bin/time appends to its log."""
    if not log or not log.exists():
        return None
    found = re.findall(r"cpu ([\d.]+) s user, ([\d.]+) s system, ([\d.]+) s elapsed", log.read_text(errors="replace"))
    return tuple(float(value) for value in found[-1]) if found else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of a signoff sim run with samples")
    parser.add_argument("bench")
    parser.add_argument("figures", nargs="+", help="names that the deck prints as 'name = number'")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    parser.add_argument("--log", type=Path, help="the run's own log, for signoff's summary and the CPU time")
    args = parser.parse_args()

    runs = args.folder / "spec" / args.bench
    names = [args.corner] + [f"{args.corner}_sample_{number}" for number in range(1, args.samples + 1)]

    # every run's figures
    values = {figure: [] for figure in args.figures}
    nominal, broken = {}, []
    for name in names:
        log = runs / name / "run.log"
        print(f"reading {log}", flush=True)
        if not log.exists():
            print("  no log", flush=True)
            broken.append(name)
            continue
        found = {figure: printed_figure(log, figure) for figure in args.figures}
        missing = [figure for figure, value in found.items() if value is None or not math.isfinite(value)]
        if missing:
            print(f"  no {', '.join(missing)}", flush=True)
            broken.append(name)
            continue
        if name == args.corner:
            nominal = found
        else:
            for figure, value in found.items():
                values[figure].append(value)

    # signoff's own verdict on each run
    for label, words in failed_runs(args.log):
        print(f"signoff: {label}: {words}", flush=True)
        broken.append(label)

    # spread of every figure over the samples
    print()
    print(f"{args.bench} at {args.corner}, {len(values[args.figures[0]])} of {args.samples} samples, sigma with n - 1")
    header = ["Figure", "Nominal", "Mean", "Sigma", "3 sigma", "Mean - 3 sigma", "Mean + 3 sigma", "Least", "Greatest"]
    rows = []
    for figure, numbers in values.items():
        if len(numbers) < 2:
            rows.append([figure, nominal.get(figure, "-")] + ["-"] * 7)
            continue
        mean = statistics.mean(numbers)
        sigma = statistics.stdev(numbers)
        rows.append([figure, nominal.get(figure, "-"), mean, sigma, 3 * sigma, mean - 3 * sigma, mean + 3 * sigma,
                     min(numbers), max(numbers)])
    print_table(header, [[cell if isinstance(cell, str) else f"{cell:.6g}" for cell in row] for row in rows])

    seconds = cpu_seconds(args.log)
    if seconds:
        user, system, elapsed = seconds
        print(f"\nCPU {user + system:.0f} s over {len(names)} runs, {(user + system) / len(names):.1f} s a run, "
              f"{elapsed:.0f} s elapsed")

    if broken:
        print(f"\n{len(broken)} runs failed: {', '.join(broken)}")
        return 1
    return 0


def print_table(header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    for row in [header, ["-" * width for width in widths], *rows]:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())


if __name__ == "__main__":
    sys.exit(main())
