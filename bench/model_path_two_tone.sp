model_path_two_tone: whole receive path in Rx, two equal tones about the band centre at several levels
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
.param df=10e6
.param tstep=20p
.param settle=100n
.param window=100n
.csparam band_sel={band}
.csparam df_sel={df}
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

* tones at fc - df and fc + df in two 50 ohm halves, amplitudes set below
vsp1 SP1 0 dc 0 sin(0 0 1e9)
vsp2 SP SP1 dc 0 sin(0 0 1e9)
vsn1 SN1 0 dc 0 sin(0 0 1e9)
vsn2 SN SN1 dc 0 sin(0 0 1e9)
rsp SP ANT_P 50
rsn SN ANT_N 50
xpa ANT_P ANT_N off_pa

xdut ANT_P ANT_N OUT_P OUT_N RXEN BAND IREF VDD18 VDD33 0 ennix_rxfe band={band}
xmix OUT_P OUT_N 0 mixer_load

* The window holds whole periods of both tones and of both third-order
* products when df divides them all, as 10 MHz does at 1.99 and 2.01 GHz.
.control
set wr_singlescale
set wr_vecnames
let fc = 2.0e9 + 0.4e9 * band_sel
let f1 = fc - df_sel
let f2 = fc + df_sel
let t0 = settle_sel
let t1 = settle_sel + window_sel
echo "fc_hz = $&fc"
echo "df_hz = $&df_sel"
echo "window_start_s = $&t0"
echo "window_end_s = $&t1"
echo "band = $&band_sel"
echo "max_step_s = $&tstep_sel"

* levels per tone in dBm of available power from 100 ohm
compose levels values (-30) (-27.5) (-25) (-22.5) (-20)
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
  alter @vsp1[sin] = [ 0 $&half $&f1 ]
  alter @vsp2[sin] = [ 0 $&half $&f2 ]
  let half = -half
  alter @vsn1[sin] = [ 0 $&half $&f1 ]
  alter @vsn2[sin] = [ 0 $&half $&f2 ]
  tran $&tstep_sel $&t1 $&t0 $&tstep_sel
  let vant = v(ant_p) - v(ant_n)
  let vout = v(out_p) - v(out_n)
  linearize vant vout
  wrdata path_two_tone_{$index}.txt vant vout
  let k = k + 1
end
.endc
.end
