v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNTA core} -560 -700 0 0 0.5 0.5 {}
C {devices/iopin.sym} -560 -620 0 0 {name=p1 lab=LNA_P}
C {devices/iopin.sym} -560 -590 0 0 {name=p2 lab=LNA_N}
C {devices/iopin.sym} -560 -560 0 0 {name=p3 lab=OUT_P}
C {devices/iopin.sym} -560 -530 0 0 {name=p4 lab=OUT_N}
C {devices/iopin.sym} -560 -500 0 0 {name=p5 lab=VB_CG}
C {devices/iopin.sym} -560 -470 0 0 {name=p6 lab=VB_CAS}
C {devices/iopin.sym} -560 -440 0 0 {name=p7 lab=VDD18}
C {devices/iopin.sym} -560 -410 0 0 {name=p8 lab=VSS}

T {Loads} -200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R1 W=2 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=VDD18}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=OUT_P}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=R2 W=2 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l4 lab=VDD18}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l5 lab=OUT_N}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 lab=VSS}
T {About 1.2 kohm a side (1.4 kohm at ss and 85 C). Raised from 1 kohm
for noise figure. They give 14 percent of the LNTA's output noise at ss
and 85 C, and the output still sits 0.29 V above the cascode VDSAT there.} 60 -430 0 0 0.2 0.2 {}

T {Cascodes} -200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3 L=0.15 W=4 nf=2 mult=14
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=OUT_P}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=VB_CAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=drain_p}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M4 L=0.15 W=4 nf=2 mult=14
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l11 lab=OUT_N}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l12 lab=VB_CAS}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l13 lab=drain_n}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l14 lab=VSS}
T {Same unit and count as the common-gate devices.} 80 -230 0 0 0.2 0.2 {}

T {Common-gate pair} -200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=2 mult=14
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 lab=drain_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l16 lab=gate_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l17 lab=LNA_P}
C {devices/lab_pin.sym} 20 0 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=4 nf=2 mult=14
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l19 lab=drain_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l20 lab=gate_n}
C {devices/lab_pin.sym} 420 30 0 1 {name=l21 lab=LNA_N}
C {devices/lab_pin.sym} 420 0 0 1 {name=l22 lab=VSS}
T {14 units of the lnta_bias replica (W = 4, nf = 2), about 0.7 mA
and 8.5 mS a side. 14 rather than 13 for noise figure at ss and 85 C.
Each unit adds 10 fF differential at the input, which detunes the bands'
upper edges, so the count stops there. The count is set by mult because
the kit's models are binned on total W, so one wide device would not
track the replica.} 80 30 0 0 0.2 0.2 {}

T {Cross-coupling} -200 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l23 lab=LNA_N}
C {devices/lab_pin.sym} 0 230 0 1 {name=l24 lab=gate_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l25 lab=LNA_P}
C {devices/lab_pin.sym} 400 230 0 1 {name=l26 lab=gate_n}
T {About 1.6 pF, so the gate follows the opposite input by 0.91
at 2 GHz. Raised from 1 pF for 0.1 dB of noise figure at ss and
85 C. Bottom plate on the gate.} 80 170 0 0 0.2 0.2 {}

T {Gate bias} -200 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 330 0 1 {name=l27 lab=VB_CG}
C {devices/lab_pin.sym} 0 390 0 1 {name=l28 lab=gate_p}
C {devices/lab_pin.sym} -20 360 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 360 0 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 330 0 1 {name=l30 lab=VB_CG}
C {devices/lab_pin.sym} 400 390 0 1 {name=l31 lab=gate_n}
C {devices/lab_pin.sym} 380 360 0 0 {name=l32 lab=VSS}
T {About 21 kohm, far above the 80 ohm of the coupling
capacitor at 2 GHz, so its noise reaches the gate weakly.} 80 330 0 0 0.2 0.2 {}
