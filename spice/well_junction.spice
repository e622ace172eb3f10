* well_junction: P-well and deep n-well junctions without series resistance

* The kit's pw2dn and ps2dn models scale cj for an area in um^2 but leave rs
* at 900e-12 ohm, which divides down to picoohms at these areas, and their
* anode current is then solver noise that charges the floating P-wells.
* These keep the kit's capacitance, current and breakdown parameters, by the
* kit's corner parameter names, and leave rs at its default of zero.

* P-well to deep n-well, as sky130_fd_pr__model__parasitic__diode_pw2dn
.subckt well_pw2dn a c area=1 perim=1
dj a c well_pw2dn_diode area={area} pj={perim}
.model well_pw2dn_diode d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30 gap1=0.000473 gap2=1110
.ends well_pw2dn

* substrate to deep n-well, as sky130_fd_pr__model__parasitic__diode_ps2dn
.subckt well_ps2dn a c area=1 perim=1
dj a c well_ps2dn_diode area={area} pj={perim}
.model well_ps2dn_diode d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106
+ eg=1.17 xti=1.0 tref=30 gap1=0.000473 gap2=1110
.ends well_ps2dn
