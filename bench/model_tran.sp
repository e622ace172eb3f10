model_tran: whole receive path in Rx, one tone at the band centre at five levels, for the third-order fit
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
.param tstep=20p
.param tstop=12n
.csparam band_sel={band}
.csparam tstep_sel={tstep}
.csparam tstop_sel={tstop}

* supplies and reference
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
xiref IREF VDD18 0 iref_source

* mode and band pins through 500 ohm, Rx from the start
vrxen RXEN_DRV 0 {vdd}
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 {band*vdd}
rband BAND_DRV BAND 500

* antenna tone in two 50 ohm halves, differential EMF amplitude set below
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
save ant_p ant_n out_p out_n

* tone levels, differential EMF in volts, from linear to about 0.1 dB of compression
* A fifth-order term is fitted beside the cubic, because at ss_hot the
* compression steepens faster than a cubic even at these levels, and higher
* levels pull the fitted cubic away from its small-signal value.
compose levels values 0.01 0.025 0.05 0.075 0.1
echo "max_step_s = $&tstep_sel"
foreach k 0 1 2 3 4
  let half = levels[$k] / 2
  let fc_now = fc
  alter @vsp[sin] = [ 0 $&half $&fc_now ]
  let half = -levels[$k] / 2
  alter @vsn[sin] = [ 0 $&half $&fc_now ]
  tran $&tstep_sel $&tstop_sel 0 $&tstep_sel
  let vant = v(ant_p) - v(ant_n)
  let vout = v(out_p) - v(out_n)
  wrdata tran_{$k}.txt vant vout
end
.endc
.end
