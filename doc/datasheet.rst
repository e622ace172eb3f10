Ennix receive front end datasheet
=================================

Ennix is the two-band receive front end of a 2 GHz time-division-duplexing transceiver on SKY130. It shares one 100 ohm differential antenna with the power amplifier (PA) through a stacked series-shunt T/R switch. Each series leg is two nfet_g5v0d10v5 devices in floating P-wells inside one deep n-well, and MIM capacitors divide the transmit swing evenly across the stack. In Rx a capacitor cross-coupled common-gate LNTA amplifies the received signal into the mixer. The BAND pin retunes the input between 1.8 to 2.2 GHz and 2.2 to 2.6 GHz through a switched capacitor, and the RXEN pin selects Rx or Tx.

The input tank is an off-core centre-tapped inductor of 1.92 nH a half with a Q of 10 at the selected band's centre. It also returns the LNTA's DC current to VSS.

.. image:: plots/trsw_core.png
   :alt: Drawn switch core trsw_core

The drawn switch core, 405 by 338 um, with leg P above the centre line and leg N its mirror image below. The four large plates are the 100 by 150 um DC blocks, antenna side on the left and LNA side on the right. The series devices and their MIMs lie between them, and the shunt device sits on the centre line between the LNA-side blocks. Colours: deep n-well grey, n-well light blue, diffusion green, tap pale green, poly red, li1 purple, met1 blue, met2 orange, met3 teal, met4 olive, MIM top plate dark red. Made by ``make datasheet`` (layout/plot_core.py) from build/layout/trsw_core.gds, which ``make layout`` draws.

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
     - Antenna, 100 ohm differential, shared with the PA through an external balun whose centre tap is grounded
   * - OUT_P, OUT_N
     - out
     - RF, VDD18
     - LNTA output into the mixer
   * - RXEN
     - in
     - 1.8 V logic
     - Mode select. A weak pull-down to VSS makes an open pin select Tx
   * - BAND
     - in
     - 1.8 V logic
     - Band select
   * - IREF
     - in
     - analog, VDD18
     - 50 uA reference current, sunk by the LNTA bias at about one VGS (0.81 to 0.90 V over the corners)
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
     - The series legs are off and the shunt device clamps the LNTA inputs

In Tx the stack's sources and drains are pulled to VDD33 while the gates and P-wells stay at 0 V, so every off device is held at about -VDD33 gate-source without a negative supply. The LNTA stays biased in Tx, so a change of mode only moves the switch's bias lines. With VDD18 absent the level shifter holds Tx.

Absolute maximum ratings
------------------------

Each rating follows from the ratings of the devices on that pin. The IP contains no ESD protection. The g5v0d10v5 ratings are the ones that the specification's Tx device rating row names, and the MIM rating is the one that the architecture sets for tx_tone's MIM margin ("Ennix receive front end: architecture", Benches and figures).

.. list-table::
   :header-rows: 1

   * - Device
     - Rating
   * - nfet_g5v0d10v5 (switch core, level shifter, drivers)
     - 5.5 V gate-source, gate-drain, gate-body and body junctions, 10.5 V drain-source
   * - cap_mim_m3_1 (DC blocks, stack and well MIMs, LNTA and band capacitors)
     - 5.0 V
   * - nfet_01v8 and pfet_01v8 (LNTA, its bias, band driver, level shifter inputs)
     - 1.98 V, the top of the specification's VDD18 range. The kit files on this machine give no higher figure for these devices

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
     - tx_tone shows every switch device within its rating under the 23 dBm tone at VDD33 = 3.63 V (ff_cold), with 0.95 V of margin. No higher supply was simulated with the tone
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
     - tx_tone at every corner. The least margins at 23 dBm are 0.95 V on the g5v0d10v5 pairs (M1_P body-drain), 0.45 V on the MIMs (M1 well to drain) and 0.40 V on the P-well to deep n-well junctions, all at ff_cold
   * - ANT_P, ANT_N in Rx
     - not rated
     - Only the -30 dBm tone of frontend has been simulated in Rx, where the antenna signal reaches the 1.8 V LNTA devices

Recommended operating conditions
--------------------------------

The IP is specified at 1.8 V plus or minus 10 percent on VDD18, 3.3 V plus or minus 10 percent on VDD33, from -40 to 85 C, with IREF at 50 uA. Every figure in this datasheet comes from these four corners.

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

The crossings of these ranges (slow and cold with 3.63 V, fast and hot on low supplies, passives against transistors) and both power-up orders are recorded in doc/crossings.rst.

Test conditions
---------------

Every figure was taken with these conditions unless its row says otherwise:

* Antenna source of 100 ohm differential, two 50 ohm halves to VSS as the grounded balun centre tap gives.
* Off PA across the antenna pins in Rx, 2 kohm in parallel with 0.4 pF. In Tx the PA is a 100 ohm differential source at 2.0 GHz, set so that the antenna node carries 0 dBm and then 23 dBm.
* Mixer load of 2 kohm differential with 50 fF from each output to VSS.
* Tank of 1.92 nH a half with Q = 10 at the band centre (2.0 or 2.4 GHz).
* IREF of 50 uA from a pfet_01v8 mirror on VDD18. RXEN and BAND driven through 500 ohm with 1 ns edges.

The switch core is simulated from its extraction (``make extract``, capacitance only, fingers merged), and the other blocks from their schematics with estimated wire loads. Every transistor figure below is therefore tagged extracted, and the behavioural model's figures are tagged model. Note that signoff's own tables print "met on the schematic" for these rows because the other blocks are schematic, while its cell list for each run names trsw_core as extracted.

Results
-------

The figures come from one whole ``signoff run signoff/ennix.toml`` over the four corners (extracted core). The behavioural model's figures from the same run are in the section on the model. It ended SIGNOFF OPEN, because the planted half-load fault is a listed miss on both of its rows in signoff/pending. sp, tx_tone and frontend run in band 0 only. ss_hot is the worst corner for every row of the table except the stress margin, whose worst corner is given.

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
     - 1.665 dB
     -
     - 1.776 dB
     -
   * - Tx isolation at 2.0 GHz
     - sp
     - at least 20 dB
     - 31.72 dB
     -
     - 28.71 dB
     -
   * - S11, worst across the band
     - rx_ac
     - at most -8 dB (-10 dB stretch)
     - -12.12 dB
     - -10.79 dB
     - -10.86 dB
     - -10.20 dB
   * - Gain, antenna node to mixer load, band centre
     - rx_ac
     - at least 12 dB
     - 17.64 dB
     - 16.97 dB
     - 16.60 dB
     - 15.90 dB
   * - Noise figure, switch plus LNTA, band centre
     - rx_noise
     - at most 7 dB
     - 5.13 dB
     - 5.03 dB
     - 6.27 dB
     - 6.20 dB
   * - Change of Tx isolation, 0 dBm to 23 dBm
     - tx_tone
     - at most 1 dB
     - 0.209 dB
     -
     - 0.337 dB
     -
   * - Whole-circuit gain in transient, 2.0 GHz
     - frontend
     - at least 12 dB
     - 17.60 dB
     -
     - 16.54 dB
     -
   * - Device stress margin at 23 dBm
     - tx_tone
     - at least 0 V
     - 1.298 V
     -
     - 1.643 V
     -

The least stress margin is 0.951 V at ff_cold (M1_P body-drain), and 0.9507 V over eight fixed-seed mismatch samples there. At 23 dBm the antenna carries 23.01 to 23.02 dBm at every corner.

.. image:: plots/s11.png
   :alt: S11 against frequency in both bands at tt and ss_hot

.. image:: plots/gain.png
   :alt: Gain against frequency in both bands at tt and ss_hot

S11 and gain from the antenna node into the mixer load, 21 points across each band. Made by ``make datasheet`` (tools/plots.tcl) from ``signoff sim signoff/ennix.toml rx_ac --corner tt,ss_hot --at band=0,1 --out build/datasheet/rx_ac``, extracted core.

.. image:: plots/noise.png
   :alt: Noise figure at both band centres at every corner

Noise figure of switch plus LNTA at 2.0 and 2.4 GHz. Made by ``make datasheet`` (tools/plots.tcl) from ``signoff sim signoff/ennix.toml rx_noise --corner tt,ss_hot,ss_cold,ff_cold --at band=0,1 --out build/datasheet/rx_noise``, extracted core.

.. image:: plots/stress.png
   :alt: Body-drain voltage of M1_P under the 23 dBm tone at ff_cold

Voltage between the P-well and the drain of M1_P, the pair that sets the stress margin, against its 5.5 V rating. The tone steps from 0 dBm to 23 dBm at 300 ns, and the right panel shows the last 2 ns. The pair sits at -VDD33 in Tx and swings by about 0.9 V at 23 dBm. Made by ``make datasheet`` (tools/plots.tcl) from ``signoff sim signoff/ennix.toml tx_tone --corner ff_cold --samples 0 --out build/datasheet/tx_tone``, extracted core.

Mode timing
-----------

RXEN rises at 200 ns with the switch in Tx and a -30 dBm 2.0 GHz tone at the antenna. settle_ns is the time until the 2.0 GHz gain stays within 1 dB of its final value. When RXEN falls, the PA must wait tx_ready_ns before it transmits. That is the time until VGSER is within 10 percent of 0 V, VGSH within 10 percent of VDD33, and VSD and every stack node within 10 percent of VSD's final value. A MID node of the stack is always the last to settle, because the stack nodes charge through their VSD resistors into the DC blocks. tx_ready_ns is printed, not judged.

.. list-table:: Mode timing (frontend, band 0, whole signoff run, extracted core)
   :header-rows: 1

   * - Corner
     - Rx settling after RXEN rises (limit 1000 ns)
     - PA wait after RXEN falls
   * - tt
     - 385.7 ns
     - 994.9 ns
   * - ss_hot
     - 543.2 ns
     - 1258.3 ns
   * - ss_cold
     - 483.8 ns
     - 1165.7 ns
   * - ff_cold
     - 267.8 ns
     - 764.7 ns

.. image:: plots/settling.png
   :alt: Gain envelope through the change from Tx to Rx at tt and ss_hot

Gain from the antenna to the mixer load, one 2.0 GHz period at a time, as RXEN rises at 200 ns. The dashed lines mark where each corner settles. Made by ``make datasheet`` (tools/plots.tcl) from ``signoff sim signoff/ennix.toml frontend --corner tt,ss_hot --out build/datasheet/frontend``, extracted core.

Power
-----

Power is drawn from VDD18 and VDD33 and includes the reference branch, averaged in the frontend transient. Rx power is taken over the last 100 ns of the Rx run and is specified at tt only. Tx power is taken over the 100 ns before RXEN rises, with the switch in Tx. It is close to the Rx power, because the LNTA stays biased in Tx and the switch draws no DC current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rx power (limit 10 mW at tt)
     - Tx power
   * - tt
     - 2.900 mW
     - 2.865 mW
   * - ss_hot
     - 2.538 mW
     - 2.514 mW
   * - ss_cold
     - 2.517 mW
     -
   * - ff_cold
     - 3.319 mW
     -

Rx power is from the whole signoff run. Tx power (``tx_power_mw``) is from ``signoff sim signoff/ennix.toml frontend --corner tt,ss_hot --out build/datasheet/frontend``, which ``make datasheet`` runs. Both are extracted.

Stability
---------

The cross-coupled LNTA closes a loop through its source impedance, so its stability is shown from 0.1 to 20 GHz by the stability bench, a logarithmic AC sweep of 400 points a decade (921 points, a 0.58 percent step). It gives two sets of figures:

* The least real part of the impedance into LNA_P/LNA_N of the LNTA alone, differential and common mode (both inputs tied). The LNTA is biased by lnta_bias from the IREF mirror, its DC current returns through 1 mH test inductors and the mixer load is on its outputs.
* The least Rollett factor K and the least Edwards-Sinsky factor mu of ennix_rxfe in Rx as a two-port, from the antenna (port 1) to OUT_P/OUT_N (port 2), both 100 ohm differential. The off PA is inside the two-port, because it is on the antenna pins in every Rx condition. The mixer load is outside it, so K > 1 covers every passive load at the output, the mixer included.

.. list-table:: Stability (whole signoff run, extracted core)
   :header-rows: 1

   * - Corner
     - Least differential input resistance (limit 0 ohm)
     - Least common-mode input resistance (limit 0 ohm)
     - Least K, band 0 (limit 1)
     - Least K, band 1 (limit 1)
     - Least mu, both bands (limit 1)
   * - tt
     - 29.02 ohm
     - 7.56 ohm
     - 64.5 at 2.87 GHz, abs(delta) 0.559
     - 62.7 at 3.64 GHz, abs(delta) 0.616
     - 1.091
   * - ss_hot
     - 27.31 ohm
     - 6.20 ohm
     - 66.8 at 2.70 GHz, abs(delta) 0.540
     - 64.3 at 3.45 GHz, abs(delta) 0.607
     - 1.078
   * - ss_cold
     - 28.17 ohm
     - 8.14 ohm
     - 52.7 at 2.77 GHz, abs(delta) 0.541
     - 51.6 at 3.51 GHz, abs(delta) 0.588
     - 1.082
   * - ff_cold
     - 30.37 ohm
     - 9.68 ohm
     - 61.7 at 3.10 GHz, abs(delta) 0.578
     - 60.7 at 3.90 GHz, abs(delta) 0.630
     - 1.109

Both input resistances fall steadily with frequency as the input capacitance shunts them, and their least values are at 20 GHz, the end of the sweep, at every corner. No dip was found inside the sweep. A run at 1600 points a decade (``--at points=1600``, tt and ss_cold, both bands) gives the same least resistances and K to the printed digits. The differential input resistance is about 117 ohm at 0.1 GHz at tt and the common-mode one about 220 ohm. The largest abs(delta) over the sweep is 0.854 to 0.870 over the corners and bands, so with K > 1 the receive path is unconditionally stable in differential mode from 0.1 to 20 GHz. mu, which shows this alone, is lowest near 1.9 GHz and is at least 1.078 at every corner. With the output isolated from the antenna, mu is close to 1 / abs(s22), so its margin is set by the output's 100 ohm mismatch, not by a loop. K covers the differential mode only. In the common mode the LNTA's input resistance stays positive, as the table shows. K is large because the cascode isolates the output from the antenna.

Behavioural model
-----------------

The Verilog-A model ``model/ennix_rxpath.va`` stands in for the receive path in runs too long for CI. It has an input impedance, a transconductance, an odd fifth-order polynomial held at its peak and clamped, and an input-referred noise voltage for each mode and band, and an output resistance and capacitance. doc/model_records.rst gives its pins and parameters. The model bench fits it at each corner from block runs of rx_front (S-parameters in Rx and Tx) and of the lnta alone (input impedance, voltage gain, output impedance), the noise figure by the rx_noise method and a single-tone transient of the whole path at 16 levels from -40 to -2 dBm, each referred to the source EMF. It then compares the model with an AC run of the whole path on transistors in rx_ac's environment. The figures below are from the same whole ``signoff run signoff/ennix.toml`` as the results above, except the IIP3 column, which is from ``signoff sim signoff/ennix.toml model --corner tt,ss_hot,ss_cold,ff_cold`` with the present fit of p(v). That run gives the same gains and noise figures to the printed digit. Transistor figures are extracted and fitted or model figures are model.

.. list-table:: Model against transistors at the band centre (model bench, whole signoff run)
   :header-rows: 1

   * - Corner
     - Gain, band 0 / band 1, transistors (extracted)
     - Gain, band 0 / band 1, model
     - Largest gain error (limit 1 dB)
     - Noise figure, band 0 / band 1, model
     - IIP3, band 0 / band 1, model (stretch -10 dBm)
   * - tt
     - 17.637 / 16.966 dB
     - 17.637 / 16.965 dB
     - 0.0003 dB
     - 5.13 / 5.03 dB
     - 3.96 / 3.72 dBm
   * - ss_hot
     - 16.601 / 15.901 dB
     - 16.601 / 15.901 dB
     - 0.0003 dB
     - 6.27 / 6.20 dB
     - 1.41 / 1.28 dBm
   * - ss_cold
     - 18.356 / 17.686 dB
     - 18.356 / 17.686 dB
     - 0.0001 dB
     - 4.14 / 4.06 dB
     - 0.96 / 0.77 dBm
   * - ff_cold
     - 18.669 / 18.021 dB
     - 18.669 / 18.021 dB
     - 0.0001 dB
     - 3.91 / 3.78 dB
     - 5.38 / 5.06 dBm

The model's least gain, 15.90 dB at ss_hot in band 1, is held by its own row at 12 dB. The gain error is small because the model's gain is the fitted product of exactly the block transfers that make up the whole path's AC gain, so it shows that the blocks compose as the path does. It is not a test of the model away from the band centre. The model's noise figure is checked against the fitted one in every bench run, and the bench fails if they differ by more than 0.05 dB. IIP3 is in available power per tone of the 100 ohm source, from a two-tone run at fc plus and minus 50 MHz, -30 dBm per tone, and the lower band gives the row's figure. ss_cold has the lowest intercept, because its fitted cubic is about twice as large as at tt.

The model's linearity is held to two-tone and compression runs of the whole path on transistors by ``make linearity_records`` (doc/model_records.rst). In band 0 the input 1 dB compression point is -8.47 dBm at tt and -10.76 dBm at ss_cold on the model, against -8.82 dBm and -11.29 dBm on the extracted core. IIP3 at -30 dBm per tone, with tones 10 MHz either side of the centre, is 4.01 dBm at tt and 1.01 dBm at ss_cold on the model, against 3.76 dBm and 0.68 dBm on the extracted core. From ``make model_records`` (model), the compression point is -11.6 dBm at ss_hot in band 1. The model's S11 away from the centre does not follow the input tank, so the S11 figures of this datasheet are the transistors'.
