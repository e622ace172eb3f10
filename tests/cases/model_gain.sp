model gain and output noise into a known load
.model gain_test ennix_rxpath (gm_rx0=10e-3 c3_rx0=-20 vn_rx0=2e-9 rout=1600 cout=50e-15)

vdd18 VDD18 0 {vdd}
vrxen RXEN 0 {vdd}
vband BAND 0 0
vin ANT_P 0 dc 0 ac 1
nrx ANT_P 0 OUT_P OUT_N RXEN BAND VDD18 0 gain_test
rload OUT_P OUT_N 2k noisy=0
cload OUT_P OUT_N 100f

.control
pre_osdi ennix_rxpath.osdi
set num_threads=1
set numdgt=10

* gain at the centre and at 1 MHz
op
ac lin 1 2.0e9 2.0e9
let vout = v(out_p) - v(out_n)
let centre_re = real(vout)
let centre_im = imag(vout)
print centre_re centre_im
ac lin 1 1e6 1e6
let vout = v(out_p) - v(out_n)
let low_re = real(vout)
let low_im = imag(vout)
print low_re low_im

* output noise at the centre
noise v(out_p, out_n) vin lin 1 2.0e9 2.0e9
print onoise_spectrum
.endc
.end
