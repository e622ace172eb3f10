model_front: rx_front alone as a two-port between 100 ohm differential ports, Rx then Tx, at the band centre
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.param band=0
.csparam band_sel={band}

* supplies
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}

* mode and band pins through 500 ohm
vrxen RXEN_DRV 0 {vdd}
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 {band*vdd}
rband BAND_DRV BAND 500

* port 1 at the antenna, 1 V differential EMF in two 50 ohm halves, no off PA
vs1p S1P 0 dc 0 ac 0.5
vs1n S1N 0 dc 0 ac 0.5 180
rs1p S1P ANT_P 50
rs1n S1N ANT_N 50

* port 2 at the LNTA input, the same
vs2p S2P 0 dc 0 ac 0
vs2n S2N 0 dc 0 ac 0 180
rs2p S2P LNA_P 50
rs2n S2N LNA_N 50

xdut ANT_P ANT_N LNA_P LNA_N RXEN BAND RX18 VDD18 VDD33 0 rx_front band={band}

.control
set wr_singlescale
set wr_vecnames
let fc = 2.0e9 + 0.4e9 * band_sel

* receive mode, forward then reverse
op
echo "rx_vgser_v = $&v(xdut.vgser)"
echo "rx_vgsh_v = $&v(xdut.vgsh)"
echo "tank_r_ohm = $&@r.xdut.xtank.rp[resistance]"
ac lin 1 $&fc $&fc
let v1 = v(ant_p) - v(ant_n)
let v2 = v(lna_p) - v(lna_n)
wrdata front_rx_fwd.txt v1 v2
alter vs1p acmag = 0
alter vs1n acmag = 0
alter vs2p acmag = 0.5
alter vs2n acmag = 0.5
ac lin 1 $&fc $&fc
let v1 = v(ant_p) - v(ant_n)
let v2 = v(lna_p) - v(lna_n)
wrdata front_rx_rev.txt v1 v2

* transmit mode, forward then reverse
alter vrxen dc = 0
alter vs1p acmag = 0.5
alter vs1n acmag = 0.5
alter vs2p acmag = 0
alter vs2n acmag = 0
op
echo "tx_vgser_v = $&v(xdut.vgser)"
echo "tx_vgsh_v = $&v(xdut.vgsh)"
ac lin 1 $&fc $&fc
let v1 = v(ant_p) - v(ant_n)
let v2 = v(lna_p) - v(lna_n)
wrdata front_tx_fwd.txt v1 v2
alter vs1p acmag = 0
alter vs1n acmag = 0
alter vs2p acmag = 0.5
alter vs2n acmag = 0.5
ac lin 1 $&fc $&fc
let v1 = v(ant_p) - v(ant_n)
let v2 = v(lna_p) - v(lna_n)
wrdata front_tx_rev.txt v1 v2
.endc
.end
