#!/usr/bin/env python3
"""Pump capacitor coupling stripped from extracted stages."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def farads(text):
    match = re.fullmatch(r"([-+\d.eE]+)([afpn]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def bare_coupling(width, length, work):
    """Capacitance that Magic extracts between the plates of the kit's device drawn alone."""
    folder = work / f"bare_{width}x{length}"
    folder.mkdir(parents=True, exist_ok=True)
    script = Path(__file__).with_name("bare_cap.tcl").resolve()
    environment = dict(os.environ, MIM_W=width, MIM_L=length)
    with open(folder / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                       cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
    for line in (folder / "bare_cap.spice").read_text().splitlines():
        fields = line.split()
        if line.startswith("C") and len(fields) >= 4 and set(fields[1:3]) == {"TOP", "BOTTOM"}:
            return farads(fields[3])
    raise RuntimeError(f"no TOP to BOTTOM capacitor in {folder / 'bare_cap.spice'}")


def strip(source, target, work, bare_cache):
    lines = source.read_text().splitlines()

    # find the MIM devices and their plates
    taken = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("X") and fields[3] == MIM:
            sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            key = (sizes["w"], sizes["l"])
            if key not in bare_cache:
                print(f"  extracting a bare {MIM} of {key[0]} x {key[1]} um", flush=True)
                bare_cache[key] = bare_coupling(*key, work)
            pair = frozenset(fields[1:3])
            taken[pair] = taken.get(pair, 0.0) + bare_cache[key]

    # take the bare device's share off each plate-to-plate capacitor
    written, found = [], set()
    for line in lines:
        fields = line.split()
        pair = frozenset(fields[1:3]) if len(fields) >= 4 and line.startswith("C") else None
        if pair in taken:
            value = farads(fields[3])
            kept = value - taken[pair]
            if kept < -1e-18:
                raise RuntimeError(f"{source}: {fields[0]} holds {value * 1e15:.4f} fF, less than the "
                                   f"{taken[pair] * 1e15:.4f} fF of the bare device")
            print(f"  {fields[0]} {' '.join(fields[1:3])}: {value * 1e15:.4f} fF, "
                  f"{taken[pair] * 1e15:.4f} fF taken, {kept * 1e15:.4f} fF kept", flush=True)
            found.add(pair)
            line = f"{fields[0]} {fields[1]} {fields[2]} {max(kept, 0.0):.6g}"
        written.append(line)
    missing = set(taken) - found
    if missing:
        raise RuntimeError(f"{source}: no capacitor across the plates {sorted(map(sorted, missing))}")

    # note the edit under the title line
    written.insert(1, f"* {len(found)} plate-to-plate capacitors less the bare {MIM}'s own share")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(written) + "\n")
    return len(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="cells with MIM devices")
    parser.add_argument("--source", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/mim"))
    args = parser.parse_args()

    bare_cache = {}
    for cell in args.cells:
        source = args.source / f"{cell}.spice"
        target = args.out / f"{cell}.spice"
        print(f"{cell}: reading {source}", flush=True)
        count = strip(source, target, args.out, bare_cache)
        if count == 0:
            print(f"{cell}: holds no {MIM}", flush=True)
            return 1
        print(f"{cell}: wrote {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
