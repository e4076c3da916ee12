* Trafold ramp, whole converter with the encoder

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

* input ramp through 50 ohm, 0.8 LSB a clock cycle
* Every code stays at least 0.87 LSB wide at this slope (0.95 static, less the front end's
* lag between ring positions), so a sample lands in each code at any phase of the ramp.
* The 84 decisions from 5 ns to 835 ns see 0.795 V to 1.314 V, which leaves about 2 LSB
* below transition 1 and, after the lag of up to 0.7 LSB, above transition 63.
vinput vin_src 0 pwl(0 0.795 5n 0.795 837n 1.315)
rinput vin_src VIN 50

* reset released before the first clock edge
vreset reset_src 0 pwl(0 0 3n 0 3.1n {vddd})
rreset reset_src RST_N 1k

xconverter VIN VREFP VREFN IBIAS CLK TRIM_OFFSET0 TRIM_OFFSET1 TRIM_OFFSET2 TRIM_OFFSET3 TRIM_GAIN0 TRIM_GAIN1 TRIM_GAIN2 TRIM_GAIN3
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 VDDA VDDD 0 trafold_analog

* encoder in Icarus
abridge_in [CLK RST_N COARSE2 COARSE1 COARSE0 FINE15 FINE14 FINE13 FINE12 FINE11 FINE10 FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0]
+ [dclk drst dc2 dc1 dc0 df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
aencoder [dclk drst dc2 dc1 dc0 df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0] [dd5 dd4 dd3 dd2 dd1 dd0] encoder
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trafold_encoder.vvp"] delay=1p
abridge_out [dd5 dd4 dd3 dd2 dd1 dd0] [DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0] to_level
.model to_level dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p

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

* Steps of up to 0.5 ns between clock edges. A limit of 1 or 2 ns saves only 4 % of the
* iterations and moves some DOUT edges by up to 26 ps.
.tran 0.5n 851n
.save v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata ramp_codes.txt v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
* Print the elapsed analysis time, since this ngspice prints nothing for totcputime
rusage time
echo "trafold bench done"
.endc
.end
