* trafold_core step settling

.include ../../cells/trafold_bias.spice
.include ../../cells/trafold_core.spice

.param lsb=0.0078125

* supplies
vdda VDDA 0 {vdd}

* bias, 20 uA sunk from the reference unit
ibias IBIAS 0 20u
xbias IBIAS VBP VBPC VDDA 0 trafold_bias

* input through the source impedance
vsource source 0 dc 0.8 pulse(0.8 1.3 2n 200p 200p 17.8n 36n)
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

.option method=gear reltol=1e-4
.save v(source) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15)
+ v(r16) v(r17) v(r18) v(r19) v(r20) v(r21) v(r22) v(r23) v(r24) v(r25) v(r26) v(r27) v(r28) v(r29) v(r30) v(r31)

.control

* find each folding signal's final values and its slope at the crossings
dc vsource 0.78 1.32 2m
let slopes = vector(16) * 0
let finalhigh = vector(16) * 0
let finallow = vector(16) * 0
let n = 0
while n < 16
  let m = n + 16
  let fold = v(r$&n) - v(r$&m)
  let slope = abs(deriv(fold))
  let total = 0
  let count = 0
  let k = n
  while k < 64
    if k > 0
      let crossing = 0
      let lower = 0.8 + (k - 3) * 0.0078125
      let upper = 0.8 + (k + 3) * 0.0078125
      meas dc crossing when fold=0 from=$&lower to=$&upper
      let gain = 0
      meas dc gain find slope at=$&crossing
      let found = crossing gt 0
      let total = total + found * gain
      let count = count + found
    end
    let k = k + 16
  end
  let slopes[n] = total / count
  meas dc high find fold at=1.3
  meas dc low find fold at=0.8
  let finalhigh[n] = high
  let finallow[n] = low
  let n = n + 1
end

* step the input both ways and time the settling to 0.5 LSB
tran 10p 36n
let worstup = 0
let worstdown = 0
let n = 0
while n < 16
  let m = n + 16
  let fold = v(r$&n) - v(r$&m)
  let slope = dc1.slopes[n]
  let high = dc1.finalhigh[n]
  let low = dc1.finallow[n]
  let errorup = abs(fold - high) / slope / 0.0078125
  let errordown = abs(fold - low) / slope / 0.0078125
  let up = 2.1n
  let down = 20.1n
  meas tran up when errorup=0.5 cross=LAST from=2.1n to=19.9n
  meas tran down when errordown=0.5 cross=LAST from=20.1n to=36n
  * count a signal still outside 0.5 LSB at the end of its window as unsettled, because a failed
  * meas leaves the start time in place and would read as instant settling
  let endup = 0
  let enddown = 0
  meas tran endup find errorup at=19.9n
  meas tran enddown find errordown at=36n
  if endup > 0.5
    let up = 19.9n
  end
  if enddown > 0.5
    let down = 36n
  end
  let settleup = (up - 2.1n) * 1e9
  let settledown = (down - 20.1n) * 1e9
  echo "settle_up_ns_f$&n = $&settleup"
  echo "settle_down_ns_f$&n = $&settledown"
  let worstup = (settleup gt worstup) * settleup + (settleup le worstup) * worstup
  let worstdown = (settledown gt worstdown) * settledown + (settledown le worstdown) * worstdown
  let n = n + 1
end
echo "settle_up_ns = $&worstup"
echo "settle_down_ns = $&worstdown"
.endc

.end
