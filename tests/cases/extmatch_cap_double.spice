* pair, extracted by Magic
.subckt pair IN OUT VB VSS
X0 out VB IN VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 m=2
X1 out VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 VSS tail VSS sky130_fd_pr__res_high_po_0p35 l=5
X3 VB tail VSS sky130_fd_pr__res_high_po_0p35 l=20
Cw0 IN out 5e-16
Cw1 out VSS 2.4e-14
Cw2 IN VSS 2e-14
Cw3 VB VSS 3e-15
Cw4 tail VSS 1.25e-15
.ends
