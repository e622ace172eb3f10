* tank_ind: off-core centre-tapped input inductor

* Series loss is set for the given Q (10 unless a bench sets it) at the selected band's centre (2.0 or 2.4 GHz).
* The centre tap is VSS and carries the LNTA's DC current.
.subckt tank_ind LNA_P LNA_N VSS band=0 lhalf=1.79n q=10
.param fcentre = {band > 0.5 ? 2.4e9 : 2.0e9}
.param rloss = {6.283185307179586*fcentre*lhalf/q}

* P half
Lp LNA_P tap_p {lhalf}
Rp tap_p VSS {rloss}

* N half
Ln LNA_N tap_n {lhalf}
Rn tap_n VSS {rloss}
.ends tank_ind
