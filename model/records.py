"""Model records over load, supply and supply frequency"""

import argparse
import json
import sys
import textwrap
from dataclasses import replace
from pathlib import Path

from .blocks import Comparator, Divider, HalfPump, ModelError
from .loop import Macro, steady, supply_coupling

LOADS_UA = (0, 5, 10, 15, 20, 25, 30, 35, 40)
SUPPLIES_V = (1.62, 1.71, 1.80, 1.89, 1.98)
FREQUENCIES_HZ = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7)
# limits of the mean output in each range, by where its steady runs start
OUTPUT_LIMITS = {5.0: (4.85, 5.15), 3.3: (3.201, 3.399)}


def load_macro(path):
    """Model of the macro from the parameters that the model bench wrote."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        return Macro(pump=HalfPump(**data["pump"]), comparator=Comparator(**data["comparator"]),
                     divider=Divider(**data["divider"]), vdd=data["vdd"], start=data.get("start", 5.0))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a parameter file of the model bench ({error})") from None


def with_supply(macro, vdd):
    """The same blocks at another supply."""
    return replace(macro, vdd=vdd)


def status(vout, macro):
    low, high = OUTPUT_LIMITS[macro.start]
    return "met" if low <= vout <= high else "missed"


def sweep(macro):
    """Rows of the three records for one corner."""
    rows = {"load": [], "supply": [], "frequency": []}
    for load_ua in LOADS_UA:
        print(f"records: load {load_ua} uA", flush=True)
        result = steady(macro, load_current=load_ua * 1e-6)
        rows["load"].append((load_ua, result["vout_mean"], result["ripple_pp"] * 1e3,
                             status(result["vout_mean"], macro)))
    for vdd in SUPPLIES_V:
        print(f"records: VDD {vdd} V", flush=True)
        result = steady(with_supply(macro, vdd))
        rows["supply"].append((vdd, result["vout_mean"], result["ripple_pp"] * 1e3,
                               status(result["vout_mean"], macro)))
    for frequency in FREQUENCIES_HZ:
        print(f"records: supply sine at {frequency:g} Hz", flush=True)
        step = 0.1e-9 if frequency >= 1e5 else 0.25e-9
        rows["frequency"].append((frequency, supply_coupling(macro, frequency, step=step) * 1e3))
    return rows


def table(title, header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def row(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    text = [title, "~" * len(title), "", rule, row(header), rule]
    text += [row(line) for line in lines]
    return "\n".join(text + [rule, ""])


def write(records, out, run):
    """Record tables in reStructuredText, with the run that made them."""
    intro = (f"Written by ``make records`` (``model/records.py``) from the model bench's "
             f"parameters of {run}. Every figure here is a model figure. The block runs were "
             "made at each corner's own supply, so the supply record carries the model's "
             "equations for VDD beyond them. A point outside 4.85 to 5.15 V in the 5.0 V range, "
             "or outside 3.201 to 3.399 V in the 3.3 V range, is marked missed.")
    text = ["Model records", "=============", "", textwrap.fill(intro, 76), ""]
    for corner, rows in records.items():
        text += [corner, "-" * len(corner), ""]
        text.append(table("Output against load current", ["load (uA)", "mean (V)", "ripple (mV)",
                                                          "status"],
                          [(f"{a}", f"{b:.4f}", f"{c:.1f}", d) for a, b, c, d in rows["load"]]))
        text.append(table("Output against supply", ["VDD (V)", "mean (V)", "ripple (mV)",
                                                    "status"],
                          [(f"{a:.2f}", f"{b:.4f}", f"{c:.1f}", d) for a, b, c, d in rows["supply"]]))
        text.append(table("Output component against supply frequency",
                          ["frequency (Hz)", "output component (mV pp)"],
                          [(f"{a:.0e}", f"{b:.3f}") for a, b in rows["frequency"]]))
    Path(out).write_text("\n".join(text))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="+", help="CORNER=parameters.json of a model bench run")
    parser.add_argument("--out", required=True, help="reStructuredText file of the records")
    parser.add_argument("--data", help="JSON file of the same records, for the datasheet's plots")
    parser.add_argument("--run", required=True, help="the run that made the parameters")
    args = parser.parse_args(arguments)

    records = {}
    try:
        for item in args.parameters:
            corner, _, path = item.partition("=")
            if not path:
                raise ModelError(f"{item}: give CORNER=PATH")
            print(f"records: corner {corner}", flush=True)
            records[corner] = sweep(load_macro(path))
    except (ModelError, ValueError) as error:
        sys.exit(f"records: {error}")
    write(records, args.out, args.run)
    if args.data:
        Path(args.data).write_text(json.dumps(records, indent=1) + "\n")
    print(f"records: wrote {args.out}")


if __name__ == "__main__":
    main()
