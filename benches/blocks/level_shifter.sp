* level shifter transient

.include ../../cells/trafold_level_shifter.spice

.option method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* trim bit from a VDDD register
vbit bit_src 0 pulse(0 {vddd} 20n 100p 100p 1u 2u)
rbit bit_src bit 200

xshift bit out outb vdda vddd 0 trafold_level_shifter

* next stage: the largest ladder switch gates
* OUT as gain bit 0, OUTB as offset bit 0 (top p-channel switch near 1.6 V and bottom n-channel switch)
vtop top 0 1.6
vbottom bottom 0 0.39
xload1 bottom out bottom 0 sg13_hv_nmos w=10000u l=0.45u ng=1000 as=1900p ad=1900p ps=10580u pd=10580u
xload2 top outb top top sg13_hv_pmos w=12000u l=0.4u ng=1200 as=2280p ad=2280p ps=12696u pd=12696u
xload3 bottom outb bottom 0 sg13_hv_nmos w=7200u l=0.45u ng=720 as=1368p ad=1368p ps=7617.6u pd=7617.6u

.control
tran 50p 2.02u
let vh = vecmax(v(vdda))
meas tran out_rise_ns when v(out)=vh/2 rise=1 from=20n
meas tran outb_fall_ns when v(outb)=vh/2 fall=1 from=20n
meas tran out_fall_ns when v(out)=vh/2 fall=1 from=1.02u
meas tran outb_rise_ns when v(outb)=vh/2 rise=1 from=1.02u
meas tran out_high avg v(out) from=0.9u to=1.01u
meas tran outb_low avg v(outb) from=0.9u to=1.01u
meas tran out_low avg v(out) from=1.9u to=2.01u
meas tran outb_high avg v(outb) from=1.9u to=2.01u
meas tran idle_high_vdda avg i(vdda) from=0.9u to=1.01u
meas tran idle_low_vdda avg i(vdda) from=1.9u to=2.01u
meas tran idle_high_vddd avg i(vddd) from=0.9u to=1.01u
meas tran idle_low_vddd avg i(vddd) from=1.9u to=2.01u
let out_rise_delay_ns = (out_rise_ns - 20.05n) * 1e9
let outb_fall_delay_ns = (outb_fall_ns - 20.05n) * 1e9
let out_fall_delay_ns = (out_fall_ns - 1.02005u) * 1e9
let outb_rise_delay_ns = (outb_rise_ns - 1.02005u) * 1e9
let out_high_fraction = out_high / vh
let outb_high_fraction = outb_high / vh
let out_low_fraction = out_low / vh
let outb_low_fraction = outb_low / vh
let idle_vdda_na = max(abs(idle_high_vdda), abs(idle_low_vdda)) * 1e9
let idle_vddd_na = max(abs(idle_high_vddd), abs(idle_low_vddd)) * 1e9
print out_rise_delay_ns
print outb_fall_delay_ns
print out_fall_delay_ns
print outb_rise_delay_ns
print out_high_fraction
print outb_high_fraction
print out_low_fraction
print outb_low_fraction
print idle_vdda_na
print idle_vddd_na
.endc

.end
