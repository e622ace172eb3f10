Series RC one-port against 50 ohm

Vs src 0 dc 0 ac 1
Rs src p1 50
Rx p1 m 20
Cx m 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 11 0.5e9 1.5e9
wrdata rc_ac.txt v(src) v(p1)
meas ac v1_mag find vm(p1) at=1e9
let v1_at_1g = v(p1)[5]
print v1_at_1g
.endc
.end
