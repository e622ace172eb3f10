v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {band_cap} -440 -360 0 0 0.5 0.5 {}
T {MIMs 22.0 x 22.0 um, about 0.98 pF each: drawn, the pair adds 0.38 pF differential over the off state at tt. Set with the 1.79 nH tank so that both bands keep S11 under -10 dB at every corner at the least insertion loss} -60 -300 0 0 0.2 0.2 {}
T {bottom plates (c1) face the switch, where the on state is a differential virtual ground} -60 -280 0 0 0.2 0.2 {}
T {switch 400 um in 80 fingers at minimum L: 2.2 ohm on at tt, 3.0 ohm at ss 85 C. Widened from 240 um for 0.04 dB of band 0 loss. No wider, because its off capacitance loads band 1} 140 -240 0 0 0.2 0.2 {}
T {about 46 kohm a side to BIAS, far above the node's few hundred ohms of reactance at 2 GHz. They hold the switch's source and drain at 0 V when it is on, and at VDD18 when it is off, where the reverse-biased junctions cut the off capacitance that loads band 1} -60 260 0 0 0.2 0.2 {}
T {inverters: BAND = 0 drives the gate to VDD18 and BIAS to 0 V. Both loads are static, so the drivers are small} 560 -240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=LNA_P}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=LNA_N}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=BAND}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VDD18}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.0 L=22.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=LNA_P}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=SW_D}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=400 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=SW_D}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 lab=GATE}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=SW_S}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=22.0 L=22.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l7 lab=LNA_N}
C {devices/lab_pin.sym} 400 30 0 1 {name=l8 lab=SW_S}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l9 lab=SW_D}
C {devices/lab_pin.sym} 0 230 0 1 {name=l10 lab=BIAS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l12 lab=SW_S}
C {devices/lab_pin.sym} 200 230 0 1 {name=l13 lab=BIAS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 lab=VDD18}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=BAND}
C {devices/lab_pin.sym} 620 30 0 1 {name=l17 lab=GATE}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l19 lab=GATE}
C {devices/lab_pin.sym} 580 200 0 0 {name=l20 lab=BAND}
C {devices/lab_pin.sym} 620 230 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l43 lab=VDD18}
C {devices/lab_pin.sym} 780 0 0 0 {name=l44 lab=GATE}
C {devices/lab_pin.sym} 820 30 0 1 {name=l45 lab=BIAS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l46 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l47 lab=BIAS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l48 lab=GATE}
C {devices/lab_pin.sym} 820 230 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l50 lab=VSS}
