* ennix_rxfe
.subckt ennix_rxfe ANT_P ANT_N OUT_P OUT_N RXEN BAND IREF VDD18 VDD33 VSS band=0 lhalf=1.79n q=10
xfront ANT_P ANT_N LNA_P LNA_N RXEN BAND RX18 VDD18 VDD33 VSS rx_front band={band} lhalf={lhalf} q={q}
xlnta LNA_P LNA_N OUT_P OUT_N VB_CG VB_CAS VDD18 VSS lnta
xlbias IREF VB_CG VB_CAS RX18 VDD18 VSS lnta_bias
.ends ennix_rxfe
