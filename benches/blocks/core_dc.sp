* trafold_core dc sweep

.include ../../cells/trafold_bias.spice
.include ../../cells/trafold_core.spice

.param lsb=0.0078125

* supplies
vdda VDDA 0 {vdd}

* bias, 20 uA sunk from the reference unit
ibias IBIAS 0 20u
xbias IBIAS VBP VBPC VDDA 0 trafold_bias

* input through the source impedance
vsource source 0 dc 1.05
rsource source VIN 50

* ideal taps at 0.80 V + k LSB
vtm24 TM24 0 {0.8-24*lsb}
vtm20 TM20 0 {0.8-20*lsb}
vtm16 TM16 0 {0.8-16*lsb}
vtm12 TM12 0 {0.8-12*lsb}
vtm8 TM8 0 {0.8-8*lsb}
vtm4 TM4 0 {0.8-4*lsb}
vt0 T0 0 0.8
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

* core
xcore VIN TM24 TM20 TM16 TM12 TM8 TM4 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44
+ T48 T52 T56 T60 T64 T68 T72 T76 T80 T84 VBP VBPC R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14
+ R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 VDDA 0 trafold_core

* estimated 40 fF per ring node stands in for the preamplifier input until trafold_comparator lands
c0 R0 0 40f
c1 R1 0 40f
c2 R2 0 40f
c3 R3 0 40f
c4 R4 0 40f
c5 R5 0 40f
c6 R6 0 40f
c7 R7 0 40f
c8 R8 0 40f
c9 R9 0 40f
c10 R10 0 40f
c11 R11 0 40f
c12 R12 0 40f
c13 R13 0 40f
c14 R14 0 40f
c15 R15 0 40f
c16 R16 0 40f
c17 R17 0 40f
c18 R18 0 40f
c19 R19 0 40f
c20 R20 0 40f
c21 R21 0 40f
c22 R22 0 40f
c23 R23 0 40f
c24 R24 0 40f
c25 R25 0 40f
c26 R26 0 40f
c27 R27 0 40f
c28 R28 0 40f
c29 R29 0 40f
c30 R30 0 40f
c31 R31 0 40f

.dc vsource 0.78 1.32 1m

.control
run

* form the folding signals against input position in LSB
let x = (v(source) - 0.8) / 0.0078125
let fold0 = v(r0) - v(r16)
let fold1 = v(r1) - v(r17)
let fold2 = v(r2) - v(r18)
let fold3 = v(r3) - v(r19)
let fold4 = v(r4) - v(r20)
let fold5 = v(r5) - v(r21)
let fold6 = v(r6) - v(r22)
let fold7 = v(r7) - v(r23)
let fold8 = v(r8) - v(r24)
let fold9 = v(r9) - v(r25)
let fold10 = v(r10) - v(r26)
let fold11 = v(r11) - v(r27)
let fold12 = v(r12) - v(r28)
let fold13 = v(r13) - v(r29)
let fold14 = v(r14) - v(r30)
let fold15 = v(r15) - v(r31)
let common = (v(r0)+v(r1)+v(r2)+v(r3)+v(r4)+v(r5)+v(r6)+v(r7)+v(r8)+v(r9)+v(r10)+v(r11)+v(r12)+v(r13)+v(r14)+v(r15)+v(r16)+v(r17)+v(r18)+v(r19)+v(r20)+v(r21)+v(r22)+v(r23)+v(r24)+v(r25)+v(r26)+v(r27)+v(r28)+v(r29)+v(r30)+v(r31)) / 32

* find every in-range transition and its local gain
let errors = vector(64) * 0
let gains = vector(64) * 0
let k = 1
while k < 64
  let n = k - 16 * floor(k / 16)
  set signal = "fold$&n"
  let lower = 0.8 + (k - 3) * 0.0078125
  let upper = 0.8 + (k + 3) * 0.0078125
  let crossing = 0
  meas dc crossing when $signal=0 from=$&lower to=$&upper
  let slope = deriv($signal)
  let gain = 0
  meas dc gain find slope at=$&crossing
  let error = (crossing - 0.8) / 0.0078125 - k
  let errors[k] = error
  let gains[k] = abs(gain)
  echo "error_lsb_t$&k = $&error"
  let k = k + 1
end

* summarize transitions, gain and ring common mode
let inrange = errors[1,63]
let worst = vecmax(abs(inrange))
let rms = sqrt(mean(inrange * inrange))
let ginrange = gains[1,63]
let gainmin = vecmin(ginrange)
let gainmean = mean(ginrange)
let gainmax = vecmax(ginrange)
echo "transition_worst_lsb = $&worst"
echo "transition_rms_lsb = $&rms"
echo "fold_gain_min = $&gainmin"
echo "fold_gain_mean = $&gainmean"
echo "fold_gain_max = $&gainmax"
let cm_mid = 0
meas dc cm_mid find common at=1.05
let cm_low = vecmin(common)
let cm_high = vecmax(common)
echo "ring_cm_mid_v = $&cm_mid"
echo "ring_cm_min_v = $&cm_low"
echo "ring_cm_max_v = $&cm_high"
* find the highest ring level over the sweep
let top = vecmax(v(r0))
let level = vecmax(v(r1))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r2))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r3))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r4))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r5))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r6))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r7))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r8))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r9))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r10))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r11))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r12))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r13))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r14))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r15))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r16))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r17))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r18))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r19))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r20))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r21))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r22))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r23))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r24))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r25))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r26))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r27))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r28))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r29))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r30))
let top = (level gt top) * level + (level le top) * top
let level = vecmax(v(r31))
let top = (level gt top) * level + (level le top) * top
echo "ring_max_level_v = $&top"

* check headroom at the top of the input range
alter vsource dc=1.32
op
let source_margin = v(vdda) - v(xcore.xfold1_t84.mid) - @n.xcore.xfold1_t84.xsource.nsg13_hv_pmos[vdss]
let cascode_margin = v(xcore.xfold1_t84.mid) - v(xcore.xfold1_t84.cs) - @n.xcore.xfold1_t84.xcascode.nsg13_hv_pmos[vdss]
let pair_margin = @n.xcore.xfold2_tm24.xtap.nsg13_hv_pmos[vds] - @n.xcore.xfold2_tm24.xtap.nsg13_hv_pmos[vdss]
echo "tail_source_margin_v = $&source_margin"
echo "tail_cascode_margin_v = $&cascode_margin"
echo "pair_tm24_margin_v = $&pair_margin"
.endc

.end
