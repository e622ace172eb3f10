v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {T/R switch bias} -400 -460 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=RXEN}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=VGSER}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VSD}
C {devices/iopin.sym} -400 -290 0 0 {name=p4 lab=VGSH}
C {devices/iopin.sym} -560 -290 0 0 {name=p8 lab=RX18}
C {devices/iopin.sym} -400 -260 0 0 {name=p5 lab=VDD18}
C {devices/iopin.sym} -400 -230 0 0 {name=p6 lab=VDD33}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=VSS}
T {X is high in Rx and Y is high in Tx.} -400 -160 0 0 0.25 0.25 {}

T {200 kohm, an open RXEN selects Tx} -60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RPD W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=RXEN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}

T {Input inverter on VDD18} 160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPI L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l4 lab=VDD18}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l5 lab=RXEN}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l6 lab=RXENB}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l7 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNI L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l8 lab=RXENB}
C {devices/lab_pin.sym} 180 100 0 0 {name=l9 lab=RXEN}
C {devices/lab_pin.sym} 220 130 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l11 lab=VSS}

T {Latch pull-ups, W/L = 1} 360 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=MPX L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l12 lab=VDD33}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l14 lab=X}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l15 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MPY L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l16 lab=VDD33}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l17 lab=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l18 lab=Y}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l19 lab=VDD33}

T {Latch pull-downs, W/L = 20. At ss and -40 C they sink
8.8 times the pull-up current with 1.62 V against 3.63 V.
Both gates come from VDD18 logic, so without VDD18
both are off and the weak Tx default holds the latch.} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MNX L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l20 lab=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l21 lab=RXENB}
C {devices/lab_pin.sym} 420 130 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MNY L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l24 lab=Y}
C {devices/lab_pin.sym} 580 100 0 0 {name=l25 lab=RX18}
C {devices/lab_pin.sym} 620 130 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l27 lab=VSS}

T {Weak Tx default, a few uA. It sets the latch to Tx
when VDD18 is absent and both pull-downs are off.} 760 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -100 0 0 {name=MPW L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l28 lab=VDD33}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l30 lab=Y}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l31 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MNW L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l32 lab=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l33 lab=VDD33}
C {devices/lab_pin.sym} 820 130 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l35 lab=VSS}

T {VGSER driver, gates only} 960 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MPG L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l36 lab=VDD33}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l37 lab=Y}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l38 lab=VGSER}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l39 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MNG L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l40 lab=VGSER}
C {devices/lab_pin.sym} 980 100 0 0 {name=l41 lab=Y}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l43 lab=VSS}

T {VSD driver, well below the 2.5 kohm
of the four VSD resistors in parallel} 1160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -100 0 0 {name=MPD L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l44 lab=VDD33}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l46 lab=VSD}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l47 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MND L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l48 lab=VSD}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l49 lab=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l51 lab=VSS}

T {VGSH driver, one gate} 1360 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -100 0 0 {name=MPH L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l52 lab=VDD33}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l53 lab=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l54 lab=VGSH}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l55 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 100 0 0 {name=MNH L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l56 lab=VGSH}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l57 lab=X}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l59 lab=VSS}

T {Buffer inverter on VDD18, as the input inverter,
since it drives MNY as that one drives MNX} 160 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 0 {name=MPB L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l72 lab=VDD18}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l73 lab=RXENB}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l74 lab=RX18}
C {devices/lab_pin.sym} 220 -340 0 1 {name=l75 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 360 -340 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -370 0 1 {name=l76 lab=RX18}
C {devices/lab_pin.sym} 340 -340 0 0 {name=l77 lab=RXENB}
C {devices/lab_pin.sym} 380 -310 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 380 -340 0 1 {name=l79 lab=VSS}

T {Estimated wiring. The bias lines run to the core.} 160 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 400 0 0 {name=CL_RXENB m=1 value=3f}
C {devices/lab_pin.sym} 200 370 0 0 {name=l60 lab=RXENB}
C {devices/lab_pin.sym} 200 430 0 0 {name=l61 lab=VSS}
C {devices/capa.sym} 300 400 0 0 {name=CL_RX18 m=1 value=3f}
C {devices/lab_pin.sym} 300 370 0 0 {name=l80 lab=RX18}
C {devices/lab_pin.sym} 300 430 0 0 {name=l81 lab=VSS}
C {devices/capa.sym} 400 400 0 0 {name=CL_X m=1 value=5f}
C {devices/lab_pin.sym} 400 370 0 0 {name=l62 lab=X}
C {devices/lab_pin.sym} 400 430 0 0 {name=l63 lab=VSS}
C {devices/capa.sym} 600 400 0 0 {name=CL_Y m=1 value=5f}
C {devices/lab_pin.sym} 600 370 0 0 {name=l64 lab=Y}
C {devices/lab_pin.sym} 600 430 0 0 {name=l65 lab=VSS}
C {devices/capa.sym} 1000 400 0 0 {name=CL_VGSER m=1 value=50f}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l66 lab=VGSER}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l67 lab=VSS}
C {devices/capa.sym} 1200 400 0 0 {name=CL_VSD m=1 value=50f}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l68 lab=VSD}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l69 lab=VSS}
C {devices/capa.sym} 1400 400 0 0 {name=CL_VGSH m=1 value=30f}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l70 lab=VGSH}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l71 lab=VSS}
