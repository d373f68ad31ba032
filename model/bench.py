"""Model against the transistors at one corner"""

import json
import sys
from dataclasses import asdict

from .blocks import ModelError
from .characterise import RANGES, characterise, fit, from_environment
from .loop import steady, supply_coupling, wake


def figures(macro):
    """The model's own figures, in the units of the rows."""
    regulated = steady(macro)
    woken = wake(macro)
    low, high = macro.comparator.trip_points(1.2, macro.vdd)
    return {
        "vout_model": regulated["vout_mean"],
        "ripple_model_mv": regulated["ripple_pp"] * 1e3,
        "pump_idd_model_ua": regulated["pump_idd"] * 1e6,
        "t_settle_model_us": woken["t_settle"] * 1e6,
        "t_ready_model_us": woken["t_ready"] * 1e6,
        "vout_peak_model": woken["vout_peak"],
        "vout_1mhz_model_mv": supply_coupling(macro) * 1e3,
        "open_circuit_v": macro.pump.open_circuit(macro.vdd),
        "pump_resistance_kohm": macro.pump.resistance / 1e3,
        "offset_mv": macro.comparator.offset * 1e3,
        "hysteresis_mv": macro.comparator.hysteresis * 1e3,
        "delay_2mv_ns": macro.comparator.step_delay(2e-3) * 1e9,
        "trip_up_vout": high / macro.divider.ratio,
        "ratio": macro.divider.ratio,
        "divider_lag_ns": macro.divider.lag * 1e9,
    }


def main():
    try:
        run_dir, header, netlist = from_environment()
        results = characterise(run_dir, header, netlist)
        macros = {span.suffix: fit(results, span) for span in RANGES}
        for span in RANGES:
            name = f"parameters{span.suffix}.json"
            (run_dir / name).write_text(json.dumps(asdict(macros[span.suffix]), indent=2) + "\n")
        print("model: running the event loop", flush=True)
        models = {suffix: figures(macro) for suffix, macro in macros.items()}
    except (ModelError, ValueError) as error:
        sys.exit(f"model: {error}")

    for suffix, model in models.items():
        transistors = results["steady" + suffix]["vout_mean"]
        print(f"vout_transistors{suffix} = {transistors:.6g}")
        for name, value in model.items():
            print(f"{name}{suffix} = {value:.6g}")
        print(f"error{suffix} = {100 * abs(model['vout_model'] - transistors) / transistors:.6g}")


if __name__ == "__main__":
    main()
