* comparator offset search
.include ../../cells/trafold_comparator.spice

.param vcm=0.95 range=8m period=10n first=2n cint=1p
.option method=gear reltol=1e-4

* supplies
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* bias stand-in, so that the comparator runs on its own
ibias VBP 0 20u
xdiode VBP VBP VDDA VDDA sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
ibiascasc VBPC 0 20u
xdiodecasc VBPC VBPC VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* clock through 50 ohm
vclock CLKSOURCE 0 pulse(0 {vddd} {first} 50p 50p 4.95n {period})
rclock CLKSOURCE CLK 50

* update window, 2 ns wide, placed after each decision has settled
vwindow WINDOW 0 pulse(0 1 {first+3n} 10p 10p 1.99n {period})

* A binary search runs on each comparator's differential input. Each window moves the
* input against the decision by range/2, range/4 and so on, so the input converges on the
* offset and the last step sets the resolution.
bsearch0 0 SEARCH0 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q0) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate0 SEARCH0 0 {cint}
rleak0 SEARCH0 0 1T
bplus0 SOURCEP0 0 v={vcm}+v(SEARCH0)/2
bminus0 SOURCEN0 0 v={vcm}-v(SEARCH0)/2
rplus0 SOURCEP0 INP0 1.5k
rminus0 SOURCEN0 INN0 1.5k
x0 INP0 INN0 CLK Q0 VBP VBPC VDDA VDDD 0 trafold_comparator
cq0 Q0 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch1 0 SEARCH1 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q1) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate1 SEARCH1 0 {cint}
rleak1 SEARCH1 0 1T
bplus1 SOURCEP1 0 v={vcm}+v(SEARCH1)/2
bminus1 SOURCEN1 0 v={vcm}-v(SEARCH1)/2
rplus1 SOURCEP1 INP1 1.5k
rminus1 SOURCEN1 INN1 1.5k
x1 INP1 INN1 CLK Q1 VBP VBPC VDDA VDDD 0 trafold_comparator
cq1 Q1 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch2 0 SEARCH2 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q2) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate2 SEARCH2 0 {cint}
rleak2 SEARCH2 0 1T
bplus2 SOURCEP2 0 v={vcm}+v(SEARCH2)/2
bminus2 SOURCEN2 0 v={vcm}-v(SEARCH2)/2
rplus2 SOURCEP2 INP2 1.5k
rminus2 SOURCEN2 INN2 1.5k
x2 INP2 INN2 CLK Q2 VBP VBPC VDDA VDDD 0 trafold_comparator
cq2 Q2 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch3 0 SEARCH3 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q3) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate3 SEARCH3 0 {cint}
rleak3 SEARCH3 0 1T
bplus3 SOURCEP3 0 v={vcm}+v(SEARCH3)/2
bminus3 SOURCEN3 0 v={vcm}-v(SEARCH3)/2
rplus3 SOURCEP3 INP3 1.5k
rminus3 SOURCEN3 INN3 1.5k
x3 INP3 INN3 CLK Q3 VBP VBPC VDDA VDDD 0 trafold_comparator
cq3 Q3 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch4 0 SEARCH4 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q4) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate4 SEARCH4 0 {cint}
rleak4 SEARCH4 0 1T
bplus4 SOURCEP4 0 v={vcm}+v(SEARCH4)/2
bminus4 SOURCEN4 0 v={vcm}-v(SEARCH4)/2
rplus4 SOURCEP4 INP4 1.5k
rminus4 SOURCEN4 INN4 1.5k
x4 INP4 INN4 CLK Q4 VBP VBPC VDDA VDDD 0 trafold_comparator
cq4 Q4 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch5 0 SEARCH5 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q5) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate5 SEARCH5 0 {cint}
rleak5 SEARCH5 0 1T
bplus5 SOURCEP5 0 v={vcm}+v(SEARCH5)/2
bminus5 SOURCEN5 0 v={vcm}-v(SEARCH5)/2
rplus5 SOURCEP5 INP5 1.5k
rminus5 SOURCEN5 INN5 1.5k
x5 INP5 INN5 CLK Q5 VBP VBPC VDDA VDDD 0 trafold_comparator
cq5 Q5 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch6 0 SEARCH6 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q6) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate6 SEARCH6 0 {cint}
rleak6 SEARCH6 0 1T
bplus6 SOURCEP6 0 v={vcm}+v(SEARCH6)/2
bminus6 SOURCEN6 0 v={vcm}-v(SEARCH6)/2
rplus6 SOURCEP6 INP6 1.5k
rminus6 SOURCEN6 INN6 1.5k
x6 INP6 INN6 CLK Q6 VBP VBPC VDDA VDDD 0 trafold_comparator
cq6 Q6 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch7 0 SEARCH7 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q7) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate7 SEARCH7 0 {cint}
rleak7 SEARCH7 0 1T
bplus7 SOURCEP7 0 v={vcm}+v(SEARCH7)/2
bminus7 SOURCEN7 0 v={vcm}-v(SEARCH7)/2
rplus7 SOURCEP7 INP7 1.5k
rminus7 SOURCEN7 INN7 1.5k
x7 INP7 INN7 CLK Q7 VBP VBPC VDDA VDDD 0 trafold_comparator
cq7 Q7 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch8 0 SEARCH8 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q8) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate8 SEARCH8 0 {cint}
rleak8 SEARCH8 0 1T
bplus8 SOURCEP8 0 v={vcm}+v(SEARCH8)/2
bminus8 SOURCEN8 0 v={vcm}-v(SEARCH8)/2
rplus8 SOURCEP8 INP8 1.5k
rminus8 SOURCEN8 INN8 1.5k
x8 INP8 INN8 CLK Q8 VBP VBPC VDDA VDDD 0 trafold_comparator
cq8 Q8 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch9 0 SEARCH9 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q9) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate9 SEARCH9 0 {cint}
rleak9 SEARCH9 0 1T
bplus9 SOURCEP9 0 v={vcm}+v(SEARCH9)/2
bminus9 SOURCEN9 0 v={vcm}-v(SEARCH9)/2
rplus9 SOURCEP9 INP9 1.5k
rminus9 SOURCEN9 INN9 1.5k
x9 INP9 INN9 CLK Q9 VBP VBPC VDDA VDDD 0 trafold_comparator
cq9 Q9 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch10 0 SEARCH10 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q10) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate10 SEARCH10 0 {cint}
rleak10 SEARCH10 0 1T
bplus10 SOURCEP10 0 v={vcm}+v(SEARCH10)/2
bminus10 SOURCEN10 0 v={vcm}-v(SEARCH10)/2
rplus10 SOURCEP10 INP10 1.5k
rminus10 SOURCEN10 INN10 1.5k
x10 INP10 INN10 CLK Q10 VBP VBPC VDDA VDDD 0 trafold_comparator
cq10 Q10 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch11 0 SEARCH11 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q11) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate11 SEARCH11 0 {cint}
rleak11 SEARCH11 0 1T
bplus11 SOURCEP11 0 v={vcm}+v(SEARCH11)/2
bminus11 SOURCEN11 0 v={vcm}-v(SEARCH11)/2
rplus11 SOURCEP11 INP11 1.5k
rminus11 SOURCEN11 INN11 1.5k
x11 INP11 INN11 CLK Q11 VBP VBPC VDDA VDDD 0 trafold_comparator
cq11 Q11 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch12 0 SEARCH12 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q12) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate12 SEARCH12 0 {cint}
rleak12 SEARCH12 0 1T
bplus12 SOURCEP12 0 v={vcm}+v(SEARCH12)/2
bminus12 SOURCEN12 0 v={vcm}-v(SEARCH12)/2
rplus12 SOURCEP12 INP12 1.5k
rminus12 SOURCEN12 INN12 1.5k
x12 INP12 INN12 CLK Q12 VBP VBPC VDDA VDDD 0 trafold_comparator
cq12 Q12 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch13 0 SEARCH13 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q13) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate13 SEARCH13 0 {cint}
rleak13 SEARCH13 0 1T
bplus13 SOURCEP13 0 v={vcm}+v(SEARCH13)/2
bminus13 SOURCEN13 0 v={vcm}-v(SEARCH13)/2
rplus13 SOURCEP13 INP13 1.5k
rminus13 SOURCEN13 INN13 1.5k
x13 INP13 INN13 CLK Q13 VBP VBPC VDDA VDDD 0 trafold_comparator
cq13 Q13 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch14 0 SEARCH14 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q14) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate14 SEARCH14 0 {cint}
rleak14 SEARCH14 0 1T
bplus14 SOURCEP14 0 v={vcm}+v(SEARCH14)/2
bminus14 SOURCEN14 0 v={vcm}-v(SEARCH14)/2
rplus14 SOURCEP14 INP14 1.5k
rminus14 SOURCEN14 INN14 1.5k
x14 INP14 INN14 CLK Q14 VBP VBPC VDDA VDDD 0 trafold_comparator
cq14 Q14 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

bsearch15 0 SEARCH15 i={cint*range/2e-9}*pow(2, -1-floor((time-{first})/{period}))*(v(Q15) > 0.5*v(VDDD) ? -1 : 1)*v(WINDOW)
cintegrate15 SEARCH15 0 {cint}
rleak15 SEARCH15 0 1T
bplus15 SOURCEP15 0 v={vcm}+v(SEARCH15)/2
bminus15 SOURCEN15 0 v={vcm}-v(SEARCH15)/2
rplus15 SOURCEP15 INP15 1.5k
rminus15 SOURCEN15 INN15 1.5k
x15 INP15 INN15 CLK Q15 VBP VBPC VDDA VDDD 0 trafold_comparator
cq15 Q15 0 12f ; estimated wire 10 fF and flip-flop D input 2 fF

.control
set num_threads=1
let cycles = 8
let stop = 2n + cycles*10n
let readout = stop - 1n
let previous = stop - 8n
save SEARCH0 SEARCH1 SEARCH2 SEARCH3 SEARCH4 SEARCH5 SEARCH6 SEARCH7 SEARCH8 SEARCH9 SEARCH10 SEARCH11 SEARCH12 SEARCH13 SEARCH14 SEARCH15
echo "running comparator_offset"
tran 100p $&stop

* read the converged inputs
meas tran offset_0 find v(SEARCH0) at=$&readout
meas tran offset_1 find v(SEARCH1) at=$&readout
meas tran offset_2 find v(SEARCH2) at=$&readout
meas tran offset_3 find v(SEARCH3) at=$&readout
meas tran offset_4 find v(SEARCH4) at=$&readout
meas tran offset_5 find v(SEARCH5) at=$&readout
meas tran offset_6 find v(SEARCH6) at=$&readout
meas tran offset_7 find v(SEARCH7) at=$&readout
meas tran offset_8 find v(SEARCH8) at=$&readout
meas tran offset_9 find v(SEARCH9) at=$&readout
meas tran offset_10 find v(SEARCH10) at=$&readout
meas tran offset_11 find v(SEARCH11) at=$&readout
meas tran offset_12 find v(SEARCH12) at=$&readout
meas tran offset_13 find v(SEARCH13) at=$&readout
meas tran offset_14 find v(SEARCH14) at=$&readout
meas tran offset_15 find v(SEARCH15) at=$&readout
let offsets = vector(16)
let offsets[0] = offset_0
let offsets[1] = offset_1
let offsets[2] = offset_2
let offsets[3] = offset_3
let offsets[4] = offset_4
let offsets[5] = offset_5
let offsets[6] = offset_6
let offsets[7] = offset_7
let offsets[8] = offset_8
let offsets[9] = offset_9
let offsets[10] = offset_10
let offsets[11] = offset_11
let offsets[12] = offset_12
let offsets[13] = offset_13
let offsets[14] = offset_14
let offsets[15] = offset_15
let mean_mv = 1000*mean(offsets)
let sigma_mv = 1000*sqrt(mean((offsets - mean(offsets))^2)*16/15)
meas tran before_last find v(SEARCH0) at=$&previous
let resolution_uv = 1e6*abs(offset_0 - before_last)
print mean_mv sigma_mv resolution_uv
.endc

.end
