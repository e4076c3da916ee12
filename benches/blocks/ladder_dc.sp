* ladder trim steps, corner drift and tap kickback

.include ../../cells/trafold_ladder.spice
.include ../../cells/trafold_level_shifter.spice
.include ../../cells/trafold_bias.spice

.option method=gear reltol=1e-4

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp 0 1.5154
vrefn vrefn 0 0.5241

* trim words from VDDD registers, both at 8
voffset0 offset0_bit 0 0
xoffset0 offset0_bit offset0 offsetb0 vdda vddd 0 trafold_level_shifter
voffset1 offset1_bit 0 0
xoffset1 offset1_bit offset1 offsetb1 vdda vddd 0 trafold_level_shifter
voffset2 offset2_bit 0 0
xoffset2 offset2_bit offset2 offsetb2 vdda vddd 0 trafold_level_shifter
voffset3 offset3_bit 0 {vddd}
xoffset3 offset3_bit offset3 offsetb3 vdda vddd 0 trafold_level_shifter
vgain0 gain0_bit 0 0
xgain0 gain0_bit gain0 gainb0 vdda vddd 0 trafold_level_shifter
vgain1 gain1_bit 0 0
xgain1 gain1_bit gain1 gainb1 vdda vddd 0 trafold_level_shifter
vgain2 gain2_bit 0 0
xgain2 gain2_bit gain2 gainb2 vdda vddd 0 trafold_level_shifter
vgain3 gain3_bit 0 {vddd}
xgain3 gain3_bit gain3 gainb3 vdda vddd 0 trafold_level_shifter

xladder vrefp vrefn tm24 tm20 tm16 tm12 tm8 tm4 t0 t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 t64 t68 t72 t76 t80 t84 offset0 offset1 offset2 offset3 offsetb0 offsetb1 offsetb2 offsetb3 gain0 gain1 gain2 gain3 gainb0 gainb1 gainb2 gainb3 0 trafold_ladder

* full-scale 20 MHz input through 50 ohm
vsource source 0 dc 1.05 sin(1.05 0.25 20meg)
rsource source vin 50

* bias for the estimated loads
ibias ibias 0 20u
xbias ibias vbp vbpc vdda 0 trafold_bias

* estimated tap loads: one folder pair per tap on a 100 uA tail, drains at the ring level
vring ring 0 0.95
xtail_tm24 tail_tm24 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_tm24 common_tm24 vbpc tail_tm24 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_tm24 ring tm24 common_tm24 common_tm24 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_tm24 ring vin common_tm24 common_tm24 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_tm20 tail_tm20 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_tm20 common_tm20 vbpc tail_tm20 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_tm20 ring tm20 common_tm20 common_tm20 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_tm20 ring vin common_tm20 common_tm20 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_tm16 tail_tm16 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_tm16 common_tm16 vbpc tail_tm16 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_tm16 ring tm16 common_tm16 common_tm16 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_tm16 ring vin common_tm16 common_tm16 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_tm12 tail_tm12 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_tm12 common_tm12 vbpc tail_tm12 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_tm12 ring tm12 common_tm12 common_tm12 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_tm12 ring vin common_tm12 common_tm12 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_tm8 tail_tm8 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_tm8 common_tm8 vbpc tail_tm8 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_tm8 ring tm8 common_tm8 common_tm8 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_tm8 ring vin common_tm8 common_tm8 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_tm4 tail_tm4 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_tm4 common_tm4 vbpc tail_tm4 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_tm4 ring tm4 common_tm4 common_tm4 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_tm4 ring vin common_tm4 common_tm4 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t0 tail_t0 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t0 common_t0 vbpc tail_t0 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t0 ring t0 common_t0 common_t0 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t0 ring vin common_t0 common_t0 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t4 tail_t4 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t4 common_t4 vbpc tail_t4 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t4 ring t4 common_t4 common_t4 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t4 ring vin common_t4 common_t4 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t8 tail_t8 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t8 common_t8 vbpc tail_t8 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t8 ring t8 common_t8 common_t8 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t8 ring vin common_t8 common_t8 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t12 tail_t12 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t12 common_t12 vbpc tail_t12 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t12 ring t12 common_t12 common_t12 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t12 ring vin common_t12 common_t12 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t16 tail_t16 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t16 common_t16 vbpc tail_t16 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t16 ring t16 common_t16 common_t16 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t16 ring vin common_t16 common_t16 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t20 tail_t20 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t20 common_t20 vbpc tail_t20 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t20 ring t20 common_t20 common_t20 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t20 ring vin common_t20 common_t20 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t24 tail_t24 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t24 common_t24 vbpc tail_t24 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t24 ring t24 common_t24 common_t24 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t24 ring vin common_t24 common_t24 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t28 tail_t28 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t28 common_t28 vbpc tail_t28 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t28 ring t28 common_t28 common_t28 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t28 ring vin common_t28 common_t28 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t32 tail_t32 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t32 common_t32 vbpc tail_t32 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t32 ring t32 common_t32 common_t32 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t32 ring vin common_t32 common_t32 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t36 tail_t36 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t36 common_t36 vbpc tail_t36 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t36 ring t36 common_t36 common_t36 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t36 ring vin common_t36 common_t36 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t40 tail_t40 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t40 common_t40 vbpc tail_t40 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t40 ring t40 common_t40 common_t40 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t40 ring vin common_t40 common_t40 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t44 tail_t44 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t44 common_t44 vbpc tail_t44 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t44 ring t44 common_t44 common_t44 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t44 ring vin common_t44 common_t44 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t48 tail_t48 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t48 common_t48 vbpc tail_t48 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t48 ring t48 common_t48 common_t48 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t48 ring vin common_t48 common_t48 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t52 tail_t52 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t52 common_t52 vbpc tail_t52 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t52 ring t52 common_t52 common_t52 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t52 ring vin common_t52 common_t52 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t56 tail_t56 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t56 common_t56 vbpc tail_t56 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t56 ring t56 common_t56 common_t56 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t56 ring vin common_t56 common_t56 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t60 tail_t60 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t60 common_t60 vbpc tail_t60 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t60 ring t60 common_t60 common_t60 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t60 ring vin common_t60 common_t60 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t64 tail_t64 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t64 common_t64 vbpc tail_t64 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t64 ring t64 common_t64 common_t64 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t64 ring vin common_t64 common_t64 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t68 tail_t68 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t68 common_t68 vbpc tail_t68 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t68 ring t68 common_t68 common_t68 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t68 ring vin common_t68 common_t68 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t72 tail_t72 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t72 common_t72 vbpc tail_t72 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t72 ring t72 common_t72 common_t72 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t72 ring vin common_t72 common_t72 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t76 tail_t76 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t76 common_t76 vbpc tail_t76 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t76 ring t76 common_t76 common_t76 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t76 ring vin common_t76 common_t76 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t80 tail_t80 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t80 common_t80 vbpc tail_t80 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t80 ring t80 common_t80 common_t80 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t80 ring vin common_t80 common_t80 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_t84 tail_t84 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_t84 common_t84 vbpc tail_t84 vdda sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_t84 ring t84 common_t84 common_t84 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_t84 ring vin common_t84 common_t84 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* estimated coarse preamplifier pairs on 60 uA tails
xtail_coarse_t12 tail_coarse_t12 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_coarse_t12 common_coarse_t12 vbpc tail_coarse_t12 vdda sg13_hv_pmos w=20u l=0.5u m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_coarse_t12 ring t12 common_coarse_t12 common_coarse_t12 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_coarse_t12 ring vin common_coarse_t12 common_coarse_t12 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_coarse_t32 tail_coarse_t32 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_coarse_t32 common_coarse_t32 vbpc tail_coarse_t32 vdda sg13_hv_pmos w=20u l=0.5u m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_coarse_t32 ring t32 common_coarse_t32 common_coarse_t32 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_coarse_t32 ring vin common_coarse_t32 common_coarse_t32 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail_coarse_t52 tail_coarse_t52 vbp vdda vdda sg13_hv_pmos w=20u l=1u m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcascode_coarse_t52 common_coarse_t52 vbpc tail_coarse_t52 vdda sg13_hv_pmos w=20u l=0.5u m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtap_coarse_t52 ring t52 common_coarse_t52 common_coarse_t52 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xinput_coarse_t52 ring vin common_coarse_t52 common_coarse_t52 sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u

.control
set lsb = 7.8125m

* report taps at mid-code
op
let tap0_v = v(t0)
let tap64_v = v(t64)
let ladder_current_ma = -i(vrefp) * 1e3
print tap0_v
print tap64_v
print ladder_current_ma
let vbit = v(vddd)
set vbit = "$&vbit"

* step the offset word with the gain word at 8
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $vbit * (floor($code / 1) - 2 * floor($code / 2))
  alter voffset0 dc = $&level
  let level = $vbit * (floor($code / 2) - 2 * floor($code / 4))
  alter voffset1 dc = $&level
  let level = $vbit * (floor($code / 4) - 2 * floor($code / 8))
  alter voffset2 dc = $&level
  let level = $vbit * (floor($code / 8) - 2 * floor($code / 16))
  alter voffset3 dc = $&level
  op
end
alter voffset0 dc = 0
alter voffset1 dc = 0
alter voffset2 dc = 0
alter voffset3 dc = $vbit

* step the gain word with the offset word at 8
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $vbit * (floor($code / 1) - 2 * floor($code / 2))
  alter vgain0 dc = $&level
  let level = $vbit * (floor($code / 2) - 2 * floor($code / 4))
  alter vgain1 dc = $&level
  let level = $vbit * (floor($code / 4) - 2 * floor($code / 8))
  alter vgain2 dc = $&level
  let level = $vbit * (floor($code / 8) - 2 * floor($code / 16))
  alter vgain3 dc = $&level
  op
end
alter vgain0 dc = 0
alter vgain1 dc = 0
alter vgain2 dc = 0
alter vgain3 dc = $vbit

* collect the steps, offset codes sit in op2 to op17 and gain codes in op18 to op33
let offset_steps = vector(15)
let gain_steps = vector(15)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let low = $code + 2
  let high = $code + 3
  set low = "$&low"
  set high = "$&high"
  let offset_steps[$code] = (op{$high}.v(t32) - op{$low}.v(t32)) / $lsb
  let low = $code + 18
  let high = $code + 19
  set low = "$&low"
  set high = "$&high"
  let gain_steps[$code] = (op{$high}.v(t64) - op{$high}.v(t0) - op{$low}.v(t64) + op{$low}.v(t0)) / $lsb
end
print offset_steps gain_steps
let offset_step_min_lsb = vecmin(offset_steps)
let offset_step_max_lsb = vecmax(offset_steps)
let gain_step_min_lsb = vecmin(gain_steps)
let gain_step_max_lsb = vecmax(gain_steps)
print offset_step_min_lsb
print offset_step_max_lsb
print gain_step_min_lsb
print gain_step_max_lsb

* run the input for two periods and watch the taps in the second
tran 0.1n 100n 0 0.1n
set worst = 0
let tap_kick_lsb = 0
foreach tap tm24 tm20 tm16 tm12 tm8 tm4 t0 t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 t64 t68 t72 t76 t80 t84
  meas tran static find v($tap) at=0
  meas tran high max v($tap) from=50n to=100n
  meas tran low min v($tap) from=50n to=100n
  let kick = max(high - static, static - low) / $lsb
  if kick > tap_kick_lsb
    let tap_kick_lsb = kick
    set worst = $tap
  end
end
echo worst tap $worst
print tap_kick_lsb
.endc

.end
