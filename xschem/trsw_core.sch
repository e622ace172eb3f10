v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {T/R switch core} -400 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=ANT_P}
C {devices/iopin.sym} -400 -650 0 0 {name=p2 lab=ANT_N}
C {devices/iopin.sym} -400 -620 0 0 {name=p3 lab=LNA_P}
C {devices/iopin.sym} -400 -590 0 0 {name=p4 lab=LNA_N}
C {devices/iopin.sym} -400 -560 0 0 {name=p5 lab=VGSER}
C {devices/iopin.sym} -400 -530 0 0 {name=p6 lab=VSD}
C {devices/iopin.sym} -400 -500 0 0 {name=p7 lab=VGSH}
C {devices/iopin.sym} -400 -470 0 0 {name=p8 lab=VDD33}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=VSS}
C {devices/iopin.sym} -400 -410 0 0 {name=p10 lab=PW1_P}
C {devices/iopin.sym} -400 -380 0 0 {name=p11 lab=PW2_P}
C {devices/iopin.sym} -400 -350 0 0 {name=p12 lab=PW1_N}
C {devices/iopin.sym} -400 -320 0 0 {name=p13 lab=PW2_N}
C {devices/iopin.sym} -400 -290 0 0 {name=p14 lab=DNW_P}
C {devices/iopin.sym} -400 -260 0 0 {name=p15 lab=DNW_N}
C {devices/iopin.sym} -560 -260 0 0 {name=p16 lab=BYPASS}
T {The schematic holds no well junctions. The drawn core's extraction carries the P-well
to deep n-well and deep n-well to substrate junctions as capacitors.
As drawn, each P-well is 64.11 x 26.21 um (1680.3 um2, 180.64 um perimeter)
and each deep n-well 134.02 x 30.01 um (4021.9 um2, 328.06 um perimeter).} -400 -220 0 0 0.25 0.25 {}

T {Leg P} -100 -120 0 0 0.4 0.4 {}

T {30 pF DC block, bottom plate on ANT_P} -60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CANT_P model=cap_mim_m3_1 W=100 L=150 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=A_P}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=ANT_P}

T {1.35 ohm at tt. mult=2 because
the model bins stop at 1010 um} 160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1_P L=0.5 W=750 nf=75 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=A_P}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 lab=G1_P}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=MID_P}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 lab=PW1_P}

T {Same as M1} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2_P L=0.5 W=750 nf=75 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=MID_P}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=G2_P}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=B_P}
C {devices/lab_pin.sym} 420 0 0 1 {name=l10 lab=PW2_P}

T {30 pF DC block, bottom plate on LNA_P
where the tank absorbs it} 560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CLNA_P model=cap_mim_m3_1 W=100 L=150 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 lab=B_P}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 lab=LNA_P}

T {Across M1 to balance the mid node's
load to ground, bottom plate on A_P} 760 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CDS1_P model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=MID_P}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=A_P}

T {Gate MIMs, 0.5 pF, hold each gate at its device midpoint} -60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CGD1_P model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l15 lab=G1_P}
C {devices/lab_pin.sym} 0 230 0 0 {name=l16 lab=A_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 200 0 0 {name=CGS1_P model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 170 0 0 {name=l17 lab=G1_P}
C {devices/lab_pin.sym} 150 230 0 0 {name=l18 lab=MID_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CGD2_P model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l19 lab=G2_P}
C {devices/lab_pin.sym} 300 230 0 0 {name=l20 lab=MID_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 200 0 0 {name=CGS2_P model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 170 0 0 {name=l21 lab=G2_P}
C {devices/lab_pin.sym} 450 230 0 0 {name=l22 lab=B_P}

T {Well MIMs, 1 pF, about 2.5 times the P-well junction to DNW} 560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CWD1_P model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l23 lab=PW1_P}
C {devices/lab_pin.sym} 600 230 0 0 {name=l24 lab=A_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 200 0 0 {name=CWS1_P model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 170 0 0 {name=l25 lab=PW1_P}
C {devices/lab_pin.sym} 750 230 0 0 {name=l26 lab=MID_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CWD2_P model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l27 lab=PW2_P}
C {devices/lab_pin.sym} 900 230 0 0 {name=l28 lab=MID_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 200 0 0 {name=CWS2_P model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 170 0 0 {name=l29 lab=PW2_P}
C {devices/lab_pin.sym} 1050 230 0 0 {name=l30 lab=B_P}

T {Gate and well resistors, 20 kohm, open at RF} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RG1_P W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l31 lab=VGSER}
C {devices/lab_pin.sym} 0 430 0 0 {name=l32 lab=G1_P}
C {devices/lab_pin.sym} -20 400 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 400 0 0 {name=RG2_P W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 370 0 0 {name=l34 lab=VGSER}
C {devices/lab_pin.sym} 150 430 0 0 {name=l35 lab=G2_P}
C {devices/lab_pin.sym} 130 400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=RW1_P W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l37 lab=PW1_P}
C {devices/lab_pin.sym} 300 430 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 280 400 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 400 0 0 {name=RW2_P W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 370 0 0 {name=l40 lab=PW2_P}
C {devices/lab_pin.sym} 450 430 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 430 400 0 0 {name=l42 lab=VSS}

T {Drain-source resistors, 20 kohm,
set the mid node in Tx} 560 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RDS1_P W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l43 lab=A_P}
C {devices/lab_pin.sym} 600 430 0 0 {name=l44 lab=MID_P}
C {devices/lab_pin.sym} 580 400 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 750 400 0 0 {name=RDS2_P W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 370 0 0 {name=l46 lab=MID_P}
C {devices/lab_pin.sym} 750 430 0 0 {name=l47 lab=B_P}
C {devices/lab_pin.sym} 730 400 0 0 {name=l48 lab=VSS}

T {10 kohm to VSD} 860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=RSDA_P W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l49 lab=VSD}
C {devices/lab_pin.sym} 900 430 0 0 {name=l50 lab=A_P}
C {devices/lab_pin.sym} 880 400 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1050 400 0 0 {name=RSDB_P W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 370 0 0 {name=l52 lab=VSD}
C {devices/lab_pin.sym} 1050 430 0 0 {name=l53 lab=B_P}
C {devices/lab_pin.sym} 1030 400 0 0 {name=l54 lab=VSS}

T {100 kohm, DNW floats at RF} 1160 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RDNW_P W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l55 lab=VDD33}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l56 lab=DNW_P}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l57 lab=VSS}

T {Bypass across RSDB_P, on only while BYPASS pulses after an RXEN edge.
B_P swings little in Tx, so the device stays inside its rating.} 1360 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=MBYP_P L=0.5 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l58 lab=B_P}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l59 lab=BYPASS}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l60 lab=VSD}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l61 lab=VSS}


T {Leg N, a mirror of leg P with the same sizes} -100 880 0 0 0.4 0.4 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CANT_N model=cap_mim_m3_1 W=100 L=150 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l101 lab=A_N}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l102 lab=ANT_N}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1000 0 0 {name=M1_N L=0.5 W=750 nf=75 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l103 lab=A_N}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l104 lab=G1_N}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l105 lab=MID_N}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l106 lab=PW1_N}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1000 0 0 {name=M2_N L=0.5 W=750 nf=75 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l107 lab=MID_N}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l108 lab=G2_N}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l109 lab=B_N}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l110 lab=PW2_N}

C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CLNA_N model=cap_mim_m3_1 W=100 L=150 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 0 {name=l111 lab=B_N}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l112 lab=LNA_N}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CDS1_N model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 0 {name=l113 lab=MID_N}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l114 lab=A_N}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CGD1_N model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l115 lab=G1_N}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l116 lab=A_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1200 0 0 {name=CGS1_N model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 1170 0 0 {name=l117 lab=G1_N}
C {devices/lab_pin.sym} 150 1230 0 0 {name=l118 lab=MID_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=CGD2_N model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l119 lab=G2_N}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l120 lab=MID_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1200 0 0 {name=CGS2_N model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 1170 0 0 {name=l121 lab=G2_N}
C {devices/lab_pin.sym} 450 1230 0 0 {name=l122 lab=B_N}

C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=CWD1_N model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l123 lab=PW1_N}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l124 lab=A_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1200 0 0 {name=CWS1_N model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 1170 0 0 {name=l125 lab=PW1_N}
C {devices/lab_pin.sym} 750 1230 0 0 {name=l126 lab=MID_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=CWD2_N model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l127 lab=PW2_N}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l128 lab=MID_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 1200 0 0 {name=CWS2_N model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 1170 0 0 {name=l129 lab=PW2_N}
C {devices/lab_pin.sym} 1050 1230 0 0 {name=l130 lab=B_N}

C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RG1_N W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l131 lab=VGSER}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l132 lab=G1_N}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 1400 0 0 {name=RG2_N W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 1370 0 0 {name=l134 lab=VGSER}
C {devices/lab_pin.sym} 150 1430 0 0 {name=l135 lab=G2_N}
C {devices/lab_pin.sym} 130 1400 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 1400 0 0 {name=RW1_N W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l137 lab=PW1_N}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 1400 0 0 {name=RW2_N W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 1370 0 0 {name=l140 lab=PW2_N}
C {devices/lab_pin.sym} 450 1430 0 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 430 1400 0 0 {name=l142 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=RDS1_N W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l143 lab=A_N}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l144 lab=MID_N}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 750 1400 0 0 {name=RDS2_N W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 1370 0 0 {name=l146 lab=MID_N}
C {devices/lab_pin.sym} 750 1430 0 0 {name=l147 lab=B_N}
C {devices/lab_pin.sym} 730 1400 0 0 {name=l148 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 900 1400 0 0 {name=RSDA_N W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l149 lab=VSD}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l150 lab=A_N}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1050 1400 0 0 {name=RSDB_N W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 1370 0 0 {name=l152 lab=VSD}
C {devices/lab_pin.sym} 1050 1430 0 0 {name=l153 lab=B_N}
C {devices/lab_pin.sym} 1030 1400 0 0 {name=l154 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 1200 1400 0 0 {name=RDNW_N W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l155 lab=VDD33}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l156 lab=DNW_N}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l157 lab=VSS}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1400 0 0 {name=MBYP_N L=0.5 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l158 lab=B_N}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l159 lab=BYPASS}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l160 lab=VSD}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l161 lab=VSS}


T {Shunt} -100 1880 0 0 0.4 0.4 {}

T {500 um, set for about 30 dB isolation at ss and 85 C.
A wider shunt adds off capacitance to the band 0 loss.} 160 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2000 0 0 {name=MSH L=0.5 W=500 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l201 lab=LNA_P}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l202 lab=GSH}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l203 lab=LNA_N}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l204 lab=VSS}

T {20 kohm gate resistor} 460 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2000 0 0 {name=RGSH W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1970 0 0 {name=l205 lab=VGSH}
C {devices/lab_pin.sym} 500 2030 0 0 {name=l206 lab=GSH}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l207 lab=VSS}

