* rx_front
.subckt rx_front ANT_P ANT_N LNA_P LNA_N RXEN BAND RX18 VDD18 VDD33 VSS band=0 lhalf=1.79n q=10
xcore ANT_P ANT_N LNA_P LNA_N VGSER VSD VGSH VDD33 VSS PW1_P PW2_P PW1_N PW2_N DNW_P DNW_N BYPASS trsw_core
xbias RXEN VGSER VSD VGSH RX18 VDD18 VDD33 VSS BYPASS trsw_bias
xband LNA_P LNA_N BAND VDD18 VSS band_cap
xtank LNA_P LNA_N VSS tank_ind band={band} lhalf={lhalf} q={q}

* The P-well to deep n-well and deep n-well to substrate junctions come with
* the drawn core, whose extraction carries them as capacitors.
.ends rx_front
