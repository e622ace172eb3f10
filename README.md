# Ennix

Ennix is the two-band receive front end of a 2 GHz time-division-duplexing transceiver on SKY130. It shares one 100 ohm differential antenna with the chip's power amplifier through a stacked series-shunt T/R switch, whose series legs are two nfet_g5v0d10v5 devices in floating P-wells inside one deep n-well a leg, with MIM capacitors that divide the transmit swing evenly across the stack. A capacitor cross-coupled common-gate LNTA amplifies the received signal into the mixer, and its cascodes are off in Tx. The BAND pin selects 1.8 to 2.2 GHz or 2.2 to 2.6 GHz through a switched input capacitor, and RXEN selects Rx or Tx. The main figure is receive insertion loss at the worst corner after extraction.

```
        100 ohm diff            rx_front                                   ennix_rxfe
ANT_P ---||---+--[M1]--x--[M2]--||---+------+--------+------------+
   (DC block) |   stack, leg P   (DC block)  |        |            |
              |                              | shunt  | band_cap   |  lnta (CG cascode,   OUT_P
              |                              | [Msh]  | (1 bit)    |  cross-coupled) ---> OUT_N
              |                              |        |            |       ^
ANT_N ---||---+--[M1]--x--[M2]--||---+------+--------+------------+       | VB_CG, VB_CAS
                                     LNA_P/LNA_N: tank_ind to VSS,    lnta_bias <--- IREF
RXEN --> trsw_bias (1.8->3.3 V level shifter, drivers, bypass pulse) --> VGSER, VSD, VGSH, BYPASS
                  \--> RX18 (RXEN buffered on VDD18) --> lnta_bias EN
BAND --> band_cap (1.8 V inverter and switch)
```

## Results

Every figure below is from one whole `signoff run signoff/ennix.toml` on commit 7edc761, over the locked corners tt, ss_hot, ss_cold and ff_cold. The switch core trsw_core, the LNTA lnta and the band capacitor band_cap are drawn, and every bench simulates their extractions (capacitance only, fingers merged by `make extract`), so each transistor figure is tagged extracted. trsw_bias and lnta_bias are still simulated from their schematics with estimated wire loads. The Verilog-A model is fitted at each corner from block runs of the same netlists, and its figures are tagged model. The worst corner differs from row to row, as the table shows. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives both bands at tt and at ss_hot, the mode timing and power at every corner, the stability sweep, the plots and the drawn blocks, and [doc/model_records.rst](doc/model_records.rst) the model's long records and its linearity beside the transistors.

| Figure | Bench | Limit | tt | Worst | Worst at | Source |
|---|---|---|---|---|---|---|
| Rx insertion loss at 2.0 GHz | sp | at most 2.0 dB | 1.759 dB | 1.866 dB | ss_hot | extracted |
| Tx isolation at 2.0 GHz | sp | at least 20 dB | 31.73 dB | 28.72 dB | ss_hot | extracted |
| S11 across the band, band 0 / band 1 | rx_ac | at most -8 dB | -12.07 / -10.79 dB | -10.19 dB | ss_hot, band 1 | extracted |
| Gain, antenna node to mixer load, band 0 / band 1 | rx_ac | at least 12 dB | 17.48 / 16.70 dB | 15.34 dB | ss_hot, band 1 | extracted |
| Noise figure, switch plus LNTA, band 0 / band 1 | rx_noise | at most 7 dB | 5.33 / 5.25 dB | 6.61 dB | ss_hot, band 0 | extracted |
| Change of Tx isolation, 0 dBm to 23 dBm | tx_tone | at most 1 dB | 0.211 dB | 0.289 dB | ss_hot | extracted |
| Device stress margin at 23 dBm, body junctions signed | tx_tone | at least 0 V | 0.446 V | 0.421 V | ss_hot, MSH body-source | extracted |
| Device stress margin, 8 mismatch samples | tx_tone | at least 0 V | | 0.4627 V | ff_cold | extracted |
| MIM margin to 5.0 V at 23 dBm (project row) | tx_tone | at least 0 V | 0.798 V | 0.450 V | ff_cold, M1 well to drain | extracted |
| Well-junction margin at 23 dBm (project row) | tx_tone | at least 0 V | 0.713 V | 0.398 V | ff_cold, P-well to deep n-well | extracted |
| Rx settling after RXEN rises, cascodes from off | frontend | at most 1000 ns, 300 ns by a project row | 158.8 ns | 219.3 ns | ss_hot | extracted |
| Receive power | frontend | at most 10 mW | 2.93 mW | | tt only | extracted |
| Tx power at the IP's pins (project row) | frontend | at most 100 uW | 59.5 uW | | tt only | extracted |
| Whole-circuit gain in transient | frontend | at least 12 dB | 17.44 dB | 16.12 dB | ss_hot | extracted |
| Device margin, RXEN falling and 23 dBm from 100 ns later (project row) | tx_start | at least 0 V | 0.400 V | 0.361 V | ss_cold | extracted |
| MIM / well-junction margin over the same run (project rows) | tx_start | at least 0 V | 1.699 / 0.858 V | 1.273 / 0.511 V | ff_cold | extracted |
| LNTA input peak over the same run (project row) | tx_start | at most 0.5 V | 0.107 V | 0.172 V | ss_hot | extracted |
| Least isolation over the tone, 20 ns windows (project row) | tx_start | at least 20 dB | 35.16 dB | 30.88 dB | ss_hot | extracted |
| S11 stretch row, both bands | rx_ac | at most -10 dB | -10.79 dB | -10.19 dB | ss_hot, band 1 | extracted |
| Least LNTA input resistance, differential / common mode, 0.1 to 20 GHz | stability | at least 0 ohm | 20.29 / 5.72 ohm | 18.03 / 4.55 ohm | ss_hot | extracted |
| Least Rollett factor K of the receive path, 0.1 to 20 GHz | stability | at least 1 | 59.97 | 51.37 | ss_cold, band 1 | extracted |
| Least Edwards-Sinsky factor mu of the receive path, 0.1 to 20 GHz | stability | at least 1 | 1.071 | 1.063 | ss_cold, band 1 | extracted |
| Model minus transistors, band-centre gain, both bands | model | at most 1 dB | 0.0002 dB | 0.0002 dB | tt, ss_hot | model against extracted |
| Model's own band-centre gain, least of both bands | model | at least 12 dB | 16.70 dB | 15.34 dB | ss_hot, band 1 | model |
| IIP3 stretch row, two tones on the model, lower of both bands | model | at least -10 dBm | 2.97 dBm | 0.33 dBm | ss_cold | model |

The drawn LNTA and band capacitor add capacitance on the LNA node, so the tank is now 1.79 nH a half and band_cap's MIMs are 22.0 um, which keeps both bands under -10 dB of S11 at every corner. This costs about 0.05 dB of insertion loss at ss_hot against a tank that keeps the 1.85 dB budget of the plan but misses the stretch row (doc/design_notes.rst, Receive path on the drawn LNTA and band capacitor).

The same run prints figures that are not judged. The antenna carries 23.01 to 23.02 dBm during the Tx tone at every corner. The PA may start 100 ns after RXEN falls, which tx_start judges, and it must be off before RXEN rises and must not transmit without VDD33 (doc/crossings.rst, Forbidden sequences). frontend also prints tx_stack_settle_ns, the time until every stack node has charged to within 10 percent of VSD after RXEN falls, which is not a PA wait. Each drawn block has its own configuration, run by CI: `signoff run signoff/trsw_core.toml` gives a dissipative core loss (`core_sp.loss_db`, by maximum available gain) within its 0.7 dB row, `signoff run signoff/lnta.toml` holds the LNTA's differential input resistance at 2.0 GHz between 80 and 140 ohm and its gain into the mixer load at 15 dB or more, and `signoff run signoff/band_cap.toml` holds the band capacitor's differential step between 290 and 480 fF and its band 0 Q at 45 or more, each at tt, ss_hot and ff_cold on signoff's own extraction, with zero DRC errors and an LVS match. All three end SIGNOFF PASS on 7edc761.

The crossings of the specified ranges, both power-up orders and the two forbidden sequences are recorded in doc/crossings.rst, and the design failures met on the way, with their causes and fixes, in doc/design_notes.rst.

What is not built yet, and every row or fault that is not met, stands in `signoff/pending` with its reason. The planted faults are patches that signoff applies to a copy: VGSH taken from the Rx driver (caught by the insertion-loss row), the LNTA's cross-coupling wired straight (caught by the gain row, -0.99 dB at ss_hot), the LNTA's coupling capacitors drawn at a hundredth of their area (caught by the model's own gain row, 8.76 dB at ss_hot) and a missing gate via in the drawn core (caught by LVS). The two LNTA faults make the same slip in the schematic and in the layout script, because the receive path simulates the drawn block's extraction. Halving the LNTA loads is a listed miss on both the gain row and the model's own gain row, because the gain falls only to 14.25 dB. The drawn LNTA and band capacitor carry faults of their own: straight coupling and small coupling capacitors fail lnta's input resistance row, and an open switch and MIMs at a tenth of their area fail band_cap's step row.

## Using it

You need the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`), xschem, Magic, ngspice 45, OpenVAF, Tcl 8.6 and GNU make. `make datasheet` also needs gnuplot (Debian package gnuplot-nox) and a Python with KLayout's module, which it takes from `PYTHON_EXE`, or else the `python3` on your PATH. Set it on the command line when another Python has the module, for example `make datasheet PYTHON_EXE=/path/to/python3`. The project also needs `signoff`, the sign-off command installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

To netlist the leaf cells, draw and extract the drawn blocks, compile the Verilog-A model and run the receive path at the typical corner, printing its main figures:

    make

To draw trsw_core, lnta and band_cap into build/layout (one GDS each) and make the finger-merged extractions that the receive-path benches simulate, then compare each of them with signoff's own extraction net by net:

    make layout extract
    make extract_match

To run the tcltest suite and the extraction match, then `signoff run` on every configuration in `signoff/`, and print the pending list:

    make check

The crossing corners, the power-up orders, the two forbidden sequences, the tank tolerance and the LNTA's bias headroom (VDS minus VDSAT of its devices, from the schematic, because device probes fail on an extracted block) run outside CI, and print their results:

    make crossings
    make power_up
    make unsafe
    make tank_tolerance
    make bias_margins

To rerun the benches behind the datasheet's plots into build/datasheet and redraw the plots in doc/plots (about 2 minutes):

    make datasheet

The Verilog-A model of the receive path is compiled by `make osdi`. Its long records (gain and S11 from 1.6 to 2.8 GHz, compression and IIP3 against level at tt and ss_hot) are made by `make model_records`, and its linearity beside two-tone and compression runs of the whole path on transistors at tt and ss_cold by `make linearity_records` (about 10 minutes). Both are kept in doc/model_records.rst.

One bench at one corner can be run while designing with `signoff sim signoff/ennix.toml BENCH --corner tt`.

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics: trsw_core, trsw_bias, band_cap, lnta, lnta_bias |
| `layout/` | Magic scripts that draw the switch core (trsw_core.tcl), the LNTA (lnta.tcl) and the band capacitor (band_cap.tcl), paint.tcl (the painting primitives the three share), extract.tcl (the finger-merged extraction of a drawn block) and plot_layout.py (a drawn block's picture for the datasheet) |
| `spice/` | Hand-written levels above them: rx_front, ennix_rxfe, and the tank inductor model tank_ind |
| `model/` | ennix_rxpath.va, the Verilog-A model of the receive path, and linearity.toml, the configuration of its linearity records (outside `signoff/`, so that CI leaves it out) |
| `bench/` | ngspice decks sp, rx_ac, rx_noise, tx_tone, frontend, tx_start, stability, core_sp, lnta_ac, band_cap_ac, bias_margins, power_up and unsafe, each with its Tcl post-processor, the bench environment, the model bench model.tcl with its block decks (model_front, model_lnta, model_tran), the model decks and the whole-path linearity decks (model_path_two_tone, model_path_compression) |
| `tools/` | rfmeas.tcl (S-parameters, noise figure, Fourier component, envelope settling, stress margin), runlog.tcl (operating-point screen of ngspice logs), benchpost.tcl (the common start of every post-processor), plots.tcl (the datasheet's plots), modelfit.tcl (the model's fit from block runs), modelsim.tcl (model deck runs and their figures), model_records.tcl (the long model records), model_linearity.tcl (the model's linearity beside the transistors) and extmatch.tcl (a merged extraction against signoff's own, net by net) |
| `tests/` | tcltest suite, run by `tclsh tests/all.tcl`, with its inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations (ennix, kind models, and trsw_core, lnta and band_cap, kind analog), the locked limits and the pending list |
| `crossings/` | Configurations of the crossing corners, the power-up run, the forbidden sequences and the bias headroom, kept outside `signoff/` so that CI leaves them out |
| `doc/` | Datasheet with its plots in `doc/plots/`, design review table, design notes and crossings |

## Logic

Ennix has no synthesised logic. The level shifter, the switch drivers, the bypass pulse after each RXEN edge, the LNTA enable and the band inverter are transistor circuits in trsw_bias, lnta_bias and band_cap, simulated in every bench, so the project has no SystemVerilog, no logic testbench and no OpenROAD flow.

## Bench environment

The antenna is driven from two 50 ohm halves to VSS, as a grounded balun centre tap gives, and the off PA is 2 kohm in parallel with 0.4 pF across the antenna pins. In Tx the PA is a 100 ohm differential source. tx_tone measures the loaded antenna's transfer in an AC run and sets the EMF so that the antenna node carries 0 dBm, then 23 dBm, and it fails when it measures less. sp takes the off-PA load out of its Tx run, because in Tx the PA is the source. The mixer load is 2 kohm differential with 50 fF from each output to VSS. IREF is 50 uA through a pfet_01v8 mirror on VDD18, and RXEN and BAND come through 500 ohm. Every post-processor fails on a singular matrix or a transient operating point in its ngspice log, and the transient decks stop when the bias lines are wrong for the mode at 1 ns. The transient decks take their maximum step as the parameter `tstep` (20 ps), and halving it moves every transient figure by less than the amount the architecture states (doc/design_notes.rst).

The noise figure is computed without device probes, because the kit gives a fully-on nfet_g5v0d10v5 NaN or negative channel noise. rx_noise takes the front network's noise factor from its available-gain loss at the corner temperature, finds its output impedance from S22, and adds the LNTA's noise factor from `.noise` with that source impedance by Friis. The source resistance is counted at 290 K, and the mixer load is noiseless.

## Continuous integration

`.ci/run` installs make, Tcl and git, checks that xschem, Magic, ngspice, OpenVAF and signoff are on the machine, and runs `make check`. It fails when a configuration ends SIGNOFF FAIL or ERROR. On this machine (8 cores) `.ci/run` on a fresh clone of 26b3da5 beside the project, with an empty HOME, took 8 min 30 s, with 209 tcltest cases passed and none failed and the three extraction matches passing. Of that, the spec group of signoff/ennix.toml took 128 s and its planted faults 296 s, because two faults rerun the model bench at every corner, and the drawn blocks' own configurations about 1.5 minutes together. The slowest bench runs took about 75 s a corner under the load of the whole run (frontend, and the model bench at about 72 s), well inside their 8 minute limit. The run used 29 minutes of CPU time, so a machine with 2 cores should take roughly 15 to 19 minutes (an estimate, not a run). The commits after 26b3da5 change the README only.
