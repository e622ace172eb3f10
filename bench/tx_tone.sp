tx_tone: Tx isolation under a 0 dBm then a 23 dBm 2.0 GHz tone, and switch device stress
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
.param tstep=20p
.csparam vdd33_sel={vdd33}
.csparam tstep_sel={tstep}

* supplies and reference
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
xiref IREF VDD18 0 iref_source

* transmit mode, band 0
vrxen RXEN_DRV 0 0
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 0
rband BAND_DRV BAND 500

* PA, 100 ohm differential, 0 dBm then 23 dBm at the antenna from 300 ns
* The EMFs here are placeholders. The control block scales them by the loaded
* antenna's transfer, because the switch loads the node below 100 ohm.
* The second source starts on a whole period, so the two EMFs stay in phase.
vpa0p PA0P 0 dc 0 ac 0.5 sin(0 0.4472 2e9)
vpa1p PA1P PA0P sin(0 5.8774 2e9 300n)
rpap PA1P ANT_P 50
vpa0n PA0N 0 dc 0 ac 0.5 180 sin(0 -0.4472 2e9)
vpa1n PA1N PA0N sin(0 -5.8774 2e9 300n)
rpan PA1N ANT_N 50

* antenna, 100 ohm differential with a grounded centre tap
rantp ANT_P 0 50
rantn ANT_N 0 50

xdut ANT_P ANT_N OUT_P OUT_N RXEN BAND IREF VDD18 VDD33 0 ennix_rxfe band={band}
xmix OUT_P OUT_N 0 mixer_load

.control
set wr_singlescale
set wr_vecnames

* check the transmit bias lines at 1 ns
tran 10p 1n
let last = length(time) - 1
let vgser = v(xdut.xfront.vgser)[last]
let vsd = v(xdut.xfront.vsd)[last]
let vgsh = v(xdut.xfront.vgsh)[last]
echo "bias_vgser_v = $&vgser"
echo "bias_vsd_v = $&vsd"
echo "bias_vgsh_v = $&vgsh"
if vgser > 0.1 * vdd33_sel or vsd < 0.9 * vdd33_sel or vgsh < 0.9 * vdd33_sel
  echo "ERROR: transmit bias lines wrong at 1 ns"
  quit
end

* scale the PA to the loaded antenna
* Each level is aimed 0.02 dB high (0.448245 V and 6.331622 V peak), because
* the stack's capacitance moves with the swing and the tone must not fall short.
ac lin 1 2e9 2e9
let transfer = mag(v(ant_p) - v(ant_n))
let low_amplitude = 0.5 * 0.448245 / transfer
let step_amplitude = 0.5 * (6.331622 - 0.448245) / transfer
let low_negative = -low_amplitude
let step_negative = -step_amplitude
echo "pa_transfer = $&transfer"
alter @vpa0p[sin] = [ 0 $&low_amplitude 2e9 ]
alter @vpa0n[sin] = [ 0 $&low_negative 2e9 ]
alter @vpa1p[sin] = [ 0 $&step_amplitude 2e9 300n ]
alter @vpa1n[sin] = [ 0 $&step_negative 2e9 300n ]

* both tone levels
echo "max_step_s = $&tstep_sel"
tran $&tstep_sel 600n 0 $&tstep_sel
let vant = v(ant_p) - v(ant_n)
let vlna = v(xdut.lna_p) - v(xdut.lna_n)
let ant_p = v(ant_p)
let ant_n = v(ant_n)
let lna_p = v(xdut.lna_p)
let lna_n = v(xdut.lna_n)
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
wrdata tx_tone.txt vant vlna ant_p ant_n lna_p lna_n a_p a_n mid_p mid_n b_p b_n g1_p g1_n g2_p g2_n pw1_p pw1_n pw2_p pw2_n dnw_p dnw_n gsh vsd bypass
.endc
.end
