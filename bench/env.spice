* bench environment

* off PA, 2 kohm in parallel with 0.4 pF differential
.subckt off_pa ANT_P ANT_N
rpa ANT_P ANT_N 2k
cpa ANT_P ANT_N 0.4p
.ends off_pa

* mixer input, 2 kohm differential and 50 fF a side
.subckt mixer_load OUT_P OUT_N VSS noisy=1
rmix OUT_P OUT_N 2k noisy={noisy}
cmp OUT_P VSS 50f
cmn OUT_N VSS 50f
.ends mixer_load

* reference current through a pfet_01v8 mirror on VDD18
* The bench reference is ideal; the mirror gives the IREF pin real compliance.
.subckt iref_source IREF VDD18 VSS iref=50u
xdiode GATE GATE VDD18 VDD18 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xout IREF GATE VDD18 VDD18 sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
iref GATE VSS {iref}
.ends iref_source
