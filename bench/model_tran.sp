model_tran: whole receive path in Rx, one tone at the band centre at rising levels, for the fit of p(v)
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
.param tstep=10p
.param settle=30n
.param window=5n
.csparam band_sel={band}
.csparam tstep_sel={tstep}
.csparam settle_sel={settle}
.csparam window_sel={window}

* supplies and reference
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
xiref IREF VDD18 0 iref_source

* mode and band pins through 500 ohm, Rx from the start
vrxen RXEN_DRV 0 {vdd}
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 {band*vdd}
rband BAND_DRV BAND 500

* antenna tone in two 50 ohm halves, amplitude set below
vsp SP 0 dc 0 sin(0 0 {2.0e9 + 0.4e9 * band})
vsn SN 0 dc 0 sin(0 0 {2.0e9 + 0.4e9 * band})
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
echo "max_step_s = $&tstep_sel"
echo "window_start_s = $&t0"
echo "window_end_s = $&t1"

* levels in dBm of available power from 100 ohm, from linear to about 4 dB
* of compression, with the loop index kept in the constant plot
compose levels values (-40) (-34) (-30) (-27) (-24) (-22) (-20) (-18) (-16) (-14) (-12) (-10) (-8) (-6) (-4) (-2)
let k = 0
save ant_p ant_n out_p out_n

* run each level, then resample the window on the step grid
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
  wrdata tran_{$index}.txt vant vout
  let k = k + 1
end
.endc
.end
