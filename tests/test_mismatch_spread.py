"""Tests of the mismatch spread summary."""

import statistics
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "mismatch" / "spread.py"
OFFSETS = [-3.36, -1.05, 2.08, -0.38, -3.395, 2.125, 2.475, -1.61]


def make_run(folder, offsets, broken=()):
    runs = folder / "spec" / "comparator"
    for index, offset in enumerate([-0.125] + offsets):
        name = "tt" if index == 0 else f"tt_sample_{index}"
        (runs / name).mkdir(parents=True)
        lines = ["fb_up = 1.201 from= 0", "hyst_mv = 2.0000000000e+00"]
        if name not in broken:
            lines.append(f"offset_mv = {offset:.10e}")
        (runs / name / "run.log").write_text("\n".join(lines) + "\n")


def run_script(folder, samples):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "comparator", "offset_mv", "hyst_mv",
                           "--samples", str(samples)], capture_output=True, text=True)


def test_spread_matches_sample_sigma(tmp_path):
    make_run(tmp_path, OFFSETS)
    result = run_script(tmp_path, 8)
    assert result.returncode == 0
    row = next(line.split() for line in result.stdout.splitlines() if line.startswith("offset_mv"))
    mean, sigma = statistics.mean(OFFSETS), statistics.stdev(OFFSETS)
    assert float(row[1]) == -0.125
    assert abs(float(row[5]) - (mean - 3 * sigma)) < 1e-4
    assert abs(float(row[5]) + 7.59735) < 1e-4


def test_missing_figure_or_run_fails(tmp_path):
    make_run(tmp_path, OFFSETS, broken=["tt_sample_4"])
    result = run_script(tmp_path, 8)
    assert result.returncode == 1
    assert "tt_sample_4" in result.stdout.splitlines()[-1]
    assert run_script(tmp_path, 9).returncode == 1
