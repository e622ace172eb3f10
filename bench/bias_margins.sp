bias_margins: LNTA and bias reference headroom of the receive path in Rx, schematic only
.include $ROOT/spice/tank_ind.spice
.include $ROOT/spice/rx_front.spice
.include $ROOT/spice/ennix_rxfe.spice
.include $ROOT/bench/env.spice
.param band=0
.csparam vdd_sel={vdd}

* supplies and reference
vdd18 VDD18 0 {vdd}
vdd33 VDD33 0 {vdd33}
xiref IREF VDD18 0 iref_source

* mode and band pins through 500 ohm
vrxen RXEN_DRV 0 {vdd}
rrxen RXEN_DRV RXEN 500
vband BAND_DRV 0 {band*vdd}
rband BAND_DRV BAND 500

* antenna at rest, off PA across it
rsp ANT_P 0 50
rsn ANT_N 0 50
xpa ANT_P ANT_N off_pa

xdut ANT_P ANT_N OUT_P OUT_N RXEN BAND IREF VDD18 VDD33 0 ennix_rxfe band={band}
xmix OUT_P OUT_N 0 mixer_load

.control
op

* reference headroom
let iref_headroom = vdd_sel - v(iref)
echo "iref_headroom_v = $&iref_headroom"

* common-gate and cascode devices of both halves
* The @m probes need the schematic lnta, because signoff renumbers extracted
* devices. Run this deck with --schematic only.
let cg_p = @m.xdut.xlnta.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlnta.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let cg_n = @m.xdut.xlnta.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlnta.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let cas_p = @m.xdut.xlnta.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlnta.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let cas_n = @m.xdut.xlnta.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlnta.xm4.msky130_fd_pr__nfet_01v8[vdsat]
echo "cg_vds_margin_p_v = $&cg_p"
echo "cg_vds_margin_n_v = $&cg_n"
echo "cascode_vds_margin_p_v = $&cas_p"
echo "cascode_vds_margin_n_v = $&cas_n"
let cg_least = (cg_p + cg_n - abs(cg_p - cg_n)) / 2
let cas_least = (cas_p + cas_n - abs(cas_p - cas_n)) / 2
echo "cg_vds_margin_v = $&cg_least"
echo "cascode_vds_margin_v = $&cas_least"

* lnta_bias reference, its cascode and the VB_CAS mirror
let ref = @m.xdut.xlbias.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlbias.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let ref_cas = @m.xdut.xlbias.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlbias.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let ref_mirror = @m.xdut.xlbias.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlbias.xm3.msky130_fd_pr__nfet_01v8[vdsat]
echo "ref_vds_margin_v = $&ref"
echo "ref_cascode_vds_margin_v = $&ref_cas"
echo "ref_mirror_vds_margin_v = $&ref_mirror"
.endc
.end
