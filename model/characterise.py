"""Block simulations that give the model its parameters"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from noa_lift.measure import MeasureError, read_wrdata

from .blocks import Comparator, Divider, HalfPump, ModelError
from .loop import CLOCK_PERIOD, Macro

DECKS = Path(__file__).parent / "decks"
BENCHES = Path(__file__).parent.parent / "benches"


@dataclass(frozen=True)
class Range:
    """One output range: its decks' parameters and the suffix of its figures."""

    suffix: str
    low_range: int        # level of LOW, 0 for 5.0 V and 1 for 3.3 V
    stages: int
    target: float         # V, end of the divider's ramp and start of the steady runs
    pump_low: float       # V, the two open-loop outputs of the pump runs
    pump_high: float
    steady_deck: Path


RANGES = (
    Range("", 0, 3, 5.0, 4.8, 5.2, BENCHES / "steady.sp"),
    Range("_3v3", 1, 2, 3.3, 3.1, 3.5, BENCHES / "steady_3v3.sp"),
)
STEP_SMALL = 2e-3
STEP_LARGE = 10e-3

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURES = {
    "pump": ("iout_low", "iout_high", "idd_low", "idd_high", "swing", "vdd_level"),
    "comparator": ("vdd_level", "trip_up_v", "trip_down_v", "supply_shift", "supply_step",
                   "delay_up_2", "delay_down_2", "delay_up_10", "delay_down_10"),
    "divider": ("ratio", "ratio_fast", "resistance", "capacitance"),
    "steady": ("vout_start", "vout_mean", "ripple_pp", "idd", "efficiency"),
}


def parse_figures(log, names, label):
    """Named figures printed by ngspice, each once as 'name = number'."""
    found = {}
    for name, text in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M):
        if name in names:
            found[name] = text
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{label}: no figure {', '.join(missing)} in the log")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ModelError(f"{label}: figure {name} is not a number: {found[name]!r}") from None
        if values[name] != values[name] or abs(values[name]) == float("inf"):
            raise ModelError(f"{label}: figure {name} is not finite")
    return values


def run_deck(name, body, run_dir, header, netlist, parameters="", kind=None):
    """Simulate one block deck with the run's header and netlist; kind names its figures."""
    deck = run_dir / f"{name}.sp"
    deck.write_text(f"* model block run: {name}\n.include {header}\n{parameters}"
                    f".include {netlist}\n.include {body}\n.end\n")
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    print(f"model: simulating {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode or errors:
        raise ModelError(f"{name}: ngspice failed (exit {result.returncode}"
                         f"{', ' + errors[0] if errors else ''}), see {name}.log")
    return parse_figures(log, FIGURES[kind or name], name)


def fit(results, span=RANGES[0]):
    """Model of the macro in one range from the block results."""
    blocks = {block: block + span.suffix for block in ("pump", "comparator", "divider")}
    blocks["comparator"] = "comparator"
    for block, key in blocks.items():
        if key not in results:
            raise ModelError(f"no result of the {key} run")
        missing = [name for name in FIGURES[block] if name not in results[key]]
        if missing:
            raise ModelError(f"{key}: no figure {', '.join(missing)}")

    pump_run = results[blocks["pump"]]
    pump = HalfPump.from_open_loop(
        vdd=pump_run["vdd_level"], swing=pump_run["swing"],
        vout_low=span.pump_low, iout_low=pump_run["iout_low"],
        vout_high=span.pump_high, iout_high=pump_run["iout_high"],
        idd_low=pump_run["idd_low"], idd_high=pump_run["idd_high"],
        edge_interval=CLOCK_PERIOD / 2, stages=span.stages)

    comparator_run = results["comparator"]
    delay_small = (comparator_run["delay_up_2"] + comparator_run["delay_down_2"]) / 2
    delay_large = (comparator_run["delay_up_10"] + comparator_run["delay_down_10"]) / 2
    comparator = Comparator.from_runs(
        vdd=comparator_run["vdd_level"], trip_up=comparator_run["trip_up_v"],
        trip_down=comparator_run["trip_down_v"], supply_shift=comparator_run["supply_shift"],
        supply_step=comparator_run["supply_step"], small=STEP_SMALL, delay_small=delay_small,
        large=STEP_LARGE, delay_large=delay_large)

    divider_run = results[blocks["divider"]]
    if "vout" not in divider_run or "fb" not in divider_run:
        raise ModelError(f"{blocks['divider']}: no VOUT and FB waveforms")
    time, vout = divider_run["vout"]
    fb_time, fb = divider_run["fb"]
    if len(fb_time) != len(time) or np.any(fb_time != time):
        raise ModelError(f"{blocks['divider']}: the VOUT and FB waveforms have different time points")
    divider = Divider.from_runs(**{name: divider_run[name] for name in FIGURES["divider"]},
                                time=time, vout=vout, fb=fb)
    return Macro(pump=pump, comparator=comparator, divider=divider,
                 vdd=pump_run["vdd_level"], start=span.target)


def characterise(run_dir, header, netlist, with_steady=True, spans=RANGES):
    """Block results at the run's corner in each range, and the transistors' steady output."""
    run_dir = Path(run_dir)
    results = {"comparator": run_deck("comparator", DECKS / "comparator.sp", run_dir, header, netlist)}
    for span in spans:
        setting = f".param low_range={span.low_range} target={span.target}\n"
        divider = "divider" + span.suffix
        results[divider] = run_deck(divider, DECKS / "divider.sp", run_dir, header, netlist,
                                    setting, kind="divider")
        try:
            for name in ("vout", "fb"):
                results[divider][name] = read_wrdata(run_dir / f"divider_{name}.txt")
        except MeasureError as error:
            raise ModelError(f"{divider}: {error}") from None
        results["pump" + span.suffix] = run_deck(
            "pump" + span.suffix, DECKS / "pump.sp", run_dir, header, netlist,
            setting + f".param vout_low={span.pump_low} vout_high={span.pump_high}\n", kind="pump")
        if with_steady:
            results["steady" + span.suffix] = run_deck("steady" + span.suffix, span.steady_deck,
                                                       run_dir, header, netlist, kind="steady")
    return results


def from_environment():
    """Run folder, header and netlist that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; run the model bench through signoff")
