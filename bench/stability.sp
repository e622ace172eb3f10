stability: LNTA input resistance and Rollett factor of the receive path, 0.1 to 20 GHz
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
* 400 points a decade is a 0.58 percent step, which puts two points inside
* the half-power width of a dip with Q up to about 80.
.param points=400
.csparam points_sel={points}

* receive path supplies, reference and pins
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
xiref IREF VDD18 0 iref_source
vrxen RXEN_DRV 0 {vdd}
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 {band*vdd}
rband BAND_DRV BAND 500

* port 1 at the antenna, two 50 ohm halves, off PA across it
* The off PA stays inside the two-port, because it sits on the antenna pins in
* every Rx condition. The mixer load is left out, so that K > 1 covers every
* passive load at the output, the mixer included.
vs1p S1P 0 dc 0 ac 0.5
vs1n S1N 0 dc 0 ac 0.5 180
rs1p S1P ANT_P 50
rs1n S1N ANT_N 50
xpa ANT_P ANT_N off_pa

* port 2 at the LNTA output, two 50 ohm halves behind test DC blocks
vs2p S2P 0 dc 0 ac 0
vs2n S2N 0 dc 0 ac 0 180
rs2p S2P T2P 50
rs2n S2N T2N 50
cb2p T2P OUT_P 1u
cb2n T2N OUT_N 1u

xdut ANT_P ANT_N OUT_P OUT_N RXEN BAND IREF VDD18 VDD33 0 ennix_rxfe band={band}

* LNTA alone, biased as in ennix_rxfe, test currents at its inputs
* The 1 mH chokes return the LNTA current to VSS and are open at RF.
vl18 L18 0 {vdd}
xliref LIREF L18 0 iref_source
lchp LNA_P 0 1m
lchn LNA_N 0 1m
idiff LNA_N LNA_P dc 0 ac 0
icmp 0 LNA_P dc 0 ac 0
icmn 0 LNA_N dc 0 ac 0
xlnta LNA_P LNA_N LOUT_P LOUT_N VB_CG VB_CAS L18 0 lnta
xlbias LIREF VB_CG VB_CAS L18 L18 0 lnta_bias
xmix LOUT_P LOUT_N 0 mixer_load

.control
set wr_singlescale
set wr_vecnames
op

* forward run, with 1 A differential into the LNTA
echo "points_per_decade = $&points_sel"
alter idiff acmag = 1
ac dec $&points_sel 0.1e9 20e9
let v1 = v(ant_p) - v(ant_n)
let v2 = v(out_p) - v(out_n)
let zdiff = v(lna_p) - v(lna_n)
wrdata stability_fwd.txt v1 v2 zdiff

* reverse run, with 1 A common mode into the LNTA
* The common-mode impedance is that of both inputs tied together.
alter vs1p acmag = 0
alter vs1n acmag = 0
alter vs2p acmag = 0.5
alter vs2n acmag = 0.5
alter idiff acmag = 0
alter icmp acmag = 0.5
alter icmn acmag = 0.5
ac dec $&points_sel 0.1e9 20e9
let v1 = v(ant_p) - v(ant_n)
let v2 = v(out_p) - v(out_n)
let zcm = (v(lna_p) + v(lna_n)) / 2
wrdata stability_rev.txt v1 v2 zcm
.endc
.end
