model_compression: Verilog-A receive path, one tone at the band centre
.include $ROOT/bench/env.spice
.include model_params.spice
.param band=0
.param pin_dbm=-30
.param window_start=40n
.param window_end=60n
.param fc={2.0e9 + 0.4e9 * band}
.param emf={sqrt(0.8 * pow(10, pin_dbm / 10))}
.csparam fc_hz={fc}
.csparam pin_level={pin_dbm}
.csparam window_start_sel={window_start}
.csparam window_end_sel={window_end}

* supply
vdd18 VDD18 0 {vdd}

* mode and band pins through 500 ohm
vrxen RXEN_DRV 0 {vdd}
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 {band*vdd}
rband BAND_DRV BAND 500

* tone at fc of available power pin_dbm from 100 ohm
vsp SP 0 dc 0 sin(0 {emf/2} {fc})
vsn SN 0 dc 0 sin(0 {-emf/2} {fc})
rsp SP ANT_P 50
rsn SN ANT_N 50
xpa ANT_P ANT_N off_pa

nrx ANT_P ANT_N OUT_P OUT_N RXEN BAND VDD18 0 ennix_fit
xmix OUT_P OUT_N 0 mixer_load

* The default window from 40 ns to 60 ns holds whole cycles of the tone in
* both bands.
.control
* The model is loaded from the run folder, next to model_params.spice.
pre_osdi ennix_rxpath.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "fc_hz = $&fc_hz"
echo "pin_dbm = $&pin_level"
echo "window_start_s = $&window_start_sel"
echo "window_end_s = $&window_end_sel"

* run, then resample on the 5 ps grid
tran 5p $&window_end_sel $&window_start_sel 5p
let vant = v(ant_p) - v(ant_n)
let vout = v(out_p) - v(out_n)
linearize vant vout
wrdata model_compression.txt vant vout
.endc
.end
