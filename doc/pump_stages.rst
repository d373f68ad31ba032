Pump stage sizing notes
=======================

Each half-pump is three cross-connected doublers. In stage k, the nodes A and
B swing between the stage input and the input plus one VDD, the plates swing
between VSS and VDD, and the output PMOS pass the upper level to the stage
output. The NMOS p-well and its deep n-well are tied to the stage input, and
the PMOS n-wells to the stage output.

Device sizes
------------

Every pump capacitor is a cap_mim_m3_1 of 18 x 18 um, 0.67 pF nominal. The
cross-connected NMOS are nfet_g5v0d10v5 of 4 um by 0.5 um and the output PMOS
pfet_g5v0d10v5 of 8 um by 0.5 um in every stage. The top stage adds the two
assist PMOS of 1 um by 1 um and their gate inverters of 1 um by 0.5 um. The
reason for each size is given beside the device in its cell. The layout of
each stage, its driver and their wells is drawn by the scripts in
``layout/``, and the drawn core's configuration checks it.

Largest voltages
----------------

The table gives the largest voltage across each capacitor, gate and well at
VDD = 1.98 V. Stage 2 can reach 3 x VDD = 5.94 V under a light load, and
VOUT stays below 5.3 V (row wake_peak). The g5v0d10v5 devices are rated for
5.5 V between gate and channel.

.. list-table::
   :header-rows: 1

   * - Item
     - Stage 1
     - Stage 2
     - Stage 3
   * - Pump capacitor (node to plate, equal to the stage input)
     - 1.98 V
     - 3.96 V
     - 5.94 V
   * - Cross-connected NMOS, gate to source and gate to drain
     - 1.98 V
     - 1.98 V
     - 1.98 V
   * - Output PMOS, source to gate and gate to drain
     - 1.98 V
     - 1.98 V
     - 1.98 V
   * - Deep n-well and p-well to substrate (stage input)
     - 1.98 V
     - 3.96 V
     - 5.94 V
   * - PMOS n-well to substrate (stage output)
     - 3.96 V
     - 5.94 V
     - 5.3 V
   * - PMOS n-well to deep n-well (one VDD)
     - 1.98 V
     - 1.98 V
     - 1.98 V
   * - Assist PMOS, gate to body
     -
     -
     - 3.96 V
   * - Assist inverter NMOS, gate to source (two VDD)
     -
     -
     - 3.96 V
   * - Assist inverter p-well to deep n-well
     -
     -
     - 1.98 V

These figures come from the phase levels above, not from a simulation of
every node.

After a plate falls, the node on it undershoots the stage input, so the
junction from the node to its p-well is forward biased for a moment. The pump
bench records that undershoot for the first stage of the half-pump that
delivers into 5.0 V. With the pump bench's step of 0.5 ns it was 286 mV at
ss_cold and 715 mV at ff_hot in the clean-clone CI run of commit f78f0b0.
With the gear method at 0.2 ns on the schematics without wire loads, it is
311 mV at ss_cold and 703 mV at ff_hot (``signoff sim`` of the pump bench). With the deep n-well on the stage
input, the vertical NPN that this junction starts collects from the stage
input, not from the stage output.
