rx_ac: whole receive path in Rx, antenna match and gain across the selected band
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
.param lhalf=1.79n
.param q=10
.csparam band_sel={band}
.csparam vdd_sel={vdd}

* supplies and reference
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
xiref IREF VDD18 0 iref_source

* mode and band pins through 500 ohm
vrxen RXEN_DRV 0 {vdd}
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 {band*vdd}
rband BAND_DRV BAND 500

* antenna, 1 V differential EMF in two 50 ohm halves, off PA across it
vsp SP 0 dc 0 ac 0.5
vsn SN 0 dc 0 ac 0.5 180
rsp SP ANT_P 50
rsn SN ANT_N 50
xpa ANT_P ANT_N off_pa

xdut ANT_P ANT_N OUT_P OUT_N RXEN BAND IREF VDD18 VDD33 0 ennix_rxfe band={band} lhalf={lhalf} q={q}
xmix OUT_P OUT_N 0 mixer_load

.control
set wr_singlescale
set wr_vecnames

* bias levels from node voltages
* Device probes fail once lnta is extracted, so VDS minus VDSAT comes from
* bias_margins on the schematic.
op
let iref_headroom = vdd_sel - v(iref)
echo "iref_headroom_v = $&iref_headroom"
echo "tank_r_ohm = $&@r.xdut.xfront.xtank.rp[resistance]"
let out_dc = v(out_p)
echo "out_dc_v = $&out_dc"

* band sweep, 21 points with the centre in the middle
let fstart = 1.8e9 + 0.4e9 * band_sel
let fstop = fstart + 0.4e9
ac lin 21 $&fstart $&fstop
let vant = v(ant_p) - v(ant_n)
let vout = v(out_p) - v(out_n)
wrdata rx_ac.txt vant vout
.endc
.end
