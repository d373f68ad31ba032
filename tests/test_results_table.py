"""Tests of the README's results table script."""

import json
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "results_table.py"

LIMITS = '''
[[spec]]
name = "level"
about = "Output level"
figure = "bench.level"
min = 4.85
max = 5.15
unit = "V"

[[spec]]
name = "noise"
about = "Output noise"
figure = "bench.noise"
max = 20
unit = "mV"
stretch = true

[[spec]]
name = "later"
about = "A row not built yet"
figure = "other.later"
max = 0
'''

VALUES = '''row,where,value,unit,netlist
level,tt,4.99,V,schematic
level,ss_cold,4.80,V,schematic
level,ff_hot,5.10,V,schematic
noise,tt,12.5,mV,schematic
noise,ff_hot,27.0,mV,schematic
'''


def run(tmp_path, report, values=VALUES):
    (tmp_path / "limits.toml").write_text(LIMITS)
    run_dir = tmp_path / "run"
    (run_dir / "spec").mkdir(parents=True, exist_ok=True)
    (run_dir / "spec" / "values.csv").write_text(values)
    (run_dir / "report.json").write_text(json.dumps(report))
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "limits.toml"), str(run_dir)],
                          capture_output=True, text=True)


def report(level_status):
    return {"checks": {"spec": {"items": [{"name": "level", "status": level_status, "text": ""},
                                          {"name": "later", "status": "fail", "text": ""}]}}}


def test_typical_worst_and_status(tmp_path):
    done = run(tmp_path, report("fail"))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    # the worst figure is the one outside the limits, not the last or the largest
    assert lines[2] == "| Output level | ≥ 4.85 and ≤ 5.15 V | 4.99 V | 4.8 V, ss_cold | schematic | missed, on the pending list |"
    assert lines[3] == "| Output noise | ≤ 20 mV | 12.5 mV | 27 mV, ff_hot | schematic | missed (stretch) |"
    assert lines[4] == "| A row not built yet | ≤ 0 | not measured | | | pending |"


def test_passed_verdict_with_figure_outside_is_not_met(tmp_path):
    done = run(tmp_path, report("pass"))
    assert "| missed, on the pending list |" in done.stdout.splitlines()[2]
    done = run(tmp_path, report("pass"), values=VALUES.replace("4.80", "4.90"))
    assert done.stdout.splitlines()[2].endswith("| 4.9 V, ss_cold | schematic | met |")


def test_worst_in_either_order(tmp_path):
    # worst figure first, then last
    for values in (VALUES, VALUES.replace("level,ss_cold,4.80,V,schematic\nlevel,ff_hot,5.10,V,schematic",
                                          "level,ff_hot,5.10,V,schematic\nlevel,ss_cold,4.80,V,schematic")):
        done = run(tmp_path, report("fail"), values=values)
        assert "| 4.8 V, ss_cold |" in done.stdout.splitlines()[2]

    # inside the limits, the figure nearest to either limit
    done = run(tmp_path, report("pass"), values=VALUES.replace("4.80", "5.12").replace("5.10", "4.90"))
    assert "| 5.12 V, ss_cold |" in done.stdout.splitlines()[2]
    done = run(tmp_path, report("pass"), values=VALUES.replace("4.80", "5.02").replace("5.10", "4.87"))
    assert "| 4.87 V, ff_hot |" in done.stdout.splitlines()[2]


def test_missing_verdict_or_garbled_values_fail(tmp_path):
    done = run(tmp_path, {"checks": {"spec": {"items": []}}})
    assert done.returncode != 0 and "no verdict" in done.stderr
    done = run(tmp_path, report("pass"), values="row,where,value\nlevel,tt,high\n")
    assert done.returncode != 0


def test_extracted_cells_named(tmp_path):
    deck = tmp_path / "run" / "spec" / "bench" / "tt"
    deck.mkdir(parents=True)
    (deck / "cells.spice").write_text("* cp_stage, extracted by Magic\n.subckt cp_stage IN OUT\n.ends\n")
    done = run(tmp_path, report("pass"), values=VALUES.replace("4.80", "4.90"))
    assert done.stdout.splitlines()[2].endswith("| 4.9 V, ss_cold | schematic; cp_stage extracted | met |")


def test_datasheet_span_and_missing_row(tmp_path):
    print("results_table test: datasheet table")
    (tmp_path / "limits.toml").write_text(LIMITS)
    run_dir = tmp_path / "run"
    (run_dir / "spec").mkdir(parents=True, exist_ok=True)
    # smallest and largest figures in both orders
    for values in (VALUES, VALUES.replace("level,ss_cold,4.80,V,schematic\nlevel,ff_hot,5.10,V,schematic",
                                          "level,ff_hot,5.10,V,schematic\nlevel,ss_cold,4.80,V,schematic")):
        (run_dir / "spec" / "values.csv").write_text(values)
        (run_dir / "report.json").write_text(json.dumps(report("pass")))
        done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "limits.toml"), str(run_dir),
                               "--datasheet", "level"], capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        cells = [line.strip() for line in done.stdout.splitlines() if line.strip().startswith(("*", "-"))]
        assert cells[6:12] == ["* - Output level", "- ≥ 4.85 and ≤ 5.15 V", "- 4.8 V", "- 4.99 V",
                               "- 5.1 V", "- schematic"]

    # a row that the run did not measure fails
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "limits.toml"), str(run_dir),
                           "--datasheet", "later"], capture_output=True, text=True)
    assert done.returncode != 0 and "not measured" in done.stderr
