#!/usr/bin/env python3
"""Results table of the README, typed out from one signoff run.

The rows and their limits come from the limits file or the project's
configuration, the figures from the
run's values.csv, and each row's verdict from the run's report.json. A row
that the run did not measure is printed as not measured, never left out.
"""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path


def read_rows(limits_path):
    """The [[spec]] rows of a limits file, in order."""
    with limits_path.open("rb") as handle:
        rows = tomllib.load(handle).get("spec")
    if not rows:
        raise SystemExit(f"{limits_path}: no [[spec]] rows")
    return rows


def read_values(values_path):
    """Row name -> list of (where, value, unit, netlist), from values.csv."""
    values = {}
    with values_path.open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["unit"], record["netlist"]))
    return values


def read_verdicts(report_path):
    """Row name -> pass, fail or note, from the spec check of report.json."""
    report = json.loads(report_path.read_text())
    return {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}


def netlist_text(run, row, netlists):
    """The netlists of a row's figures, naming the drawn cells that came from their extraction.

    signoff labels a run schematic while any block in it is schematic, so the
    deck of each run of the row's bench is read for the cells that Magic
    extracted.
    """
    bench = row["figure"].split(".")[0]
    extracted = set()
    for cells in sorted((run / "spec" / bench).glob("*/cells.spice")):
        for line in cells.read_text().splitlines():
            if line.startswith("* ") and line.endswith(", extracted by Magic"):
                extracted.add(line[2:-len(", extracted by Magic")])
    text = ", ".join(sorted(netlists))
    if extracted:
        text += f"; {', '.join(sorted(extracted))} extracted"
    return text


def limit_text(row):
    """The row's limits as the specification writes them."""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def outside(row, value):
    """How far a figure lies outside the row's limits; 0 when inside."""
    below = row["min"] - value if "min" in row else 0.0
    above = value - row["max"] if "max" in row else 0.0
    return max(below, above, 0.0)


def worst(row, figures):
    """The figure furthest outside, or nearest to, the row's limits."""
    def margin(figure):
        value = figure[1]
        if outside(row, value) > 0:
            return -outside(row, value)
        return min(value - row["min"] if "min" in row else float("inf"),
                   row["max"] - value if "max" in row else float("inf"))
    return min(figures, key=margin)


def status(row, verdicts, figures):
    """met, missed, or missed (stretch), as the figures and the verdict say."""
    missed = any(outside(row, value) > 0 for _where, value, _unit, _netlist in figures)
    if row.get("stretch"):
        return "missed (stretch)" if missed else "met (stretch)"
    if row["name"] not in verdicts:
        raise SystemExit(f"row {row['name']} has no verdict in the report")
    if verdicts[row["name"]] == "pass" and not missed:
        return "met"
    return "missed, on the pending list" if missed else "failed"


def typical_text(figures):
    """The figures at tt; two figures of one place (mean minus and plus 3 sigma) as a span."""
    places = {}
    for where, value, unit, _netlist in figures:
        if where.replace(",", " ").split()[0] == "tt":
            places.setdefault(where[2:].strip(" ,"), []).append((value, unit))
    texts = []
    for place, found in places.items():
        unit = found[0][1]
        low, high = min(value for value, _ in found), max(value for value, _ in found)
        text = f"{low:.4g} {unit}" if len(found) == 1 else f"{low:.4g} to {high:.4g} {unit}"
        texts.append(text.rstrip() + (f" ({place})" if place else ""))
    return texts


def source_text(run, row, netlists):
    """Where a row's figures come from, in the datasheet's words."""
    if row["figure"].startswith("model."):
        return "model"
    text = netlist_text(run, row, netlists)
    return "extraction" if "extracted" in text else "schematic"


def datasheet_table(rows, values, run):
    """Electrical characteristics: the tt figure and the span over corners and samples."""
    print(".. list-table::")
    print("   :header-rows: 1")
    print("")
    print("   * - Parameter")
    for heading in ("Limit", "Min", "At tt", "Max", "Source"):
        print(f"     - {heading}")
    for row in rows:
        name = row["name"]
        if name not in values:
            raise SystemExit(f"row {name} was not measured in {run}")
        figures = values[name]
        unit = figures[0][2]
        numbers = [value for _where, value, _unit, _netlist in figures]
        typical = [value for where, value, _unit, _netlist in figures
                   if where.replace(",", " ").split()[0] == "tt"]
        typical_cell = (f"{min(typical):.4g}" if len(set(typical)) == 1 else
                        f"{min(typical):.4g} to {max(typical):.4g}") if typical else "not run"
        netlists = {netlist for _where, _value, _unit, netlist in figures}
        print(f"   * - {row['about']}")
        print(f"     - {limit_text(row)}")
        print(f"     - {min(numbers):.4g} {unit}")
        print(f"     - {typical_cell} {unit}")
        print(f"     - {max(numbers):.4g} {unit}")
        print(f"     - {source_text(run, row, netlists)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("limits", type=Path, help="a file of [[spec]] rows: the limits file or the project configuration")
    parser.add_argument("run", type=Path, help="build/signoff/NAME of one signoff run")
    parser.add_argument("--datasheet", nargs="*", metavar="ROW",
                        help="print the datasheet's reStructuredText table of these rows instead")
    args = parser.parse_args()

    print(f"results_table: rows of {args.limits}, figures of {args.run}", file=sys.stderr)
    rows = read_rows(args.limits)
    values = read_values(args.run / "spec" / "values.csv")
    verdicts = read_verdicts(args.run / "report.json")
    if args.datasheet is not None:
        chosen = [row for row in rows if not args.datasheet or row["name"] in args.datasheet]
        datasheet_table(chosen, values, args.run)
        return 0

    print("| Row | Limit | At tt | Worst, where | Netlist | Status |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        if name not in values:
            print(f"| {row['about']} | {limit_text(row)} | not measured | | | pending |")
            continue
        figures = values[name]
        typical = typical_text(figures)
        where, value, unit, _netlist = worst(row, figures)
        netlists = {netlist for _where, _value, _unit, netlist in figures}
        print(f"| {row['about']} | {limit_text(row)} | {', '.join(typical) or 'not run at tt'} "
              f"| {f'{value:.4g} {unit}'.rstrip()}, {where} | {netlist_text(args.run, row, netlists)} | {status(row, verdicts, figures)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
