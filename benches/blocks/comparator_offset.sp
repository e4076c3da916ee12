* comparator offset search
.include ../../cells/trafold_comparator.spice
.include ../../cells/trafold_clock_driver.spice
.include ../../cells/trafold_bias.spice

.param vcm=0.95 range=16m period=10n first=2n
.csparam search_range={range}
.option method=gear reltol=1e-4

* supplies
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* bias block, 20 uA sunk by the bench
ibias IBIAS 0 20u
xbias IBIAS VBP VBPC VBCAS VBN VDDA 0 trafold_bias

* clock through 50 ohm and the clock driver
vclock CLKSOURCE 0 pulse(0 {vddd} {first} 50p 50p 4.95n {period})
rclock CLKSOURCE CLK 50
xdriver CLK CLKL VDDD 0 trafold_clock_driver
cwire CLKL 0 570f $ estimated Metal2 wire, 19 x 150 um at 0.2 fF/um

* Step the differential input against each decision by range/4, range/8 and so on.
* A bench integrator holds the search value, updated in a 2 ns window after the decision
* has settled, so the input converges on the offset in a fixed count of cycles.
vwindow WINDOW 0 pulse(0 1 {first+3n} 10p 10p 1.99n {period})
bsearch 0 SEARCH i={range/4/2e-9}*pow(2, -floor((time-{first})/{period}))*(v(Q) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
csearch SEARCH 0 1
rsearch SEARCH 0 1T
bplus SOURCEP 0 v={vcm}+v(SEARCH)/2
bminus SOURCEN 0 v={vcm}-v(SEARCH)/2
rplus SOURCEP INP 1.5k
rminus SOURCEN INN 1.5k

* comparator under test, loaded by one flip-flop and its wire
xdut INP INN CLKL Q VBP VBPC VDDA VDDD 0 trafold_comparator
cq Q 0 12f

.control
set num_threads=1
let cycles = 12
let stop = 2n + cycles*10n
let readout = stop - 1n
let previous = stop - 11n
save SEARCH Q VDDD
echo "running comparator_offset for $&cycles cycles"
tran 100p $&stop

* read the converged input and the last step
meas tran offset find v(SEARCH) at=$&readout
meas tran before_last find v(SEARCH) at=$&previous
let offset_mv = 1000*offset
let resolution_uv = 1e6*abs(offset - before_last)
let edge_margin_mv = 1000*(search_range/2 - abs(offset))
print resolution_uv edge_margin_mv

* refuse an offset that reached the edge of the search
if edge_margin_mv > 0.05
  print offset_mv
else
  echo "comparator_offset: the search reached its edge, no offset printed"
end
.endc

.end
