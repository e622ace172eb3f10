model noise: 100 ohm source, off PA, noiseless input impedance, noise voltage ahead of a transconductor

.temp 16.85
.param rnoise=1

* 1 V differential EMF in two noiseless 50 ohm halves, off PA across the antenna
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ant_p 50 noisy=0
rsn sn ant_n 50 noisy=0
rpa ant_p ant_n 2k
cpa ant_p ant_n 0.4p

* input impedance 80 + j20 ohm at 2 GHz, noiseless
rin ant_p in1 80 noisy=0
lin in1 ant_n 1.59155n

* sensed voltage, then rnoise, whose thermal noise is vn^2 = 4 k T rnoise
esense sense 0 ant_p ant_n 1
rn sense sensed {rnoise}
gout 0 out sensed 0 10m
rload out 0 1k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 1 2e9 2e9
wrdata model_noise_ac.txt v(out)
noise v(out) vsp lin 1 2e9 2e9
wrdata model_noise.txt onoise_spectrum
.endc
.end
