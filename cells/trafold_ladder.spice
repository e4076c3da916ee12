* trafold_ladder

* unit resistor, 2 LSB at 0.8 mA
* wide and short so the 35 ohm um head is a fixed share of every unit
.subckt trafold_ladder_unit A B VSS
xr A B VSS rppd w=20u l=1.25u  $ 2 LSB at 0.8 mA, wide so the head resistance is a fixed share
.ends trafold_ladder_unit

.subckt trafold_ladder VREFP VREFN TM24 TM20 TM16 TM12 TM8 TM4 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64 T68 T72 T76 T80 T84 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSETB0 OFFSETB1 OFFSETB2 OFFSETB3 GAIN0 GAIN1 GAIN2 GAIN3 GAINB0 GAINB1 GAINB2 GAINB3 VSS

* Set VREFP = 1.5154 V and VREFN = 0.5241 V for tap 0 at 0.800 V and tap 64 at 1.300 V
* with both words at 8 (typical). GAINB0 to GAINB3 are not used.

* top fixed part
xr1 VREFP top_fixed_1 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr2 top_fixed_1 top_offset3 VSS trafold_ladder_unit  $ one unit, 2 LSB

* top offset legs, bypassed when the bit is 1
* switches are wide because their source sits near 1.5 V with the body at VSS,
* so on-resistance drifts most here and moves the gain of frozen words
* 4 LSB leg
xr3 top_offset3 top_offset3_1 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr4 top_offset3_1 top_offset2 VSS trafold_ladder_unit  $ one unit, 2 LSB
xmtop3 top_offset3 OFFSET3 top_offset2 VSS sg13_hv_nmos w=4000u l=0.45u ng=200 as=766p ad=760p ps=4117u pd=4076u  $ 4 mm holds the drift of a frozen word under 0.2 LSB at slow
* 2 LSB leg
xr5 top_offset2 top_offset1 VSS trafold_ladder_unit  $ one unit, 2 LSB
xmtop2 top_offset2 OFFSET2 top_offset1 VSS sg13_hv_nmos w=4000u l=0.45u ng=200 as=766p ad=760p ps=4117u pd=4076u  $ 4 mm holds the drift of a frozen word under 0.2 LSB at slow
* 1 LSB leg
xr6 top_offset1 top_offset0 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr7 top_offset1 top_offset0 VSS trafold_ladder_unit  $ one unit, 2 LSB
xmtop1 top_offset1 OFFSET1 top_offset0 VSS sg13_hv_nmos w=8000u l=0.45u ng=400 as=1526p ad=1520p ps=8193u pd=8152u  $ 8 mm, a small residue on the low bits keeps each step within 0.1 LSB
* 0.5 LSB leg
xr8 top_offset0 T84 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr9 top_offset0 T84 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr10 top_offset0 T84 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr11 top_offset0 T84 VSS trafold_ladder_unit  $ one unit, 2 LSB
xmtop0 top_offset0 OFFSET0 T84 VSS sg13_hv_nmos w=8000u l=0.45u ng=400 as=1526p ad=1520p ps=8193u pd=8152u  $ 8 mm, a small residue on the low bits keeps each step within 0.1 LSB

* string, 4 LSB per tap
xr12 T84 T82 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr13 T82 T80 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr14 T80 T78 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr15 T78 T76 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr16 T76 T74 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr17 T74 T72 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr18 T72 T70 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr19 T70 T68 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr20 T68 T66 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr21 T66 T64 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr22 T64 T62 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr23 T62 T60 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr24 T60 T58 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr25 T58 T56 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr26 T56 T54 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr27 T54 T52 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr28 T52 T50 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr29 T50 T48 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr30 T48 T46 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr31 T46 T44 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr32 T44 T42 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr33 T42 T40 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr34 T40 T38 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr35 T38 T36 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr36 T36 T34 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr37 T34 T32 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr38 T32 T30 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr39 T30 T28 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr40 T28 T26 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr41 T26 T24 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr42 T24 T22 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr43 T22 T20 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr44 T20 T18 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr45 T18 T16 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr46 T16 T14 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr47 T14 T12 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr48 T12 T10 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr49 T10 T8 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr50 T8 T6 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr51 T6 T4 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr52 T4 T2 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr53 T2 T0 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr54 T0 TM2 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr55 TM2 TM4 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr56 TM4 TM6 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr57 TM6 TM8 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr58 TM8 TM10 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr59 TM10 TM12 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr60 TM12 TM14 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr61 TM14 TM16 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr62 TM16 TM18 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr63 TM18 TM20 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr64 TM20 TM22 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr65 TM22 TM24 VSS trafold_ladder_unit  $ one unit, 2 LSB

* bottom offset legs, bypassed when the bit is 0
* 4 LSB leg
xr66 TM24 bottom_offset3_1 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr67 bottom_offset3_1 bottom_offset2 VSS trafold_ladder_unit  $ one unit, 2 LSB
xmbottom_offset3 TM24 OFFSETB3 bottom_offset2 VSS sg13_hv_nmos w=1500u l=0.45u ng=76 as=290.9p ad=285p ps=1569u pd=1529u  $ 1.5 mm is enough near VREFN, where the gate overdrive is high
* 2 LSB leg
xr68 bottom_offset2 bottom_offset1 VSS trafold_ladder_unit  $ one unit, 2 LSB
xmbottom_offset2 bottom_offset2 OFFSETB2 bottom_offset1 VSS sg13_hv_nmos w=1500u l=0.45u ng=76 as=290.9p ad=285p ps=1569u pd=1529u  $ 1.5 mm is enough near VREFN, where the gate overdrive is high
* 1 LSB leg
xr69 bottom_offset1 bottom_offset0 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr70 bottom_offset1 bottom_offset0 VSS trafold_ladder_unit  $ one unit, 2 LSB
xmbottom_offset1 bottom_offset1 OFFSETB1 bottom_offset0 VSS sg13_hv_nmos w=3000u l=0.45u ng=150 as=576p ad=570p ps=3098u pd=3057u  $ 3 mm, a small residue on the low bits keeps each step within 0.1 LSB
* 0.5 LSB leg
xr71 bottom_offset0 bottom_gain3 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr72 bottom_offset0 bottom_gain3 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr73 bottom_offset0 bottom_gain3 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr74 bottom_offset0 bottom_gain3 VSS trafold_ladder_unit  $ one unit, 2 LSB
xmbottom_offset0 bottom_offset0 OFFSETB0 bottom_gain3 VSS sg13_hv_nmos w=3000u l=0.45u ng=150 as=576p ad=570p ps=3098u pd=3057u  $ 3 mm, a small residue on the low bits keeps each step within 0.1 LSB

* bottom gain legs, bypassed when the bit is 1
* 8 LSB leg
xr75 bottom_gain3 bottom_gain3_1 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr76 bottom_gain3_1 bottom_gain3_2 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr77 bottom_gain3_2 bottom_gain3_3 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr78 bottom_gain3_3 bottom_gain2 VSS trafold_ladder_unit  $ one unit, 2 LSB
xmbottom_gain3 bottom_gain3 GAIN3 bottom_gain2 VSS sg13_hv_nmos w=1500u l=0.45u ng=76 as=290.9p ad=285p ps=1569u pd=1529u  $ 1.5 mm is enough near VREFN, where the gate overdrive is high
* 4 LSB leg
xr79 bottom_gain2 bottom_gain2_1 VSS trafold_ladder_unit  $ one unit, 2 LSB
xr80 bottom_gain2_1 bottom_gain1 VSS trafold_ladder_unit  $ one unit, 2 LSB
xmbottom_gain2 bottom_gain2 GAIN2 bottom_gain1 VSS sg13_hv_nmos w=1500u l=0.45u ng=76 as=290.9p ad=285p ps=1569u pd=1529u  $ 1.5 mm is enough near VREFN, where the gate overdrive is high
* 2 LSB leg
xr81 bottom_gain1 bottom_gain0 VSS trafold_ladder_unit  $ one unit, 2 LSB
xmbottom_gain1 bottom_gain1 GAIN1 bottom_gain0 VSS sg13_hv_nmos w=3000u l=0.45u ng=150 as=576p ad=570p ps=3098u pd=3057u  $ 3 mm, a small residue on the low bits keeps each step within 0.1 LSB
* 1 LSB leg
xr82 bottom_gain0 VREFN VSS trafold_ladder_unit  $ one unit, 2 LSB
xr83 bottom_gain0 VREFN VSS trafold_ladder_unit  $ one unit, 2 LSB
xmbottom_gain0 bottom_gain0 GAIN0 VREFN VSS sg13_hv_nmos w=3000u l=0.45u ng=150 as=576p ad=570p ps=3098u pd=3057u  $ 3 mm, a small residue on the low bits keeps each step within 0.1 LSB

* tap decoupling
* graded toward the middle of the string, where the ladder impedance and the
* in-phase kickback of the folder pairs peak
xctm24 TM24 VSS cap_cmim w=24u l=24u  $ holds 20 MHz kickback under 0.25 LSB
xctm20 TM20 VSS cap_cmim w=28u l=28u  $ holds 20 MHz kickback under 0.25 LSB
xctm16 TM16 VSS cap_cmim w=31u l=31u  $ holds 20 MHz kickback under 0.25 LSB
xctm12 TM12 VSS cap_cmim w=35u l=35u  $ holds 20 MHz kickback under 0.25 LSB
xctm8 TM8 VSS cap_cmim w=39u l=39u  $ holds 20 MHz kickback under 0.25 LSB
xctm4 TM4 VSS cap_cmim w=42u l=42u  $ holds 20 MHz kickback under 0.25 LSB
xct0 T0 VSS cap_cmim w=45u l=45u  $ holds 20 MHz kickback under 0.25 LSB
xct4 T4 VSS cap_cmim w=47u l=47u  $ holds 20 MHz kickback under 0.25 LSB
xct8 T8 VSS cap_cmim w=50u l=50u  $ holds 20 MHz kickback under 0.25 LSB
xct12 T12 VSS cap_cmim w=52u l=52u  $ holds 20 MHz kickback under 0.25 LSB
xct16 T16 VSS cap_cmim w=53u l=53u  $ holds 20 MHz kickback under 0.25 LSB
xct20 T20 VSS cap_cmim w=55u l=55u  $ holds 20 MHz kickback under 0.25 LSB
xct24 T24 VSS cap_cmim w=56u l=56u  $ holds 20 MHz kickback under 0.25 LSB
xct28 T28 VSS cap_cmim w=56u l=56u  $ holds 20 MHz kickback under 0.25 LSB
xct32 T32 VSS cap_cmim w=56u l=56u  $ holds 20 MHz kickback under 0.25 LSB
xct36 T36 VSS cap_cmim w=56u l=56u  $ holds 20 MHz kickback under 0.25 LSB
xct40 T40 VSS cap_cmim w=55u l=55u  $ holds 20 MHz kickback under 0.25 LSB
xct44 T44 VSS cap_cmim w=53u l=53u  $ holds 20 MHz kickback under 0.25 LSB
xct48 T48 VSS cap_cmim w=52u l=52u  $ holds 20 MHz kickback under 0.25 LSB
xct52 T52 VSS cap_cmim w=50u l=50u  $ holds 20 MHz kickback under 0.25 LSB
xct56 T56 VSS cap_cmim w=47u l=47u  $ holds 20 MHz kickback under 0.25 LSB
xct60 T60 VSS cap_cmim w=45u l=45u  $ holds 20 MHz kickback under 0.25 LSB
xct64 T64 VSS cap_cmim w=42u l=42u  $ holds 20 MHz kickback under 0.25 LSB
xct68 T68 VSS cap_cmim w=39u l=39u  $ holds 20 MHz kickback under 0.25 LSB
xct72 T72 VSS cap_cmim w=35u l=35u  $ holds 20 MHz kickback under 0.25 LSB
xct76 T76 VSS cap_cmim w=31u l=31u  $ holds 20 MHz kickback under 0.25 LSB
xct80 T80 VSS cap_cmim w=28u l=28u  $ holds 20 MHz kickback under 0.25 LSB
xct84 T84 VSS cap_cmim w=24u l=24u  $ holds 20 MHz kickback under 0.25 LSB

.ends trafold_ladder
