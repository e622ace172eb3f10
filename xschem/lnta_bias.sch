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
T {RX18 from trsw_bias: VDD18 in Rx,
0 V in Tx, with VDD18 absent
and with RXEN open.} -760 -520 0 0 0.2 0.2 {}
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
otherwise pulls the pair well below the mirror ratio.
Its gate stays on cascode_diode in both modes.} 80 -240 0 0 0.2 0.2 {}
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
T {Cascode bias branch, Rx only} 400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=pmos_gate}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=mirror_gate}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {Replica current, 60 to 70 uA
with its larger VDS.} 480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M4 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l13 lab=VDD18}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l14 lab=pmos_gate}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l15 lab=pmos_gate}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l16 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M5 L=0.5 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l17 lab=VDD18}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l18 lab=pmos_gate}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l19 lab=cascode_diode}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l20 lab=VDD18}
T {Wide to keep VSG low, so the mirror
still has VDS to spare at 1.62 V and -40 C.} 760 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M6 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l21 lab=cascode_diode}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l22 lab=diode_gate}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l24 lab=VSS}
T {W/L set by simulation for VB_CAS about 0.3 V
above VB_CG (common-gate VDS near 0.3 V at tt).} 760 -230 0 0 0.2 0.2 {}
T {Enable} 400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l25 lab=VDD18}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 420 330 0 1 {name=l27 lab=disable}
C {devices/lab_pin.sym} 420 300 0 1 {name=l28 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 1 {name=l29 lab=disable}
C {devices/lab_pin.sym} 380 420 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 420 450 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 420 0 1 {name=l32 lab=VSS}
T {Minimum inverter. It drives only switch gates,
about 20 fF. disable is high in Tx.} 460 270 0 0 0.2 0.2 {}
T {Cascode branch off in Tx} 800 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 lab=IREF}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 lab=mirror_gate}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l37 lab=IREF}
C {devices/lab_pin.sym} 980 300 0 0 {name=l38 lab=disable}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l39 lab=mirror_gate}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l40 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 390 0 1 {name=l41 lab=mirror_gate}
C {devices/lab_pin.sym} 780 420 0 0 {name=l42 lab=disable}
C {devices/lab_pin.sym} 820 450 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 420 0 1 {name=l44 lab=VSS}
T {M3's gate passes through a transmission gate
and not its source, so the Rx current is exactly
as before. Both halves because IREF, 0.82 to
0.89 V, is too close to a 1.62 V gate for the
nfet alone. Minimum sizes, no DC current.} 1060 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l45 lab=cascode_diode}
C {devices/lab_pin.sym} 780 600 0 0 {name=l46 lab=EN}
C {devices/lab_pin.sym} 820 630 0 1 {name=l47 lab=diode_gate}
C {devices/lab_pin.sym} 820 600 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l49 lab=cascode_diode}
C {devices/lab_pin.sym} 980 600 0 0 {name=l50 lab=disable}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l51 lab=diode_gate}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l52 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 1 {name=l53 lab=diode_gate}
C {devices/lab_pin.sym} 780 720 0 0 {name=l54 lab=disable}
C {devices/lab_pin.sym} 820 750 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 720 0 1 {name=l56 lab=VSS}
T {M6 is turned off at its gate in Tx, so that the
hold branch alone sets cascode_diode. Same sizes
as M3's gate switch.} 1060 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 880 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 850 0 1 {name=l57 lab=VDD18}
C {devices/lab_pin.sym} 780 880 0 0 {name=l58 lab=EN}
C {devices/lab_pin.sym} 820 910 0 1 {name=l59 lab=pmos_gate}
C {devices/lab_pin.sym} 820 880 0 1 {name=l60 lab=VDD18}
T {Holds M4 and M5 off in Tx. Off in Rx.} 860 850 0 0 0.2 0.2 {}
T {VB_CAS off in Tx} 1500 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l61 lab=cascode_filter}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l62 lab=EN}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l63 lab=VB_CAS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l65 lab=cascode_filter}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l66 lab=disable}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l67 lab=VB_CAS}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l68 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l69 lab=VB_CAS}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l70 lab=disable}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l72 lab=VSS}
T {The switch sits between C2 and the pin, so C2
keeps its charge through Tx and the cascode gates
return by charge sharing in a few ns. If C2 were
discharged, recharging it through R2 would pull
cascode_diode, and with it M2's gate and VB_CG,
down for tens of ns. W = 2 keeps about 1 kohm in
series with the cascode gates at ss and -40 C.
The pull-down turns the cascodes off in about 2 ns.} 1760 270 0 0 0.2 0.2 {}
T {Tx hold of cascode_diode} -200 1000 0 0 0.3 0.3 {}
T {On in Tx only. It keeps M2's gate near its Rx value at about 5 uA a branch, so that
IREF still flows at its Rx VDS and VB_CG stays within 3 mV of its Rx value at every corner.
Stacks of the replica units scale the current: the sink stack's current tracks IREF, and the
diode stack copies M6 at an eighth of its current density per device. 8 sink and 11 diode
units were set by simulation, because M3's own DIBL raises the Rx current by 5 to 48 percent
over the corners and the hold cannot follow it. Fewer sink units cost power, and the 100 uW
Tx budget takes about 19 uW for this branch.} -200 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=M19 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l73 lab=hold_gate}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l74 lab=IREF}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l75 lab=hold_sink_1}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1340 0 0 {name=M20 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l77 lab=hold_sink_1}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l78 lab=IREF}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l79 lab=hold_sink_2}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1460 0 0 {name=M21 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l81 lab=hold_sink_2}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l82 lab=IREF}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l83 lab=hold_sink_3}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1580 0 0 {name=M22 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l85 lab=hold_sink_3}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l86 lab=IREF}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l87 lab=hold_sink_4}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M23 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l89 lab=hold_sink_4}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l90 lab=IREF}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l91 lab=hold_sink_5}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M24 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l93 lab=hold_sink_5}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l94 lab=IREF}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l95 lab=hold_sink_6}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1940 0 0 {name=M25 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1910 0 1 {name=l97 lab=hold_sink_6}
C {devices/lab_pin.sym} -20 1940 0 0 {name=l98 lab=IREF}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l99 lab=hold_sink_7}
C {devices/lab_pin.sym} 20 1940 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2060 0 0 {name=M26 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l101 lab=hold_sink_7}
C {devices/lab_pin.sym} -20 2060 0 0 {name=l102 lab=IREF}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l103 lab=hold_sink_end}
C {devices/lab_pin.sym} 20 2060 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2180 0 0 {name=M27 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l105 lab=hold_sink_end}
C {devices/lab_pin.sym} -20 2180 0 0 {name=l106 lab=disable}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l108 lab=VSS}
T {Enable, same unit as the sink.} 60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M28 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l109 lab=VDD18}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l110 lab=hold_gate}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l111 lab=hold_gate}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l112 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=M29 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l113 lab=VDD18}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l114 lab=hold_gate}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l115 lab=cascode_diode}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l116 lab=VDD18}
T {1:1 mirror. L = 1 for output resistance, because
M29 sees 0.47 to 0.87 V of VSD against M28's VSG.} 760 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l117 lab=VDD18}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l118 lab=disable}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l119 lab=hold_gate}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l120 lab=VDD18}
T {Holds the mirror off in Rx.} 460 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1220 0 0 {name=M31 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1190 0 1 {name=l121 lab=cascode_diode}
C {devices/lab_pin.sym} 1080 1220 0 0 {name=l122 lab=cascode_diode}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l123 lab=hold_diode_1}
C {devices/lab_pin.sym} 1120 1220 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1340 0 0 {name=M32 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1310 0 1 {name=l125 lab=hold_diode_1}
C {devices/lab_pin.sym} 1080 1340 0 0 {name=l126 lab=cascode_diode}
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l127 lab=hold_diode_2}
C {devices/lab_pin.sym} 1120 1340 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1460 0 0 {name=M33 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1430 0 1 {name=l129 lab=hold_diode_2}
C {devices/lab_pin.sym} 1080 1460 0 0 {name=l130 lab=cascode_diode}
C {devices/lab_pin.sym} 1120 1490 0 1 {name=l131 lab=hold_diode_3}
C {devices/lab_pin.sym} 1120 1460 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1580 0 0 {name=M34 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1550 0 1 {name=l133 lab=hold_diode_3}
C {devices/lab_pin.sym} 1080 1580 0 0 {name=l134 lab=cascode_diode}
C {devices/lab_pin.sym} 1120 1610 0 1 {name=l135 lab=hold_diode_4}
C {devices/lab_pin.sym} 1120 1580 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1700 0 0 {name=M35 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1670 0 1 {name=l137 lab=hold_diode_4}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l138 lab=cascode_diode}
C {devices/lab_pin.sym} 1120 1730 0 1 {name=l139 lab=hold_diode_5}
C {devices/lab_pin.sym} 1120 1700 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1820 0 0 {name=M36 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1790 0 1 {name=l141 lab=hold_diode_5}
C {devices/lab_pin.sym} 1080 1820 0 0 {name=l142 lab=cascode_diode}
C {devices/lab_pin.sym} 1120 1850 0 1 {name=l143 lab=hold_diode_6}
C {devices/lab_pin.sym} 1120 1820 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1940 0 0 {name=M37 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1910 0 1 {name=l145 lab=hold_diode_6}
C {devices/lab_pin.sym} 1080 1940 0 0 {name=l146 lab=cascode_diode}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l147 lab=hold_diode_7}
C {devices/lab_pin.sym} 1120 1940 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2060 0 0 {name=M38 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l149 lab=hold_diode_7}
C {devices/lab_pin.sym} 1080 2060 0 0 {name=l150 lab=cascode_diode}
C {devices/lab_pin.sym} 1120 2090 0 1 {name=l151 lab=hold_diode_8}
C {devices/lab_pin.sym} 1120 2060 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2180 0 0 {name=M39 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2150 0 1 {name=l153 lab=hold_diode_8}
C {devices/lab_pin.sym} 1080 2180 0 0 {name=l154 lab=cascode_diode}
C {devices/lab_pin.sym} 1120 2210 0 1 {name=l155 lab=hold_diode_9}
C {devices/lab_pin.sym} 1120 2180 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2300 0 0 {name=M40 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2270 0 1 {name=l157 lab=hold_diode_9}
C {devices/lab_pin.sym} 1080 2300 0 0 {name=l158 lab=cascode_diode}
C {devices/lab_pin.sym} 1120 2330 0 1 {name=l159 lab=hold_diode_10}
C {devices/lab_pin.sym} 1120 2300 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2420 0 0 {name=M41 L=0.4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2390 0 1 {name=l161 lab=hold_diode_10}
C {devices/lab_pin.sym} 1080 2420 0 0 {name=l162 lab=cascode_diode}
C {devices/lab_pin.sym} 1120 2450 0 1 {name=l163 lab=hold_diode_end}
C {devices/lab_pin.sym} 1120 2420 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2540 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2510 0 1 {name=l165 lab=hold_diode_end}
C {devices/lab_pin.sym} 1080 2540 0 0 {name=l166 lab=disable}
C {devices/lab_pin.sym} 1120 2570 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1120 2540 0 1 {name=l168 lab=VSS}
T {Enable. Off in Rx, so the stack
leaves M6's Rx voltage alone.} 1160 2510 0 0 0.2 0.2 {}
T {Output filters} 1100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -400 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l169 lab=IREF}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l170 lab=VB_CG}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -250 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -280 0 1 {name=l172 lab=VB_CG}
C {devices/lab_pin.sym} 1100 -220 0 1 {name=l173 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -400 0 0 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l174 lab=cascode_diode}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l175 lab=cascode_filter}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -250 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -280 0 1 {name=l177 lab=cascode_filter}
C {devices/lab_pin.sym} 1300 -220 0 1 {name=l178 lab=VSS}
T {About 11 kohm and 1.8 pF, a 8 MHz corner. The bottom
plates sit on VSS, so they add no load.} 1360 -280 0 0 0.2 0.2 {}
T {Estimated wiring} 1100 -120 0 0 0.3 0.3 {}
C {devices/capa.sym} 1100 -50 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} 1100 -80 0 1 {name=l179 lab=IREF}
C {devices/lab_pin.sym} 1100 -20 0 1 {name=l180 lab=VSS}
C {devices/capa.sym} 1200 -50 0 0 {name=C4 m=1 value=20f}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l181 lab=VB_CG}
C {devices/lab_pin.sym} 1200 -20 0 1 {name=l182 lab=VSS}
C {devices/capa.sym} 1300 -50 0 0 {name=C5 m=1 value=20f}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l183 lab=VB_CAS}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=l184 lab=VSS}
C {devices/capa.sym} 1400 -50 0 0 {name=C6 m=1 value=5f}
C {devices/lab_pin.sym} 1400 -80 0 1 {name=l185 lab=cascode_diode}
C {devices/lab_pin.sym} 1400 -20 0 1 {name=l186 lab=VSS}
