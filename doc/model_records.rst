Receive-path model and its records
==================================

The Verilog-A model model/ennix_rxpath.va stands in for the whole receive path (ennix_rxfe with its bias) in runs too long for CI. It is a transconductor with a third-order polynomial behind a linear input impedance, and it carries four parameter sets: Rx and Tx, each in band 0 and band 1. OpenVAF compiles it with ``make osdi`` into build/ennix_rxpath.osdi, and ngspice loads it with ``pre_osdi``. The model is continuous-time only.

Model
-----

.. list-table:: Pins of ennix_rxpath
   :header-rows: 1

   * - Pin
     - Use
   * - ANT_P, ANT_N
     - Antenna, differential input impedance rin + j xin of the selected set
   * - OUT_P, OUT_N
     - Differential output current gm p(v), into rout and cout about vocm
   * - RXEN
     - Rx above V(VDD18, VSS)/2, Tx below. A pull-down of rpull selects Tx when the pin is open
   * - BAND
     - Band 1 above V(VDD18, VSS)/2, band 0 below
   * - VDD18, VSS
     - Supply, drawing idd. Below vdd_on the model is in Tx and band 0 and draws nothing, as the level shifter holds Tx without VDD18

The sensed input is v = V(ANT_P, ANT_N) plus the input-referred noise, and p(v) = v + c3 v^3. For c3 < 0 the polynomial is held at its peak beyond \|v\| = sqrt(-1 / (3 c3)), so the output saturates instead of folding back. The output is V(OUT_P, OUT_N) = gm p(v) times rout in parallel with cout and the external load. RXEN and BAND select the set through a tanh of width vsel, which gives one set exactly for pins at a rail. Only the noise voltage vn makes noise, and it does not appear at the antenna pins.

.. list-table:: Parameters (each set has its suffix _rx0, _rx1, _tx0 or _tx1)
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
   * - rin, xin
     - ohm
     - Input impedance at the set's band centre. A positive xin is a series inductance xin / (2 pi fc), a negative one a series capacitance 1 / (2 pi fc \|xin\|).
   * - gm
     - A/V
     - Transconductance from the sensed input to the output current
   * - c3
     - 1/V^2
     - Third-order coefficient. The two-tone intercept at the antenna is sqrt(4 / (3 \|c3\|)) V peak per tone.
   * - vn
     - V/sqrt(Hz)
     - White input-referred noise voltage
   * - fc0, fc1
     - Hz
     - Band centres, 2.0 GHz and 2.4 GHz
   * - rout, cout
     - ohm, F
     - Differential output resistance and capacitance
   * - vocm, idd, vsel
     - V, A, V
     - Output common mode above VSS, supply current, selection width (0.05 V)
   * - vdd_on, rpull
     - V, ohm
     - VDD18 level above which Rx and band 1 can be selected (1.0 V), RXEN pull-down (1.1 Mohm, as in trsw_bias)

Model decks
-----------

The model bench of signoff/ennix.toml fits the parameters from block runs of rx_front and lnta at the corner and writes the card ``.model ennix_fit ennix_rxpath (...)`` to model_params.spice in its run folder. Four decks in bench/ run the model in the benches' environment. Each includes model_params.spice from its run folder, loads ennix_rxpath.osdi from that folder with ``pre_osdi``, takes ``.param band=0`` and uses {vdd}. The bench places the .osdi (or a link to it) beside the card. ``modelsim::stage_deck`` in tools/modelsim.tcl writes a deck into a run folder with the corner's parameters and $ROOT filled in, and ``modelsim::run_deck`` runs it and fails on any ngspice error.

.. list-table:: Model decks
   :header-rows: 1

   * - Deck
     - Run
     - Writes
   * - model_ac.sp
     - rx_ac's environment, 21 points across the band (fstart, fstop and points can be set)
     - model_ac.txt (vant, vout)
   * - model_noise.sp
     - .noise at the band centre from a noiseless 100 ohm source, off PA noisy, mixer load noiseless
     - model_noise_ac.txt (vout per volt of EMF), model_noise.txt (onoise_spectrum)
   * - model_two_tone.sp
     - Tones at fc - 50 MHz and fc + 50 MHz, pin_dbm each (default -30 dBm), window 40 to 60 ns
     - model_two_tone.txt (vant, vout)
   * - model_compression.sp
     - One tone at fc of pin_dbm, window 40 to 60 ns
     - model_compression.txt (vant, vout)

Levels are available power from the 100 ohm differential source, P = EMF_peak^2 / (8 x 100 ohm). The noise figure is F = 1 + N / (4 k T0 R \|H\|^2), with T0 = 290 K, R = 100 ohm, H the transfer from the EMF to the output and N the output noise density of the run. IIP3 is Pin + (P1 - P3) / 2 on each side, and the lower of the two sides is reported. The window starts at 40 ns because a series input capacitor takes a few nanoseconds to settle, and its decay otherwise leaks into the third-order bins at low levels.

Making the records
------------------

``make model_records`` runs ``signoff sim signoff/ennix.toml model --corner tt,ss_hot --out build/model_fit`` and then tools/model_records.tcl on the cards that it leaves in build/model_fit/spec/model/CORNER/model_params.spice. The script runs every deck at each corner and band, one ngspice at a time, writes band.txt, ac.txt, compression.txt and iip3.txt under build/model_records/ and prints them. It stops with an error on any failed run. You can give one card for every corner with ``make model_records MODEL_PARAMS=FILE``. The whole target takes about 40 s.

Records
-------

Every figure below is from the model, made by ``make model_records`` with the parameters that the model bench fitted at tt and ss_hot from block runs of the schematics with the extracted switch core. The model bench printed a band-centre gain error of 0.0003 dB against the transistors at both corners.

.. list-table:: Band figures (model, make model_records)
   :header-rows: 1

   * - Corner
     - Band
     - Gain at centre
     - Worst S11 in band
     - NF at centre
     - Input 1 dB compression
     - IIP3 at -30 dBm
   * - tt
     - 0
     - 17.64 dB
     - -17.37 dB
     - 5.13 dB
     - -7.12 dBm
     - 2.58 dBm
   * - tt
     - 1
     - 16.97 dB
     - -14.30 dB
     - 5.03 dB
     - -7.21 dBm
     - 2.49 dBm
   * - ss_hot
     - 0
     - 16.60 dB
     - -17.22 dB
     - 6.27 dB
     - -8.85 dBm
     - 0.83 dBm
   * - ss_hot
     - 1
     - 15.90 dB
     - -13.96 dB
     - 6.20 dB
     - -9.01 dBm
     - 0.67 dBm

.. list-table:: Gain / S11 from 1.6 to 2.8 GHz, dB (model, make model_records)
   :header-rows: 1

   * - GHz
     - tt band 0
     - tt band 1
     - ss_hot band 0
     - ss_hot band 1
   * - 1.6
     - 18.11 / -17.41
     - 17.96 / -17.10
     - 17.17 / -19.26
     - 17.07 / -18.01
   * - 2.0
     - 17.64 / -17.44
     - 17.49 / -15.98
     - 16.60 / -17.92
     - 16.50 / -16.23
   * - 2.4
     - 17.12 / -17.21
     - 16.97 / -14.86
     - 16.00 / -16.51
     - 15.90 / -14.67
   * - 2.8
     - 16.57 / -16.59
     - 16.42 / -13.76
     - 15.38 / -15.08
     - 15.28 / -13.30

.. list-table:: Gain against input level, dB (model, make model_records)
   :header-rows: 1

   * - Pin per tone
     - tt band 0
     - tt band 1
     - ss_hot band 0
     - ss_hot band 1
   * - -40 dBm
     - 17.64
     - 16.96
     - 16.60
     - 15.90
   * - -20 dBm
     - 17.59
     - 16.92
     - 16.53
     - 15.83
   * - -8 dBm
     - 16.85
     - 16.16
     - 15.40
     - 14.66
   * - -4 dBm
     - 15.51
     - 14.79
     - 13.28
     - 12.46
   * - 0 dBm
     - 12.40
     - 11.64
     - 9.78
     - 8.92

.. list-table:: IIP3 against input level per tone, dBm (model, make model_records)
   :header-rows: 1

   * - Pin per tone
     - tt band 0
     - tt band 1
     - ss_hot band 0
     - ss_hot band 1
   * - -40 dBm
     - 2.63
     - 2.58
     - 0.87
     - 0.75
   * - -30 dBm
     - 2.58
     - 2.49
     - 0.83
     - 0.67
   * - -20 dBm
     - 2.51
     - 2.41
     - 0.73
     - 0.57
   * - -10 dBm
     - 1.81
     - 1.69
     - -0.28
     - -0.45

The model's IIP3 meets the specification's stretch row of -10 dBm or better by 10.7 dB at the worst case (ss_hot, band 1).

Limits of the records
---------------------

The model's input is rin in series with one inductance or capacitance sized at the band centre, so it does not follow the input tank away from the centre. Its worst S11 in band 0 reads -17.37 dB at tt, where the transistors read -12.12 dB (``signoff sim signoff/ennix.toml rx_ac --corner tt``, extracted core). Only the band-centre figures of the model are fitted, and the S11 and gain away from the centre are the model's own.

The model's polynomial stops at the third order, while the fit also found a fifth-order term (-41 1/V^4 at tt and -538 1/V^4 at ss_hot in band 0). The compression record is therefore that of the fitted cubic held at its peak. No transistor compression or two-tone run was made to compare with these records.
