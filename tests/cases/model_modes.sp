model mode selection without VDD18 and with RXEN open
.model mode_test ennix_rxpath (
+ rin_rx0=90 xin_rx0=0 rin_tx0=1500 xin_tx0=0 idd_rx=1e-3 idd_tx=0.2e-3
+ fc0=2.0e9 fc1=2.4e9)

vdd18 VDD18 0 0
vband BAND 0 0
vin ANT_P 0 dc 0 ac 1
nrx ANT_P 0 OUT_P OUT_N RXEN BAND VDD18 0 mode_test
rload OUT_P OUT_N 1k

* a second copy on its own supply, RXEN tied to it, for the Rx current and the
* default pull-down
vdd18rx VDD18RX 0 0
nrx2 ANT2 0 OUT2P OUT2N VDD18RX BAND VDD18RX 0 mode_test
rant2 ANT2 0 100
rload2 OUT2P OUT2N 1k

.control
pre_osdi ennix_rxpath.osdi
set num_threads=1
set numdgt=10

* RXEN open, VDD18 at 1.8 V, and the second copy in Rx
alter vdd18 dc = 1.8
alter vdd18rx dc = 1.8
op
let open_rxen = v(rxen)
let idd_on = -i(vdd18)
let idd_rx = -i(vdd18rx)
print open_rxen idd_on idd_rx
ac lin 1 2.0e9 2.0e9
let z = -1 / i(vin)
let open_re = real(z)
print open_re

* RXEN tied to a missing VDD18
alter vdd18 dc = 0
op
let idd_off = -i(vdd18)
print idd_off
ac lin 1 2.0e9 2.0e9
let z = -1 / i(vin)
let unpowered_re = real(z)
print unpowered_re
.endc
.end
