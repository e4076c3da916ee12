* bias operating point with all tail units

.include ../../cells/trafold_bias.spice

* supplies
vdda vdda 0 {vdd}

* bench current sink
ibias ibias 0 20u

xbias ibias vbp vbpc vdda 0 trafold_bias

* one unit under test
xsource source vbp vdda vdda sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode drain vbpc source vdda sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
vdrain drain 0 2.2

* the other 196 units of 28 folder tails (5 units) and 19 preamplifier tails (3 units)
xsources sources vbp vdda vdda sg13_hv_pmos w=20u l=1u m=196 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascodes drains vbpc sources vdda sg13_hv_pmos w=20u l=0.5u m=196 as=6.8p ad=6.8p ps=40.68u pd=40.68u
vdrains drains 0 2.2

.control
op
let unit_current_ua = i(vdrain) * 1e6
let load_current_ua = i(vdrains) * 1e6 / 196
let source_margin_mv = (v(vdda) - v(source) - @n.xsource.nsg13_hv_pmos[vdss]) * 1e3
let cascode_margin_mv = (v(source) - v(drain) - @n.xcascode.nsg13_hv_pmos[vdss]) * 1e3
let vbp_drop_v = v(vdda) - v(vbp)
let vbpc_drop_v = v(vdda) - v(vbpc)
let bias_cell_current_ua = (-i(vdda) - i(vdrain) - i(vdrains)) * 1e6
print unit_current_ua
print load_current_ua
print source_margin_mv
print cascode_margin_mv
print vbp_drop_v
print vbpc_drop_v
print bias_cell_current_ua
.endc

.end
