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
C {devices/iopin.sym} -560 -260 0 0 {name=p9 lab=BYPASS}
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

T {VGSER driver. The pull-up recharges the series gates
after the stack nodes drag them down through their MIMs.} 960 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MPG L=0.5 W=24 nf=3 mult=1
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

T {VSD driver. The pull-down sinks the charge of all four
DC blocks while the LNA-side bypass devices conduct.} 1160 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -100 0 0 {name=MPD L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l44 lab=VDD33}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l46 lab=VSD}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l47 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MND L=0.5 W=100 nf=10 mult=1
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

T {Bypass pulse on VDD33. BYPASS is high for about 250 ns at tt after each RXEN edge,
while X and its delayed copy XD differ, and low otherwise.} -400 560 0 0 0.3 0.3 {}

T {Buffers on X} 0 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=MPXB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l201 lab=VDD33}
C {devices/lab_pin.sym} -20 700 0 0 {name=l202 lab=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l203 lab=XB}
C {devices/lab_pin.sym} 20 700 0 1 {name=l204 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=MNXB L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l205 lab=XB}
C {devices/lab_pin.sym} -20 900 0 0 {name=l206 lab=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 700 0 0 {name=MPXF L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l209 lab=VDD33}
C {devices/lab_pin.sym} 180 700 0 0 {name=l210 lab=XB}
C {devices/lab_pin.sym} 220 730 0 1 {name=l211 lab=XF}
C {devices/lab_pin.sym} 220 700 0 1 {name=l212 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 900 0 0 {name=MNXF L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l213 lab=XF}
C {devices/lab_pin.sym} 180 900 0 0 {name=l214 lab=XB}
C {devices/lab_pin.sym} 220 930 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 220 900 0 1 {name=l216 lab=VSS}

T {150 kohm and 2 pF set the pulse width} 400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 700 0 0 {name=RDLY W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 670 0 0 {name=l217 lab=XB}
C {devices/lab_pin.sym} 440 730 0 0 {name=l218 lab=RAMP}
C {devices/lab_pin.sym} 420 700 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 900 0 0 {name=CDLY model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 870 0 0 {name=l220 lab=RAMP}
C {devices/lab_pin.sym} 440 930 0 0 {name=l221 lab=VSS}

T {Long channels limit the crossover
current on the slow ramp} 600 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 700 0 0 {name=MPXD L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 670 0 1 {name=l222 lab=VDD33}
C {devices/lab_pin.sym} 620 700 0 0 {name=l223 lab=RAMP}
C {devices/lab_pin.sym} 660 730 0 1 {name=l224 lab=XD}
C {devices/lab_pin.sym} 660 700 0 1 {name=l225 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 900 0 0 {name=MNXD L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 870 0 1 {name=l226 lab=XD}
C {devices/lab_pin.sym} 620 900 0 0 {name=l227 lab=RAMP}
C {devices/lab_pin.sym} 660 930 0 1 {name=l228 lab=VSS}
C {devices/lab_pin.sym} 660 900 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 700 0 0 {name=MPXDB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 670 0 1 {name=l230 lab=VDD33}
C {devices/lab_pin.sym} 820 700 0 0 {name=l231 lab=XD}
C {devices/lab_pin.sym} 860 730 0 1 {name=l232 lab=XDB}
C {devices/lab_pin.sym} 860 700 0 1 {name=l233 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 900 0 0 {name=MNXDB L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 1 {name=l234 lab=XDB}
C {devices/lab_pin.sym} 820 900 0 0 {name=l235 lab=XD}
C {devices/lab_pin.sym} 860 930 0 1 {name=l236 lab=VSS}
C {devices/lab_pin.sym} 860 900 0 1 {name=l237 lab=VSS}

T {Low during the pulse after RXEN rises} 1040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 700 0 0 {name=MPRISEA L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l238 lab=VDD33}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l239 lab=XF}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l240 lab=NRISE}
C {devices/lab_pin.sym} 1100 700 0 1 {name=l241 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 700 0 0 {name=MPRISEB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l242 lab=VDD33}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l243 lab=XDB}
C {devices/lab_pin.sym} 1300 730 0 1 {name=l244 lab=NRISE}
C {devices/lab_pin.sym} 1300 700 0 1 {name=l245 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 900 0 0 {name=MNRISEA L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 870 0 1 {name=l246 lab=NRISE}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l247 lab=XF}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l248 lab=NRISE_STACK}
C {devices/lab_pin.sym} 1100 900 0 1 {name=l249 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1100 0 0 {name=MNRISEB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l250 lab=NRISE_STACK}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l251 lab=XDB}
C {devices/lab_pin.sym} 1100 1130 0 1 {name=l252 lab=VSS}
C {devices/lab_pin.sym} 1100 1100 0 1 {name=l253 lab=VSS}

T {Low during the pulse after RXEN falls} 1480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1520 700 0 0 {name=MPFALLA L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1540 670 0 1 {name=l254 lab=VDD33}
C {devices/lab_pin.sym} 1500 700 0 0 {name=l255 lab=XB}
C {devices/lab_pin.sym} 1540 730 0 1 {name=l256 lab=NFALL}
C {devices/lab_pin.sym} 1540 700 0 1 {name=l257 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 700 0 0 {name=MPFALLB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1740 670 0 1 {name=l258 lab=VDD33}
C {devices/lab_pin.sym} 1700 700 0 0 {name=l259 lab=XD}
C {devices/lab_pin.sym} 1740 730 0 1 {name=l260 lab=NFALL}
C {devices/lab_pin.sym} 1740 700 0 1 {name=l261 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 900 0 0 {name=MNFALLA L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1540 870 0 1 {name=l262 lab=NFALL}
C {devices/lab_pin.sym} 1500 900 0 0 {name=l263 lab=XB}
C {devices/lab_pin.sym} 1540 930 0 1 {name=l264 lab=NFALL_STACK}
C {devices/lab_pin.sym} 1540 900 0 1 {name=l265 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 1100 0 0 {name=MNFALLB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1070 0 1 {name=l266 lab=NFALL_STACK}
C {devices/lab_pin.sym} 1500 1100 0 0 {name=l267 lab=XD}
C {devices/lab_pin.sym} 1540 1130 0 1 {name=l268 lab=VSS}
C {devices/lab_pin.sym} 1540 1100 0 1 {name=l269 lab=VSS}

T {BYPASS driver. Two series nfets hold the bypass gates low between pulses.} 1920 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 700 0 0 {name=MPBYPA L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 670 0 1 {name=l270 lab=VDD33}
C {devices/lab_pin.sym} 1940 700 0 0 {name=l271 lab=NRISE}
C {devices/lab_pin.sym} 1980 730 0 1 {name=l272 lab=BYPASS}
C {devices/lab_pin.sym} 1980 700 0 1 {name=l273 lab=VDD33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 700 0 0 {name=MPBYPB L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2180 670 0 1 {name=l274 lab=VDD33}
C {devices/lab_pin.sym} 2140 700 0 0 {name=l275 lab=NFALL}
C {devices/lab_pin.sym} 2180 730 0 1 {name=l276 lab=BYPASS}
C {devices/lab_pin.sym} 2180 700 0 1 {name=l277 lab=VDD33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 900 0 0 {name=MNBYPA L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 870 0 1 {name=l278 lab=BYPASS}
C {devices/lab_pin.sym} 1940 900 0 0 {name=l279 lab=NRISE}
C {devices/lab_pin.sym} 1980 930 0 1 {name=l280 lab=BYPASS_STACK}
C {devices/lab_pin.sym} 1980 900 0 1 {name=l281 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 1100 0 0 {name=MNBYPB L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1070 0 1 {name=l282 lab=BYPASS_STACK}
C {devices/lab_pin.sym} 1940 1100 0 0 {name=l283 lab=NFALL}
C {devices/lab_pin.sym} 1980 1130 0 1 {name=l284 lab=VSS}
C {devices/lab_pin.sym} 1980 1100 0 1 {name=l285 lab=VSS}

T {Estimated wiring of the pulse logic and the BYPASS line to the core} 0 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1340 0 0 {name=CL_XB m=1 value=3f}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l286 lab=XB}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l287 lab=VSS}
C {devices/capa.sym} 100 1340 0 0 {name=CL_XF m=1 value=3f}
C {devices/lab_pin.sym} 100 1310 0 0 {name=l288 lab=XF}
C {devices/lab_pin.sym} 100 1370 0 0 {name=l289 lab=VSS}
C {devices/capa.sym} 200 1340 0 0 {name=CL_XD m=1 value=3f}
C {devices/lab_pin.sym} 200 1310 0 0 {name=l290 lab=XD}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l291 lab=VSS}
C {devices/capa.sym} 300 1340 0 0 {name=CL_XDB m=1 value=3f}
C {devices/lab_pin.sym} 300 1310 0 0 {name=l292 lab=XDB}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l293 lab=VSS}
C {devices/capa.sym} 400 1340 0 0 {name=CL_NRISE m=1 value=3f}
C {devices/lab_pin.sym} 400 1310 0 0 {name=l294 lab=NRISE}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l295 lab=VSS}
C {devices/capa.sym} 500 1340 0 0 {name=CL_NFALL m=1 value=3f}
C {devices/lab_pin.sym} 500 1310 0 0 {name=l296 lab=NFALL}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l297 lab=VSS}
C {devices/capa.sym} 600 1340 0 0 {name=CL_BYPASS m=1 value=50f}
C {devices/lab_pin.sym} 600 1310 0 0 {name=l298 lab=BYPASS}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l299 lab=VSS}
