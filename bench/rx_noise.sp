rx_noise: switch plus LNTA noise figure at the band centre, by Nyquist and Friis
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/bench/env.spice
.param band=0
.csparam band_sel={band}

* front network as a two-port on its own supplies
vf18 F18 0 {vdd}
vf33 F33 0 {vdd33}
vfrx FRX_DRV 0 {vdd}
rfrx FRX_DRV FRX 500
vfband FBAND_DRV 0 {band*vdd}
rfband FBAND_DRV FBAND 500
vs1p S1P 0 dc 0 ac 0.5
vs1n S1N 0 dc 0 ac 0.5 180
rs1p S1P FANT_P 50
rs1n S1N FANT_N 50
xpa FANT_P FANT_N off_pa
vs2p S2P 0 dc 0 ac 0
vs2n S2N 0 dc 0 ac 0 180
rs2p S2P FLNA_P 50
rs2n S2N FLNA_N 50
xfront FANT_P FANT_N FLNA_P FLNA_N FRX FBAND FRX18 F18 F33 0 rx_front band={band}

* LNTA driven from the network's output impedance
* The source halves are set from S22 below and are noiseless, because the
* source's own noise is taken at 290 K in the post-processor.
vl18 L18 0 {vdd}
xiref IREF L18 0 iref_source
vep EP 0 dc 0 ac 0.5
ven EN 0 dc 0 ac 0.5 180
rzp EP ZP1 50 noisy=0
lzp ZP1 ZP2 1n
czp ZP2 LNA_P 1p
rzn EN ZN1 50 noisy=0
lzn ZN1 ZN2 1n
czn ZN2 LNA_N 1p
* DC return of the LNTA current, open at RF
lchp LNA_P 0 1m
lchn LNA_N 0 1m
xlnta LNA_P LNA_N OUT_P OUT_N VB_CG VB_CAS L18 0 lnta
xlbias IREF VB_CG VB_CAS L18 L18 0 lnta_bias
xmix OUT_P OUT_N 0 mixer_load noisy=0

.control
set wr_singlescale
set wr_vecnames
let fc = 2.0e9 + 0.4e9 * band_sel
let omega = 2 * pi * fc

* forward and reverse runs of the front network
op
ac lin 1 $&fc $&fc
let v1 = v(fant_p) - v(fant_n)
let v2 = v(flna_p) - v(flna_n)
wrdata noise_fwd.txt v1 v2
alter vs1p acmag = 0
alter vs1n acmag = 0
alter vs2p acmag = 0.5
alter vs2n acmag = 0.5
ac lin 1 $&fc $&fc
let v1 = v(fant_p) - v(fant_n)
let v2 = v(flna_p) - v(flna_n)
wrdata noise_rev.txt v1 v2

* source halves of Zout/2 each, with the reactance split over L and a 1 pF C
let s22 = 2 * v2 - 1
let zout = 100 * (1 + s22) / (1 - s22)
let rhalf = real(zout) / 2
let xhalf = imag(zout) / 2
let lhalf = (xhalf + 1 / (omega * 1e-12)) / omega
if lhalf < 0
  echo "ERROR: output reactance below the 1 pF range"
  quit
end
alter rzp = $&rhalf
alter rzn = $&rhalf
alter lzp = $&lhalf
alter lzn = $&lhalf
let zout_r = real(zout)
let zout_x = imag(zout)
echo "zout_r_ohm = $&zout_r"
echo "zout_x_ohm = $&zout_x"

* no fully-on thick-oxide device may stay in the circuit for .noise,
* because the kit gives it NaN or negative channel noise
alter vf33 dc = 0
alter vfrx dc = 0
alter vf18 dc = 0
alter vs2p acmag = 0
alter vs2n acmag = 0

* LNTA transfer from the source EMF, then its output noise
op
ac lin 1 $&fc $&fc
let vout = v(out_p) - v(out_n)
wrdata noise_lnta_ac.txt vout
noise v(out_p, out_n) vep lin 1 $&fc $&fc
wrdata noise_lnta.txt onoise_spectrum
.endc
.end
