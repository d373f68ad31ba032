#!/usr/bin/env python3
"""Corner crossings summary."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def spec_figures(config):
    """Map each row's words in table.md to its figure, following the includes."""
    figures = {}
    pending = [config]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        if "include" in data:
            includes = data["include"] if isinstance(data["include"], list) else [data["include"]]
            pending += [Path(one) for one in includes]
        for row in data.get("spec", []):
            figures.setdefault(row.get("about") or row["name"], set()).add(row["figure"])
    return {words: ", ".join(sorted(names)) for words, names in figures.items()}


def read_table(path):
    lines = path.read_text().splitlines()
    cells = [[cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]] for line in lines]
    if not cells or cells[0] != COLUMNS:
        raise ValueError(f"{path} does not start with the table header")
    rows = [dict(zip(COLUMNS, row)) for row in cells[2:]]
    if not rows or any(len(row) != len(COLUMNS) for row in rows):
        raise ValueError(f"{path} holds no rows or a row of the wrong width")
    return rows


def cpu_seconds(log):
    """CPU time of the run, from the line that /usr/bin/time appends to its log."""
    if not log.exists():
        return ""
    found = re.findall(r"cpu ([\d.]+) s user, ([\d.]+) s system", log.read_text())
    return f"{float(found[-1][0]) + float(found[-1][1]):.1f}" if found else ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder that holds one folder per run")
    parser.add_argument("runs", nargs="+", help="run folders, each BENCH_CORNER")
    parser.add_argument("--config", type=Path, default=Path("crossings/crossings.toml"))
    args = parser.parse_args()

    # row words to figures
    figures = spec_figures(args.config)

    # read every run's table
    lines, runs, broken = [], [], []
    for run in args.runs:
        table = args.folder / run / "spec" / "table.md"
        print(f"reading {table}", flush=True)
        code_file = args.folder / f"{run}.rc"
        code = code_file.read_text().strip() if code_file.exists() else "none"
        runs.append([run, code, cpu_seconds(args.folder / f"{run}.log")])
        try:
            rows = read_table(table)
        except (OSError, ValueError) as error:
            print(f"  cannot read it: {error}", flush=True)
            broken.append(run)
            continue
        for row in rows:
            verdict = "pass" if row["Status"].startswith(("met", "measured")) else "fail"
            lines.append([run, row["Where"] or "-", figures.get(row["Row"], row["Row"]), row["Limit"],
                          row["Worst"] or "-", row["Unit"], verdict + " (stretch)" * row["Status"].endswith("(stretch)")])

    # one table of rows, one of runs
    print()
    print_table(["Run", "Corner", "Figure", "Limit", "Worst", "Unit", "Result"], lines)
    print()
    print_table(["Run", "Exit", "CPU s"], runs)

    failed = [line for line in lines if line[-1] == "fail"]
    print(f"\n{len(lines) - len(failed)} of {len(lines)} rows passed, {len(broken)} of {len(args.runs)} runs left no table")
    return 1 if broken else 0


def print_table(header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    for row in [header, ["-" * width for width in widths], *rows]:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())


if __name__ == "__main__":
    sys.exit(main())
