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

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone
of commit d7b3cfd on 2026-12-25 (reports in `build/signoff/noa_lift/` and
`build/signoff/pump_core/`). The pump stages and their plate drivers
(cp_stage, cp_stage_top, cp_driver) are drawn, and every bench that holds
them simulates their Magic extraction; the other blocks are simulated from
their schematics. The Netlist column gives signoff's label of the runs
(schematic while any block in them is schematic, layout in the drawn core's
own configuration) and then the drawn cells that came from their extraction.
"At tt" is the typical corner; "worst" is the figure nearest to, or furthest
outside, the limit over the corners tt, ss_cold (1.62 V, -40 C, ss) and
ff_hot (1.98 V, 105 C, ff). The tables were typed out from that run by
`scripts/results_table.py`.

Rows of the specification:

| Row | Limit | At tt | Worst, where | Netlist | Status |
|---|---|---|---|---|---|
| Output within 2% of final after PD release | ≤ 8 us | 3.073 us | 6.483 us, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| READY high after PD release | ≤ 8 us | 3.221 us | 6.841 us, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Highest output during wake-up | ≤ 5.3 V | 5.012 V | 5.03 V, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Regulated output after wake-up, typical corner | ≥ 4.85 and ≤ 5.15 V | 5 V | 5 V, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Regulated output after wake-up | ≥ 4.85 and ≤ 5.15 V | 5 V | 4.989 V, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Mean output at 20 uA | ≥ 4.85 and ≤ 5.15 V | 4.999 V | 4.994 V, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Mean output at 20 uA, mean and 3 sigma over mismatch | ≥ 4.85 and ≤ 5.15 V | 4.986 to 5.018 V (3sigma of 8 samples) | 4.977 V, ss_cold, 3sigma of 8 samples | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Output ripple at 20 uA over 2 us | ≤ 40 mV | 19.53 mV | 26.97 mV, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Output ripple at 20 uA over 2 us | ≤ 20 mV | 19.53 mV | 26.97 mV, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | missed (stretch) |
| 1 MHz output component for 100 mV peak to peak at 1 MHz on VDD | ≤ 10 mV | 1.432 mV | 4.705 mV, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Supply current at 20 uA load | ≤ 300 uA | 206.1 uA | 206.1 uA, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Power efficiency at 20 uA load | ≥ 50 % | 26.95 % | 26.95 %, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | missed (stretch) |
| Power-down supply current, CLK running | ≤ 1 uA | 0.001163 uA (temp=-40), 0.0117 uA (temp=105) | 0.0486 uA, ff_hot temp=105 | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Model mean output against the transistors | ≤ 1 % | not measured | | | pending |
| Self-checking sequencer bench, failed checks | ≤ 0 | not measured | | | pending |
| Unknown outputs after reset | ≤ 0 | not measured | | | pending |
| Routing and antenna violations after the flow | ≤ 0 | not measured | | | pending |
| Worst setup slack, slow and fast corners, 5% derate | ≥ 0 ns | not measured | | | pending |
| Worst hold slack, slow and fast corners, 5% derate | ≥ 0 ns | not measured | | | pending |

Rows that the project adds, for the blocks and the design review:

| Row | Limit | At tt | Worst, where | Netlist | Status |
|---|---|---|---|---|---|
| DISCH high to VOUT below 0.1 V, discharge switch and divider alone | ≤ 4 us | 1.914 us | 2.274 us, ff_hot | schematic | met |
| PD high from regulation to VOUT below 0.1 V, dark photodiode | ≤ 4 us | 2.134 us | 2.601 us, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Header on-resistance at 1 mA | ≤ 20 ohm | 12.11 ohm | 15.54 ohm, ss_cold | schematic | met |

The rows that are not met yet, and the parts that are not built yet, are
listed in `signoff/pending`, which CI prints.

### Mismatch on the extraction

The steady bench runs 8 mismatch samples with fixed seeds at each corner, on
the extraction of the drawn core. Per sample, in the same CI run:

| Corner | Mean output | Mean and 3 sigma | Ripple | Output at the start of the window |
|---|---|---|---|---|
| tt | 4.9965 to 5.0106 V | 4.9856 to 5.0177 V | 19.47 to 24.64 mV | 4.9949 to 5.0155 V |
| ss_cold | 4.9892 to 5.0049 V | 4.9773 to 5.0138 V | 22.87 to 24.54 mV | 4.9870 to 5.0151 V |
| ff_hot | 5.0004 to 5.0124 V | 4.9904 to 5.0183 V | 26.31 to 32.25 mV | 4.9930 to 5.0198 V |

No sample lost its operating point.

### Drawn core

`layout/` draws the three cells with the kit's device generators, wired by
explicit coordinates, and `make layout` writes their GDS under `build/`.
`signoff/pump_core.toml` checks them: zero DRC errors in the kit's KLayout
deck and in Magic, LVS matched, and one row on each cell alone (table below).
In each stage the A and B halves are mirror images about the line between
them, and the driver's two plate outputs are mirrored. Each deep n-well and
its ring are on the stage input, the PMOS n-wells on the stage output, and
the substrate ties on VSS.

| Cell | Area | Wiring capacitance | Picture |
|---|---|---|---|
| cp_stage | 1570.7 um2 | 119.5 fF | `doc/figures/cp_stage.png` |
| cp_stage_top | 1854.8 um2 | 154.5 fF | `doc/figures/cp_stage_top.png` |
| cp_driver | 298.7 um2 | 76.7 fF | `doc/figures/cp_driver.png` |

Areas and wiring capacitances are signoff's figures (CELL.area_um2,
CELL.wiring_fF) in the same CI run. The pictures are written from the built
GDS by `make figures` (`scripts/layout_png.py`).

| Row | Limit | At tt | Worst, where | Netlist | Status |
|---|---|---|---|---|---|
| Mean current that one cp_stage delivers into OUT held at 2 VDD + 0.9 V, from IN at 2 VDD and ideal 50 MHz plates | ≥ 20 uA | 49.25 uA | 26.24 uA, ss_cold | layout; cp_stage extracted | met |
| Mean current that cp_stage_top delivers into OUT held at 5.0 V, from IN at 2 VDD + 0.9 V, with a cp_stage below it on the same ideal 50 MHz plates | ≥ 18 uA | 56.3 uA | 24.74 uA, ss_cold | layout; cp_stage, cp_stage_top extracted | met |
| Plate crossing of the driver alone, side A rising against side B falling | ≥ -100 and ≤ 100 ps | 62.06 ps | 88.21 ps, ff_hot | layout; cp_driver, sky130_fd_sc_hd__xor2_1 extracted | met |

The extraction gives each junction of a deep n-well or p-well pocket as a
plain capacitance, so `netlist/half_pump.spice` adds the kit's diodes for
the leakage of the deep n-wells and the forward conduction of the top
stage's p-well pockets, with their drawn areas.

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
machine, which judges every figure against the specification. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, and the macro is not signed off.

Run the main job, the wake bench at the typical corner:

    make setup wake

Run the checks that CI runs, as CI runs them:

    .ci/run

`make bench BENCH=steady CORNER=ss_cold` runs one bench at one corner.
`make check` builds everything and runs the tests and the whole sign-off.

On this machine's 8 cores, `.ci/run` on a clean clone of commit d7b3cfd
with an empty HOME took 1298 s (22 min), inside the aim of 30 minutes. Earlier
clean-clone runs took 2080 to 4457 s, with the wake bench at ss_cold up to 56
minutes. The wake bench now runs the sequencer's gate-level netlist instead
of a co-simulation, which had doubled its time points (design notes, CI above
its aim of 30 minutes). Each bench's elapsed time in that run, typed out by
`scripts/bench_times.py`, with up to 8 runs at once. Where a corner has
several runs (mismatch samples, temperatures), the figure is their sum.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| assist | not run | 71 s | 76 s |
| comparator | 100 s (9 runs) | 12 s | 11 s |
| discharge | 2 s | 2 s | 2 s |
| divider | 14 s | 15 s | 14 s |
| driver | 4 s | 4 s | 4 s |
| header | 0 s | 0 s | 0 s |
| pd | 631 s (2 runs) | 565 s (2 runs) | 527 s (2 runs) |
| pd_entry | 157 s | 160 s | 124 s |
| psrr | 194 s | 221 s | 204 s |
| pump | not run | 224 s | 153 s |
| steady | 1115 s (9 runs) | 1402 s (9 runs) | 1181 s (9 runs) |
| wake | 737 s | 830 s | 668 s |

The drawn core's configuration, run first, took under a minute in all:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| plate_edge | 3 s | 3 s | 3 s |
| stage_current | 0 s | 0 s | 1 s |
| stage_top_current | 1 s | 1 s | 1 s |

Every run stays inside half its time-out: the wake bench has 60 minutes and
took at most 830 s (ss_cold), and every other run has 30 minutes and took at
most 316 s (the pd bench at tt). `make crossings` runs the block benches at
the corner crossings outside CI (design notes, corner crossings).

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
