model_lnta: lnta with its bias alone, fed at LNA_P/LNA_N, into the mixer load, at both band centres
.include $ROOT/bench/env.spice
.param rdc=0
.csparam vdd_sel={vdd}

* LNTA supply, and the reference on its own supply so that idd is the LNTA's
vdd18 VDD18 0 {vdd}
vref18 VREF18 0 {vdd}
xiref IREF VREF18 0 iref_source

* enable through 500 ohm, high for Rx
ven EN_DRV 0 {vdd}
ren EN_DRV EN 500

* input, 1 V differential EMF in two 50 ohm halves through DC blocks
* The DC current returns through the chokes, open at RF, and the zero volt
* sources read the input current that the LNTA alone takes. rdc is the front
* network's DC resistance at LNA_P/LNA_N, because the common gate's bias
* moves by the millivolts that its current drops there.
vsp SP 0 dc 0 ac 0.5
vsn SN 0 dc 0 ac 0.5 180
rsp SP SP1 50
rsn SN SN1 50
cbp SP1 CHP 1u
cbn SN1 CHN 1u
lchp CHP DCP 1m
lchn CHN DCN 1m
rdcp DCP 0 {rdc}
rdcn DCN 0 {rdc}
vinp CHP LNA_P dc 0
vinn CHN LNA_N dc 0

xlnta LNA_P LNA_N OUT_P OUT_N VB_CG VB_CAS VDD18 0 lnta
xlbias IREF VB_CG VB_CAS EN VDD18 0 lnta_bias
xmix OUT_P OUT_N 0 mixer_load

* differential test current into the outputs, off in the forward run
iout OUT_N OUT_P dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* supply current in Tx, enable low
alter ven dc = 0
op
let idd = -i(vdd18)
echo "idd_tx_a = $&idd"

* supply current and output common mode in Rx
alter ven dc = $&vdd_sel
op
let idd = -i(vdd18)
let vocm = (v(out_p) + v(out_n)) / 2
let vodc = v(out_p) - v(out_n)
echo "idd_a = $&idd"
echo "vocm_v = $&vocm"
echo "vout_dc_v = $&vodc"

* forward: input impedance and voltage gain at 2.0 and 2.4 GHz
ac lin 5 2.0e9 2.4e9
let vin = v(lna_p) - v(lna_n)
let iin = (i(vinp) - i(vinn)) / 2
let vout = v(out_p) - v(out_n)
wrdata lnta_fwd.txt vin iin vout

* output impedance with the input source quiet
alter vsp acmag = 0
alter vsn acmag = 0
alter iout acmag = 1
ac lin 5 2.0e9 2.4e9
let vout = v(out_p) - v(out_n)
wrdata lnta_out.txt vout
.endc
.end
