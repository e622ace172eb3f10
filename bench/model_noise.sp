model_noise: Verilog-A receive path noise at the band centre, in the rx_noise source environment
.include $ROOT/bench/env.spice
.include model_params.spice
.param band=0
.param fc={2.0e9 + 0.4e9 * band}
.csparam fc_hz={fc}

* supply
vdd18 VDD18 0 {vdd}

* mode and band pins through 500 ohm
vrxen RXEN_DRV 0 {vdd}
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 {band*vdd}
rband BAND_DRV BAND 500

* 100 ohm differential source, 1 V EMF, off PA across the antenna
* The source halves are noiseless, because the source's own noise is taken at
* 290 K in the post-processor. The off PA is noisy at the deck temperature.
vsp SP 0 dc 0 ac 0.5
vsn SN 0 dc 0 ac 0.5 180
rsp SP ANT_P 50 noisy=0
rsn SN ANT_N 50 noisy=0
xpa ANT_P ANT_N off_pa

nrx ANT_P ANT_N OUT_P OUT_N RXEN BAND VDD18 0 ennix_fit
xmix OUT_P OUT_N 0 mixer_load noisy=0

* The noise figure is F = 1 + N / (4 k T0 R |H|^2), with T0 = 290 K, R = 100 ohm,
* H the transfer from the differential EMF to V(OUT_P, OUT_N) (model_noise_ac.txt)
* and N the output noise density of this run (model_noise.txt), which holds the
* model's vn and the off PA but neither the source nor the mixer load.
.control
* The model is loaded from the run folder, next to model_params.spice.
pre_osdi ennix_rxpath.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "fc_hz = $&fc_hz"

* transfer from the EMF, then the output noise
op
ac lin 1 $&fc_hz $&fc_hz
let vout = v(out_p) - v(out_n)
wrdata model_noise_ac.txt vout
noise v(out_p, out_n) vsp lin 1 $&fc_hz $&fc_hz
wrdata model_noise.txt onoise_spectrum
.endc
.end
