model deck whose compiled model is absent
.model absent_test ennix_rxpath (gm_rx0=10e-3)
vdd18 VDD18 0 1.8
vin ANT_P 0 dc 0 ac 1
nrx ANT_P 0 OUT_P OUT_N VDD18 0 VDD18 0 absent_test
rload OUT_P OUT_N 2k

.control
pre_osdi absent_model.osdi
set num_threads=1
op
ac lin 1 2.0e9 2.0e9
let vout = v(out_p) - v(out_n)
print vout
.endc
.end
