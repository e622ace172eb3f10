* example fitted parameters of the receive path, typical corner
.model ennix_fit ennix_rxpath (
+ rin_rx0=92.0 xin_rx0=-14.0 gm_rx0=10.4e-3 c3_rx0=-18.0 c5_rx0=0.0 psat_rx0=0.08 vn_rx0=0.92e-9
+ rin_rx1=104.0 xin_rx1=9.0 gm_rx1=10.0e-3 c3_rx1=-16.0 c5_rx1=-90.0 psat_rx1=0.12 vn_rx1=0.95e-9
+ rin_tx0=2400.0 xin_tx0=-1900.0 gm_tx0=0.25e-3 c3_tx0=0.0 c5_tx0=0.0 psat_tx0=1e3 vn_tx0=6.0e-9
+ rin_tx1=2300.0 xin_tx1=-1600.0 gm_tx1=0.25e-3 c3_tx1=0.0 c5_tx1=0.0 psat_tx1=1e3 vn_tx1=6.0e-9
+ fc0=2.0e9 fc1=2.4e9 rout=1600 cout=50e-15 vocm=1.2 idd_rx=1.5e-3 idd_tx=0.1e-3 vsel=0.05)
