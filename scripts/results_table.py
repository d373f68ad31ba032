#!/usr/bin/env python3
"""Results table for the README."""

import argparse
import csv
import sys
from pathlib import Path


def read_rows(table_path):
    """Row title -> (limit, worst, unit, where, status), from signoff's table.md."""
    rows = {}
    for line in table_path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{table_path}: cannot read line: {line}")
        title, limit, worst, unit, where, _least, _greatest, status = cells
        rows.setdefault(title, []).append((limit, worst, unit, where, status))
    return rows


def read_typical(values_path):
    """Row name -> list of (where, value, unit) at tt, from signoff's values.csv."""
    typical = {}
    with values_path.open() as handle:
        for record in csv.DictReader(handle):
            if record["where"].split()[0] == "tt":
                typical.setdefault(record["row"], []).append(
                    (record["where"], record["value"], record["unit"], record["netlist"]))
    return typical


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run")
    parser.add_argument("rows", nargs="+", help="row=title pairs, in table order")
    args = parser.parse_args()

    # read both files that signoff leaves
    table = read_rows(args.spec / "table.md")
    typical = read_typical(args.spec / "values.csv")

    # print one line per row
    print("| Row | Limit | At tt | Worst corner | Status |")
    print("|---|---|---|---|---|")
    for pair in args.rows:
        name, _, title = pair.partition("=")
        if title not in table or name not in typical:
            raise SystemExit(f"row {name} ({title}) is missing from {args.spec}")
        for limit, worst, unit, where, status in table[title]:
            at_tt = ", ".join(f"{float(value):.4g} {unit}" + (f" ({' '.join(place.split()[1:])})" if len(place.split()) > 1 else "")
                              for place, value, unit, _netlist in typical[name])
            print(f"| {title} | {limit} {unit} | {at_tt} | {float(worst):.4g} {unit} at {where} | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
