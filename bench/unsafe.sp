unsafe: the two forbidden sequences, a 23 dBm tone held while RXEN rises, and a tone with VDD33 absent
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
.param sequence=0
.param tstep=20p
.param vdd33_on={sequence > 0.5 ? 0 : vdd33}
.param rxen_high={sequence > 0.5 ? 0 : vdd}
.csparam sequence_sel={sequence}
.csparam tstep_sel={tstep}

* supplies and reference, VDD33 held at 0 V in sequence 1
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33_on}
xiref IREF VDD18 0 iref_source

* mode pin, rising at 100 ns in sequence 0 and low throughout in sequence 1
vrxen RXEN_DRV 0 pwl(0 0 100n 0 101n {rxen_high})
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 0
rband BAND_DRV BAND 500

* PA, 100 ohm differential, scaled below for 23 dBm at the loaded antenna
vpap PAP 0 dc 0 ac 0.5 sin(0 3.0 2e9)
rpap PAP ANT_P 50
vpan PAN 0 dc 0 ac 0.5 180 sin(0 -3.0 2e9)
rpan PAN ANT_N 50

* antenna, 100 ohm differential with a grounded centre tap
rantp ANT_P 0 50
rantn ANT_N 0 50

xdut ANT_P ANT_N OUT_P OUT_N RXEN BAND IREF VDD18 VDD33 0 ennix_rxfe band={band}
xmix OUT_P OUT_N 0 mixer_load

.control
set wr_singlescale
set wr_vecnames
echo "sequence = $&sequence_sel"

* scale the PA to the loaded antenna in the starting state
* The level is aimed 0.02 dB high (6.331622 V peak), as in tx_tone, and the
* correction below 0.05 dB high, because the peak carries harmonics.
ac lin 1 2e9 2e9
let transfer = mag(v(ant_p) - v(ant_n))
let amplitude = 0.5 * 6.331622 / transfer
let negative = -amplitude
echo "pa_transfer = $&transfer"
set pa_amplitude = $&amplitude
alter @vpap[sin] = [ 0 $&amplitude 2e9 ]
alter @vpan[sin] = [ 0 $&negative 2e9 ]

* correct the level from a short run, because without VDD33 the switch
* loads the antenna harder at 23 dBm than in the AC run
tran $&tstep_sel 60n 0 $&tstep_sel
let first_vant = v(ant_p) - v(ant_n)
meas tran antenna_peak MAX first_vant from=40n to=60n
let amplitude = $pa_amplitude * 6.3680 / antenna_peak
let negative = -amplitude
echo "antenna_first_peak_v = $&antenna_peak"
alter @vpap[sin] = [ 0 $&amplitude 2e9 ]
alter @vpan[sin] = [ 0 $&negative 2e9 ]

* tone from the start, 500 ns
echo "max_step_s = $&tstep_sel"
tran $&tstep_sel 500n 0 $&tstep_sel
let vant = v(ant_p) - v(ant_n)
let lna_p = v(xdut.lna_p)
let lna_n = v(xdut.lna_n)
let gate_p = v(xdut.xlnta.gate_p)
let gate_n = v(xdut.xlnta.gate_n)
let vgser = v(xdut.xfront.vgser)
let vgsh = v(xdut.xfront.vgsh)
let vsd = v(xdut.xfront.vsd)
wrdata unsafe.txt vant lna_p lna_n gate_p gate_n vgser vgsh vsd
.endc
.end
