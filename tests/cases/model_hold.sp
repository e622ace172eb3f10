model transfer held beyond the polynomial's peak, clamped at psat, and linear with c3 = 0
.model hold_test ennix_rxpath (gm_rx0=10e-3 c3_rx0=-20 c5_rx0=0 psat_rx0=1e3
+ gm_tx0=2e-3 c3_tx0=0 c5_tx0=0 psat_tx0=1e3
+ gm_rx1=10e-3 c3_rx1=-10 c5_rx1=-100 psat_rx1=1e3
+ gm_tx1=10e-3 c3_tx1=-10 c5_tx1=-100 psat_tx1=0.05 rout=1000)

.csparam vdd_level={vdd}

vdd18 VDD18 0 {vdd}
vrxen RXEN 0 {vdd}
vband BAND 0 0
vin ANT_P 0 0
nrx ANT_P 0 OUT_P OUT_N RXEN BAND VDD18 0 hold_test

.option reltol=1e-7 vntol=1e-12

.control
pre_osdi ennix_rxpath.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep in Rx, then in Tx, in band 0 then band 1
dc vin -0.6 0.6 0.01
let vout = v(out_p) - v(out_n)
wrdata hold_rx.txt vout
alter vrxen dc = 0
dc vin -0.6 0.6 0.01
let vout = v(out_p) - v(out_n)
wrdata hold_tx.txt vout
alter vband dc = $&vdd_level
alter vrxen dc = $&vdd_level
dc vin -0.6 0.6 0.01
let vout = v(out_p) - v(out_n)
wrdata hold_quintic.txt vout
alter vrxen dc = 0
dc vin -0.6 0.6 0.01
let vout = v(out_p) - v(out_n)
wrdata hold_clamp.txt vout
.endc
.end
