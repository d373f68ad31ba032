Design notes
============

Each entry below is a failure met while the first circuit was built, with its
cause and the fix that now stands. Figures are from the schematics with
estimated wire loads. A figure of a failed step comes from a ``signoff sim``
run of the bench named beside it, on the design as it stood then, and those
runs are not kept. A figure of the design as it stands names the clean-clone
CI run of commit f78f0b0, whose tables are in the README.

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
   (driver bench). The split inverter was made weaker (0.84/0.42 um, now an
   hvt PMOS of 1.26 um) and the predrivers' pull-ups were sized per edge, so
   that the plate crossings lie within 52 ps at tt, ss_cold and ff_hot (CI run
   of f78f0b0).

Latching keeper
   A cross-coupled pair between the two sides, meant to pull the crossings
   together, latched at ss_cold and held both plates. It was removed.

Assist PMOS returns charge on each edge
   The pump bench integrates the channel current of the top stage's assist
   PMOS while its node stands above the stage input, which is charge sent back
   into stage 2. For the half-pump that delivers into 5.0 V this is 2.3% of
   the delivered charge at ff_hot and 14% at ss_cold (CI run of f78f0b0),
   against the 1% of the project's row for review finding R1. The assist turns
   off only when the opposite node has fallen far enough to switch its gate
   inverter, and by then its own node is already rising. Attempts so far:

   1. Gate inverter pull-up (MGPA, MGPB) from 1 um to 4 um. The assist's
      share fell to 1.3% at ff_hot and 7.9% at ss_cold, but the charge
      flowing back out of VOUT as a whole rose from 4.8% to 11.6% at
      ff_hot, above the 10% of row pump_reverse, and the open-loop output at
      ss_cold fell by 25 mV (pump bench). Reverted.

   The row assist_reverse stays on the pending list.

Power-down leakage of the drivers
   The pd bench read 1.43 uA at ff_hot and 105 C against 1 uA. A first fix
   lengthened the output NMOS to 0.25 um, which gave only 1.31 uA. A per-device
   operating point of one driver then showed the cause. The standard-Vt
   pfet_01v8 of the phase split and of the buffers leaks about 90 nA per um
   at ff and 105 C, about 0.2 uA per driver. Those three PMOS are now
   pfet_01v8_hvt, slightly wider, and the whole macro read 0.058 uA
   (pd bench, ff_hot, 105 C). With the bench's present tolerances it reads
   0.048 uA there (CI run of f78f0b0).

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

Discharge switch leakage
   A 0.5 um long switch leaked 3.5 nA at 5 V and 105 C (discharge bench,
   ff_hot). At 1 um it leaks 0.26 nA there, and the discharge still takes
   only 1.71 us at ss_cold (CI run of f78f0b0).

Simulation
----------

Slow transient runs
   A forced 20 ps step with reltol of 1e-4 and gear integration took 470 s
   per simulated microsecond of the whole macro at tt. The default settings
   take about 65 s and give the same mean output within 1 mV at tt, so the
   benches use them.

CI above its aim of 30 minutes
   The clean-clone CI run took 2080 s at commit 7f9a3fd, 2231 s at commit
   f78f0b0, 1988 s at commit 1558bcd and 3243 s at commit 9eb8e50. The wake
   bench at ss_cold alone took 1733 s at 7f9a3fd, 1798 s at f78f0b0 and 2712 s
   at 9eb8e50 on the same circuit, against its time-out of 60 minutes. Moving
   the wake bench first in the configuration did not start it earlier. The
   wake runs still began after the steady and psrr runs, as the first rows of
   the limits file come from those benches, and the order was put back. The
   time stays above the aim, and a shorter wake run at ss_cold is the way
   left. It is needed before the time-out is reached on a slow day.

Power-down current read negative
   With a 1 ns step the pd bench gave -2.6 nA at -40 C. The clock edges
   couple charge into the sequencer's input gates, and the integration error
   of that charge was larger than the leakage itself. A 0.2 ns step still
   gave -0.5 nA at tt and -40 C. The bench now limits the step to 0.2 ns,
   tightens reltol to 1e-4 and chgtol to 1e-16, and averages over 1 us, 50
   whole clock periods, which gave +1.1 nA there. A 0.05 ns step with the
   default tolerances gave +0.7 nA at the same point and took twice as long.

Measures under a control-section transient
   A ``.meas`` with a parameter expression failed on its second evaluation
   when the transient was started from the control section. The benches use
   either dot-card ``.tran`` and ``.meas`` or control-section ``meas`` with
   ``let``.

Leaf netlists without a subcircuit card
   xschem wrote a leaf without its ``.subckt`` card unless ``top_is_subckt``
   was set. The Makefile sets it and checks the card.
