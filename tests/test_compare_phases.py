"""Tests of the charge tolerance pairing."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_phase_edges import VDD, Pattern

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["clk", "run", "pump", "boost", "p0", "p1"]


def write(path, pattern):
    signals = pattern.signals()
    np.savetxt(path, np.column_stack([pattern.time] + [signals[name] for name in NAMES]),
               header="time " + " ".join(f"v(xdut.{name})" for name in NAMES), comments=" ")


def compare(tmp_path, default, tight, stop=399e-9):
    write(tmp_path / "default.txt", default)
    write(tmp_path / "tight.txt", tight)
    return subprocess.run([sys.executable, str(ROOT / "tolerance" / "compare_phases.py"),
                           str(tmp_path / "default.txt"), str(tmp_path / "tight.txt"),
                           "--vdd", str(VDD), "--stop", str(stop)], capture_output=True, text=True)


def test_same_edges_agree(tmp_path):
    done = compare(tmp_path, Pattern(), Pattern())
    assert done.returncode == 0, done.stdout
    assert "agree" in done.stdout


def test_edge_moved_by_100_ps_fails(tmp_path):
    done = compare(tmp_path, Pattern(delay=0.4e-9), Pattern(delay=0.5e-9))
    assert done.returncode == 1 and "mismatch" in done.stdout


def test_edge_in_one_run_only_fails(tmp_path):
    tight = Pattern()
    tight.extra["drop_p0"] = [250e-9]
    done = compare(tmp_path, Pattern(), tight)
    assert done.returncode == 1


def test_run_that_ends_early_fails(tmp_path):
    done = compare(tmp_path, Pattern(), Pattern(), stop=2e-6)
    assert done.returncode == 1 and "did not finish" in done.stdout
