Design notes
============

Each design failure met while the receive front end was brought up is kept here with its cause and its fix. Figures are from the schematic netlists with estimated wire loads, run through ``signoff sim signoff/ennix.toml BENCH`` or ``signoff run signoff/ennix.toml``, unless a note says otherwise. Some figures come from short test decks or plain ngspice copies that were not kept in the project. Each of them is marked "deck not kept", and it cannot be rerun from the project as it stands.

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

In the LNTA's own test deck at tt (plain ngspice on the schematic netlist, deck not kept), with a plain diode-connected replica in lnta_bias, the common-gate current went from 0.47 to 0.59 mA as its VDS moved from 0.24 to 0.48 V, because L = 0.15 um devices show strong drain-induced barrier lowering. The reference branch now runs through a replica cascode, whose gate is on the VB_CAS diode node, into the diode-connected replica. IREF still sits at one VGS (0.81 to 0.90 V over the corners), and the common-gate current is flat within 0.1 percent from 1.09 to 1.32 V on VB_CAS.

Mirror ratio lost to model binning
----------------------------------

In the same test deck (deck not kept), a W = 52 um, nf = 26 common-gate device against a W = 4 um, nf = 2 replica gave 0.90 mA rather than 0.65 mA, because the kit's nfet_01v8 models are binned on finger width and the two devices fell in different bins. The common-gate and cascode devices are copies of the replica unit (mult on the kit device), which gives an exact ratio, now 14:1. A W = 6 um unit was tried for more transconductance, and its model bin stops ngspice at ff and -40 C with a negative Pclm, so it is not used.

Resistor noise temperature in ngspice
-------------------------------------

In a plain ngspice-45 test deck (deck not kept), a resistor's instance ``temp`` reads about 27 K hot in ``.noise`` (``temp=16.85`` gave 317 K). rx_noise does not depend on it, because its source halves are noiseless and the source's share is taken at 290 K in the post-processor.

Kit junction diodes with a picoohm series resistance
----------------------------------------------------

The first cut placed the kit's pw2dn and ps2dn parasitic diodes on the well and deep n-well ports. Their models scale cj by 1e-12 for an area in um^2, but write rs as 900e-12 ohm, which is then divided by the area, so a 1610 um^2 well junction gets about 0.56 pohm of series resistance. A DC sweep of one pw2dn at 1610 um^2 (plain ngspice, ff section of the kit, -40 C, cathode at 3.6 V, deck not kept) gives an anode current that jumps between -0.24 mA and +3.6 pA in powers of two as the anode moves from 0 to 1 V, while the cathode current is 3.6 pA. In transient that current charged the floating P-wells: tx_tone at tt showed the P-well mean drifting to about -0.9 V under the 23 dBm tone, which the first cut took for junction pumping, and a stress margin of 0.3 mV. The same false junction state also added conductance in AC. A 50 ohm source into one 1610 um^2 junction at 2 GHz (deck not kept) reads 0.971 V against 0.983 V with a sound junction, and sp at tt read 1.7295 dB against 1.6189 dB with the operating points equal within 0.1 uV.

The well and deep n-well junctions were then given a junction model of the project's own, which kept the kit's capacitance, current and breakdown parameters by the kit's corner parameter names (sw_pw_dnw_cj, sw_func_pw_dnw_cj, sw_dnw_sub_cj, sw_func_dnw_sub_cj) and left rs at zero. That model was removed with the diodes once the core was drawn (see Well junctions counted twice on the drawn core), so the figures of this paragraph cannot be rerun. Its capacitance equaled the kit model's (0.333 pF at 1610 um^2 and 2 V reverse, 0.259 pF for a 3900 um^2 deep n-well), and its anode and cathode currents are both 3.6 pA. With it, tx_tone at tt (``signoff run signoff/ennix.toml``, schematic) holds both P-well means within 0.3 mV of 0 V over 550 to 600 ns and gives a 1.30 V stress margin, 0.80 V on the M1 well MIM and a 0.14 dB isolation shift. The whole spec group of that run took 39 s, against about 17 minutes before.

Receive match and noise figure retuned
--------------------------------------

With 13 LNTA units and a 2.1 nH tank, rx_ac gave -9.04 dB worst S11 across band 0 at ss_hot and -9.54 dB at ss_cold, and rx_noise gave 6.66 dB at ss_hot in band 0. At ss_hot the antenna sees 87 - j1 ohm at 1.8 GHz and 67 - j52 ohm at 2.2 GHz, and band 1 has the same shape. The resistance is close to what gives the widest match, so the miss is tuning: the resonance sits below both bands. More LNTA current alone makes it worse, because 16 units gave 6.20 dB noise figure but -8.94 dB S11 (band 0, ss_hot).

The cause is the LNTA's input capacitance. The sp bench terminates the LNA node in 100 ohm without the LNTA, so the tank with the least insertion loss is tuned low once the LNTA is connected. An admittance test deck at the LNA node (plain ngspice with the kit's ngspice settings, schematic netlists, 2.0 GHz, deck not kept) gives these differential values:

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

tx_tone set the PA's EMF for a bare 100 ohm load, but the switch in Tx loads the antenna node too. The antenna's differential peak at the 23 dBm step was 6.00 to 6.08 V over the corners, about 22.6 dBm. The deck now measures the loaded antenna's transfer at 2.0 GHz in an AC run in Tx (0.4746 at ss_hot to 0.4806 at ff_cold) and scales the PA sources before the transient. Each level is aimed 0.02 dB high, because the stack's capacitance moves with the swing and an exact aim read -0.004 dBm on the 0 dBm step at tt. Note that 23 dBm into 100 ohm is 6.317 V peak differential. The post-processor prints the antenna level of both steps and fails when either is short. In ``signoff run signoff/ennix.toml`` the 23 dBm step measures 23.015 to 23.017 dBm (6.32 to 6.33 V peak) over the four corners, the stress margin was 1.298 V at tt and 0.951 V at ff_cold (M1_P body-drain), and the eight mismatch samples at ff_cold gave 0.9502 to 0.9504 V. Those margins judged every pair by magnitude. The body junctions are now signed (see Body junctions judged by magnitude), which gives different figures.

Level shifter selected Rx without VDD18
---------------------------------------

The latch pull-down on the Tx side took its gate from the RXEN pin, while its partner was driven from the inverter on VDD18. With VDD33 up, VDD18 absent and RXEN driven to 1.62 V, that pull-down won against the weak Tx keeper. trsw_bias alone at ss, -40 C and 3.63 V (test deck not kept) gave VGSER 3.63 V, VSD 0 V and VGSH 0 V after 3 us. A second inverter on VDD18 now buffers RXEN for that pull-down, so without VDD18 both pull-downs are off and the keepers hold Tx. The same test deck now gives VGSER 0 V, VSD 3.63 V and VGSH 3.63 V. With VDD18 at 1.62 V the latch still flips against 3.63 V in 4.3 ns toward Rx and 1.8 ns toward Tx. In ``make power_up`` (ff_cold and ss_hot), VDD33 first with RXEN driven high now stays in Tx, and VGSER never rises above 0.03 V. The same bench with the old trsw_bias showed Rx at 4.9 us at both corners.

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
     - 17.602 dB, 159.2 ns
     - 17.624 dB, 159.2 ns
   * - frontend, ff_cold
     - rx_gain_db, settle_ns
     - 18.635 dB, 115.2 ns
     - 18.657 dB, 115.2 ns

tx_stack_settle_ns (called tx_ready_ns at the time) comes from a separate transient with a 1 ns step. Halving that step (``--at ready_step=0.5n``) moved it by 0.1 ns at tt and ff_cold on the schematic before the retune. On the extracted core each bench takes about a minute or less at a corner (tx_tone about 27 s, frontend 56 s at ss_hot and 60 s at ff_cold, the AC benches about 1 s). The frontend rows are from the design with the LNA-side bypass, and at 10 ps frontend takes about 1 min 55 s.

The model bench has two transients of its own. Its third-order fit takes single tones on the whole path at five levels with the same ``tstep`` (20 ps), and halving it (``signoff sim signoff/ennix.toml model --corner C --at tstep=1e-11``) moved the fitted IIP3 by at most 0.028 dB at tt, 0.058 dB at ss_hot and 0.063 dB at ff_cold. The two-tone run on the model uses a 5 ps step, and a plain ngspice copy of the tt band 1 run at 2.5 ps (deck not kept) moved the model's IIP3 from 2.487 to 2.459 dBm. The architecture states no bound for IIP3, so both are held to 0.2 dB, well inside the stretch row's margin.

Return to Tx
------------

frontend ends with the tone off and RXEN falling, and prints tx_stack_settle_ns, the time from the RXEN edge until VGSER is within 10 percent of 0 V, VGSH within 10 percent of VDD33, and VSD and every stack node within 10 percent of VSD's final value. A MID node is always the last to settle, because the stack nodes charge through their 10 kohm VSD resistors into the 30 pF DC blocks. The figure is printed, not judged. It is not the PA's wait, which tx_start judges (see the section on the PA start below).

Plain ngspice copies of a sign-off run
--------------------------------------

A run.sp copied out of build/signoff and run with plain ngspice misses the kit's settings (``set ngbehavior=hsa``, ``set ng_nomodcheck``) unless its folder holds a .spiceinit with them. Without them the 1.8 V devices read wrong and nothing reports an error. At ss_hot the whole-path gain read 15.3 dB instead of 16.5 dB. Copy build/signoff/NAME/spice/.spiceinit beside such a deck.

Well junctions counted twice on the drawn core
----------------------------------------------

Magic's extraction of the drawn core carries each P-well's junction to its deep n-well (216 fF) and each deep n-well's junction to the substrate (517 fF) as fixed capacitors at 120 aF/um^2. rx_front also placed junction diodes on the same ports, so on the extracted core the junctions were counted twice. With the 2.03 nH tank, rx_ac at ss_hot in band 0 gave these worst S11 values on the extracted core (``signoff sim``, and for the third line a plain ngspice copy of the same run with the extracted well capacitors deleted and the kit's settings in its .spiceinit, deck not kept):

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

The extracted core adds about 80 fF between LNA_P and LNA_N, most of it from the shunt device's full-height finger stripes (0.93 fF for each adjacent pair in an extraction of the 50-finger device alone, not kept), and about 240 fF across each series device from the source and drain strips. With the diodes gone, the 2.03 nH tank left the worst S11 at -9.24 dB (ss_hot, band 1). The tank was swept on the extracted core (``signoff sim`` of rx_ac at every corner in both bands, and of sp at ss_hot):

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

The sign-off extraction keeps each of the 650 fingers as its own device. With it, tx_tone took about 215 s a corner against 13 s on the schematic, and frontend did not finish within its 8 minute limit at any corner, so the whole run ended FAIL. The receive-path configuration now simulates build/layout/trsw_core_merged.spice, made by ``make extract`` (layout/extract.tcl) from the same GDS with Magic's flattened extraction, in which the fingers of each device are one instance with M set to the finger count. Magic's own merge keeps the first finger's junction areas, and where that finger is an edge finger it doubled the source area of M2_N alone (2.9 against 1.45 um^2 a finger), so the script merges the fingers itself and gives each terminal the areas and perimeters summed over its own stripes, spread evenly over the fingers. The two netlists give the same figures: sp at ss_hot reads 1.7763 dB against 1.7764 dB, and rx_ac's S11 and gain at ss_hot agree to the last printed digit. frontend then takes 46 s and tx_tone 24 s at a corner. The drawn core's own configuration (signoff/trsw_core.toml) still checks DRC, LVS and core_sp on the sign-off extraction.

Layout hazards
--------------

* Overlapping via1 and via2 areas come out of Magic as merged 0.31 by 0.2 um via2 cuts. Magic's DRC passes them, but the KLayout deck fails them (via2.1a_b and via2.2, about 23,000 errors). The script places successive vias of a stack in alternate halves of each area.
* A MIM must be 1.34 um from any metal3 that is not its own bottom plate (capm.11), which set the position of the LNA-side DC block.
* The P-well and n-well margins are at the rule minimum (tap gap 0.6 um, n-well gap 0.6 um, ring 1.9 um, divider 2.0 um), which cut the extracted well capacitors by 11 and 15 percent. Closer values fail diff/tap.19 and diff/tap.20.
* The kit's MIM generator limits a side to 30 um unless its limits are raised, which the 100 by 150 um DC blocks need.

Body junctions judged by magnitude
----------------------------------

tx_tone compared the magnitude of every body-drain and body-source voltage with 5.5 V, so a junction forward biased by up to 5.5 V would have passed. The stress margin now takes each junction as anode and cathode, reverse up to 5.5 V and forward at most 0.5 V, and the well and deep n-well junctions are judged the same way. With the signed rule the least device margin at ff_cold fell from 0.951 V (M1_P body-drain, by magnitude) to 0.4665 V, set by the shunt device's body-drain junction. LNA_P dips 33 mV below VSS under the 23 dBm tone, which forward biases that junction slightly. Nothing in the design changed, and the MIM and well-junction margins read as before (0.4508 V and 0.3961 V). Run: ``signoff sim signoff/ennix.toml tx_tone --corner ff_cold --samples 0``, extracted core, before the LNTA could be turned off. The whole run now gives 0.420 to 0.463 V over the corners, always on the shunt's body junctions.

LNTA off in Tx
--------------

In Tx (EN low, which is RX18 from trsw_bias) lnta_bias turns the LNTA's cascodes off and keeps the common-gate bias at its Rx value. A transmission gate between C2 and the VB_CAS pin opens and a pull-down takes the pin to VSS, so the LNTA draws no current. C2 keeps its charge through Tx, and when EN rises the cascode gates come back by charge sharing with C2 and then through R2. The cascode branch (M3 to M6) stops: M3 and M6 are turned off at their gates, and M4 and M5 are pulled off. M3 and M6 are switched at their gates rather than in series, so the Rx currents and voltages are exactly those of the previous design.

The reference branch keeps IREF in both modes. Its cascode M2 takes its gate from cascode_diode, and in Tx that node is held by a branch of its own at about 5 uA. A stack of 8 reference units on IREF sinks the current of a pfet mirror, whose output feeds a stack of 11 units of M6 diode-connected at cascode_diode, so that M1 keeps its Rx VDS. Both stacks and the mirror are off in Rx. The sizes and their reasons are given in the schematic.

VB_CG is printed by frontend as the mean over the last 100 ns in Rx and the last 500 ns after the return to Tx (``signoff sim signoff/ennix.toml frontend``, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - VB_CG in Rx
     - VB_CG in Tx
     - Change
   * - tt
     - 0.8197 V
     - 0.8192 V
     - -0.50 mV
   * - ss_hot
     - 0.8225 V
     - 0.8201 V
     - -2.42 mV
   * - ss_cold
     - 0.8888 V
     - 0.8860 V
     - -2.85 mV
   * - ff_cold
     - 0.8209 V
     - 0.8233 V
     - +2.43 mV

A test deck of lnta_bias and lnta alone (plain ngspice with the kit's corner files, schematic netlists, the sources of lnta on 1 nH to VSS, EN through 500 ohm with 1 ns edges) gives the LNTA current back at 90 percent of its Rx value 1.6 ns (ff_cold) to 3.4 ns (ss_hot) after EN starts to rise, and 41 ns at ss_cold, where the cascodes need most of VB_CAS. VB_CAS falls below 0.1 V within 2.4 ns after EN starts to fall at every corner. Through both edges VB_CG stays within 4.1 mV of its Rx value.

With VDD18 absent, EN is low and every device in the block is unpowered, so the LNTA stays off. A plain ngspice copy of frontend at ff_cold (extracted core) with VDD18 at 0 V and RXEN open, and again with RXEN driven to 1.98 V, gave 0 V on VB_CG, VB_CAS and both tank taps, and VGSH at 3.63 V. With VDD18 up and RXEN open, VB_CAS read 2 nV and the LNTA current was below 1 nA.

The Rx figures did not move. rx_ac and rx_noise (``--at band=0,1``, extracted core) give the same gain, S11 and noise figure at tt and ss_hot as before the change, within 0.001 dB, and frontend gives rx_gain_db within 0.001 dB, settle_ns within 0.5 ns and the same rx_power_mw at every corner. The stability bench still passes, with the least common-mode input resistance at 20 GHz lowered from 7.555 to 7.244 ohm at tt and from 6.20 to 5.99 ohm at ss_hot (see the note below).

Tx power
--------

frontend prints tx_power_uw, the power at the IP's own VDD18, VDD33 and IREF pins over the last 500 ns of its return to Tx (RXEN falls at 50 ns and the run ends at 4 us, well after the stack has settled). The DUT's VDD18 and IREF pins are fed through 0 V sources, so the bench's IREF mirror is not counted. The IREF pin's share is V(IREF) times the current into it. Figures from ``signoff sim signoff/ennix.toml frontend --corner tt,ss_hot,ss_cold,ff_cold`` on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD18
     - VDD33
     - IREF
     - tx_power_uw
   * - tt
     - 18.67 uW
     - 0.41 uW
     - 40.53 uW
     - 59.61
   * - ss_hot
     - 16.07 uW
     - 2.01 uW
     - 40.30 uW
     - 58.39
   * - ss_cold
     - 16.71 uW
     - 1.21 uW
     - 43.39 uW
     - 61.31
   * - ff_cold
     - 21.29 uW
     - 0.05 uW
     - 40.90 uW
     - 62.24

The VDD18 share is the hold branch. With the previous lnta_bias the same bench gives 2727 uW at tt (2865 uW with the bench mirror counted).

Rx settling from cascodes off
-----------------------------

settle_ns is unchanged by the LNTA's return, because the switch core's DC-block discharge sets it: 385.7 ns at tt, 543.2 ns at ss_hot, 483.8 ns at ss_cold and 267.3 ns at ff_cold (frontend, extracted core), the same within 0.5 ns as with the LNTA biased through Tx. The project's 300 ns row is missed at tt, ss_hot and ss_cold until the core's VSD network is changed.

Hold stack below the Rx cascode bias
------------------------------------

The first cut of the hold had 8 sink units and 8 diode units, which sets the diode stack's current density per device to that of M6 at IREF. In the test deck its cascode_diode sat 15 to 82 mV below the Rx value, and VB_CG in Tx moved by +1.1 mV (ss_cold) to +6.8 mV (ff_cold). The cause is M3's drain-induced barrier lowering. M3 sits at a VDS of 0.35 to 0.71 V, against about 0.28 V for M1, so the Rx current in M6 is 1.05 to 1.48 times IREF over the corners, while the sink stack tracks IREF alone. Fewer diode units made it worse, because a shorter stack needs less voltage for the same current. With 11 diode units the error is centred, and VB_CG moves by -2.85 to +2.43 mV over the corners. With 12 sink units and 16 diode units the hold draws 30 percent less, but the ff_cold error is +3.05 mV.

VB_CAS pin decoupling
---------------------

With the transmission gate between C2 and the pin, the cascode gates see about 1 kohm before C2 at RF, and the stability bench's least common-mode input resistance (at 20 GHz) fell from 7.555 to 7.244 ohm at tt. A MIM at the pin restores it (7.452 ohm with 0.2 pF, 7.513 ohm with 0.5 pF), but the pin capacitor must be charged from C2 when EN rises, and the time for the LNTA current at ss_cold to reach 0.63 mA after EN rises grew from 44 ns to 89 and 137 ns in the test deck. No pin capacitor is used, because the row has a wide margin and the return time is part of the Rx settling.

PA start after RXEN falls
-------------------------

tx_start starts ennix_rxfe from an operating point in Rx, checks VGSER, VSD and VGSH at 1 ns, and lets RXEN fall at 20 ns (1 ns edge through 500 ohm). The PA is a 100 ohm differential source throughout, silent until 120 ns, and then carries the 23 dBm 2.0 GHz tone for 300 ns, set from an AC run in Tx as in tx_tone. The off-PA load is not placed. Over the whole run it prints the device, MIM and well-junction margins, the largest excursion of LNA_P or LNA_N from VSS, and the least isolation over fifteen 20 ns windows from the tone's start (``signoff sim signoff/ennix.toml tx_start``, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - stress_margin_v
     - mim_margin_v
     - well_junction_margin_v
     - lna_peak_v
     - iso_min_db
   * - tt
     - 0.2456
     - 1.6986
     - 0.8913
     - 0.1252
     - 31.133
   * - ss_hot
     - 0.1758
     - 2.0286
     - 1.2023
     - 0.1994
     - 24.066
   * - ss_cold
     - 0.1410
     - 2.0289
     - 1.1893
     - 0.1152
     - 31.495
   * - ff_cold
     - 0.3183
     - 1.3686
     - 0.5576
     - 0.1067
     - 38.215

The antenna carries 23.00 to 23.01 dBm over the tone's last 50 ns.

* The device margin is set by the body-drain junction of an antenna-side series device (M1_N at tt and ss_cold, M1_P at ss_hot and ff_cold), forward biased by up to 0.36 V. At 100 ns after the edge the stack's sources and drains have reached only 0.40 to 0.81 V on their way to VDD33, so the tone takes the antenna-side node below its P-well.
* The MIM margin is set by an M2 gate-source MIM and the well-junction margin by an M1 P-well to deep n-well junction.
* The LNTA inputs peak in the tone's first cycles (120.3 ns on LNA_N at every corner).
* The least isolation is in the first window at every corner. At ss_hot it is 24.07 dB over 0 to 20 ns and 28.84 dB over 20 to 40 ns after the tone's start, and reaches 31.6 dB by 60 ns.

The table above predates the LNA-side bypass in the switch core. With the bypass the stack charges faster after RXEN falls, and the whole signoff run gives a device margin of 0.364 to 0.463 V (set by the shunt's body junctions), MIM margins of 1.273 to 2.029 V, well-junction margins of 0.511 to 1.194 V, LNTA input peaks of 0.039 to 0.171 V and a least isolation of 30.87 to 38.69 dB over the corners. With the tone on the RXEN edge, the isolation at ff_cold was 16.2 dB over 10 to 50 ns ("Ennix receive front end: architecture", Mode timing). Starting the tone 100 ns later gives at least 24 dB at every corner.

Convergence of the new transient figures
----------------------------------------

A copy of each deck under build/ with ``tstep`` at 10 ps (and frontend's ``ready_step`` at 0.5 ns for tx_power_uw) was run through a copy of the configuration (extracted core):

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - At 20 ps
     - At 10 ps
   * - tx_start, tt
     - stress, MIM, well junction, lna_peak_v
     - 0.2456, 1.6986, 0.8913, 0.1252 V
     - 0.2451, 1.6986, 0.8904, 0.1248 V
   * - tx_start, tt
     - iso_min_db
     - 31.133 dB
     - 31.134 dB
   * - tx_start, ff_cold
     - stress, MIM, well junction, lna_peak_v
     - 0.3183, 1.3686, 0.5576, 0.1067 V
     - 0.3187, 1.3686, 0.5573, 0.1071 V
   * - tx_start, ff_cold
     - iso_min_db
     - 38.215 dB
     - 38.247 dB
   * - frontend, tt
     - settle_ns, tx_power_uw
     - 385.7 ns, 59.61 uW
     - 386.2 ns, 59.61 uW
   * - frontend, ff_cold
     - settle_ns, tx_power_uw
     - 267.3 ns, 62.24 uW
     - 267.8 ns, 62.24 uW

Every figure moves by less than its bound (50 mV for margins and peaks, 0.05 dB for isolation, 10 ns for settling). The largest move is 0.032 dB of isolation at ff_cold. tx_power_uw did not move at 0.01 uW resolution.

Each run takes, at one corner on one thread: tx_start about 15 s (25 s at 10 ps), frontend about 60 s (about 2 minutes at 10 ps), tx_tone about 20 s a sample.

Convergence on the integrated design
------------------------------------

With the LNA-side bypass, the LNTA off in Tx and the signed junctions all in place, tx_tone and tx_start were rerun at 20 ps and 10 ps (``signoff sim signoff/ennix.toml tx_tone tx_start --corner tt,ff_cold --samples 0 --at tstep=20p,10p``, extracted core). Every figure moves by less than its bound (50 mV for margins and peaks, 0.05 dB for isolation and shifts):

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figures at 20 ps
     - Figures at 10 ps
   * - tx_tone, tt: stress, MIM, well junction, iso_shift_db
     - 0.4454, 0.7973, 0.7127 V, 0.2112 dB
     - 0.4455, 0.7949, 0.7096 V, 0.2124 dB
   * - tx_tone, ff_cold: stress, MIM, well junction, iso_shift_db
     - 0.4628, 0.4505, 0.3977 V, 0.1537 dB
     - 0.4628, 0.4494, 0.3938 V, 0.1553 dB
   * - tx_start, tt: stress, MIM, well junction, lna_peak_v, iso_min_db
     - 0.4007, 1.6993, 0.8579, 0.1065 V, 35.150 dB
     - 0.3986, 1.6993, 0.8598, 0.1081 V, 35.186 dB
   * - tx_start, ff_cold: stress, MIM, well junction, lna_peak_v, iso_min_db
     - 0.4628, 1.2733, 0.5111, 0.0389 V, 38.691 dB
     - 0.4629, 1.2733, 0.5120, 0.0388 V, 38.726 dB

frontend's settle_ns was 159.2 ns at tt and 115.2 ns at ff_cold at both steps with the bypass (see the next section), and its tx_power_uw does not move with the step.

Rx settling set by the DC-block resistors
-----------------------------------------

After RXEN rises, every stack node starts at VDD33 and must discharge to 0 V before the series devices conduct. A plain ngspice copy of frontend at tt on the extracted core, with the core nodes saved, showed that the gain stays 9 dB low until A_P and B_P fall to about 1.4 V. The series devices only conduct below that level, because their P-wells sit at 0 V and the gates at VDD33. A_P and B_P fell together with a time constant of about 390 ns, since each VSD resistor (res_high_po, W = 0.35 um, L = 9 um) reads 10.1 kohm at tt rather than the 8 kohm of the first estimate. That gave settle_ns of 386 ns at tt and 543 ns at ss_hot.

The LNA-side nodes B_P and B_N now have a bypass across their VSD resistors, and the antenna side keeps its resistors alone. The bypass devices conduct while BYPASS pulses after each RXEN edge, and B then pulls the stack and A down through the series devices once their gates are up. In Tx, B sits at VDD33 with a small swing, so the bypass device stays inside its rating with its gate at 0 V.

.. list-table::
   :header-rows: 1

   * - Part
     - Block
     - Size
     - Reason
   * - MBYP_P, MBYP_N
     - trsw_core
     - nfet_g5v0d10v5, W = 5 um, nf = 2, L = 0.5 um, drain on B, source on VSD, gate on BYPASS
     - Its capacitance on B detunes the input match, so it is kept small.
   * - Pulse logic
     - trsw_bias
     - Buffers on X, 150 kohm and 2 pF to a delayed copy of X, and NAND gates that raise BYPASS while X and its copy differ
     - BYPASS is high for 256 ns after RXEN rises at tt, 322 ns at ss_hot and 197 ns at ff_cold, and low in steady Rx and Tx.
   * - MND
     - trsw_bias
     - W = 100 um, nf = 10 (was 20 um)
     - It sinks the charge of all four DC blocks while the bypass conducts.
   * - MPG
     - trsw_bias
     - W = 24 um, nf = 3 (was 8 um)
     - It recharges the series gates after the stack nodes drag them down.

The figures below are from ``signoff sim signoff/ennix.toml`` on the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - frontend settle_ns, tt / ss_hot / ss_cold / ff_cold
     - 385.7 / 543.2 / 483.8 / 267.8 ns
     - 159.2 / 219.3 / 189.8 / 115.2 ns
   * - frontend tx_ready_ns (now tx_stack_settle_ns), tt / ss_hot / ss_cold / ff_cold
     - 994.9 / 1258.3 / 1165.7 / 765 ns
     - 832.6 / 1082.2 / 1001.3 / 624.2 ns
   * - sp il_db, tt / ss_hot
     - 1.6648 / 1.7763 dB
     - 1.6638 / 1.7757 dB
   * - rx_ac s11_db at tt, band 0 / band 1
     - -12.120 / -10.790 dB
     - -12.084 / -10.753 dB
   * - rx_ac s11_db at ss_hot, band 0 / band 1
     - -10.856 / -10.197 dB
     - -10.823 / -10.160 dB
   * - tx_tone at ff_cold: stress, MIM and well junction margins, iso_shift_db
     - 0.4665 V, 0.4508 V, 0.3961 V, 0.1491 dB
     - 0.4665 V, 0.4508 V, 0.3961 V, 0.1491 dB

At ss_cold and ff_cold the worst S11 moved by at most 0.035 dB in either band, every rx_ac gain moved by at most 0.002 dB, and sp's iso_db reads 31.72 dB at tt and 28.71 dB at ss_hot as before. The stress margin is set by MSH body-drain in both runs, and tx_tone at ss_hot is also unchanged (0.4304 V, 1.1433 V, 1.028 V, 0.3365 dB). tx_tone's device map does not hold the bypass devices yet, so a plain ngspice copy of its ff_cold run saved B_P, B_N, VSD and BYPASS. Under the 23 dBm tone the bypass device sees at most 3.71 V gate-drain and 3.71 V reverse body-drain, and 0.077 V drain-source with 3.63 V of reverse gate-source bias, so it stays off.

The following levers were tried on the way. The first three are plain ngspice copies of the extracted frontend run at tt or ss_hot, with an ideal gate pulse on the bypass devices in place of the pulse logic.

* A 20 um bypass with an 80 ns pulse and the old VSD driver gave 203 ns at tt. VSD rose to 1.2 V, because the 20 um pull-down could not sink the bypass current, and A_P was still at 2.5 V when the pulse ended. Its charge then flowed back onto B through the stack. With a 100 um pull-down and a 150 ns pulse the same bypass gave 153 ns at tt and 203 ns at ss_hot.
* At ss_hot the series gates set the limit. When B falls, the gate and well MIMs drag G2_P down to about 0.2 V and the P-wells to -1 V, and both recover through 20 kohm. A wider VGSER pull-up gave 184 ns at ss_hot, and a 40 um bypass device gave nothing more.
* With the old VSD driver and an 80 ns pulse, bypasses on both the antenna and LNA sides gave 143 ns at tt against 203 ns for the LNA side alone. The antenna-side device would see VDD33 plus the 3.16 V tone peak on A in Tx. With its gate at 0 V that is 6.8 V gate-drain at ff_cold, and with its gate at VDD33 it conducts on the negative half of the tone, so it would need its own floating P-well. The gain did not justify that.
* The first drawn bypass (W = 20 um, nf = 4) moved rx_ac's worst S11 at ss_hot in band 1 from -10.197 to -9.975 dB. Deleting parts of the extracted netlist in copies of that run split the 0.22 dB into 0.10 dB from the device, 0.09 dB from the BYPASS bus, which ran beside the antenna DC blocks with 6.9 fF to each ANT pin, and 0.03 dB from coupling between B and VSD. The bus now runs between the VSD and VGSER buses, the device is 5 um wide with its drain on the middle stripe, and the drain reaches the bottom pad of RSDB in a few microns of metal2. The finger-merged extraction also gave both terminals the mean junction area, which overstated the drain of a two-finger device by half, so layout/extract.tcl now keeps each terminal's own area. The merged netlist then equals ``signoff extract signoff/trsw_core.toml trsw_core`` to 0.01 fF on every net and in every terminal's junction area.
* Halving the antenna-side VSD resistors besides the bypass gave 207 ns at ss_hot against 219 ns, and sp's il_db at ss_hot rose from 1.7757 to 1.7897 dB (plain ngspice copies of the extracted frontend and sp runs). The settling already holds 250 ns at every corner, so the loss is not spent.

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

Model fit lost under the small coupling-capacitor fault
-------------------------------------------------------

The planted fault that draws the LNTA's coupling capacitors at a hundredth of their area must fail the model's own gain row at some corner, and every corner must give a value. With the clamp fit, the faults check of ``signoff run signoff/ennix.toml`` failed: at ff_cold the weakened path compressed by less than 1 dB up to -2 dBm, so the fit could not set psat and the model bench exited, and a crash is no catch. A fit of c3 = -0.69 and c5 = +1.06 also has no peak to hold. The bench now puts the clamp beyond the measured range when the levels never compress by 1 dB, at the held polynomial's value at twice the largest level, and prints ``fit_psat_from_levels_b0`` and ``_b1`` as 0 for such a band. On a patched copy the model bench then gives 10.68 dB at ff_cold and 9.94 dB at tt (``signoff sim signoff/ennix.toml model --corner ff_cold,tt``, extracted core), so the fault fails the row, and every corner of the clean design still sets psat from its levels.

Drawing the LNTA and the band capacitor
---------------------------------------

layout/lnta.tcl and layout/band_cap.tcl met these slips on the way to a clean ``signoff run signoff/lnta.toml`` and ``signoff run signoff/band_cap.toml``. Each was found by the run's DRC or LVS, or by ``signoff extract``.

* The first LNTA drawing gave 56 devices and 40 nets against the schematic's 4 and 12, because each column's drain link between the common-gate and cascode rows was its own node. A drain track pair between the rows joins them.
* A 0.3 um via3 on the LNTA's MIM top plate, a 0.30 um crossover via on metal3 and a 0.2 um via2 in band_cap were not written by Magic, which left the MIM, LNA_P and GATE open. Magic writes no cut smaller than its rule minimum, and LVS was the first check to show it. The cuts are now 0.32 um or more.
* The kit's nfet_01v8 generator puts the gate contacts of a two-finger device at L = 0.15 um on opposite sides, so a poly bar joins the fingers. Its ``w`` is the width of one finger, so each LNTA unit is drawn with w = 2 and nf = 2.
* The 0.35 um poly resistor generator draws broken contacts at w = 2 um. The LNTA loads use the 1.41 um generator with ``wmax 2``, which extracts res_high_po w = 2, l = 6.
* Unused gate contact pads broke the metal1 minimum area (m1.6), li-only tap bars of 0.5 um were too thin for a contact (LU.2), and wide band_cap strips needed 0.28 um to the GATE riser on metal2 (m2.3b).
* Thinning band_cap's tap ring to li removed the mcon that its inverter's tap tie landed on, and LVS reported a device that reached its net only through the substrate. One mcon was put back.

Receive path on the drawn LNTA and band capacitor
-------------------------------------------------

With lnta and band_cap extracted, the worst S11 in band 1 at ss_hot fell from -10.16 dB to -8.69 dB and the gain there from 15.90 dB to 14.81 dB (``signoff sim signoff/ennix.toml rx_ac``, 1.92 nH tank, trsw_core, lnta and band_cap extracted). Copies of that run (not kept) with the old LNTA schematic and its estimated wire loads, or with band_cap's SW_D to SW_S capacitor set to 1 fF, put about 0.55 dB of the S11 loss on the drawn LNTA and 0.75 dB on that one capacitor. Two causes were found in the extracted netlists.

* band_cap carried 81.0 fF between SW_D and SW_S, which raised its differential capacitance in band 1 from 89 fF to 139.5 fF at tt. Extractions of the bare device showed 61.4 fF inside the kit's own device (24.7 fF from the li stripes and 36.7 fF from the generator's full-length metal1 stripes), and about 20 fF from metal2 strips over the other net's stripes. The redrawn switch covers 78 percent of each stripe with metal1 from its own side, reaches its stripes with a metal2 comb that never lies over the other net, and has li-only side taps. SW_D to SW_S is now 56.3 fF and band 1 is 125.4 fF at tt. A hand ladder estimate puts the added wiring resistance at about 0.09 ohm for both sides together, against 2.2 ohm for the device, and the extraction carries no resistance to confirm it.
* The LNTA's output node carried about 39 fF a side (OUT_P to drain_p 12.3 fF, OUT_P to OUT_N 8.8 fF counted twice, OUT_P to VB_CAS 5.5 fF) against the 10 fF estimate. With about 580 ohm a side and the mixer's 50 fF that sets a pole near 2.5 GHz, which took most of the band 1 gain. The outputs now leave on metal4 tracks 1.8 um apart, VB_CAS runs between the rows, and the input pair runs on metal3. OUT_P is 26 fF with its partner counted twice, and the band 1 gain at ss_hot rose by 0.45 dB. The input capacitance left is mostly inside the devices and the MIMs: zeroing the gate strays in a copy of the netlist gave -9.06 dB, against -8.76 dB on the drawn block.

After both redraws the 1.92 nH tank still left both bands tuned low, with S11 least near 1.88 GHz in band 0 and below 2.2 GHz in band 1. The tank was swept on the drawn blocks (``signoff sim signoff/ennix.toml rx_ac --at band=0,1 --at lhalf=...`` at every corner, and ``sp`` at tt and ss_hot, on ffcaff4):

.. list-table::
   :header-rows: 1

   * - Tank a half
     - il_db, tt / ss_hot
     - Worst S11, band 0 (corner)
     - Worst S11, band 1 (corner)
     - Least gain (ss_hot, band 1)
   * - 1.78 nH
     - 1.807 / 1.904 dB
     - -10.16 dB (ff_cold)
     - -10.39 dB (ss_hot)
     - 15.35 dB
   * - 1.82 nH
     - 1.757 / 1.859 dB
     - -10.58 dB (ff_cold)
     - -9.94 dB (ss_hot)
     - 15.32 dB
   * - 1.86 nH
     - 1.712 / 1.819 dB
     - -10.88 dB (ss_hot)
     - -9.54 dB (ss_hot)
     - 15.30 dB
   * - 1.92 nH
     - 1.655 / 1.769 dB
     - -10.14 dB (ss_hot)
     - -9.00 dB (ss_hot)
     - 15.27 dB

A first retune to 1.86 nH kept the insertion loss at ss_hot within the architecture's 1.85 dB budget ("Ennix receive front end: architecture", Budgets) at 1.819 dB and moved the worst S11 to -9.54 dB (ss_hot, band 1), short of the -10 dB stretch row after three attempts: the band_cap redraw (-8.69 to -8.92 dB at 1.92 nH), the LNTA redraw (-9.00 dB with both) and that retune. signoff prints a missed stretch row as a note and refuses a pending row for it, because a stretch row gates nothing. A smaller tank alone meets the row at about 1.89 dB of loss at ss_hot, and larger band_cap MIMs win back part of that loss, because band 0 then resonates lower and its tank loss falls. Copies of the configuration with the MIMs scaled in the merged netlist (runs not kept) gave 1.867 dB with 22.0 um MIMs and 1.858 dB with 22.6 um at 1.79 nH. The MIMs are now 22.0 um (about 0.98 pF each), because 22.6 um left band 0 only 0.33 dB inside the stretch row at ss_hot, and the tank is 1.79 nH a half (``signoff sim signoff/ennix.toml rx_ac`` and ``sp`` at every corner on 140d68f):

.. list-table::
   :header-rows: 1

   * - Tank a half, 22.0 um MIMs
     - il_db, tt / ss_hot
     - Worst S11, band 0 (corner)
     - Worst S11, band 1 (corner)
   * - 1.78 nH
     - 1.771 / 1.876 dB
     - -10.55 dB (ff_cold)
     - -10.31 dB (ss_hot)
   * - 1.79 nH
     - 1.759 / 1.866 dB
     - -10.66 dB (ff_cold)
     - -10.19 dB (ss_hot)
   * - 1.80 nH
     - 1.748 / 1.856 dB
     - -10.66 dB (ss_hot)
     - -10.08 dB (ss_hot)

The insertion loss at ss_hot is then 0.016 dB over the architecture's budget, with 0.134 dB left to the specification's 2.0 dB, and every row and stretch row is met. band_cap's own step row was widened to 290 to 480 fF with its larger MIMs (335 to 437 fF over the three corners), and the open-switch and small-MIM faults still fail it at every corner (57.1 fF and 12.3 fF at most, ``signoff run signoff/band_cap.toml``). The worst noise figure rose from 6.27 dB to 6.61 dB (ss_hot, band 0), against 7 dB. The rise was not split between the drawn blocks and the smaller tank.

The transient figures were shown converged again on the drawn blocks with the 1.79 nH tank and the 22.0 um band_cap MIMs, by ``signoff sim signoff/ennix.toml BENCH --corner tt,ff_cold --samples 0 --at tstep=20p,10p`` on 7edc761. Halving the step moved tx_tone's stress, MIM and well-junction margins by at most 3.7 mV and its isolation shift by 0.002 dB, tx_start's margins by at most 2.1 mV, its LNTA peak by 1.9 mV and its least isolation by 0.037 dB, and frontend's gain by 0.025 dB and its settling by 0 ns, each within the bounds that the architecture states (50 mV, 0.05 dB and 10 ns).

Merged extraction of tied-off dummies
-------------------------------------

layout/extract.tcl added both the drain and the source area of a device to one node when both terminals are the same net, so the LNTA's VSS dummies carried 22.8 um^2 of junction against 11.4 um^2 in ``signoff extract signoff/lnta.toml lnta``. Such a device now splits that net's summed area between its two terminals. ``make extract_match`` (tools/extmatch.tcl) compares each merged extraction with signoff's own, net by net and device group by device group, and passes for trsw_core, lnta and band_cap. The trsw_core netlist is unchanged apart from the numbering of its capacitors, which Magic changes from run to run.
