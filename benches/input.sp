* Trafold input capacitance, reference and supply currents with the clock held low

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

* input through 50 ohm, stepped to 0.80, 1.05 and 1.30 V below
* The operating point and the .ac take the clock source's initial value, so CLK is held low
* and every latch stays in reset. The transient flattens the clock pulse below.
vinput vin_src 0 dc 1.05 ac 1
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

* Pull every SR latch output low for 0.5 ns at 1 ns
* Both halves of a latch are alike, and the clock holds both set and reset inactive, so the
* operating point finds each latch at its metastable point, with its output near VDDD/2 and
* crossbar current in VDDD. A nodeset does not help, since gmin stepping drops it. The kick
* puts each latch in a state, and the static currents are read after it.
ikick_fine0 FINE0 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine1 FINE1 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine2 FINE2 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine3 FINE3 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine4 FINE4 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine5 FINE5 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine6 FINE6 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine7 FINE7 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine8 FINE8 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine9 FINE9 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine10 FINE10 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine11 FINE11 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine12 FINE12 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine13 FINE13 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine14 FINE14 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_fine15 FINE15 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_coarse0 COARSE0 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_coarse1 COARSE1 0 pulse(0 50u 1n 50p 50p 0.5n 1)
ikick_coarse2 COARSE2 0 pulse(0 50u 1n 50p 50p 0.5n 1)

.control
set num_threads=1

* Turn off the transient fallback of the operating point. Otherwise ngspice takes the end of
* a 10 us transient as the operating point when Newton, gmin and source stepping all fail,
* and reports nothing but a note.
optran 1 1 1 0 0 0

* Solve the static state at mid-scale
* Every plot is dropped first, so that a failed analysis leaves no vector behind to check.
destroy all
alter vinput dc = 1.05
op
let solved = 0
let solved = length(v(VIN)) eq 1
if solved
  echo "input: operating point at VIN = 1.05 V converged"
else
  echo "input: the operating point at VIN = 1.05 V did not converge"
  quit 1
end

* Kick the latches into a state with the clock held low
destroy all
alter @vclock[pulse] = [ 0 0 4.95n 100p 100p 4.9n 10n ]
option noinit
tran 10p 10n
let solved = 0
let solved = time[length(time) - 1] ge 9.999n
if solved
  echo "input: kick of the latches done"
else
  echo "input: the transient at VIN = 1.05 V stopped short or found no operating point"
  quit 1
end

* Check that no SR latch sits between its states
let last = length(time) - 1
let latches_between = 0
foreach latch FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 COARSE0 COARSE1 COARSE2
  let latch_level = v($latch)[last]
  if abs(latch_level - v(VDDD)[last]/2) lt 0.4*v(VDDD)[last]
    echo "input: latch output $latch sits at $&latch_level V, between its states"
    let latches_between = latches_between + 1
  end
end
if latches_between gt 0
  quit 1
end

* Print the pin currents at the end, positive into the pin
let vdda_ma = -i(vdda)[last]*1e3
let vddd_ua = -i(vddd)[last]*1e6
let vrefp_ua = -i(vrefp)[last]*1e6
let vrefn_ua = -i(vrefn)[last]*1e6
let ibias_v = v(IBIAS)[last]
echo "vdda_ma = $&vdda_ma"
echo "vddd_ua = $&vddd_ua"
echo "vrefp_ua = $&vrefp_ua"
echo "vrefn_ua = $&vrefn_ua"
echo "ibias_v = $&ibias_v"

* Take the input capacitance at three levels from the current into VIN
* Each .ac solves its own operating point, which leaves the latches metastable again. That
* does not reach VIN, since the reset holds every latch node that the preamplifiers see.
set cin_max = 0
foreach tag 0v80 1v05 1v30
  strcmp low $tag 0v80
  strcmp high $tag 1v30
  set level = 1.05
  if $low = 0
    set level = 0.80
  end
  if $high = 0
    set level = 1.30
  end
  destroy all
  alter vinput dc = $level
  ac dec 1 10meg 100meg
  let solved = 0
  let solved = length(frequency) eq 2
  if solved
    echo "input: .ac at VIN = $level V done"
  else
    echo "input: the .ac at VIN = $level V found no operating point"
    quit 1
  end
  let admittance = -i(vinput)/v(VIN)
  let cin_pf = real(imag(admittance)/(2*pi*frequency))*1e12
  let cin_10mhz = cin_pf[0]
  let cin_100mhz = cin_pf[1]
  echo "cin_{$tag}_10mhz_pf = $&cin_10mhz"
  echo "cin_{$tag}_100mhz_pf = $&cin_100mhz"
  if cin_10mhz gt $cin_max
    set cin_max = $&cin_10mhz
  end
  if cin_100mhz gt $cin_max
    set cin_max = $&cin_100mhz
  end
end

* Give the pole of the largest capacitance behind a 50 ohm source
let cin_max_pf = $cin_max
let input_tau_ns = 50*cin_max_pf*1e-3
let input_pole_mhz = 1e6/(2*pi*50*cin_max_pf)
echo "cin_max_pf = $&cin_max_pf"
echo "input_tau_ns = $&input_tau_ns"
echo "input_pole_mhz = $&input_pole_mhz"
* Print the elapsed analysis time, since this ngspice prints nothing for totcputime
rusage time
echo "trafold bench done"
.endc
.end
