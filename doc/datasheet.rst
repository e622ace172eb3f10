Ennix receive front end datasheet
=================================

Ennix is the two-band receive front end of a 2 GHz time-division-duplexing transceiver on SKY130. It shares one 100 ohm differential antenna with the power amplifier (PA) through a stacked series-shunt T/R switch. Each series leg is two nfet_g5v0d10v5 devices in floating P-wells inside one deep n-well, and MIM capacitors divide the transmit swing evenly across the stack. In Rx a capacitor cross-coupled common-gate LNTA amplifies the received signal into your mixer. In Tx the LNTA's cascodes are off, so the IP draws little more than its reference current while your PA transmits. The BAND pin retunes the input between 1.8 to 2.2 GHz and 2.2 to 2.6 GHz through a switched capacitor, and the RXEN pin selects Rx or Tx.

.. image:: plots/trsw_core.png
   :alt: Drawn switch core trsw_core

The drawn switch core is 404.9 by 338.3 um (0.137 mm^2), with leg P above the centre line and leg N its mirror image below. The four large plates are the 100 by 150 um DC blocks, antenna side on the left and LNA side on the right. The series devices and their MIMs lie between them, the shunt device sits on the centre line between the LNA-side blocks, and the two small bypass devices sit beside the LNA-side blocks.

.. image:: plots/lnta.png
   :alt: Drawn LNTA lnta

The drawn LNTA is 68.25 by 59.95 um (4092 um^2). Its P and N halves are mirror images about the vertical centre line. The common-gate units of both halves are interleaved in one row and the cascode units in the row above it, each row in the order A A B B, where A is a unit of half P and B one of half N, so the mirror maps the order onto itself. Each row has a dummy unit at either end. The two cross-coupling MIMs lie below the rows as a mirrored pair on either side of the centre line, and the two load resistors stand side by side on the centre line above the cascode row. The gate bias resistors run down the two outer edges, inside the substrate guard ring.

.. image:: plots/band_cap.png
   :alt: Drawn band capacitor band_cap

The drawn band capacitor is 73.85 by 60.25 um (4449 um^2), and each of its two MIMs is 22.0 by 22.0 um. Its switch lies at the centre, between its two MIMs on the differential axis, with the LNA_P side on the left and the LNA_N side its mirror image on the right. The bias resistors stand outside the MIMs, the two inverters of the band driver sit above the LNA_P MIM, and a substrate guard ring surrounds the block.

Colours: deep n-well grey, n-well light blue, diffusion green, tap pale green, poly red, li1 purple, met1 blue, met2 orange, met3 teal, met4 olive, MIM top plate dark red. Each picture is made by ``make datasheet`` (layout/plot_layout.py) from build/layout/CELL.gds, which ``make layout`` draws, and the three pictures here are from its run on commit 7a7b854. trsw_bias and lnta_bias are not drawn, so no area is given for them.

Each drawn block has its own sign-off configuration, whose run checks DRC and LVS and simulates the block's rows on signoff's own extraction of the GDS. All three ended SIGNOFF PASS on commit 7edc761. The block sizes are the bounding boxes of the GDS, and the areas are the figures ``CELL.area_um2`` of those runs.

.. list-table:: Drawn blocks (signoff run signoff/CELL.toml, commit 7edc761, extracted)
   :header-rows: 1

   * - Block
     - Size and area
     - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - trsw_core
     - 404.85 by 338.25 um, 1.3694e5 um^2
     - Dissipative Rx loss, by maximum available gain, 2.0 GHz (core_sp)
     - at most 0.7 dB
     - 0.292 dB
     - 0.320 dB
     - 0.270 dB
   * - lnta
     - 68.25 by 59.95 um, 4091.6 um^2
     - Differential input resistance, 2.0 GHz (lnta_ac)
     - 80 to 140 ohm
     - 108.9 ohm
     - 122.8 ohm
     - 93.4 ohm
   * - lnta
     -
     - Voltage gain from the input pins to the mixer load, 2.0 GHz (lnta_ac)
     - at least 15 dB
     - 17.42 dB
     - 16.33 dB
     - 18.60 dB
   * - band_cap
     - 73.85 by 60.25 um, 4449.5 um^2
     - Capacitance step, band 0 less band 1, 2.0 GHz (band_cap_ac)
     - 290 to 480 fF
     - 384.1 fF
     - 436.8 fF
     - 334.7 fF
   * - band_cap
     -
     - Band-0 quality factor, 2.0 GHz (band_cap_ac)
     - at least 45
     - 82.1
     - 52.3
     - 146.9

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - ANT_P, ANT_N
     - in/out
     - RF
     - Antenna, 100 ohm differential, shared with the PA through an external balun whose centre tap you must ground. DC level 0 V
   * - OUT_P, OUT_N
     - out
     - RF, VDD18
     - LNTA output into the mixer, 1.2 kohm load resistors to VDD18 on each side
   * - RXEN
     - in
     - 1.8 V CMOS
     - Mode select, high for Rx. A 200 kohm pull-down to VSS makes an open pin select Tx
   * - BAND
     - in
     - 1.8 V CMOS
     - Band select, low for 1.8 to 2.2 GHz. It has no pull-down, so you must drive it
   * - IREF
     - in
     - analog, VDD18
     - 50 uA reference current, sunk by the LNTA bias at about one VGS (0.82 to 0.89 V over the corners), in both modes
   * - VDD18
     - supply
     - 1.8 V
     - LNTA, its bias, the band driver and the input side of the level shifter
   * - VDD33
     - supply
     - 3.3 V
     - Level shifter, switch drivers and deep n-wells
   * - VSS
     - ground
     -
     - Ground and substrate

RXEN and BAND drive CMOS inverters on VDD18, whose switching point is near VDD18 / 2. Drive them rail to rail from VDD18 logic. The benches drive them through 500 ohm with 1 ns edges.

The outputs sit at a DC level of 0.99 V at tt, and between 0.73 V (ss_hot) and 1.25 V (ff_cold) over the corners (``out_dc_v`` in rx_ac's run log, band 0, ``signoff run signoff/ennix.toml`` on commit 7edc761, trsw_core, lnta and band_cap extracted). The LNTA's bias depends on its loads, so the mixer must not draw DC current from OUT_P or OUT_N. AC-couple the mixer unless its input takes that common-mode range with no DC current. Every bench loads the outputs with 2 kohm differential and 50 fF from each output to VSS, which draws no common-mode current.

Input tank
----------

You must place the input tank outside the IP: a centre-tapped inductor from LNA_P to LNA_N, or two inductors from LNA_P and LNA_N to VSS, with the centre tap on VSS. The tank also returns the LNTA's DC current (about 0.7 mA a side at tt, from runs before lnta and band_cap were drawn, not rerun) to VSS. The design assumes 1.79 nH a half with a Q of 10 at the selected band's centre (2.0 or 2.4 GHz), and the LNA nodes are internal to rx_front in every bench. ``make tank_tolerance`` reruns sp and rx_ac with the inductance 5 percent either side of 1.79 nH and with Q = 8 and 10 at tt and ss_hot:

.. list-table:: Tank tolerance (make tank_tolerance on commit 7a7b854, trsw_core, lnta and band_cap extracted)
   :header-rows: 1

   * - Tank a half, Q
     - Insertion loss, tt / ss_hot
     - Worst S11, band 0 / band 1, ss_hot
     - Gain, band 1, ss_hot
   * - 1.700 nH, 10
     - 1.880 / 1.974 dB
     - -12.24 / -11.35 dB
     - 15.39 dB
   * - 1.79 nH, 10
     - 1.759 / 1.866 dB
     - -10.80 / -10.19 dB
     - 15.34 dB
   * - 1.880 nH, 10
     - 1.670 / 1.789 dB
     - -9.68 / -9.28 dB
     - 15.29 dB
   * - 1.700 nH, 8
     - 2.090 / 2.186 dB
     - -12.05 / -11.25 dB
     - 15.33 dB
   * - 1.79 nH, 8
     - 1.965 / 2.074 dB
     - -10.71 / -10.15 dB
     - 15.27 dB
   * - 1.880 nH, 8
     - 1.871 / 1.992 dB
     - -9.65 / -9.27 dB
     - 15.22 dB

At tt and ss_hot the insertion loss, isolation, S11 and gain rows hold with the inductance within 5 percent of 1.79 nH and a Q of at least 10. At 1.700 nH with a Q of 10 the insertion loss misses its 2.0 dB row at the hot, low-supply crossings (1.62 V and 2.97 V at 85 C, with tt or ff transistors, and with ss transistors against low resistors and capacitors). The isolation stays between 31.72 and 31.75 dB at tt and between 28.71 and 28.75 dB at ss_hot over every tank. The noise figure was not rerun with these tanks. A Q of 8 leaves the insertion loss within 2.0 dB only at the high inductance, and at 1.79 nH it reads 2.074 dB at ss_hot. A high inductance tunes both bands low and brings band 1 to -9.28 dB at ss_hot, still within the -8 dB limit. The S11 stretch row of -10 dB holds at 1.700 nH and 1.79 nH with either Q, and it is missed at 1.880 nH in both bands at ss_hot and in band 1 at tt (-9.90 dB). The sweep covers tt and ss_hot only.

Modes
-----

.. list-table::
   :header-rows: 1

   * - RXEN
     - BAND
     - Mode
     - Band
   * - 1
     - 0
     - Rx
     - 1.8 to 2.2 GHz (centre 2.0 GHz), band capacitor on
   * - 1
     - 1
     - Rx
     - 2.2 to 2.6 GHz (centre 2.4 GHz), band capacitor off
   * - 0 or open
     - either
     - Tx
     - The series legs are off, the shunt device clamps the LNTA inputs and the LNTA's cascodes are off

In Tx the stack's sources and drains are pulled to VDD33 while the gates and P-wells stay at 0 V, so every off device is held at about -VDD33 gate-source without a negative supply. lnta_bias pulls the cascode gates to VSS and holds the common-gate bias at its Rx value (within 2.9 mV over the corners, frontend), so the LNTA is ready as soon as the cascode bias returns. With VDD18 absent the level shifter holds Tx and the LNTA is unpowered.

You must keep to two rules of sequence, because either breaks the LNTA's 1.8 V devices ("Crossings and power-up", Forbidden sequences):

* The PA must be off before RXEN rises. With the 23 dBm tone held while RXEN rises, the LNTA's inputs reach 2.8 V differential within 200 ns and its source junctions are forward biased by up to 0.95 V (ff_cold).
* The PA must not transmit until VDD33 is up. Without VDD33 the shunt cannot be driven, and the LNTA's inputs carry 2.3 to 2.4 V differential under the tone.

Absolute maximum ratings
------------------------

Each rating follows from the ratings of the devices on that pin. The IP contains no ESD protection. The device figures are the operating voltages over which the kit's SPICE models are valid ("SkyWater SKY130 PDK documentation", Device details: 5.0V/10.5V NMOS FET, 1.8V NMOS FET and MiM capacitors). The switch rows use the tighter 5.5 V gate and body figures with a 10.5 V drain-source figure, which the specification's Tx device rating row names, and hold each body junction to at most 0.5 V of forward bias.

.. list-table::
   :header-rows: 1

   * - Device
     - Rating used
     - Kit figure
   * - nfet_g5v0d10v5 (switch core, level shifter, drivers)
     - 5.5 V gate-source, gate-drain and gate-body, body junctions reverse to 5.5 V and forward to 0.5 V, 10.5 V drain-source
     - VDS 0 to 11.0 V, VGS 0 to 5.5 V, VBS 0 to -5.5 V
   * - cap_mim_m3_1 (DC blocks, stack and well MIMs, LNTA and band capacitors)
     - 5.0 V
     - 0 to 5.0 V across the plates
   * - nfet_01v8 and pfet_01v8 (LNTA, its bias, band driver, level shifter inputs)
     - 1.98 V, the top of the VDD18 range
     - VDS and VGS 0 to 1.95 V, VBS +0.3 to -1.95 V (NMOS)

The pfet_g5v0d10v5 devices of the level shifter and drivers see at most VDD33 between any two terminals.

.. list-table::
   :header-rows: 1

   * - Pin
     - Rating
     - Where it comes from
   * - VDD33 to VSS, no Tx signal
     - 5.0 V
     - In Tx the DC blocks and the well MIMs carry VDD33 across them, so the MIM rating binds before the 5.5 V gate rating of the g5v0d10v5 devices
   * - VDD33 to VSS, PA transmitting
     - 3.63 V
     - tx_tone and tx_start show every switch device, MIM and well junction within its rating under the 23 dBm tone at VDD33 = 3.63 V (ff_cold). No higher supply was simulated with the tone
   * - VDD18 to VSS
     - 1.98 V
     - 1.8 V devices, see above
   * - RXEN, BAND
     - 0 V to VDD18
     - Gates of 1.8 V inverters on VDD18
   * - IREF, OUT_P, OUT_N
     - 0 V to VDD18
     - Drains and gates of nfet_01v8 devices, with the LNTA loads to VDD18
   * - ANT_P, ANT_N in Tx
     - 23 dBm differential at 2.0 GHz into 100 ohm (6.317 V peak differential), DC 0 V
     - tx_tone at every corner. The least margins at 23 dBm are 0.421 V on the g5v0d10v5 pairs (MSH body junctions, ss_hot), 0.450 V on the MIMs (M1 well to drain, ff_cold) and 0.398 V on the P-well to deep n-well junctions (ff_cold)
   * - ANT_P, ANT_N in Rx
     - not rated
     - Only the -30 dBm tone of frontend has been simulated in Rx, where the antenna signal reaches the 1.8 V LNTA devices

Recommended operating conditions
--------------------------------

The IP is specified at 1.8 V plus or minus 10 percent on VDD18, 3.3 V plus or minus 10 percent on VDD33, from -40 to 85 C, with IREF at 50 uA. The sign-off runs cover these four corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD18
     - VDD33
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 3.30 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 2.97 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - 2.97 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - 3.63 V
     - -40 C
     - low

The crossings of these ranges (slow and cold with 3.63 V, fast and hot on low supplies, passives against transistors), both power-up orders and the forbidden sequences are recorded in "Crossings and power-up", which also gives the bias margins of the LNTA at the locked corners.

Test conditions
---------------

Every figure was taken with these conditions unless its row says otherwise:

* Antenna source of 100 ohm differential, two 50 ohm halves to VSS as the grounded balun centre tap gives.
* Off PA across the antenna pins in Rx, 2 kohm in parallel with 0.4 pF. In Tx the PA is a 100 ohm differential source at 2.0 GHz, set so that the antenna node carries 0 dBm and then 23 dBm.
* Mixer load of 2 kohm differential with 50 fF from each output to VSS.
* Tank of 1.79 nH a half with Q = 10 at the band centre (2.0 or 2.4 GHz).
* IREF of 50 uA from a pfet_01v8 mirror on VDD18. RXEN and BAND driven through 500 ohm with 1 ns edges.

trsw_core, lnta and band_cap are simulated from their extractions (``make extract``, capacitance only, fingers merged), and trsw_bias and lnta_bias from their schematics with estimated wire loads. Every transistor figure below is therefore tagged extracted (trsw_core, lnta and band_cap extracted), and the behavioural model's figures are tagged model. Note that signoff's own tables print "met on the schematic" for these rows because trsw_bias and lnta_bias are schematics, and its notes name those two as simulated with no layout extracted.

Results
-------

The figures come from one whole ``signoff run signoff/ennix.toml`` on commit 7edc761 over the four corners (trsw_core, lnta and band_cap extracted). The behavioural model's figures from the same run are in the section on the model. Every row was met, the S11 stretch row included. The run ended SIGNOFF OPEN, because the planted half-load fault is a listed miss on both of its rows in the pending list. sp, tx_tone, tx_start and frontend run in band 0 only. ss_hot is the worst corner for every row of the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Limit
     - tt, band 0
     - tt, band 1
     - ss_hot, band 0
     - ss_hot, band 1
   * - Rx insertion loss at 2.0 GHz
     - sp
     - at most 2.0 dB
     - 1.759 dB
     -
     - 1.866 dB
     -
   * - Tx isolation at 2.0 GHz
     - sp
     - at least 20 dB
     - 31.73 dB
     -
     - 28.72 dB
     -
   * - S11, worst across the band
     - rx_ac
     - at most -8 dB
     - -12.07 dB
     - -10.79 dB
     - -10.80 dB
     - -10.19 dB
   * - S11 stretch row, worst across the band
     - rx_ac
     - at most -10 dB
     - -12.07 dB
     - -10.79 dB
     - -10.80 dB
     - -10.19 dB
   * - Gain, antenna node to mixer load, band centre
     - rx_ac
     - at least 12 dB
     - 17.48 dB
     - 16.70 dB
     - 16.16 dB
     - 15.34 dB
   * - Noise figure, switch plus LNTA, band centre
     - rx_noise
     - at most 7 dB
     - 5.33 dB
     - 5.25 dB
     - 6.61 dB
     - 6.58 dB
   * - Change of Tx isolation, 0 dBm to 23 dBm
     - tx_tone
     - at most 1 dB
     - 0.211 dB
     -
     - 0.289 dB
     -
   * - Device stress margin at 23 dBm
     - tx_tone
     - at least 0 V
     - 0.446 V
     -
     - 0.421 V
     -
   * - Whole-circuit gain in transient, 2.0 GHz
     - frontend
     - at least 12 dB
     - 17.44 dB
     -
     - 16.12 dB
     -

The S11 stretch row is met in both bands at every corner. Its worst value is -10.193 dB at ss_hot in band 1, and band 1 is the worse band at every corner: -10.79 dB at tt, -10.62 dB at ss_cold and -10.65 dB at ff_cold, where band 0 reads -10.66 dB. The -8 dB row is met with 2.2 dB to spare. The drawn lnta and band_cap add capacitance on the LNA node. To bring both bands below -10 dB the tank was retuned from 1.86 nH to 1.79 nH a half and band_cap's MIMs were widened from 20.8 to 22.0 um, which raised the insertion loss at ss_hot from 1.819 dB (``signoff run signoff/ennix.toml`` on commit f12923e) to 1.866 dB. That is 0.13 dB inside the 2.0 dB row, but 0.016 dB above the 1.85 dB that the architecture budgets at ss_hot ("Ennix receive front end: architecture", Budgets).

The stress margin judges each body junction signed, reverse up to 5.5 V and forward at most 0.5 V. Its least value is set by the shunt device's body junctions, which are forward biased by a few tens of millivolts when an LNTA input dips below VSS under the tone. At ff_cold it is 0.463 V, and 0.4627 V at least over eight fixed-seed mismatch samples there. The MIMs keep at least 0.450 V to their 5.0 V rating and the well junctions at least 0.398 V, both at ff_cold, and project rows hold both at or above 0 V. At 23 dBm the antenna carries 23.01 to 23.02 dBm at every corner.

.. image:: plots/s11.png
   :alt: S11 against frequency in both bands at tt and ss_hot

.. image:: plots/gain.png
   :alt: Gain against frequency in both bands at tt and ss_hot

S11 and gain from the antenna node into the mixer load, 21 points across each band. Every S11 curve stays below the -10 dB stretch line, and ss_hot comes closest at the top of band 1. Made by ``make datasheet`` (tools/plots.tcl) from ``signoff sim signoff/ennix.toml rx_ac --corner tt,ss_hot --at band=0,1 --out build/datasheet/rx_ac``. The run was made on commit 7a7b854 with trsw_core, lnta and band_cap extracted.

.. image:: plots/noise.png
   :alt: Noise figure at both band centres at every corner

Noise figure of switch plus LNTA at 2.0 and 2.4 GHz. Made by ``make datasheet`` (tools/plots.tcl) from ``signoff sim signoff/ennix.toml rx_noise --corner tt,ss_hot,ss_cold,ff_cold --at band=0,1 --out build/datasheet/rx_noise``. The run was made on commit 7a7b854 with trsw_core, lnta and band_cap extracted.

.. image:: plots/stress.png
   :alt: Voltage of the pair that sets the stress margin under the 23 dBm tone at ff_cold

Voltage of the pair that sets the stress margin at ff_cold, the shunt device's body-source junction (MSH), with its limits. The tone steps from 0 dBm to 23 dBm at 300 ns, and the right panel shows the last 2 ns. Made by ``make datasheet`` (tools/plots.tcl) from ``signoff sim signoff/ennix.toml tx_tone --corner ff_cold --samples 0 --out build/datasheet/tx_tone``. The run was made on commit 7a7b854 with trsw_core, lnta and band_cap extracted.

Mode timing
-----------

After RXEN rises, the receive gain is within 1 dB of its final value in at most 219 ns (ss_hot). After RXEN falls, you may start the PA 100 ns later. That is the only PA wait: with the 23 dBm tone starting 100 ns after the edge, every switch device, MIM and well junction stays within its rating, each LNTA input stays within 0.5 V of VSS, and the isolation over every 20 ns window of the tone is at least 20 dB (tx_start). Project rows hold the settling to 300 ns and each tx_start figure at every corner.

The Rx settling is fast because two bypass devices short the LNA-side VSD resistors for 200 to 320 ns after each RXEN edge, driven by a pulse from trsw_bias. frontend starts in Tx with the LNTA's cascodes off, raises RXEN at 200 ns with a -30 dBm 2.0 GHz tone at the antenna, and takes settle_ns as the time until the gain stays within 1 dB of its final value. tx_start starts in Rx, lets RXEN fall at 20 ns and starts the tone at 120 ns.

.. list-table:: Mode timing and the PA start (frontend and tx_start, band 0, signoff run signoff/ennix.toml on commit 7edc761, trsw_core, lnta and band_cap extracted)
   :header-rows: 1

   * - Corner
     - Rx settling (limit 1000 ns, project row 300 ns)
     - Device margin, tx_start
     - MIM / well-junction margin, tx_start
     - LNTA input peak, tx_start (at most 0.5 V)
     - Least isolation over the tone, tx_start (at least 20 dB)
   * - tt
     - 158.8 ns
     - 0.400 V
     - 1.699 / 0.858 V
     - 0.107 V
     - 35.16 dB
   * - ss_hot
     - 219.3 ns
     - 0.374 V
     - 2.029 / 1.194 V
     - 0.172 V
     - 30.88 dB
   * - ss_cold
     - 189.3 ns
     - 0.361 V
     - 2.029 / 1.187 V
     - 0.142 V
     - 35.33 dB
   * - ff_cold
     - 114.8 ns
     - 0.463 V
     - 1.273 / 0.511 V
     - 0.039 V
     - 38.70 dB

frontend also prints tx_stack_settle_ns, the time until every stack node is within 10 percent of VSD after RXEN falls (624 ns at ff_cold to 1083 ns at ss_hot). It is not a PA wait, because the switch isolates and stays within its ratings long before the last MID node has charged.

.. image:: plots/settling.png
   :alt: Gain envelope through the change from Tx to Rx at tt and ss_hot

Gain from the antenna to the mixer load, one 2.0 GHz period at a time, as RXEN rises at 200 ns. The dashed lines mark where each corner settles. Made by ``make datasheet`` (tools/plots.tcl) from ``signoff sim signoff/ennix.toml frontend --corner tt,ss_hot --out build/datasheet/frontend``. The run was made on commit 7a7b854 with trsw_core, lnta and band_cap extracted.

Supply current and power
------------------------

frontend measures the current into each of the IP's pins, averaged over the last 100 ns of the Rx run and over the last 500 ns of the return to Tx, well after the stack has settled. The IREF pin's power is its voltage times its current, and the bench's IREF mirror is not counted. The receive power row of the specification counts the supplies of the bench with its IREF mirror (rx_power_mw), and the Tx power row counts the IP's pins only (tx_power_uw).

.. list-table:: Current and power at each pin, tt (frontend, signoff run signoff/ennix.toml on commit 7edc761, trsw_core, lnta and band_cap extracted)
   :header-rows: 1

   * - Pin
     - Rx current
     - Rx power
     - Tx current
     - Tx power
   * - VDD18
     - 1518 uA
     - 2733 uW
     - 10.4 uA
     - 18.7 uW
   * - VDD33
     - 6.6 uA
     - 21.8 uW
     - 0.08 uA
     - 0.3 uW
   * - IREF
     - 49.5 uA
     - 40.6 uW
     - 49.5 uA
     - 40.5 uW
   * - Total at the IP's pins
     -
     - 2796 uW
     -
     - 59.5 uW

.. list-table:: Power at every corner (frontend, signoff run signoff/ennix.toml on commit 7edc761, trsw_core, lnta and band_cap extracted)
   :header-rows: 1

   * - Corner
     - Rx power, supplies with the bench's IREF mirror (limit 10 mW at tt)
     - Tx power at the IP's pins (project row 100 uW at tt)
   * - tt
     - 2.934 mW
     - 59.5 uW
   * - ss_hot
     - 2.479 mW
     - 57.8 uW
   * - ss_cold
     - 2.449 mW
     - 61.0 uW
   * - ff_cold
     - 3.505 mW
     - 62.2 uW

In Tx most of the power is the reference current at IREF (about 40 uW). The VDD18 share is the branch that holds the reference's cascode gate while the cascode bias is off.

Stability
---------

The cross-coupled LNTA closes a loop through its source impedance, so its stability is shown from 0.1 to 20 GHz by the stability bench, a logarithmic AC sweep of 400 points a decade (921 points, a 0.58 percent step). It gives two sets of figures:

* The least real part of the impedance into LNA_P/LNA_N of the LNTA alone, differential and common mode (both inputs tied). The LNTA is biased by lnta_bias from the IREF mirror, its DC current returns through 1 mH test inductors and the mixer load is on its outputs.
* The least Rollett factor K and the least Edwards-Sinsky factor mu of ennix_rxfe in Rx as a two-port, from the antenna (port 1) to OUT_P/OUT_N (port 2), both 100 ohm differential. The off PA is inside the two-port, because it is on the antenna pins in every Rx condition. The mixer load is outside it, so K > 1 covers every passive load at the output, the mixer included.

.. list-table:: Stability (signoff run signoff/ennix.toml on commit 7edc761, trsw_core, lnta and band_cap extracted)
   :header-rows: 1

   * - Corner
     - Least differential input resistance (limit 0 ohm)
     - Least common-mode input resistance (limit 0 ohm)
     - Least K, band 0 (limit 1)
     - Least K, band 1 (limit 1)
     - Least mu, both bands (limit 1)
   * - tt
     - 20.29 ohm
     - 5.72 ohm
     - 62.3 at 2.86 GHz, abs(delta) 0.566
     - 60.0 at 3.66 GHz, abs(delta) 0.634
     - 1.071
   * - ss_hot
     - 18.03 ohm
     - 4.55 ohm
     - 70.5 at 2.65 GHz, abs(delta) 0.537
     - 67.2 at 3.39 GHz, abs(delta) 0.609
     - 1.063
   * - ss_cold
     - 19.82 ohm
     - 5.99 ohm
     - 53.7 at 2.81 GHz, abs(delta) 0.570
     - 51.4 at 3.68 GHz, abs(delta) 0.640
     - 1.063
   * - ff_cold
     - 22.61 ohm
     - 7.62 ohm
     - 54.7 at 3.13 GHz, abs(delta) 0.597
     - 53.0 at 4.08 GHz, abs(delta) 0.666
     - 1.081

The differential input resistance falls steadily with frequency as the input capacitance shunts it, from about 116 ohm at 0.1 GHz at tt. The common-mode one rises from about 220 ohm at 0.1 GHz to about 262 ohm near 0.44 GHz at tt and then falls. Both least values are at 20 GHz, the end of the sweep, at every corner, and neither has a dip inside the sweep (stability_fwd.txt and stability_rev.txt of the same run). A run at 1600 points a decade (``--at points=1600``, tt and ss_cold, both bands) gave the same least resistances and K to the printed digits, but it was made before the LNTA could be turned off, with lnta and band_cap as schematics, and was not rerun. The switch that isolates the VB_CAS filter capacitor in Tx adds about 1 kohm between the cascode gates and that capacitor, which lowered the common-mode figures by 0.2 to 0.5 ohm in those earlier runs. The largest abs(delta) over the sweep is 0.896 to 0.914 over the corners and bands, so with K > 1 the receive path is unconditionally stable in differential mode from 0.1 to 20 GHz. mu, which shows this alone, is lowest at 20 GHz, the end of the sweep, and is at least 1.063 at every corner (1.0629 at ss_cold in band 1). K covers the differential mode only. In the common mode the LNTA's input resistance stays positive, as the table shows. K is large because the cascode isolates the output from the antenna.

Behavioural model
-----------------

The Verilog-A model ``model/ennix_rxpath.va`` stands in for the receive path in runs too long for CI. It has an input impedance, a transconductance, an odd fifth-order polynomial held at its peak and clamped, and an input-referred noise voltage for each mode and band, and an output resistance and capacitance. "Receive-path model and its records" gives its pins and parameters. The model bench fits it at each corner from block runs of rx_front (S-parameters in Rx and Tx) and of the lnta alone (input impedance, voltage gain, output impedance), the noise figure by the rx_noise method and a single-tone transient of the whole path at 16 levels from -40 to -2 dBm, each referred to the source EMF. It then compares the model with an AC run of the whole path on transistors in rx_ac's environment. The figures below are from the same whole ``signoff run signoff/ennix.toml`` on commit 7edc761 as the results above. Transistor figures are extracted (trsw_core, lnta and band_cap extracted), and fitted or model figures are model.

.. list-table:: Model against transistors at the band centre (model bench, signoff run signoff/ennix.toml on commit 7edc761)
   :header-rows: 1

   * - Corner
     - Gain, band 0 / band 1, transistors (extracted)
     - Gain, band 0 / band 1, model
     - Largest gain error (limit 1 dB)
     - Noise figure, band 0 / band 1, model
     - IIP3, band 0 / band 1, model (stretch -10 dBm)
   * - tt
     - 17.480 / 16.704 dB
     - 17.480 / 16.703 dB
     - 0.0002 dB
     - 5.33 / 5.25 dB
     - 3.38 / 2.97 dBm
   * - ss_hot
     - 16.156 / 15.338 dB
     - 16.156 / 15.338 dB
     - 0.0002 dB
     - 6.61 / 6.58 dB
     - 1.40 / 0.99 dBm
   * - ss_cold
     - 17.980 / 17.210 dB
     - 17.980 / 17.210 dB
     - 0.0001 dB
     - 4.37 / 4.30 dB
     - 0.71 / 0.33 dBm
   * - ff_cold
     - 18.870 / 18.133 dB
     - 18.870 / 18.133 dB
     - 0.0001 dB
     - 3.99 / 3.86 dB
     - 4.56 / 3.93 dBm

The model's least gain, 15.34 dB at ss_hot in band 1, is held by its own row at 12 dB. The gain error is small because the model's gain is the fitted product of exactly the block transfers that make up the whole path's AC gain, so it shows that the blocks compose as the path does. It is not a test of the model away from the band centre. The model's noise figure is checked against the fitted one in every bench run, and the bench fails if they differ by more than 0.05 dB. IIP3 is in available power per tone of the 100 ohm source, from a two-tone run at fc plus and minus 50 MHz, -30 dBm per tone, and the lower of the two bands gives the row's figure. ss_cold has the lowest intercept, because its fitted cubic is about 1.9 times as large as at tt.

The model's linearity is held to two-tone and compression runs of the whole path on transistors by ``make linearity_records`` ("Receive-path model and its records", Linearity against the transistors). In band 0 the input 1 dB compression point is -8.62 dBm at tt and -10.69 dBm at ss_cold on the model, against -8.91 dBm and -11.07 dBm on the transistors (``make linearity_records`` on commit 7a7b854, trsw_core, lnta and band_cap extracted). IIP3 at -30 dBm per tone, with tones 10 MHz either side of the centre, is 3.43 dBm at tt and 0.77 dBm at ss_cold on the model, against 3.14 dBm and 0.29 dBm on the transistors. The model reads up to 0.72 dB high on IIP3 and 0.39 dB high on the compression point, in both bands, so use the transistor figures where the margin is thin. From ``make model_records`` on commit 7a7b854 (model), the compression point is -11.62 dBm at ss_hot in band 1. The model's S11 away from the centre does not follow the input tank, so the S11 figures of this datasheet are the transistors'.
