* trafold_core dc sweep and headroom

.include ../../cells/trafold_bias.spice
.include ../../cells/trafold_core.spice

.param lsb=0.0078125

* supplies
vdda VDDA 0 {vdd}

* bias, 20 uA sunk from the reference unit
ibias IBIAS 0 20u
xbias IBIAS VBP VBPC VBCAS VBN VDDA 0 trafold_bias

* ideal taps at 0.80 V + k LSB
vtm40 TM40 0 {0.8-40*lsb}
vtm36 TM36 0 {0.8-36*lsb}
vtm32 TM32 0 {0.8-32*lsb}
vtm28 TM28 0 {0.8-28*lsb}
vtm24 TM24 0 {0.8-24*lsb}
vtm20 TM20 0 {0.8-20*lsb}
vtm16 TM16 0 {0.8-16*lsb}
vtm12 TM12 0 {0.8-12*lsb}
vtm8 TM8 0 {0.8-8*lsb}
vtm4 TM4 0 {0.8-4*lsb}
vt0 T0 0 {0.8+0*lsb}
vt4 T4 0 {0.8+4*lsb}
vt8 T8 0 {0.8+8*lsb}
vt12 T12 0 {0.8+12*lsb}
vt16 T16 0 {0.8+16*lsb}
vt20 T20 0 {0.8+20*lsb}
vt24 T24 0 {0.8+24*lsb}
vt28 T28 0 {0.8+28*lsb}
vt32 T32 0 {0.8+32*lsb}
vt36 T36 0 {0.8+36*lsb}
vt40 T40 0 {0.8+40*lsb}
vt44 T44 0 {0.8+44*lsb}
vt48 T48 0 {0.8+48*lsb}
vt52 T52 0 {0.8+52*lsb}
vt56 T56 0 {0.8+56*lsb}
vt60 T60 0 {0.8+60*lsb}
vt64 T64 0 {0.8+64*lsb}
vt68 T68 0 {0.8+68*lsb}
vt72 T72 0 {0.8+72*lsb}
vt76 T76 0 {0.8+76*lsb}
vt80 T80 0 {0.8+80*lsb}
vt84 T84 0 {0.8+84*lsb}
vt88 T88 0 {0.8+88*lsb}
vt92 T92 0 {0.8+92*lsb}
vt96 T96 0 {0.8+96*lsb}
vt100 T100 0 {0.8+100*lsb}

* core
xcore VIN TM40 TM36 TM32 TM28 TM24 TM20 TM16 TM12 TM8 TM4 T0 T4 T8 T12
+ T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64 T68 T72 T76 T80 T84 T88 T92 T96 T100 VBP VBPC VBCAS VBN
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 VDDA 0 trafold_core

* input through the source impedance
vsource source 0 dc 1.05
rsource source VIN 50

.control
set num_threads=1
dc vsource 0.76 1.34 0.5m

* form the folding signals and the ring common mode
let sum = 0 * v(r0)
let n = 0
while n < 32
  let sum = sum + v(r$&n)
  let n = n + 1
end
let common = sum / 32
let n = 0
while n < 16
  let m = n + 16
  let fold$&n = v(r$&n) - v(r$&m)
  let n = n + 1
end

* find every transition and its local gain
let errors = vector(64) * 0
let gains = vector(64) * 0
let k = 1
while k < 64
  let n = k - 16 * floor(k / 16)
  let lower = 0.8 + (k - 3) * 0.0078125
  let upper = 0.8 + (k + 3) * 0.0078125
  let crossing = 0
  meas dc crossing when fold$&n=0 from=$&lower to=$&upper
  let slope = deriv(fold$&n)
  let gain = 0
  meas dc gain find slope at=$&crossing
  let errors[k] = (crossing - 0.8) / 0.0078125 - k
  let shown = errors[k]
  echo "transition_error_lsb_t$&k = $&shown"
  let gains[k] = abs(gain)
  let k = k + 1
end
let inrange = errors[1,63]
let worst = vecmax(abs(inrange))
let offset = errors[1]
let gainerror = errors[63] - errors[1]
let gainmin = vecmin(gains[1,63])
let gainmean = mean(gains[1,63])
echo "transition_worst_lsb = $&worst"
echo "offset_lsb = $&offset"
echo "gain_error_lsb = $&gainerror"
echo "folding_gain_min = $&gainmin"
echo "folding_gain = $&gainmean"
meas dc cm_low min common from=0.8 to=1.3
meas dc cm_high max common from=0.8 to=1.3
echo "ring_cm_min_v = $&cm_low"
echo "ring_cm_max_v = $&cm_high"

* check tails and output cascodes at the top of the range
foreach level 1.32 1.4094
  alter vsource dc=$level
  op
  let source_margin = 10
  let cascode_margin = 10
  foreach pair xfold0_tm32 xfold0_tm16 xfold0_t0 xfold0_t16 xfold0_t32 xfold0_t48 xfold0_t64 xfold0_t80 xfold0_t96 xfold1_tm28 xfold1_tm12 xfold1_t4 xfold1_t20 xfold1_t36 xfold1_t52 xfold1_t68 xfold1_t84 xfold1_t100 xfold2_tm40 xfold2_tm24 xfold2_tm8 xfold2_t8 xfold2_t24 xfold2_t40 xfold2_t56 xfold2_t72 xfold2_t88 xfold3_tm36 xfold3_tm20 xfold3_tm4 xfold3_t12 xfold3_t28 xfold3_t44 xfold3_t60 xfold3_t76 xfold3_t92
    let margin = v(vdda) - v(xcore.{$pair}.mid) - @n.xcore.{$pair}.xsource.nsg13_hv_pmos[vdss]
    let source_margin = (margin lt source_margin) * margin + (margin ge source_margin) * source_margin
    let margin = v(xcore.{$pair}.mid) - v(xcore.{$pair}.cs) - @n.xcore.{$pair}.xcascode.nsg13_hv_pmos[vdss]
    let cascode_margin = (margin lt cascode_margin) * margin + (margin ge cascode_margin) * cascode_margin
  end
  let output_margin = 10
  let sink_margin = 10
  foreach node 0 4 8 12 16 20 24 28
    let margin = v(xcore.sum{$node}) - v(r$node) - @n.xcore.xcascode{$node}.nsg13_hv_pmos[vdss]
    let output_margin = (margin lt output_margin) * margin + (margin ge output_margin) * output_margin
    let margin = v(r$node) - @n.xcore.xsink{$node}.nsg13_hv_nmos[vdss]
    let sink_margin = (margin lt sink_margin) * margin + (margin ge sink_margin) * sink_margin
  end
  echo "tail_source_margin_v_{$level} = $&source_margin"
  echo "tail_cascode_margin_v_{$level} = $&cascode_margin"
  echo "output_cascode_margin_v_{$level} = $&output_margin"
  echo "sink_margin_v_{$level} = $&sink_margin"
end

* check the pairs and output cascodes at the bottom of the range
foreach level 0.6906 0.8
  alter vsource dc=$level
  op
  let pair_vsd = 10
  foreach pair xfold0_tm32 xfold0_tm16 xfold0_t0 xfold0_t16 xfold0_t32 xfold0_t48 xfold0_t64 xfold0_t80 xfold0_t96 xfold1_tm28 xfold1_tm12 xfold1_t4 xfold1_t20 xfold1_t36 xfold1_t52 xfold1_t68 xfold1_t84 xfold2_tm24 xfold2_tm8 xfold2_t8 xfold2_t24 xfold2_t40 xfold2_t56 xfold2_t72 xfold2_t88 xfold3_tm20 xfold3_tm4 xfold3_t12 xfold3_t28 xfold3_t44 xfold3_t60 xfold3_t76 xfold3_t92
    let vsd = abs(@n.xcore.{$pair}.xin.nsg13_hv_pmos[vds])
    let pair_vsd = (vsd lt pair_vsd) * vsd + (vsd ge pair_vsd) * pair_vsd
    let vsd = abs(@n.xcore.{$pair}.xtap.nsg13_hv_pmos[vds])
    let pair_vsd = (vsd lt pair_vsd) * vsd + (vsd ge pair_vsd) * pair_vsd
  end
  let output_margin = 10
  foreach node 0 4 8 12 16 20 24 28
    let margin = v(xcore.sum{$node}) - v(r$node) - @n.xcore.xcascode{$node}.nsg13_hv_pmos[vdss]
    let output_margin = (margin lt output_margin) * margin + (margin ge output_margin) * output_margin
  end
  echo "pair_vsd_min_v_{$level} = $&pair_vsd"
  echo "output_cascode_margin_v_{$level} = $&output_margin"
end
let vbcas = v(vbcas)
let vbn = v(vbn)
let vbp = v(vdda) - v(vbp)
let vbpc = v(vdda) - v(vbpc)
echo "vbcas_v = $&vbcas"
echo "vbn_v = $&vbn"
echo "vbp_drop_v = $&vbp"
echo "vbpc_drop_v = $&vbpc"
echo "core_dc done"
.endc

.end
