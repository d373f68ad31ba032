"""Sequencer logic bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wake_seq.sv"
BENCH = ROOT / "benches" / "wake_seq_tb.sv"
RESET_BENCH = ROOT / "benches" / "wake_seq_reset_tb.sv"
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=")

# The kit's models at UNIT_DELAY=#1 give every flip-flop and latch 1 ns from
# clock, gate or reset to output. On the gates the bench therefore checks the
# asynchronous reset and LOW 2 ns after PD rises or falls, lets the gated
# clock settle for 2 ns, and keeps PD rises and RANGE changes 1.5 ns clear
# of the mid-cycle check.
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
GATE_TIMING = {"ASYNC_LIMIT": "2.0", "SETTLE": "2.0", "GUARD": "1.5"}


class BenchError(Exception):
    pass


def parse_figure(text, name):
    """Return the count printed as 'name = N', which must appear exactly once."""
    values = re.findall(rf"^\s*{name}\s*=\s*(.*?)\s*$", text, re.M)
    if not values:
        raise BenchError(f"no line '{name} = N' in the output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in the output")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def parse_bench(text):
    """Return the checks and failures of the self-checking bench."""
    checks = parse_figure(text, "checks")
    failures = parse_figure(text, "failures")
    if checks == 0:
        raise BenchError("the bench made no checks")
    if failures > checks:
        raise BenchError(f"{failures} failures in {checks} checks")
    return {"checks": checks, "failures": failures}


def parse_reset(text):
    """Return the unknown output bits and the bits checked by the reset test."""
    unknowns = parse_figure(text, "reset_unknowns")
    checked = re.findall(r"^(\d+) output bits checked\s*$", text, re.M)
    if len(checked) != 1 or int(checked[0]) == 0:
        raise BenchError("the reset test reports no output bits checked")
    bits = int(checked[0])
    if unknowns > bits:
        raise BenchError(f"{unknowns} unknown of {bits} output bits")
    return {"unknowns": unknowns, "bits": bits}


def run(command, cwd, log_path):
    """Run a tool, keep its output in a log and fail on a non-zero exit."""
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log_path.write_text(output)
    if result.returncode:
        for line in output.splitlines()[-15:]:
            print(f"logic:   {line}")
        raise BenchError(f"{Path(command[0]).name} exited {result.returncode}, see {log_path}")
    return output


def relay(output, name):
    """Print a bench's progress lines, leaving its figures to this script."""
    for line in output.splitlines():
        if line.strip() and not FIGURE_LINE.match(line) and "$finish called" not in line:
            print(f"logic: {name}: {line}", flush=True)


def simulate(name, label, sources, options, plusargs, run_dir):
    """Compile and run one Icarus bench, relay its progress and return its output."""
    print(f"logic: compiling {label}", flush=True)
    compiled = run_dir / f"{name}.vvp"
    run([shutil.which("iverilog"), "-g2012", *options, "-o", str(compiled), *sources], run_dir,
        run_dir / f"{name}.compile.log")
    output = run([shutil.which("vvp"), "-n", str(compiled), *plusargs], run_dir,
                 run_dir / f"{name}.log")
    relay(output, label)
    return output


def summarise(bench_rtl, bench_gates, reset_rtl, reset_gates):
    """Figures of the bench, each the sum of the RTL and the gate-level run."""
    return {
        "checks": bench_rtl["checks"] + bench_gates["checks"],
        "failures": bench_rtl["failures"] + bench_gates["failures"],
        "reset_unknowns": reset_rtl["unknowns"] + reset_gates["unknowns"],
    }


def synthesise(run_dir):
    """Map the RTL onto kit cells with the project's own script, in the run folder."""
    gate_dir = run_dir / "gate"
    shutil.rmtree(gate_dir, ignore_errors=True)
    shutil.copytree(ROOT / "rtl", gate_dir / "rtl")
    (gate_dir / "build" / "rtl").mkdir(parents=True)
    yosys = shutil.which("yosys")
    if not yosys:
        raise BenchError("yosys is missing")

    # abc needs a short temporary path
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run([yosys, "-q", "-l", "synth.log", "-c", "rtl/synth.tcl"],
                            cwd=gate_dir, env=env, capture_output=True, text=True)
    netlist = gate_dir / "build" / "rtl" / "wake_seq_gl.v"
    if result.returncode or not netlist.is_file():
        print(result.stdout + result.stderr)
        raise BenchError(f"yosys exited {result.returncode}, see {gate_dir / 'synth.log'}")
    return netlist


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1, help="seed of the random wake-ups")
    parser.add_argument("--wakeups", type=int, default=200, help="number of random wake-ups")
    parser.add_argument("--netlist", type=Path,
                        help="gate-level netlist to simulate, else synthesised afresh")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR") or None,
                        help="work folder, $SIGNOFF_DIR by default")
    args = parser.parse_args()

    try:
        if args.out is None:
            raise BenchError("no work folder: set SIGNOFF_DIR or give --out")
        run_dir = args.out.resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        if not shutil.which("iverilog") or not shutil.which("vvp"):
            raise BenchError("iverilog or vvp is missing")
        cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
            "sky130_fd_sc_hd" / "verilog"
        models = [cells / "primitives.v", cells / "sky130_fd_sc_hd.v"]
        for path in [RTL, BENCH, RESET_BENCH] + models:
            if not path.is_file():
                raise BenchError(f"{path} is missing")

        # gate-level netlist
        netlist = args.netlist.resolve() if args.netlist else None
        if netlist is None:
            print("logic: synthesising the RTL with rtl/synth.tcl", flush=True)
            netlist = synthesise(run_dir)
        elif not netlist.is_file():
            raise BenchError(f"{netlist} is missing")
        print(f"logic: gate-level netlist {netlist}", flush=True)
        gates = [str(path) for path in models] + [str(netlist)]
        gate_timing = [f"-Pwake_seq_tb.{name}={value}" for name, value in GATE_TIMING.items()]
        plusargs = [f"+seed={args.seed}", f"+wakeups={args.wakeups}"]

        # self-checking bench on the RTL and on the gates
        print(f"logic: {args.wakeups} wake-ups, seed {args.seed}", flush=True)
        bench_rtl = parse_bench(simulate(
            "wake_seq_tb", "bench rtl", [str(BENCH), str(RTL)], [], plusargs, run_dir))
        bench_gates = parse_bench(simulate(
            "wake_seq_tb_gl", "bench gates",
            gates + [str(BENCH)], GATE_DEFINES + gate_timing, plusargs, run_dir))

        # reset test on the RTL and on the gates
        reset_rtl = parse_reset(simulate(
            "wake_seq_reset_tb", "reset rtl", [str(RESET_BENCH), str(RTL)], [], [], run_dir))
        reset_gates = parse_reset(simulate(
            "wake_seq_reset_gl", "reset gates",
            gates + [str(RESET_BENCH)], GATE_DEFINES, [], run_dir))
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")

    # figures summed over the RTL and the gates
    figures = summarise(bench_rtl, bench_gates, reset_rtl, reset_gates)
    print(f"logic: bench, {bench_rtl['failures']} of {bench_rtl['checks']} checks failed on the "
          f"RTL, {bench_gates['failures']} of {bench_gates['checks']} on the gates")
    print(f"logic: reset test, {reset_rtl['unknowns']} of {reset_rtl['bits']} bits unknown on the "
          f"RTL, {reset_gates['unknowns']} of {reset_gates['bits']} on the gates")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
