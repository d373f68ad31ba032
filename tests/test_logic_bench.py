"""Tests of the logic bench's output parsing."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "logic_bench.py"
SPEC = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

BENCH_OUTPUT = """wake_seq_tb: seed 1, 200 wake-ups
wake-up 200 of 200: 13996 checks, 3 failed
coverage: 40 release, 40 bias, 40 pump, 40 waiting, 40 after READY
checks = 14141
failures = 3
benches/wake_seq_tb.sv:490: $finish called at 49125000 (1ps)
"""

RESET_OUTPUT = """wake_seq_reset_tb: every flip-flop and latch starts unknown
dut_unknown after PD: RUN PUMP_ON BIAS_ON DISCH READY 0x010, 1 unknown
20 output bits checked
reset_unknowns = 1
"""


def test_bench_output_gives_its_counts():
    assert logic_bench.parse_bench(BENCH_OUTPUT) == {"checks": 14141, "failures": 3}


def test_reset_output_gives_its_counts():
    assert logic_bench.parse_reset(RESET_OUTPUT) == {"unknowns": 1, "bits": 20}


def test_missing_failures_line_fails():
    text = BENCH_OUTPUT.replace("failures = 3\n", "")
    with pytest.raises(logic_bench.BenchError, match="no line 'failures = N'"):
        logic_bench.parse_bench(text)


@pytest.mark.parametrize("value", ["3x", "-1", "", "nan", "0.5"])
def test_garbled_failure_count_fails(value):
    text = BENCH_OUTPUT.replace("failures = 3", f"failures = {value}")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_bench(text)


def test_repeated_failures_line_fails():
    with pytest.raises(logic_bench.BenchError, match="2 lines"):
        logic_bench.parse_bench(BENCH_OUTPUT + "failures = 0\n")


def test_bench_without_checks_fails():
    with pytest.raises(logic_bench.BenchError, match="no checks"):
        logic_bench.parse_bench(BENCH_OUTPUT.replace("checks = 14141", "checks = 0"))


def test_missing_reset_line_fails():
    with pytest.raises(logic_bench.BenchError, match="reset_unknowns"):
        logic_bench.parse_reset(RESET_OUTPUT.replace("reset_unknowns = 1\n", ""))


def test_reset_without_bits_checked_fails():
    with pytest.raises(logic_bench.BenchError, match="no output bits"):
        logic_bench.parse_reset(RESET_OUTPUT.replace("20 output bits checked\n", ""))


def test_missing_simulator_exits_non_zero(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "iverilog or vvp is missing" in result.stderr
    assert "failures =" not in result.stdout
