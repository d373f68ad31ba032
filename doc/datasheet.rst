noa-lift datasheet
==================

noa-lift is a SKY130 hard macro that biases the photodiode of an optical
receiver. It lifts the 1.8 V core supply to a regulated 5.0 V at a 20 uA
load, and it has a power-down pin and a defined wake-up. Two half-pumps of
three cross-connected voltage doublers each, in deep n-well with assist PMOS
in the top stage, run from a 50 MHz clock. A continuous-time comparator with
hysteresis compares a divided copy of the output with the 1.2 V reference
and skips clock edges while the output is high enough. The second half-pump
joins only after eight enabled edges in a row, which happens during wake-up
and at the weak corners. A small sequencer takes the macro out of power-down
in a fixed order and raises READY at the first regulation event.

::

    VDD ──┬─► cp_header ─┬─► half-pump 0: cp_stage ─► cp_stage ─┬─► cp_stage_top ─┬─► VOUT
          │      ▲       │                              V2 ──────┴─► cp_bypass ───┤   50 pF, 20 uA
          │   PUMP_ON    └─► half-pump 1: the same                                │
          │                  cp_driver on P0 (stages 1, 2) and P0T (stage 3)      ├─ divider ─► FB
    CLK ──┴─► clock_gen ──► P0, P0T (every enabled edge), P1, P1T (with BOOST)    └─ discharge ◄─ DISCH
                ▲ PUMP, RUN, LOW                                 comparator(FB, VREF) ─► PUMP, ABOVE
    PD, RANGE ──► wake_seq ──► RUN, PUMP_ON, BIAS_ON, DISCH, READY, LOW
                ▲ ABOVE

RANGE selects the output range, 5.0 V or 3.3 V. In the 3.3 V range the
divider passes its ninth tap of 25 to the comparator instead of its sixth,
each half-pump's top stage stands still, and a bypass switch joins the
second stage straight to VOUT, so each half-pump runs two stages. The
output then regulates at 3.333 V, 1 % above 3.3 V, from the same fixed
resistor chain.

Every figure on this page comes from the ``signoff run`` of ``.ci/run`` on a
clean clone of commit 45a9b9f on 2026-12-26, unless another run is named.
The pump stages and their plate drivers (cp_stage, cp_stage_top, cp_driver)
are simulated from their Magic extraction in every bench that holds them,
and the header, clock generator, comparator, divider and discharge switch
from their schematics. Each table and plot says whether a figure comes from
the extraction, the schematic or the model. "Extraction" means that the
pump core came from its extraction and the other blocks from their
schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 58

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - supply of the whole macro, sequencer included
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VOUT
     - output
     - 5.0 V or 3.333 V
     - regulated output, for 20 uA and 50 pF, in the range that RANGE selects
   * - VREF
     - input
     - 1.2 V
     - reference, drives gates only
   * - CLK
     - input
     - CMOS
     - 50 MHz clock, may keep running in power-down
   * - PD
     - input
     - CMOS
     - power-down, active high, asynchronous
   * - READY
     - output
     - CMOS
     - high from the first regulation event until PD rises
   * - RANGE
     - input
     - CMOS
     - output range, low for 5.0 V and high for 3.3 V, taken while PD is
       high and held from the fall of PD

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     - fed through at most 1 ohm
   * - Temperature
     - -40 to 105 C
     -
   * - Load on VOUT
     - 20 uA, 50 pF
     - a photodiode whose current falls to zero below 0.3 V
   * - Clock
     - 50 MHz
     - from a standard cell with real edges
   * - Reference
     - 1.2 V
     - through up to 1 kohm

Electrical characteristics
--------------------------

The first table gives each row of the specification in the 5.0 V range at
the typical corner (tt: 1.8 V, 27 C) and its smallest and largest figure
over the three corners tt, ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors low) and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors
high). The mismatch row spans the
mean less and plus three sigma of 8 fixed-seed samples at each corner. The
power-down current is taken at -40 C and 105 C at each process corner. The
table was typed out from that run by ``scripts/results_table.py
--datasheet``. The specification sets the supply current at the typical
corner only, and the steady bench measures it at every corner, so its
minimum and maximum come from ss_cold and ff_hot of the same run, outside
the row's corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - At tt
     - Max
     - Source
   * - Output within 2% of final after PD release
     - ≤ 8 us
     - 1.912 us
     - 2.912 us
     - 5.963 us
     - extraction
   * - READY high after PD release
     - ≤ 8 us
     - 2.02 us
     - 3.06 us
     - 6.281 us
     - extraction
   * - Highest output during wake-up
     - ≤ 5.3 V
     - 5.005 V
     - 5.013 V
     - 5.013 V
     - extraction
   * - Regulated output after wake-up
     - ≥ 4.85 and ≤ 5.15 V
     - 4.992 V
     - 4.996 V
     - 4.998 V
     - extraction
   * - Mean output at 20 uA
     - ≥ 4.85 and ≤ 5.15 V
     - 4.994 V
     - 4.999 V
     - 5.001 V
     - extraction
   * - Mean output at 20 uA, mean and 3 sigma over mismatch
     - ≥ 4.85 and ≤ 5.15 V
     - 4.975 V
     - 4.983 to 5.009 V
     - 5.009 V
     - extraction
   * - Output ripple at 20 uA over 2 us
     - ≤ 40 mV
     - 20.84 mV
     - 20.84 mV
     - 26.79 mV
     - extraction
   * - 1 MHz output component for 100 mV peak to peak at 1 MHz on VDD
     - ≤ 10 mV
     - 0.9456 mV
     - 1.113 mV
     - 5.023 mV
     - extraction
   * - Supply current at 20 uA load
     - ≤ 300 uA
     - 221.5 uA
     - 221.5 uA
     - 221.5 uA
     - extraction
   * - Power efficiency at 20 uA load
     - ≥ 50 %
     - 25.08 %
     - 25.08 %
     - 25.08 %
     - extraction
   * - Power-down supply current, CLK running
     - ≤ 1 uA
     - 0.0009084 uA
     - 0.001091 to 0.01072 uA
     - 0.03876 uA
     - extraction

The efficiency goal of 50 % is a stretch goal and is not met. The comparator
and its bias draw 43.3 to 51.8 uA at tt on their own, the larger with its
output at pump (comparator bench of the same run), so the efficiency stays
near 25 % at tt.

In the 3.3 V range the output regulates at 3.333 V, the ninth tap of the
fixed chain of 25 units, 1 % above 3.3 V and well inside the row's
3.201 to 3.399 V. Each half-pump runs two stages there, and the same rows
hold:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - At tt
     - Max
     - Source
   * - Output within 2% of final after PD release, 3.3 V range
     - ≤ 8 us
     - 1.292 us
     - 1.891 us
     - 3.552 us
     - extraction
   * - READY high after PD release, 3.3 V range
     - ≤ 8 us
     - 1.36 us
     - 1.98 us
     - 3.721 us
     - extraction
   * - Highest output during wake-up, 3.3 V range
     - ≤ 3.5 V
     - 3.343 V
     - 3.344 V
     - 3.351 V
     - extraction
   * - Regulated output after wake-up, 3.3 V range
     - ≥ 3.201 and ≤ 3.399 V
     - 3.331 V
     - 3.334 V
     - 3.337 V
     - extraction
   * - Mean output at 20 uA, 3.3 V range
     - ≥ 3.201 and ≤ 3.399 V
     - 3.331 V
     - 3.333 V
     - 3.336 V
     - extraction
   * - Mean output at 20 uA, mean and 3 sigma over mismatch, 3.3 V range
     - ≥ 3.201 and ≤ 3.399 V
     - 3.318 V
     - 3.323 to 3.339 V
     - 3.342 V
     - extraction
   * - Output ripple at 20 uA over 2 us, 3.3 V range
     - ≤ 40 mV
     - 17.65 mV
     - 17.65 mV
     - 25.38 mV
     - extraction
   * - 1 MHz output component for 100 mV peak to peak at 1 MHz on VDD, 3.3 V range
     - ≤ 10 mV
     - 0.6186 mV
     - 1.679 mV
     - 1.679 mV
     - extraction
   * - Supply current at 20 uA load, 3.3 V range
     - ≤ 300 uA
     - 164.9 uA
     - 164.9 uA
     - 164.9 uA
     - extraction

The power-down current with RANGE high, so with the 3.3 V range's levels
latched, is 0.0399 uA at ff_hot and 105 C, where leakage is largest
(pd_3v3 bench).

Wake-up and power-down
----------------------

While PD is high, the discharge switch holds VOUT at 0 V, and the pump, its
clock and the comparator bias are off. The sequencer's clock is blocked, so
the macro draws leakage only, even with CLK running. When PD falls, the
macro starts in this order, in CLK cycles of 20 ns:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Step
     - Time from PD low
   * - Release synchronised, DISCH low, BIAS_ON high
     - 2 cycles (the first edge may be a runt)
   * - PUMP_ON high
     - 8 cycles later
   * - RUN high, the pump starts
     - 1 cycle later
   * - READY high
     - 3 rising edges after the comparator first reports VOUT above its
       upper trip point
   * - Sequencer clock stopped
     - with READY

ABOVE is ignored until RUN is high, so READY can only follow a trip that the
comparator makes while the pump runs. When PD rises, every output returns to
its power-down level at once, without a clock edge, and VOUT falls below
0.1 V within 4 us.

Changing the range
~~~~~~~~~~~~~~~~~~

The macro takes RANGE while PD is high and holds it from the fall of PD
until PD rises again, so a change of RANGE while the macro runs takes
effect after the next power-down, and a short PD pulse with RANGE
unchanged switches nothing. You must keep two rules:

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Rule
     - Limit
   * - PD high when RANGE changes, so that VOUT has been discharged and
       READY in the new range means VOUT is inside it
     - at least 3 us
   * - RANGE steady around the fall of PD
     - from 5 ns before to 5 ns after

After a shorter PD from the 5.0 V range into the 3.3 V range, VOUT falls to
3.3 V only at the load's rate, about 0.4 V/us, and READY may come before
it is there.

PD must be held high while VDD rises and until VDD is within its range. The
sequencer has no power-on reset of its own, so its flip-flops start in
arbitrary states, and one of those states reports READY with the pump
stopped. The first wake-up starts when PD falls. If PD is tied low, the
macro is not guaranteed to start.

.. figure:: figures/wake.png

   VOUT (solid) and READY (dashed) after PD falls, at tt, ss_cold and
   ff_hot, in the 5.0 V range (wake bench) and the 3.3 V range (wake_3v3
   bench) of the clean-clone CI run of 45a9b9f (extraction of the pump
   core). The 3.3 V run ends at 6.2 us.

.. figure:: figures/ripple_ff_hot.png

   One microsecond of the regulated output at 20 uA at ff_hot, where the
   charge packets are largest, from the steady bench of the clean-clone CI
   run of 45a9b9f (extraction of the pump core).

Layout
------

The pump core is drawn in Magic from the kit's device generators: the two
stage cells and the plate driver, which the macro repeats four, two and six
times. Each is DRC clean in the kit's KLayout deck and in Magic, and matches
its schematic in LVS. The header, clock generator, comparator, divider,
discharge switch and top-stage bypass are not drawn yet, so the macro's
outline is not fixed.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - Cell
     - Area
     - Copies
     - Wiring capacitance
   * - cp_stage
     - 1570.7 um2
     - 4
     - 119.5 fF
   * - cp_stage_top
     - 1854.8 um2
     - 2
     - 154.5 fF
   * - cp_driver
     - 298.7 um2
     - 6
     - 76.9 fF

The drawn cells take 11785 um2 in all before placement. Areas and
wiring capacitances are signoff's figures in the drawn core's configuration
of the clean-clone CI run of 45a9b9f.

The wiring capacitance of each stage holds 29.3 fF across each of its two
MIM devices, from the metal 4 plate that the kit's generator draws over the
MIM top plate. Magic takes that plate as metal 4 over the metal 3 bottom
plate, although the kit's model already holds the capacitance between the
two plates, so all but 0.12 fF of it is counted twice. The sign-off
simulates the extraction as it stands, with pump capacitors 4.4 % larger
than the model alone at nominal. With the doubled part taken out, both
half-pumps give 5.454 V open loop at 25 uA at ss_cold (5.498 V from the
sign-off's extraction, limit 5.15 V), and the ripple at 20 uA at ff_hot is
28.5 mV (26.8 mV, limit 40 mV). In the 3.3 V range they give 4.221 V
(4.249 V, limit 3.40 V) and 25.4 mV (25.4 mV). The figures come from
``make -j4 mim-coupling`` in the clean-clone CI run of 45a9b9f, and the
design notes give the cause in detail.

.. figure:: figures/cp_stage.png

   cp_stage, stages 1 and 2 of each half-pump.

.. figure:: figures/cp_stage_top.png

   cp_stage_top, stage 3 with its assist PMOS.

.. figure:: figures/cp_driver.png

   cp_driver, the plate driver of one stage.

Model
-----

``model/`` holds a model of the regulated pump in Python. Each half-pump is
a Thevenin source whose open-circuit voltage is VDD plus the number of its
running stages times the plate swing scaled by a stage's top-plate gain,
and the plate swing is VDD less what the driver loses into the bottom
plate. Its resistance comes from one half-pump held at two output voltages
with every edge enabled: 4.8 and 5.2 V with three stages for the 5.0 V
range, 3.1 and 3.5 V with two stages and the bypass for the 3.3 V range.
The supply current per edge (drivers and bottom plates) and per delivered
charge comes from the same runs. The comparator has an offset, a
hysteresis, a supply coefficient and a delay that falls with the
overdrive, from slow ramps at two supplies and steps of 2 mV and 10 mV.
The divider is its static ratio at the range's tap, with the capacitors'
ratio at once and a first-order lag to the static one, fitted to a
7 V/us ramp. An event loop delivers a packet on every enabled clock edge,
applies the eight-edge rule for the second half-pump, and gives the mean
output, the ripple, the wake-up time and the output component for a sine
on VDD.

The model bench makes these block runs at each corner through the same
netlists as the sign-off, so the drawn cells come from their extraction,
and runs the steady benches of both ranges for the transistors' figures.
The model's mean output must lie within 1 % of the transistors' at each
corner in each range (clean-clone CI run of 45a9b9f):

.. list-table::
   :header-rows: 1

   * - Range, corner
     - Transistors
     - Model
     - Error
     - Model ripple
     - Model wake-up
   * - 5.0 V, tt
     - 4.9988 V
     - 4.9940 V
     - 0.095 %
     - 23.8 mV
     - 2.17 us
   * - 5.0 V, ss_cold
     - 4.9938 V
     - 4.9887 V
     - 0.102 %
     - 24.4 mV
     - 4.36 us
   * - 5.0 V, ff_hot
     - 5.0008 V
     - 4.9959 V
     - 0.098 %
     - 30.7 mV
     - 1.51 us
   * - 3.3 V, tt
     - 3.3330 V
     - 3.3307 V
     - 0.070 %
     - 19.9 mV
     - 1.73 us
   * - 3.3 V, ss_cold
     - 3.3307 V
     - 3.3298 V
     - 0.026 %
     - 21.7 mV
     - 3.10 us
   * - 3.3 V, ff_hot
     - 3.3365 V
     - 3.3334 V
     - 0.093 %
     - 29.0 mV
     - 1.18 us

Only the mean output is bound. The model's ripple lies up to 4 mV above
the transistors' in both ranges (20.8, 21.4 and 26.8 mV at tt, ss_cold and
ff_hot in the 5.0 V range, 17.7, 20.6 and 25.4 mV in the 3.3 V range). Its
wake-up is shorter than the transistors' (2.91, 5.96 and 1.91 us, and 1.89,
3.55 and 1.29 us), because a Thevenin fit near the regulated output
understates what the pump loses at a low output. Its 1 MHz output
component (0.67, 1.69 and 2.42 mV, and 0.74, 0.50 and 1.22 mV) is of the
same order as the transistors' (1.11, 5.02 and 0.95 mV, and 1.68, 1.26 and
0.62 mV). The model carries the supply only through the pump's
open-circuit voltage and the comparator's trip points, so treat this
figure as an estimate. The two-stage fit near 3.3 V is a straight line
through two points, whose open-circuit voltage is where that line meets
zero current, not the pump's own, so use it only near 3.3 V.

Sweeps too long for CI come from the model, with ``make records RUN=...``
on a finished sign-off run. ``doc/model_records.rst`` holds them for the
clean-clone CI run of 45a9b9f in both ranges: the output against load
current from 0 to 40 uA, against VDD from 1.62 to 1.98 V, and the output
component against the frequency of a 100 mV peak-to-peak sine on VDD from
10 kHz to 10 MHz. The supply record takes the block runs at each corner's
own supply, and the model's equations carry them to the other supplies.

.. figure:: figures/model_load.png

   Model: mean output against load current at the three corners, 5.0 V
   range solid and 3.3 V range dashed, from the model bench's parameters of
   the clean-clone CI run of 45a9b9f.

.. figure:: figures/model_supply.png

   Model: mean output against VDD at 20 uA in both ranges, from the same
   parameters.

The plots are written by ``make datasheet RUN=...`` (``scripts/datasheet_plots.py``)
from one finished sign-off run, and the layout pictures by ``make figures``.
