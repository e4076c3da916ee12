* trafold_bias operating point with every tail unit, cascode gate and sink copy

.include ../../cells/trafold_bias.spice

* supplies
vdda vdda 0 {vdd}

* bench current sink
ibias ibias 0 20u

xbias ibias vbp vbpc vbcas vbn vdda 0 trafold_bias

* one tail unit under test
xsource source vbp vdda vdda sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xcascode drain vbpc source vdda sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
vdrain drain 0 2.2

* the other 179 units of 36 folder tails and the 57 units of 19 preamplifier tails
xsources sources vbp vdda vdda sg13_hv_pmos w=40u l=2u m=236 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xcascodes drains vbpc sources vdda sg13_hv_pmos w=40u l=1u m=236 as=13.6p ad=13.6p ps=80.68u pd=80.68u
vdrains drains 0 2.2

* one common-mode sink at the ring common mode
xsink sink vbn 0 0 sg13_hv_nmos w=144u l=20u ng=6 as=24.48p ad=24.48p ps=148.1u pd=146.4u
vsink sink 0 0.95

.control
set num_threads=1
op
let unit_current_ua = i(vdrain) * 1e6
let load_current_ua = i(vdrains) * 1e6 / 236
let source_margin_mv = (v(vdda) - v(source) - @n.xsource.nsg13_hv_pmos[vdss]) * 1e3
let cascode_margin_mv = (v(source) - v(drain) - @n.xcascode.nsg13_hv_pmos[vdss]) * 1e3
let sink_current_ua = -i(vsink) * 1e6
let sink_margin_mv = (0.95 - @n.xsink.nsg13_hv_nmos[vdss]) * 1e3
let vbp_drop_v = v(vdda) - v(vbp)
let vbpc_drop_v = v(vdda) - v(vbpc)
let vbcas_v = v(vbcas)
let vbn_v = v(vbn)
let bias_cell_current_ua = (-i(vdda) - i(vdrain) - i(vdrains)) * 1e6
echo "unit_current_ua = $&unit_current_ua"
echo "load_current_ua = $&load_current_ua"
echo "source_margin_mv = $&source_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "sink_current_ua = $&sink_current_ua"
echo "sink_margin_mv = $&sink_margin_mv"
echo "vbp_drop_v = $&vbp_drop_v"
echo "vbpc_drop_v = $&vbpc_drop_v"
echo "vbcas_v = $&vbcas_v"
echo "vbn_v = $&vbn_v"
echo "bias_cell_current_ua = $&bias_cell_current_ua"
.endc

.end
