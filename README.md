# Ennix

Ennix is the two-band receive front end of a 2 GHz time-division-duplexing transceiver on SKY130. It shares one 100 ohm differential antenna with the chip's power amplifier through a stacked series-shunt T/R switch, whose series legs are two nfet_g5v0d10v5 devices in floating P-wells inside one deep n-well a leg, with MIM capacitors that divide the transmit swing evenly across the stack. A capacitor cross-coupled common-gate LNTA amplifies the received signal into the mixer. The BAND pin selects 1.8 to 2.2 GHz or 2.2 to 2.6 GHz through a switched input capacitor, and RXEN selects Rx or Tx. The main figure is receive insertion loss at the worst corner after extraction.

```
        100 ohm diff            rx_front                                   ennix_rxfe
ANT_P ---||---+--[M1]--x--[M2]--||---+------+--------+------------+
   (DC block) |   stack, leg P   (DC block)  |        |            |
              |                              | shunt  | band_cap   |  lnta (CG cascode,   OUT_P
              |                              | [Msh]  | (1 bit)    |  cross-coupled) ---> OUT_N
              |                              |        |            |       ^
ANT_N ---||---+--[M1]--x--[M2]--||---+------+--------+------------+       | VB_CG, VB_CAS
                                     LNA_P/LNA_N: tank_ind to VSS,    lnta_bias <--- IREF
RXEN --> trsw_bias (1.8->3.3 V level shifter, drivers) --> VGSER, VSD, VGSH
BAND --> band_cap (1.8 V inverter and switch)
```

## Results

Every figure below is from one whole `signoff run signoff/ennix.toml` on the schematic netlists with estimated wire loads and the well junction diodes, over the locked corners tt, ss_hot, ss_cold and ff_cold. The switch core is not drawn yet, so no figure is extracted.

| Figure | Bench | Limit | tt | Worst | Worst at | Source |
|---|---|---|---|---|---|---|
| Rx insertion loss at 2.0 GHz | sp | at most 2.0 dB | 1.730 dB | 1.890 dB | ss_hot | schematic |
| Tx isolation at 2.0 GHz | sp | at least 20 dB | 35.13 dB | 32.16 dB | ss_hot | schematic |
| S11 across the band, band 0 / band 1 | rx_ac | at most -8 dB | -10.80 / -11.53 dB | -9.15 dB | ss_hot, band 0 | schematic |
| Gain, antenna node to mixer load, band 0 / band 1 | rx_ac | at least 12 dB | 16.41 / 15.94 dB | 15.02 dB | ss_hot, band 1 | schematic |
| Noise figure, switch plus LNTA, band 0 / band 1 | rx_noise | at most 7 dB | 5.57 / 5.43 dB | 6.83 dB | ss_hot, band 0 | schematic |
| Change of Tx isolation, 0 dBm to 23 dBm | tx_tone | at most 1 dB | 0.116 dB | 0.206 dB | ss_cold | schematic |
| Device stress margin at 23 dBm | tx_tone | at least 0 V | 0.0003 V | 0.0003 V | tt, M1_P body-drain | schematic |
| Device stress margin, 8 mismatch samples | tx_tone | at least 0 V | | 0.756 V | ff_cold, sample 6 | schematic |
| Rx settling after RXEN rises | frontend | at most 1000 ns | 355 ns | 504 ns | ss_hot | schematic |
| Receive power | frontend | at most 10 mW | 2.74 mW | | tt only | schematic |
| Whole-circuit gain in transient | frontend | at least 12 dB | 16.20 dB | 15.45 dB | ss_hot | schematic |

The same run prints figures that are not judged. The well MIM of M1 exceeds its 5.0 V rating by 0.50 V at tt (tx_tone, `mim_margin_v` of -0.50 V), and the P-well to deep n-well junction keeps 0.19 V (`well_junction_margin_v`). The stress margin at tt is only met by 0.3 mV, because the P-wells pump about 1 V negative during the 23 dBm tone (see the design notes). The IREF pin keeps at least 0.73 V of headroom to VDD18 (ss_cold), and the common-gate devices keep at least 0.12 V of VDS above VDSAT (ss_cold), both from rx_ac. The S11 stretch row of -10 dB is missed in band 0 at ss_hot and ss_cold.

What is not built yet, and every row that is not met, stands in `signoff/pending` with its reason. The Verilog-A model, the drawn switch core and the planted faults are among them.

## Using it

You need the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45, Tcl 8.6 and GNU make. The project also needs `signoff`, the sign-off command installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

To netlist the leaf cells and run the receive path at the typical corner, printing its main figures:

    make

To run the tcltest suite, then `signoff run` on every configuration in `signoff/`, and print the pending list:

    make check

One bench at one corner can be run while designing with `signoff sim signoff/ennix.toml BENCH --corner tt`.

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics: trsw_core, trsw_bias, band_cap, lnta, lnta_bias |
| `spice/` | Hand-written levels above them: rx_front, ennix_rxfe, and the tank inductor model tank_ind |
| `bench/` | ngspice decks sp, rx_ac, rx_noise, tx_tone and frontend, each with its Tcl post-processor, and the bench environment |
| `tools/` | rfmeas.tcl (S-parameters, noise figure, Fourier component, envelope settling, stress margin) runlog.tcl (operating-point screen of ngspice logs) and benchpost.tcl (the common start of every post-processor) |
| `tests/` | tcltest suite, run by `tclsh tests/all.tcl`, with its inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and design notes |

## Bench environment

The antenna is driven from two 50 ohm halves to VSS, as a grounded balun centre tap gives, and the off PA is 2 kohm in parallel with 0.4 pF across the antenna pins. In Tx the PA is a 100 ohm differential source whose EMF gives 0 dBm, then 23 dBm, into the 100 ohm antenna. The mixer load is 2 kohm differential with 50 fF from each output to VSS. IREF is 50 uA through a pfet_01v8 mirror on VDD18, and RXEN and BAND come through 500 ohm. Every post-processor fails on a singular matrix or a transient operating point in its ngspice log, and the transient decks stop when the bias lines are wrong for the mode at 1 ns.

The noise figure is computed without device probes, because the kit gives a fully-on nfet_g5v0d10v5 NaN or negative channel noise. rx_noise takes the front network's noise factor from its available-gain loss at the corner temperature, finds its output impedance from S22, and adds the LNTA's noise factor from `.noise` with that source impedance by Friis. The source resistance is counted at 290 K, and the mixer load is noiseless.
