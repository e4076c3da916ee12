* trafold_core full-scale steps, gain, ring time constant and settling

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

* input steps through 50 ohm with 200 ps edges
vsource source 0 dc 0.8 pwl(0 0.8 5n 0.8 5.2n 1.3 25n 1.3 25.2n 0.8 45n 0.8)
rsource source VIN 50

* preamplifier input, 40 fF, and 12 fF of wire on each ring node
cring0 R0 0 52f
cring1 R1 0 52f
cring2 R2 0 52f
cring3 R3 0 52f
cring4 R4 0 52f
cring5 R5 0 52f
cring6 R6 0 52f
cring7 R7 0 52f
cring8 R8 0 52f
cring9 R9 0 52f
cring10 R10 0 52f
cring11 R11 0 52f
cring12 R12 0 52f
cring13 R13 0 52f
cring14 R14 0 52f
cring15 R15 0 52f
cring16 R16 0 52f
cring17 R17 0 52f
cring18 R18 0 52f
cring19 R19 0 52f
cring20 R20 0 52f
cring21 R21 0 52f
cring22 R22 0 52f
cring23 R23 0 52f
cring24 R24 0 52f
cring25 R25 0 52f
cring26 R26 0 52f
cring27 R27 0 52f
cring28 R28 0 52f
cring29 R29 0 52f
cring30 R30 0 52f
cring31 R31 0 52f

.option method=gear reltol=1e-4
.save v(source) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15) v(r16) v(r17) v(r18) v(r19) v(r20) v(r21) v(r22) v(r23) v(r24) v(r25) v(r26) v(r27) v(r28) v(r29) v(r30) v(r31)
.save v(xcore.xfold0_t64.cs) v(xcore.xfold1_t52.cs) v(xcore.xfold2_t56.cs) v(xcore.xfold3_t60.cs)
.save @n.xcore.xcascode0.nsg13_hv_pmos[ids] @n.xcore.xcascode4.nsg13_hv_pmos[ids] @n.xcore.xcascode8.nsg13_hv_pmos[ids] @n.xcore.xcascode12.nsg13_hv_pmos[ids] @n.xcore.xcascode16.nsg13_hv_pmos[ids] @n.xcore.xcascode20.nsg13_hv_pmos[ids] @n.xcore.xcascode24.nsg13_hv_pmos[ids] @n.xcore.xcascode28.nsg13_hv_pmos[ids]
.save @n.xcore.xsink0.nsg13_hv_nmos[ids] @n.xcore.xsink4.nsg13_hv_nmos[ids] @n.xcore.xsink8.nsg13_hv_nmos[ids] @n.xcore.xsink12.nsg13_hv_nmos[ids] @n.xcore.xsink16.nsg13_hv_nmos[ids] @n.xcore.xsink20.nsg13_hv_nmos[ids] @n.xcore.xsink24.nsg13_hv_nmos[ids] @n.xcore.xsink28.nsg13_hv_nmos[ids]

.control
set num_threads=1

* find each folding signal's slope at its crossings and its final values
dc vsource 0.78 1.32 0.5m
let slopes = vector(16) * 0
let finalhigh = vector(16) * 0
let finallow = vector(16) * 0
let csfrom = vector(4) * 0
let csto = vector(4) * 0
let gainsum = 0
let gaincount = 0
let n = 0
while n < 16
  let m = n + 16
  let fold = v(r$&n) - v(r$&m)
  let slope = abs(deriv(fold))
  let worstslope = 100
  let k = n
  while k < 64
    if k > 0
      let crossing = 0
      let lower = 0.8 + (k - 3) * 0.0078125
      let upper = 0.8 + (k + 3) * 0.0078125
      meas dc crossing when fold=0 from=$&lower to=$&upper
      if crossing = 0
        echo "core_step: no crossing found for transition $&k"
        quit 1
      end
      let gain = 0
      meas dc gain find slope at=$&crossing
      let gainsum = gainsum + gain
      let gaincount = gaincount + 1
      let worstslope = (gain lt worstslope) * gain + (gain ge worstslope) * worstslope
    end
    let k = k + 16
  end
  let slopes[n] = worstslope
  meas dc high find fold at=1.3
  meas dc low find fold at=0.8
  let finalhigh[n] = high
  let finallow[n] = low
  let n = n + 1
end
let folding_gain = gainsum / gaincount
let folding_gain_min = vecmin(slopes)
echo "folding_gain = $&folding_gain"
echo "folding_gain_min = $&folding_gain_min"
let n = 0
foreach pair xfold0_t64 xfold1_t52 xfold2_t56 xfold3_t60
  meas dc before find v(xcore.{$pair}.cs) at=0.8
  meas dc after find v(xcore.{$pair}.cs) at=1.3
  let csfrom[n] = before
  let csto[n] = after
  let n = n + 1
end

* step the input both ways
tran 10p 45n

* time the settling of every folding signal to 0.5 LSB
let worstup = 0
let worstdown = 0
let slowest = 0
let slowestfrom = 5.1n
let n = 0
while n < 16
  let m = n + 16
  let fold = v(r$&n) - v(r$&m)
  let slope = dc1.slopes[n]
  let errorup = abs(fold - dc1.finalhigh[n]) / slope / 0.0078125
  let errordown = abs(fold - dc1.finallow[n]) / slope / 0.0078125
  let endup = 0
  let enddown = 0
  meas tran endup find errorup at=24.9n
  meas tran enddown find errordown at=44.9n
  if endup > 0.5
    echo "core_step: signal $&n not settled after the rising step"
    quit 1
  end
  if enddown > 0.5
    echo "core_step: signal $&n not settled after the falling step"
    quit 1
  end
  let settled = 5.1n
  meas tran settled when errorup=0.5 cross=LAST from=5.1n to=24.9n
  let delay = (settled - 5.1n) * 1e9
  if delay > worstup
    let worstup = delay
  end
  if delay > slowest
    let slowest = delay
    let slowestsignal = n
    let slowestfrom = 5.1n
  end
  let settled = 25.1n
  meas tran settled when errordown=0.5 cross=LAST from=25.1n to=44.9n
  let delay = (settled - 25.1n) * 1e9
  if delay > worstdown
    let worstdown = delay
  end
  if delay > slowest
    let slowest = delay
    let slowestsignal = n
    let slowestfrom = 25.1n
  end
  let n = n + 1
end

* fit the ring time constant on the tail of the slowest signal, from 2 to 0.5 LSB
let n = slowestsignal
let m = n + 16
let fold = v(r$&n) - v(r$&m)
let final = dc1.finalhigh[n]
if slowestfrom > 20n
  let final = dc1.finallow[n]
end
let error = abs(fold - final) / dc1.slopes[n] / 0.0078125
let slowestto = slowestfrom + 19.8n
let twolsb = -1
let halflsb = -1
meas tran twolsb when error=2 cross=LAST from=$&slowestfrom to=$&slowestto
meas tran halflsb when error=0.5 cross=LAST from=$&slowestfrom to=$&slowestto
if twolsb < 0
  echo "core_step: the slowest signal never leaves 2 LSB, no tail to fit"
  quit 1
end
let ring_tau = (halflsb - twolsb) * 1e9 / ln(4)

* time the slew of the pairs whose common source moves most on the rising step
let slewworst = 0
let n = 0
foreach pair xfold0_t64 xfold1_t52 xfold2_t56 xfold3_t60
  let target = dc1.csfrom[n] + 0.9 * (dc1.csto[n] - dc1.csfrom[n])
  let reached = 5.1n
  meas tran reached when v(xcore.{$pair}.cs)=$&target cross=1 from=5.1n to=24.9n
  let delay = (reached - 5.1n) * 1e9
  if delay > slewworst
    let slewworst = delay
  end
  let n = n + 1
end

* find the smallest output-cascode and sink currents after each step
let cascodeup = 1
let cascodedown = 1
let sinkup = 1
let sinkdown = 1
foreach node 0 4 8 12 16 20 24 28
  let current = abs("@n.xcore.xcascode{$node}.nsg13_hv_pmos[ids]")
  meas tran least min current from=5.1n to=24.9n
  let cascodeup = (least lt cascodeup) * least + (least ge cascodeup) * cascodeup
  meas tran least min current from=25.1n to=44.9n
  let cascodedown = (least lt cascodedown) * least + (least ge cascodedown) * cascodedown
  let current = abs("@n.xcore.xsink{$node}.nsg13_hv_nmos[ids]")
  meas tran least min current from=5.1n to=24.9n
  let sinkup = (least lt sinkup) * least + (least ge sinkup) * sinkup
  meas tran least min current from=25.1n to=44.9n
  let sinkdown = (least lt sinkdown) * least + (least ge sinkdown) * sinkdown
end
let cascodeup = cascodeup * 1e6
let cascodedown = cascodedown * 1e6
let sinkup = sinkup * 1e6
let sinkdown = sinkdown * 1e6
let worst = (worstup gt worstdown) * worstup + (worstup le worstdown) * worstdown

echo "ring_tau_ns = $&ring_tau"
echo "slew_ns = $&slewworst"
echo "cascode_min_ua_rise = $&cascodeup"
echo "cascode_min_ua_fall = $&cascodedown"
echo "sink_min_ua_rise = $&sinkup"
echo "sink_min_ua_fall = $&sinkdown"
echo "settle_up_ns = $&worstup"
echo "settle_down_ns = $&worstdown"
echo "settle_ns = $&worst"
echo "core_step done"
.endc

.end
