Crossings and power-up
======================

The locked corners pair slow transistors with low supplies and high passives, and fast transistors with high supplies and low passives. The specification's ranges also allow the crossings of those pairs, and the supplies can come up in either order. CI runs neither case, so you run them with make targets outside CI. The crossing, power-up and forbidden-sequence figures below are from the last run of each target on commit 7a7b854, whose circuits, layouts and benches are those of commit 7edc761 (the 1.79 nH tank and the 22.0 um band_cap MIMs). trsw_core, lnta and band_cap are extracted (``make extract``, capacitance only, fingers merged), and trsw_bias and lnta_bias are simulated from their schematics with estimated wire loads, so these figures are tagged extracted. The bias margins are from an earlier run on commit f12923e and are tagged schematic.

Crossing corners
----------------

``make crossings`` runs sp, rx_ac and rx_noise (both bands), tx_tone, frontend and tx_start through ``signoff sim crossings/ennix_crossings.toml sp rx_ac rx_noise tx_tone frontend tx_start -j 2 --out build/crossings``. It took 4 min 50 s on this machine. The configuration sits outside signoff/ so that CI, which runs every configuration in signoff/, leaves it out. Its rows carry the specification's limits unchanged. The target fails when a row is missed or a run gives no value, and build/crossings.log keeps the output.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD18
     - VDD33
     - Temperature
     - Resistors and capacitors
   * - ss_cold_split
     - ss
     - 1.62 V
     - 3.63 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 2.97 V
     - 85 C
     - low
   * - ss_hot_rc_low
     - ss
     - 1.62 V
     - 2.97 V
     - 85 C
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98 V
     - 3.63 V
     - -40 C
     - high

ss_cold_split is the hardest case for the level shifter, whose pull-downs must flip the latch from 1.62 V against pull-ups on 3.63 V. It is also where the Tx stress is highest on slow devices. ff_hot_low runs fast, leaky devices hot on both low supplies. The last two set slow transistors against low passives and fast transistors against high passives.

Every row was met with trsw_core, lnta and band_cap extracted, the 1.79 nH tank, the 22.0 um band_cap MIMs, the LNA-side bypass in the switch core and the LNTA off in Tx. The crossings configuration carries no stretch rows, so the S11 stretch row of -10 dB is not judged here, but every S11 reading is below -10 dB as well (-10.34 dB at worst, ss_hot_rc_low, band 1). It does carry the project rows of the mode change. The first table gives the worst value of each row and where it falls.

.. list-table:: Rows at the crossing corners (make crossings on commit 7a7b854, trsw_core, lnta and band_cap extracted)
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
   * - Rx insertion loss
     - 2.0 dB or less
     - 1.974 dB
     - ss_hot_rc_low
   * - Tx isolation
     - 20 dB or more
     - 29.81 dB
     - ss_hot_rc_low
   * - S11 across the band
     - -8 dB or lower
     - -10.34 dB
     - ss_hot_rc_low, band 1
   * - Gain at the band centre
     - 12 dB or more
     - 14.91 dB
     - ss_hot_rc_low, band 1
   * - Noise figure
     - 7 dB or less
     - 6.77 dB
     - ss_hot_rc_low, band 0
   * - Tx isolation shift at 23 dBm
     - 1 dB or less
     - 0.246 dB
     - ss_hot_rc_low
   * - Tx device stress margin
     - 0 V or more
     - 0.432 V (MSH body-source)
     - ss_hot_rc_low
   * - MIM margin at 23 dBm (project row)
     - 0 V or more
     - 0.481 V (M1_P well to drain)
     - ff_cold_rc_high
   * - Well-junction margin at 23 dBm (project row)
     - 0 V or more
     - 0.370 V (P-well 1 to deep n-well, leg P)
     - ss_cold_split
   * - Rx settling
     - 1000 ns or less (300 ns project row)
     - 162.2 ns
     - ss_cold_split
   * - Whole-circuit gain in transient
     - 12 dB or more
     - 15.71 dB
     - ss_hot_rc_low
   * - tx_start device margin (project row)
     - 0 V or more
     - 0.328 V (MSH body-source)
     - ff_cold_rc_high
   * - tx_start MIM and well-junction margins (project rows)
     - 0 V or more
     - 1.369 V, 0.551 V
     - ss_cold_split, ff_cold_rc_high
   * - tx_start LNTA input peak (project row)
     - 0.5 V or less
     - 0.192 V
     - ff_cold_rc_high
   * - tx_start least isolation (project row)
     - 20 dB or more
     - 33.19 dB
     - ss_hot_rc_low

.. list-table:: Figures at each crossing corner (make crossings on commit 7a7b854, trsw_core, lnta and band_cap extracted)
   :header-rows: 1

   * - Figure
     - ss_cold_split
     - ff_hot_low
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - Insertion loss (sp)
     - 1.629 dB
     - 1.917 dB
     - 1.974 dB
     - 1.592 dB
   * - Tx isolation (sp)
     - 33.17 dB
     - 30.58 dB
     - 29.81 dB
     - 33.72 dB
   * - S11, band 0 / band 1
     - -11.03 / -10.68 dB
     - -12.76 / -10.58 dB
     - -13.04 / -10.34 dB
     - -10.82 / -10.73 dB
   * - Gain, band 0 / band 1 (rx_ac)
     - 18.04 / 17.27 dB
     - 16.64 / 15.85 dB
     - 15.75 / 14.91 dB
     - 19.32 / 18.61 dB
   * - Output DC level, band 0 (rx_ac)
     - 0.786 V
     - 0.873 V
     - 0.942 V
     - 1.018 V
   * - Noise figure, band 0 / band 1
     - 4.34 / 4.27 dB
     - 6.22 / 6.11 dB
     - 6.77 / 6.70 dB
     - 3.86 / 3.75 dB
   * - Antenna level at the 23 dBm step
     - 23.014 dBm
     - 23.015 dBm
     - 23.015 dBm
     - 23.014 dBm
   * - Isolation shift (tx_tone)
     - 0.194 dB
     - 0.229 dB
     - 0.246 dB
     - 0.180 dB
   * - Stress margin (tx_tone)
     - 0.454 V
     - 0.438 V
     - 0.432 V
     - 0.457 V
   * - MIM margin to 5.0 V (tx_tone)
     - 0.483 V
     - 1.112 V
     - 1.115 V
     - 0.481 V
   * - Well-junction margin (tx_tone)
     - 0.370 V
     - 1.057 V
     - 1.052 V
     - 0.373 V
   * - Rx settling (frontend)
     - 162.2 ns
     - 154.3 ns
     - 161.7 ns
     - 160.2 ns
   * - Gain in transient (frontend)
     - 18.00 dB
     - 16.61 dB
     - 15.71 dB
     - 19.28 dB
   * - tx_stack_settle_ns (frontend)
     - 953.7 ns
     - 711.0 ns
     - 698.3 ns
     - 974.5 ns
   * - Receive power (frontend)
     - 2.47 mW
     - 2.71 mW
     - 2.50 mW
     - 3.47 mW
   * - Tx power at the IP's pins (frontend)
     - 61.2 uW
     - 54.6 uW
     - 56.4 uW
     - 63.7 uW
   * - tx_start margins: device, MIM, well junction
     - 0.382, 1.369, 0.557 V
     - 0.408, 1.916, 1.164 V
     - 0.420, 1.930, 1.165 V
     - 0.328, 1.370, 0.551 V
   * - tx_start LNTA input peak, least isolation
     - 0.121 V, 36.56 dB
     - 0.100 V, 34.06 dB
     - 0.086 V, 33.19 dB
     - 0.192 V, 37.10 dB

The insertion loss comes within 0.03 dB of its limit and the noise figure within 0.23 dB, both at ss_hot_rc_low, the corner that also gives the least gain and the worst S11. The smaller tank raised the insertion loss there from 1.918 dB (1.86 nH tank, commit f12923e) to 1.974 dB, so little margin is left at this crossing. rx_ac no longer prints the LNTA's VDS minus VDSAT margins, and ``make bias_margins`` runs at the locked corners only, so the headroom at these crossing corners was not run (see Bias margins below). The device stress margin is set at every crossing by the shunt device's body junctions, which are forward biased by 40 to 70 mV when an LNTA input dips below VSS under the tone. The first-cut schematic (13 LNTA units and a 2.1 nH tank, before the layout was drawn) met every row at these corners too, with 1.804 dB of insertion loss and -9.66 dB of S11 at worst.

Bias margins
------------

``make bias_margins`` reads the LNTA's and its reference's VDS minus VDSAT at the operating point through device probes, through ``signoff sim crossings/ennix_bias.toml bias_margins --schematic -j 2 --out build/bias_margins``. signoff renumbers the devices of an extraction, so the deck runs every block from its schematic, and its figures are tagged schematic. lnta and band_cap carry no estimated wire loads in their schematics, while trsw_bias and lnta_bias keep theirs. It runs at the four locked corners, in band 0 with the antenna at rest. Every row of the configuration asks for at least 0 V, and every row was met in its last run, on commit f12923e. It was not rerun for the 1.79 nH tank and the 22.0 um band_cap MIMs. It is a DC run, in which the MIMs carry no current and the tank is only its series resistance, 0.09 ohm lower at 1.79 nH, so its figures stand.

.. list-table:: Bias margins at the locked corners (make bias_margins on commit f12923e, schematic)
   :header-rows: 1

   * - Corner
     - IREF headroom to VDD18
     - Common-gate devices
     - Cascodes
     - Reference replica
     - Reference cascode
     - VB_CAS mirror
   * - tt
     - 0.980 V
     - 0.192 V
     - 0.610 V
     - 0.183 V
     - 0.437 V
     - 0.523 V
   * - ss_hot
     - 0.797 V
     - 0.167 V
     - 0.289 V
     - 0.172 V
     - 0.406 V
     - 0.404 V
   * - ss_cold
     - 0.731 V
     - 0.117 V
     - 0.473 V
     - 0.122 V
     - 0.600 V
     - 0.258 V
   * - ff_cold
     - 1.159 V
     - 0.222 V
     - 0.928 V
     - 0.198 V
     - 0.473 V
     - 0.630 V

The two halves of the LNTA give the same margins to the printed digits. The least headroom is on the common-gate devices at ss_cold (0.117 V), and the cascodes have the least at ss_hot (0.289 V), the corner whose outputs sit lowest (0.73 V, ``out_dc_v`` in rx_ac's run log of the sign-off run on commit 7edc761).

Power-up
--------

``make power_up`` runs the power_up bench of ``crossings/ennix_power_up.toml`` at ff_cold and ss_hot, through ``signoff sim crossings/ennix_power_up.toml power_up --corner ff_cold,ss_hot --at order=0,1 --at rxen_drive=0,1 -j 2 --out build/power_up``. Each supply ramps from 0 V in 1 us, the first from 100 ns and the second from 5 us, and the run ends at 8 us. The IREF mirror's current ramps with VDD18. RXEN is either open (1 Tohm, so only the IP's own pull-down holds it) or driven to VDD18's nominal level through 500 ohm from 50 ns, from a driver whose supply is already up. The antenna sees an idle 100 ohm PA and the 100 ohm antenna.

The post-processor reads the bias lines just before the second supply ramps (4.9 us) and at the end. With VDD33 up alone the switch must be in Tx, which means VGSER below 10 percent of VDD33 and VSD and VGSH above 90 percent. With both supplies up the mode must follow RXEN. It prints tx_settle_ns, the time from the start of the VDD33 ramp until the gates and every stack node (A, MID and B of both legs) stay within 10 percent of their Tx levels, and it exits with an error when a check fails.

Every case passed in the last run (36 s on this machine), and every figure is as it was with the 1.86 nH tank.

.. list-table:: Power-up at 4.9 us and at 8 us (make power_up on commit 7a7b854, trsw_core, lnta and band_cap extracted)
   :header-rows: 1

   * - Corner
     - First supply
     - RXEN
     - VGSER, VSD, VGSH at 4.9 us
     - Peak VGSER before 4.9 us
     - tx_settle_ns
     - VGSER, VSD, VGSH at 8 us
     - Mode at 8 us
   * - ff_cold
     - VDD33
     - open
     - 0.000, 3.630, 3.630 V
     - 0.026 V
     - 1388.1
     - 0.000, 3.630, 3.630 V
     - Tx
   * - ff_cold
     - VDD33
     - high
     - 0.000, 3.630, 3.630 V
     - 0.027 V
     - 1388.1
     - 3.630, 0.000, 0.000 V
     - Rx
   * - ff_cold
     - VDD18
     - open
     - 0.000, 0.000, 0.000 V
     - 0.000 V
     - 1375.2
     - 0.000, 3.630, 3.630 V
     - Tx
   * - ff_cold
     - VDD18
     - high
     - 0.001, 0.001, 0.001 V
     - 0.001 V
     -
     - 3.630, 0.000, 0.000 V
     - Rx
   * - ss_hot
     - VDD33
     - open
     - 0.000, 2.970, 2.970 V
     - 0.029 V
     - 1862.6
     - 0.000, 2.970, 2.970 V
     - Tx
   * - ss_hot
     - VDD33
     - high
     - 0.000, 2.970, 2.970 V
     - 0.029 V
     - 1862.6
     - 2.970, 0.000, 0.000 V
     - Rx
   * - ss_hot
     - VDD18
     - open
     - 0.000, 0.000, 0.000 V
     - 0.000 V
     - 1826.4
     - 0.000, 2.968, 2.970 V
     - Tx
   * - ss_hot
     - VDD18
     - high
     - 0.001, 0.001, 0.001 V
     - 0.001 V
     -
     - 2.970, 0.000, 0.000 V
     - Rx

With VDD33 first, VGSER never rises above 0.03 V (0.027 V at ff_cold, 0.029 V at ss_hot), so the series stack stays off from the start of the ramp, and the stack nodes follow VSD up with their 10 kohm and 30 pF time constant. The last node to settle is a MID node, 1.39 us after the ramp starts at ff_cold and 1.86 us at ss_hot, and both are well before VDD18 arrives. VB_CG stays at 0 V until VDD18 comes up. With VDD18 first it settles at 0.823 V (ff_cold) and 0.820 V (ss_hot) with RXEN open, where the LNTA's cascodes are off, and at 0.821 V and 0.823 V with RXEN high. With VDD18 first, the switch has no supply and every bias line and stack node stays within 1 mV of 0 V, so the switch is in neither mode and the PA must not transmit until VDD33 is up. Once VDD33 ramps, the switch goes to the mode that RXEN selects.

Note that the power-up runs start from 0 V on every node, so the latch is not preset toward Rx. Without VDD18 both latch pull-downs are off whatever RXEN does, and the weak keepers set the latch to Tx.

The same bench caught the level shifter's earlier fault. When the latch pull-down on the Tx side took its gate from the RXEN pin, VDD33 first with RXEN driven high gave VGSER at VDD33 and VSD and VGSH at 0 V at 4.9 us (Rx) at both corners, and the target failed.

The power_up bench runs at a 1 ns maximum step. Rerun at 0.5 ns (``--at tstep=0.5n``, VDD33 first with RXEN open at both corners), tx_settle_ns did not move at 0.1 ns resolution. That check was made while lnta and band_cap were still schematics and was not rerun.

Forbidden sequences
-------------------

Two sequences can harm the LNTA, and the datasheet forbids both. ``make unsafe`` runs each through ``signoff sim crossings/ennix_unsafe.toml unsafe --corner ff_cold,ss_hot --at sequence=0,1 -j 2 --out build/unsafe`` and prints what the LNTA sees. Like the others, the configuration sits outside signoff/, and it judges nothing. The PA is set from an AC run in the starting state and corrected from a short first run, so that the antenna carries at least 23 dBm (23.05 to 23.14 dBm measured). In sequence 0 the tone is on in Tx and RXEN rises at 100 ns. In sequence 1 VDD33 is held at 0 V with VDD18 up and RXEN low, and the tone is on from the start. Each figure is the largest over its window, counted from 100 ns in both sequences.

.. list-table:: Forbidden sequences (make unsafe on commit 7a7b854, tstep 20 ps, trsw_core, lnta and band_cap extracted)
   :header-rows: 1

   * - Corner and sequence
     - LNTA differential input, 0 to 10 / 10 to 20 / 20 to 50 / 50 to 200 / 200 to 400 ns
     - Source junction forward, same windows
     - LNTA gate-source, largest
   * - ff_cold, tone held while RXEN rises
     - 0.08 / 0.14 / 1.88 / 2.84 / 2.87 V
     - 0.05 / 0.07 / 0.79 / 0.95 / 0.95 V
     - 3.47 V
   * - ss_hot, tone held while RXEN rises
     - 0.16 / 0.22 / 1.78 / 2.53 / 2.69 V
     - 0.08 / 0.10 / 0.68 / 0.77 / 0.80 V
     - 3.32 V
   * - ff_cold, tone without VDD33
     - 2.40 to 2.42 V in every window
     - 0.88 V
     - 3.08 V
   * - ss_hot, tone without VDD33
     - 2.34 V in every window
     - 0.75 V
     - 3.01 V

Once RXEN rises under the tone, the stack conducts within about 20 ns and the LNTA inputs, whose shunt is now off, carry most of the tone. The source junctions of the common-gate devices are forward biased by up to 0.95 V and their gate-source voltage reaches 3.5 V, far beyond the 1.8 V devices' ratings. Without VDD33 the shunt's gate cannot be driven (VGSH ends at -0.1 V), so the LNTA inputs see 2.3 to 2.4 V differential from the first cycle, although the series devices are not driven on either. The PA must therefore be off before RXEN rises, and it must not transmit until VDD33 is up.
