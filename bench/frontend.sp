frontend: whole circuit from Tx, RXEN rising at 200 ns with a -30 dBm 2.0 GHz tone, then back to Tx
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
.param tstep=20p
.param ready_step=1n
.csparam vdd33_sel={vdd33}
.csparam tstep_sel={tstep}
.csparam ready_step_sel={ready_step}
.csparam vdd_sel={vdd}

* supplies and reference
* The DUT's VDD18 and IREF pins are fed through 0 V sources, so that the
* bench mirror's own current stays out of the Tx power.
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
vpin18 VDD18 VDD18_PIN 0
xiref IREF_MIRROR VDD18 0 iref_source
vpiniref IREF_MIRROR IREF 0

* mode pin rises at 200 ns with 1 ns edges, band 0
vrxen RXEN_DRV 0 pulse(0 {vdd} 200n 1n 1n 10u 20u)
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 0
rband BAND_DRV BAND 500

* antenna, -30 dBm available in two 50 ohm halves, off PA across it
vsp SP 0 sin(0 0.014142 2e9)
vsn SN 0 sin(0 -0.014142 2e9)
rsp SP ANT_P 50
rsn SN ANT_N 50
xpa ANT_P ANT_N off_pa

xdut ANT_P ANT_N OUT_P OUT_N RXEN BAND IREF VDD18_PIN VDD33 0 ennix_rxfe band={band}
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

* mode change
echo "max_step_s = $&tstep_sel"
tran $&tstep_sel 2.2u 0 $&tstep_sel
let vant = v(ant_p) - v(ant_n)
let vout = v(out_p) - v(out_n)
let i18 = -i(vdd18)
let i33 = -i(vdd33)
let vb_cg = v(xdut.vb_cg)
let pin18 = i(vpin18)
let pin33 = -i(vdd33)
let piniref = i(vpiniref)
let iref = v(iref)
wrdata frontend.txt vant vout i18 i33 vb_cg pin18 pin33 piniref iref

* return to Tx from Rx, RXEN falling at 50 ns with the tone off
* No tone is needed for the bias lines, so the run can take 1 ns steps. It
* runs to 4 us so that the stack has settled before the Tx power window.
alter @vsp[sin] = [ 0 0 2e9 ]
alter @vsn[sin] = [ 0 0 2e9 ]
alter @vrxen[pulse] = [ $&vdd_sel 0 50n 1n 1n 10u 20u ]
echo "ready_max_step_s = $&ready_step_sel"
tran $&ready_step_sel 4u 0 $&ready_step_sel
let rxen = v(rxen)
let vgser = v(xdut.xfront.vgser)
let vsd = v(xdut.xfront.vsd)
let vgsh = v(xdut.xfront.vgsh)
let a_p = v(xdut.xfront.xcore.a_p)
let a_n = v(xdut.xfront.xcore.a_n)
let mid_p = v(xdut.xfront.xcore.mid_p)
let mid_n = v(xdut.xfront.xcore.mid_n)
let b_p = v(xdut.xfront.xcore.b_p)
let b_n = v(xdut.xfront.xcore.b_n)
let pin18 = i(vpin18)
let pin33 = -i(vdd33)
let piniref = i(vpiniref)
let iref = v(iref)
let vb_cg = v(xdut.vb_cg)
wrdata tx_return.txt rxen vgser vsd vgsh a_p a_n mid_p mid_n b_p b_n pin18 pin33 piniref iref vb_cg
.endc
.end
