power_up: whole circuit with the supplies ramped one after the other, RXEN open or high
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
.param order=0
.param rxen_drive=0
.param tstep=1n
.param first=100n
.param second=5u
.param ramp=1u
.param start33={order > 0.5 ? second : first}
.param start18={order > 0.5 ? first : second}
.csparam tstep_sel={tstep}
.csparam order_sel={order}
.csparam drive_sel={rxen_drive}
.csparam second_sel={second}

* supplies, one 1 us ramp each, VDD33 first for order 0
vdd18 VDD18 0 pwl(0 0 {start18} 0 {start18 + ramp} {vdd})
vdd33 VDD33 0 pwl(0 0 {start33} 0 {start33 + ramp} {vdd33})

* reference current, rising with VDD18 through the pfet_01v8 mirror of the benches
xrefdiode GATE GATE VDD18 VDD18 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xrefout IREF GATE VDD18 VDD18 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
iref GATE 0 pwl(0 0 {start18} 0 {start18 + ramp} 50u)

* mode pin driven high from its own supply at 50 ns, or left open
* The open pin is a 1 Tohm path, so only the IP's own pull-down holds it.
vrxen RXEN_DRV 0 pwl(0 0 50n 0 51n {vdd})
rrxen RXEN_DRV RXEN {rxen_drive > 0.5 ? 500 : 1e12}
vband BAND_DRV 0 0
rband BAND_DRV BAND 500

* idle PA, 100 ohm differential, and the antenna with a grounded centre tap
rpap ANT_P 0 50
rpan ANT_N 0 50
rantp ANT_P 0 50
rantn ANT_N 0 50

xdut ANT_P ANT_N OUT_P OUT_N RXEN BAND IREF VDD18 VDD33 0 ennix_rxfe band={band}
xmix OUT_P OUT_N 0 mixer_load

.control
set wr_singlescale
set wr_vecnames

* ramp both supplies
echo "supply_order = $&order_sel"
echo "rxen_driven = $&drive_sel"
echo "second_start_s = $&second_sel"
echo "max_step_s = $&tstep_sel"
tran $&tstep_sel 8u 0 $&tstep_sel
let vdd18 = v(vdd18)
let vdd33 = v(vdd33)
let rxen = v(rxen)
let vgser = v(xdut.xfront.vgser)
let vsd = v(xdut.xfront.vsd)
let vgsh = v(xdut.xfront.vgsh)
let a_p = v(xdut.xfront.xcore.a_p)
let a_n = v(xdut.xfront.xcore.a_n)
let mid_p = v(xdut.xfront.xcore.mid_p)
let mid_n = v(xdut.xfront.xcore.mid_n)
let b_p = v(xdut.xfront.xcore.b_p)
let b_n = v(xdut.xfront.xcore.b_n)
let vb_cg = v(xdut.vb_cg)
wrdata power_up.txt vdd18 vdd33 rxen vgser vsd vgsh a_p a_n mid_p mid_n b_p b_n vb_cg
.endc
.end
