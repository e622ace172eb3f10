tx_ready: whole circuit from Rx, RXEN falling at 50 ns, time until the switch holds Tx
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/well_junction.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
.param tstep=1n
.csparam vdd33_sel={vdd33}
.csparam tstep_sel={tstep}

* supplies and reference
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
xiref IREF VDD18 0 iref_source

* mode pin falls at 50 ns with 1 ns edges, band 0
vrxen RXEN_DRV 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 0
rband BAND_DRV BAND 500

* idle PA, 100 ohm differential, and the antenna with a grounded centre tap
rpap ANT_P 0 50
rpan ANT_N 0 50
rantp ANT_P 0 50
rantn ANT_N 0 50

xdut ANT_P ANT_N OUT_P OUT_N RXEN BAND IREF VDD18 VDD33 0 ennix_rxfe band={band}
xmix OUT_P OUT_N 0 mixer_load

.control
set wr_singlescale
set wr_vecnames

* check the receive bias lines at 1 ns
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

* mode change
echo "max_step_s = $&tstep_sel"
tran $&tstep_sel 3u 0 $&tstep_sel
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
wrdata tx_ready.txt rxen vgser vsd vgsh a_p a_n mid_p mid_n b_p b_n
.endc
.end
