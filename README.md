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
 VDD ──┬─► cp_header ─┬─► half-pump 0: cp_stage ─► cp_stage ─┬─► cp_stage_top ─┬─► VOUT
       │      ▲       │                              V2 ──────┴─► cp_bypass ───┤   50 pF, 20 uA
       │   PUMP_ON    └─► half-pump 1: the same                                │
       │                  cp_driver on P0 (stages 1, 2) and P0T (stage 3)      ├─ divider ─► FB
 CLK ──┴─► clock_gen ──► P0, P0T (every enabled edge), P1, P1T (with BOOST)    └─ discharge ◄─ DISCH
             ▲ PUMP, RUN, LOW                                 comparator(FB, VREF) ─► PUMP, ABOVE
 PD, RANGE ──► wake_seq ──► RUN, PUMP_ON, BIAS_ON, DISCH, READY, LOW
             ▲ ABOVE
```

The datasheet, `doc/datasheet.rst`, is the user guide of the macro: its
pins, operating conditions, electrical characteristics, wake-up and
power-down timing, layout and model.

## Output ranges

RANGE selects the output: low for 5.0 V and high for 3.3 V. The sequencer's
LOW follows RANGE while PD is high and holds from the fall of PD, so a
change of RANGE takes effect at the next power-down. In the 3.3 V range
three things change, and nothing else does:

| Block | 5.0 V range, LOW low | 3.3 V range, LOW high |
|---|---|---|
| divider | FB from tap 6 of 25, 0.24 of VOUT | FB from tap 9 of 25, 0.36 of VOUT, so VOUT regulates at 3.333 V |
| clock_gen | P0T and P1T equal P0 and P1 | P0T and P1T held high, so each top stage's driver stands still |
| cp_bypass | off, its gate at the higher of V2 and VOUT | on, V2 joined to VOUT, so each half-pump runs two stages |

The divider's chain is fixed and none of its capacitors is switched. Each
section between taps has its own speed-up capacitor and trim at the same
R times C, and a selector of two nfet_g5v0d10v5 switches, whose gates
come from a level shifter on VOUT, passes the selected tap to FB. A hold
device keeps FB at VSS while VOUT is below about one threshold, where the
level shifter holds no state. cp_bypass is a 60 um pfet_g5v0d10v5 from V2 to
VOUT whose well and level shifter sit at the higher of V2 and VOUT, because
an idle half-pump's V2 stood 0.17 to 0.20 V above VOUT at ff_hot in the
5.0 V range, in a copy of the steady bench run on commit d22b3f5 (design
notes, top-stage bypass).

The 3.3 V range has its own benches, steady_3v3, psrr_3v3 and wake_3v3,
which share the 5.0 V benches' sources, loads and control pins through
`benches/common/` and start at 3.3 V with stage 2 and every divider tap on
the low range's values. Three short decks change the range through
power-down, each at ff_hot, where an overshoot from a charge or state left
by the other range would be largest: range_down (5.0 V regulation, a 3 us
PD with RANGE raised at its rise, then the 3.3 V wake-up), range_up (the
reverse) and pd_pulse_3v3 (a 20 ns PD pulse in 3.3 V regulation). Each is
held to the wake limits of the range it wakes into. The pd_3v3 bench holds
power-down with RANGE high at ff_hot, the device_voltage bench prints the
largest voltages across the pump capacitors, the top stage and the bypass
at no load at ff_hot in each range, and pump_3v3 prints both half-pumps'
open-loop output at 25 uA at ss_cold and one half-pump's charge per
half-period into 3.3 V at ff_hot.

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone
of commit 45a9b9f on 2026-12-26 (reports in `build/signoff/noa_lift/` and
`build/signoff/drawn/`). The pump stages and their plate drivers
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
| Output within 2% of final after PD release | ≤ 8 us | 2.912 us | 5.963 us, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| READY high after PD release | ≤ 8 us | 3.06 us | 6.281 us, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Highest output during wake-up | ≤ 5.3 V | 5.013 V | 5.013 V, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Output within 2% of final after PD release, 3.3 V range | ≤ 8 us | 1.891 us | 3.552 us, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| READY high after PD release, 3.3 V range | ≤ 8 us | 1.98 us | 3.721 us, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Highest output during wake-up, 3.3 V range | ≤ 3.5 V | 3.344 V | 3.351 V, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Regulated output after wake-up, typical corner | ≥ 4.85 and ≤ 5.15 V | 4.996 V | 4.996 V, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Regulated output after wake-up | ≥ 4.85 and ≤ 5.15 V | 4.996 V | 4.992 V, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Regulated output after wake-up, 3.3 V range | ≥ 3.201 and ≤ 3.399 V | 3.334 V | 3.337 V, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Mean output at 20 uA | ≥ 4.85 and ≤ 5.15 V | 4.999 V | 4.994 V, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Mean output at 20 uA, mean and 3 sigma over mismatch | ≥ 4.85 and ≤ 5.15 V | 4.983 to 5.009 V (3sigma of 8 samples) | 4.975 V, ss_cold, 3sigma of 8 samples | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Output ripple at 20 uA over 2 us | ≤ 40 mV | 20.84 mV | 26.79 mV, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Output ripple at 20 uA over 2 us | ≤ 20 mV | 20.84 mV | 26.79 mV, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | missed (stretch) |
| Mean output at 20 uA, 3.3 V range | ≥ 3.201 and ≤ 3.399 V | 3.333 V | 3.336 V, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Mean output at 20 uA, mean and 3 sigma over mismatch, 3.3 V range | ≥ 3.201 and ≤ 3.399 V | 3.323 to 3.339 V (3sigma of 8 samples) | 3.342 V, ff_hot, 3sigma of 8 samples | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Output ripple at 20 uA over 2 us, 3.3 V range | ≤ 40 mV | 17.65 mV | 25.38 mV, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| 1 MHz output component for 100 mV peak to peak at 1 MHz on VDD | ≤ 10 mV | 1.113 mV | 5.023 mV, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| 1 MHz output component for 100 mV peak to peak at 1 MHz on VDD, 3.3 V range | ≤ 10 mV | 1.679 mV | 1.679 mV, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Supply current at 20 uA load | ≤ 300 uA | 221.5 uA | 221.5 uA, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Supply current at 20 uA load, 3.3 V range | ≤ 300 uA | 164.9 uA | 164.9 uA, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Power efficiency at 20 uA load | ≥ 50 % | 25.08 % | 25.08 %, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | missed (stretch) |
| Power-down supply current, CLK running | ≤ 1 uA | 0.001091 uA (temp=-40), 0.01072 uA (temp=105) | 0.03876 uA, ff_hot temp=105 | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Model mean output against the transistors | ≤ 1 % | 0.09465 % | 0.1015 %, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Model mean output against the transistors, 3.3 V range | ≤ 1 % | 0.07017 % | 0.09336 %, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Self-checking sequencer bench, failed checks | ≤ 0 | 0 | 0, tt | configured | met |
| Unknown outputs after reset | ≤ 0 | 0 | 0, tt | configured | met |
| Routing and antenna violations after the flow | ≤ 0 | 0 | 0, tt | configured | met |
| Worst setup slack, slow and fast corners, 5% derate | ≥ 0 ns | 1.14 ns | 1.14 ns, tt | configured | met |
| Worst hold slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.15 ns | 0.15 ns, tt | configured | met |

Rows that the project adds, for the blocks and the design review:

| Row | Limit | At tt | Worst, where | Netlist | Status |
|---|---|---|---|---|---|
| Power-down supply current drawn from VDD, not returned to it | ≥ 0 uA | 0.001091 uA (temp=-40), 0.01072 uA (temp=105) | 0.0009084 uA, ss_cold temp=-40 | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Power-down supply current, CLK running, RANGE high | ≥ 0 and ≤ 1 uA | not run at tt | 0.03988 uA, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Steady bench, VOUT at the start of its window | ≥ 4.85 and ≤ 5.15 V | 5.004 V | 4.989 V, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Supply rejection bench, VOUT at the start of its window | ≥ 4.85 and ≤ 5.15 V | 5.004 V | 4.989 V, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Steady bench, VOUT at the start of its window, 3.3 V range | ≥ 3.201 and ≤ 3.399 V | 3.337 V | 3.348 V, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Supply rejection bench, VOUT at the start of its window, 3.3 V range | ≥ 3.201 and ≤ 3.399 V | 3.337 V | 3.348 V, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Power-down entry bench, VOUT before PD rises | ≥ 4.85 and ≤ 5.15 V | 4.999 V | 4.996 V, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Discharge bench, VOUT before DISCH rises | ≥ 4.9 and ≤ 5.1 V | 4.996 V | 4.996 V, ss_cold | schematic | met |
| Stray phase edges, steady bench | ≤ 0 edges | 0 edges | 0 edges, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Stray phase edges, steady bench, every mismatch sample | ≤ 0 edges | 0 edges (sample 1), 0 edges (sample 2), 0 edges (sample 3), 0 edges (sample 4), 0 edges (sample 5), 0 edges (sample 6), 0 edges (sample 7), 0 edges (sample 8) | 0 edges, tt sample 1 | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Stray phase edges, steady bench, 3.3 V range | ≤ 0 edges | 0 edges | 0 edges, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Stray phase edges, steady bench, 3.3 V range, every mismatch sample | ≤ 0 edges | 0 edges (sample 1), 0 edges (sample 2), 0 edges (sample 3), 0 edges (sample 4), 0 edges (sample 5), 0 edges (sample 6), 0 edges (sample 7), 0 edges (sample 8) | 0 edges, tt sample 1 | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Stray phase edges, supply rejection bench, 3.3 V range | ≤ 0 edges | 0 edges | 0 edges, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Stray phase edges, supply rejection bench | ≤ 0 edges | 0 edges | 0 edges, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Stray phase edges, wake bench | ≤ 0 edges | 0 edges | 0 edges, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Stray phase edges, wake bench, 3.3 V range | ≤ 0 edges | 0 edges | 0 edges, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Stray phase edges, power-down entry bench | ≤ 0 edges | 0 edges | 0 edges, tt | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Output within 2% of final after PD release, 3.3 V range after a 3 us power-down from the 5.0 V range, RANGE changed at the rise of PD | ≤ 8 us | not run at tt | 1.291 us, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| READY high after PD release, 3.3 V range after a 3 us power-down from the 5.0 V range, RANGE changed at the rise of PD | ≤ 8 us | not run at tt | 1.38 us, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Highest output after PD release, 3.3 V range after a 3 us power-down from the 5.0 V range, RANGE changed at the rise of PD | ≤ 3.5 V | not run at tt | 3.387 V, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Stray phase edges, 3.3 V range after a 3 us power-down from the 5.0 V range, RANGE changed at the rise of PD | ≤ 0 edges | not run at tt | 0 edges, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Output within 2% of final after PD release, 5.0 V range after a 3 us power-down from the 3.3 V range | ≤ 8 us | not run at tt | 1.911 us, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| READY high after PD release, 5.0 V range after a 3 us power-down from the 3.3 V range | ≤ 8 us | not run at tt | 2.02 us, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Highest output after PD release, 5.0 V range after a 3 us power-down from the 3.3 V range | ≤ 5.3 V | not run at tt | 5.029 V, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Stray phase edges, 5.0 V range after a 3 us power-down from the 3.3 V range | ≤ 0 edges | not run at tt | 0 edges, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Output within 2% of final after PD release, 3.3 V range after a 20 ns power-down pulse | ≤ 8 us | not run at tt | 0.3613 us, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| READY high after PD release, 3.3 V range after a 20 ns power-down pulse | ≤ 8 us | not run at tt | 0.4405 us, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Highest output after PD release, 3.3 V range after a 20 ns power-down pulse | ≤ 3.5 V | not run at tt | 3.358 V, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Stray phase edges, 3.3 V range after a 20 ns power-down pulse | ≤ 0 edges | not run at tt | 0 edges, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Gate drive of the bypass switch after PD release, largest, 5.0 V range | ≤ 0.5 V | 0.1071 V | 0.1877 V, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Gate drive of the bypass switch at the end of the wake-up, 3.3 V range | ≥ 2.5 V | 3.334 V | 3.331 V, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Model mean output at 20 uA, from the block runs at the same corner | ≥ 4.85 and ≤ 5.15 V | 4.994 V | 4.989 V, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Both half-pumps open loop at 25 uA | ≥ 5.15 V | not run at tt | 5.498 V, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Both half-pumps open loop at 25 uA, two stages and the bypass, 3.3 V range | ≥ 3.4 V | not run at tt | 4.249 V, ss_cold | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Charge of half-pump 0 per half-period into 3.3 V, two stages and the bypass | ≤ 1 pC | not run at tt | 0.826 pC, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Charge flowing back out of VOUT, share of the delivered charge | ≤ 10 % | not run at tt | 2.836 %, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Charge returned through the top stage's assist PMOS, share of the delivered charge, from device currents on the schematic of the top stage | ≤ 1 % | not run at tt | 0.5308 %, ss_cold | schematic; cp_driver, cp_stage extracted | met |
| Largest voltage across a pump capacitor of half-pump 0, no load | ≤ 5 V | not run at tt | 5.197 V, ff_hot low_range=0 | schematic; cp_driver, cp_stage, cp_stage_top extracted | missed, on the pending list |
| Largest gate voltage of the top stage's switches and assists to any terminal, no load | ≤ 5.5 V | not run at tt | 1.792 V, ff_hot low_range=0 | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Largest gate voltage of the bypass and its level shifter to any terminal or well, no load | ≤ 5.5 V | not run at tt | 3.682 V, ff_hot low_range=0 | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Plate crossing, side A rising against side B falling | ≥ -100 and ≤ 100 ps | 31.19 ps | -44.31 ps, ss_cold | schematic; cp_driver, cp_stage extracted | met |
| Plate crossing, side A falling against side B rising | ≥ -100 and ≤ 100 ps | 20.02 ps | 33.63 ps, ss_cold | schematic; cp_driver, cp_stage extracted | met |
| Plate edge, 10% to 90% | ≤ 300 ps | 48.61 ps | 89.17 ps, ss_cold | schematic; cp_driver, cp_stage extracted | met |
| Supply current of one driver held in either phase, the larger | ≤ 50 nA | 0.05407 nA | 2.391 nA, ff_hot | schematic; cp_driver, cp_stage extracted | met |
| CLK at the clock generator to P0, P1, P0T or P1T, the larger of both edges, with the drivers of each half-pump's stages | ≤ 0.6 ns | 0.3186 ns | 0.4911 ns, ss_cold | schematic; cp_driver extracted | met |
| Consecutive enabled edges after which BOOST rises, the one furthest from 8 of four runs | ≥ 8 and ≤ 8 edges | 8 edges | 8 edges, tt | schematic; cp_driver extracted | met |
| CLK edges that BOOST outlasts after the first skipped edge or RUN falling | ≤ 0 edges | 0 edges | 0 edges, tt | schematic; cp_driver extracted | met |
| Phase edges missing or extra against the enabled CLK edges of the bench pattern, P0 and P1 | ≤ 0 edges | 0 edges | 0 edges, tt | schematic; cp_driver extracted | met |
| Shortest phase pulse, P0 and P1, the first after RUN rises being 9.5 ns | ≥ 9 ns | 9.466 ns | 9.453 ns, ff_hot | schematic; cp_driver extracted | met |
| Top-stage phase edges that differ from P0 and P1 while LOW is low, and every one while LOW is high | ≤ 0 edges | 0 edges | 0 edges, tt | schematic; cp_driver extracted | met |
| Clock generator supply current with RUN low, PUMP high and CLK running | ≤ 100 nA | 12.05 nA | 21.35 nA, ff_hot | schematic; cp_driver extracted | met |
| Shortest phase pulse, P0 and P1, PUMP edges swept across both CLK edges | ≥ 9 ns | 9.901 ns (part=0), 9.967 ns (part=1) | 9.805 ns, ss_cold part=0 | schematic; cp_driver extracted | met |
| Extra phase edges, PUMP edges swept across both CLK edges | ≤ 0 edges | 0 edges (part=0), 0 edges (part=1) | 0 edges, tt part=0 | schematic; cp_driver extracted | met |
| Missing phase edges, PUMP edges swept across both CLK edges | ≤ 0 edges | 0 edges (part=0), 0 edges (part=1) | 0 edges, tt part=0 | schematic; cp_driver extracted | met |
| Latest phase edge after its CLK edge, PUMP edges swept across both CLK edges | ≤ 2.5 ns | 0.4533 ns (part=0), 0.3875 ns (part=1) | 0.6552 ns, ss_cold part=0 | schematic; cp_driver extracted | met |
| Delay on the 0.1 mV/ns falling ramp | ≤ 10 ns | 6.731 ns | 8.782 ns, ss_cold | schematic | met |
| Delay on the 0.2 mV/ns rising ramp | ≤ 10 ns | 6.053 ns | 6.63 ns, ss_cold | schematic | met |
| Delay for a 2 mV step past the upper trip point | ≤ 5 ns | 3.925 ns | 4.249 ns, ff_hot | schematic | met |
| Hysteresis at FB | ≥ 1 and ≤ 3 mV | 1.81 mV | 1.55 mV, ss_cold | schematic | met |
| Offset at FB, mean and 3 sigma over mismatch | ≥ -9 and ≤ 9 mV | -6.687 to 6.022 mV (3sigma of 8 samples) | -6.687 mV, tt, 3sigma of 8 samples | schematic | met |
| FB lag in VOUT terms on a 7 V/us ramp | ≥ -0.15 and ≤ 0.15 V | -0.02737 V | -0.03851 V, ff_hot | schematic | met |
| FB error in VOUT terms 1 us after the ramp | ≥ -20 and ≤ 20 mV | 0.9712 mV | 2.934 mV, ss_cold | schematic | met |
| FB over VOUT at DC, 5.0 V range, within 0.5 % of 6/25 | ≥ 0.2388 and ≤ 0.2412 | 0.2402 | 0.2402, tt | schematic | met |
| FB behind tap6 at the end of the 7 V/us ramp, 5.0 V range | ≤ 0.5 ns | 0.07284 ns | 0.0829 ns, ff_hot | schematic | met |
| FB behind up3 at the end of the 7 V/us ramp, 3.3 V range | ≤ 0.5 ns | 0.1231 ns | 0.1413 ns, ff_hot | schematic | met |
| LOW rising to the gate of the up3 switch at half of VOUT, VOUT at 5.3 V | ≤ 1000 ns | 0.267 ns | 1.926 ns, ss_cold | schematic | met |
| LOW falling to the gate of the tap6 switch at half of VOUT, VOUT at 5.3 V | ≤ 1000 ns | 0.228 ns | 1.805 ns, ss_cold | schematic | met |
| FB while VOUT rises at 1 V/us from 0 V to 4.85 V, 5.0 V range | ≤ 1.2 V | 1.165 V | 1.165 V, ff_hot | schematic | met |
| FB while VOUT rises at 1 V/us from 0 V to 3.201 V, 3.3 V range | ≤ 1.2 V | 1.153 V | 1.154 V, ff_hot | schematic | met |
| FB lag in VOUT terms on a 7 V/us ramp, 3.3 V range | ≥ -0.15 and ≤ 0.15 V | -0.02609 V | -0.03545 V, ff_hot | schematic | met |
| FB error in VOUT terms 1 us after the ramp, 3.3 V range | ≥ -20 and ≤ 20 mV | 0.6342 mV | 2.309 mV, ss_cold | schematic | met |
| FB over VOUT at DC, 3.3 V range, within 0.5 % of 9/25 | ≥ 0.3582 and ≤ 0.3618 | 0.3602 | 0.3602, ss_cold | schematic | met |
| DISCH high to VOUT below 0.1 V, discharge switch and divider alone | ≤ 4 us | 1.86 us | 2.202 us, ff_hot | schematic | met |
| PD high from regulation to VOUT below 0.1 V, dark photodiode | ≤ 4 us | 2.081 us | 2.531 us, ff_hot | schematic; cp_driver, cp_stage, cp_stage_top extracted | met |
| Header on-resistance at 1 mA | ≤ 20 ohm | 12.11 ohm | 15.54 ohm, ss_cold | schematic | met |
| Bypass on-resistance at 100 uA into 3.3 V | ≤ 250 ohm | 120.4 ohm | 136.7 ohm, ff_hot | schematic | met |
| Bypass off current in the 5.0 V range, V2 at 5.94 V over 5.0 V and at 4.2 V under 5.3 V, the larger at either pin | ≤ 10 nA | 0.01786 nA | 0.4248 nA, ff_hot | schematic | met |
| Largest gate to source, drain or body voltage of any bypass device, both ranges and start-up | ≤ 5.5 V | 4.14 V | 4.32 V, ss_cold | schematic | met |

A row that is not met yet, or a part that is not built yet, is listed in
`signoff/pending`, which CI prints. Every row of the specification is met
in both ranges. One row of the project's own is not met: at no load and
ff_hot in the 5.0 V range a top-stage pump capacitor holds 5.197 V, above
the 5.0 V for which the kit gives its MIM model (design notes, voltage
across the top stage's capacitors), so the sign-off of the macro ends in
SIGNOFF OPEN. The list also holds one row whose reason starts with
'tool:'. The sign-off's extraction counts each MIM capacitor's own
capacitance a second time as wiring, and `make mim-coupling`, which `make
check` runs after the sign-off, stands in for it: it runs the pump benches
at ss_cold and the steady benches at ff_hot of both ranges without that
doubled part and holds them to the limits of pump_strength, vout_mean and
ripple and of their 3.3 V rows.

### Mismatch on the extraction

The steady benches of both ranges run 8 mismatch samples with fixed seeds
at each corner, on the extraction of the drawn core. Per sample, in the
same CI run:

| Range, corner | Mean output | Mean and 3 sigma | Ripple | Output at the start of the window |
|---|---|---|---|---|
| 5.0 V, tt | 4.9906 to 5.0021 V | 4.9833 to 5.0085 V | 19.30 to 21.40 mV | 4.9912 to 5.0079 V |
| 5.0 V, ss_cold | 4.9842 to 4.9980 V | 4.9749 to 5.0059 V | 19.81 to 21.95 mV | 4.9817 to 4.9989 V |
| 5.0 V, ff_hot | 4.9935 to 5.0034 V | 4.9874 to 5.0091 V | 22.17 to 28.72 mV | 4.9895 to 5.0069 V |
| 3.3 V, tt | 3.3280 to 3.3347 V | 3.3228 to 3.3393 V | 17.26 to 18.25 mV | 3.3236 to 3.3369 V |
| 3.3 V, ss_cold | 3.3249 to 3.3330 V | 3.3180 to 3.3390 V | 19.17 to 21.18 mV | 3.3267 to 3.3320 V |
| 3.3 V, ff_hot | 3.3321 to 3.3378 V | 3.3273 to 3.3421 V | 25.37 to 27.59 mV | 3.3219 to 3.3497 V |

No sample lost its operating point. The samples are not the same draws
once the netlist's devices change, and the clock generator and divider
changed in this run, so the 5.0 V range's spread, 3 sigma of 10.9 to
15.5 mV, is about a third of that in the run of ec4e2e7 (33.4 to
40.0 mV). With 8 samples a
sigma is known only to within a factor of about 0.66 to 2 (design notes,
spread of the mean output), so neither run is the more likely one.

### Drawn core

`layout/` draws the three cells with the kit's device generators, wired by
explicit coordinates, and `make layout` writes their GDS under `build/`.
`signoff/drawn.toml` checks them: zero DRC errors in the kit's KLayout
deck and in Magic, LVS matched, and one row on each cell alone (table below).
In each stage the A and B halves are mirror images about the line between
them, and the driver's two plate outputs are mirrored. Each deep n-well and
its ring are on the stage input, the PMOS n-wells on the stage output, and
the substrate ties on VSS.

| Cell | Area | Wiring capacitance | Picture |
|---|---|---|---|
| cp_stage | 1570.7 um2 | 119.5 fF | `doc/figures/cp_stage.png` |
| cp_stage_top | 1854.8 um2 | 154.5 fF | `doc/figures/cp_stage_top.png` |
| cp_driver | 298.7 um2 | 76.9 fF | `doc/figures/cp_driver.png` |

Areas and wiring capacitances are signoff's figures (CELL.area_um2,
CELL.wiring_fF) in the same CI run. The pictures are written from the built
GDS by `make figures` (`scripts/layout_png.py`).

| Row | Limit | At tt | Worst, where | Netlist | Status |
|---|---|---|---|---|---|
| Mean current that one cp_stage delivers into OUT held at 2 VDD + 0.9 V, from IN at 2 VDD and ideal 50 MHz plates | ≥ 20 uA | 49.25 uA | 26.24 uA, ss_cold | layout; cp_stage extracted | met |
| Mean current that cp_stage_top delivers into OUT held at 5.0 V, from IN at 2 VDD + 0.9 V, with a cp_stage below it on the same ideal 50 MHz plates | ≥ 18 uA | 56.3 uA | 24.74 uA, ss_cold | layout; cp_stage, cp_stage_top extracted | met |
| Plate crossing of the driver alone, side A rising against side B falling | ≥ -100 and ≤ 100 ps | 55.45 ps | 90.89 ps, ff_hot | layout; cp_driver, sky130_fd_sc_hd__xor2_1 extracted | met |

The extraction gives each junction of a deep n-well or p-well pocket as a
plain capacitance, so `netlist/half_pump.spice` adds the kit's diodes for
the leakage of the deep n-wells and the forward conduction of the top
stage's p-well pockets, with their drawn areas.

## Clock generator

`cells/clock_gen.sch` is the clock generator in 224 transistors, every PMOS
hvt. `cells/clock_gen.py` types the schematic
out, and a test checks that the committed schematic is its output. A NAND
of CLK and RUN blocks the clock while RUN is low. Each phase, P0 and P1, is
a double-edge toggle of two latches, one open while CLK is low and one
while it is high, and an output select that passes the buffered latch that
holds. Each latch input is a static AOI22 gate, the inverse of the other
latch when the phase is enabled and the phase's own level when it is not,
and a closed latch holds its level on its own node, with a keeper only in
a short window after its closing edge, which settles a latch that PUMP
caught mid-way. A latch with no loop cannot be flipped by a long time step
of the simulator, which a latch with a keeper can (design notes, toggle
latches with no loop while they hold). While RUN is low a keeper holds the
latch that is closed then. P0
toggles on every CLK edge at which PUMP is high. A four-latch ring counts
the edges of P0, so BOOST rises at the eighth consecutive enabled edge and
half-pump 1 toggles from the ninth, as in the model. PUMP or RUN low clears
the count at once. The ring and its flags hold through keepers 1 um long
and about 40 fF of gate on each storage node, so that a keeper cannot carry
the charge that a flip needs within a long time step (design notes, count
ring flipped in one time step). P0T and P1T, the phases of the top stages,
are NAND gates of the phase nodes with LOWN: equal to P0 and P1 in the
5.0 V range and held high in the 3.3 V range.

The clock_gen bench (`benches/clock_gen.sp`) drives it through kit buffers
into two cp_drivers and 7 fF of wire on P0 and P1 and one cp_driver and
5 fF on P0T and P1T, and checks the delay from CLK to every phase, the
top-stage phases against P0 and P1 while LOW is low and held once LOW has
risen, the edge at which BOOST rises and falls, every
phase edge against the enabled CLK edges, the shortest phase pulse, and the
leakage with RUN low. The clock_gen_sweep bench moves each polarity of a
PUMP edge across both CLK edges in 50 ps steps, from about 1 ns before
each to 1 ns after it, with RUN from the sequencer's own flip-flop, and
judges every phase edge, the shortest pulse and the latest edge after its
CLK edge. `make tolerance` runs the steady bench at ff_hot at the macro's
own charge tolerance, 1e-13, and at 1e-16 and pairs their phase edges (design notes,
charge tolerance pair). `make async` runs the clock generator with a PUMP
that has no breakpoints, whose edges drift across the whole CLK period, so
that the simulator takes PUMP edges in long steps as it does in the
macro's benches.

Every bench of the whole macro with the pump running (steady, psrr, wake,
pd_entry, their 3.3 V twins and the range-change decks) counts stray phase
edges from its waveforms (`python3 -m noa_lift.measure phases`): a P0 edge
whose PUMP was low from 1 ns before its CLK edge until the edge, a P1 edge
whose PUMP or BOOST was low so, the same for P0T and P1T with LOW high
counted as a low enable, and a second edge of a phase in one CLK
half-period, counted once RUN has been high for a whole CLK period. Each count is a row of at most 0
at every corner, and the steady bench's in every mismatch sample.

## Model

`model/` models the regulated pump in Python (the datasheet, section Model,
gives its equations). The model bench, `python3 -m model.bench`, makes its
own block runs at the corner that signoff gives it, in each range: one
half-pump open loop at 4.8 and 5.2 V with three stages, or at 3.1 and 3.5 V
with two stages and the bypass, the comparator's trip points and step
delays, and the divider's ratio and ramp at the range's tap. The runs go
through the sign-off's netlists, so the drawn cells come from their
extraction. It fits one model to each range, runs the steady and
steady_3v3 decks for the transistors' figures and prints `error` and
`error_3v3`, the model's mean output against the transistors' in percent,
with the model's own figures beside them. Row model_output holds the model's own mean output
within 4.85 to 5.15 V, so that a slip in a cell, which moves the model and
the transistors alike, is still caught (design review, R14).

`make records RUN=build/signoff/noa_lift` sweeps the model over load,
supply and supply frequency from the parameters of a finished sign-off run
and writes `doc/model_records.rst`. Every figure there is a model figure.

In the CI run of 45a9b9f the model's mean output lay within 0.095 %,
0.102 % and 0.098 % of the transistors' at tt, ss_cold and ff_hot in the
5.0 V range, and within 0.070 %, 0.026 % and 0.093 % in the 3.3 V range
(rows model_agreement and model_agreement_3v3, at most 1 %).

## Sequencer

`rtl/wake_seq.sv` holds eight flip-flops on one clock, which PD and READY
hold high through an OR gate, and one latch. A 3-bit shift register counts
the eight bias cycles by stepping through all eight of its states, and from
RUN on its two lower stages are the ABOVE synchroniser. Every output but LOW
comes from a flip-flop, DISCH through one inverter. LOW comes from the range
latch, which PD opens. It follows RANGE while PD is high and holds from the
fall of PD until PD rises again, so a short PD pulse in the same range
switches nothing, and a change of RANGE while the macro runs takes effect
only after the next power-down. No clocked sample of RANGE is taken after
release. `make rtl` maps the sequencer onto 20 kit cells with 306
transistors, the latch being a sky130_fd_sc_hd__dlxtp_1
(`build/rtl/wake_seq_gl.spice`). The wake and pd benches simulate that
netlist with RANGE held low by a kit buffer.

| Pin of wake_seq_gl, in order | Direction | Function |
|---|---|---|
| CLK | input | 50 MHz clock |
| PD | input | power-down, active high, asynchronous |
| ABOVE | input | VOUT above the upper trip point, from the comparator |
| RUN, PUMP_ON, BIAS_ON, DISCH, READY | output | wake-up order, as in the datasheet's section Wake-up and power-down |
| RANGE | input | output range, low for 5.0 V, high for 3.3 V |
| LOW | output | RANGE as latched at the last fall of PD, or RANGE itself while PD is high |
| VDD, VSS | supply | 1.8 V and ground |

You must keep two rules when you drive RANGE:

| Rule | Limit |
|---|---|
| PD high when RANGE changes, so that DISCH has emptied VOUT before the wake-up in the new range | at least 3 us |
| RANGE steady around the fall of PD | from 5 ns before to 5 ns after |

The flow's constraints hold PD to the latch's gate and RANGE to its data
input within 2 ns each inside the block, the data check including the
latch's setup time, so the second rule covers their skew with room to spare.

`benches/wake_seq_tb.sv` is a self-checking Icarus testbench around a
reference model of the wake-up order and the range latch. It drives PD,
ABOVE and RANGE with seeded random timing, with a PD pulse during each step
of the wake-up, and checks every output on every clock cycle, the
asynchronous return to power-down, and that the sequencer's clock stays
still under PD and once READY is high. RANGE changes with PD high, with PD
low and while READY is high, also within 0.5 ns outside either end of the
5 ns window around the fall of PD. One release in four comes 0.05 to 0.9 ns before a CLK
rise, which gives the sequencer a runt first edge. The bench checks LOW
against RANGE after every fall of PD and counts every change of LOW while PD
is low. `benches/wake_seq_reset_tb.sv` starts every flip-flop and the latch
unknown, applies PD with RANGE driven and counts unknown outputs.
`benches/logic_bench.py` runs both as the logic bench, on the RTL and on the
gate-level netlist that `rtl/synth.tcl` maps from it, with the kit's cell
models at unit delay. Its failures and unknown outputs are the sums over
both netlists. On the gates, where every flip-flop and the latch switch 1 ns
after their clock, gate or reset, the self-checking bench checks the return
to power-down 2 ns after PD rises instead of 1 ns.

`flow/run.sh` runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform
sky130hd) on wake_seq to a routed block, with the slow (ss, -40 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 % derate.
`benches/flow_bench.py` runs it as the flow bench and reads the routing and
antenna violations and the worst setup and hold slack from the flow's own
reports. The fast corner is the hold-worst of the kit's Liberty files inside
the macro's conditions, because the cells are fastest at -40 C. It is at
1.95 V, below the macro's 1.98 V, because the kit has no sky130_fd_sc_hd
Liberty at a higher supply.

In the CI run of 45a9b9f, with the range latch, the logic bench found no
failure on the RTL or the gates, the reset test found none of its 48
output bits unknown (24 on the RTL and 24 on the gates), and the flow
routed wake_seq with no routing or antenna violation, a worst setup slack
of 1.14 ns, on the path from RANGE to the latch's data input at the slow
corner, and a worst hold slack of 0.15 ns. On commit 14c8119 PD reached
the latch's gate with 1.49 ns of slack on its bound.

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project,
and each must turn a passing item into a failing one. The clean-clone CI
run of 45a9b9f caught all five:

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| driver_layout_standard_vt | one buffer PMOS of the driver drawn as standard Vt | lvs:cp_driver | LVS mismatch |
| header_width_dropped_zero | header switch entered as 120 um, not 1200 um | row header_resistance | 205.3 ohm at ss_cold |
| divider_tap_moved_up | the 5.0 V tap moved up one unit, 18 above it and 7 below | row model_output | 4.479 V at ss_cold |
| divider_taps_swapped | the two taps swapped at the selector of FB | row divider_ratio | 0.3603 at ss_cold |
| release_sync_stage_dropped | BIAS_ON and DISCH from the first stage of the release synchroniser | row logic_bench | 1,195 failed checks, RTL and gates |

## Using the project

The project needs these tools on the path: `ngspice`, `xschem`, `magic`,
`netgen`, `klayout`, `yosys`, `iverilog`, `openroad` and `signoff`, and the
stock OpenROAD flow in `$FLOW_HOME`. `signoff` is the sign-off command of this
machine, which judges every figure against the specification. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, and the macro is not signed off.

The Python packages are listed in `requirements.txt` (numpy, scipy,
matplotlib and pytest), and `make setup` installs them.

Run the main job, the wake bench at the typical corner:

    make setup wake

It simulates the whole macro from PD release to regulation in one ngspice
run on one core, which took 384 s (6 min) in the CI run of 45a9b9f, with up
to eight runs at once, and prints nothing between its command line and its
figures. Its waveforms go to `build/sim/wake_tt/spec/wake/tt/`.

Run the checks that CI runs, as CI runs them:

    .ci/run

`make bench BENCH=steady CORNER=ss_cold` runs one bench at one corner.
`make check` builds everything and runs the tests, the whole sign-off and
`make mim-coupling`, the stand-in of the tool row on the MIM coupling.

On this machine's 8 cores, `.ci/run` on a clean clone of commit 45a9b9f
with an empty HOME took 2183 s (36 min), over the aim of 30 minutes. The
sign-off of the macro took 1459 s for its benches and 488 s for its
planted faults. Summed over runs, the benches of both ranges took
11,377 s of elapsed time and the faults 1,321 s, 12,698 s in all, against
the budget of 10,800 s for both ranges. The longest run, the wake bench at
tt, took 384 s, inside the 600 s that a run may take. Each run uses one
thread, so elapsed time summed over runs stands for CPU time on a loaded
machine.

The levers taken, each measured on one deck before it counted (design
notes, charge and current tolerances): chgtol 1e-13 and abstol 1e-11 in
every whole-macro transient, which took 43 % off a steady run at ss_cold,
and in the PUMP sweep, 40 %; and the 3.3 V wake deck ends at 6.2 us, 3 us
before the 5.0 V one, because it settles in 3.6 us at ss_cold. Tried and
not taken: a largest step of 1 or 2 ns in the steady deck (8 % and 2 %),
gear integration (slower), trtol 14 or 20 and reltol 1.5e-3 or 2e-3 on
top of the tolerances (under 2 % fewer points), and the tolerances in the
pump deck, which moved its reverse share twofold. What is left over the
budget is set by counts, not by the decks: the mismatch rows of the mean
output run the steady deck 54 times in the two ranges (4,104 s), the pd
bench runs at two temperatures at each corner (859 s), and the planted
divider fault reruns the model bench, with its two steady runs, at three
corners (1,225 s). A further cut needs fewer devices in every time point,
which is the work of drawing the remaining blocks.

Each bench's elapsed time in the run of 45a9b9f, typed out by
`scripts/bench_times.py`, with up to 8 runs at once. Where a corner has
several runs (mismatch samples, temperatures, ranges), the figure is their
sum.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| assist | not run | 67 s | 76 s |
| clock_gen | 112 s | 125 s | 124 s |
| clock_gen_sweep | 185 s (2 runs) | 189 s (2 runs) | 212 s (2 runs) |
| comparator | 116 s (9 runs) | 13 s | 12 s |
| cp_bypass | 2 s | 2 s | 2 s |
| device_voltage | not run | not run | 80 s (2 runs) |
| discharge | 2 s | 2 s | 2 s |
| divider | 18 s | 19 s | 18 s |
| divider_3v3 | 19 s | 20 s | 22 s |
| divider_select | 5 s | 5 s | 5 s |
| divider_start | 7 s | 6 s | 8 s |
| driver | 6 s | 4 s | 4 s |
| flow | 57 s | not run | not run |
| header | 0 s | 0 s | 0 s |
| logic | 2 s | not run | not run |
| model | 265 s | 264 s | 263 s |
| pd | 301 s (2 runs) | 280 s (2 runs) | 278 s (2 runs) |
| pd_3v3 | not run | not run | 151 s |
| pd_entry | 120 s | 118 s | 116 s |
| pd_pulse_3v3 | not run | not run | 104 s |
| psrr | 125 s | 123 s | 108 s |
| psrr_3v3 | 111 s | 112 s | 116 s |
| pump | not run | 100 s | 102 s |
| pump_3v3 | not run | 110 s | 108 s |
| range_down | not run | not run | 252 s |
| range_up | not run | not run | 224 s |
| steady | 683 s (9 runs) | 692 s (9 runs) | 734 s (9 runs) |
| steady_3v3 | 678 s (9 runs) | 703 s (9 runs) | 614 s (9 runs) |
| wake | 384 s | 351 s | 379 s |
| wake_3v3 | 243 s | 270 s | 247 s |

The drawn core's configuration, run first, took under a minute in all:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| plate_edge | 3 s | 4 s | 4 s |
| stage_current | 1 s | 1 s | 1 s |
| stage_top_current | 1 s | 1 s | 2 s |

Every run stays inside half of its time-out: the wake bench has 60 minutes
and every other run 30. `make crossings` runs the block benches at the
corner crossings, `make tolerance` the charge tolerance pair of the steady
bench, and `make mismatch-comparator`, `mismatch-divider` and
`mismatch-steady` the mismatch spreads at tt (64, 64 and 8 samples), all
outside CI (design notes).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, each device with the reason for its size beside it, and the script that types out the clock generator's schematic |
| `layout/` | Magic scripts that draw cp_stage, cp_stage_top and cp_driver |
| `netlist/` | hand-written SPICE above the leaves: half-pump and core |
| `rtl/` | wake_seq in SystemVerilog and its Yosys script |
| `flow/` | configuration, constraints and run script of the stock OpenROAD flow for wake_seq |
| `benches/` | every bench of the sign-off and the stress bench of `make async`: the ngspice decks, the sequencer's Icarus testbenches, and the logic, flow and assist command benches |
| `model/` | the Python model of the regulated pump, its block decks and its records |
| `noa_lift/` | Python measurements used by the benches |
| `signoff/` | sign-off configurations of the macro and the drawn core, the locked limits and the pending list |
| `crossings/` | the block benches at the corner crossings, run outside CI by `make crossings` |
| `mim/` | the runs without the doubled MIM coupling of the extraction, `make mim-coupling`, which CI runs as the stand-in of a tool row |
| `tolerance/` | the steady bench at two charge tolerances and the pairing of their phase edges, `make tolerance`, outside CI |
| `stress/` | the clock generator against PUMP edges with no breakpoints, `make async`, outside CI |
| `mismatch/` | mismatch spreads of single benches at tt, `make mismatch-comparator` and its kin, outside CI |
| `scripts/` | the scripts that write the gate-level netlist and type out tables and plots |
| `tests/` | tests of the Python code, and the planted faults |
| `doc/` | datasheet, model records, design review table, design notes, and the plots and pictures of the datasheet |
