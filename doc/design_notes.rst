Design notes
============

Each design failure met while the first cut was brought up is kept here with its cause and its fix. Figures are from the schematic netlists with estimated wire loads, run through ``signoff sim signoff/ennix.toml BENCH`` unless a note says otherwise.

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

The tank is now 2.1 nH a half, which costs 0.02 dB of insertion loss at ss_hot. The lasting fix is an LNTA input nearer 130 ohm at ss_hot, because the insertion-loss margin is the one the extracted core will use up.

LNTA current moved with its drain voltage
-----------------------------------------

In the LNTA's own test deck at tt (plain ngspice on the schematic netlist), with a plain diode-connected replica in lnta_bias, the common-gate current went from 0.47 to 0.59 mA as its VDS moved from 0.24 to 0.48 V, because L = 0.15 um devices show strong drain-induced barrier lowering. The reference branch now runs through a replica cascode, whose gate is on the VB_CAS diode node, into the diode-connected replica. IREF still sits at one VGS (0.81 to 0.90 V over the corners), and the common-gate current is flat within 0.1 percent from 1.09 to 1.32 V on VB_CAS.

Mirror ratio lost to model binning
----------------------------------

In the same test deck, a W = 52 um, nf = 26 common-gate device against a W = 4 um, nf = 2 replica gave 0.90 mA rather than 0.65 mA, because the kit's nfet_01v8 models are binned on finger width and the two devices fell in different bins. The common-gate and cascode devices are now 13 copies of the replica unit (mult = 13 on the kit device), which gives an exact 13:1 ratio. A W = 6 um unit was tried for more transconductance, and its model bin stops ngspice at ff and -40 C with a negative Pclm, so it is not used.

Band capacitor step short at ss_hot
-----------------------------------

In the band capacitor's own test deck (plain ngspice, kit ss section with nominal resistors and capacitors at 85 C), the band capacitor adds 0.435 pF differential at tt and 0.425 pF at ss and 85 C, 3 percent short of the 0.44 pF that steps the tank by 1.44. The shortfall is left in the first cut because band 0 already meets S11 and gain at every corner, and the tank is retuned with the LNTA input.

Resistor noise temperature in ngspice
-------------------------------------

In a plain ngspice-45 test deck, a resistor's instance ``temp`` reads about 27 K hot in ``.noise`` (``temp=16.85`` gave 317 K). rx_noise does not depend on it, because its source halves are noiseless and the source's share is taken at 290 K in the post-processor.

Kit junction diodes with a picoohm series resistance
----------------------------------------------------

The first cut placed the kit's pw2dn and ps2dn parasitic diodes on the well and deep n-well ports. Their models scale cj by 1e-12 for an area in um^2, but write rs as 900e-12 ohm, which is then divided by the area, so a 1610 um^2 well junction gets about 0.56 pohm of series resistance. A DC sweep of one pw2dn at 1610 um^2 (plain ngspice, ff section of the kit, -40 C, cathode at 3.6 V) gives an anode current that jumps between -0.24 mA and +3.6 pA in powers of two as the anode moves from 0 to 1 V, while the cathode current is 3.6 pA. In transient that current charged the floating P-wells: tx_tone at tt showed the P-well mean drifting to about -0.9 V under the 23 dBm tone, which the first cut took for junction pumping, and a stress margin of 0.3 mV. The same false junction state also added conductance in AC. A 50 ohm source into one 1610 um^2 junction at 2 GHz reads 0.971 V against 0.983 V with a sound junction, and sp at tt read 1.7295 dB against 1.6189 dB with the operating points equal within 0.1 uV.

The well and deep n-well junctions now use spice/well_junction.spice, which keeps the kit's capacitance, current and breakdown parameters by the kit's corner parameter names (sw_pw_dnw_cj, sw_func_pw_dnw_cj, sw_dnw_sub_cj, sw_func_dnw_sub_cj) and leaves rs at zero. Its capacitance equals the kit model's (0.333 pF at 1610 um^2 and 2 V reverse, 0.259 pF for a 3900 um^2 deep n-well), and its anode and cathode currents are both 3.6 pA. With it, tx_tone at tt (``signoff run signoff/ennix.toml``, schematic) holds both P-well means within 0.3 mV of 0 V over 550 to 600 ns and gives a 1.30 V stress margin, 0.80 V on the M1 well MIM and a 0.14 dB isolation shift. The whole spec group of that run took 39 s, against about 17 minutes before.
