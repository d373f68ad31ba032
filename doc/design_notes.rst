Design notes
============

Each entry below is a failure met while the circuit and its layout were
built, with its cause and the fix that now stands. A figure of a failed step
comes from a ``signoff sim`` run of the bench and corner named beside it, on
the design as it stood then, and those runs are not kept. Entries written
before the pump core was drawn give figures of the schematics with estimated
wire loads, and name the clean-clone CI run of commit f78f0b0 for the design
as it stood then.

Pump
----

Pump too weak at ss_cold
   With 0.41 pF per pump capacitor, as first planned, both half-pumps gave
   4.59 V open loop at 25 uA at ss_cold (pump bench), against 5.15 V. The MIM
   spread and the 1.62 V supply take more of the strength than the first
   estimate allowed. Three attempts were made:

   1. Wider switches (NMOS 8 um, PMOS 16 um) with 0.41 pF gave 4.18 V. The
      larger drain and gate capacitance on the pump nodes costs more swing
      than the lower resistance gains, and more charge flows back on each edge.
   2. NMOS 10 um and PMOS 20 um gave 3.94 V, for the same reason.
   3. Capacitors of 0.67 pF (18 x 18 um) with the first switches gave 5.41 V.

   The third stands. It raises the packet of one half-pump at ff_hot to
   0.64 pC, above the plan's 0.5 pC, while the ripple row is still met at
   27.1 mV at ff_hot (CI run of f78f0b0).

Plates both high for 240 ps
   The first driver took the phase and its inverse as two inputs. At ss_cold
   the two paths differed enough that both plates stayed high for 240 ps on
   each edge (driver bench), which turns on the input NMOS of a
   cross-connected stage backwards. The driver now takes one input and splits
   it inside, through an inverter into side A and a transmission gate into
   side B.

Transmission-gate side late
   In the first split the transmission gate side lagged by 169 ps at ss_cold
   (driver bench). The split inverter was made weaker (0.84/0.42 um, then an
   hvt PMOS of 1.26 um) and the predrivers' pull-ups were sized per edge, so
   that the plate crossings lay within 52 ps at tt, ss_cold and ff_hot (CI run
   of f78f0b0). The split inverter was widened again later, to 2/0.48 um
   (reverse charge at ss_hot, below).

Latching keeper
   A cross-coupled pair between the two sides, meant to pull the crossings
   together, latched at ss_cold and held both plates. It was removed.

The next three entries give figures of the schematics as they stood once
the estimated wire loads and parasitic diodes had left the drawn cells, each
from a ``signoff sim`` run of the bench and corner named beside it. The pump
bench gives ``vout_25u`` and ``reverse_pct``, and the assist bench gives
``assist_reverse_pct``.

Device probes in the pump bench
   The pump bench read the channel currents of the top stage's output and
   assist PMOS (``@m.xq.x3.xmea...[id]``). An extraction renumbers the
   devices, so once cp_stage_top is simulated from its layout those probes
   would void the whole run, and rows pump_strength and pump_reverse with it
   (review finding R11). The pump bench now reads ports and nets only. The
   assist's charge is measured by the assist bench
   (``benches/assist_bench.py``), a command bench that takes every other cell from signoff and includes the
   schematic netlist of cp_stage_top on purpose. It drives one half-pump from
   its own header into 5.0 V, as the pump bench does with its second
   half-pump, but from a supply of its own.

Reverse shares set by the time step
   At the pump bench's former step of 0.5 ns the trapezoidal rule rang on
   every plate edge, and the rectified current of VOUT2 turned that ringing
   into reverse charge. The table gives the reverse share of the pump bench
   for the present circuit, from copies of the deck that differ only in the
   step and the method.

   .. list-table::
      :header-rows: 1

      * - Integration
        - ss_cold
        - ff_hot
      * - Trapezoidal, 0.5 ns
        - 96.1 %
        - 13.0 %
      * - Trapezoidal, 20 ps
        - 7.85 %
        - 2.56 %
      * - Gear, 0.2 ns
        - 8.05 %
        - 2.46 %

   Gear at 0.2 ns moves ``vout_25u`` by less than 11 mV against the
   trapezoidal rule at 20 ps and takes 1.8 minutes instead of 7 at ff_hot, so
   the pump bench now uses it. The assist share was overstated in the same
   way. Its deck, run by hand at ss_cold, gave 8.5 % at 0.5 ns, 4.43 % at
   20 ps and 4.46 % at 10 ps, and gear read it about a tenth high, so the
   assist bench keeps the trapezoidal rule at 20 ps. The earlier shares of
   this project (assist 14 % and 2.3 %, reverse 4.8 % and 34 %, and 11.6 %
   in the first attempt) were read at 0.5 ns on the earlier circuit and
   cannot be compared with the figures below.

Assist PMOS returns charge on each edge
   The charge flows on the rising edge of each node. Until the opposite node
   B has fallen, MGNA still holds GA at A2, and A2 rises with A, so the assist
   MEA sees about 1.1 V from source to gate, just above its threshold, and
   sends part of the packet back into stage 2. MGPA pulls GA up to A only
   after that. Three attempts were made, each on a copy of the top stage's
   netlist.

   1. Gate inverter pull-up (MGPA, MGPB) from 1 um to 4 um, run again on the
      present circuit and benches. The assist share falls but stays above
      the limit at ss_cold, ``vout_25u`` at ss_cold falls by 33 mV, and the
      reverse share rises at both corners. Reverted.
   2. Assist PMOS MEA and MEB removed, their gate inverters kept. The pump is
      stronger without the assist at both corners, and less charge flows
      back. At the 25 uA operating point the assist returns more charge than
      its recharge current adds. The assist stays in the design.
   3. Assist PMOS MEA and MEB narrowed and lengthened, from W = 4 um,
      L = 0.5 um to W = 2 um, L = 1 um, and in a second run to W = 1 um,
      L = 1 um. This cuts the current that the assist conducts while it
      turns off late, as it keeps only a quarter or an eighth of its width
      over length. At 2 by 1 um its gate area, and so the load on GA, is
      unchanged. Both sizes meet every row, and the pump is a little stronger
      than as drawn. The 1 by 1 um assist now stands, for its margin at the
      crossings of the ranges (below).

   .. list-table::
      :header-rows: 1

      * - Top stage
        - ``vout_25u``, ss_cold
        - ``vout_25u``, ff_hot
        - ``reverse_pct``, ss_cold
        - ``reverse_pct``, ff_hot
        - ``assist_reverse_pct``, ss_cold
        - ``assist_reverse_pct``, ff_hot
      * - As drawn, assist 4 by 0.5 um
        - 5.536 V
        - 7.073 V
        - 8.05 %
        - 2.46 %
        - 4.43 %
        - 1.33 %
      * - Attempt 1, pull-up 4 um
        - 5.502 V
        - 7.056 V
        - 9.98 %
        - 2.94 %
        - 3.43 %
        - 0.75 %
      * - Attempt 2, no assist
        - 5.578 V
        - 7.137 V
        - 5.81 %
        - 1.91 %
        - none
        - none
      * - Attempt 3, assist 2 by 1 um
        - 5.556 V
        - 7.109 V
        - 7.25 %
        - 2.28 %
        - 0.76 %
        - 0.24 %
      * - Attempt 3, assist 1 by 1 um
        - 5.566 V
        - 7.123 V
        - 6.45 %
        - 2.12 %
        - 0.41 %
        - 0.11 %

   The limits are 5.15 V for ``vout_25u`` at ss_cold (pump_strength), 10 %
   for ``reverse_pct`` at ff_hot (pump_reverse) and 1 % for
   ``assist_reverse_pct`` at ss_cold and ff_hot (assist_reverse). The assist
   bench's current into 5.0 V is 21.3 uA at ss_cold and 65.4 uA at ff_hot as
   drawn, 21.7 uA and 65.7 uA at 2 by 1 um, and 21.9 uA and 65.9 uA at 1 by
   1 um. The wake bench at ss_cold, where the assist was meant to help most,
   settles in 6.42 us as drawn, 6.37 us at 2 by 1 um and 6.29 us at 1 by
   1 um, and READY rises at 6.76 us, 6.70 us and 6.60 us.

   At the crossings of the ranges (``crossings/crossings.toml``), which the
   row does not cover, the assist share is highest at ss_hot: 4.91 % as
   drawn, 0.91 % at 2 by 1 um and 0.42 % at 1 by 1 um. At the other
   crossings and at tt it is at most 0.71 % at 2 by 1 um and 0.33 % at 1 by
   1 um (ff_hot_1v62 for both).

   A capacitor of 4 by 4 um (cap_mim_m3_1) from each node to its assist gate
   was tried in a hand-run copy of the assist bench's deck, by the gear
   method at 0.1 ns. It cut the share at ss_cold from 4.93 % to 0.84 % but
   left 1.30 % at ff_hot, against 1.38 %, and lowered the current into
   5.0 V at both corners, so the topology stays.

   Note that a stronger gate inverter pull-down makes the charge worse,
   because MGNA is what holds GA at A2 during the edge. With MGNA and MGNB at
   4 um the assist bench gave 7.21 % at ss_cold and 1.51 % at ff_hot.

Power-down leakage of the drivers
   The pd bench read 1.43 uA at ff_hot and 105 C against 1 uA. A first fix
   lengthened the output NMOS to 0.25 um, which gave only 1.31 uA. A per-device
   operating point of one driver then showed the cause. The standard-Vt
   pfet_01v8 of the phase split and of the buffers leaks about 90 nA per um
   at ff and 105 C, about 0.2 uA per driver. Those three PMOS are now
   pfet_01v8_hvt, slightly wider, and the whole macro read 0.058 uA
   (pd bench, ff_hot, 105 C). With the bench's present tolerances it reads
   0.048 uA there (CI run of f78f0b0).

Clock generator
---------------

Clock generator of kit cells
   The first clock generator was 26 sky130_fd_sc_hd cells, 324 transistors,
   more than half of the steady bench's devices, and every whole-macro
   transient pays for each device at every time point. It is now drawn in
   transistors (``cells/clock_gen.py`` types out its schematic), 147 of
   them at first and 182 now, with every PMOS hvt and every latch static,
   with the same pins.
   Each phase is a double-edge toggle of two latches, one open while CLK
   is low and one while it is high, and an output select that passes the
   latch that holds. BOOST is counted by a four-latch ring on the edges of
   P0, so half-pump 1 joins from the ninth consecutive enabled edge as in
   the model, where the kit-cell version joined from the ninth or tenth
   depending on the phase in which PUMP rose. PUMP or RUN low clears the
   count at once, so BOOST drops when PUMP falls, at or before the first
   skipped edge. A PUMP dip shorter than half a period also drops it.

   The aim was well under 100 transistors. The exact eight-edge count needs
   a latch that holds P0's level at the start of the run, and its
   comparison with P0, about 12 transistors, and no static counter cheaper
   than the ring with its two flags was found. A version of 126 transistors
   with the ring latches left without keepers met every row, but it holds
   the count on dynamic nodes for up to half a period, so it was not
   taken.

Phase edge with PUMP falling, from a weak keeper
   In the clean-clone CI run of 5f028b9 one mismatch sample of the steady
   bench at tt gave 33.2 mV of ripple, where the others gave 18.6 to
   23.2 mV, and the samples at ff_hot gave up to 32.7 mV against 28.2 mV
   with the kit-cell generator. In that sample P1 rose 0.4 ns after PUMP
   fell at 0.583 us, with BOOST low, and half-pump 1 delivered a packet
   that no enabled edge had asked for. Both latches of P1's toggle had
   flipped in the one 0.5 ns time step in which PUMP fell, although neither
   was open and nothing drives them from PUMP. Each latch was held by a
   keeper whose pull-up was a 0.42 x 1 um hvt PMOS, always on, so the
   stored level sat behind a very weak device on a node of a few fF. The
   whole swing of such a node is probably less charge than the default
   charge tolerance (chgtol, 10 fC) with which ngspice bounds the time
   step, so the step did not see the flip.
   The same run with chgtol at 1e-16 took 64 % more CPU and gave no such
   edge, so the flip was the simulator's, but the weak keeper let it
   happen. Each keeper's pull-up now has a normal 0.15 um length and its
   own series PMOS that the latch clock opens while the latch holds, so
   the keeper is fully off while the latch is transparent, as its
   pull-down already was, and holds firmly otherwise. This costs nine
   transistors, 147 in all. With it the same sample at the default
   tolerances gave no stray edge, but the nominal steady run at ff_hot
   then gave one: P1 rose at 0.368 us, in the 0.5 ns step in which PUMP
   fell, and the ripple read 44.08 mV against the row's 40 mV. The keeper
   had made the flip rarer, not impossible. In the first 0.45 us of that
   run, chgtol at 1e-15 and a 0.25 ns maximum step each removed the stray
   edge, at 25 % and 35 % more CPU. The clock_gen bench sets chgtol to
   1e-16 for its leakage window, which is why it never showed the flip.
   With chgtol at 1e-15 in the steady, psrr, wake and pd_entry benches,
   the whole steady run at ff_hot gave 27.34 mV in 61.1 s of CPU against
   51.2 s, and in the clean-clone CI run of c3ee9a2 the wake bench at
   ss_cold took 636 s against 420 s, over its budget of 600 s, so that
   tolerance was taken out again. Each of the generator's 61 inner nets
   now carries 1 fF of estimated wiring in its schematic, as the other
   schematics carry estimated wire loads, and its layout will hold at
   least that much. With it the first 0.45 us at ff_hot gave no stray
   edge at the default tolerances, with 1712 accepted time points against
   1697. A load of 0.5 fF, or 2 fF on the four storage nodes alone, did as
   well.

Toggle latches lost their writes at ss_cold
   In the first cut each latch had an always-on keeper. At ss_cold the hvt
   PMOS of the input transmission gate could not pull the storage node up
   against the keeper's NMOS, and the toggles stopped (clock_gen bench,
   ss_cold). The keeper's pull-down is now opened by the latch clock while
   the latch is transparent.

Toggle raced its own output
   With each latch fed from the phase output, a latch that opened before
   the output had settled took the old phase, so the delay of the latch
   clock had to be tuned against the output stage. Each open latch now
   takes its input from the other latch, the inverse of it when enabled
   and the output only when the edge is skipped, so no latch input waits
   for the output, and a PUMP change between edges only moves the latch
   that is not selected.

Figures moved by the new clock generator
   Against the kit-cell generator, whose figures come from the clean-clone
   CI run of a302717 or, for the clock_gen bench, from one run of that
   bench on it at tt, the clean-clone CI run of 9aec035 gives these. The
   CLK-to-phase delay at tt fell from 1.60 ns to 0.35 ns, and the
   generator's current at 50 MHz with both phases toggling rose from
   26.1 uA to 28.9 uA. In the steady bench at tt the supply current went
   from 205.5 uA to 204.3 uA, the ripple from 20.66 mV to 19.91 mV and the
   mean output from 4.9990 V to 4.9989 V, and at ff_hot the ripple from
   25.96 mV to 26.32 mV. In the wake bench at ss_cold READY came 6.721 us
   after PD release against 6.841 us, six clock periods earlier, because
   half-pump 1 now always joins at the ninth enabled edge and the phases
   follow CLK sooner. The pd bench at ff_hot read 0.0374 uA at 105 C and
   0.0016 uA at -40 C, against 0.0491 and 0.0019 uA. The mean output over
   the mismatch samples spreads about twice as widely (README, mismatch
   on the extraction), and its cause was not isolated.

   Scratch runs of the clock_gen bench, not kept, moved a PUMP edge around
   a CLK edge. On this version at ss_cold no phase made a runt, and PUMP
   80 ps before an edge once delayed a toggle by 2.26 ns, which is the
   latch's metastability. On the 126-transistor version, whose toggles are
   the same, PUMP from -0.3 to +1.0 ns around the edge with BOOST high
   gave no runt at ss_cold or ff_hot, and the shortest pulses were 9.44 ns
   on P0 and 9.84 ns on P1. If RUN falls while CLK is high, that CLK pulse ends early
   and P0 toggles once more when PUMP is high. RUN falls only at the start
   of power-down, so no runt follows, and the bench does not cover it.

Stray phase edge from a closed latch
   With the 1 fF of estimated wiring taken off its inner nets, the
   147-transistor generator gave the stray edge again in the steady bench
   at ff_hot: P1 rose at 0.36 us with BOOST low and the ripple read
   44.08 mV. The same run at chgtol 1e-16 gave a second P0 edge in the half
   period after 0.10 us, so the tight tolerance did not cure it either
   (``make tolerance`` on a scratch copy of that version, not kept). The
   drawn block would have had no such wiring, so the storage itself had to
   change. Every flip seen came in one time step that held a whole PUMP
   edge, and each needed a closed latch that PUMP could reach. Four such
   paths were found and closed in turn, and a fifth is still open (next
   entry):

   1. Each latch input was a pair of transmission gates, one from the
      other latch's inverse (toggle) and one from the predriver (hold).
      Both conduct while the enable switches, which joins two driven nodes
      of opposite level for a moment. The count clock's mux did the same
      to P0 and its inverse while R switched. Both are static AOI22 gates
      now.
   2. With the hold term taken from the other latch, a closed latch's
      input swung to its opposite level at a PUMP fall until the open
      latch took the hold value. At chgtol 1e-16 the closed latch A0
      followed its input in the one 0.37 ns step in which PUMP fell at
      106.9 ns, and with a 0.05 ns maximum step the same run kept A0
      high. The hold term is now Q, the phase's own level from a small
      inverter on the select output, which equals the closed latch.
   3. The enable of P0 was PUMP itself and its inverse came one inverter
      later, so at a PUMP fall both terms of a closed latch's AOI22 were
      off for that delay. The wake bench at ss_cold gave a stray P0 edge
      at 6.9991 us and an 8.43 ns pulse. The enable now comes after its
      inverse, as the enable of P1 already did.
   4. Each storage node drove the other latch's AOI22, whose stack
      switches with PUMP. With the first three closed, the steady bench at
      tt still gave a stray P0 edge in the step in which PUMP fell at
      2.1580 us, with the closed latch's input steady. Each AOI22 now
      takes the other latch from its buffer.

   A storage node now drives only its own inverter, its keeper and its
   transmission gate. Every latch has a clocked keeper of normal strength,
   a buffer keeps the select's charge and the other latch's input off the
   latch loop, and the predriver is gone (the buffers drive the select). H
   and BOOST are set-reset gates with full-strength feedback instead of
   ratioed keepers. BOOST's set term takes S4 itself, which falls before H
   can rise at the fourth edge, so the two never overlap there. No storage
   node carries estimated wiring. Only CK and CKN (5 fF each) and the
   select outputs M0 and M1 (2 fF each) do, and P0 and P1 carry 10 fF each
   in the macro netlist and in the benches that load them with drivers.
   The toggle latches' keepers were later limited to a window after each
   closing edge (toggle latches with no loop while they hold).

PUMP edges against a closed latch
   One path is left by the toggle itself. When the enable rises, a closed
   latch's input turns from the hold term to the toggle term, the inverse
   of the open latch, and the open latch still holds the hold value until
   it is written, about 0.3 ns. For that time the closed latch's input
   sits at its opposite level. On the version before item 3 and 4 this
   gave a 2.90 ns pulse in the steady bench at tt (PUMP rose at
   1.6571 us with CLK low, and P0 toggled 0.44 ns later and again at the
   CLK edge), and a 1.0 ns pulse at ff_hot in a scratch copy of the sweep
   deck whose PUMP source has no breakpoints, where the simulator took one
   0.5 ns step across the PUMP edge. The structural count calls such an
   edge legitimate, because PUMP rose before it, so ``phase_stray`` reads
   0 and only the late and pulse figures show it. On the design as committed it gave a stray P0 edge in
   the wake bench at ss_cold: PUMP rose at 8.8585 us with CLK low, P0
   toggled 0.13 ns before PUMP crossed half the supply and again at the
   next CLK edge (a 2.26 ns pulse), and the wake_stray row misses there. The mend
   is an input gate that passes the latch's own level whenever the latch
   is closed (the latch clock in the input gate, with the clock edges
   ordered so that the change-over cannot glitch). It is not done. The
   clock_gen_sweep bench cannot show this path, because its PUMP source's
   breakpoints force short time steps at every PUMP edge.

   The macro netlist then gained an estimate of 20 fF on PUMP, the wire
   from the comparator across VOUT to the clock generator, which it had
   lacked, and the comparator bench now loads PUMP with that wire and the
   clock generator's input (30 fF in all). The same wake run at ss_cold
   then gave no stray edge, a latest phase edge 0.489 ns after its CLK
   edge and a shortest pulse of 9.117 ns, in 717 s of CPU (one
   ``signoff sim`` run on a lightly loaded machine). That is a change of
   the time steps, not a mend. The steady bench on the same netlist, at
   the three corners with 8 mismatch samples at each (``signoff sim``,
   stopped after 16 of its 27 runs had finished), gave a stray P0 edge at
   ff_hot and in samples 1, 6 and 7 at tt, with pulses of 3.18 to 6.94 ns,
   while the ripple stayed at 19.7 to 29.5 mV. At ff_hot PUMP fell from
   1.98 V to 0.79 V in one 0.5 ns step while CLK was high, and P0, which
   had toggled at the CLK edge 6 ns before, toggled back, so a PUMP fall
   can still reach a closed latch too. Every stray-edge row that missed
   was therefore listed in ``signoff/pending`` under one row until the
   mend in the next entry. One way considered then was to gate each latch's enable with its own latch clock
   delayed past the output select and the hold inverter (for latch A,
   the enable times CKN), so that a closed latch's input is the hold
   term, its own level, whatever PUMP does, and the change-over at a CLK
   edge comes after the hold level has followed the select. It adds
   about 32 transistors. With the wire, the comparator's 2 mV step delay
   at ff_hot_1v62 is 4.949 ns against 4.89 ns (limit 5 ns), the ramp
   delays at the corners and crossings grew by at most 0.26 ns, the
   longest being 9.40 ns on the falling ramp at ss_cold_rc_high (limit
   10 ns), and the hysteresis did not move (``signoff sim`` of the
   comparator bench, one run at each corner and crossing).

Toggle latches with no loop while they hold
   The flip has no cause in the circuit's equations. A scratch copy of the
   ``clock_gen_async`` deck (below) at tt gave a stray P0 edge on the
   version above: CLK fell at 1250.18 ns and P0 toggled, and 4.2 ns later,
   in one 0.39 ns step in which PUMP fell and latch A0 (open) was written,
   the closed latch B0 went from 1.80 V to 0.17 V while its input TB0 held
   at 1.80 V, its transmission gate was off and its keeper and inverter
   had not moved in the steps before. P0 toggled back at 1254.88 ns. A
   latch of two fast inverters has two solutions in every implicit step
   that is much longer than its regeneration time: with trapezoidal steps
   the node can land on its other level whenever the keeper can carry
   2 C (VDD/2) / h in the step h, here about 14 uA for 3 fF in 0.4 ns
   against a keeper of 1.68 and 0.84 um. Which solution Newton finds
   depends on its iterations, not on the circuit, and the time-step
   control does not reject the jump: in the steady run at ff_hot the
   median step across a PUMP edge was the full 0.5 ns. Tighter tolerances
   shorten the steps, which is why chgtol 1e-16 made flips rarer.

   Four ways to keep a latch from being flipped were tried in scratch
   runs of that deck (3 corners, PUMP periods 23.71, 41.37 and 60.53 ns,
   steepness 50 and 10, offsets 33.3 and 37.1 ns; not kept):

   5. A storage capacitor on every latch node (NMOS and PMOS gates of
      1.5 by 1.5 um, 23 to 32 fF over the supply at ff_hot) and keepers
      of 0.42 by 4 um (NMOS) and 0.42 by 1 um (PMOS), below 15 uA at
      ff_hot, so that even a 2 ns step could not carry a flip. Such a
      keeper restores a node caught mid-way at its closing edge in about
      2.5 ns: closed latches sat up to 0.99 V from their rail, 6 of the
      22 runs that finished gave 1 or 2 stray edges at ss_cold, and the
      shortest pulse was 8.34 ns.
   6. The same capacitors with keepers of 0.42 by 1 um and 0.84 by
      0.5 um (53 and about 40 uA at ff_hot, below what a 0.5 ns step
      needs) and stronger latch inputs (AOI22 of 3.5 and 1.5 um,
      transmission gate of 2 and 1 um): pulses of 0.036 ns at ff_hot and
      1.40 ns at ss_cold, both from PUMP changing 0.2 to 0.4 ns before a
      CLK edge, and 3 more stray edges at ss_cold, in 30 runs.
   7. Capacitors of about 10 fF on A and B only, the first keepers and
      the stronger inputs: pulses of 3.96 and 6.43 ns at ff_hot with the
      slow PUMP edges, and stray edges in 2 runs at ss_cold where the slow
      PUMP edge crossed half the supply 1.2 and 1.4 ns before the CLK
      edge and the latch still toggled, in 20 runs.
   8. No keeper while RUN is high, so that a closed latch is a node with
      no loop, which has one solution in every step: one 0.61 ns pulse at
      ff_hot in 36 runs. PUMP fell 0.22 ns before a CLK fall, latch B0
      closed at 0.93 V and stayed there, and the buffers passed it to P0
      slowly.

   Capacitance on a latch node slows its write and its recovery, so it
   widens the window in which PUMP catches a latch mid-way, and the first
   three traded the simulator's flip for real runts. The fourth showed
   that a latch still needs regeneration at its closing edge. The mend
   keeps both apart: each toggle latch has a keeper only in a window from
   its closing edge until CK, delayed by one slow inverter (0.84 and
   0.42 um by 0.5 um) and a small one, has followed: 0.12 to 0.15 ns after a CLK rise and 0.29 to 0.80 ns
   after a CLK fall, from ff_hot to ss_cold, from CK at half the supply to
   the delayed clock at half the supply (scratch runs of the async deck,
   not kept). A latch
   caught mid-way is settled inside the window, while the time steps
   after a CLK breakpoint are short. For the rest of the half-period the
   closed latch holds its level on its own node, about 5 fF, which no
   time step or tolerance can flip. While RUN is low a second path turns
   on latch B's keeper, so the phases hold in power-down. The block has
   200 transistors. In the clean-clone CI run of ec4e2e7 the clock_gen
   bench drew 29.5, 33.9 and 40.7 uA with both phases toggling at ss_cold,
   tt and ff_hot (27.7, 32.9 and 37.2 uA before), and 6.4, 8.4 and
   14.8 nA with RUN low (row at most 100 nA); the CLK to phase delay was
   0.4826 ns at ss_cold, and every stray-edge row of the macro's benches
   read 0 at every corner and in every mismatch sample, where the version
   before had given stray edges at ff_hot and in 3 of 8 samples at tt.

   ``make async`` runs the ``clock_gen_async`` bench of
   ``stress/async.toml`` outside CI. Its PUMP is a smooth square wave from
   a behavioural source, with no breakpoints, whose edges drift across
   every part of the CLK period, and its largest step is 0.5 ns, as in
   the steady bench. Its rows ask for no stray edge and a shortest pulse
   of at least 9 ns in all 12 runs at each corner. On ec4e2e7 all 36 runs
   met both: no stray edge, and the shortest pulse 9.455 ns (tt, period
   41.37 ns, steepness 50, offset 33.3 ns), in 3,525 s of CPU and 506 s on
   8 cores. The scratch runs of the version before it had given one stray
   edge in 18 runs at the same settings with one offset.

Charge tolerance pair
   ``make tolerance`` (``make -j2 tolerance`` runs both at once) runs the
   steady bench at ff_hot from the sign-off configuration and, from
   ``tolerance/tolerance.toml``, the same deck with chgtol 1e-16 and abstol
   at its default set after the macro's own wider tolerances, and compares
   the phase edges of the two runs. The regulation loop decides differently
   in the two runs whenever a comparator trip lands near a CLK edge, so the
   skip pattern drifts apart and the edges cannot be paired in order over
   the whole run. They are paired by the CLK half-period that they fall
   in, from one CLK period after RUN rises:

   - Where both runs have an edge and PUMP and BOOST were steady within
     1 ns of the CLK edge in both, the two edges must lie within 50 ps.
   - Where only one run has an edge, its own PUMP or BOOST must have
     differed from the other run's, or moved, within 1 ns of the CLK edge.
   - In each run on its own, no phase may have a second edge in a half
     period, an edge with its enable low, or no edge with it high.

   The target exits non-zero on any mismatch and on a run whose
   ``phases.txt`` is missing or ends early.

   .. list-table:: ``make tolerance`` on ec4e2e7
      :header-rows: 1

      * - Run
        - P0 edges
        - P1 edges
        - Stray, missing
        - CPU
      * - default tolerance
        - 63
        - 0
        - 0, 0
        - 153.8 s
      * - chgtol 1e-16
        - 62
        - 1
        - 0, 0
        - 270.6 s

   37 P0 edges had their partner in the same half-period of the other run,
   at most 6.6 ps apart. In 51 half-periods for P0 and 1 for P1 only one
   run toggled, and each time that run's own PUMP or BOOST differed from
   the other's or moved within 1 ns of the CLK edge: the regulation loop
   decided differently, which is why the edges are paired by half-period.
   In the tight run BOOST rose once, after eight consecutive enabled
   edges, and P1 toggled once with it. Neither run had a stray or missing
   edge. On the version before ec4e2e7 the pair had matched 65 P0 edges
   within 5.3 ps; one pair is a sample, and ``make async`` and the
   stray-edge rows at every corner and sample carry the rest.

   With the macro's transients at chgtol 1e-13 and abstol 1e-11, the
   top-stage phases and the mended count ring, the pair on the work tree
   of commit ea2c1e8 gave 63 P0 edges in each run and no P1 edge, no
   stray, missing or second edge in either, 15 P0 edges paired within
   44.2 ps, and 96 half-periods in which the loop decided differently; the
   runs took 57.8 s and 145.8 s of CPU. ``make async`` on the same tree
   gave no stray edge in its 36 runs and a shortest pulse of 9.451 ns
   (ff_hot, period 41.37 ns, steepness 10, offset 33.3 ns), in 1,539 s of
   CPU and 216 s on 8 cores.

Latch held half-way in the PUMP sweep
   The first sweep of a version with larger latch inputs but the first
   keepers gave a 1.36 ns pulse at ss_cold. PUMP rose 0.47 ns before a
   CLK fall, latch B0 closed at about 1.0 V, and B0 and its inverse then
   sat together at 0.7 V for 9 ns while the simulator took 0.5 ns steps.
   P0 toggled 9.07 ns after the CLK edge and again at the next edge. The
   latch was written slowly (the node took about 1 ns to cross through a
   0.84 um hvt transmission gate at ss_cold), so it was often caught
   half-way, and its keeper of 0.84 and 0.42 um devices in series had
   little gain at 0.7 V with the hvt PMOS at -40 C. The latches now have
   faster inputs (AOI22 of 2.5 and 1 um, transmission gate of 1.5 and
   0.6 um), an inverter of 2 and 0.8 um and a keeper of 1.68 and 0.84 um
   devices in series, and PUMP's inverse and half-pump 1's enable are
   driven by 2 um PMOS. The sweep's latest edge is then 0.69 ns after its
   CLK edge at ss_cold (table below).

PUMP at the CLK edge
   The comparator changes PUMP at any time against CLK, so the
   ``clock_gen_sweep`` bench drives PUMP high for ten CLK half-periods and
   low for one, 25 ps later against CLK in every period. Each PUMP edge
   therefore meets the CLK rise and the CLK fall in turn, and steps across
   each in 50 ps steps from 1.1 ns before it to 1.175 ns after it. PUMP
   stays high long enough for BOOST to rise before every fall, so P1 is
   tested at every PUMP fall. RUN comes from a sky130_fd_sc_hd__dfrtp_1
   clocked through a sky130_fd_sc_hd__or3_1 from the bench's CLK, with
   RESET_B from PD through a sky130_fd_sc_hd__clkinv_1, as in the
   sequencer. The sweep is two runs of 46 PUMP periods (the parameter
   ``part``), and ``noa_lift.measure phases`` judges each from its
   ``phases.txt``. Its rows are:

   .. list-table::
      :header-rows: 1

      * - Row
        - Limit
        - Judges
      * - ``clock_gen_sweep_pulse``
        - at least 9 ns
        - shortest phase pulse while RUN is high
      * - ``clock_gen_sweep_stray``
        - 0 edges
        - a second edge of a phase in one half-period, or an edge whose
          enable (PUMP, and BOOST for P1) was low from 1 ns before the CLK
          edge to the phase edge
      * - ``clock_gen_sweep_missing``
        - 0 edges
        - no edge where the enable was high from 1 ns before the CLK
          edge to 1 ns after it
      * - ``clock_gen_late``
        - at most 2.5 ns
        - latest phase edge after its CLK edge

   A late edge starts the next packet late, which adds 0.4 mV of ripple
   per ns at 20 uA into 50 pF, so 2.5 ns takes 1 mV of the 9.7 mV left in
   the ripple budget. Half-periods count from one CLK period after RUN
   rises. At ss_cold a PUMP rise was taken by the next CLK edge when it
   led it by 0.42 ns or more and not when it led by 0.26 ns or less. A
   PUMP fall gave either outcome when it led by 0.23 to 0.52 ns, not in
   order of the lead, most likely because the open latch is then written
   across a few large time steps. Both bands lie well inside the 1 ns on
   either side of the CLK edge that the rows leave open.

Clock-to-phase delay
   The path from CLK is the clock gate (CKN), the clock inverter (CK), the
   output select and the phase output stage, four stages, one fewer than
   the first transistor-level version had. The latch buffers drive the
   select, so the path does not wait for a predriver. The delay row keeps
   0.6 ns, and the schematic is held to 0.5 ns at ss_cold, with the
   estimated wiring above and three drivers and 10 fF on each phase, to
   leave room for the drawn block's own wiring.

   .. list-table:: clock_gen and clock_gen_sweep benches, ec4e2e7
      :header-rows: 1

      * - Corner
        - Delay
        - BOOST edge
        - BOOST drop
        - Edge errors
        - Pulse
        - Leakage
        - Sweep stray, missing
        - Sweep pulse
        - Latest edge
      * - tt
        - 0.300 ns
        - 8
        - 0
        - 0
        - 9.465 ns
        - 8.43 nA
        - 0, 0
        - 9.930 ns
        - 0.385 ns
      * - ss_cold
        - 0.483 ns
        - 8
        - 0
        - 0
        - 9.479 ns
        - 6.36 nA
        - 0, 0
        - 9.800 ns
        - 0.683 ns
      * - ff_hot
        - 0.277 ns
        - 8
        - 0
        - 0
        - 9.476 ns
        - 14.84 nA
        - 0, 0
        - 9.911 ns
        - 0.358 ns
      * - ss_cold_rc_high
        - 0.483 ns
        - 8
        - 0
        - 0
        - 9.479 ns
        - 6.36 nA
        - 0, 0
        - 9.800 ns
        - 0.683 ns
      * - ff_hot_rc_low
        - 0.277 ns
        - 8
        - 0
        - 0
        - 9.476 ns
        - 14.84 nA
        - 0, 0
        - 9.911 ns
        - 0.358 ns
      * - ff_hot_1v62
        - 0.356 ns
        - 8
        - 0
        - 0
        - 9.476 ns
        - 14.05 nA
        - 0, 0
        - 9.888 ns
        - 0.463 ns
      * - ss_hot
        - 0.452 ns
        - 8
        - 0
        - 0
        - 9.443 ns
        - 9.49 nA
        - 0, 0
        - 9.929 ns
        - 0.512 ns
      * - ff_cold
        - 0.235 ns
        - 8
        - 0
        - 0
        - 9.486 ns
        - 6.61 nA
        - 0, 0
        - 9.948 ns
        - 0.283 ns

   The corners' figures come from the clean-clone CI run of ec4e2e7, the
   crossings' from ``make crossing-clock_gen_CORNER`` and ``make
   crossing-clock_gen_sweep_CORNER`` on ec4e2e7. The crossings with other
   passives gave the same figures as their corners, because neither bench
   holds a passive device. In the CI run, with up to 8 runs at once, the
   clock_gen bench took 266 s at ss_cold and the two sweep runs 605 s
   together; at the crossings the two sweep runs at ff_cold took 677 s of
   CPU, the most of any corner. The version before ec4e2e7 gave delays of
   0.325, 0.458 and 0.250 ns at tt, ss_cold and ff_hot, sweep pulses of at
   least 9.797 ns and a latest edge of 0.687 ns, in 138 s and 363 s of CPU
   for the two benches at ss_cold on a machine shared with two other jobs.

   The supply current with both phases toggling (``run_ua`` of the
   clock_gen bench) rose from 24.9, 28.9 and 33.1 uA to 27.7, 32.9 and
   37.2 uA at ss_cold, tt and ff_hot, because the latches and their
   inputs are larger and the estimated wiring on CK and CKN is 5 fF instead
   of 1 fF. With RUN high and PUMP low the block drew 7.65 uA at ff_hot in
   a scratch run of an intermediate version with the same clock path,
   against 4.51 uA for the 147-transistor version.

Figures moved by the new storage
   One ``signoff sim`` run of each bench on the design as committed gives
   these. The steady bench at ff_hot (the default run of ``make
   tolerance``) read a mean output of 5.0010 V, 27.09 mV of ripple and
   190.7 uA of supply current, against 5.0008 V, 26.32 mV and 185.6 uA in
   one run of the same bench on the 147-transistor generator with its
   wiring estimates. The steady bench at tt read 4.9990 V, 19.61 mV and
   208.5 uA, and the pd bench at ff_hot 0.0374 uA at 105 C and 0.0016 uA
   at -40 C, against 4.9989 V, 19.91 mV, 204.3 uA, 0.0374 uA and
   0.0016 uA in the clean-clone CI run of 9aec035. The wake bench at
   ss_cold gave READY 6.7008 us after PD release, against 6.721 us there,
   and took 767 s of CPU on the shared machine, against 386 s for the
   147-transistor generator in that CI run. That is over the 600 s that
   one run may take, and it is to be measured again on an idle machine.
   Every figure of this section came from runs with the comparator as it
   stood before the merge of 9cdc4cd.

Count ring flipped in one time step
   The first run of the range_down bench at ff_hot, on the work tree that
   first held the top-stage phases, counted one stray P1 edge at
   4.8505 us. The count ring and its two flags still held their levels
   with static keepers, loops of 0.84 and 0.42 um at 0.15 um. PUMP rose
   at 4843.4 ns, 3.3 ns after a CLK edge, and ngspice took about 1.4 ns
   steps there, because the deck's largest step is 2 ns. In one step with
   C low, so with every ring latch closed, S1 and S3 went from 0 to
   1.87 V, S2 and S4 from 1.98 to 0.1 V, H rose and BOOST rose: the ring
   landed on its flipped solution, as the toggle latches had (above).
   BOOST fell again 4 ns later, but P1's latch had been written in the
   meantime and P1 toggled at the next CLK edge with BOOST low.

   The ring latches, the start level RL and the half-count and BOOST
   flags now hold through keepers and hold devices 1 um long, and each
   of these seven nodes carries an NMOS and a PMOS gate of 2 by 1.2 um to
   its rails, about 20 fF each. The keepers are switched off while a ring
   latch is written, so their length does not slow a write, and the ring
   has half a period of C for each. With the capacitors, a keeper would
   have to carry about 2 C (VDD/2) / h, 36 uA for a 2 ns step, to flip its
   node, against about 20 uA that a 1 um keeper can give at ff_hot. The
   block has 224 transistors.

Top-stage phases for the low range
   Each half-pump's top-stage driver now takes P0T or P1T, a NAND gate of
   M0 or M1 with LOWN, so the top stage follows P0 and P1 in the 5.0 V
   range and its plates are held in the 3.3 V range. P0 and P1 drive the
   drivers of stages 1 and 2 from two thirds of the old output stage
   (5.3 and 2.65 um), and the NAND's M side (2.7 um PMOS, 1.35 um NMOS
   over a 4 um LOWN NMOS) is the remaining third, so M0 and M1 carry the
   gate load of the old output stage. Three forms were run in the
   clock_gen bench at ss_cold on the work tree, with P0 and P1 on two
   drivers and 7 fF and P0T and P1T on one driver and 5 fF:

   .. list-table:: CLK to phase delay at ss_cold
      :header-rows: 1

      * - Top-stage phase
        - P0 and P1
        - P0T and P1T
      * - NOR of M and LOW, 5.6 um PMOS stack
        - 0.492 ns
        - 0.514 ns
      * - NOR of M and LOW, 7 um PMOS stack
        - 0.504 ns
        - 0.530 ns
      * - transmission gate from P0 and P1, output stage of three drivers
        - 0.491 ns
        - 0.614 ns
      * - NAND of M and LOWN, as built
        - 0.491 ns
        - 0.490 ns

   A wider NOR stack loads M and slows every phase, and the transmission
   gate adds its resistance into the top stage's driver. In that form,
   with 210 transistors, the clock_gen bench gave the largest delay of any
   phase as 0.319, 0.491 and 0.300 ns at tt, ss_cold and ff_hot, every
   top-stage edge equal to P0 and P1 while LOW is low and none while it is
   high, and run current 34.3, 29.9 and 40.6 uA (``signoff sim`` of the
   clock_gen bench on the work tree after commit c904a6f). With the count
   ring's mend (above), 224 transistors, the clean-clone CI run of 45a9b9f
   gave 0.319, 0.491 and 0.280 ns and a leakage with RUN low of 12.1, 8.0
   and 21.4 nA (row at most 100 nA).

Comparator
----------

Step delay over 5 ns at 1.62 V
   At the corner crossings, the comparator bench gave a step delay of 5.19 ns
   both at ss with high resistance and capacitance (ss_cold_rc_high) and at ff,
   105 C and 1.62 V (ff_hot_1v62), against the 5 ns of row
   comparator_delay_step. Two causes were found:

   1. The bench's third transient, which times the ramps and the step, had a
      maximum step of 1 ns, so the output edge was interpolated over 1 ns and
      every delay came out in steps of about 1 ns (4.19 ns and 5.19 ns). With
      a maximum step of 0.1 ns the same circuit gave 4.89 ns at
      ss_cold_rc_high and 5.08 ns at ff_hot_1v62, and 9.83 ns on the falling
      ramp at ss_cold_rc_high against 10 ns. The bench now uses 0.1 ns.
   2. The bias current is VDD less one VGS across the reference resistor, so
      at 1.62 V it falls by about a sixth. The reference resistor was
      shortened from 460 um to 400 um, which raises every bias by 15 %. The
      step delay is then 4.56 ns at ss_cold_rc_high and 4.71 ns at
      ff_hot_1v62, the falling ramp 9.56 ns and 7.78 ns, and the comparator's
      supply current at ss_cold_rc_high rose from 30.9 uA to 35.0 uA.

Offset too close to the 3.3 V range's share
   The 3.3 V range leaves the comparator 25 mV of VOUT, which is 9 mV at
   FB, and an offset row with 8 samples is too coarse to size against
   (review finding R25). ``make mismatch-comparator`` runs the comparator
   bench at tt with 64 fixed-seed mismatch samples (seeds 1 to 64) and the
   nominal run. It prints the mean, sigma and 3 sigma of the offset, the
   hysteresis, the supply current and the delays, with sigma taken over
   n - 1 as in the offset row, and it fails when any run left no figure.
   Its first run, on commit 80de632 with the comparator as first sized,
   gave an offset 3 sigma of 7.36 mV about a mean of -0.51 mV. The mean
   less 3 sigma, which the row judges, was -7.87 mV, beyond the 7.5 mV
   aimed at.

   The input pair was not the main term. From the operating point at tt and
   the kit's mismatch coefficients, the sigma of each device pair's
   difference, referred to FB through its gm against the input pair's, is
   1.10 mV for MIN1 and MIN2, 1.62 mV for MLOAD, 1.34 mV for MCROSS and
   0.47 mV for MBLEED, 2.42 mV together against the 2.45 mV measured. The
   low-VT loads have more than three times the threshold mismatch per
   square root of area of the input pair. Each attempt was judged by that
   estimate and by nominal runs at tt and at ss_cold_rc_high and
   ff_hot_1v62, the crossings with the least delay margin (``signoff sim``
   of the comparator bench on a patched netlist):

   1. Input pair 40 um wide in 8 fingers: 2.05 mV, but a step delay of
      5.39 ns at ff_hot_1v62 and a falling-ramp delay of 10.26 ns at
      ss_cold_rc_high, from the pair's drain capacitance on N1.
   2. Input pair 2 um long: its own term falls to 0.75 mV, but its gm falls
      by 13 %, so the load terms grow (2.57 mV), and the step takes 5.13 ns
      at ff_hot_1v62.
   3. MLOAD, MCROSS and MGAIN at twice the area and the same W/L: 1.95 mV,
      with a step delay of 6.26 ns at ff_hot_1v62.
   4. The same three at half the W/L and the same area, for less load gm:
      a step delay of 7.04 ns at ff_hot_1v62.
   5. Standard-VT loads, with about half the threshold mismatch: delays of
      31 to 45 ns at ss_cold_rc_high and no trip point found at ss_cold,
      where they leave the input pair no headroom.
   6. A tail of 14 reference units instead of 12, with the bleed sources
      taking the added current so that the loads keep theirs, the input
      pair at 24 um and the hysteresis source at 3.1 um long to hold the
      hysteresis near 1.8 mV: 2.08 mV for 5.5 uA more.

   The sixth stands (commit e2289df). A tail of 16 units gave 1.93 to
   2.06 mV for about 11 uA more, and 1.80 mV with a 30 um pair, but then a
   step delay of 5.08 ns at ff_hot_1v62. The second run of ``make
   mismatch-comparator``, on commit e2289df, gives the second column below.
   Only sizes changed, so every sample draws the same normalised deviations
   as before, and the offsets of the two runs correlate at 0.9993. The fall
   of sigma by 13 % is therefore the change's own and not a new draw.

   .. list-table:: Comparator bench at tt, 64 mismatch samples
      :header-rows: 1

      * - Figure
        - Commit 80de632
        - Commit e2289df
      * - Offset, nominal run
        - -0.125 mV
        - -0.105 mV
      * - Offset, mean
        - -0.51 mV
        - -0.45 mV
      * - Offset, sigma
        - 2.45 mV
        - 2.13 mV
      * - Offset, 3 sigma
        - 7.36 mV
        - 6.38 mV
      * - Offset, mean less and plus 3 sigma
        - -7.87 and 6.84 mV
        - -6.83 and 5.93 mV
      * - Offset, samples
        - -6.27 to 5.63 mV
        - -5.41 to 4.93 mV
      * - Hysteresis, mean
        - 1.98 mV
        - 1.81 mV
      * - Hysteresis, sigma
        - 0.133 mV
        - 0.130 mV
      * - Hysteresis, 3 sigma
        - 0.40 mV
        - 0.39 mV
      * - Hysteresis, samples
        - 1.70 to 2.28 mV
        - 1.54 to 2.10 mV
      * - CPU, 65 runs
        - 784 s
        - 788 s

   With 95 % confidence the true 3 sigma lies within 0.85 to 1.21 times
   one taken from 64 samples, and its standard error here is 0.57 mV, so
   the 0.67 mV left below 7.5 mV is a little over one standard error. The
   offset row's own 8 samples (seeds 1 to 8) now give -6.69 to 6.02 mV,
   against -7.60 to 6.82 mV before. Every comparator row still holds at the corners and crossings
   (nominal ``signoff sim`` runs of the comparator bench, the crossings
   from their own configuration, before on commit 80de632 and after on
   commit e2289df):

   .. list-table:: Comparator bench, before / after
      :header-rows: 1

      * - Corner
        - Falling ramp (ns)
        - Rising ramp (ns)
        - 2 mV step (ns)
        - Hysteresis (mV)
        - Supply (uA)
        - Power-down (nA)
      * - tt
        - 6.48 / 6.63
        - 5.83 / 5.99
        - 3.79 / 3.86
        - 1.97 / 1.81
        - 46.3 / 51.8
        - 1.16 / 1.39
      * - ss_cold
        - 8.82 / 8.52
        - 6.65 / 6.56
        - 3.99 / 3.95
        - 1.70 / 1.56
        - 44.9 / 50.5
        - 1.05 / 1.26
      * - ff_hot
        - 6.88 / 7.18
        - 6.21 / 6.46
        - 4.06 / 4.20
        - 2.34 / 2.17
        - 46.0 / 51.2
        - 1.43 / 1.64
      * - ss_cold_rc_high
        - 9.56 / 9.24
        - 7.30 / 7.25
        - 4.56 / 4.53
        - 1.69 / 1.55
        - 35.0 / 39.3
        - 1.05 / 1.26
      * - ff_hot_rc_low
        - 5.95 / 6.23
        - 5.36 / 5.60
        - 3.45 / 3.57
        - 2.39 / 2.20
        - 59.6 / 66.3
        - 1.43 / 1.64
      * - ff_hot_1v62
        - 7.78 / 8.04
        - 7.09 / 7.42
        - 4.71 / 4.89
        - 2.28 / 2.10
        - 34.5 / 38.4
        - 1.35 / 1.56
      * - ss_hot
        - 7.60 / 7.67
        - 6.66 / 6.77
        - 4.34 / 4.38
        - 1.81 / 1.66
        - 47.1 / 52.7
        - 1.48 / 1.78
      * - ff_cold
        - 5.89 / 6.22
        - 5.43 / 5.69
        - 3.51 / 3.64
        - 2.27 / 2.09
        - 44.1 / 49.2
        - 0.92 / 1.10

   The limits are 10 ns for both ramps, 5 ns for the step and 1 to 3 mV of
   hysteresis. The step delay at ff_hot_1v62 now leaves 0.11 ns, the least
   margin of any comparator row. The comparator's supply current at tt is
   above the 50 uA that the supply budget gives it. In the steady bench at
   tt the macro draws 208.2 uA against 204.3 uA before (limit 300 uA), the
   ripple is 19.53 mV against 19.91 mV, and the efficiency row, met by
   neither, reads 26.68 % against 27.19 %. The CI run of 9aec035, whose
   netlists are those of 80de632, gives the other figures before the
   change, and nominal ``signoff sim`` runs on commit e2289df give them
   after:

   .. list-table:: Whole macro, before / after
      :header-rows: 1

      * - Figure
        - Corner
        - Before / after
      * - Supply current at 20 uA (steady)
        - tt, ss_cold, ff_hot
        - 204.3 / 208.2, 248.1 / 256.0, 185.6 / 189.6 uA
      * - Mean output (steady)
        - ss_cold
        - 4.993 / 4.994 V
      * - Ripple (steady)
        - ff_hot
        - 26.32 / 26.64 mV
      * - 1 MHz output component (psrr)
        - tt, ss_cold, ff_hot
        - 1.191 / 1.113, 3.915 / 4.620, 0.953 / 1.132 mV
      * - Power-down current (pd)
        - tt at -40 and 105 C
        - 0.0011 and 0.0104 / 0.0011 and 0.0103 uA
      * - Power-down current (pd)
        - ss_cold and ff_hot at 105 C
        - 0.0054 / 0.115 and 0.0374 / 0.184 uA (below)
      * - Model against the transistors (model)
        - tt
        - 0.095 / 0.096 %
      * - Output within 2 % after PD release (wake)
        - tt, ss_cold
        - 3.071 / 3.071, 6.382 / 6.392 us
      * - READY after PD release (wake)
        - tt, ss_cold
        - 3.221 / 3.221, 6.721 / 6.721 us
      * - Highest output during wake-up (wake)
        - tt, ff_hot
        - 5.018 / 5.017, 5.029 / 5.028 V

   The power-down figure at ss_cold and 105 C before the change comes from
   a copy of the pd bench with more probes, and the supply rejection at
   ss_cold and ff_hot from ``signoff sim`` of the psrr bench, both run on
   commit 80de632. The supply rejection grew by about a fifth at ss_cold
   and ff_hot and stays under half of its 10 mV.

Power-down reading raised by a latch's operating point
   After the change the pd bench at ff_hot and 105 C read 0.184 uA against
   0.0374 uA before (``signoff sim`` of the pd bench on commits e2289df and
   80de632), within its 1 uA. The comparator's own nodes were the same in
   both runs, and its power-down current in the comparator bench rose only
   from 1.43 to 1.64 nA. The new run's operating point left the clock
   generator's toggle latch of P1 between its states (q1 at 1.55 V, b1 at
   0.94 V, bn1 at 0.82 V). The macro drew 128 uA at the start, P1 flipped
   in the first nanosecond, and the floating pump input VIN, which starts
   at 0.89 V, averaged 0.11 V over the window, while the supply current
   decayed from 323 nA (0.2 to 0.4 us) to 115 nA (0.9 to 1.2 us). With the
   generator's nodes given the earlier run's operating point as a
   ``.nodeset``, the same netlist read 0.0374 uA again. At ss_cold and
   105 C the operating point left the toggle latch of P0 between its states
   in the same way (q0 at 1.03 V, a0 at 0.72 V), and the pd bench read
   0.115 uA against 0.0054 uA, with VIN averaging -0.05 V. The reading
   therefore depends on the state in which the solver leaves an unclocked
   latch, not on the comparator. No change was made to the clock generator
   or to the bench. A latch with a defined state at the operating point,
   or a ``.nodeset`` in the bench, would make the reading repeatable.

   The wider pair loads FB with its own gate capacitance alone. At the
   operating point at tt, cgg of MIN1 grew from 97.3 fF to 115.8 fF, most
   of it to TAIL, which follows FB. The divider bench, which carries the
   comparator on FB, shows how much of it FB sees. Its error 1 us after the
   ramp moved by -2.9 to -3.7 mV in VOUT terms at every corner and
   crossing, as about 11 fF more beside the divider's 16.7 pF would
   (``signoff sim`` of the divider bench, before and after as above):

   .. list-table:: Divider bench, before / after
      :header-rows: 1

      * - Corner
        - Lag on the ramp (V)
        - Error 1 us after the ramp (mV)
      * - tt
        - -0.0258 / -0.0226
        - +1.99 / -1.26
      * - ss_cold
        - -0.0263 / -0.0227
        - +10.12 / +6.53
      * - ff_hot
        - -0.0290 / -0.0260
        - -4.01 / -6.91
      * - ss_cold_rc_high
        - -0.0296 / -0.0267
        - -3.91 / -6.81
      * - ff_hot_rc_low
        - -0.0255 / -0.0217
        - +9.90 / +6.25
      * - ff_hot_1v62
        - -0.0293 / -0.0263
        - -3.75 / -6.61
      * - ss_hot
        - -0.0258 / -0.0221
        - +10.01 / +6.41
      * - ff_cold
        - -0.0294 / -0.0265
        - -3.93 / -6.79

   Rows divider_lag and divider_tail allow 0.15 V and 20 mV. The trim
   capacitor was left as it was.

Spread of the mean output
~~~~~~~~~~~~~~~~~~~~~~~~~

Over mismatch, the steady bench's mean output moves with the comparator's
offset, divided by the divider's ratio of 0.2402, and with the ratio's own
mismatch between its 25 units, 19 above FB and 6 below. The upper trip
point, at which pumping stops, spreads as the offset does (sigma 2.45 mV
over the same 64 samples), so the offset stands for it below. ``make
mismatch-divider`` runs the divider bench at tt with 64 samples and reads
the ratio FB/VOUT 40 us into the run, where what is left of the ramp's
tail is the same in every sample. ``make mismatch-steady`` runs the steady
bench at tt with its 8 samples. Both ran on commit 80de632, like the first
offset run, and the steady bench again on commit e2289df.

.. list-table:: Mismatch at tt
   :header-rows: 1

   * - Source
     - Sigma
     - In VOUT terms
   * - Comparator offset, 64 samples, commit 80de632
     - 2.45 mV at FB
     - 10.21 mV
   * - Divider ratio, 64 samples, mean 0.24022
     - 0.000238 (0.099 %)
     - 4.96 mV
   * - Both, root sum of squares
     -
     - 11.35 mV, 3 sigma 34.0 mV
   * - Steady bench, 8 samples, commit 80de632
     - mean 4.9993 V, nominal 4.9989 V, samples 4.9843 to 5.0238 V
     - 11.87 mV, 3 sigma 35.6 mV
   * - Offset after the change with the same divider, commit e2289df
     - 2.13 mV at FB
     - 10.14 mV together
   * - Steady bench, 8 samples, commit e2289df
     - mean 4.9995 V, nominal 4.9991 V, samples 4.9857 to 5.0206 V
     - 10.43 mV, 3 sigma 31.3 mV

With 95 % confidence the true sigma lies between 0.66 and 2.04 times a
sigma taken from 8 samples (chi-square with 7 degrees of freedom), so the
steady bench's 11.87 mV allows 7.8 to 24.2 mV. The 11.35 mV that the two
sources give lies well inside, 4 % below the estimate, and the spread
needs no other cause. After the change the same 8 draws give 10.43 mV
against 10.14 mV expected, and the ratio of the two steady runs, 0.88,
is close to the expected 0.89.

The CI run of a302717 gave 4.9860 to 5.0173 V at 3 sigma, a sigma of
5.2 mV, near the divider's share alone. Were the true sigma 11.35 mV, 8
samples would give 5.2 mV or less with a probability of 1.7 %, so the
narrow spread of a302717 is the unusual one, and the doubling needs no
change of the circuit to explain it. That run's clock generator was still
made of kit cells, so the same seeds gave the comparator and divider other
deviations. Its draws were not run again, so whether its comparator
offsets were small by chance was not checked.

Header
------

Header far too weak
   A first header of 50 um could not carry the pump's input current with
   less than a few hundred millivolts of drop. At 1200 um the on-resistance
   is 15.5 ohm at ss_cold (CI run of f78f0b0).

Header inrush
   A fast gate inverter turned the 1200 um header on in well under a
   nanosecond, so the pump input drew about 15 mA from VDD in one step. The
   inverter's pull-down is now 1 um long, so that the header turns on over
   tens of nanoseconds. That turn-on time is not measured by any kept bench.

Divider and discharge
---------------------

Divider low after the wake-up ramp
   The substrate capacitance of the res_xhigh_po units takes charge from the
   upper part of the chain during a ramp, so FB read 127 mV low (in VOUT
   terms) after the ramp (divider bench) and relaxed with a time constant
   near 15 us. The
   capacitance from FB to VSS was trimmed so that the MIM divider's own error
   cancels the substrate charge.

Trim set without the comparator
   The trim was first set with an estimate of 20 fF for the comparator's
   input. With the comparator itself on FB (divider bench), FB still read
   23 mV low at ff_hot 1 us after the ramp. The trim capacitor was reduced
   to 9.1 x 9.1 um. The error 1 us after the ramp against the ideal ratio
   is now +2.1 mV at tt, +10.3 mV at ss_cold and -3.9 mV at ff_hot (row
   divider_tail, CI run of f78f0b0).

Operating point lost in the divider
   In a steady run with mismatch at ff, 1.98 V and -40 C (sample 8 of the
   bench's seeds), gmin and source stepping failed on a singular matrix at an
   inner node of the res_xhigh_po chain, and ngspice fell back to a
   transient operating point that started VOUT near 1.3 V. The run reported
   a mean output of 3.56 V and 785 uA of supply current, and no row named
   the cause. Every tap of the divider now starts from the chain's own ratio,
   and every bench that starts near regulation prints VOUT at the start of
   its window, judged by rows steady_start, psrr_start, pd_entry_start and
   discharge_start. The same steady run at ff_cold with its 8 samples then
   started every sample between 4.998 and 5.018 V (corner crossings below).

Discharge switch leakage
   A 0.5 um long switch leaked 3.5 nA at 5 V and 105 C (discharge bench,
   ff_hot). At 1 um it leaks 0.26 nA there, and the discharge still takes
   only 1.71 us at ss_cold (CI run of f78f0b0).

FB hold fought the tap switch at ff_hot
   The first start-up hold drove the gate of MHOLD from an inverter of two
   equal 0.42 by 1 um devices, which let go of FB near VOUT = 0.85 V at
   ff_hot. The level shifter and the tap switch already conducted from
   about 0.75 V there, so MHOLD drew charge from tap6 through MS6 for a
   moment. Tap6 then read 27 mV low (110 mV in VOUT terms), and the error
   decayed only with the chain's time constant of about 7 us. At 4.85 V the
   start-up bench read FB at 1.137 V instead of 1.165 V (divider_start
   bench at ff_hot, work tree before commit 69e3316). MHN is now 2 by
   0.5 um and MHP 0.42 by 4 um, so the hold lets go at about one threshold
   of VOUT. A switch whose source sits on its tap needs more, because of
   its body effect, so it conducts later in every corner. The same bench
   now reads 1.165 V.

Second output range
~~~~~~~~~~~~~~~~~~~

The divider keeps its fixed chain of 25 res_xhigh_po units and gives FB from
one of two taps: tap6, with 6 units below it, for 5.0 V, and up3, with 9
below it, for 3.333 V. The tap is chosen by LOW (low for 5.0 V, high for
3.3 V) through a selector inside the cell, and no capacitor is ever
switched. The cell's pins are VOUT, FB, LOW, VDD and VSS, in that order.

A second chain of 11 units with its tap at 4 would give 3.300 V exactly. The
table compares the two. The area counts drawn resistor bodies and MIM
plates only.

.. list-table:: Second tap against a second chain
   :header-rows: 1

   * - Choice
     - Output
     - Ratio error
     - Divider current at 5.0 V / 3.3 V
     - Added area
   * - Tap 9 of the fixed chain (built)
     - 3.333 V
     - +33 mV (1.0 %)
     - 1.0 uA / 0.66 uA
     - 1,820 um2 of MIM
   * - Second chain, 11 units, tap at 4
     - 3.300 V
     - none
     - 3.3 uA / 2.2 uA
     - 2,100 um2 of resistor and about 4,400 um2 of MIM

Tap 9 was chosen. Its 33 mV fit the ratio share of the 3.3 V range's
accuracy budget, and it adds no current. The second chain would have to
stay connected in both ranges, because a switch in its path would switch
its speed-up capacitors, so it would draw 2.3 uA more from VOUT at 5.0 V.
Both ratios also come from the same matched row of units.

Speed-up capacitors
^^^^^^^^^^^^^^^^^^^

Each section of the chain carries its own capacitor, in whole units of
20 by 20 um (0.81 pF at tt), with its bottom plate on the lower node except
in the top section. Whole units in the ratio 3 to 16 to 8 would give every
section the same R times C. The middle and bottom sections carry fewer, plus
a trim, because the units' substrate charge and the comparator's input pull
the taps low after a ramp. CBT was trimmed at tt on the 5.0 V bench and CMT
on the 3.3 V bench, each with the comparator on its own tap. The estimated
bottom-plate load of the middle section (CWM, 145 fF on tap6) is part of
that trim, so the trims must be set again from the extraction of the drawn
divider.

.. list-table:: Sections of the chain
   :header-rows: 1

   * - Section
     - Units
     - Capacitor
     - R times C, 200 kohm units, tt
   * - VOUT to up3
     - 16
     - CT1 to CT3, 2.44 pF
     - 7.8 us
   * - up3 to tap6
     - 3
     - CM1 to CM14 and CMT (14.7 um), 11.8 pF
     - 7.1 us
   * - tap6 to VSS
     - 6
     - CB1 to CB7 and CBT (5.4 um), 5.75 pF
     - 6.9 us

The MIM area grew from 8,021 um2 (eight 31.5 um units and a 9.1 um trim,
16.2 pF at tt) to 9,845 um2 (24 units of 20 um and the two trims, 20.0 pF at
tt). Units of 28 um, at the old chain's R times C, would take
21,700 um2.

Selector
^^^^^^^^

MS6 and MS9 are nfet_g5v0d10v5 pass devices, 4 by 0.5 um, from the taps to
FB. Their gates come from a level shifter supplied from VOUT (MP6 and MP9
cross-coupled, MN6 and MN9 pulled down by LOW and its inverse), so the
selected gate sits at VOUT and the other at VSS. No 1.8 V device touches a
tap. The largest voltages are 5.3 V between gate and source of MP6, MP9
and MHN and between gate and drain of MHP, against the 5.5 V rating, and
every drain junction is reverse biased. The selected switch has the least drive
at ss_cold in the 3.3 V range, where its gate is at 3.2 V and its source at
1.2 V. Alone it then has 897 ohm, and 485 ohm with its gate at 4.85 V
(operating points of the device alone at ss_cold, work tree of commit
71f51e7), and the comparator's input capacitance behind it delays FB by 0.11 ns. The
table gives the delay and the other figures of the divider benches at the
three corners (``signoff sim`` runs on commit 71f51e7).

.. list-table:: Divider benches, commit 71f51e7
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - 5.0 V: lag on the ramp, error 1 us / 5 us after it
     - -0.027 V, 0.97 / 3.22 mV
     - -0.021 V, 2.93 / 4.70 mV
     - -0.039 V, 1.22 / 2.88 mV
   * - 5.0 V: ratio, current, selector delay
     - 0.24025, 1.02 uA, 0.073 ns
     - 0.24024, 1.20 uA, 0.065 ns
     - 0.24024, 0.90 uA, 0.083 ns
   * - 3.3 V: lag on the ramp, error 1 us / 5 us after it
     - -0.026 V, 0.63 / 1.10 mV
     - -0.020 V, 2.31 / 2.07 mV
     - -0.035 V, -0.02 / 0.53 mV
   * - 3.3 V: ratio, current, selector delay
     - 0.36020, 0.66 uA, 0.123 ns
     - 0.36020, 0.78 uA, 0.106 ns
     - 0.36018, 0.58 uA, 0.141 ns
   * - LOW edge to the new switch gate at VOUT = 5.3 V, to 3.3 V / to 5.0 V
     - 0.27 / 0.23 ns
     - 1.93 / 1.81 ns
     - 1.21 / 0.81 ns
   * - VDD current with VOUT at 0 V
     - 0.006 nA
     - 0.003 nA
     - 0.42 nA

The selector bench changes LOW while VOUT is at 5.3 V, as it may be early in
a power-down. The divider adds at most 0.42 nA to the power-down current.

Start-up
^^^^^^^^

A level shifter supplied from VOUT holds no state below about one threshold,
so FB is held at VSS by MHOLD while VOUT is low. MHOLD's gate comes from MHP
and MHN, which compare VOUT with VDD. MHP's gate is above VDD in both ranges,
so the hold draws no current in regulation. It lets go at about one
threshold of VOUT, and FB then floats low for a moment until the selected
switch conducts and FB follows its tap. The start-up bench ramps VOUT from
0 V at 1 V/us, near the pump's own rise, in each range.

.. list-table:: Start-up bench, commit 71f51e7
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - 5.0 V: VOUT where FB reaches 0.2 V
     - 0.99 V
     - 1.17 V
     - 0.84 V
   * - 5.0 V: highest FB before VOUT reaches 4.85 V
     - 1.165 V
     - 1.165 V
     - 1.165 V
   * - 3.3 V: VOUT where FB reaches 0.2 V
     - 0.98 V
     - 1.16 V
     - 0.77 V
   * - 3.3 V: highest FB before VOUT reaches 3.201 V
     - 1.153 V
     - 1.153 V
     - 1.154 V

FB stays below 1.2 V until VOUT is inside its range, and follows its tap
once VOUT is above 0.8 to 1.2 V, depending on the corner. Rows divider_start and divider_start_3v3
hold it there.

Initial values
^^^^^^^^^^^^^^

A deck that starts near regulation must start every unit node of the chain,
since the res_xhigh_po bodies find no operating point of their own. Nodes lo1
to lo5, tap6 and up1 to up18 sit at k/25 of VOUT, where k counts the units
below the node (lo1 is 1, tap6 is 6, up1 is 7, up3 is 9, up18 is 24). At
5.0 V that is 0.2 V a unit, with tap6 and FB at 1.2 V. At 3.3 V it is
0.132 V a unit, with tap6 at 0.792 V and up3 and FB at 1.188 V. The switch
gates can start at their states as well: gate6 at VOUT and gate9 at 0 V in
the 5.0 V range, the reverse in the 3.3 V range, and hold at 0 V in both.


Top-stage bypass
----------------

In the 3.3 V range each half-pump runs two stages, and cp_bypass joins the
stage-2 output V2 to VOUT through one pfet_g5v0d10v5. Its gate comes from a
level shifter that holds it at the switch's well in the 5.0 V range and
pulls it to VSS from VDD in the 3.3 V range. The figures of this section
come from the cp_bypass bench on commit e1fa6f0, unless another run is
named.

V2 above VOUT in the 5.0 V range
   The noa-lift architecture (Second output range, 3.3 V) puts the
   switch's well at VOUT. To check that, a copy of the
   steady deck that also saved V2 of both half-pumps was run at ff_hot and
   ss_cold on commit d22b3f5. The table gives V2 less VOUT over the
   bench's 2 us window.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Half-pump 0 (runs)
        - Half-pump 1 (BOOST)
      * - ss_cold
        - -1.46 to -0.89 V
        - -1.39 to -0.86 V
      * - ff_hot
        - -1.35 to -0.56 V
        - +0.17 to +0.20 V

   A running half-pump keeps V2 well below VOUT, because the top stage
   draws from it on every edge. At ff_hot half-pump 1 stays idle, and its
   V2 fell within 0.1 us from the deck's 5.74 V to 0.19 V above VOUT and
   stayed there. It is held by the assist PMOS of the top stage, whose
   source at V2 sits in an n-well at VOUT, so that junction conducts
   whenever V2 rises above VOUT. A switch with its well at VOUT and its gate
   at VOUT would see the same forward bias, and 0.2 V of source to gate
   voltage across 60 um. Its well is therefore taken to the higher of V2
   and VOUT (VH), by two cross-gated PMOS (MWA, MWB), and the level shifter
   runs from VH. A third PMOS (MWC), gated by the switch's own gate, ties
   VH to VOUT while the switch is on, where V2 and VOUT lie closer than a
   threshold and neither MWA nor MWB conducts.

Level shifter over 5.5 V at the 5.94 V test point
   With V2 at 5.94 V, VH is 5.94 V, and a level shifter that swings from
   VSS to VH puts 5.94 V across the gate of each PMOS of its latch. In a
   first cut, two diode-connected PMOS in the pull-down of the inverse node
   GN were to stop it two thresholds above VSS. Without a current to hold
   them they did not, and at ff_hot GN fell to 0.21 V, so MPG and MPGN saw
   5.73 V (work tree). GN now falls through a PMOS whose gate is at VDD
   (MGNF), which stops conducting once GN is near VDD, so GN stays near VDD
   without a current of its own. The gate node G still swings from VSS to
   VH, and a cascode NMOS at VDD (MNGC) keeps the well voltage off MNG.
   The largest gate voltage of any device is now 4.32 V at ss_cold, across
   MNGC with VDD at 1.62 V.

Switch too narrow
   A first switch of 20 um gave 414 ohm at ff_hot, 369 ohm at tt and
   321 ohm at ss_cold (work tree). The channel is slowest at 105 C, where
   the two-stage half-pump is also strongest (about 27 kohm, two thirds of
   the three-stage 40 kohm), so ff_hot sets the width. At 60 um the switch
   adds 0.5 % to the half-pump there.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
        - Limit
      * - ``ron_ohm``, 100 uA into 3.3 V
        - 120.4 ohm
        - 104.0 ohm
        - 136.7 ohm
        - 250 ohm
      * - ``leak_na``, 5.0 V range
        - 0.018 nA
        - 0.015 nA
        - 0.42 nA
        - 10 nA
      * - ``vgs_max_v``
        - 4.14 V
        - 4.32 V
        - 4.01 V
        - 5.5 V

   The off current is the larger of the currents at the V2 and VOUT pins,
   with V2 at 5.94 V over VOUT at 5.0 V and with V2 at 4.2 V under VOUT at
   5.3 V. At ff_hot most of it flows to the substrate, and only 65 pA
   reaches VOUT.

Start-up
   The bench also raises V2 from 0 V through 40 kohm, with VOUT loaded by
   50 pF and the 20 uA sink. In the 3.3 V range the source stops at the
   voltage that holds VOUT at 3.3 V. In the 5.0 V range the top stage is
   modelled as a current from V2 into VOUT that holds VOUT near 5.0 V, so
   that VOUT leads V2 as in the pump.

   In the 3.3 V range G is pulled to VSS from VDD at any VH, so the switch
   conducts as soon as V2 is a threshold above VSS. Below that, V2 stays
   near 0.9 V at ff_hot while VOUT rises through the channel in weak
   inversion. When
   VOUT passes 1 V, the switch drops 61 mV at ff_hot and 198 mV at ss_cold,
   and the drop falls to 2 to 3 mV at the end. No junction carries VOUT.

   In the 5.0 V range GN starts at VSS, so MPG pulls G up with VH from the
   first few hundred millivolts and the latch never settles the wrong way.
   While VOUT is less than a threshold above V2, neither MWA nor MWB
   conducts, and VH and G lag VOUT by at most 0.37 V at ff_hot and 0.66 V
   at ss_cold. A net 0.12 to 0.35 pC then flows back from VOUT into V2,
   at most 0.4 uA either way, against the 250 pC that fill 50 pF to
   5.0 V.

Second output range
-------------------

Three stages or two
   The low range was first run with the divider's second tap alone and all
   three stages running: a scratch copy of the work tree with LOW held low
   at the clock generator and at both bypasses, and the steady_3v3 deck
   started with stage 2 at 3 x VDD less 0.2 V (``signoff sim`` of
   steady_3v3, ff_hot with 8 samples and tt, on the work tree after commit
   c904a6f). The built range, two stages with the bypass, gave the second
   line in the clean-clone CI run of 45a9b9f:

   .. list-table::
      :header-rows: 1

      * - Low range
        - Ripple at ff_hot
        - Ripple over 8 samples at ff_hot
        - Mean at ff_hot
        - Supply current at tt
        - Ripple at tt
      * - three stages
        - 28.2 mV
        - 21.0 to 28.9 mV
        - 3.3349 V
        - 194.7 uA
        - 21.0 mV
      * - two stages and the bypass
        - 25.4 mV
        - 25.4 to 27.6 mV
        - 3.3365 V
        - 164.9 uA
        - 17.7 mV

   Three stages met the ripple row with 11 mV of margin over mismatch at
   ff_hot, more than the 5 mV that would let the bypass be left out. The
   bypass is kept all the same, because it takes 30 uA, 15 %, off the
   supply current at tt, stops a third of the drivers, and gives 2.8 mV
   more ripple margin at ff_hot and 1.3 mV more over the samples. With two
   stages one half-pump delivers 0.826 pC per half-period into 3.3 V at
   ff_hot (row at most 1.0 pC) and both give 4.249 V open loop at 25 uA at
   ss_cold (row at least 3.40 V), against 0.92 pC and 3.40 V in the plan
   (CI run of 45a9b9f).

Model of two stages
   The model fits each range's half-pump from its own open-loop runs: three
   stages at 4.8 and 5.2 V, and two stages with the bypass at 3.1 and
   3.5 V. The fit is a straight line through two points, so its
   open-circuit voltage is where that line meets zero current, not the
   pump's own. Near 3.3 V it gives 8.31 V behind 95.9 kohm at tt, where
   the three-stage fit near 5 V gives 7.40 V behind 57.8 kohm (``signoff
   sim`` of the model bench on the work tree after commit c904a6f). Both
   are used only near the point at which they were fitted. In the CI run
   of 45a9b9f the model's mean output lay within 0.095, 0.102 and 0.098 %
   of the transistors' at tt, ss_cold and ff_hot in the 5.0 V range, and
   within 0.070, 0.026 and 0.093 % in the 3.3 V range.

Range changes through power-down
   The range-change decks start at the rise of PD with every node at its
   regulation value in the first range, because the sequencer's reset
   stops the pump, the clock and the comparator the moment PD rises. At
   ff_hot the 5.0 V to 3.3 V change with RANGE raised 10 ns after PD gave
   READY 1.380 us and settling 1.291 us after the fall of PD, and a peak of
   3.387 V. The reverse gave 2.020 us, 1.911 us and 5.029 V, and a 20 ns
   PD pulse in 3.3 V regulation 0.440 us, 0.361 us and 3.358 V. No
   capacitor is switched, so no charge is left from the other range
   (CI run of 45a9b9f).

Voltage across the top stage's capacitors
   At no load and ff_hot in the 5.0 V range the device_voltage bench reads
   5.197 V across a top-stage pump capacitor, whose top plate follows V2
   while its bottom plate is low. The kit gives its MIM model for at most
   5.0 V across the plates. The top stage's switches and assists see at
   most 1.79 V from gate to any terminal and the bypass and its level
   shifter 3.68 V, against 5.5 V. In the 3.3 V range the three figures are
   3.345, 0.389 and 3.353 V (CI run of 45a9b9f). The capacitor row is not met and is
   listed in ``signoff/pending``; no mend has been tried yet.

Layout
------

Driver crossings late on the first layout
   The first drawn cp_driver gave plate crossings of 90 to 117 ps on its
   extraction, against the 100 ps of row plate_skew, at ss_cold and ff_hot.
   The split inverter of side A is weak on purpose, so every femtofarad on
   its output node XA delays side A by about 23 ps at tt. Every device but
   the output stages was moved against the channel between the two rows,
   which cut the wiring of XA from about 2.9 fF to 2.1 fF, and the crossings
   fell to the schematic's figures (plate_edge bench, 62, 85 and 88 ps at tt,
   ss_cold and ff_hot).

Plate edge into a held top plate
   The plate_edge bench loads each driver output with a stage's MIM whose top
   plate is held at ground. Into that load the rising edge took 330 ps at
   tt, 476 ps at ss_cold and 411 ps at ff_hot, beyond the 300 ps that the
   driver bench holds in a stage. In a stage the pump node follows its plate
   through the edge, so the driver moves far less charge, and the driver
   bench reads 50 to 83 ps there on the extraction at the five corner
   crossings. The drawn core's
   configuration therefore judges the driver alone on its crossing only, and
   the edge stays judged in the stage by row driver_edge.

Stage halves unequal
   The cross-coupling of each stage crosses the mirror axis, with node A on
   metal 2 and node B on metal 3. The two nodes differ by 0.22 fF of about
   39 fF in cp_stage and 0.23 fF in cp_stage_top (Magic extraction). A first
   layout strapped the substrate ring to VSS only at the bottom, which gave
   PLA 8.24 fF and PLB 7.93 fF to VSS. The ring is now strapped at both
   ends, and the plates are equal.

Design rules of the medium-voltage devices
   The kit's medium-voltage substrate tap ring is 0.17 um wide, and its
   thick-oxide layer then breaks the 0.6 um minimum width of the kit's
   KLayout deck (hvi.1). The taps are widened to 0.3 um before the ring is
   drawn. A MIM capacitor must stand 1.34 um from unrelated metal 3
   (capm.11), so the capacitors were moved off the via stacks, and metal 3
   wires of 0.4 um that met a 0.48 um via pad made a notch (met3.2), so the
   wires are 0.48 um wide.

Generated devices off centre
   Without its far gate contact, the kit's generator shifts a
   medium-voltage device by 0.18 um and shrinks its ring, and Magic's box of
   an NMOS reaches 0.265 um beyond its guard ring against 0.21 um in the
   GDS. Positions placed from the parameters alone left a PMOS n-well fill
   as a separate low-voltage well (nwell.4, nwell.8, hvi.5) and the driver's
   NMOS 0.055 um off. Both scripts now place from the drawn geometry.

Capacitance beside each pump capacitor
   The extraction gives 29.34 fF from each pump node to its own plate beside
   each cap_mim_m3_1 device, in cp_stage and cp_stage_top alike (``Cw3 A
   PLA`` in cp_stage). cp_driver holds no MIM device and no such capacitor.
   Of the 29.34 fF, 29.22 fF is the MIM device's own capacitance counted a
   second time, and 0.12 fF is real wiring coupling.

   Magic's sky130A rules keep the MIM top plate (capm) on a plane of its
   own, outside the order of the metal stack, and give it no parasitic
   capacitance. The metal 4 plate that the kit's generator draws over capm,
   joined to it by the contact array, is therefore extracted as metal 4
   directly over the metal 3 bottom plate. With capm and its contacts erased
   from cp_stage, Magic still gives exactly 29.34 fF. The kit's device drawn
   alone at 18 x 18 um gives 29.22 fF between its plates, and each part
   below was found by extracting that device again with one more piece of
   metal removed:

   .. list-table::
      :header-rows: 1

      * - Part
        - Drawn
        - Capacitance
      * - Metal 4 plate over metal 3, 84.03 aF/um2
        - 17.61 x 17.61 um (310.1 um2)
        - 26.06 fF
      * - Plate edge onto metal 3 inside the capm edge
        - band of 0.195 um
        - 1.00 fF
      * - Plate edge onto the bottom plate's rim beyond capm
        - 0.2 um on three sides, 1.66 um on the fourth
        - 1.38 fF
      * - Plate to the bottom plate's metal 4 strap
        - 1.36 um apart
        - 0.78 fF
      * - Bare device in all
        -
        - 29.22 fF
      * - Pump node's metal 4 wire over the rim, in the stage
        - 0.2 um2
        - 0.12 fF

   Inside the capm outline (27.06 fF) the pump node's own capm lies between
   metal 4 and metal 3, so that capacitance does not exist in silicon. The
   capacitance across that area is capm to metal 3, which is the model's
   area term. The 2.16 fF at the edge is field between the device's own
   plates, which the model holds in its edge term. The combined model that
   signoff loads computes sw_cap_mim_ca (w + dw)(l + dw), where dw adds
   3.5 fF at cap low, 10.8 fF nominal and 19.8 fF at cap high to an
   18 x 18 um device, which then gives 580.2, 658.8 and 742.3 fF (AC run of
   the model alone). Note that camimc and cpmimc in the kit's rescap files
   are not used by that model. The extracted pump capacitors are therefore
   4.4 % larger than the model makes them at nominal, 5.0 % at ss_cold and
   3.9 % at ff_hot.

   The sign-off still simulates its own extraction as it is.
   ``make -j2 mim-coupling`` takes that extraction of both stages, subtracts
   from each plate-to-plate capacitor what Magic gives between the plates of
   a bare device of the same size (``mim/strip_coupling.py``), and runs the
   pump bench at ss_cold and the steady bench at ff_hot without mismatch
   from the edited netlists (``mim/coupling.toml``) and from the sign-off's
   configuration. The table gives the runs of that target on 2026-12-25, on
   the design of commit ce88904.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Sign-off extraction
        - Less the doubled coupling
        - Limit
      * - ``vout_25u``, ss_cold
        - 5.4718 V
        - 5.4235 V
        - at least 5.15 V
      * - ``ripple_pp``, ff_hot
        - 25.96 mV
        - 27.25 mV
        - at most 40 mV
      * - ``vout_mean``, ff_hot
        - 5.0005 V
        - 5.0020 V
        - 4.85 to 5.15 V

   The pump loses 48 mV of its 322 mV margin at ss_cold. At ff_hot each
   packet raises VOUT by 7.9 mV instead of 8.3 mV, and the ripple grows
   because the comparator then lets three packets through in 15 of 25
   bursts, where the sign-off's run lets two through in 29 of 30. Both rows
   stay met, so the sign-off's extraction is kept unchanged.

   The same target on the design of commit 9aec035, with the clock
   generator of 147 transistors, gave 5.4949 V and 5.4498 V for
   ``vout_25u`` at ss_cold, and 26.32 mV and 26.51 mV for ``ripple_pp`` at
   ff_hot, from the sign-off's extraction and without the doubled part. The
   ripple moves by a burst more or less from run to run, so its sign is
   not a property of the coupling.

Model
-----

Divider ratio read before the chain settled
   The model's divider run first held VOUT at 5.0 V for 20 us before it read
   the static ratio. With the divider tap moved by one unit (the planted
   model fault), the speed-up capacitors no longer match the taps, and the
   slow mode of the chain beside its capacitors, about 15 us, had not
   settled: the run read 0.268 against the 0.280 it reaches (model bench at
   tt on a patched copy). The hold is now 100 us. On the unpatched divider
   the two holds differ by 0.02 % in the ratio.

Divider lag from one point of the ramp
   The lag was first solved from the error halfway up the wake-up ramp,
   taking FB as the capacitors' ratio at once and the rest through one
   first-order lag. Under the moved tap the error on the ramp was larger
   than any first-order lag gives, because the chain has a fast mode of its
   own (about 0.2 us) beside the slow one, so the model bench stopped with
   an error and no figure, which is no catch. The lag is now fitted by least
   squares to the whole FB waveform of the ramp and 2 us after it, within
   1 ns to 100 us. It gives 183 ns at tt on the unpatched divider (CI run
   of a302717). Under the moved tap it ends at the 100 us bound, and the
   model's output of 4.43 V misses row model_output, as the fault must
   (model bench at tt on a patched copy, and 4.421 to 4.436 V over the
   corners in the fault check of the CI run of a302717).

Sequencer
---------

ABOVE in the last bias cycle raised READY
   The ABOVE synchroniser ran from the release on, so an ABOVE pulse seen
   on the two clock edges before RUN rose reached the READY flip-flop on the
   edge after RUN. The self-checking bench found it: with PD falling at
   45 ns and ABOVE high only from 5 ns after the ninth edge to 5 ns after the
   tenth, READY rose on the twelfth edge with VOUT still near 0 V. The
   synchroniser is now held clear until RUN is high, so READY follows only a
   trip that the comparator makes while the pump runs. The reference model
   of the bench takes the same rule, and the RTL as it was gives 20 failed
   checks against it.

Sequencer cells in the whole-macro transients
   The wake and pd benches simulate the sequencer's gate-level netlist,
   whose 28 kit cells held 409 transistors, and their time grows with the
   device count. The bias counter and the ABOVE synchroniser are now one
   3-bit shift register, which steps through all eight states during the
   bias cycles, is back at 000 when PUMP_ON rises, and takes ABOVE in from
   RUN on. The enable latch behind the clock gate was dropped, because PD
   and READY can only hold the OR gate high, so releasing PD never starts a
   clock pulse. The netlist now has 19 cells and 288 transistors. The pins
   behave as before: the logic bench finds no failure on the RTL or the
   gates, and a lockstep run of the old and the new RTL through 80,000
   random PD pulses found no difference. The wake bench at tt (``signoff
   sim``) ran in 476 s against 510 s with the old netlist. READY and the
   settling time moved by less than 0.5 ns and the peak by 2.1 mV.

First pump clock pulse shortened
   clock_gen passes CLK while RUN is high, and RUN comes from a flip-flop on
   the rising CLK edge, so RUN rises about 1 to 3 ns into a high phase of
   CLK, and the first high pulse of the gated clock is that much shorter
   than 10 ns.
   It is still far longer than any pulse width that the clock generator's
   flip-flops need, and the wake bench starts the pump normally at every
   corner. No change was made.

Flow
----

Final report hung on the clock tree's dummy load
   The first flow run stopped for about 10 minutes at no CPU load in its
   final report, after OpenROAD could not draw the worst path (GUI-0111, a
   timing pin with no net). ``set_max_delay -from PD`` had made every open
   pin that PD reaches a path end, and through the clock gate and the tree
   that included the dummy load that clock-tree synthesis adds. The tree is
   now built without dummy loads (``-dont_use_dummy_load``).

Clock-gating check lost at the READY input
   READY holds the clock gate high once it is set, which closes a loop
   through the gate, the clock tree and READY's own flip-flop. The timer
   cut that loop at the gate's READY input on its own and so dropped the
   gating check there, without a warning. The constraints now disable that
   arc by name and bound READY to arrive 1 ns before CLK falls, with 6.70 ns
   of slack in the routed block (flow bench, ``signoff sim`` at tt).

Clock period given to abc in nanoseconds
   The flow passes the constraints' period to abc as picoseconds, so abc
   was given 20 ps. The configuration now sets it as 20000 ps. The mapped
   cells did not change for this block.

Corner crossings
----------------

Each block's shortest bench was run once outside CI by ``make crossings``, at
five crossings of the ranges that the three locked corners leave out:
ss_cold_rc_high (ss, 1.62 V, -40 C, resistors and capacitors high),
ff_hot_rc_low (ff, 1.98 V, 105 C, low), ff_hot_1v62 (ff, 1.62 V, 105 C,
high), ss_hot (ss, 1.62 V, 105 C, low) and ff_cold (ff, 1.98 V, -40 C, high),
and the steady bench at ff_cold with its 8 mismatch samples. The comparator
missed its step delay at two crossings on the first run (comparator, step
delay over 5 ns at 1.62 V). The table gives the worst figure of every row
over the five crossings as the design stands, with the drawn core from its
extraction wherever a bench holds it (runs of ``make crossings`` on commit
d7b3cfd, and of the pump, assist and driver benches again on commit
a302717, once the driver's split inverter was resized). The comparator and
divider rows come from ``signoff sim`` runs of their benches in the
crossings configuration on commit e2289df, after the comparator's offset
was resized (Comparator, offset too close to the 3.3 V range's share).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the crossings
   * - comparator_delay_fall
     - at most 10 ns
     - 9.24 ns, ss_cold_rc_high
   * - comparator_delay_rise
     - at most 10 ns
     - 7.42 ns, ff_hot_1v62
   * - comparator_delay_step
     - at most 5 ns
     - 4.89 ns, ff_hot_1v62
   * - comparator_hysteresis
     - 1 to 3 mV
     - 1.55 mV, ss_cold_rc_high, and 2.20 mV, ff_hot_rc_low
   * - divider_lag
     - -0.15 to 0.15 V
     - -0.0267 V, ss_cold_rc_high
   * - divider_tail
     - -20 to 20 mV
     - -6.81 mV, ss_cold_rc_high
   * - discharge_time
     - at most 4 us
     - 2.41 us, ff_hot_1v62
   * - discharge_start
     - 4.9 to 5.1 V
     - 4.996 V, ff_hot_rc_low
   * - header_resistance
     - at most 20 ohm
     - 17.5 ohm, ss_hot
   * - driver_skew_up
     - -100 to 100 ps
     - 64.6 ps, ss_hot
   * - driver_skew_down
     - -100 to 100 ps
     - 33.4 ps, ss_cold_rc_high
   * - driver_edge
     - at most 300 ps
     - 90.0 ps, ss_cold_rc_high
   * - driver_leakage
     - at most 50 nA
     - 2.39 nA, ff_hot_rc_low
   * - pump_strength
     - at least 5.15 V
     - 5.49 V, ss_hot
   * - pump_reverse (held at ff_hot only), and pump_reverse_ss_hot
     - at most 10 %
     - 7.34 %, ss_hot; 11.25 % there before the driver's change
   * - assist_reverse
     - at most 1 %
     - 0.54 %, ss_hot
   * - vout_mean, steady bench at ff_cold, 8 mismatch samples
     - 4.85 to 5.15 V
     - 4.999 to 5.012 V by sample, 4.989 to 5.018 V at 3 sigma
   * - ripple, steady bench at ff_cold, 8 samples
     - at most 40 mV
     - 19.4 to 29.0 mV
   * - steady_start, steady bench at ff_cold, 8 samples
     - 4.85 to 5.15 V
     - 4.998 to 5.018 V, and no transient operating point in any sample

The step delay of the comparator at ff_hot_1v62 leaves 0.11 ns of margin,
the least of the crossings. The driver's skew at ss_hot, which
left 11.5 ps before the driver's change, now leaves 35.4 ps.

Reverse charge at ss_hot
   The pump bench at ss_hot first gave 11.25 % of the delivered charge
   flowing back out of VOUT, against the 10 % that row pump_reverse holds at
   ff_hot. Ammeters on every terminal of the top stage (schematic, ss_hot)
   showed that almost all of it is the displacement charge of the falling
   pump node coupling into VOUT through the output PMOS (their n-well
   junctions and gate capacitance), which cancels only while the rising node
   moves at the same moment. Any delay between the two plate crossings shows
   as reverse charge, about 0.3 fC per ps of offset at the ss corners. On
   the extraction, side A of the driver was late by 111 ps on the rising
   edge and by 74 ps on the falling one at ss_hot, both from its split
   inverter (0.42 um NMOS and 1.26 um hvt PMOS). Three attempts were made,
   each on a patched copy with the drawn cells from their extraction
   (``signoff sim`` of the pump bench at each corner):

   1. Split inverter PMOS 1.26 to 2 um: 9.01 % at ss_hot, 8.48 % at
      ss_cold, 2.71 % at ff_hot. Rejected, because the driver's rising skew
      at ss_hot grew from 88.5 to 106.8 ps, past its 100 ps.
   2. Split inverter PMOS 1.26 to 2 um and NMOS 0.42 to 0.48 um: 7.34 % at
      ss_hot, 4.63 % at ss_cold and 2.51 % at ff_hot, with both half-pumps
      at 5.47 V at 25 uA at ss_cold and the driver's skews within 64.6 ps at
      every corner and crossing.
   3. Top-stage output PMOS 8 to 6 um, to cut the node's coupling into
      VOUT: 9.37 % at ss_hot, with less margin in row stage_top_current.

   The second stands, in the schematic and the layout of cp_driver, and the
   case stays as row pump_reverse_ss_hot in the crossings configuration. Its
   figures in the runs of ``make crossings`` after the change are in the
   table above.

The blocks that the 3.3 V range added or changed were run again at the same
five crossings: cp_bypass, the divider benches of both ranges, pump_3v3,
and the clock_gen and clock_gen_sweep benches of the clock generator with
its top-stage phases and its mended count ring (30 runs of ``make
crossing-...`` on the work tree of commit ea2c1e8, summed by
``crossings/summary.py``). All 120 rows were met, at worst:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the crossings
   * - bypass_resistance
     - at most 250 ohm
     - 150.4 ohm, ss_hot
   * - bypass_leakage
     - at most 10 nA
     - 0.425 nA, ff_hot_rc_low
   * - bypass_gate_voltage
     - at most 5.5 V
     - 4.34 V, ff_hot_1v62
   * - divider_lag and divider_lag_3v3
     - -0.15 to 0.15 V
     - -0.0396 and -0.0365 V, ff_cold
   * - divider_tail and divider_tail_3v3
     - -20 to 20 mV
     - 3.89 and 2.76 mV, ff_hot_rc_low
   * - divider_ratio and divider_ratio_3v3
     - within 0.5 % of 6/25 and 9/25
     - 0.2402 and 0.3602 at every crossing
   * - divider_selector_delay and divider_selector_delay_3v3
     - at most 0.5 ns
     - 0.099 and 0.168 ns, ss_hot
   * - pump_strength_3v3
     - at least 3.40 V
     - 4.227 V, ss_hot
   * - pump_packet_3v3
     - at most 1.0 pC
     - 0.721 pC, ff_cold
   * - clock_gen_delay
     - at most 0.6 ns
     - 0.491 ns, ss_cold_rc_high
   * - clock_gen_pulse
     - at least 9 ns
     - 9.441 ns, ss_hot
   * - clock_gen_top_edges, clock_gen_edges, clock_gen_boost_drop
     - 0 edges
     - 0 at every crossing
   * - clock_gen_leakage
     - at most 100 nA
     - 21.4 nA, ff_hot_rc_low
   * - clock_gen_sweep_pulse
     - at least 9 ns
     - 9.805 ns, ss_cold_rc_high
   * - clock_gen_late
     - at most 2.5 ns
     - 0.657 ns, ss_hot
   * - clock_gen_sweep_stray and clock_gen_sweep_missing
     - 0 edges
     - 0 at every crossing

Simulation
----------

Slow transient runs
   A forced 20 ps step with reltol of 1e-4 and gear integration took 470 s
   per simulated microsecond of the whole macro at tt. The default settings
   take about 65 s and give the same mean output within 1 mV at tt, so the
   benches use them.

CI above its aim of 30 minutes
   The clean-clone CI run took 2080 s at commit 7f9a3fd, 2231 s at f78f0b0,
   1988 s at 1558bcd, 3243 s at 9eb8e50 and 4457 s at 1c9b059, with the wake
   bench at ss_cold alone at 1733 to 3347 s against its time-out of 60
   minutes. Every whole-macro transient cost about 30 ms of CPU per accepted
   time point, and the wake runs took twice as many points per microsecond
   as the steady runs. The first 2.5 us of the wake bench at tt (2 us after
   PD release, schematics, one ngspice run per core on a lightly loaded
   machine) were timed with each candidate cause changed alone:

   .. list-table::
      :header-rows: 1

      * - Deck
        - CPU
        - Accepted points
        - Rejected points
      * - as it stood: sparse solver, 0.5 ns step, sequencer in d_cosim
        - 244 s
        - 24 143
        - 7 563
      * - KLU solver
        - 201 s
        - 24 139
        - 7 538
      * - divider of ideal resistors (diagnostic only)
        - 209 s
        - 24 144
        - 7 559
      * - KLU, 2 ns maximum step
        - 189 s
        - 22 169
        - 7 568
      * - KLU, 2 ns, itl4 = 40 or trtol = 10
        - 207 s, 217 s
        - 22 169
        - 7 568
      * - KLU, 2 ns, sequencer outputs from sources, no XSPICE instance
        - 88 s
        - 8 869
        - 1 727
      * - KLU, 2 ns, only an idle adc_bridge on PD and ABOVE
        - 164 s
        - 22 034
        - 7 500
      * - KLU, 2 ns, sequencer clock from a digital oscillator on the clock's
          own breakpoints
        - 180 s
        - 22 182
        - 7 602
      * - KLU, 2 ns, gate-level sequencer on the kit's cells
        - 142 s
        - 9 027
        - 1 853

   The cause is the co-simulation. Any XSPICE instance in the deck, even a
   bridge whose input never crosses, made ngspice take 2.5 times as many time
   points. The res_xhigh_po units' behavioural model costs about 15 %, but it
   is the kit's model of the divider as drawn, so it stays. The wake bench now
   runs the sequencer's gate-level netlist, as the pd bench already did, with
   the KLU solver and a 2 ns maximum step, and it ends at 10 us with its
   final value taken from 9 to 10 us instead of 10.5 to 12.5 us, since READY
   comes 7.02 us after release at ss_cold on the extraction. The d_cosim
   wrapper and the simulation switch of the RTL that it needed were removed.

   At tt on the same cells, the wake bench as it stood gave READY 3.281 us,
   settling 3.132 us, peak 5.0114 V and final value 4.9991 V in 999 s, and as
   it stands 3.261 us, 3.114 us, 5.0157 V and 4.9996 V in 515 s (both by
   ``signoff sim`` on the schematics, the machine shared with other runs).
   READY and settling moved by one clock period and the peak by 4 mV, against
   limits of 8 us and 5.3 V. At ss_cold on the extraction the wake bench took
   640 s, settling in 6.64 us.

   With the model, logic and flow benches added, the clean-clone CI run took
   2003 s at a302717 on an otherwise idle machine, and 4076 s at 102a678,
   which changes only documents, on the otherwise idle machine of a later
   session. Every row gave the same figure in both, and every bench took
   about twice as long in the second, the flow bench included (133 s against
   63 s), so the machine was slower, not the decks. The wake bench at ss_cold
   took 2274 s there, 63 % of its time-out. Still untried: the KLU solver in
   the pd, steady and psrr benches, which run most of the CPU time.

Power-down current read negative
   With a 1 ns step the pd bench gave -2.6 nA at -40 C. The clock edges
   couple charge into the sequencer's input gates, and the integration error
   of that charge was larger than the leakage itself. A 0.2 ns step still
   gave -0.5 nA at tt and -40 C. The bench now limits the step to 0.2 ns,
   tightens reltol to 1e-4 and chgtol to 1e-16, and averages over 1 us, 50
   whole clock periods, which gave +1.1 nA there. A 0.05 ns step with the
   default tolerances gave +0.7 nA at the same point and took twice as long.

Sign-off at twice its budget
   The clean-clone CI run of ce88904 used about 10,500 CPU-seconds, and the
   3.3 V range would add about 70 % to that, against a budget of 10,800
   CPU-seconds for both ranges. Each lever was measured alone on one deck
   at ss_cold, one ngspice run on one thread, with the machine shared by up
   to seven other runs, against the deck as it stood at ce88904. A lever was
   taken only if the mean output stayed within 1 mV, the ripple within
   1 mV, the wake times within one clock period and the power-down current
   positive at -40 C. The lean clock generator is a change of the circuit,
   and its moved figures are given under Clock generator. CPU times under
   load vary by about 10 %, and the counts of time points do not.

   .. list-table:: Steady bench at ss_cold
      :header-rows: 1

      * - Deck
        - CPU
        - Accepted points
        - Rejected points
        - Mean output
        - Ripple
      * - as it stood
        - 112.2 s
        - 9 179
        - 864
        - 4.99343 V
        - 22.63 mV
      * - KLU solver
        - 92.2 s
        - 9 139
        - 834
        - 4.99310 V
        - 22.49 mV
      * - lead-in of 0.2 us instead of 0.5 us
        - 111.1 s
        - 8 075
        - 748
        - 4.99320 V
        - 21.96 mV
      * - KLU and the 0.2 us lead-in
        - 83.7 s
        - 8 067
        - 741
        - 4.99317 V
        - 22.70 mV
      * - 2 ns maximum step instead of 0.5 ns
        - 108.8 s
        - 7 437
        - 1 033
        - 4.99376 V
        - 22.30 mV
      * - KLU, the 0.2 us lead-in and a 2 ns step
        - 68.0 s
        - 6 207
        - 698
        - 4.99419 V
        - 20.73 mV
      * - gear integration
        - 186.5 s
        - 12 951
        - 2 675
        - 4.99329 V
        - 22.21 mV
      * - KLU, the 0.2 us lead-in and the lean clock generator of 138
          transistors
        - 54.7 s
        - 9 767
        - 1 501
        - 4.99394 V
        - 20.14 mV
      * - as it stands: KLU, the 0.3 us lead-in and the clock generator of
          147 transistors with 1 fF on each inner net, run beside the deck
          as it stood, which took 112.8 s there
        - 62.7 s
        - 10 109
        - 1 613
        - 4.99346 V
        - 21.21 mV

   The 2 ns step was not taken. Alone it moved the ripple by 0.3 mV, but
   with the shorter lead-in the ripple fell by 1.9 mV. The ripple is a
   peak-to-peak figure that coarser time points can step over, so a lower
   reading from a longer step is not trusted. Gear integration took 66 %
   more CPU and more points, and moved the supply current by 11 uA. The
   deck starts VOUT, the nodes between the pump stages and every divider
   tap on their regulating values, and at ss_cold VOUT averaged 4.997 V
   over each of the first two 0.1 us of the old deck, as later, so the
   0.2 us lead-in was taken first. At ff_hot, though, the first 0.3 us of
   the steady bench carry a start transient of up to 52 mV peak to peak
   in 0.1 us, and with the window from 0.2 us one mismatch sample read
   33.3 mV of ripple where its window from 0.3 us on read 26.9 mV (steady
   bench at ff_hot with 8 samples, ``signoff sim``). In the nominal run
   and three other samples at ff_hot the window from 0.3 us read the same
   ripple as from 0.5 us. The steady and psrr windows therefore start at
   0.3 us. With the clock generator the deck takes more time points, from
   edges of its own, but each costs about half as much.

   .. list-table:: Other decks at ss_cold
      :header-rows: 1

      * - Deck
        - CPU
        - Accepted points
        - Rejected points
        - Figures
      * - psrr as it stood
        - 218.9 s
        - 16 382
        - 1 556
        - 1 MHz component 5.129 mV
      * - psrr with KLU and the 0.2 us lead-in
        - 147.3 s
        - 15 370
        - 1 497
        - 4.776 mV
      * - wake as it stood (KLU, 2 ns step, PD released at 0.5 us, end at
          10 us)
        - 768.1 s
        - 36 747
        - 7 718
        - READY 6.841 us, settling 6.485 us, peak 5.0036 V, final 4.9891 V
      * - wake with PD released at 0.2 us and the end at 9.2 us, final
          value from the last 1 us, taken
        - 793.3 s, on a busier machine
        - 34 748
        - 7 423
        - 6.841 us, 6.493 us, 5.0044 V, 4.9897 V
      * - wake with the clock generator of 138 transistors and the smaller
          sequencer
        - 388.0 s
        - 34 977
        - 7 781
        - 6.721 us, 6.392 us, 5.0028 V, 4.9914 V
      * - wake as it stands, with the clock generator of 147 transistors,
          run beside the deck as it stood, which took 627.4 s there
        - 361.8 s
        - 34 839
        - 8 569
        - 6.721 us, 6.382 us, 5.0026 V, 4.9894 V
      * - pd at -40 C as it stood (lead-in 0.5 us)
        - 255.6 s
        - 15 874
        - 2 854
        - 45.96 nA, a start-up tail (below)
      * - pd at -40 C with a 0.1 us lead-in
        - 186.4 s
        - 11 699
        - 2 123
        - 121.95 nA, not taken
      * - pd at -40 C with KLU, the clock generator of 138 transistors and
          the smaller sequencer, lead-in 0.5 us
        - 113.8 s
        - 15 840
        - 2 735
        - 0.748 nA, and 0.824 nA from 0.2 us on, the lead-in taken

   In the short block decks KLU changed no figure in its fourth digit and
   saved little, except pd_entry (141 s to 108 s, discharge time 1.8521 to
   1.8536 us) and the assist bench (66 s to 60 s). Every transient deck
   now asks for KLU. No deck runs a ``.noise`` analysis.

   The sequencer's netlist went from 28 kit cells and 409 transistors to 19
   cells and 288 transistors (Sequencer cells in the whole-macro
   transients). The wake bench at tt took 476 s on it against 510 s on the
   old one, run side by side.

   Side by side on the same machine at the same time, with the nine runs
   of one steady bench at ff_hot sharing the machine for their first
   minutes, the steady deck at
   ss_cold took 112.8 s at ce88904 and 62.7 s as it stands (ratio 0.56),
   and the wake deck at ss_cold 627.4 s and 361.8 s (ratio 0.58). An
   earlier pair, with the clock generator of 138 transistors and the
   0.2 us lead-in, gave 0.51 and 0.47. The aim of half falls short by
   6 to 8 points, which the 0.3 us lead-in, the nine keeper transistors
   and the wiring loads of the clock generator took back. Each is needed
   for a true figure, so none was traded for time.

   In the clean-clone CI run of 9aec035 on this machine's 8 cores the
   benches and faults of the macro took 4,957 s summed over runs, the
   drawn core's 9 s, and the whole ``.ci/run`` 801 s. The wake bench at
   ss_cold took 386 s, inside its budget of 600 s. A clean-clone run of
   c3ee9a2, with chgtol at 1e-15 in the whole-macro benches (Phase edge
   with PUMP falling, from a weak keeper), took 1034 s, and its wake bench
   at ss_cold 636 s.

Power-down reading held a start-up tail
   With the kit-cell clock generator the pd bench at ss_cold and -40 C read
   46 nA, and its current fell as about 1/t through the whole window, from
   80 nA at 0.5 us to 28 nA at 1.4 us. The operating point left the
   generator's toggle flip-flops between states, P0 settled the other way
   in the first nanosecond, and that one plate edge pushed the floating
   pump nodes of the powered-down pump to about -0.48 V, from where they
   recovered through forward-biased junctions. A lead-in of 0.1 us read
   122 nA there, so the lead-in could not be cut while the tail was there.
   The transistor-level generator starts with its phases where the
   operating point puts them, and in the same bench the current settles
   within 0.1 us: 0.89, 0.82 and 0.75 nA when the window starts at 0.1,
   0.2 and 0.5 us (ss_cold, -40 C), and 37.12, 37.04 and 36.96 nA at
   ff_hot and 105 C. The window now starts at 0.2 us and still spans 50
   whole clock periods, and a shorter lead-in only reads higher. The pump
   nodes float in power-down, so a phase that flips at the start of the
   run will show again as a larger figure, never a smaller one.

Measures under a control-section transient
   A ``.meas`` with a parameter expression failed on its second evaluation
   when the transient was started from the control section. The benches use
   either dot-card ``.tran`` and ``.meas`` or control-section ``meas`` with
   ``let``.

Leaf netlists without a subcircuit card
   xschem wrote a leaf without its ``.subckt`` card unless ``top_is_subckt``
   was set. The Makefile sets it and checks the card.

Charge and current tolerances of the macro's transients
   The whole-macro transients (steady, psrr, wake, range changes, device
   voltages and power-down entry) run with chgtol at 1e-13 and abstol at
   1e-11, ten times ngspice's defaults. Each setting was tried alone on the
   same steady deck at ss_cold, one ngspice run on one thread each, on the
   work tree that first held the top-stage phases and the bypass (the
   machine shared by up to seven other runs):

   .. list-table:: Steady bench at ss_cold
      :header-rows: 1

      * - Deck
        - Elapsed
        - Accepted points
        - Mean output
        - Ripple
        - Supply current
      * - defaults
        - 111 s
        - 10 309
        - 4.99435 V
        - 18.887 mV
        - 257.85 uA
      * - 1 ns largest step
        - 102 s
        - 8 644
        - 4.99488 V
        - 18.718 mV
        - 257.68 uA
      * - 2 ns largest step
        - 109 s
        - 8 129
        - 4.99386 V
        - 18.907 mV
        - 260.04 uA
      * - gear integration
        - 120 s
        -
        -
        -
        -
      * - trtol 20
        - 85 s
        - 7 896
        - 4.99414 V
        - 18.441 mV
        - 263.14 uA
      * - reltol 2e-3
        - 73 s
        - 8 824
        - 4.99404 V
        - 19.643 mV
        - 257.65 uA
      * - chgtol 1e-13, abstol 1e-11
        - 63 s
        - 6 973
        - 4.99433 V
        - 19.168 mV
        - 261.21 uA
      * - chgtol 1e-12, abstol 1e-10
        - 56 s
        - 6 648
        - 4.99370 V
        - 20.325 mV
        - 262.53 uA

   The gear run's figures were not read. chgtol 1e-13 with abstol 1e-11 is
   the only setting that took more than a third off while the mean stayed
   within 1 mV and the ripple within 1 mV. At ff_hot the same pair of runs
   gave 5.00122 and 5.00130 V, 26.631 and 26.354 mV and 200.9 and 205.7 uA,
   in 84 s and 59 s, with no stray phase edge in any of them. The supply
   current moves by 1.3 % at ss_cold and 2.4 % at ff_hot with the tolerance,
   against 215 uA at tt and its limit of 300 uA. The pd bench keeps its own
   tight tolerances, because its figure is a leakage of nanoamperes.

   The same pair of tolerances took 40 % off part 0 of the
   clock_gen_sweep bench at ss_cold (97 s against 162 s, 16 341 against
   24 952 points), with no stray or missing edge in either, the latest
   edge 0.655 against 0.678 ns and the shortest pulse 9.805 against
   9.812 ns, so that bench takes them too. The pump bench does not: at
   ss_cold they moved the open-loop output by 24 mV and halved the
   reverse share, from 8.86 to 4.38 %, which is integrated from a current
   that is almost all displacement there (``signoff sim`` copies of the
   CI run of 07aba0e, one thread each on a loaded machine).
