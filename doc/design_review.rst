Design review
=============

The architecture of the receive front end ("Ennix receive front end: architecture") was reviewed against the specification before design work, and its findings are recorded in "Design review of the architecture". Each finding below was fixed in the architecture before the first circuit was drawn. The last column names the test or run that now covers each finding, or says "not yet" with the part of the work that will add it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-1
     - Stacked diode replicas put IREF near 1.8 V at tt and 1.97 V at ss_cold, above the 1.62 V supply, and an ideal bench source hid it.
     - serious
     - Low-voltage cascode bias with IREF at one VGS, and IREF fed from a pfet_01v8 mirror on VDD18 in every bench.
     - rx_ac prints ``iref_headroom_v``, ``cg_vds_margin_v`` and ``cascode_vds_margin_v`` with the real IREF mirror at every corner of the signoff run.
   * - DR-2
     - With 10 pF DC blocks the off-PA capacitance outside the blocks cannot be tuned out, and the loss reaches 1.96 to 2.04 dB at ss_hot extracted.
     - serious
     - DC blocks of about 30 pF and the off-PA load booked at the antenna node.
     - sp with 30 pF blocks and the off-PA load at every corner, ss_hot included. The extracted core is not yet drawn (layout work).
   * - DR-3
     - P-well capacitance to the deep n-well breaks the even division, and the M1 drain-to-well junction reaches 5.0 to 5.6 V at ff_cold.
     - serious
     - MIMs from each P-well to its source and drain, pw2dn junctions on the well ports, M1 MIM sized with them.
     - tx_tone at every corner with the junction diodes and well MIMs, printing the device and pair that set ``stress_margin_v`` and the MIM and well margins, and the eight mismatch samples at ff_cold. The extracted core is not yet drawn (layout work).
   * - DR-4
     - With VDD18 absent or RXEN open, the latch may settle in Rx while the PA transmits.
     - moderate
     - Weak pull-down on RXEN and a weak Tx default on the latch.
     - Not yet. The power-up run (each supply first, RXEN open) is a later make target.
   * - DR-5
     - The noise bench reads wrong on the extracted core and at 85 C, passes a negative contribution, and counts the mixer resistor.
     - moderate
     - Node-voltage Nyquist and Friis method only, NaN or negative terms fail, source resistor at 290 K, mixer load noiseless.
     - rx_noise at every corner, and the tcltest cases ``passive-gain``, ``noise-negative-other``, ``friis-negative`` and ``atten-noise-85c``. The extracted core is not yet drawn.
   * - DR-6
     - A floating differential source and load give a singular or transient operating point and leave the latch undefined.
     - moderate
     - Source and load as two 50 ohm halves to VSS, and transient decks check the bias lines at 1 ns.
     - Every post-processor screens its ngspice log for singular matrices and transient operating points (tools/runlog.tcl, tested by tests/runlog.test). tx_tone and frontend stop at 1 ns on wrong bias lines.
   * - DR-7
     - Signed differences judged against a lone maximum pass or fail on their sign.
     - moderate
     - iso_shift_db and gain_error_db are magnitudes.
     - tx_tone prints the magnitude of the shift, and the tcltest cases ``worst-max``, ``worst-min`` and ``largest-magnitude`` pick in both orders with mixed signs. gain_error_db is not yet built (model work).
   * - DR-8
     - Halving the lnta load moves the fitted model and the transistors together.
     - moderate
     - The model bench prints its own band-centre gain, held by a project row.
     - Not yet. The model bench and the planted faults are later work.
   * - DR-9
     - Fed only through the drain-source resistors, the DC blocks settle in up to 0.85 us at ss_cold.
     - moderate
     - Each DC-block node has its own resistor to VSD.
     - frontend at every corner, ss_cold included, with each DC-block node on its own resistor in trsw_core.
   * - DR-10
     - The LNTA is driven from about 85 ohm, not 130 ohm, so the noise budget was optimistic.
     - moderate
     - Budget of 5.0 dB at tt and 6.3 dB at ss_hot.
     - rx_noise at ss_hot in both bands.
   * - DR-11
     - A deep n-well shared by both legs is an AC ground for the differential signal, and its well junctions cost loss and match.
     - serious
     - One deep n-well a leg fed through about 100 kohm, and the pw2dn diodes placed by rx_front on the well ports.
     - sp and rx_ac at ss_hot with the pw2dn diodes and the deep n-well junctions to the substrate in, on the schematic. The extracted core is not yet drawn.
   * - DR-12
     - A tank resistance fixed for Q = 10 at 2.0 GHz gives Q of 12 to 13 in band 1.
     - moderate
     - The tank resistance gives Q = 10 at the selected band's centre.
     - rx_ac prints ``tank_r_ohm`` in both bands.
