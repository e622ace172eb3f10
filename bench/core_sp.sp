core_sp: trsw_core alone in Rx with its bias, two-port between 100 ohm differential ports

* The bias network is not part of the drawn core and comes from its own schematic.
.include $ROOT/build/xschem/trsw_bias.spice

* supplies
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}

* RXEN high through 500 ohm
vrxen RXEN_DRV 0 {vdd}
rrxen RXEN_DRV RXEN 500

* port 1 at the antenna, two 50 ohm halves, 1 V differential EMF when driven
vs1p S1P 0 dc 0 ac 0.5
vs1n S1N 0 dc 0 ac 0.5 180
rs1p S1P ANT_P 50
rs1n S1N ANT_N 50

* port 2 at the LNA side, two 50 ohm halves, idle in the forward run
vs2p S2P 0 dc 0 ac 0
vs2n S2N 0 dc 0 ac 0
rs2p S2P LNA_P 50
rs2n S2N LNA_N 50

xcore ANT_P ANT_N LNA_P LNA_N VGSER VSD VGSH VDD33 0 PW1_P PW2_P PW1_N PW2_N DNW_P DNW_N BYPASS trsw_core
xbias RXEN VGSER VSD VGSH RX18 VDD18 VDD33 0 BYPASS trsw_bias

.control
set wr_singlescale
set wr_vecnames

op
echo "rx_vgser_v = $&v(vgser)"
echo "rx_vsd_v = $&v(vsd)"
echo "rx_vgsh_v = $&v(vgsh)"

* forward, driven at port 1
ac lin 1 2e9 2e9
let v1 = v(ant_p) - v(ant_n)
let v2 = v(lna_p) - v(lna_n)
wrdata core_sp_forward.txt v1 v2

* reverse, driven at port 2
alter @vs1p[acmag] = 0
alter @vs1n[acmag] = 0
alter @vs2p[acmag] = 0.5
alter @vs2n[acmag] = 0.5
alter @vs2n[acphase] = 180
ac lin 1 2e9 2e9
let v1 = v(ant_p) - v(ant_n)
let v2 = v(lna_p) - v(lna_n)
wrdata core_sp_reverse.txt v1 v2
.endc
.end
