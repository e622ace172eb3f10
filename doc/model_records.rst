Receive-path model and its records
==================================

The Verilog-A model model/ennix_rxpath.va stands in for the whole receive path (ennix_rxfe with its bias) in runs too long for CI. It is a transconductor with an odd polynomial of fifth order, held at its peak and clamped, behind a linear input impedance, and it carries four parameter sets: Rx and Tx, each in band 0 and band 1. OpenVAF compiles it with ``make osdi`` into build/ennix_rxpath.osdi, and ngspice loads it with ``pre_osdi``. The model is continuous-time only.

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
     - Supply, drawing idd_rx in Rx and idd_tx in Tx. Below vdd_on the model is in Tx and band 0 and draws nothing, as the level shifter holds Tx without VDD18

The sensed input is v = V(ANT_P, ANT_N) plus the input-referred noise, and p(v) = v + c3 v^3 + c5 v^5. The polynomial is held at its first peak, where 1 + 3 c3 v^2 + 5 c5 v^4 reaches zero (\|v\| = sqrt(-1 / (3 c3)) when c5 = 0), and it is then clamped to \|p\| <= psat, so the output saturates instead of folding back. Where the slope never reaches zero, the clamp alone limits p. The output is V(OUT_P, OUT_N) = gm p(v) times rout in parallel with cout and the external load. RXEN and BAND select the set through a tanh of width vsel, which gives one set exactly for pins at a rail. Only the noise voltage vn makes noise, and it does not appear at the antenna pins.

The RXEN pull-down of trsw_bias is a res_high_po of 0.35 by 200 um. A DC sweep of trsw_bias alone with the kit's typical models reads 199.95 kohm from RXEN to VSS at every level from 0.2 to 1.8 V, so rpull is 200 kohm. The model draws idd_rx in Rx and idd_tx in Tx, both from the lnta block run at the corner with lnta_bias's EN high and low. With EN low the LNTA's cascodes are off, so idd_tx is 10.4 uA at tt against 1.51 mA for idd_rx (model bench of ``signoff run signoff/ennix.toml`` on commit 7edc761, trsw_core, lnta and band_cap extracted).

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
   * - c5
     - 1/V^4
     - Fifth-order coefficient, 0 by default
   * - psat
     - V
     - Clamp of p(v), in volts of sensed input. The output current cannot exceed gm psat. The default of 1 kV is no clamp.
   * - vn
     - V/sqrt(Hz)
     - White input-referred noise voltage
   * - fc0, fc1
     - Hz
     - Band centres, 2.0 GHz and 2.4 GHz
   * - rout, cout
     - ohm, F
     - Differential output resistance and capacitance
   * - vocm, vsel
     - V, V
     - Output common mode above VSS, selection width (0.05 V)
   * - idd_rx, idd_tx
     - A
     - Supply current in Rx and in Tx
   * - vdd_on, rpull
     - V, ohm
     - VDD18 level above which Rx and band 1 can be selected (1.0 V), RXEN pull-down (200 kohm, as in trsw_bias)

Fit
---

The model bench fits every parameter at the corner from its own runs, never from a run that it is compared with:

.. list-table:: Sources of the parameters
   :header-rows: 1

   * - Parameters
     - Run
   * - rin, xin, and the front network's transfer in each mode
     - rx_front alone as a two-port at the band centre, Rx and Tx (model_front.sp)
   * - gm, rout, cout, vocm
     - lnta with lnta_bias alone, fed at LNA_P/LNA_N, into the mixer load (model_lnta.sp), with the front network's transfer
   * - idd_rx, idd_tx
     - The same lnta run at its operating point with lnta_bias's EN high, then low
   * - vn
     - rx_noise at the band centre
   * - c3, c5, psat
     - The whole path on transistors, one tone at the band centre at 16 levels from -40 to -2 dBm (model_tran.sp, 10 ps maximum step, 30 ns to settle, 5 ns window)

Each single-tone level is referred to the antenna amplitude that its EMF gives at small signal, not to the measured antenna voltage. The LNTA's input impedance rises as it compresses, so the antenna voltage expands with level, and the model's linear input would otherwise miss that part of the compression. c3 and c5 are a least-squares fit of the fundamental's gain, a1 (1 + 3/4 c3 A^2 + 5/8 c5 A^4), to the levels within 0.2 dB of compression, and the bench fails if c3 is not negative or fewer than four levels qualify. psat is then the clamp whose describing function best fits, in dB, every level within 3 dB of compression. The bench fails if no level is compressed by 1 dB. The Tx sets carry the same p(v) referred to the antenna through the Tx transfer: c3 scales by the square of the ratio of the Tx to the Rx transfer, c5 by its fourth power and psat by its inverse.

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
     - Tones at fc - df and fc + df (default 50 MHz), pin_dbm each (default -30 dBm), window from window_start to window_end (default 40 to 60 ns)
     - model_two_tone.txt (vant, vout)
   * - model_compression.sp
     - One tone at fc of pin_dbm, window from window_start to window_end (default 40 to 60 ns)
     - model_compression.txt (vant, vout)

Levels are available power from the 100 ohm differential source, P = EMF_peak^2 / (8 x 100 ohm). The noise figure is F = 1 + N / (4 k T0 R \|H\|^2), with T0 = 290 K, R = 100 ohm, H the transfer from the EMF to the output and N the output noise density of the run. IIP3 is Pin + (P1 - P3) / 2 on each side, and the lower of the two sides is reported. The window starts at 40 ns because a series input capacitor takes a few nanoseconds to settle, and its decay otherwise leaks into the third-order bins at low levels.

Making the records
------------------

``make model_records`` runs ``signoff sim signoff/ennix.toml model --corner tt,ss_hot --out build/model_fit`` and then tools/model_records.tcl on the cards that it leaves in build/model_fit/spec/model/CORNER/model_params.spice. The script runs every deck at each corner and band, one ngspice at a time, writes band.txt, ac.txt, compression.txt and iip3.txt under build/model_records/ and prints them. It stops with an error on any failed run. You can give one card for every corner with ``make model_records MODEL_PARAMS=FILE``. The whole target took 2 min 3 s in its last run.

``make linearity_records`` holds the model's linearity against the transistors. It runs the model bench at tt and ss_cold into build/linearity/fit, then ``signoff sim model/linearity.toml path_two_tone path_compression --corner tt,ss_cold --at band=0,1 --at tstep=10p,5p -j 2`` into build/linearity/path, and then tools/model_linearity.tcl, which runs the model decks with the same tones, levels and windows on each corner's card and writes summary.txt, iip3.txt and compression.txt under build/linearity/records/. model/linearity.toml is kept outside signoff/, so CI leaves it out, and takes its corners from the locked limits. The two transistor decks run ennix_rxfe with its bias, the antenna source, the off PA and the mixer load, as the other benches do, with trsw_core, lnta and band_cap extracted:

.. list-table:: Transistor decks of the linearity records
   :header-rows: 1

   * - Deck
     - Run
     - Writes
   * - model_path_two_tone.sp
     - Tones at fc - df and fc + df (df = 10 MHz, so 1.99 and 2.01 GHz in band 0), -30 to -20 dBm per tone in 2.5 dB steps, window 100 to 200 ns
     - path_two_tone_K.txt (vant, vout) for level K
   * - model_path_compression.sp
     - One tone at fc, 16 levels from -40 to -4 dBm, window 100 to 120 ns
     - path_compression_K.txt (vant, vout) for level K

IIP3 is taken as in the model bench, Pin + (P1 - P3) / 2 at the output, the lower side. The input 1 dB compression point is where the transducer gain (vout over the source EMF) has fallen 1 dB below its value at -40 dBm, interpolated between the 1 dB steps of the levels, so the transistors' own input expansion is counted. Each transistor run is repeated at half the maximum step (5 ps), and the records give the move. The run behind the records below took 24 min 23 s on this machine with two simulations at once.

Linearity against the transistors
---------------------------------

Every figure below is from one ``make linearity_records`` on commit 7a7b854, with the 1.79 nH tank and the 22.0 um band_cap MIMs. Path figures are the transistors with trsw_core, lnta and band_cap extracted, and model figures are the model fitted by the model bench at the same corner. Levels are available power per tone from the 100 ohm source.

.. list-table:: IIP3 and input 1 dB compression, model against transistors (make linearity_records on commit 7a7b854, trsw_core, lnta and band_cap extracted)
   :header-rows: 1

   * - Corner
     - Band
     - IIP3 at -30 dBm, transistors
     - IIP3 at -30 dBm, model
     - Largest IIP3 difference, -30 to -20 dBm
     - P1dB, transistors
     - P1dB, model
     - P1dB difference
   * - tt
     - 0
     - 3.14 dBm
     - 3.43 dBm
     - +0.29 dB
     - -8.91 dBm
     - -8.62 dBm
     - +0.30 dB
   * - tt
     - 1
     - 2.76 dBm
     - 3.02 dBm
     - +0.26 dB
     - -8.96 dBm
     - -8.73 dBm
     - +0.23 dB
   * - ss_cold
     - 0
     - 0.29 dBm
     - 0.77 dBm
     - +0.72 dB
     - -11.07 dBm
     - -10.69 dBm
     - +0.39 dB
   * - ss_cold
     - 1
     - 0.00 dBm
     - 0.39 dBm
     - +0.70 dB
     - -11.10 dBm
     - -10.76 dBm
     - +0.34 dB

The model agrees with the transistors within 0.72 dB on IIP3 at every level from -30 to -20 dBm and within 0.39 dB on the compression point, against the 1 dB that the design review set. The model reads high in every case. Its largest IIP3 difference is at -20 dBm per tone at ss_cold in band 0, where the transistors' intercept has fallen by 0.78 dB from its value at -30 dBm and the model's by 0.54 dB.

.. list-table:: IIP3 per tone against level, dBm, transistors / model (make linearity_records on commit 7a7b854, trsw_core, lnta and band_cap extracted)
   :header-rows: 1

   * - Pin per tone
     - tt band 0
     - tt band 1
     - ss_cold band 0
     - ss_cold band 1
   * - -30 dBm
     - 3.14 / 3.43
     - 2.76 / 3.02
     - 0.29 / 0.77
     - 0.00 / 0.39
   * - -25 dBm
     - 3.21 / 3.38
     - 2.85 / 2.97
     - 0.18 / 0.63
     - -0.05 / 0.32
   * - -20 dBm
     - 2.95 / 3.21
     - 2.66 / 2.83
     - -0.49 / 0.23
     - -0.60 / 0.10

.. list-table:: Transducer gain against its value at -40 dBm, dB, transistors / model (make linearity_records on commit 7a7b854, trsw_core, lnta and band_cap extracted)
   :header-rows: 1

   * - Pin
     - tt band 0
     - tt band 1
     - ss_cold band 0
     - ss_cold band 1
   * - -20 dBm
     - -0.04 / -0.04
     - -0.04 / -0.04
     - -0.07 / -0.07
     - -0.08 / -0.08
   * - -12 dBm
     - -0.28 / -0.26
     - -0.30 / -0.29
     - -0.67 / -0.53
     - -0.68 / -0.54
   * - -10 dBm
     - -0.60 / -0.44
     - -0.61 / -0.47
     - -1.53 / -1.41
     - -1.55 / -1.47
   * - -8 dBm
     - -1.47 / -1.38
     - -1.52 / -1.46
     - -2.87 / -2.95
     - -2.96 / -3.01
   * - -6 dBm
     - -2.87 / -2.92
     - -2.99 / -3.03
     - -4.52 / -4.68
     - -4.69 / -4.76
   * - -4 dBm
     - -4.57 / -4.68
     - -4.77 / -4.78
     - -6.33 / -6.54
     - -6.58 / -6.61

Halving the maximum step from 10 ps to 5 ps moved the transistors' IIP3 by at most 0.066 dB (ss_cold, both bands, -20 dBm) and their compression point by at most 0.014 dB (ss_cold, band 0). The compression point is within the 0.05 dB that the architecture sets for transient gains and shifts. The architecture sets no bound for an intercept, whose third-order products sit about 67 dB below the tones, and the IIP3 move is under a tenth of the model's 1 dB agreement. At 20 ps the IIP3 at -30 dBm moved by up to 0.096 dB on halving, so the records run at 10 ps. That comparison was made while lnta and band_cap were still schematics and was not rerun.

Records
-------

Every figure below is from the model, made by ``make model_records`` on commit 7a7b854 (the design of commit 7edc761, with the 1.79 nH tank and the 22.0 um band_cap MIMs) with the parameters that the model bench fitted at tt and ss_hot from block runs with trsw_core, lnta and band_cap extracted. The model bench printed a band-centre gain error of 0.0002 dB at both corners against the transistors. The compression point here is interpolated between levels 2 dB apart, so it reads about 0.2 dB lower than in the linearity records, whose levels are 1 dB apart.

.. list-table:: Band figures (model, make model_records on commit 7a7b854)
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
     - 17.48 dB
     - -16.89 dB
     - 5.33 dB
     - -8.80 dBm
     - 3.38 dBm
   * - tt
     - 1
     - 16.70 dB
     - -14.44 dB
     - 5.25 dB
     - -8.93 dBm
     - 2.97 dBm
   * - ss_hot
     - 0
     - 16.16 dB
     - -17.65 dB
     - 6.61 dB
     - -11.47 dBm
     - 1.40 dBm
   * - ss_hot
     - 1
     - 15.34 dB
     - -14.33 dB
     - 6.58 dB
     - -11.62 dBm
     - 0.99 dBm

.. list-table:: Gain / S11 from 1.6 to 2.8 GHz, dB (model, make model_records on commit 7a7b854)
   :header-rows: 1

   * - GHz
     - tt band 0
     - tt band 1
     - ss_hot band 0
     - ss_hot band 1
   * - 1.6
     - 18.04 / -16.75
     - 17.86 / -16.85
     - 16.81 / -19.41
     - 16.67 / -18.34
   * - 2.0
     - 17.48 / -16.99
     - 17.30 / -15.93
     - 16.16 / -18.29
     - 16.02 / -16.60
   * - 2.4
     - 16.88 / -17.04
     - 16.70 / -14.94
     - 15.47 / -16.98
     - 15.34 / -15.05
   * - 2.8
     - 16.27 / -16.72
     - 16.09 / -13.93
     - 14.78 / -15.57
     - 14.65 / -13.65

.. list-table:: Gain against input level, dB (model, make model_records on commit 7a7b854)
   :header-rows: 1

   * - Pin per tone
     - tt band 0
     - tt band 1
     - ss_hot band 0
     - ss_hot band 1
   * - -40 dBm
     - 17.48
     - 16.70
     - 16.15
     - 15.34
   * - -20 dBm
     - 17.44
     - 16.66
     - 16.09
     - 15.26
   * - -12 dBm
     - 17.21
     - 16.41
     - 15.45
     - 14.58
   * - -8 dBm
     - 16.10
     - 15.24
     - 12.74
     - 11.62
   * - -4 dBm
     - 12.80
     - 11.92
     - 9.09
     - 7.94
   * - 0 dBm
     - 9.04
     - 8.15
     - 5.22
     - 4.05

.. list-table:: IIP3 against input level per tone, dBm (model, make model_records on commit 7a7b854)
   :header-rows: 1

   * - Pin per tone
     - tt band 0
     - tt band 1
     - ss_hot band 0
     - ss_hot band 1
   * - -40 dBm
     - 3.46
     - 3.09
     - 1.71
     - 1.26
   * - -30 dBm
     - 3.38
     - 2.97
     - 1.40
     - 0.99
   * - -20 dBm
     - 3.15
     - 2.77
     - -0.69
     - -0.58
   * - -10 dBm
     - -2.34
     - -2.41
     - -3.57
     - -3.72

At -30 dBm per tone the model's IIP3 meets the specification's stretch row of -10 dBm or better by 10.99 dB at the worst case of these records (ss_hot, band 1, 0.99 dBm). Over the whole sign-off run the worst corner is ss_cold, whose band 1 gives 0.33 dBm, 10.33 dB above the row (model bench of ``signoff run signoff/ennix.toml`` on commit 7edc761). Above about -20 dBm per tone the two tones reach the clamp, and the intercept read from them no longer extrapolates.

Limits of the records
---------------------

The model's input is rin in series with one inductance or capacitance sized at the band centre, so it does not follow the input tank away from the centre. Its worst S11 in band 0 reads -16.89 dB at tt (make model_records), where the transistors read -12.07 dB (rx_ac of ``signoff run signoff/ennix.toml`` on commit 7edc761, trsw_core, lnta and band_cap extracted). Only the band-centre figures of the model are fitted, and the S11 and gain away from the centre are the model's own.

The model is memoryless. Its p(v) comes from single tones at the band centre, so it carries neither the LNTA's input expansion as an impedance nor any dependence of the products on the tone spacing. It was held to the transistors at tt and ss_cold only, with tones 10 MHz either side of each band centre. ss_hot and ff_cold were not run on transistors. At ff_cold the fitted c5 is positive in band 1 (33.18 1/V^4, model bench of the sign-off run on commit 7edc761), so the polynomial has no peak there and the clamp alone limits p.
