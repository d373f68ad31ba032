Design review
=============

The plan of the macro was reviewed against the specification before any
circuit was drawn, and a second review of the plan followed. The table
gives each fault that was shown with a failing case, how it was fixed, and
the bench or row that covers it now. Figures are from the ``signoff run`` of
``.ci/run`` on a clean clone of commit d7b3cfd, with the pump stages and
drivers from their extraction and the other blocks from their schematics,
unless another run is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - R1
     - The top stage's assist PMOS had its gate on the stage-2 node of its own
       phase. While the node delivers, the assist sees about one VDD between
       source and gate and returns the packet into stage 2, so at ss_cold the
       output cannot pass about 3 x VDD = 4.86 V.
     - serious
     - Each assist gate is driven by a small inverter between its own stage-3
       node and the stage-2 node of the same phase, switched by the opposite
       stage-3 node (cp_stage_top).
     - assist bench, charge returned through the assist PMOS as a share of
       the delivered charge, from device currents on the top stage's
       schematic: 0.55 % at ss_cold and 0.17 % at ff_hot (row
       assist_reverse, at most 1 %), with the assist at 1 x 1 um after three
       attempts (design notes). Row pump_strength: both half-pumps give 5.47 V
       at 25 uA at ss_cold, above the 4.86 V ceiling of the fault. Rows
       vout_mean and wake at ss_cold.
   * - R2
     - One fixed pump has no window between the strength needed at ss_cold and
       the packet allowed at ff_hot.
     - serious
     - Two equal half-pumps. The second joins after eight consecutive enabled
       edges (BOOST) and leaves at the first skipped edge.
     - pump bench: both half-pumps give 5.47 V at 25 uA at ss_cold (row
       pump_strength, at least 5.15 V). One half-pump gives 0.66 pC per
       half-period at ff_hot, above the plan's 0.5 pC because the pump
       capacitors grew to 0.67 pF (design notes, pump too weak at ss_cold).
       The ripple row holds at ff_hot with 27.0 mV (19.5 mV at tt).
   * - R3
     - Non-overlapping plate clocks turn on the output PMOS of the other node
       with both plates low, and the input NMOS with both high, so charge
       flows back on every edge.
     - serious
     - One driver per stage drives both plates from one input with
       complementary edges. The non-overlap stays inside each output inverter.
     - driver bench, rows driver_skew_up, driver_skew_down and driver_edge at
       every corner: crossings from -7.1 to 81.4 ps, edges at most 82.7 ps
       (ss_cold). plate_edge bench of the drawn core, row plate_skew on the
       driver alone: at most 88.2 ps (ff_hot). pump bench, row pump_reverse at
       ff_hot: 2.8 % of the delivered charge flows back out of VOUT
       (displacement current included). The charge that flows back through
       the output PMOS themselves, from device currents in the assist bench
       on the top stage's schematic, is 0.26 % at ss_cold and 0.66 % at
       ff_hot.
       The shares recorded before were read with a 0.5 ns trapezoidal step,
       which rang on the plate edges (design notes, reverse shares set by the
       time step). The ripple and supply_current rows.
   * - R4
     - With the deep n-well on the stage output, the n+/p-well/deep n-well NPN
       carries charge from the output backwards when a node undershoots its
       p-well.
     - serious
     - The NMOS p-well and its deep n-well are tied to the stage input. The
       PMOS n-wells stay on the stage output.
     - LVS of the drawn core (``signoff run signoff/drawn.toml``): the
       deep n-well of cp_stage and of cp_stage_top is on IN, each with its
       n-well ring and ties on IN, the PMOS n-wells on OUT, and the p-well
       pockets of the top stage's gate inverters on A2 and B2. The pump
       bench's undershoot of the first stage's node below its input is 689 mV
       at ff_hot and 297 mV at ss_cold.
   * - R5
     - The ripple budget added up to more than 40 mV, and a delay quoted for a
       step does not apply to the slow ramps on which the comparator decides.
     - serious
     - Per-edge gating, hysteresis at FB near 1.5 mV, comparator delay at most
       5 ns for a 2 mV step and at most 10 ns on both ramps.
     - comparator bench, rows comparator_delay_fall, _rise, _step, _hysteresis
       at every corner and comparator_offset over mismatch at tt: delays on
       the falling ramp 6.5 ns at tt and 8.8 ns at ss_cold, on the rising ramp
       5.8 and 6.6 ns, for the step 3.8 to 4.1 ns; hysteresis 1.70 to 2.34 mV;
       offset from -7.6 to +6.8 mV (mean and 3 sigma of 8 samples). The
       crossings of the ranges, run outside CI, give at most 9.6 ns on the
       falling ramp and 4.7 ns for the step (design notes). The ripple row.
   * - R6
     - The sequencer's flip-flops, clocked in power-down, would draw about 10
       uA, and a pd bench with the sequencer in d_cosim would not see it.
     - serious
     - PD blocks the sequencer's clock at one gate. The pd bench, and now the
       wake bench too, use the sequencer's gate-level netlist as the kit's
       transistors. The driver
       output stages use hvt PMOS.
     - Row pd_current at every corner at -40 C and 105 C: from 0.0009 uA
       (ss_cold, -40 C) to 0.049 uA (ff_hot, 105 C), 0.012 uA at tt and 105 C.
       Row pd_current_drawn holds every one of those figures above zero, so
       that integration error cannot pass as low leakage. Row driver_leakage
       at every corner. A standard-Vt PMOS drawn in a driver buffer is caught
       by the LVS of cp_driver (planted layout fault).
   * - R7
     - Wide res_xhigh_po units carry several pF to substrate, so on the
       wake-up ramp FB lags VOUT by about 1.6 V and the first trip comes far
       above 5.3 V.
     - serious
     - Units 1.41 um wide, and speed-up and matching capacitors sized so that
       FB lags by at most 0.15 V on the fastest ramp.
     - divider bench on a 7 V/us ramp, row divider_lag at every corner: -0.026
       to -0.029 V, FB slightly ahead of VOUT. Row wake_peak at every corner:
       5.004 to 5.030 V, the highest at ff_hot.
   * - R8
     - The efficiency goal of 50% leaves about 27 uA beside the pump, far
       below the comparator's bias.
     - minor
     - None. The stretch row is expected unmet.
     - Row efficiency at tt, printed: 27.0 %.
   * - R9
     - The CI run would have taken about 94 minutes on 2 cores.
     - minor
     - Settling cut to 0.5 us, and no planted fault on the mismatch row.
     - The CI time recorded in the README: 1298 s on 8 cores, inside the aim
       of 30 minutes (R10).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - 1
     - The wake bench takes its final value 10 to 12 us after release. If the
       divider still carries a 15 us tail from the substrate charge of its
       units, that value is itself off, and a settling time judged against it
       hides the tail.
     - serious
     - The capacitance from FB to VSS is trimmed, with the comparator on FB,
       so that the divider's error after the ramp is a few millivolts. The
       final value of the wake bench is then the regulated value.
     - divider bench, row divider_tail at every corner, FB error in VOUT terms
       1 us after the ramp: +2.0 mV at tt, +10.1 mV at ss_cold and -4.0 mV at
       ff_hot. The wake bench's final value, now from 9 to 10 us, against the
       steady bench's mean at the same corner: 4.9996 V against 4.9988 V at
       tt, 4.9894 V against 4.9937 V at ss_cold, 5.0056 V against 5.0009 V at
       ff_hot, so the settling band of 2 % is taken about the regulated
       value.
   * - 2
     - No bench entered power-down from a charged output, so a discharge
       switch that never turns on would pass every row.
     - serious
     - A bench starts the macro regulated at 5.0 V, takes it into power-down
       with a dark photodiode and times VOUT to 0.1 V.
     - pd_entry bench, row pd_entry_discharge at every corner: 2.13 us at tt,
       1.85 us at ss_cold, 2.60 us at ff_hot. discharge bench, row
       discharge_time at every corner: 1.91, 1.71 and 2.27 us.
   * - 3
     - With PD tied low at power-up, the sequencer's flip-flops can start with
       READY high and the pump stopped, and stay there because READY stops the
       sequencer's clock.
     - serious
     - The pin table of the README states that PD must be high while VDD rises
       and that the first wake-up starts when PD falls.
     - The sequencer's reset test (logic bench) starts every flip-flop and
       the latch unknown, with CLK, ABOVE and PD unknown too, applies PD, and
       finds no unknown output on the RTL or the gate-level netlist: row
       logic_reset, 0 of 40 bits unknown in the CI run of a302717. No run
       starts the macro with PD tied low.

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - R10
     - The wake bench at ss_cold used up to 93 % of its 60-minute time-out in
       a clean-clone CI run, and the whole run took 74 minutes.
     - serious
     - The wake rows come first in the locked limits. Each cause of the wake
       bench's time was measured on its own: the sequencer's co-simulation
       doubled the time points, so the wake bench runs the sequencer's
       gate-level netlist, with the KLU solver and a 2 ns maximum step, and
       ends at 10 us.
     - The design notes (CI above its aim of 30 minutes) give the timings of
       each cause. The README gives each bench's time at each corner: the
       wake bench took 830 s at ss_cold, and the whole clean-clone CI run
       1298 s.
   * - R11
     - The pump bench read device currents, which a drawn cell's extraction
       no longer has, so the whole bench would be void.
     - serious
     - The pump bench measures at ports and nets only. The assist's reverse
       charge is a device current of the top stage's schematic, in a bench
       of its own, and its row says so.
     - Rows pump_strength (5.47 V at ss_cold) and pump_reverse (2.8 % at
       ff_hot) on the extraction; row assist_reverse (0.55 % at ss_cold) from
       the assist bench on the top stage's schematic.
   * - R12
     - The planted driver fault edited a cell list that no longer exists, and
       a drawn driver would not change under it.
     - serious
     - The circuit fault moved to the header, which stays schematic. The
       standard-Vt slip became the layout fault.
     - Fault header_width_dropped_zero caught by row header_resistance, and
       fault driver_layout_standard_vt caught by the LVS of cp_driver, both
       in the CI run.
   * - R13
     - A crossings configuration in ``signoff/`` would be run whole by CI at
       every corner, near the 120-minute limit and failing on every expected
       miss.
     - serious
     - The crossings configuration lives in ``crossings/`` and includes the
       macro's configuration. ``make crossings`` runs only the block benches
       there, with ``signoff sim``.
     - The crossings figures, failures too, in the design notes (corner
       crossings).
   * - R14
     - A model fault aimed at model_agreement is never caught, because the
       model takes its parameters from the patched cells: a divider tap moved
       from 19/6 to 18/7 gives about 4.29 V in the model and the transistors
       alike, and an error near 0 %.
     - serious
     - Row model_output holds the model's own mean output within 4.85 to
       5.15 V, and the model fault is aimed at it. model_agreement stays for
       the agreement alone.
     - Fault divider_tap_moved_up, caught by row model_output in the CI run of
       a302717: the model's mean output under the fault was 4.421 to 4.436 V
       over the three corners. On the design as it is, model_agreement gave
       0.094, 0.102 and 0.090 % at tt, ss_cold and ff_hot in the same run.

Review of the plan for the second output range and the sign-off cost
--------------------------------------------------------------------

The 3.3 V range is built. The figures below come from the clean-clone CI
run of 45a9b9f unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - R15
     - With LOW cleared in power-down, a 20 ns PD pulse in the low range
       shorts the switched divider units and empties their speed-up
       capacitor while VOUT stays near 3.1 V. FB then reads about 0.40 V
       low and the pump lifts VOUT toward 4.4 V, past the 3.5 V peak. A
       range change after a short PD does the same.
     - serious
     - LOW follows RANGE only while PD is high and holds from the fall of
       PD. A range change needs PD high for at least 3 us, which the
       datasheet will state.
     - Benches range_down, range_up and pd_pulse_3v3 at ff_hot, held to
       the wake limits of the range they wake into: peaks of 3.387,
       5.029 and 3.358 V against 3.5, 5.3 and 3.5 V, READY after
       1.380, 2.020 and 0.440 us, and no stray phase
       edge. The datasheet states the 3 us rule.
   * - R16
     - LOW taken from a RANGE synchroniser in the cycle in which DISCH falls
       can take 0, an old value or the sample of a runt first edge, each of
       which gives 5.0 V for a 3.3 V request.
     - serious
     - LOW is a latch that PD opens, so it needs no clocked sample after
       release, and RANGE must be steady around the fall of PD.
     - The logic bench drives RANGE at random times, also while READY is
       high, within 0.5 ns outside the 5 ns window around the fall of PD and
       with a runt first edge, and checks LOW against RANGE after every fall
       of PD and that LOW holds while PD is low: 0 failures on the RTL and
       the gates, and 0 unknown outputs with LOW counted. The flow's setup
       slack is 1.14 ns, its worst path now RANGE to the latch.
   * - R17
     - The low range's steady and psrr decks, as the high range's with
       RANGE high, would start at 5.0 V on the 25-unit ratio and read a mean
       of at least 4.4 V.
     - serious
     - The low range's decks start at 3.3 V with V2 and every tap on the low
       range's values.
     - Rows steady_3v3_start and psrr_3v3_start: 3.337, 3.330 and 3.348 V at the
       three corners, inside 3.201 to 3.399 V.
   * - R18
     - A budget of 7,200 CPU-seconds for both ranges cannot be reached with
       the listed levers, which reach about 10,900.
     - serious
     - The budget is 10,800 CPU-seconds for both ranges. Each lever was
       measured alone on one deck at ss_cold before it counted, and the
       levers that cut time points were added.
     - The design notes (Sign-off at twice its budget) give each lever's
       figures. Side by side, the steady deck at ss_cold took 0.56 and the
       wake deck 0.58 of their time at ce88904. In the clean-clone CI run
       of 9aec035 the benches and faults took 4,957 s summed over runs, and
       the wake bench at ss_cold 386 s (README).
   * - R19
     - A lean clock generator of pfet_01v8 would leak 0.8 to 1.3 uA at ff
       and 105 C in power-down, against the 1 uA row.
     - serious
     - Every PMOS of clock_gen is pfet_01v8_hvt, and every latch is static
       (a test checks the schematic for the first).
     - Row pd_current at 105 C at every corner, with the transistor-level
       clock generator, in the clean-clone CI run of 9aec035: at most
       0.0374 uA (ff_hot). Row clock_gen_leakage there: at most 12.6 nA
       (ff_hot, 105 C).
   * - R20
     - The plan's packet ratios did not follow from its own headroom
       figures. Three stages into 3.3 V give about 1.09 pC per half-period
       at ff_hot and two stages 0.92 pC.
     - minor
     - The three-stage low range is measured first, and the bypass is kept
       unless three stages meet the ripple row with 5 mV of margin over
       mismatch at ff_hot.
     - Three stages gave 28.2 mV at ff_hot and at most 28.9 mV over the 8
       samples, 11 mV inside the row, so the bypass could have been left
       out. It is kept for its supply current, 164.9 against 194.7 uA at
       tt, and for 2.8 mV more margin (design notes, three stages or two).
       Row ripple_3v3 at ff_hot: 25.4 mV, and 25.4 to 27.6 mV over
       the samples.

Review of the plan for the drawn blocks, with the second range revisited
-------------------------------------------------------------------------

With the lean clock generator landed, the plan for drawing the remaining
blocks and the second range was read again against the project's
schematics, benches and design notes. R24 belongs to the drawn divider,
which is not built yet, and stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its figure
   * - R21
     - A divider that shorts switched units and their speed-up capacitor in
       the high range opens that switch at the rise of PD with the
       capacitor at 0 V instead of 0.83 V. The charge error decays with the
       chain's 15 us time constant, DISCH does not clear it, and after a
       3 us PD FB reads about 0.4 V low, so the pump heads for about 4.4 V.
     - serious
     - No capacitor is switched. FB comes from one of two taps of a fixed,
       compensated chain, or from a second chain, through a selector at the
       comparator's input.
     - The divider is a fixed chain of 25 units with FB from tap 6 or tap 9
       through a selector of two nfet_g5v0d10v5 switches, each section
       with its own capacitor and trim. Bench range_down at ff_hot, RANGE
       raised 10 ns after PD and a 3 us PD: peak 3.387 V, settling
       1.291 us, READY 1.380 us.
   * - R22
     - A stray-edge count that took every phase edge more than 1.5 ns after
       a CLK edge as stray would fail on legitimate edges: RUN falling while
       CLK is high, RUN rising late in a high phase, and a toggle delayed
       by a PUMP change just before its CLK edge.
     - serious
     - Stray edges are counted structurally (``noa_lift.measure phases``):
       a P0 edge whose enable, PUMP, was low from 1 ns before its CLK edge
       until the edge, a P1 edge whose PUMP or BOOST was low so, and every
       second edge of a phase in one half-period, counted only once RUN has
       been high for a whole CLK period and while it stays high. Lateness
       is judged apart by the clock generator's PUMP sweep.
     - Rows steady_stray, steady_stray_mismatch, psrr_stray, wake_stray and
       pd_entry_stray: 0 at every corner and in all 24 mismatch samples
       in the clean-clone CI run of ec4e2e7. The measurement's tests plant a stray
       edge and a legitimate edge 2.26 ns late. Rows clock_gen_sweep_*
       and clock_gen_late in the same run: shortest pulse 9.800 ns, latest
       edge 0.683 ns after its CLK edge (ss_cold), no extra or missing edge.
   * - R23
     - The clock generator's stray P1 edge came from ngspice flipping latch
       nodes that were held by weak devices, and 1 fF of estimated wiring
       per inner net made it rarer, not impossible. Drawing the block
       replaces those estimates. The CLK to phase delay was 0.5905 ns at
       ss_cold against the 0.6 ns row, before any extracted wiring.
     - serious
     - A latch of two fast inverters has a flipped solution in any long
       implicit step, so neither capacitance nor full-strength feedback
       makes it safe from a step that holds a whole PUMP edge, and storage
       capacitance widened the window in which PUMP catches a latch
       mid-way (design notes, toggle latches with no loop while they
       hold, four attempts). A closed toggle latch now holds its level on
       its own node with no loop, and its keeper is on only in a short
       window after its closing edge, to settle a latch caught mid-way,
       and for latch B while RUN is low. Every latch input is a static
       AOI22 gate and no storage node carries estimated wiring. The CLK to
       phase delay is held to 0.5 ns at ss_cold with 5 fF on CK and CKN,
       2 fF on the select outputs, and 10 fF on P0 and P1 in the macro
       netlist.
     - ``make tolerance`` (design notes, charge tolerance pair):
       on ec4e2e7 both runs gave no stray or missing edge, and the 37 P0
       edges that both runs made in the same half-period lay at most
       6.6 ps apart. ``make async`` (design notes, toggle latches with no
       loop while they hold): 36 runs on ec4e2e7, no stray edge, shortest
       pulse 9.455 ns. Row clock_gen_delay at ss_cold: 0.4826 ns in the
       clean-clone CI run of ec4e2e7 (limit 0.6 ns). Rows
       clock_gen_sweep_* and clock_gen_late met at every corner in that run
       and at the five crossings (``make crossing-clock_gen_sweep_CORNER``
       on ec4e2e7; design notes, clock-to-phase delay), and the stray-edge
       rows of R22. With the top-stage phases and the count ring held by
       long keepers and gate capacitance (design notes, count ring flipped
       in one time step), the clean-clone CI run of 45a9b9f gave 0.491 ns
       at ss_cold, every stray-edge row 0 in both ranges, and ``make
       tolerance`` and ``make async`` on ea2c1e8 gave no stray edge, the
       pair's edges within 44.2 ps.
   * - R24
     - A divider drawn with equal MIM units in the strings' ratio would lose
       the trim that cancels the units' substrate charge, and FB would read
       127 mV low in VOUT terms after the ramp.
     - serious
     - The speed-up capacitors are drawn from one MIM unit in a
       common-centroid array in the schematic's ratios, with each section's
       trim beside the array.
     - Open. The divider's lag and tail rows at both taps on its
       extraction come with the drawn divider.
   * - R25
     - An offset row on a capacitance-only extraction sees no gradient, and
       the offset's 3 sigma from 8 samples, 7.6 mV against 9 mV, has a
       standard error of about a quarter of itself.
     - moderate
     - The input pair is sized from 64 fixed-seed samples outside CI, for
       at most 7.5 mV at 3 sigma. The matching of the drawn comparator will
       be read in its layout script.
     - ``make mismatch-comparator`` (design notes, Comparator, offset too
       close to the 3.3 V range's share): 7.36 mV at 3 sigma about a mean
       of -0.51 mV on 80de632, then 6.38 mV about -0.45 mV on e2289df,
       after the tail was raised to 14 units and the pair widened to
       24 um. The ramp and step delays and the supply current were run
       again at the corners and crossings.
   * - R26
     - The plan put the bypass switch's well at VOUT. In the 5.0 V range at
       ff_hot the idle half-pump's V2 stands 0.17 to 0.20 V above VOUT, so
       the switch's drain junction would be forward-biased toward
       conduction and a gate at VOUT would leave it about 0.2 V of Vsg.
     - serious
     - The switch's well and its level shifter sit at the higher of V2 and
       VOUT, selected by two cross-gated pfet_g5v0d10v5, with a third that
       ties the well to VOUT while the switch is on.
     - Bench cp_bypass: off current at most 0.425 nA with V2 at
       5.94 V over VOUT at 5.0 V and at 4.2 V under 5.3 V, every gate at
       most 4.32 V. Rows wake_bypass_off (gate drive at most
       0.188 V through the 5.0 V wake-up) and wake_3v3_bypass_on.
   * - R27
     - A top-stage pump capacitor's top plate follows V2 while its bottom
       plate is low, so at no load and ff_hot in the 5.0 V range it holds
       about 5.2 V, above the 5.0 V for which the kit gives the MIM model.
     - moderate
     - None yet. The row stands in ``signoff/pending`` as not met.
     - Bench device_voltage at ff_hot, row device_cap_voltage:
       5.197 V in the 5.0 V range and 3.345 V in the 3.3 V range.

Repairs of the first cut
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Failing case
     - Repair
     - Test or run, and its figure
   * - CI took 74 minutes, the wake bench at ss_cold 56 minutes.
     - The wake bench's time was cut at its cause (R10).
     - The README's bench times: 1298 s for the clean-clone CI run, 830 s
       for the wake bench at ss_cold.
   * - The leaf cells were typed out to xschem from a cell list of the
       project's own, and the circuit fault edited that list.
     - The xschem schematics are the sources, with each device's reason
       beside it. The cell lists and their writer were deleted, and the
       circuit fault edits the header's schematic.
     - Fault header_width_dropped_zero (header MSW from 1200 um to 120 um),
       caught by row header_resistance in the CI run.
   * - The top stage's assist PMOS return more than 1 % of the delivered
       charge.
     - Attempts 2 and 3 were made and recorded (design notes, assist PMOS
       returns charge on each edge).
     - Row assist_reverse, met with 0.55 % at ss_cold and 0.17 % at ff_hot
       once the assist was narrowed and lengthened to 1 x 1 um (attempt 3).
   * - A mismatch sample at ff, 1.98 V and -40 C lost its operating point in
       the divider and started VOUT near 1.3 V, which no row showed.
     - Every divider tap starts from the chain's own ratio. Every bench that
       starts from an initialised output prints VOUT at the start of its
       window, judged by a row of its own.
     - Rows steady_start, psrr_start, pd_entry_start and discharge_start at
       every corner: 4.995 to 5.007 V. The steady bench at ff_cold (ff,
       1.98 V, -40 C) with 8 mismatch samples on the extraction, run by
       ``make crossings``: VOUT at the start from 4.998 to 5.018 V, and no
       transient operating point in any sample.

Repairs of the built specification
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Failing case
     - Repair
     - Test or run, and its figure
   * - The flow timed hold at ff_100C_1v95, but the cells are faster at
       -40 C and 1.98 V, where the routed block's hold slack was 0.158 ns
       against 0.173 ns.
     - The flow's fast corner is ff_n40C_1v95, the hold-worst Liberty inside
       the macro's conditions. It is at 1.95 V because the kit has no
       Liberty at a higher supply, which ``flow/config.mk`` and the README
       state.
     - Rows flow_setup_slack and flow_hold_slack in the clean-clone CI run
       of 9aec035: setup 4.99 ns, hold 0.15 ns at ff_n40C_1v95.
   * - The self-checking sequencer bench ran on the RTL only, while the wake
       and pd benches simulate the gate-level netlist.
     - The logic bench runs the self-checking bench on the RTL and on the
       gate-level netlist with the kit's cell models, and sums the
       failures.
     - Row logic_bench in the clean-clone CI run of 9aec035: 28,949 checks,
       14,468 on the RTL and 14,481 on the gates, no failure. Fault
       release_sync_stage_dropped caught there with 1,163 failed checks.
   * - The extraction gives 29.3 fF from each pump node to its own plate
       beside each MIM device, which the kit's MIM model may already hold.
     - The layers show a double count: Magic takes the MIM's metal 4 plate
       as metal 4 over the metal 3 bottom plate, 29.22 fF of each 29.34 fF.
       The sign-off's extraction stays as it is. ``make mim-coupling`` runs
       two benches without the doubled part.
     - ``make -j2 mim-coupling`` on 9aec035: pump_strength 5.450 V at
       ss_cold (5.495 V from the sign-off's extraction), ripple 26.5 mV at
       ff_hot (26.3 mV). Design notes, capacitance beside each pump
       capacitor.
   * - The README named its CI runs out of order, did not give the flow's
       fast supply, or how long the main job takes, and ``make wake``
       printed nothing for minutes. The datasheet gave the supply current
       at tt only.
     - The README gives each figure its run, once, the flow's corners and
       the main job's time. ``make wake`` says what it runs and where its
       waveforms go. The datasheet gives the supply current over the
       corners beside the row's figure at tt.
     - README and datasheet, from the clean-clone CI run of 9aec035. The
       main job, ``make wake`` at tt, took 302 s on one core.
   * - The command benches stood among the scripts that write documents.
     - ``benches/`` holds every bench of the sign-off, and ``scripts/`` only
       what writes documents and the gate-level netlist.
     - The clean-clone CI run, which runs the logic, flow and assist benches
       from ``benches/``.
   * - The locked limits gained the rows of the 3.3 V range.
     - The locked file is copied unchanged, and each new row stands in
       ``signoff/pending`` until the range is built.
     - SIGNOFF OPEN for noa_lift in the clean-clone CI run of 9aec035, open
       only for those ten rows, and SIGNOFF PASS for pump_core.
