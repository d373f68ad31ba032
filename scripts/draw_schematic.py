#!/usr/bin/env python3
"""Schematic writer for the leaf cells."""

import argparse
import os
import re
import sys
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem"
DEVICES = Path(os.environ.get("XSCHEM_DEVICES", "/usr/local/share/xschem/xschem_library/devices"))

# symbol and positional pin names of each device letter
MOS = {
    "nfet_01v8": "nfet_01v8", "pfet_01v8": "pfet_01v8", "pfet_01v8_hvt": "pfet_01v8_hvt",
    "nfet_01v8_lvt": "nfet_01v8_lvt", "pfet_01v8_lvt": "pfet_01v8_lvt",
    "nfet_g5v0d10v5": "nfet_g5v0d10v5", "pfet_g5v0d10v5": "pfet_g5v0d10v5",
}
POSITIONAL = {"M": ["D", "G", "S", "B"], "C": ["c0", "c1"], "R": ["M", "P", "B"], "D": ["d0", "d1"]}
PITCH_X, PITCH_Y, COLUMNS = 400, 300, 6


def read_symbol(path):
    """Pin name -> centre of its box, from an xschem symbol."""
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", path.read_text(), re.M):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        name = re.search(r"name=(\S+)", match[5])[1]
        pins[name] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def symbol_of(words):
    """The xschem symbol, its pin names in order, and the instance attributes."""
    letter = words[0][0].upper()
    model = [word for word in words[1:] if "=" not in word][-1].replace("sky130_fd_pr__", "")
    if letter == "M":
        return f"sky130_fd_pr/{MOS[model]}.sym", POSITIONAL["M"], {"model": model}
    if letter == "C":
        return f"sky130_fd_pr/{model}.sym", POSITIONAL["C"], {"model": model}
    if letter == "R":
        return f"sky130_fd_pr/{model}.sym", POSITIONAL["R"], {"model": model}
    if letter == "D":
        return "sky130_fd_pr/diode.sym", POSITIONAL["D"], {"model": model}
    if letter == "X":
        cell = model.replace("sky130_fd_sc_hd__", "")
        return f"sky130_stdcells/{cell}.sym", None, {}
    if letter == "W":
        return "capa.sym", ["p", "m"], {}
    raise ValueError(f"unknown device {words[0]}")


def symbol_path(symbol):
    for folder in (PDK, DEVICES):
        if (folder / symbol).exists():
            return folder / symbol
    raise FileNotFoundError(symbol)


# Cell description lines, each device with its reason after a semicolon:
#   .port NAME in|out|inout                  in subcircuit order
#   M... D G S B model W= L= [nf=]
#   C... top bottom cap_mim_m3_1 W= L=
#   R... end end body model L= [W=]
#   D... anode cathode model area= perim=
#   X... PIN=net ... sky130_fd_sc_hd__cell
#   W... a b value                           estimated wire load, an ideal capacitor
def parse(path):
    ports, devices = [], []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line, _, reason = raw.partition(";")
        line, reason = line.strip(), reason.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".port":
            if len(words) != 3 or words[2] not in ("in", "out", "inout"):
                raise SystemExit(f"{path}:{number}: .port NAME in|out|inout")
            ports.append((words[1], words[2]))
            continue
        if not reason:
            raise SystemExit(f"{path}:{number}: {words[0]} has no reason for its size")
        devices.append((number, words, reason))
    return ports, devices


def instance(words):
    """Symbol, {pin: net}, attributes."""
    symbol, order, attributes = symbol_of(words)
    named = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word][:-1]
    values = dict(word.split("=", 1) for word in named)
    if order is None:
        pins = {key: value for key, value in values.items() if key not in ("VGND", "VNB", "VPB", "VPWR")}
        attributes |= {key: values[key] for key in ("VGND", "VNB", "VPB", "VPWR")}
    else:
        if len(plain) != len(order):
            raise ValueError(f"{words[0]} needs {len(order)} nets: {' '.join(order)}")
        pins = dict(zip(order, plain))
        attributes |= values
    if words[0][0].upper() == "W":
        pins, attributes = dict(zip(["p", "m"], plain[:2])), {"value": [word for word in words if "=" not in word][-1]}
    return symbol, pins, attributes


def draw(source, target):
    name = source.stem
    ports, devices = parse(source)
    lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{name}: typed out by scripts/draw_schematic.py from {source.name}}} 0 -200 0 0 0.4 0.4 {{}}")
    label = 0

    # ports
    for index, (port, direction) in enumerate(ports):
        symbol = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        lines.append(f"C {{{symbol}}} {-200} {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")

    # devices, each with its nets as labels on its pins
    for index, (number, words, reason) in enumerate(devices):
        x, y = (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y
        try:
            symbol, pins, attributes = instance(words)
        except (ValueError, KeyError) as error:
            raise SystemExit(f"{source}:{number}: {error}")
        shape = read_symbol(symbol_path(symbol))
        if missing := set(pins) - set(shape):
            raise SystemExit(f"{source}:{number}: {symbol} has no pin {', '.join(sorted(missing))}")
        if unset := set(shape) - set(pins):
            raise SystemExit(f"{source}:{number}: pins {', '.join(sorted(unset))} of {words[0]} are not connected")
        prefix = "C" if words[0][0].upper() == "W" else ""
        text = " ".join([f"name={prefix}{words[0]}"] + [f"{key}={value}" for key, value in attributes.items()])
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{text}}}")
        for pin, net in pins.items():
            label += 1
            px, py = shape[pin]
            lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")
        comment = reason.replace("{", "(").replace("}", ")")
        lines.append(f"T {{{comment}}} {x - 60} {y + 60} 0 0 0.15 0.15 {{}}")
    target.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("cells", nargs="+", type=Path)
    arguments = parser.parse_args()
    for source in arguments.cells:
        target = source.with_suffix(".sch")
        draw(source, target)
        print(f"draw_schematic: {source} -> {target}")


if __name__ == "__main__":
    sys.exit(main())
