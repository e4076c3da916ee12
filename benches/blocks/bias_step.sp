* Trafold bias reference step with the whole converter as load

.include ../../cells/trafold_ladder.spice
.include ../../cells/trafold_level_shifter.spice
.include ../../cells/trafold_bias.spice
.include ../../cells/trafold_core.spice
.include ../../cells/trafold_comparator.spice
.include ../../cells/trafold_clock_driver.spice
.include ../../cells/trafold_analog.spice
.include ../trafold_sources.spice
.include ../../trim/words.spice

.option klu

* mid-scale input through 50 ohm
vinput vin_src 0 1.05
rinput vin_src VIN 50

* 1 % more bench current from 200 ns on, with a 1 ns edge
* The diode loop's only fast path is the gate filter into the VBP decoupling, so VBP must
* follow the step with no overshoot.
istep IBIAS 0 pulse(0 0.2u 200n 1n 1n 10u 20u)

xconverter VIN VREFP VREFN IBIAS CLK TRIM_OFFSET0 TRIM_OFFSET1 TRIM_OFFSET2 TRIM_OFFSET3 TRIM_GAIN0 TRIM_GAIN1 TRIM_GAIN2 TRIM_GAIN3
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 VDDA VDDD 0 trafold_analog

* Load each SR latch output as one flip-flop D input
cload_fine0 FINE0 0 3f
cload_fine1 FINE1 0 3f
cload_fine2 FINE2 0 3f
cload_fine3 FINE3 0 3f
cload_fine4 FINE4 0 3f
cload_fine5 FINE5 0 3f
cload_fine6 FINE6 0 3f
cload_fine7 FINE7 0 3f
cload_fine8 FINE8 0 3f
cload_fine9 FINE9 0 3f
cload_fine10 FINE10 0 3f
cload_fine11 FINE11 0 3f
cload_fine12 FINE12 0 3f
cload_fine13 FINE13 0 3f
cload_fine14 FINE14 0 3f
cload_fine15 FINE15 0 3f
cload_coarse0 COARSE0 0 3f
cload_coarse1 COARSE1 0 3f
cload_coarse2 COARSE2 0 3f

.control
set num_threads=1
option numdgt=10

* Hold the clock low, so the latches stay in reset
alter @vclock[pulse] = [ 0 0 4.95n 100p 100p 4.9n 10n ]

tran 2n 3000n 0 5n
meas tran vbp_before avg v(xconverter.vbp) from=150n to=200n
meas tran vbp_after avg v(xconverter.vbp) from=2900n to=3000n
meas tran vbp_lowest min v(xconverter.vbp) from=200n to=3000n
meas tran vbp_highest max v(xconverter.vbp) from=200n to=3000n

* Overshoot as a share of the step, in the direction of the step
let vbp_step_mv = (vbp_after - vbp_before) * 1e3
let beyond = (vbp_step_mv lt 0) * (vbp_after - vbp_lowest) * 1e3 + (vbp_step_mv gt 0) * (vbp_highest - vbp_after) * 1e3
let vbp_overshoot_pct = 100 * beyond / abs(vbp_step_mv)
echo "vbp_step_mv = $&vbp_step_mv"
echo "vbp_overshoot_pct = $&vbp_overshoot_pct"

* Time to within 1 % of the step
let error = abs(v(xconverter.vbp) - vbp_after) - 0.01 * abs(vbp_after - vbp_before)
meas tran vbp_settled_s when error=0 fall=last from=200n
let vbp_settle_ns = (vbp_settled_s - 200n) * 1e9
echo "vbp_settle_ns = $&vbp_settle_ns"
echo "trafold bench done"
.endc
.end
