v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNTA bias} -560 -700 0 0 0.5 0.5 {}
C {devices/iopin.sym} -560 -620 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -560 -590 0 0 {name=p2 lab=VB_CG}
C {devices/iopin.sym} -560 -560 0 0 {name=p3 lab=VB_CAS}
C {devices/iopin.sym} -700 -560 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} -560 -530 0 0 {name=p4 lab=VDD18}
C {devices/iopin.sym} -560 -500 0 0 {name=p5 lab=VSS}

T {Reference branch} -200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=cascode_diode}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=reference_tail}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {Replica of one lnta cascode unit. It holds the replica's
drain at the common-gate VDS, because DIBL at L = 0.15
otherwise pulls the pair well below the mirror ratio.} 80 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=reference_tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {One common-gate unit, 1/14 of each lnta side,
so 50 uA sets 0.7 mA a side.} 80 -10 0 0 0.2 0.2 {}

T {Cascode bias branch} 400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=pmos_gate}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {Replica current, 60 to 70 uA
with its larger VDS.} 480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M4 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l13 lab=pmos_gate}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l14 lab=pmos_gate}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l15 lab=VDD18}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l16 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M5 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l17 lab=cascode_diode}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l18 lab=pmos_gate}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l19 lab=VDD18}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l20 lab=VDD18}
T {Wide to keep VSG low, so the mirror
still has VDS to spare at 1.62 V and -40 C.} 760 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M6 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l21 lab=cascode_diode}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l22 lab=cascode_diode}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l24 lab=VSS}
T {W/L set by simulation for VB_CAS about 0.3 V
above VB_CG (common-gate VDS near 0.3 V at tt).} 760 -230 0 0 0.2 0.2 {}

T {Output filters} 1100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -400 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l25 lab=IREF}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l26 lab=VB_CG}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -250 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -280 0 1 {name=l28 lab=VB_CG}
C {devices/lab_pin.sym} 1100 -220 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -400 0 0 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l30 lab=cascode_diode}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l31 lab=VB_CAS}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -250 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -280 0 1 {name=l33 lab=VB_CAS}
C {devices/lab_pin.sym} 1300 -220 0 1 {name=l34 lab=VSS}
T {About 11 kohm and 1.8 pF, a 8 MHz corner. The bottom
plates sit on VSS, so they add no load.} 1360 -280 0 0 0.2 0.2 {}

T {Estimated wiring} 1100 -120 0 0 0.3 0.3 {}
C {devices/capa.sym} 1100 -50 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} 1100 -80 0 1 {name=l35 lab=IREF}
C {devices/lab_pin.sym} 1100 -20 0 1 {name=l36 lab=VSS}
C {devices/capa.sym} 1200 -50 0 0 {name=C4 m=1 value=20f}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l37 lab=VB_CG}
C {devices/lab_pin.sym} 1200 -20 0 1 {name=l38 lab=VSS}
C {devices/capa.sym} 1300 -50 0 0 {name=C5 m=1 value=20f}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l39 lab=VB_CAS}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 1400 -50 0 0 {name=C6 m=1 value=5f}
C {devices/lab_pin.sym} 1400 -80 0 1 {name=l41 lab=cascode_diode}
C {devices/lab_pin.sym} 1400 -20 0 1 {name=l42 lab=VSS}
