* Trafold settling of the folding signals after a full-scale step

.include ../cells/trafold_ladder.spice
.include ../cells/trafold_level_shifter.spice
.include ../cells/trafold_bias.spice
.include ../cells/trafold_core.spice
.include ../cells/trafold_comparator.spice
.include ../cells/trafold_clock_driver.spice
.include ../cells/trafold_analog.spice
.include trafold_sources.spice
.include ../trim/words.spice

* KLU solves the whole converter in about two thirds of the default solver's time
.option klu

* full-scale steps both ways through 50 ohm with 200 ps edges
* Each step gets 50 ns. The settled level comes from the .dc, because the ladder taps recover
* with a time constant of about 130 ns, longer than the window.
vinput vin_src 0 pwl(0 0.80 5n 0.80 5.2n 1.30 55n 1.30 55.2n 0.80 105n 0.80)
rinput vin_src VIN 50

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
set wr_singlescale
set wr_vecnames
option numdgt=10

* Keep only the ring nodes and the pairs' common sources, as the extraction names them
save v(xconverter.r0) v(xconverter.r1) v(xconverter.r2) v(xconverter.r3) v(xconverter.r4) v(xconverter.r5) v(xconverter.r6) v(xconverter.r7) v(xconverter.r8) v(xconverter.r9) v(xconverter.r10) v(xconverter.r11) v(xconverter.r12) v(xconverter.r13) v(xconverter.r14) v(xconverter.r15) v(xconverter.r16) v(xconverter.r17) v(xconverter.r18) v(xconverter.r19) v(xconverter.r20) v(xconverter.r21) v(xconverter.r22) v(xconverter.r23) v(xconverter.r24) v(xconverter.r25) v(xconverter.r26) v(xconverter.r27) v(xconverter.r28) v(xconverter.r29) v(xconverter.r30) v(xconverter.r31)
save v(xconverter.xcore.xfold0_tm32_cs) v(xconverter.xcore.xfold0_tm16_cs) v(xconverter.xcore.xfold0_t0_cs) v(xconverter.xcore.xfold0_t16_cs) v(xconverter.xcore.xfold0_t32_cs) v(xconverter.xcore.xfold0_t48_cs) v(xconverter.xcore.xfold0_t64_cs) v(xconverter.xcore.xfold0_t80_cs) v(xconverter.xcore.xfold0_t96_cs) v(xconverter.xcore.xfold1_tm28_cs) v(xconverter.xcore.xfold1_tm12_cs) v(xconverter.xcore.xfold1_t4_cs) v(xconverter.xcore.xfold1_t20_cs) v(xconverter.xcore.xfold1_t36_cs) v(xconverter.xcore.xfold1_t52_cs) v(xconverter.xcore.xfold1_t68_cs) v(xconverter.xcore.xfold1_t84_cs) v(xconverter.xcore.xfold1_t100_cs) v(xconverter.xcore.xfold2_tm40_cs) v(xconverter.xcore.xfold2_tm24_cs) v(xconverter.xcore.xfold2_tm8_cs) v(xconverter.xcore.xfold2_t8_cs) v(xconverter.xcore.xfold2_t24_cs) v(xconverter.xcore.xfold2_t40_cs) v(xconverter.xcore.xfold2_t56_cs) v(xconverter.xcore.xfold2_t72_cs) v(xconverter.xcore.xfold2_t88_cs) v(xconverter.xcore.xfold3_tm36_cs) v(xconverter.xcore.xfold3_tm20_cs) v(xconverter.xcore.xfold3_tm4_cs) v(xconverter.xcore.xfold3_t12_cs) v(xconverter.xcore.xfold3_t28_cs) v(xconverter.xcore.xfold3_t44_cs) v(xconverter.xcore.xfold3_t60_cs) v(xconverter.xcore.xfold3_t76_cs) v(xconverter.xcore.xfold3_t92_cs)

* Find each folding signal's slope at its crossings and the settled levels at 0.80 and 1.30 V
dc vinput 0.78 1.32 0.5m
wrdata slopes.txt v(xconverter.r0) v(xconverter.r1) v(xconverter.r2) v(xconverter.r3) v(xconverter.r4) v(xconverter.r5) v(xconverter.r6) v(xconverter.r7) v(xconverter.r8) v(xconverter.r9) v(xconverter.r10) v(xconverter.r11) v(xconverter.r12) v(xconverter.r13) v(xconverter.r14) v(xconverter.r15) v(xconverter.r16) v(xconverter.r17) v(xconverter.r18) v(xconverter.r19) v(xconverter.r20) v(xconverter.r21) v(xconverter.r22) v(xconverter.r23) v(xconverter.r24) v(xconverter.r25) v(xconverter.r26) v(xconverter.r27) v(xconverter.r28) v(xconverter.r29) v(xconverter.r30) v(xconverter.r31) v(xconverter.xcore.xfold0_tm32_cs) v(xconverter.xcore.xfold0_tm16_cs) v(xconverter.xcore.xfold0_t0_cs) v(xconverter.xcore.xfold0_t16_cs) v(xconverter.xcore.xfold0_t32_cs) v(xconverter.xcore.xfold0_t48_cs) v(xconverter.xcore.xfold0_t64_cs) v(xconverter.xcore.xfold0_t80_cs) v(xconverter.xcore.xfold0_t96_cs) v(xconverter.xcore.xfold1_tm28_cs) v(xconverter.xcore.xfold1_tm12_cs) v(xconverter.xcore.xfold1_t4_cs) v(xconverter.xcore.xfold1_t20_cs) v(xconverter.xcore.xfold1_t36_cs) v(xconverter.xcore.xfold1_t52_cs) v(xconverter.xcore.xfold1_t68_cs) v(xconverter.xcore.xfold1_t84_cs) v(xconverter.xcore.xfold1_t100_cs) v(xconverter.xcore.xfold2_tm40_cs) v(xconverter.xcore.xfold2_tm24_cs) v(xconverter.xcore.xfold2_tm8_cs) v(xconverter.xcore.xfold2_t8_cs) v(xconverter.xcore.xfold2_t24_cs) v(xconverter.xcore.xfold2_t40_cs) v(xconverter.xcore.xfold2_t56_cs) v(xconverter.xcore.xfold2_t72_cs) v(xconverter.xcore.xfold2_t88_cs) v(xconverter.xcore.xfold3_tm36_cs) v(xconverter.xcore.xfold3_tm20_cs) v(xconverter.xcore.xfold3_tm4_cs) v(xconverter.xcore.xfold3_t12_cs) v(xconverter.xcore.xfold3_t28_cs) v(xconverter.xcore.xfold3_t44_cs) v(xconverter.xcore.xfold3_t60_cs) v(xconverter.xcore.xfold3_t76_cs) v(xconverter.xcore.xfold3_t92_cs)

* Step the input both ways
tran 50p 105n
wrdata steps.txt v(xconverter.r0) v(xconverter.r1) v(xconverter.r2) v(xconverter.r3) v(xconverter.r4) v(xconverter.r5) v(xconverter.r6) v(xconverter.r7) v(xconverter.r8) v(xconverter.r9) v(xconverter.r10) v(xconverter.r11) v(xconverter.r12) v(xconverter.r13) v(xconverter.r14) v(xconverter.r15) v(xconverter.r16) v(xconverter.r17) v(xconverter.r18) v(xconverter.r19) v(xconverter.r20) v(xconverter.r21) v(xconverter.r22) v(xconverter.r23) v(xconverter.r24) v(xconverter.r25) v(xconverter.r26) v(xconverter.r27) v(xconverter.r28) v(xconverter.r29) v(xconverter.r30) v(xconverter.r31) v(xconverter.xcore.xfold0_tm32_cs) v(xconverter.xcore.xfold0_tm16_cs) v(xconverter.xcore.xfold0_t0_cs) v(xconverter.xcore.xfold0_t16_cs) v(xconverter.xcore.xfold0_t32_cs) v(xconverter.xcore.xfold0_t48_cs) v(xconverter.xcore.xfold0_t64_cs) v(xconverter.xcore.xfold0_t80_cs) v(xconverter.xcore.xfold0_t96_cs) v(xconverter.xcore.xfold1_tm28_cs) v(xconverter.xcore.xfold1_tm12_cs) v(xconverter.xcore.xfold1_t4_cs) v(xconverter.xcore.xfold1_t20_cs) v(xconverter.xcore.xfold1_t36_cs) v(xconverter.xcore.xfold1_t52_cs) v(xconverter.xcore.xfold1_t68_cs) v(xconverter.xcore.xfold1_t84_cs) v(xconverter.xcore.xfold1_t100_cs) v(xconverter.xcore.xfold2_tm40_cs) v(xconverter.xcore.xfold2_tm24_cs) v(xconverter.xcore.xfold2_tm8_cs) v(xconverter.xcore.xfold2_t8_cs) v(xconverter.xcore.xfold2_t24_cs) v(xconverter.xcore.xfold2_t40_cs) v(xconverter.xcore.xfold2_t56_cs) v(xconverter.xcore.xfold2_t72_cs) v(xconverter.xcore.xfold2_t88_cs) v(xconverter.xcore.xfold3_tm36_cs) v(xconverter.xcore.xfold3_tm20_cs) v(xconverter.xcore.xfold3_tm4_cs) v(xconverter.xcore.xfold3_t12_cs) v(xconverter.xcore.xfold3_t28_cs) v(xconverter.xcore.xfold3_t44_cs) v(xconverter.xcore.xfold3_t60_cs) v(xconverter.xcore.xfold3_t76_cs) v(xconverter.xcore.xfold3_t92_cs)
* Print the elapsed analysis time, since this ngspice prints nothing for totcputime
rusage time
echo "trafold bench done"
.endc
.end
