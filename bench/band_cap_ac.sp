band_cap_ac: band_cap alone, differential admittance across LNA_P and LNA_N in each band

* supply
vdd18 VDD18 0 {vdd}

* BAND through 500 ohm, low for band 0 and high for band 1
vband0 BAND0_DRV 0 0
rband0 BAND0_DRV BAND0 500
vband1 BAND1_DRV 0 {vdd}
rband1 BAND1_DRV BAND1 500

* LNA_P and LNA_N held at 0 V DC by the drive sources, which also carry
* the 1 V differential test voltage
vp0 LNA_P0 0 dc 0 ac 0.5
vn0 LNA_N0 0 dc 0 ac 0.5 180
vp1 LNA_P1 0 dc 0 ac 0.5
vn1 LNA_N1 0 dc 0 ac 0.5 180

xband0 LNA_P0 LNA_N0 BAND0 VDD18 0 band_cap
xband1 LNA_P1 LNA_N1 BAND1 VDD18 0 band_cap

.control
set wr_singlescale
set wr_vecnames

op
echo "band0_gate_v = $&v(xband0.gate)"
echo "band1_gate_v = $&v(xband1.gate)"
echo "band1_bias_v = $&v(xband1.bias)"

* differential current into the pair, half the difference of the pin currents
ac lin 1 2e9 2e9
let id0 = (i(vn0) - i(vp0)) / 2
let id1 = (i(vn1) - i(vp1)) / 2
wrdata band_cap_ac.txt id0 id1
.endc
.end
