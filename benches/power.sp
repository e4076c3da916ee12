* Trafold power at 100 MS/s, every block on transistors

.include ../cells/trafold_ladder.spice
.include ../cells/trafold_level_shifter.spice
.include ../cells/trafold_bias.spice
.include ../cells/trafold_core.spice
.include ../cells/trafold_comparator.spice
.include ../cells/trafold_clock_driver.spice
.include ../cells/trafold_analog.spice
.include ../build/encoder/trafold_encoder_gates.spice
.include trafold_sources.spice
.include ../trim/words.spice

* KLU solves the whole converter in about two thirds of the default solver's time
.option klu

* full-scale 5 MHz sine through 50 ohm
* The phase puts its rising zero crossing at 75 ns, so the measured 100 ns sweep the whole
* range once and every comparator, set-reset latch and output bit toggles.
vinput vin_src 0 sin(1.05 0.25 5meg 0 0 -135)
rinput vin_src VIN 50

* reset released before the first clock edge
vreset reset_src 0 pwl(0 0 3n 0 3.1n {vddd})
rreset reset_src RST_N 1k

xconverter VIN VREFP VREFN IBIAS CLK TRIM_OFFSET0 TRIM_OFFSET1 TRIM_OFFSET2 TRIM_OFFSET3 TRIM_GAIN0 TRIM_GAIN1 TRIM_GAIN2 TRIM_GAIN3
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 VDDA VDDD 0 trafold_analog

* encoder as its synthesised standard-cell netlist
xencoder CLK RST_N FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 VDDD 0 trafold_encoder_gates

* output pins loaded with 20 fF each
cload0 DOUT0 0 20f
cload1 DOUT1 0 20f
cload2 DOUT2 0 20f
cload3 DOUT3 0 20f
cload4 DOUT4 0 20f
cload5 DOUT5 0 20f

* The largest step is 1 ns, because the default of one print step (100 ps) adds time points
* between edges that move the average by under 0.001 mW.
.tran 100p 125n 0 1n

.control
run

* Average what every source delivers over ten clock cycles
let delivered = -v(VDDA)*i(vdda) - v(VDDD)*i(vddd) - v(VREFP)*i(vrefp) - v(VREFN)*i(vrefn)
let delivered = delivered - v(IBIAS)*i(vbias_meter) - v(clock_src)*i(vclock) - v(vin_src)*i(vinput) - v(reset_src)*i(vreset)
let delivered = delivered - v(trim_offset0_src)*i(vtrim_offset0) - v(trim_offset1_src)*i(vtrim_offset1) - v(trim_offset2_src)*i(vtrim_offset2) - v(trim_offset3_src)*i(vtrim_offset3)
let delivered = delivered - v(trim_gain0_src)*i(vtrim_gain0) - v(trim_gain1_src)*i(vtrim_gain1) - v(trim_gain2_src)*i(vtrim_gain2) - v(trim_gain3_src)*i(vtrim_gain3)
let analog = -v(VDDA)*i(vdda)
let digital = -v(VDDD)*i(vddd)
meas tran total_w avg delivered from=25n to=125n
meas tran vdda_w avg analog from=25n to=125n
meas tran vddd_w avg digital from=25n to=125n
let total_mw = total_w*1000
let vdda_mw = vdda_w*1000
let vddd_mw = vddd_w*1000
print total_mw vdda_mw vddd_mw

* Average each pin's current over the same cycles, positive into the pin
let vdda_current = -i(vdda)
let vddd_current = -i(vddd)
let vrefp_current = -i(vrefp)
let vrefn_current = -i(vrefn)
let ibias_pin_current = -i(vbias_meter)
meas tran vdda_a avg vdda_current from=25n to=125n
meas tran vddd_a avg vddd_current from=25n to=125n
meas tran vrefp_a avg vrefp_current from=25n to=125n
meas tran vrefn_a avg vrefn_current from=25n to=125n
meas tran ibias_a avg ibias_pin_current from=25n to=125n
let vdda_ma = vdda_a*1e3
let vddd_ma = vddd_a*1e3
let vrefp_ua = vrefp_a*1e6
let vrefn_ua = vrefn_a*1e6
let ibias_ua = ibias_a*1e6
print vdda_ma vddd_ma vrefp_ua vrefn_ua ibias_ua
* Print the elapsed analysis time, since this ngspice prints nothing for totcputime
rusage time
.endc
.end
