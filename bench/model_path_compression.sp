model_path_compression: whole receive path in Rx, one tone at the band centre at rising levels
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
.param tstep=20p
.param settle=100n
.param window=20n
.csparam band_sel={band}
.csparam tstep_sel={tstep}
.csparam settle_sel={settle}
.csparam window_sel={window}
.csparam vdd33_sel={vdd33}

* supplies and reference
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
xiref IREF VDD18 0 iref_source

* mode and band pins through 500 ohm, Rx from the start
vrxen RXEN_DRV 0 {vdd}
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 {band*vdd}
rband BAND_DRV BAND 500

* tone at fc in two 50 ohm halves, amplitude set below
vsp SP 0 dc 0 sin(0 0 1e9)
vsn SN 0 dc 0 sin(0 0 1e9)
rsp SP ANT_P 50
rsn SN ANT_N 50
xpa ANT_P ANT_N off_pa

xdut ANT_P ANT_N OUT_P OUT_N RXEN BAND IREF VDD18 VDD33 0 ennix_rxfe band={band}
xmix OUT_P OUT_N 0 mixer_load

.control
set wr_singlescale
set wr_vecnames
let fc = 2.0e9 + 0.4e9 * band_sel
let t0 = settle_sel
let t1 = settle_sel + window_sel
echo "fc_hz = $&fc"
echo "window_start_s = $&t0"
echo "window_end_s = $&t1"
echo "band = $&band_sel"
echo "max_step_s = $&tstep_sel"

* levels in dBm of available power from 100 ohm, from linear to past 1 dB
* of compression
compose levels values (-40) (-30) (-24) (-20) (-17) (-15) (-13) (-12) (-11) (-10) (-9) (-8) (-7) (-6) (-5) (-4)
let k = 0

* check the receive bias lines
op
let vgser = v(xdut.xfront.vgser)
let vgsh = v(xdut.xfront.vgsh)
if vgser < 0.9 * vdd33_sel or vgsh > 0.1 * vdd33_sel
  echo "ERROR: receive bias lines wrong at the operating point"
  quit
end

save ant_p ant_n out_p out_n
while k < length(levels)
  set index = "$&k"
  let pin = levels[k]
  echo "pin_dbm_$index = $&pin"
  let half = sqrt(0.8 * 10 ^ (pin / 10)) / 2
  alter @vsp[sin] = [ 0 $&half $&fc ]
  let half = -half
  alter @vsn[sin] = [ 0 $&half $&fc ]
  tran $&tstep_sel $&t1 $&t0 $&tstep_sel
  let vant = v(ant_p) - v(ant_n)
  let vout = v(out_p) - v(out_n)
  linearize vant vout
  wrdata path_compression_{$index}.txt vant vout
  let k = k + 1
end
.endc
.end
