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
clean clone of commit 9aec035 on 2026-12-25, unless another run is named.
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

The table gives each row of the specification at the typical corner (tt:
1.8 V, 27 C) and its smallest and largest figure over the three corners tt,
ss_cold (ss, 1.62 V, -40 C, resistors and capacitors low) and ff_hot (ff,
1.98 V, 105 C, resistors and capacitors high). The mismatch row spans the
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
     - 1.981 us
     - 3.071 us
     - 6.382 us
     - extraction
   * - READY high after PD release
     - ≤ 8 us
     - 2.08 us
     - 3.221 us
     - 6.721 us
     - extraction
   * - Highest output during wake-up
     - ≤ 5.3 V
     - 5.003 V
     - 5.018 V
     - 5.029 V
     - extraction
   * - Regulated output after wake-up
     - ≥ 4.85 and ≤ 5.15 V
     - 4.989 V
     - 5 V
     - 5.007 V
     - extraction
   * - Mean output at 20 uA
     - ≥ 4.85 and ≤ 5.15 V
     - 4.993 V
     - 4.999 V
     - 5.001 V
     - extraction
   * - Mean output at 20 uA, mean and 3 sigma over mismatch
     - ≥ 4.85 and ≤ 5.15 V
     - 4.954 V
     - 4.964 to 5.035 V
     - 5.035 V
     - extraction
   * - Output ripple at 20 uA over 2 us
     - ≤ 40 mV
     - 19.91 mV
     - 19.91 mV
     - 26.32 mV
     - extraction
   * - 1 MHz output component for 100 mV peak to peak at 1 MHz on VDD
     - ≤ 10 mV
     - 0.9525 mV
     - 1.191 mV
     - 3.915 mV
     - extraction
   * - Supply current at 20 uA load
     - ≤ 300 uA
     - 185.6 uA at ff_hot, outside the row's corner
     - 204.3 uA
     - 248.1 uA at ss_cold, outside the row's corner
     - extraction
   * - Power efficiency at 20 uA load
     - ≥ 50 %
     - 27.19 %
     - 27.19 %
     - 27.19 %
     - extraction
   * - Power-down supply current, CLK running
     - ≤ 1 uA
     - 0.0008765 uA
     - 0.001085 to 0.01038 uA
     - 0.03737 uA
     - extraction

The efficiency goal of 50 % is a stretch goal and is not met. The comparator
and its bias draw 46.3 uA at tt on their own (comparator bench of the
same run), so the efficiency stays near 27 % at tt.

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
   ff_hot, from the wake bench of the clean-clone CI run of 9aec035
   (extraction of the pump core).

.. figure:: figures/ripple_ff_hot.png

   One microsecond of the regulated output at 20 uA at ff_hot, where the
   charge packets are largest, from the steady bench of the clean-clone CI
   run of 9aec035 (extraction of the pump core).

Layout
------

The pump core is drawn in Magic from the kit's device generators: the two
stage cells and the plate driver, which the macro repeats four, two and six
times. Each is DRC clean in the kit's KLayout deck and in Magic, and matches
its schematic in LVS. The header, clock generator, comparator, divider and
discharge switch are not drawn yet, so the macro's outline is not fixed.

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
of the clean-clone CI run of 9aec035.

The wiring capacitance of each stage holds 29.3 fF across each of its two
MIM devices, from the metal 4 plate that the kit's generator draws over the
MIM top plate. Magic takes that plate as metal 4 over the metal 3 bottom
plate, although the kit's model already holds the capacitance between the
two plates, so all but 0.12 fF of it is counted twice. The sign-off
simulates the extraction as it stands, with pump capacitors 4.4 % larger
than the model alone at nominal. With the doubled part taken out, both
half-pumps give 5.450 V open loop at 25 uA at ss_cold (5.495 V from the
sign-off's extraction, limit 5.15 V), and the ripple at 20 uA at ff_hot is
26.5 mV (26.3 mV, limit 40 mV). Both pairs of figures come from one run of
``make -j2 mim-coupling`` on 2026-12-25 on the design of commit 9aec035,
and the design notes give the cause in detail.

.. figure:: figures/cp_stage.png

   cp_stage, stages 1 and 2 of each half-pump.

.. figure:: figures/cp_stage_top.png

   cp_stage_top, stage 3 with its assist PMOS.

.. figure:: figures/cp_driver.png

   cp_driver, the plate driver of one stage.

Model
-----

``model/`` holds a model of the regulated pump in Python. Each half-pump is
a Thevenin source whose open-circuit voltage is VDD plus three times the
plate swing scaled by a stage's top-plate gain, and the plate swing is VDD
less what the driver loses into the bottom plate. Its resistance comes from
one half-pump held at 4.8 V and at 5.2 V with every edge enabled. The
supply current per edge (drivers and bottom plates) and per delivered
charge comes from the same runs. The comparator has an offset, a hysteresis,
a supply coefficient and a delay that falls with the overdrive, from slow
ramps at two supplies and steps of 2 mV and 10 mV. The divider is its
static ratio, with the capacitors' ratio at once and a first-order lag to
the static one, fitted to a 7 V/us ramp. An event loop delivers a packet on
every enabled clock edge, applies the eight-edge rule for the second
half-pump, and gives the mean output, the ripple, the wake-up time and the
output component for a sine on VDD.

The model bench makes these block runs at each corner through the same
netlists as the sign-off, so the drawn cells come from their extraction,
and runs the steady bench for the transistors' figure. The model's mean
output must lie within 1 % of the transistors' at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Error
     - Model ripple
     - Model wake-up
   * - tt
     - 4.9989 V
     - 4.9942 V
     - 0.095 %
     - 23.9 mV
     - 2.23 us
   * - ss_cold
     - 4.9935 V
     - 4.9882 V
     - 0.105 %
     - 24.4 mV
     - 4.55 us
   * - ff_hot
     - 5.0008 V
     - 4.9961 V
     - 0.095 %
     - 30.3 mV
     - 1.55 us

Only the mean output is bound. The model's ripple lies 3 to 4 mV above
the transistors' (19.9, 21.2 and 26.3 mV at tt, ss_cold and ff_hot). Its
wake-up is shorter than the transistors' (3.07, 6.38 and 1.98 us), because
the Thevenin fit near 5 V understates what the pump loses at a low output.
Its 1 MHz output component (0.35, 3.12 and 2.33 mV) is of the same order
as the transistors' (1.19, 3.92 and 0.95 mV). The model carries the supply
only through the pump's open-circuit voltage and the comparator's trip
points, so treat this figure as an estimate.

Sweeps too long for CI come from the model, with ``make records RUN=...``
on a finished sign-off run. ``doc/model_records.rst`` holds them for the
clean-clone CI run of 9aec035: the output against load current from 0 to
40 uA, against VDD from 1.62 to 1.98 V, and the output component against
the frequency of a 100 mV peak-to-peak sine on VDD from 10 kHz to 10 MHz. The supply record
takes the block runs at each corner's own supply, and the model's equations
carry them to the other supplies.

.. figure:: figures/model_load.png

   Model: mean output against load current at the three corners, from the
   model bench's parameters of the clean-clone CI run of 9aec035.

.. figure:: figures/model_supply.png

   Model: mean output against VDD at 20 uA, from the same parameters.

The plots are written by ``make datasheet RUN=...`` (``scripts/datasheet_plots.py``)
from one finished sign-off run, and the layout pictures by ``make figures``.
