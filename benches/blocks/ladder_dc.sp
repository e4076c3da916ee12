* ladder trim steps and tap kickback

.include ../../cells/trafold_ladder.spice
.include ../../cells/trafold_level_shifter.spice
.include ../../cells/trafold_bias.spice
.include ../../cells/trafold_core.spice
.include ../trafold_sources.spice

.option method=gear reltol=1e-4
.param trim_offset_word=8
.param trim_gain_word=8

* trim bits through the level shifters
xshift_offset0 TRIM_OFFSET0 OFFSET0 OFFSETB0 VDDA VDDD 0 trafold_level_shifter
xshift_gain0 TRIM_GAIN0 GAIN0 GAINB0 VDDA VDDD 0 trafold_level_shifter
xshift_offset1 TRIM_OFFSET1 OFFSET1 OFFSETB1 VDDA VDDD 0 trafold_level_shifter
xshift_gain1 TRIM_GAIN1 GAIN1 GAINB1 VDDA VDDD 0 trafold_level_shifter
xshift_offset2 TRIM_OFFSET2 OFFSET2 OFFSETB2 VDDA VDDD 0 trafold_level_shifter
xshift_gain2 TRIM_GAIN2 GAIN2 GAINB2 VDDA VDDD 0 trafold_level_shifter
xshift_offset3 TRIM_OFFSET3 OFFSET3 OFFSETB3 VDDA VDDD 0 trafold_level_shifter
xshift_gain3 TRIM_GAIN3 GAIN3 GAINB3 VDDA VDDD 0 trafold_level_shifter

xladder VREFP VREFN TM40 TM36 TM32 TM28 TM24 TM20 TM16 TM12 TM8 TM4 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64 T68 T72 T76 T80 T84 T88 T92 T96 T100 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSETB0 OFFSETB1 OFFSETB2 OFFSETB3 GAIN0 GAIN1 GAIN2 GAIN3 GAINB0 GAINB1 GAINB2 GAINB3 0 trafold_ladder

* next stage: bias and the second-cut core on every folder tap
xbias IBIAS VBP VBPC VBCAS VBN VDDA 0 trafold_bias
xcore VIN TM40 TM36 TM32 TM28 TM24 TM20 TM16 TM12 TM8 TM4 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64 T68 T72 T76 T80 T84 T88 T92 T96 T100 VBP VBPC VBCAS VBN R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 VDDA 0 trafold_core

* input through 50 ohm with 200 ps edges
* full-scale step up at 5 ns and down at 45 ns, then two periods of a full-scale 20 MHz sine from 90 ns
vstep step 0 pwl(0 0.80 5n 0.80 5.2n 1.30 45n 1.30 45.2n 0.80 85n 0.80 85.2n 1.05)
vsine source step sin(0 0.25 20meg 90n)
rsource source VIN 50


.control
set num_threads=1
set lsb = 7.8125m

* taps at mid-code
op
let vbit = v(vddd)
set vbit = "$&vbit"
let tap0_v = v(t0)
let tap64_v = v(t64)
let ladder_current_ma = -i(vrefp) * 1e3
let tap0_error_lsb = (v(t0) - 0.80) / $lsb
let tap32_error_lsb = (v(t32) - 1.05) / $lsb
let tap64_error_lsb = (v(t64) - 1.30) / $lsb
print tap0_v
print tap64_v
print ladder_current_ma
print tap0_error_lsb
print tap32_error_lsb
print tap64_error_lsb

* step the offset word with the gain word at 8
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $vbit * (floor($code / 1) - 2 * floor($code / 2))
  alter vtrim_offset0 dc = $&level
  let level = $vbit * (floor($code / 2) - 2 * floor($code / 4))
  alter vtrim_offset1 dc = $&level
  let level = $vbit * (floor($code / 4) - 2 * floor($code / 8))
  alter vtrim_offset2 dc = $&level
  let level = $vbit * (floor($code / 8) - 2 * floor($code / 16))
  alter vtrim_offset3 dc = $&level
  op
end
alter vtrim_offset0 dc = 0
alter vtrim_offset1 dc = 0
alter vtrim_offset2 dc = 0
alter vtrim_offset3 dc = $vbit

* step the gain word with the offset word at 8
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $vbit * (floor($code / 1) - 2 * floor($code / 2))
  alter vtrim_gain0 dc = $&level
  let level = $vbit * (floor($code / 2) - 2 * floor($code / 4))
  alter vtrim_gain1 dc = $&level
  let level = $vbit * (floor($code / 4) - 2 * floor($code / 8))
  alter vtrim_gain2 dc = $&level
  let level = $vbit * (floor($code / 8) - 2 * floor($code / 16))
  alter vtrim_gain3 dc = $&level
  op
end
alter vtrim_gain0 dc = 0
alter vtrim_gain1 dc = 0
alter vtrim_gain2 dc = 0
alter vtrim_gain3 dc = $vbit

* collect the steps: offset codes are in op2 to op17, gain codes in op18 to op33
* an offset step is taken at taps 0, 32 and 64, a gain step on the span of taps 0 to 64
let offset_steps = vector(45)
let gain_steps = vector(15)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let low = $code + 2
  let high = $code + 3
  set low = "$&low"
  set high = "$&high"
  let offset_steps[$code] = (op{$high}.v(t0) - op{$low}.v(t0)) / $lsb
  let offset_steps[$code + 15] = (op{$high}.v(t32) - op{$low}.v(t32)) / $lsb
  let offset_steps[$code + 30] = (op{$high}.v(t64) - op{$low}.v(t64)) / $lsb
  let low = $code + 18
  let high = $code + 19
  set low = "$&low"
  set high = "$&high"
  let gain_steps[$code] = (op{$high}.v(t64) - op{$high}.v(t0) - op{$low}.v(t64) + op{$low}.v(t0)) / $lsb
end
print offset_steps
print gain_steps
let offset_step_min_lsb = vecmin(offset_steps)
let offset_step_max_lsb = vecmax(offset_steps)
let gain_step_min_lsb = vecmin(gain_steps)
let gain_step_max_lsb = vecmax(gain_steps)
print offset_step_min_lsb
print offset_step_max_lsb
print gain_step_min_lsb
print gain_step_max_lsb

* step and sine, each tap against its level before the step
tran 0.1n 190n 0 0.1n
set worst_step = none
set worst_sine = none
let tap_kick_step_lsb = 0
let tap_kick_sine_lsb = 0
foreach tap tm40 tm36 tm32 tm28 tm24 tm20 tm16 tm12 tm8 tm4 t0 t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 t64 t68 t72 t76 t80 t84 t88 t92 t96 t100
  meas tran static find v($tap) at=4n
  meas tran step_high max v($tap) from=4n to=85n
  meas tran step_low min v($tap) from=4n to=85n
  meas tran sine_high max v($tap) from=140n to=190n
  meas tran sine_low min v($tap) from=140n to=190n
  let kick = max(step_high - static, static - step_low) / $lsb
  if kick > tap_kick_step_lsb
    let tap_kick_step_lsb = kick
    set worst_step = $tap
  end
  let kick = max(sine_high - static, static - sine_low) / $lsb
  if kick > tap_kick_sine_lsb
    let tap_kick_sine_lsb = kick
    set worst_sine = $tap
  end
end
echo worst tap after the step $worst_step, under the sine $worst_sine
print tap_kick_step_lsb
print tap_kick_sine_lsb
.endc

.end
