# noa-lift

noa-lift is a SKY130 hard macro that biases the photodiode of an optical
receiver. It lifts the 1.8 V core supply to a regulated 5.0 V at a 20 uA load,
with a power-down pin and a defined wake-up. Two half-pumps of three
cross-connected voltage doublers each, in deep n-well with assist PMOS in the
top stage, run from a 50 MHz clock. A continuous-time comparator with
hysteresis compares a divided copy of the output with a 1.2 V reference and
skips clock edges while the output is high enough. A SystemVerilog sequencer
takes the macro out of power-down in a fixed order and raises READY.

```
 VDD ──┬─► cp_header ─┬─► half-pump 0: cp_stage ─► cp_stage ─► cp_stage_top ─┬─► VOUT
       │      ▲       └─► half-pump 1: cp_stage ─► cp_stage ─► cp_stage_top ─┤   50 pF, 20 uA
       │   PUMP_ON          three cp_driver per half-pump, on P0 or P1       │
       │                                                                     ├─ divider ─► FB
 CLK ──┴─► clock_gen ──► P0 (every enabled edge), P1 (with BOOST)            └─ discharge ◄─ DISCH
             ▲ PUMP, RUN                                      comparator(FB, VREF) ─► PUMP, ABOVE
 PD ──► wake_seq ──► RUN, PUMP_ON, BIAS_ON, DISCH, READY
             ▲ ABOVE
```

## Results

Every figure below comes from the schematics with estimated wire loads, in
the `signoff run` of `.ci/run` on this commit (report in
`build/signoff/noa_lift/report.json`). No part of the macro is drawn yet.

RESULTS_TABLE

The rows that are not met yet, and the parts that are not built yet, are
listed in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply of the whole macro |
| VSS | ground | 0 V | ground and substrate |
| VOUT | output | 5.0 V | regulated output, 20 uA, 50 pF |
| VREF | input | 1.2 V | reference, drives gates only |
| CLK | input | CMOS | 50 MHz clock, may run in power-down |
| PD | input | CMOS | power-down, active high, asynchronous |
| READY | output | CMOS | high from the first regulation event until PD rises |

PD must be held high while VDD rises and until VDD is within its range. The
sequencer has no power-on reset of its own, so its flip-flops start in
arbitrary states, and one of those states reports READY with the pump
stopped. The first wake-up starts when PD then falls. If PD is tied low, the
macro is not guaranteed to start.

## Wake-up and power-down

While PD is high, the discharge switch holds VOUT at 0 V, and the pump, its
clock and the comparator bias are off. After PD falls, the sequencer
synchronises the release, turns the discharge switch off and the comparator
bias on, starts the pump header eight clock cycles later and the clock one
cycle after that. READY rises at the first synchronised trip of the
comparator, and the sequencer then stops its own clock. When PD rises, all
of this is undone at once and VOUT falls below 0.1 V within 4 us.

## Using the project

The project needs these tools on the path: `ngspice`, `xschem`, `iverilog`,
`yosys` and `signoff`, the sign-off command of this machine, which judges
every figure against the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, and the macro is not signed off.

Run the main job, the wake bench at the typical corner:

    make setup wake

Run the checks that CI runs, as CI runs them:

    .ci/run

`make bench BENCH=steady CORNER=ss_cold` runs one bench at one corner.
`make check` builds everything and runs the tests and the whole sign-off.

CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, each a `.cell` device list and the xschem schematic typed out from it by `scripts/draw_schematic.py` |
| `netlist/` | hand-written SPICE above the leaves: half-pump, core, sequencer wrapper |
| `rtl/` | wake_seq in SystemVerilog and its Yosys script |
| `benches/` | ngspice testbenches, one per bench of the sign-off |
| `noa_lift/` | Python measurements used by the benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the Python code, and the planted faults |
| `doc/` | design review table and design notes |
