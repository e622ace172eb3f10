lnta_ac: lnta alone with its bias, tank return and mixer load, input impedance and voltage gain at 2.0 GHz
.include $ROOT/bench/env.spice
.include $ROOT/spice/tank_ind.spice

* The bias block is not drawn and comes from its own schematic.
.include $ROOT/build/xschem/lnta_bias.spice

* supply, reference and enable high for Rx
vdd18 VDD18 0 {vdd}
xiref IREF VDD18 0 iref_source
ven EN_DRV 0 {vdd}
ren EN_DRV EN 500

* band 0 tank halves to VSS, the LNTA's DC return
xtank TANK_P TANK_N 0 tank_ind band=0

* input, 1 V differential EMF in two 50 ohm halves through DC blocks
* The zero volt sources read the current that the LNTA alone takes.
vsp SP 0 dc 0 ac 0.5
vsn SN 0 dc 0 ac 0.5 180
rsp SP SP1 50
rsn SN SN1 50
cbp SP1 TANK_P 1u
cbn SN1 TANK_N 1u
vinp TANK_P LNA_P dc 0
vinn TANK_N LNA_N dc 0

xdut LNA_P LNA_N OUT_P OUT_N VB_CG VB_CAS VDD18 0 lnta
xlbias IREF VB_CG VB_CAS EN VDD18 0 lnta_bias
xmix OUT_P OUT_N 0 mixer_load

.control
set wr_singlescale
set wr_vecnames

* bias point
op
let idd = -i(vdd18)
let vocm = (v(out_p) + v(out_n)) / 2
let vin_dc = (v(lna_p) + v(lna_n)) / 2
echo "idd_a = $&idd"
echo "vb_cg_v = $&v(vb_cg)"
echo "vb_cas_v = $&v(vb_cas)"
echo "vin_dc_v = $&vin_dc"
echo "vocm_v = $&vocm"

* input impedance and voltage gain at 2.0 GHz
ac lin 1 2e9 2e9
let vin = v(lna_p) - v(lna_n)
let iin = (i(vinp) - i(vinn)) / 2
let vout = v(out_p) - v(out_n)
wrdata lnta_ac.txt vin iin vout
.endc
.end
