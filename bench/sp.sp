sp: rx_front two-port between 100 ohm differential ports, Rx then Tx, band 0
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/bench/env.spice
.param band=0
.param lhalf=1.79n
.param q=10

* supplies
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}

* mode and band pins through 500 ohm
vrxen RXEN_DRV 0 {vdd}
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 {band*vdd}
rband BAND_DRV BAND 500

* port 1 at the antenna, 1 V differential EMF in two 50 ohm halves
vs1p S1P 0 dc 0 ac 0.5
vs1n S1N 0 dc 0 ac 0.5 180
rs1p S1P ANT_P 50
rs1n S1N ANT_N 50
xpa ANT_P ANT_N off_pa

* port 2 at the LNTA input, two 50 ohm halves
rt2p LNA_P 0 50
rt2n LNA_N 0 50

xdut ANT_P ANT_N LNA_P LNA_N RXEN BAND RX18 VDD18 VDD33 0 rx_front band={band} lhalf={lhalf} q={q}

.control
set wr_singlescale
set wr_vecnames

* receive mode
op
echo "rx_vgser_v = $&v(xdut.vgser)"
echo "rx_vsd_v = $&v(xdut.vsd)"
echo "rx_vgsh_v = $&v(xdut.vgsh)"
ac lin 1 2e9 2e9
let v1 = v(ant_p) - v(ant_n)
let v2 = v(lna_p) - v(lna_n)
wrdata sp_rx.txt v1 v2

* transmit mode, off-PA load out
* In Tx the PA is the source, so its off-state load leaves the antenna.
alter vrxen dc = 0
alter @r.xpa.rpa[resistance] = 1e15
alter @c.xpa.cpa[capacitance] = 1e-21
echo "tx_pa_load_ohm = $&@r.xpa.rpa[resistance]"
op
echo "tx_vgser_v = $&v(xdut.vgser)"
echo "tx_vsd_v = $&v(xdut.vsd)"
echo "tx_vgsh_v = $&v(xdut.vgsh)"
ac lin 1 2e9 2e9
let v1 = v(ant_p) - v(ant_n)
let v2 = v(lna_p) - v(lna_n)
wrdata sp_tx.txt v1 v2
.endc
.end
