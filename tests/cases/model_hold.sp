model transfer held beyond the cubic's peak, and linear with c3 = 0
.model hold_test ennix_rxpath (gm_rx0=10e-3 c3_rx0=-20 gm_tx0=2e-3 c3_tx0=0 rout=1000)

vdd18 VDD18 0 {vdd}
vrxen RXEN 0 {vdd}
vband BAND 0 0
vin ANT_P 0 0
nrx ANT_P 0 OUT_P OUT_N RXEN BAND VDD18 0 hold_test

.control
pre_osdi ennix_rxpath.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep in Rx, then in Tx
dc vin -0.6 0.6 0.01
let vout = v(out_p) - v(out_n)
wrdata hold_rx.txt vout
alter vrxen dc = 0
dc vin -0.6 0.6 0.01
let vout = v(out_p) - v(out_n)
wrdata hold_tx.txt vout
.endc
.end
