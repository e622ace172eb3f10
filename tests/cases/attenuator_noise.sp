50 ohm T attenuator noise at 85 C

* Source and load resistors are noiseless, so the output noise is the pad's own.
.temp 85
Vs src 0 dc 0 ac 1
Rs src p1 50 noisy=0
Ra p1 mid 26
Rb mid 0 35
Rc mid p2 26
Rl p2 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 5 1e9 3e9
wrdata attenuator_transfer.txt v(src) v(p2)
noise v(p2) Vs lin 5 1e9 3e9
setplot noise1
wrdata attenuator_noise.txt onoise_spectrum
.endc
.end
