Design review
=============

The architecture of the receive front end ("Ennix receive front end: architecture") was reviewed against the specification before design work, and its findings are recorded in "Design review of the architecture". Each finding below was fixed in the architecture before the first circuit was drawn. The last column names the test or run that now covers each finding.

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
     - rx_ac prints ``iref_headroom_v`` with the real IREF mirror at every corner of the signoff run, and ``make bias_margins`` prints ``cg_vds_margin_v``, ``cascode_vds_margin_v`` and the reference devices' margins on the schematic at the four locked corners (see DR-32).
   * - DR-2
     - With 10 pF DC blocks the off-PA capacitance outside the blocks cannot be tuned out, and the loss reaches 1.96 to 2.04 dB at ss_hot extracted.
     - serious
     - DC blocks of about 30 pF and the off-PA load booked at the antenna node.
     - sp with 30 pF blocks and the off-PA load at every corner on the extracted core, ss_hot included.
   * - DR-3
     - P-well capacitance to the deep n-well breaks the even division, and the M1 drain-to-well junction reaches 5.0 to 5.6 V at ff_cold.
     - serious
     - MIMs from each P-well to its source and drain, the P-well to deep n-well junction counted (first as diodes on the well ports, now as the drawn core's extracted capacitors), M1 MIM sized with them.
     - tx_tone at every corner with the extracted well junctions and the well MIMs, printing the device and pair that set ``stress_margin_v`` and the MIM and well margins, and the eight mismatch samples at ff_cold, on the extracted core.
   * - DR-4
     - With VDD18 absent or RXEN open, the latch may settle in Rx while the PA transmits.
     - moderate
     - Weak pull-down on RXEN and a weak Tx default on the latch.
     - ``make power_up`` at ff_cold and ss_hot, each supply first, with RXEN open and driven high (doc/crossings.rst). The runs start from 0 V rather than from a latch preset toward Rx.
   * - DR-5
     - The noise bench reads wrong on the extracted core and at 85 C, passes a negative contribution, and counts the mixer resistor.
     - moderate
     - Node-voltage Nyquist and Friis method only, NaN or negative terms fail, source resistor at 290 K, mixer load noiseless.
     - rx_noise at every corner, and the tcltest cases ``passive-gain``, ``noise-negative-other``, ``friis-negative`` and ``atten-noise-85c``. rx_noise runs on the extracted core without probes.
   * - DR-6
     - A floating differential source and load give a singular or transient operating point and leave the latch undefined.
     - moderate
     - Source and load as two 50 ohm halves to VSS, and transient decks check the bias lines at 1 ns.
     - Every post-processor screens its ngspice log for singular matrices and transient operating points (tools/runlog.tcl, tested by tests/runlog.test). tx_tone and frontend stop at 1 ns on wrong bias lines.
   * - DR-7
     - Signed differences judged against a lone maximum pass or fail on their sign.
     - moderate
     - iso_shift_db and gain_error_db are magnitudes.
     - tx_tone prints the magnitude of the shift, and the tcltest cases ``worst-max``, ``worst-min`` and ``largest-magnitude`` pick in both orders with mixed signs. The model bench prints gain_error_db through ``rfmeas::largest_magnitude``.
   * - DR-8
     - Halving the lnta load moves the fitted model and the transistors together.
     - moderate
     - The model bench prints its own band-centre gain, held by a project row.
     - The model_gain row of the model bench at every corner. The half-load fault moves it by 1.2 to 1.8 dB and stays a listed miss (DR-18), and the small coupling-capacitor fault fails it (9.27 dB at ss_hot) in the faults check.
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
     - One deep n-well a leg fed through about 100 kohm. The pw2dn diodes that rx_front first placed on the well ports were removed once the drawn core's extraction carried the junctions as capacitors, so rx_front places no junction diodes.
     - sp and rx_ac at ss_hot on the extracted core, whose extraction carries each leg's P-well and deep n-well junctions as capacitors (design notes, Well junctions counted twice on the drawn core).
   * - DR-12
     - A tank resistance fixed for Q = 10 at 2.0 GHz gives Q of 12 to 13 in band 1.
     - moderate
     - The tank resistance gives Q = 10 at the selected band's centre.
     - rx_ac prints ``tank_r_ohm`` in both bands.

Review of the first cut
-----------------------

The first cut was reviewed from its netlists, its decks and the waveforms of a whole sign-off run on a fresh clone ("Design review of the architecture", Review of the first cut). Each finding was fixed in the design or its benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-13
     - The kit's pw2dn and ps2dn models write rs for an area in m^2 while cj is scaled for um^2, so the well junctions get about 0.56 pohm of series resistance. Their anode current is solver noise of up to 0.24 mA, which charged the floating P-wells to a false -0.9 V under the Tx tone (0.3 mV stress margin at tt), added a false AC conductance (0.11 dB of insertion loss at tt), and made frontend crawl.
     - serious
     - The junctions first used a model with the kit's capacitance, current and breakdown parameters without rs. Once the core was drawn its extraction carried them as capacitors and the diodes went. Every transient figure is shown converged by halving the step (design notes).
     - tx_tone and frontend at every corner of ``signoff run signoff/ennix.toml``, and the convergence table in the design notes (tt and ff_cold, step and half step).
   * - DR-14
     - On a fresh clone frontend at ff_cold did not finish in 20 minutes, so the sign-off run ended FAIL.
     - serious
     - DR-13's fix, and a finger-merged extraction of the drawn core for the receive-path benches (design notes). Every bench now finishes in under a minute at every corner, and tx_tone and frontend have an 8 minute limit in signoff/ennix.toml.
     - .ci/run on a fresh clone, whose time is stated in the README.
   * - DR-15
     - tx_tone applied about 22.6 dBm at the antenna, because its EMF was set for a bare 100 ohm load.
     - serious
     - The deck measures the loaded antenna's transfer in an AC run and scales the PA before the transient, and tx_tone.tcl fails when either step measures below its level.
     - tx_tone at every corner (23.015 to 23.017 dBm at the antenna).
   * - DR-16
     - With VDD18 absent and RXEN driven high, one latch pull-down took the raw RXEN pin and put the switch in Rx.
     - serious
     - A second inverter on VDD18 buffers RXEN for that pull-down, so without VDD18 both pull-downs are off and the Tx keepers win.
     - ``make power_up`` at ff_cold and ss_hot, each supply order with RXEN open and driven high (results in doc/crossings.rst).
   * - DR-17
     - sp measured Tx isolation with the off-PA load still across the antenna.
     - minor
     - The off-PA load is taken out of sp's Tx run (2.3 dB less isolation at tt).
     - sp at every corner.

Review of the retuned receive path
----------------------------------

The retuned band capacitor (source and drain held at VDD18 through a second inverter when off, 0.36 pF step at tt), the 2.03 nH tank, the 14-unit LNTA with 1.2 kohm loads, tx_ready_ns in frontend and the buffered level-shifter input were reviewed against the specification and the plan, by hand and with short ngspice decks on the kit, before they were merged.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-18
     - With the larger loads, halving the lnta load resistors costs only about 1.2 dB of gain (15.90 to 14.70 dB at ss_hot, band 1), so the planted half-load fault no longer fails the 12 dB gain row.
     - serious
     - The load is not reduced to restore the catch. The half-load fault stays in as a listed miss in signoff/pending, and a second LNTA fault (each cross-coupling capacitor wired to its own side) fails the gain row.
     - The faults check of ``signoff run signoff/ennix.toml`` (straight coupling: 0.01 dB gain at tt, band 1).
   * - DR-19
     - The plan's 2.2 us frontend run has no room to measure the return to Tx after the Rx settling window.
     - moderate
     - frontend measures the return to Tx in a second transient after the Rx run, with the tone off and a 1 ns step, which adds about 2 s a corner.
     - frontend at every corner (tx_ready_ns, now named tx_stack_settle_ns).
   * - DR-20
     - The wait for the PA depends on the threshold of "in Tx", which was not stated.
     - minor
     - tx_ready_ns (now tx_stack_settle_ns, and no longer the PA wait, see DR-34) is measured to VGSER within 10 percent of 0 V, VGSH within 10 percent of VDD33, and VSD and every stack node within 10 percent of VSD's final value. The worst corner is ss_hot.
     - frontend at every corner, and the datasheet's mode timing.

Checked and found sound in that review: the band switch's on resistance, off capacitance and gate rating, the loading of its bias resistors, the level shifter at ss and -40 C with 1.62 V against 3.63 V, the LNTA output headroom at ss_hot and ss_cold, and the receive power.

Review of the behavioural model and the stability sweep
-------------------------------------------------------

The structure of the Verilog-A model, its fit from block runs, the model bench's figures and the stability sweep were written up as additions to the plan and reviewed against the specification and the plan alone, by hand and with short OpenVAF and ngspice decks on the kit. The review ran while the first cut of the model was being built, so each finding was then checked against the built model and bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-21
     - An input reactance realised as a series L or a series C chosen by the sign of xin cannot be blended between the Rx and Tx sets. OpenVAF refuses ddt inside a condition, and a capacitance of 1/(w xin) is infinite where the blend crosses xin = 0.
     - serious
     - The model carries a series inductance and an elastance (1/C) on internal nodes, each blended by the set weights and each zero for a set of the other sign, so no ddt is conditional and xin = 0 is a zero elastance.
     - The zin-centres and zin-reactance cases of the model tests, at every set's centre and at half of it.
   * - DR-22
     - A Rollett factor above 1 alone passes an unstable two-port (s11 = 1.2, s22 = 1.1, s12 = 0.001, s21 = 5 gives K = 7.9 with abs(delta) = 1.32 and mu = -0.91).
     - moderate
     - The stability bench also prints the least Edwards-Sinsky factor mu, and a project row holds it to at least 1.
     - stability at every corner and band (least mu 1.078 at ss_hot), and the mu-unstable case of the rfmeas tests.
   * - DR-23
     - The third-order coefficient is taken from a transient of rx_front with the lnta rather than of the lnta alone, and g(0) could come from the compared whole-path AC run.
     - moderate
     - The whole-path transient is what the model's third-order term describes, and it is a separate run from the compared AC run. Its small-signal gain a1 is fitted from the same five transient levels, never from the compared run.
     - The model bench at every corner (``fit_c3_b0``, ``fit_c3_b1``).
   * - DR-24
     - A cubic fitted at 0.1 dB of compression is ill-conditioned, so a 0.05 dB gain error moves IIP3 by 3 dB, and a fitted c3 of zero or above switches the hold off and lets the model expand without limit.
     - moderate
     - The fit first took five levels up to about 0.1 dB of compression with a fifth-order term beside the cubic. It now takes 16 levels, fits c3 and c5 within 0.2 dB of compression and a clamp above them (DR-35), and a fitted c3 of zero or above still fails the bench.
     - The model bench at every corner, and its convergence by halving the step (design notes).
   * - DR-25
     - With the Rx cubic in the Tx sets, the 23 dBm Tx tone would clip the model's Tx leakage by about 37 dB.
     - moderate
     - The Tx sets carry the LNTA's cubic and noise referred to the antenna through the Tx transfer, so the Tx hold point is higher by the ratio of the Rx to the Tx transfer.
     - The model bench at every corner (fitted card). No Tx tone was run on the model.
   * - DR-26
     - A magnitude-only comparison hides a negated gm or swapped outputs, and an rout read with the mixer attached would count the mixer twice while the centre gain still agreed.
     - minor
     - rout and cout are fitted from the LNTA's output impedance with the mixer load taken off, and the sign of the model's output is fixed by its own test.
     - The gain-sign and gain-centre cases of the model tests.
   * - DR-27
     - Without VDD18 the model's threshold falls to 0 V and it sits halfway between Rx and Tx, and an open RXEN floats.
     - minor
     - The Rx and band weights are multiplied by a VDD18-present term, and RXEN has a pull-down inside the model, 200 kohm as a DC run of trsw_bias reads.
     - The mode-open-rxen and mode-unpowered cases of the model tests.

Checked and found sound in that review: the voltage transfer of the terminated front network, the independence of the LNTA's voltage gain from its source, leaving the off PA out of the front's two-port, the closed form of the noise voltage, the common-mode input conductance of the cross-coupled LNTA, and the CPU time of every bench against its time-out. The review also estimated that the half-load fault lowers the model's gain by about 3.3 dB; the model bench gives 1.2 to 1.8 dB over the corners (15.90 to 14.70 dB at ss_hot), so the fault stays a listed miss on both rows.

Review of the built design and of the mode change
-------------------------------------------------

The built design was reviewed from its netlists and from reruns of tx_tone, the mode edges with the 23 dBm tone on, the finger-merged extraction and the noise figure by hand ("Design review of the architecture", Review of the built design and of the mode change). No serious circuit fault was found in the steady modes. The plan's mode change (LNTA off in Tx, project rows on the turnaround) was reviewed from the specification and the plan alone before design work. Two more findings of that review, on the drawing of lnta and band_cap, concern blocks that are still simulated from their schematics and are not yet covered here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-28
     - The stress margin compared the magnitude of each body-drain and body-source voltage with 5.5 V, so a junction forward biased by up to 5.5 V passed.
     - moderate
     - ``rfmeas::stress_margin`` takes a junction as anode, cathode, reverse rating and forward limit, and judges it signed: reverse up to 5.5 V, forward at most 0.5 V. tx_tone and tx_start build their items in one place (``benchpost_stress_items``), and the well and deep n-well junctions are signed too. The device margin now reads 0.42 to 0.46 V over the corners, set by the shunt device's body junctions, which are forward biased by up to 80 mV when LNA_P or LNA_N dips below VSS under the tone.
     - The tcltest cases ``stress-junction-forward`` (0.6 V forward fails), ``stress-junction-reverse`` (5.0 V reverse passes), ``stress-junction-sign`` and ``stress-garbled``, each in both orders where it picks a worst, and tx_tone and tx_start at every corner.
   * - DR-29
     - At ff_cold with the 23 dBm tone held while RXEN rises, the LNTA's differential input reaches 2.0 V over 20 to 50 ns and 2.9 V after 200 ns, and its source junctions are forward by 0.83 to 0.95 V. With VDD33 absent, VDD18 up, RXEN low and the tone on, the shunt gate sits at 0 V and the LNTA's gate-source voltage reaches 3.1 V.
     - serious
     - The datasheet requires the PA to be off before RXEN rises and forbids transmitting without VDD33.
     - ``make unsafe`` at ff_cold and ss_hot, recorded in doc/crossings.rst (Forbidden sequences).
   * - DR-30
     - Rx settling is each DC-block node's VSD resistor into its 30 pF block (10.1 kohm at tt, not 8 kohm), 386 ns at tt and 543 ns at ss_hot, and a stronger driver cannot shorten it.
     - serious
     - A bypass device (nfet_g5v0d10v5, 5 um) across each LNA-side VSD resistor, driven by a pulse from trsw_bias for 197 to 322 ns after each RXEN edge, with a stronger VSD pull-down and VGSER pull-up. The antenna side keeps its resistors alone, because a bypass there would see VDD33 plus the tone's peak. The project row rx_settling_tdd holds settle_ns to 300 ns.
     - frontend at every corner (114 to 219 ns), and sp's il_db at ss_hot (1.7757 dB against 1.7763 dB before) and rx_ac's S11 (largest move 0.037 dB) at every corner (design notes, Rx settling set by the DC-block resistors).
   * - DR-31
     - A bias that restarts the LNTA from 0 V charges the common-gate gates through 20 kohm into 3.4 pF and misses the settling budget.
     - serious
     - In Tx lnta_bias pulls VB_CAS to VSS and stops the cascode branch, while VB_CG stays at its Rx value. The reference's cascode gate is held in Tx by a small branch of its own. The project row tx_power holds the Tx power at the IP's pins to 100 uW at tt.
     - frontend at every corner: settle_ns with the cascodes starting from off, tx_power_uw (59.5 uW at tt) and VB_CG in Rx and Tx (within 2.9 mV).
   * - DR-32
     - rx_ac printed the LNTA's VDS minus VDSAT through @m probes. signoff renumbers the devices of an extracted block, so once lnta is drawn the probes fail, and the ngspice error voids the run, so the S11 and gain rows would give no value.
     - serious
     - rx_ac reads node voltages only (``iref_headroom_v``, ``tank_r_ohm``, ``out_dc_v``). The VDS minus VDSAT margins of the common-gate devices, the cascodes and the lnta_bias reference devices come from bench/bias_margins.sp, which ``make bias_margins`` runs on the schematic at the four locked corners through a configuration outside signoff/, with each margin held at or above 0 V.
     - rx_ac at every corner with trsw_core, lnta and band_cap extracted (``signoff run signoff/ennix.toml`` on 7edc761: worst S11 -10.19 dB and gain 15.34 dB, both at ss_hot in band 1), and ``make bias_margins`` (least margin 0.117 V, common-gate device at ss_cold).
   * - DR-33
     - Once lnta is drawn, the receive path and the model's block runs simulate its extraction, so a patch of its schematic alone (straight coupling, small coupling MIMs) moves no judged figure and the faults check fails.
     - moderate
     - Each LNTA fault makes the same slip in xschem/lnta.sch and layout/lnta.tcl, and its build redraws and re-extracts the layout, so the patched copy still passes LVS and its extraction carries the slip.
     - The faults check of ``signoff run signoff/ennix.toml`` on 7edc761: the straight coupling fails the gain row (-0.99 dB at ss_hot in band 1) and the small coupling MIMs fail the model's own gain row (8.76 dB at ss_hot). The half-load fault stays a listed miss (14.25 dB). ``signoff run signoff/lnta.toml`` catches the first two on the drawn block's input resistance row.
   * - DR-34
     - With the tone on the RXEN edge at ff_cold the isolation was 16.2 dB over 10 to 50 ns, and the plan judged the PA wait by stress and LNTA peak alone and gave two PA waits.
     - moderate
     - The tx_start bench starts the 23 dBm tone 100 ns after RXEN falls and judges the least isolation over 20 ns windows against 20 dB beside the stress margins and the LNTA input peak. The datasheet gives one PA wait, 100 ns, and frontend's time for the stack to settle is named tx_stack_settle_ns and is not a PA wait.
     - tx_start at every corner (least isolation 30.87 dB at ss_hot).
   * - DR-35
     - The model's IIP3 read 1.1 to 1.3 dB below a transient two-tone on transistors at the model's own set-up, its input P1dB was 1.7 dB optimistic at tt, and fifth order matters at ss_cold.
     - moderate
     - The model's p(v) is an odd fifth-order polynomial, held at its first peak and clamped at psat. c3 and c5 are fitted from 16 single tones of the whole path (-40 to -2 dBm, 10 ps step) within 0.2 dB of compression, each referred to the antenna amplitude that its source EMF gives at small signal, and psat from every level within 3 dB of compression. Where the levels never compress by 1 dB, the clamp is put beyond the largest level.
     - ``make linearity_records``, which runs the whole path's two-tone and compression on transistors at tt and ss_cold in both bands beside the model's own, recorded in doc/model_records.rst (the model within 0.67 dB of the extracted core on IIP3 from -30 to -20 dBm per tone and within 0.50 dB on input P1dB), and the model bench at every corner of the signoff run.
   * - DR-36
     - The MIM and well-junction margins under the Tx tone (0.451 V and 0.396 V at ff_cold) were printed but not judged, although they are tighter than the device margin.
     - moderate
     - Project rows hold both at or above 0 V in tx_tone and in tx_start.
     - tx_tone and tx_start at every corner (least 0.4505 V on a well MIM and 0.3977 V on a P-well junction, both tx_tone at ff_cold).
   * - DR-37
     - The datasheet held the tank tolerance everywhere; at the low inductance insertion loss misses at the hot, low-supply crossings.
     - minor
     - Claim bounded to tt and ss_hot, miss named.
     - ``make tank_tolerance`` (tt, ss_hot); none at the crossings.
