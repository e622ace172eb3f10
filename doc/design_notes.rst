Design notes
============

Each design failure met while the receive front end was brought up is kept here with its cause and its fix. Figures are from the schematic netlists with estimated wire loads, run through ``signoff sim signoff/ennix.toml BENCH`` or ``signoff run signoff/ennix.toml``, unless a note says otherwise.

S11 missed at ss_hot in band 0
------------------------------

With the tank at 2.2 nH a half, rx_ac gave -7.82 dB worst S11 across band 0 at ss_hot, against the specification's -8 dB limit, and -9.34 dB at tt. In the LNTA's own test deck the LNTA presents 124 ohm differential at tt and 147 ohm at ss and 85 C, above the 130 ohm that the architecture sets ("Ennix receive front end: architecture", Blocks), so the tank's loss conductance must complete more of the match. A smaller inductor at the same Q lowers the tank's parallel loss resistance. The tank was swept on rx_ac and sp:

.. list-table::
   :header-rows: 1

   * - Tank a half
     - S11 band 0, ss_hot
     - S11 band 0, tt
     - Insertion loss, ss_hot
   * - 2.0 nH
     - -9.36 dB
     - -11.24 dB
     - 1.858 dB
   * - 2.1 nH
     - -8.51 dB
     - -10.19 dB
     - 1.821 dB
   * - 2.2 nH
     - -7.82 dB
     - -9.34 dB
     - 1.802 dB
   * - 2.4 nH
     - -6.78 dB
     - -8.06 dB
     - 1.803 dB

The tank was set to 2.1 nH a half for the first cut. The section below on the retuned match replaces that choice.

LNTA current moved with its drain voltage
-----------------------------------------

In the LNTA's own test deck at tt (plain ngspice on the schematic netlist), with a plain diode-connected replica in lnta_bias, the common-gate current went from 0.47 to 0.59 mA as its VDS moved from 0.24 to 0.48 V, because L = 0.15 um devices show strong drain-induced barrier lowering. The reference branch now runs through a replica cascode, whose gate is on the VB_CAS diode node, into the diode-connected replica. IREF still sits at one VGS (0.81 to 0.90 V over the corners), and the common-gate current is flat within 0.1 percent from 1.09 to 1.32 V on VB_CAS.

Mirror ratio lost to model binning
----------------------------------

In the same test deck, a W = 52 um, nf = 26 common-gate device against a W = 4 um, nf = 2 replica gave 0.90 mA rather than 0.65 mA, because the kit's nfet_01v8 models are binned on finger width and the two devices fell in different bins. The common-gate and cascode devices are copies of the replica unit (mult on the kit device), which gives an exact ratio, now 14:1. A W = 6 um unit was tried for more transconductance, and its model bin stops ngspice at ff and -40 C with a negative Pclm, so it is not used.

Resistor noise temperature in ngspice
-------------------------------------

In a plain ngspice-45 test deck, a resistor's instance ``temp`` reads about 27 K hot in ``.noise`` (``temp=16.85`` gave 317 K). rx_noise does not depend on it, because its source halves are noiseless and the source's share is taken at 290 K in the post-processor.

Kit junction diodes with a picoohm series resistance
----------------------------------------------------

The first cut placed the kit's pw2dn and ps2dn parasitic diodes on the well and deep n-well ports. Their models scale cj by 1e-12 for an area in um^2, but write rs as 900e-12 ohm, which is then divided by the area, so a 1610 um^2 well junction gets about 0.56 pohm of series resistance. A DC sweep of one pw2dn at 1610 um^2 (plain ngspice, ff section of the kit, -40 C, cathode at 3.6 V) gives an anode current that jumps between -0.24 mA and +3.6 pA in powers of two as the anode moves from 0 to 1 V, while the cathode current is 3.6 pA. In transient that current charged the floating P-wells: tx_tone at tt showed the P-well mean drifting to about -0.9 V under the 23 dBm tone, which the first cut took for junction pumping, and a stress margin of 0.3 mV. The same false junction state also added conductance in AC. A 50 ohm source into one 1610 um^2 junction at 2 GHz reads 0.971 V against 0.983 V with a sound junction, and sp at tt read 1.7295 dB against 1.6189 dB with the operating points equal within 0.1 uV.

The well and deep n-well junctions now use spice/well_junction.spice, which keeps the kit's capacitance, current and breakdown parameters by the kit's corner parameter names (sw_pw_dnw_cj, sw_func_pw_dnw_cj, sw_dnw_sub_cj, sw_func_dnw_sub_cj) and leaves rs at zero. Its capacitance equals the kit model's (0.333 pF at 1610 um^2 and 2 V reverse, 0.259 pF for a 3900 um^2 deep n-well), and its anode and cathode currents are both 3.6 pA. With it, tx_tone at tt (``signoff run signoff/ennix.toml``, schematic) holds both P-well means within 0.3 mV of 0 V over 550 to 600 ns and gives a 1.30 V stress margin, 0.80 V on the M1 well MIM and a 0.14 dB isolation shift. The whole spec group of that run took 39 s, against about 17 minutes before.

Receive match and noise figure retuned
--------------------------------------

With 13 LNTA units and a 2.1 nH tank, rx_ac gave -9.04 dB worst S11 across band 0 at ss_hot and -9.54 dB at ss_cold, and rx_noise gave 6.66 dB at ss_hot in band 0. At ss_hot the antenna sees 87 - j1 ohm at 1.8 GHz and 67 - j52 ohm at 2.2 GHz, and band 1 has the same shape. The resistance is close to what gives the widest match, so the miss is tuning: the resonance sits below both bands. More LNTA current alone makes it worse, because 16 units gave 6.20 dB noise figure but -8.94 dB S11 (band 0, ss_hot).

The cause is the LNTA's input capacitance. The sp bench terminates the LNA node in 100 ohm without the LNTA, so the tank with the least insertion loss is tuned low once the LNTA is connected. An admittance test deck at the LNA node (plain ngspice with the kit's ngspice settings, schematic netlists, 2.0 GHz) gives these differential values:

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_hot
   * - Switch, DC blocks and off PA, antenna in 100 ohm
     - 0.91 pF
     - 0.92 pF
   * - LNTA input, 13 units / 14 units
     - 0.132 / 0.147 pF
     - 0.134 / 0.149 pF
   * - Band capacitor on / off, first cut
     - 0.520 / 0.085 pF
     - 0.583 / 0.094 pF
   * - Band capacitor on / off, now
     - 0.446 / 0.089 pF
     - 0.501 / 0.096 pF

The gates are cross-coupled, so each common-gate unit's gate-source capacitance sees about twice the input swing, and each unit adds 10 fF differential. The design now trades a little of the tank's loss for a centred match, and gets loss back in the band capacitor:

* The tank is 2.03 nH a half.
* The LNTA has 14 units (0.7 mA a side), loads of about 1.2 kohm and coupling capacitors of about 1.6 pF, all for noise figure. It presents 116 ohm differential at tt, 130 ohm at ss_hot, 108 ohm at ss_cold and 101 ohm at ff_cold.
* The band switch is 400 um wide for less band 0 loss. When it is off, its source and drain are held at VDD18 through the bias resistors, and the reverse-biased junctions cut its off capacitance by a quarter. With the resistors to VSS, the same design gives -9.95 dB S11 in band 1 at ss_hot.
* The band MIMs are 20.8 um square, which sets band 0 and band 1 to nearly the same worst S11 at ss_hot. The step is 0.36 pF at tt, less than a 1.44 capacitance ratio asks for, because band 0 is the wider band relative to its centre and needs its resonance nearer the middle.

With 14 units and the reverse-biased switch, the tank and MIM trade loss against match as follows (``signoff sim`` of sp and rx_ac at every corner):

.. list-table::
   :header-rows: 1

   * - Tank a half
     - Band MIM
     - Insertion loss, ss_hot
     - Worst S11 over corners and bands
   * - 2.00 nH
     - 21.2 um
     - 1.786 dB
     - -10.87 dB (ss_hot, band 0)
   * - 2.03 nH
     - 20.8 um
     - 1.769 dB
     - -10.63 dB (ss_hot, band 1)
   * - 2.06 nH
     - 20.4 um
     - 1.752 dB
     - -10.37 dB (ss_hot, band 1)

2.03 nH was kept. A denser unit (W = 2 um, nf = 1, 20 units at 1.0 mA) cut the input capacitance but gave -9.21 dB S11 and 6.35 dB noise figure at ss_hot, and only 0.036 V of common-gate VDS margin at ss_cold, so it is not used. The figures on the schematic after the change are insertion loss 1.769 dB at ss_hot, worst S11 -10.63 dB (ss_hot, band 1), noise figure 6.238 dB (ss_hot, band 0), gain 15.90 dB (ss_hot, band 1) and receive power 2.90 mW at tt.

Tx tone short of 23 dBm at the antenna
--------------------------------------

tx_tone set the PA's EMF for a bare 100 ohm load, but the switch in Tx loads the antenna node too. The antenna's differential peak at the 23 dBm step was 6.00 to 6.08 V over the corners, about 22.6 dBm. The deck now measures the loaded antenna's transfer at 2.0 GHz in an AC run in Tx (0.4746 at ss_hot to 0.4806 at ff_cold) and scales the PA sources before the transient. Each level is aimed 0.02 dB high, because the stack's capacitance moves with the swing and an exact aim read -0.004 dBm on the 0 dBm step at tt. Note that 23 dBm into 100 ohm is 6.317 V peak differential. The post-processor prints the antenna level of both steps and fails when either is short. In ``signoff run signoff/ennix.toml`` the 23 dBm step measures 23.015 to 23.017 dBm (6.32 to 6.33 V peak) over the four corners, the stress margin is 1.257 V at tt and 0.950 V at ff_cold (M1_P body-drain), and the eight mismatch samples at ff_cold give 0.9502 to 0.9504 V.

Level shifter selected Rx without VDD18
---------------------------------------

The latch pull-down on the Tx side took its gate from the RXEN pin, while its partner was driven from the inverter on VDD18. With VDD33 up, VDD18 absent and RXEN driven to 1.62 V, that pull-down won against the weak Tx keeper. trsw_bias alone at ss, -40 C and 3.63 V gave VGSER 3.63 V, VSD 0 V and VGSH 0 V after 3 us. A second inverter on VDD18 now buffers RXEN for that pull-down, so without VDD18 both pull-downs are off and the keepers hold Tx. The same test deck now gives VGSER 0 V, VSD 3.63 V and VGSH 3.63 V. With VDD18 at 1.62 V the latch still flips against 3.63 V in 4.3 ns toward Rx and 1.8 ns toward Tx. In ``make power_up`` (ff_cold and ss_hot), VDD33 first with RXEN driven high now stays in Tx, and VGSER never rises above 0.03 V. The same bench with the old trsw_bias showed Rx at 4.9 us at both corners.

Tx isolation read with the off-PA load in place
-----------------------------------------------

In Tx the PA is the source, but sp kept the off-PA load across the antenna. Taking it out of the Tx run lowered iso_db at tt from 35.09 dB to 32.82 dB (``signoff sim signoff/ennix.toml sp --corner tt``). That is 2.3 dB, more than the 0.4 dB estimated by hand. The worst corner is ss_hot at 29.84 dB, against the specification's 20 dB.

Transient steps and convergence
-------------------------------

Each transient deck takes its maximum step as the parameter ``tstep`` and echoes it, and ``signoff sim ... --at tstep=10p`` halves it. frontend was moved from 25 ps to 20 ps, because at 25 ps halving moved the gain by 0.032 dB, close to the 0.05 dB bound. Each figure below moves by less than the bound that the architecture states (50 mV for stress margins, 0.05 dB for gains and shifts, 10 ns for settling). The runs are ``signoff sim signoff/ennix.toml BENCH --corner C --samples 0 --at tstep=20p`` and ``--at tstep=10p`` on the extracted core with the 1.92 nH tank:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - At 20 ps
     - At 10 ps
   * - tx_tone, tt
     - stress_margin_v, iso_shift_db
     - 1.2977 V, 0.2085 dB
     - 1.2949 V, 0.2100 dB
   * - tx_tone, ff_cold
     - stress_margin_v, iso_shift_db
     - 0.9508 V, 0.1491 dB
     - 0.9492 V, 0.1510 dB
   * - frontend, tt
     - rx_gain_db, settle_ns
     - 17.598 dB, 385.7 ns
     - 17.620 dB, 386.8 ns
   * - frontend, ff_cold
     - rx_gain_db, settle_ns
     - 18.635 dB, 267.8 ns
     - 18.657 dB, 268.3 ns

tx_ready_ns comes from a separate transient with a 1 ns step. Halving that step (``--at ready_step=0.5n``) moved it by 0.1 ns at tt and ff_cold on the schematic before the retune. On the extracted core each bench takes under a minute at a corner (tx_tone about 24 s, frontend about 46 s, the AC benches about 1 s).

The model bench has two transients of its own. Its third-order fit takes single tones on the whole path at five levels with the same ``tstep`` (20 ps), and halving it (``signoff sim signoff/ennix.toml model --corner C --at tstep=1e-11``) moved the fitted IIP3 by at most 0.028 dB at tt, 0.058 dB at ss_hot and 0.063 dB at ff_cold. The two-tone run on the model uses a 5 ps step, and a plain ngspice copy of the tt band 1 run at 2.5 ps moved the model's IIP3 from 2.487 to 2.459 dBm. The architecture states no bound for IIP3, so both are held to 0.2 dB, well inside the stretch row's margin.

Return to Tx
------------

frontend ends with the tone off and RXEN falling, and prints tx_ready_ns, the time from the RXEN edge until VGSER is within 10 percent of 0 V, VGSH within 10 percent of VDD33, and VSD and every stack node within 10 percent of VSD's final value. A MID node is always the last to settle, because the stack nodes charge through their 10 kohm VSD resistors into the 30 pF DC blocks. The PA must wait that long after RXEN falls. tx_ready_ns is printed, not judged.

Plain ngspice copies of a sign-off run
--------------------------------------

A run.sp copied out of build/signoff and run with plain ngspice misses the kit's settings (``set ngbehavior=hsa``, ``set ng_nomodcheck``) unless its folder holds a .spiceinit with them. Without them the 1.8 V devices read wrong and nothing reports an error. At ss_hot the whole-path gain read 15.3 dB instead of 16.5 dB. Copy build/signoff/NAME/spice/.spiceinit beside such a deck.

Well junctions counted twice on the drawn core
----------------------------------------------

Magic's extraction of the drawn core carries each P-well's junction to its deep n-well (216 fF) and each deep n-well's junction to the substrate (517 fF) as fixed capacitors at 120 aF/um^2. rx_front also placed junction diodes on the same ports, so on the extracted core the junctions were counted twice. With the 2.03 nH tank, rx_ac at ss_hot in band 0 gave these worst S11 values on the extracted core (``signoff sim``, and for the third line a plain ngspice copy of the same run with the extracted well capacitors deleted and the kit's settings in its .spiceinit):

.. list-table::
   :header-rows: 1

   * - Junctions
     - Worst S11, ss_hot, band 0
   * - Extracted capacitors and junction diodes
     - -7.93 dB
   * - Extracted capacitors only
     - -9.67 dB
   * - Junction diodes only
     - -9.55 dB

The two single counts agree within 0.12 dB. As the architecture provides for this case ("Ennix receive front end: architecture", Layout), the diodes went, and the extracted core alone carries the junctions. The junctions are then linear capacitors, so tx_tone no longer sees their bias dependence. The P-well junction is the smaller of the two in Magic's figures and the larger in the kit's diode model at 3.3 V of reverse bias, and the two effects nearly cancel in the series path from a P-well through its deep n-well to the substrate.

Receive match retuned on the extracted core
-------------------------------------------

The extracted core adds about 80 fF between LNA_P and LNA_N, most of it from the shunt device's full-height finger stripes (0.93 fF for each adjacent pair in an extraction of the 50-finger device alone), and about 240 fF across each series device from the source and drain strips. With the diodes gone, the 2.03 nH tank left the worst S11 at -9.24 dB (ss_hot, band 1). The tank was swept on the extracted core (``signoff sim`` of rx_ac at every corner in both bands, and of sp at ss_hot):

.. list-table::
   :header-rows: 1

   * - Tank a half
     - Worst S11 over corners and bands
     - Insertion loss, ss_hot
   * - 2.03 nH
     - -9.24 dB (ss_hot, band 1)
     - 1.706 dB
   * - 1.97 nH
     - -9.73 dB (ss_hot, band 1)
     - 1.741 dB
   * - 1.93 nH
     - -10.10 dB (ss_hot, band 1)
     - 1.769 dB
   * - 1.92 nH
     - -10.20 dB (ss_hot, band 1)
     - 1.776 dB
   * - 1.91 nH
     - -10.30 dB (ss_hot, band 1)
     - 1.784 dB

The tank is now 1.92 nH a half. The extraction is capacitance only. A hand estimate of the metal2 and metal3 strips gives about 0.15 ohm a series device against about 1.35 ohm for the device, roughly 0.03 dB of insertion loss that no figure here contains.

Finger-by-finger extraction too slow for the transients
--------------------------------------------------------

The sign-off extraction keeps each of the 650 fingers as its own device. With it, tx_tone took about 215 s a corner against 13 s on the schematic, and frontend did not finish within its 8 minute limit at any corner, so the whole run ended FAIL. The receive-path configuration now simulates build/layout/trsw_core_merged.spice, made by ``make extract`` (layout/extract.tcl) from the same GDS with Magic's flattened extraction, in which the fingers of each device are one instance with M set to the finger count. Magic's own merge keeps the first finger's junction areas, and where that finger is an edge finger it doubled the source area of M2_N alone (2.9 against 1.45 um^2 a finger), so the script merges the fingers itself and spreads the summed areas and perimeters evenly. The two netlists give the same figures: sp at ss_hot reads 1.7763 dB against 1.7764 dB, and rx_ac's S11 and gain at ss_hot agree to the last printed digit. frontend then takes 46 s and tx_tone 24 s at a corner. The drawn core's own configuration (signoff/trsw_core.toml) still checks DRC, LVS and core_sp on the sign-off extraction.

Layout hazards
--------------

* Overlapping via1 and via2 areas come out of Magic as merged 0.31 by 0.2 um via2 cuts. Magic's DRC passes them, but the KLayout deck fails them (via2.1a_b and via2.2, about 23,000 errors). The script places successive vias of a stack in alternate halves of each area.
* A MIM must be 1.34 um from any metal3 that is not its own bottom plate (capm.11), which set the position of the LNA-side DC block.
* The P-well and n-well margins are at the rule minimum (tap gap 0.6 um, n-well gap 0.6 um, ring 1.9 um, divider 2.0 um), which cut the extracted well capacitors by 11 and 15 percent. Closer values fail diff/tap.19 and diff/tap.20.
* The kit's MIM generator limits a side to 30 um unless its limits are raised, which the 100 by 150 um DC blocks need.

Model linearity against the transistors
---------------------------------------

The model's cubic was fitted from five single tones of the whole path, with each output referred to its own antenna voltage. Against a two-tone run of the whole path on transistors (band 0, 1.99 and 2.01 GHz) its IIP3 read about 1 dB low and its input 1 dB compression point about 1.7 dB high. Two causes were found, each in ``signoff sim model/linearity.toml`` runs of the whole path at tt (extracted core):

* The LNTA's input impedance rises as it compresses, so the antenna voltage expands with level (by 0.15 percent at -20 dBm, 1.7 percent at -10 dBm and 20 percent at -4 dBm). Gain taken against the antenna voltage hides that expansion, while the model's input impedance is linear. Referred to the antenna voltage, the small-signal cubic was -4.62 1/V^2. Referred to the amplitude that the same EMF gives at small signal, it is -3.34 1/V^2 (band 0), and it gives the transistors' IIP3 within 0.25 dB.
* The transistors' gain falls slowly to about -11 dBm and then steeply, because the output saturates near 1.16 V differential peak. The held cubic put the input compression point at -7.12 dBm against the transistors' -8.82 dBm. A held polynomial fitted to both regions does not give both figures either. Fitted by least squares to the tt levels within 3 dB of compression, c3 and c5 came out at -1.43 1/V^2 and -315 1/V^4, whose IIP3 is 3.4 dB above the transistors'.

The fit now refers every level to the source EMF, takes c3 and c5 from the levels within 0.2 dB of compression, and fits a separate clamp psat of p(v) to every level within 3 dB of compression. ``make linearity_records`` holds the result against the transistors (doc/model_records.rst).

Two hazards of ngspice's control language were met in the linearity decks. ``compose levels values -30 -27.5`` is read as one expression, a difference, so each negative level must stand in parentheses. A vector made after the first analysis belongs to that analysis's plot and is lost to the next one, so the loop index and the levels are made before the first analysis. Either slip left a tone source with a garbage amplitude, and the run took minutes instead of seconds.

A transient saved from ``tstart`` begins one internal step after it, so a Fourier window that starts at ``tstart`` lies outside the data. The decks resample each window onto the step grid with ``linearize``. On the unresampled steps the trapezoid rule read every tone amplitude about 0.6 percent low, equally in vant and vout, so no gain moved.

At a 20 ps maximum step the transistors' IIP3 at -30 dBm per tone moved by up to 0.096 dB (tt, band 1) when the step was halved, because the third-order products sit about 67 dB below the tones. At 10 ps the largest move on halving is given in doc/model_records.rst. Tightening reltol to 1e-4 at 20 ps made the figures erratic (IIP3 from -0.4 to 4.8 dBm over the five levels), so the step alone is used.

The model bench's own single tones set c3 from compressions of a few hundredths of a dB, so their step matters as well. With 21 levels at 20 ps, halving the step moved the fitted model's IIP3 (two tones 50 MHz either side of the centre, -30 dBm) by up to 0.16 dB (ss_cold, band 1). The bench now runs 16 levels at 10 ps, about 40 s a corner, and halving that step moved the IIP3 by up to 0.10 dB (tt, band 0), in ``SIGNOFF_TSTEP=5e-12 signoff sim signoff/ennix.toml model --corner tt,ss_cold``. That is well inside the 1 dB agreement but not within 0.05 dB, so the fitted IIP3 carries about 0.1 dB of step error.

A DC sweep of the model at ngspice's default tolerances read p(v) 0.2 percent off near 0.03 V, within reltol but far outside the tests' 1e-6 V, so the hold test deck sets reltol to 1e-7.
