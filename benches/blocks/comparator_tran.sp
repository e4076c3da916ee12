* comparator transient
.include ../../cells/trafold_comparator.spice
.include ../../cells/trafold_clock_driver.spice
.include ../../cells/trafold_bias.spice

.param vcm=0.95 small=1m tap=0.894
.option method=gear reltol=1e-4

* supplies
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* bias block, 20 uA sunk by the bench
ibias IBIAS 0 20u
xbias IBIAS VBP VBPC VBCAS VBN VDDA 0 trafold_bias

* clock through 50 ohm, rising edges at 2 ns + k 10 ns
vclock CLKSOURCE 0 pulse(0 {vddd} 2n 50p 50p 4.95n 10n)
rclock CLKSOURCE CLK 50
xdriver CLK CLKL VDDD 0 trafold_clock_driver
cwire CLKL 0 570f $ estimated Metal2 wire, 19 x 150 um at 0.2 fF/um

* input sequence, changed at each falling edge
* cycles 0 to 6: -small, +small, -small, VIN 1.30 against the tap, VIN 0.69 against the tap, +small, -small
vinp SOURCEP 0 pwl(0 {vcm-small/2} 7n {vcm-small/2} 7.1n {vcm+small/2} 17n {vcm+small/2} 17.1n {vcm-small/2}
+ 27n {vcm-small/2} 27.1n 1.30 37n 1.30 37.1n 0.69 47n 0.69 47.1n {vcm+small/2} 57n {vcm+small/2} 57.1n {vcm-small/2})
vinn SOURCEN 0 pwl(0 {vcm+small/2} 7n {vcm+small/2} 7.1n {vcm-small/2} 17n {vcm-small/2} 17.1n {vcm+small/2}
+ 27n {vcm+small/2} 27.1n {tap} 47n {tap} 47.1n {vcm-small/2} 57n {vcm-small/2} 57.1n {vcm+small/2})
rinp SOURCEP INP 1.5k
rinn SOURCEN INN 1.5k

* comparator under test
xdut INP INN CLKL Q VBP VBPC VDDA VDDD 0 trafold_comparator
cq Q 0 12f $ estimated wire 10 fF and flip-flop D input 2 fF

* the other 18 comparators on the clock line
vloadp LOADP 0 {vcm+5m}
vloadn LOADN 0 {vcm-5m}
xload1 LOADP LOADN CLKL QLOAD1 VBP VBPC VDDA VDDD 0 trafold_comparator
xload2 LOADP LOADN CLKL QLOAD2 VBP VBPC VDDA VDDD 0 trafold_comparator
xload3 LOADP LOADN CLKL QLOAD3 VBP VBPC VDDA VDDD 0 trafold_comparator
xload4 LOADP LOADN CLKL QLOAD4 VBP VBPC VDDA VDDD 0 trafold_comparator
xload5 LOADP LOADN CLKL QLOAD5 VBP VBPC VDDA VDDD 0 trafold_comparator
xload6 LOADP LOADN CLKL QLOAD6 VBP VBPC VDDA VDDD 0 trafold_comparator
xload7 LOADP LOADN CLKL QLOAD7 VBP VBPC VDDA VDDD 0 trafold_comparator
xload8 LOADP LOADN CLKL QLOAD8 VBP VBPC VDDA VDDD 0 trafold_comparator
xload9 LOADP LOADN CLKL QLOAD9 VBP VBPC VDDA VDDD 0 trafold_comparator
xload10 LOADP LOADN CLKL QLOAD10 VBP VBPC VDDA VDDD 0 trafold_comparator
xload11 LOADP LOADN CLKL QLOAD11 VBP VBPC VDDA VDDD 0 trafold_comparator
xload12 LOADP LOADN CLKL QLOAD12 VBP VBPC VDDA VDDD 0 trafold_comparator
xload13 LOADP LOADN CLKL QLOAD13 VBP VBPC VDDA VDDD 0 trafold_comparator
xload14 LOADP LOADN CLKL QLOAD14 VBP VBPC VDDA VDDD 0 trafold_comparator
xload15 LOADP LOADN CLKL QLOAD15 VBP VBPC VDDA VDDD 0 trafold_comparator
xload16 LOADP LOADN CLKL QLOAD16 VBP VBPC VDDA VDDD 0 trafold_comparator
xload17 LOADP LOADN CLKL QLOAD17 VBP VBPC VDDA VDDD 0 trafold_comparator
xload18 LOADP LOADN CLKL QLOAD18 VBP VBPC VDDA VDDD 0 trafold_comparator

.control
set num_threads=1
save VDDD CLK CLKL Q INP INN SOURCEP SOURCEN xdut.OUTP xdut.OUTN vdda#branch vddd#branch
echo "running comparator_tran"
tran 20p 68n

* measure clock delay at the rising edges
meas tran supply_low find v(VDDD) at=1n
let half = supply_low/2
meas tran clock_delay_1 trig v(CLK) val=$&half rise=1 from=11n targ v(CLKL) val=$&half rise=1 from=11n
meas tran clock_delay_2 trig v(CLK) val=$&half rise=1 from=51n targ v(CLKL) val=$&half rise=1 from=51n

* measure decision delays from the latch clock
meas tran delay_small_rise trig v(CLKL) val=$&half rise=1 from=11n targ v(Q) val=$&half rise=1 from=11n
meas tran delay_small_fall trig v(CLKL) val=$&half rise=1 from=21n targ v(Q) val=$&half fall=1 from=21n
meas tran delay_large_rise trig v(CLKL) val=$&half rise=1 from=31n targ v(Q) val=$&half rise=1 from=31n
meas tran delay_large_fall trig v(CLKL) val=$&half rise=1 from=41n targ v(Q) val=$&half fall=1 from=41n
meas tran delay_recovery_rise trig v(CLKL) val=$&half rise=1 from=51n targ v(Q) val=$&half rise=1 from=51n
meas tran delay_recovery_fall trig v(CLKL) val=$&half rise=1 from=61n targ v(Q) val=$&half fall=1 from=61n

* check Q 4 ns after each rising edge
let errors = 0
let k = 0
while k < 6
  let t = 16n + k*10n
  meas tran qnow find v(Q) at=$&t
  let expected = 1 - k + 2*floor(k/2)
  let errors = errors + abs((qnow gt half) - expected)
  let k = k + 1
end
print errors

* measure latch gate levels and kickback
let middle = (v(xdut.OUTP) + v(xdut.OUTN))/2
meas tran preamp_common find middle at=11.9n
let spread = v(xdut.OUTN) - v(xdut.OUTP)
meas tran spread_at_decision find spread at=11.9n
meas tran input_at_decision find v(INP) at=11.9n
meas tran other_at_decision find v(INN) at=11.9n
let preamp_gain = spread_at_decision/(input_at_decision - other_at_decision)
print preamp_gain
* The outputs are shorted from each decision to the next reset, so read the switched
* level at the end of the low phase with VIN at 0.69 V.
meas tran switched_gate find v(xdut.OUTP) at=41.9n
meas tran peak_gate_p max v(xdut.OUTP)
meas tran peak_gate_n max v(xdut.OUTN)
let gate_high = (v(xdut.OUTP) + v(xdut.OUTN) + abs(v(xdut.OUTP) - v(xdut.OUTN)))/2
meas tran latch_gate_peak max gate_high
let kick = (v(INP) - v(SOURCEP)) - (v(INN) - v(SOURCEN))
meas tran kickback_differential pp kick from=12n to=17n
let kick_common = ((v(INP) - v(SOURCEP)) + (v(INN) - v(SOURCEN)))/2
meas tran kickback_common pp kick_common from=12n to=17n
let supply = -vdda#branch
meas tran idda avg supply from=8n to=28n
let dsupply = -vddd#branch
meas tran iddd avg dsupply from=8n to=28n
.endc

.end
