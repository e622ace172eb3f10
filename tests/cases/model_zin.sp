model input impedance of each set, at its centre and off it
.model set_test ennix_rxpath (
+ rin_rx0=90 xin_rx0=-20 rin_rx1=110 xin_rx1=30
+ rin_tx0=1500 xin_tx0=-900 rin_tx1=60 xin_tx1=0
+ fc0=2.0e9 fc1=2.4e9)
.csparam vdd_level={vdd}

vdd18 VDD18 0 {vdd}
vrxen RXEN 0 0
vband BAND 0 0
vin ANT_P 0 dc 0 ac 1
nrx ANT_P 0 OUT_P OUT_N RXEN BAND VDD18 0 set_test
rload OUT_P OUT_N 1k

.control
pre_osdi ennix_rxpath.osdi
set num_threads=1
set numdgt=10

* Rx at each centre, then each below it
alter vrxen dc = $&vdd_level
op
ac lin 1 2.0e9 2.0e9
let z = -1 / i(vin)
let rx0_re = real(z)
let rx0_im = imag(z)
print rx0_re rx0_im
ac lin 1 1.0e9 1.0e9
let z = -1 / i(vin)
let rx0_half_im = imag(z)
print rx0_half_im
alter vband dc = $&vdd_level
op
ac lin 1 2.4e9 2.4e9
let z = -1 / i(vin)
let rx1_re = real(z)
let rx1_im = imag(z)
print rx1_re rx1_im
ac lin 1 1.2e9 1.2e9
let z = -1 / i(vin)
let rx1_half_im = imag(z)
print rx1_half_im

* Tx at each centre
alter vrxen dc = 0
op
ac lin 1 2.4e9 2.4e9
let z = -1 / i(vin)
let tx1_re = real(z)
let tx1_im = imag(z)
print tx1_re tx1_im
alter vband dc = 0
op
ac lin 1 2.0e9 2.0e9
let z = -1 / i(vin)
let tx0_re = real(z)
let tx0_im = imag(z)
print tx0_re tx0_im
.endc
.end
