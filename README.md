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
the `signoff run` of `.ci/run` on a clean clone of commit 9eb8e50 on
2026-12-25 (report in `build/signoff/noa_lift/report.json`). No part of the
macro is drawn yet. "At tt" is the typical corner; "worst" is the figure
nearest to, or furthest outside, the limit over the corners tt, ss_cold
(1.62 V, -40 C, ss) and ff_hot (1.98 V, 105 C, ff). The tables were typed out
from that run by `scripts/results_table.py`.

Rows of the specification:

| Row | Limit | At tt | Worst, where | Netlist | Status |
|---|---|---|---|---|---|
| Mean output at 20 uA | ≥ 4.85 and ≤ 5.15 V | 4.999 V | 4.992 V, ss_cold | schematic | met |
| Mean output at 20 uA, mean and 3 sigma over mismatch | ≥ 4.85 and ≤ 5.15 V | 4.973 to 5.014 V (3sigma of 8 samples) | 4.964 V, ss_cold, 3sigma of 8 samples | schematic | met |
| Output ripple at 20 uA over 2 us | ≤ 40 mV | 19.83 mV | 27.11 mV, ff_hot | schematic | met |
| Output ripple at 20 uA over 2 us | ≤ 20 mV | 19.83 mV | 27.11 mV, ff_hot | schematic | missed (stretch) |
| 1 MHz output component for 100 mV peak to peak at 1 MHz on VDD | ≤ 10 mV | 0.9491 mV | 3.608 mV, ss_cold | schematic | met |
| Output within 2% of final after PD release | ≤ 8 us | 3.211 us | 6.855 us, ss_cold | schematic | met |
| READY high after PD release | ≤ 8 us | 3.361 us | 7.241 us, ss_cold | schematic | met |
| Highest output during wake-up | ≤ 5.3 V | 5.014 V | 5.025 V, ff_hot | schematic | met |
| Regulated output after wake-up, typical corner | ≥ 4.85 and ≤ 5.15 V | 4.999 V | 4.999 V, tt | schematic | met |
| Regulated output after wake-up | ≥ 4.85 and ≤ 5.15 V | 4.999 V | 4.988 V, ss_cold | schematic | met |
| Supply current at 20 uA load | ≤ 300 uA | 203 uA | 203 uA, tt | schematic | met |
| Power efficiency at 20 uA load | ≥ 50 % | 27.36 % | 27.36 %, tt | schematic | missed (stretch) |
| Power-down supply current, CLK running | ≤ 1 uA | 0.001068 uA (temp=-40), 0.01142 uA (temp=105) | 0.0477 uA, ff_hot temp=105 | schematic | met |
| Model mean output against the transistors | ≤ 1 % | not measured | | | pending |
| Self-checking sequencer bench, failed checks | ≤ 0 | not measured | | | pending |
| Unknown outputs after reset | ≤ 0 | not measured | | | pending |
| Routing and antenna violations after the flow | ≤ 0 | not measured | | | pending |
| Worst setup slack, slow and fast corners, 5% derate | ≥ 0 ns | not measured | | | pending |
| Worst hold slack, slow and fast corners, 5% derate | ≥ 0 ns | not measured | | | pending |

Rows that the project adds, for the blocks and the design review:

| Row | Limit | At tt | Worst, where | Netlist | Status |
|---|---|---|---|---|---|
| Power-down supply current drawn from VDD, not returned to it | ≥ 0 uA | 0.001068 uA (temp=-40), 0.01142 uA (temp=105) | 0.0007665 uA, ss_cold temp=-40 | schematic | met |
| Both half-pumps open loop at 25 uA | ≥ 5.15 V | not run at tt | 5.433 V, ss_cold | schematic | met |
| Charge flowing back out of VOUT, share of the delivered charge | ≤ 10 % | not run at tt | 4.79 %, ff_hot | schematic | met |
| Charge returned through the top stage's assist PMOS, share of the delivered charge | ≤ 1 % | not run at tt | 14.14 %, ss_cold | schematic | missed, on the pending list |
| Plate crossing, side A rising against side B falling | ≥ -100 and ≤ 100 ps | 19.15 ps | 27.6 ps, ff_hot | schematic | met |
| Plate crossing, side A falling against side B rising | ≥ -100 and ≤ 100 ps | 31.81 ps | 52 ps, ss_cold | schematic | met |
| Plate edge, 10% to 90% | ≤ 300 ps | 55.53 ps | 87.83 ps, ss_cold | schematic | met |
| Supply current of one driver held in either phase, the larger | ≤ 50 nA | 0.03624 nA | 2.331 nA, ff_hot | schematic | met |
| Delay on the 0.1 mV/ns falling ramp | ≤ 10 ns | 6.645 ns | 9.218 ns, ss_cold | schematic | met |
| Delay on the 0.2 mV/ns rising ramp | ≤ 10 ns | 6.359 ns | 7.162 ns, ss_cold | schematic | met |
| Delay for a 2 mV step past the upper trip point | ≤ 5 ns | 4.188 ns | 4.192 ns, ss_cold | schematic | met |
| Hysteresis at FB | ≥ 1 and ≤ 3 mV | 1.96 mV | 2.33 mV, ff_hot | schematic | met |
| Offset at FB, mean and 3 sigma over mismatch | ≥ -9 and ≤ 9 mV | -7.643 to 6.905 mV (3sigma of 8 samples) | -7.643 mV, tt, 3sigma of 8 samples | schematic | met |
| FB lag in VOUT terms on a 7 V/us ramp | ≥ -0.15 and ≤ 0.15 V | -0.02597 V | -0.02914 V, ff_hot | schematic | met |
| FB error in VOUT terms 1 us after the ramp | ≥ -20 and ≤ 20 mV | 2.127 mV | 10.25 mV, ss_cold | schematic | met |
| DISCH high to VOUT below 0.1 V, discharge switch and divider alone | ≤ 4 us | 1.914 us | 2.274 us, ff_hot | schematic | met |
| PD high from regulation to VOUT below 0.1 V, dark photodiode | ≤ 4 us | 2.126 us | 2.589 us, ff_hot | schematic | met |
| Header on-resistance at 1 mA | ≤ 20 ohm | 12.11 ohm | 15.54 ohm, ss_cold | schematic | met |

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

The project needs these tools on the path: `ngspice`, `xschem`, `magic`,
`netgen`, `klayout`, `yosys` and `signoff`, the sign-off command of this
machine, which judges every figure against the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, and the macro is not signed off.

Run the main job, the wake bench at the typical corner:

    make setup wake

Run the checks that CI runs, as CI runs them:

    .ci/run

`make bench BENCH=steady CORNER=ss_cold` runs one bench at one corner.
`make check` builds everything and runs the tests and the whole sign-off.

On this machine's 8 cores, `.ci/run` on a clean clone took 3243 s (54 min)
at commit 9eb8e50, 1988 s at 1558bcd, 2231 s at f78f0b0 and 2080 s at
7f9a3fd, all above the aim of 30 minutes. The wake bench at ss_cold alone
simulates 12.5 us of the whole macro on transistors, with the sequencer in
Icarus, and took from 29 minutes (7f9a3fd) to 45 minutes (9eb8e50) on the
same circuit. Its time-out in the configuration is 60 minutes. `signoff run`
starts it after the steady and psrr benches.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, each device with the reason for its size beside it |
| `layout/` | Magic scripts that draw cp_stage, cp_stage_top and cp_driver |
| `netlist/` | hand-written SPICE above the leaves: half-pump and core |
| `rtl/` | wake_seq in SystemVerilog and its Yosys script |
| `benches/` | ngspice testbenches, one per bench of the sign-off |
| `noa_lift/` | Python measurements used by the benches |
| `signoff/` | sign-off configurations of the macro and the drawn core, the locked limits and the pending list |
| `crossings/` | the block benches at the corner crossings, run outside CI by `make crossings` |
| `tests/` | tests of the Python code, and the planted faults |
| `doc/` | design review table, design notes, and pictures of the drawn cells written by `make figures` |
