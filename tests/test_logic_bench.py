"""Tests of the logic bench's output parsing and figures."""

import importlib.util
import json
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "logic_bench.py"
SPEC = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

BENCH_OUTPUT = """wake_seq_tb: seed 1, 200 wake-ups
wake-up 200 of 200: 13996 checks, 3 failed
coverage: 40 release, 40 bias, 40 pump, 40 waiting, 40 after READY
coverage: 46 runt first edges, 179 LOW changes
coverage: 119 RANGE changes with PD high, 76 of them at the setup time
coverage: 561 RANGE changes with PD low, 75 of them at the hold time
checks = 14141
failures = 3
benches/wake_seq_tb.sv:490: $finish called at 49125000 (1ps)
"""

RESET_OUTPUT = """wake_seq_reset_tb: every flip-flop starts unknown
dut_unknown after PD: RUN PUMP_ON BIAS_ON DISCH READY LOW 0x010x, 2 unknown
24 output bits checked
reset_unknowns = 2
"""


def test_bench_output_gives_its_counts():
    assert logic_bench.parse_bench(BENCH_OUTPUT) == {"checks": 14141, "failures": 3}


def test_reset_output_gives_its_counts():
    assert logic_bench.parse_reset(RESET_OUTPUT) == {"unknowns": 2, "bits": 24}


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
        logic_bench.parse_reset(RESET_OUTPUT.replace("reset_unknowns = 2\n", ""))


def test_reset_without_bits_checked_fails():
    with pytest.raises(logic_bench.BenchError, match="no output bits"):
        logic_bench.parse_reset(RESET_OUTPUT.replace("24 output bits checked\n", ""))


def test_missing_simulator_exits_non_zero(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "iverilog or vvp is missing" in result.stderr
    assert "failures =" not in result.stdout


def test_figures_sum_the_rtl_and_the_gates():
    bench_rtl = {"checks": 14468, "failures": 0}
    bench_gates = {"checks": 14481, "failures": 7}
    reset_rtl = {"unknowns": 0, "bits": 24}
    reset_gates = {"unknowns": 2, "bits": 24}
    assert logic_bench.summarise(bench_rtl, bench_gates, reset_rtl, reset_gates) == {
        "checks": 28949, "failures": 7, "reset_unknowns": 2}


# Stand-ins for Icarus
# iverilog writes the name of the bench and the kind of netlist into its
# output file, and vvp prints the answer that the test keeps for that pair.
FAKE_IVERILOG = """\
    import os, sys
    args = sys.argv[1:]
    kind = "gates" if "-DFUNCTIONAL" in args else "rtl"
    if os.environ.get("FAKE_FAIL") == kind:
        sys.exit("fake iverilog: cannot compile")
    bench = "reset" if any(arg.endswith("wake_seq_reset_tb.sv") for arg in args) else "bench"
    with open(args[args.index("-o") + 1], "w") as handle:
        handle.write(f"{bench}_{kind}")
"""

FAKE_VVP = """\
    import json, os, sys
    with open(sys.argv[2]) as handle:
        key = handle.read()
    print(json.loads(os.environ["FAKE_OUTPUT"])[key])
"""


def run_with_fake_icarus(tmp_path, outputs, fail=""):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name, body in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        path = tools / name
        path.write_text(f"#!{sys.executable}\n" + textwrap.dedent(body))
        path.chmod(0o755)
    models = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models.mkdir(parents=True)
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        (models / name).write_text("")
    netlist = tmp_path / "wake_seq_gl.v"
    netlist.write_text("")
    env = dict(os.environ, PATH=str(tools), PDK_ROOT=str(tmp_path / "pdk"),
               FAKE_OUTPUT=json.dumps(outputs), FAKE_FAIL=fail)
    return subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist),
                           "--out", str(tmp_path / "run")],
                          env=env, capture_output=True, text=True)


GOOD_OUTPUTS = {
    "bench_rtl": BENCH_OUTPUT.replace("failures = 3", "failures = 0"),
    "bench_gates": BENCH_OUTPUT.replace("checks = 14141", "checks = 14150"),
    "reset_rtl": RESET_OUTPUT.replace("reset_unknowns = 2", "reset_unknowns = 0"),
    "reset_gates": RESET_OUTPUT,
}


def test_bench_prints_the_sums_of_both_runs(tmp_path):
    result = run_with_fake_icarus(tmp_path, GOOD_OUTPUTS)
    assert result.returncode == 0, result.stderr
    assert "checks = 28291\n" in result.stdout
    assert "failures = 3\n" in result.stdout
    assert "reset_unknowns = 2\n" in result.stdout


@pytest.mark.parametrize("kind", ["rtl", "gates"])
def test_either_run_failing_to_compile_fails_the_bench(tmp_path, kind):
    result = run_with_fake_icarus(tmp_path, GOOD_OUTPUTS, fail=kind)
    assert result.returncode != 0
    assert "iverilog exited 1" in result.stderr
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("key", ["bench_gates", "reset_gates"])
def test_garbled_gate_level_output_fails_the_bench(tmp_path, key):
    outputs = dict(GOOD_OUTPUTS)
    outputs[key] = outputs[key].replace(" = ", " := ")
    result = run_with_fake_icarus(tmp_path, outputs)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_cell_models_fail_the_bench(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "primitives.v is missing" in result.stderr
    assert "failures =" not in result.stdout
