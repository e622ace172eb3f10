model_ac: Verilog-A receive path in the rx_ac environment, match and gain across the selected band
.include $ROOT/bench/env.spice
.include model_params.spice
.param band=0
.param fstart={1.8e9 + 0.4e9 * band}
.param fstop={fstart + 0.4e9}
.param points=21
.csparam fstart_hz={fstart}
.csparam fstop_hz={fstop}
.csparam sweep_points={points}

* supply
vdd18 VDD18 0 {vdd}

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

nrx ANT_P ANT_N OUT_P OUT_N RXEN BAND VDD18 0 ennix_fit
xmix OUT_P OUT_N 0 mixer_load

.control
* The model is loaded from the run folder, next to model_params.spice.
pre_osdi ennix_rxpath.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* band sweep, 21 points with the centre in the middle
op
ac lin $&sweep_points $&fstart_hz $&fstop_hz
let vant = v(ant_p) - v(ant_n)
let vout = v(out_p) - v(out_n)
wrdata model_ac.txt vant vout
.endc
.end
