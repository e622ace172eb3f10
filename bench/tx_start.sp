tx_start: Rx to Tx with the PA's 23 dBm 2.0 GHz tone starting 100 ns after RXEN falls
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
.param tstep=20p
.csparam vdd33_sel={vdd33}
.csparam tstep_sel={tstep}
.csparam vdd_sel={vdd}

* supplies and reference
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
xiref IREF VDD18 0 iref_source

* mode pin, held low for the AC run and then falling at 20 ns, band 0
vrxen RXEN_DRV 0 pulse(0 0 20n 1n 1n 10u 20u)
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 0
rband BAND_DRV BAND 500

* PA, 100 ohm differential, silent until 120 ns
* The EMFs here are placeholders. The control block scales them by the loaded
* antenna's transfer in Tx, because the switch loads the node below 100 ohm.
vpap PAP 0 dc 0 ac 0.5 sin(0 3.1585 2e9 120n)
rpap PAP ANT_P 50
vpan PAN 0 dc 0 ac 0.5 180 sin(0 -3.1585 2e9 120n)
rpan PAN ANT_N 50

* antenna, 100 ohm differential with a grounded centre tap
rantp ANT_P 0 50
rantn ANT_N 0 50

xdut ANT_P ANT_N OUT_P OUT_N RXEN BAND IREF VDD18 VDD33 0 ennix_rxfe band={band}
xmix OUT_P OUT_N 0 mixer_load

* nodes for the figures only
.save v(ant_p) v(ant_n) v(rxen) v(xdut.lna_p) v(xdut.lna_n) v(xdut.xfront.vgser) v(xdut.xfront.vsd) v(xdut.xfront.vgsh)
+ v(xdut.xfront.xcore.a_p) v(xdut.xfront.xcore.a_n) v(xdut.xfront.xcore.mid_p) v(xdut.xfront.xcore.mid_n)
+ v(xdut.xfront.xcore.b_p) v(xdut.xfront.xcore.b_n) v(xdut.xfront.xcore.g1_p) v(xdut.xfront.xcore.g1_n)
+ v(xdut.xfront.xcore.g2_p) v(xdut.xfront.xcore.g2_n) v(xdut.xfront.pw1_p) v(xdut.xfront.pw1_n)
+ v(xdut.xfront.pw2_p) v(xdut.xfront.pw2_n) v(xdut.xfront.dnw_p) v(xdut.xfront.dnw_n) v(xdut.xfront.xcore.gsh) v(xdut.xfront.bypass)

.control
set wr_singlescale
set wr_vecnames

* scale the PA to the loaded antenna in Tx
* The level is aimed 0.02 dB high (6.331622 V peak), as in tx_tone, because
* the stack's capacitance moves with the swing and the tone must not fall short.
ac lin 1 2e9 2e9
let transfer = mag(v(ant_p) - v(ant_n))
let amplitude = 0.5 * 6.331622 / transfer
let negative = -amplitude
echo "pa_transfer = $&transfer"
alter @vpap[sin] = [ 0 $&amplitude 2e9 120n ]
alter @vpan[sin] = [ 0 $&negative 2e9 120n ]

* start from Rx and check the receive bias lines at 1 ns
alter @vrxen[pulse] = [ $&vdd_sel 0 20n 1n 1n 10u 20u ]
tran 10p 1n
let last = length(time) - 1
let vgser = v(xdut.xfront.vgser)[last]
let vsd = v(xdut.xfront.vsd)[last]
let vgsh = v(xdut.xfront.vgsh)[last]
echo "bias_vgser_v = $&vgser"
echo "bias_vsd_v = $&vsd"
echo "bias_vgsh_v = $&vgsh"
if vgser < 0.9 * vdd33_sel or vsd > 0.1 * vdd33_sel or vgsh > 0.1 * vdd33_sel
  echo "ERROR: receive bias lines wrong at 1 ns"
  quit
end

* RXEN falls at 20 ns, the tone runs from 120 ns to 420 ns
echo "max_step_s = $&tstep_sel"
tran $&tstep_sel 420n 0 $&tstep_sel
let vant = v(ant_p) - v(ant_n)
let vlna = v(xdut.lna_p) - v(xdut.lna_n)
let rxen = v(rxen)
let ant_p = v(ant_p)
let ant_n = v(ant_n)
let lna_p = v(xdut.lna_p)
let lna_n = v(xdut.lna_n)
let vgsh = v(xdut.xfront.vgsh)
let a_p = v(xdut.xfront.xcore.a_p)
let a_n = v(xdut.xfront.xcore.a_n)
let mid_p = v(xdut.xfront.xcore.mid_p)
let mid_n = v(xdut.xfront.xcore.mid_n)
let b_p = v(xdut.xfront.xcore.b_p)
let b_n = v(xdut.xfront.xcore.b_n)
let g1_p = v(xdut.xfront.xcore.g1_p)
let g1_n = v(xdut.xfront.xcore.g1_n)
let g2_p = v(xdut.xfront.xcore.g2_p)
let g2_n = v(xdut.xfront.xcore.g2_n)
let pw1_p = v(xdut.xfront.pw1_p)
let pw1_n = v(xdut.xfront.pw1_n)
let pw2_p = v(xdut.xfront.pw2_p)
let pw2_n = v(xdut.xfront.pw2_n)
let dnw_p = v(xdut.xfront.dnw_p)
let dnw_n = v(xdut.xfront.dnw_n)
let gsh = v(xdut.xfront.xcore.gsh)
let vsd = v(xdut.xfront.vsd)
let bypass = v(xdut.xfront.bypass)
wrdata tx_start.txt vant vlna rxen vgsh ant_p ant_n lna_p lna_n a_p a_n mid_p mid_n b_p b_n g1_p g1_n g2_p g2_n pw1_p pw1_n pw2_p pw2_n dnw_p dnw_n gsh vsd bypass
.endc
.end
