* rx_front
.subckt rx_front ANT_P ANT_N LNA_P LNA_N RXEN BAND VDD18 VDD33 VSS band=0
xcore ANT_P ANT_N LNA_P LNA_N VGSER VSD VGSH VDD33 VSS PW1_P PW2_P PW1_N PW2_N DNW_P DNW_N trsw_core
xbias RXEN VGSER VSD VGSH VDD18 VDD33 VSS trsw_bias
xband LNA_P LNA_N BAND VDD18 VSS band_cap
xtank LNA_P LNA_N VSS tank_ind band={band} lhalf=2.03n

* P-well to deep n-well junctions at well areas estimated from the kit's device generator
* Neither the MOS model nor the extraction carries them, so they stay here
* around the schematic and the extracted core alike. well_junction.spice holds
* the kit's junction parameters without its picoohm series resistance.
xjw1p PW1_P DNW_P well_pw2dn area=1610 perim=272
xjw2p PW2_P DNW_P well_pw2dn area=1610 perim=272
xjw1n PW1_N DNW_N well_pw2dn area=1610 perim=272
xjw2n PW2_N DNW_N well_pw2dn area=1610 perim=272

* deep n-well to substrate, one well a leg
xjdp VSS DNW_P well_ps2dn area=3900 perim=312
xjdn VSS DNW_N well_ps2dn area=3900 perim=312
.ends rx_front
