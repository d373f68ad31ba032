"""Tests of the MIM coupling summary."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ["stripped_pump_ss_cold", "stripped_steady_ff_hot"]


def write_runs(folder, pump, steady, code="0"):
    (folder / "stripped_pump_ss_cold.log").write_text(f"pump ss_cold: vout_25u={pump}, other=1\n")
    (folder / "stripped_steady_ff_hot.log").write_text(f"steady ff_hot: {steady}\n")
    for run in RUNS:
        (folder / f"{run}.rc").write_text(code + "\n")


def summary(folder):
    return subprocess.run([sys.executable, str(ROOT / "mim" / "summary.py"), str(folder), *RUNS],
                          capture_output=True, text=True)


def test_figures_inside_their_limits_pass(tmp_path):
    write_runs(tmp_path, 5.45, "vout_mean=5.002, ripple_pp=26.5")
    done = summary(tmp_path)
    assert done.returncode == 0, done.stdout
    assert "3 of 3 figures met" in done.stdout


def test_each_limit_fails_alone(tmp_path):
    for pump, steady in [(5.10, "vout_mean=5.002, ripple_pp=26.5"), (5.45, "vout_mean=4.80, ripple_pp=26.5"),
                         (5.45, "vout_mean=5.20, ripple_pp=26.5"), (5.45, "vout_mean=5.002, ripple_pp=41.0")]:
        write_runs(tmp_path, pump, steady)
        done = summary(tmp_path)
        assert done.returncode == 1 and "missed" in done.stdout, (pump, steady)


def test_missing_figure_or_failed_run_fails(tmp_path):
    write_runs(tmp_path, 5.45, "vout_mean=5.002")
    assert summary(tmp_path).returncode == 1
    write_runs(tmp_path, 5.45, "vout_mean=5.002, ripple_pp=26.5", code="1")
    assert summary(tmp_path).returncode == 1
    (tmp_path / "stripped_pump_ss_cold.rc").unlink()
    assert summary(tmp_path).returncode == 1


def test_runs_of_the_low_range_are_held_to_its_limits(tmp_path):
    runs = ["stripped_pump_3v3_ss_cold", "stripped_steady_3v3_ff_hot"]
    (tmp_path / "stripped_pump_3v3_ss_cold.log").write_text("pump_3v3 ss_cold: vout_25u=4.2\n")
    (tmp_path / "stripped_steady_3v3_ff_hot.log").write_text("steady_3v3 ff_hot: vout_mean=3.336, ripple_pp=25.9\n")
    for run in runs:
        (tmp_path / f"{run}.rc").write_text("0\n")
    done = subprocess.run([sys.executable, str(ROOT / "mim" / "summary.py"), str(tmp_path), *runs],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "3 of 3 figures met" in done.stdout, done.stdout

    # a 5.0 V output in the low range misses its row
    (tmp_path / "stripped_steady_3v3_ff_hot.log").write_text("steady_3v3 ff_hot: vout_mean=5.0, ripple_pp=25.9\n")
    done = subprocess.run([sys.executable, str(ROOT / "mim" / "summary.py"), str(tmp_path), *runs],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "missed" in done.stdout


def test_garbled_run_name_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "mim" / "summary.py"), str(tmp_path), "stripped_pump"],
                          capture_output=True, text=True)
    assert done.returncode == 1


def test_exit_from_a_row_outside_the_stand_in_is_noted_not_failed(tmp_path):
    write_runs(tmp_path, 5.45, "vout_mean=5.002, ripple_pp=26.5")
    (tmp_path / "stripped_pump_ss_cold.log").write_text(
        "pump ss_cold: vout_25u=5.45, reverse_pct=10.1\n"
        "row pump_strength, met on the schematic: 5.45 V (at least 5.15) at ss_cold\n"
        "row pump_reverse, missed on the schematic: 10.1 % (at most 10) at ss_cold\n")
    (tmp_path / "stripped_pump_ss_cold.rc").write_text("1\n")
    done = summary(tmp_path)
    assert done.returncode == 0 and "pump_reverse" in done.stdout, done.stdout

    # a miss of one of its own rows still fails, whatever the figure
    (tmp_path / "stripped_pump_ss_cold.log").write_text(
        "pump ss_cold: vout_25u=5.45\nrow pump_strength, missed on the schematic: 5.45 V at ss_cold\n")
    assert summary(tmp_path).returncode == 1
