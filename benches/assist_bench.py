"""Assist reverse charge bench"""

import argparse
import os
import re
import subprocess
import sys

DECK = """* assist: charge returned through the top stage's assist PMOS

.options klu

.include {header}
.include {netlist}
.include {top}
.include {root}/netlist/half_pump.spice

* supply and clock, as in the pump bench
VDD vdd 0 {{vdd}}
RVDD vdd vd 1
VCLK clkin 0 pulse(0 {{vdd}} 0 100p 100p 9.9n 20n)
XBCLK clkin 0 0 vd vd clk sky130_fd_sc_hd__buf_4
VON on 0 {{vdd}}
XBON on 0 0 vd vd on_b sky130_fd_sc_hd__buf_2

* one half-pump into 5.0 V, in the 5.0 V range with LOW at VSS
XH vd vin on_b 0 cp_header
XBP clk 0 0 vd vd q sky130_fd_sc_hd__buf_2
XQ vin vout q q 0 vd 0 half_pump
VOUT vout 0 5.0

.ic v(xq.v1)=3.4 v(xq.v2)=5.0

.control
set num_threads=1
save i(vout) v(vout) v(xq.v2) v(xq.a3) v(xq.b3)
+ @m.xq.x3.xmpa.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xq.x3.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xq.x3.xmea.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xq.x3.xmeb.msky130_fd_pr__pfet_g5v0d10v5[id]

* Keep the step at 20 ps. At 0.5 ns the trapezoidal rule rings on the plate
* edges and nearly doubles this figure at ss_cold, and the gear method
* overstates it by a tenth.
tran 20p 1.6u
meas tran iout_a avg i(vout) from=1.2u to=1.6u

* ngspice gives the size of a device's channel current, not its direction, so
* the direction comes from the voltage across the device.
let id_mpa = @m.xq.x3.xmpa.msky130_fd_pr__pfet_g5v0d10v5[id]
let id_mpb = @m.xq.x3.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id]
let id_mea = @m.xq.x3.xmea.msky130_fd_pr__pfet_g5v0d10v5[id]
let id_meb = @m.xq.x3.xmeb.msky130_fd_pr__pfet_g5v0d10v5[id]
let rev_out = abs(id_mpa)*pos(v(vout) - v(xq.a3)) + abs(id_mpb)*pos(v(vout) - v(xq.b3))
let rev_assist = abs(id_mea)*pos(v(xq.a3) - v(xq.v2)) + abs(id_meb)*pos(v(xq.b3) - v(xq.v2))
meas tran rev_out_c integ rev_out from=1.2u to=1.6u
meas tran rev_assist_c integ rev_assist from=1.2u to=1.6u

let iout_ua = iout_a * 1e6
let output_reverse_pct = 100 * rev_out_c / (iout_a * 400n)
let assist_reverse_pct = 100 * rev_assist_c / (iout_a * 400n)
print iout_ua output_reverse_pct assist_reverse_pct
.endc

.end
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURES = ("iout_ua", "output_reverse_pct", "assist_reverse_pct")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="build/cells/cp_stage_top.spice",
                        help="netlist of cp_stage_top, the schematic's by default")
    args = parser.parse_args()

    root = os.getcwd()
    run_dir = os.environ["SIGNOFF_DIR"]
    top = os.path.abspath(args.top)
    if not os.path.isfile(top):
        sys.exit(f"assist: no netlist {top}")

    # write the deck beside the run's own header and netlist
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       top=top, root=root)
    with open(os.path.join(run_dir, "assist.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    # simulate
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"assist: simulating {corner} with {os.path.relpath(top, root)}", flush=True)
    result = subprocess.run(["ngspice", "-b", "assist.sp"], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(run_dir, "assist.log"), "w") as handle:
        handle.write(log)

    # check the run and pass the figures on
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M))
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    missing = [name for name in FIGURES if name not in values]
    if result.returncode or errors or missing:
        for line in errors[:10]:
            print(f"assist: {line.strip()}")
        sys.exit(f"assist: ngspice failed at {corner} (exit {result.returncode}, "
                 f"missing {' '.join(missing) or 'nothing'}), see assist.log")
    for name in FIGURES:
        print(f"{name} = {float(values[name]):.6g}")


if __name__ == "__main__":
    main()
