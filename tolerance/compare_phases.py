#!/usr/bin/env python3
"""Phase edges of one deck at two charge tolerances."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from noa_lift.measure import MeasureError, crossings, high_intervals, phase_edges, read_phases

ENABLES = {"p0": ["pump"], "p1": ["pump", "boost"]}


def enable_state(time, signals, names, threshold, start, stop):
    """1 if every enable is high from start to stop, 0 if one is low throughout, None if one moves."""
    states = []
    for name in names:
        inside = (time > start) & (time < stop)
        values = np.concatenate((np.interp([start, stop], time, signals[name]), signals[name][inside]))
        states.append(1 if np.all(values > threshold) else 0 if np.all(values <= threshold) else None)
    if 0 in states:
        return 0
    return None if None in states else 1


def counted_edges(time, signals, threshold):
    """CLK edges that open a half-period in which RUN has been high for a whole period."""
    clock, _ = crossings(time, signals["clk"], threshold)
    period = 2 * float(np.median(np.diff(clock)))
    keep = np.zeros(len(clock), bool)
    for start, stop in high_intervals(time, signals["run"], threshold):
        keep |= (clock >= start + period) & (clock <= stop)
    return clock, keep


def cpu_seconds(log):
    """CPU time that /usr/bin/time appended to a run's log."""
    found = re.findall(r"cpu ([\d.]+) s user, ([\d.]+) s system", log.read_text()) if log.is_file() else []
    return float(found[-1][0]) + float(found[-1][1]) if found else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("default", type=Path, help="phases.txt of the run at the default tolerance")
    parser.add_argument("tight", type=Path, help="phases.txt of the run at the tight tolerance")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True, help="end of the transient, s")
    parser.add_argument("--window", type=float, default=1e-9, help="enable window on each side of a CLK edge, s")
    parser.add_argument("--tolerance", type=float, default=50e-12, help="largest time between partner edges, s")
    parser.add_argument("--logs", type=Path, nargs=2, help="logs of both runs, for their CPU time")
    args = parser.parse_args()
    threshold = args.vdd / 2
    labels = ["default", "tight"]

    # read both runs
    runs = []
    for label, path in zip(labels, (args.default, args.tight)):
        print(f"reading the {label} run, {path}", flush=True)
        try:
            time, signals = read_phases(path)
        except MeasureError as error:
            print(f"  the run did not finish: {error}")
            return 1
        if time[-1] < args.stop * (1 - 1e-6):
            print(f"  the run did not finish: it ends at {time[-1] * 1e6:.4f} us, before {args.stop * 1e6:.4f} us")
            return 1
        runs.append((time, signals))

    # structural figures of each run
    print()
    print(f"{'run':8} {'stray':>6} {'missing':>8} {'late ns':>8} {'pulse ns':>9} {'CPU s':>7}")
    failed = False
    for index, (label, (time, signals)) in enumerate(zip(labels, runs)):
        found = phase_edges(time, signals, threshold)
        cpu = cpu_seconds(args.logs[index]) if args.logs else None
        print(f"{label:8} {found['stray']:6d} {found['missing']:8d} {found['late'] * 1e9:8.3f} "
              f"{found['pulse'] * 1e9:9.3f} {f'{cpu:.1f}' if cpu is not None else '-':>7}")
        failed |= bool(found["stray"] or found["missing"])

    # shared CLK edges
    clocks = [counted_edges(time, signals, threshold) for time, signals in runs]
    if len(clocks[0][0]) != len(clocks[1][0]) or np.max(np.abs(clocks[0][0] - clocks[1][0])) > 20e-12:
        print("the two runs do not share their CLK edges")
        return 1
    edges = clocks[0][0]
    counted = clocks[0][1] & clocks[1][1]

    # pair each phase's edges by the CLK half-period that they fall in
    print()
    print(f"{'phase':6} {'edges default':>14} {'edges tight':>12} {'paired':>7} {'largest ps':>11} {'loop':>5} {'mismatch':>9}")
    for phase, enables in ENABLES.items():
        slots = []
        for time, signals in runs:
            times, _ = crossings(time, signals[phase], threshold)
            slot = np.searchsorted(edges, times, side="right") - 1
            inside = (slot >= 0) & counted[np.maximum(slot, 0)]
            slots.append((times[inside], slot[inside]))
        paired, loop, largest, mismatches = 0, 0, 0.0, []
        for slot in sorted(set(slots[0][1]) | set(slots[1][1])):
            numbers = [int(np.sum(run_slots == slot)) for _, run_slots in slots]
            states = [enable_state(time, signals, enables, threshold, edges[slot] - args.window, edges[slot] + args.window)
                      for time, signals in runs]
            if max(numbers) > 1:
                mismatches.append((slot, "second edge in one half-period", numbers))
            elif numbers[0] == numbers[1]:
                paired += 1
                partners = [times[run_slots == slot][0] for times, run_slots in slots]
                if states == [1, 1]:
                    largest = max(largest, abs(partners[0] - partners[1]))
            elif None in states or states[0] != states[1]:
                loop += 1
            else:
                mismatches.append((slot, "edge in one run only, with the same steady enable in both", numbers))
        print(f"{phase:6} {len(slots[0][0]):14d} {len(slots[1][0]):12d} {paired:7d} {largest * 1e12:11.1f} "
              f"{loop:5d} {len(mismatches):9d}")
        for slot, reason, numbers in mismatches:
            print(f"  CLK edge at {edges[slot] * 1e9:.3f} ns: {reason}, edges {numbers[0]} and {numbers[1]}")
        failed |= bool(mismatches) or largest > args.tolerance

    # verdict
    print()
    print("Edges are paired by the CLK half-period that they fall in, while RUN has been high for a whole period.")
    print(f"The largest time between partners is taken where PUMP and BOOST were steady within {args.window * 1e9:g} ns of the CLK edge.")
    print(f"'loop' counts half-periods in which only one run toggled and the runs' own PUMP or BOOST differed,")
    print(f"or moved, within {args.window * 1e9:g} ns of the CLK edge: the regulation loop decided differently there.")
    print("phase edges mismatch" if failed else f"phase edges agree within {args.tolerance * 1e12:g} ps")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
