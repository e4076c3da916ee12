* trafold_analog
.subckt trafold_analog VIN VREFP VREFN IBIAS CLK TRIM_OFFSET0 TRIM_OFFSET1 TRIM_OFFSET2 TRIM_OFFSET3 TRIM_GAIN0 TRIM_GAIN1 TRIM_GAIN2 TRIM_GAIN3 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 COARSE0 COARSE1 COARSE2 VDDA VDDD VSS

* reference ladder and trim
xladder VREFP VREFN TM40 TM36 TM32 TM28 TM24 TM20 TM16 TM12 TM8 TM4 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64 T68 T72 T76 T80 T84 T88 T92 T96 T100 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSETB0 OFFSETB1 OFFSETB2 OFFSETB3 GAIN0 GAIN1 GAIN2 GAIN3 GAINB0 GAINB1 GAINB2 GAINB3 VSS trafold_ladder
xshift_offset0 TRIM_OFFSET0 OFFSET0 OFFSETB0 VDDA VDDD VSS trafold_level_shifter
xshift_offset1 TRIM_OFFSET1 OFFSET1 OFFSETB1 VDDA VDDD VSS trafold_level_shifter
xshift_offset2 TRIM_OFFSET2 OFFSET2 OFFSETB2 VDDA VDDD VSS trafold_level_shifter
xshift_offset3 TRIM_OFFSET3 OFFSET3 OFFSETB3 VDDA VDDD VSS trafold_level_shifter
xshift_gain0 TRIM_GAIN0 GAIN0 GAINB0 VDDA VDDD VSS trafold_level_shifter
xshift_gain1 TRIM_GAIN1 GAIN1 GAINB1 VDDA VDDD VSS trafold_level_shifter
xshift_gain2 TRIM_GAIN2 GAIN2 GAINB2 VDDA VDDD VSS trafold_level_shifter
xshift_gain3 TRIM_GAIN3 GAIN3 GAINB3 VDDA VDDD VSS trafold_level_shifter

* bias
xbias IBIAS VBP VBPC VBCAS VBN VDDA VSS trafold_bias

* folders, loads and ring
xcore VIN TM40 TM36 TM32 TM28 TM24 TM20 TM16 TM12 TM8 TM4 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64 T68 T72 T76 T80 T84 T88 T92 T96 T100 VBP VBPC VBCAS VBN R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 VDDA VSS trafold_core

* clock
xclock CLK CLKL VDDD VSS trafold_clock_driver

* fine comparators on the ring
* An interpolated ring node lags its folder nodes by its share of the ring's RC, up to about
* 0.85 ns in the middle of a segment row. Each comparator input of ring positions 0, 1 and 3
* therefore sees its node through an rppd that, with the preamplifier's input capacitance,
* adds the lag that it lacks against position 2. The resistors carry no DC, so no
* transition level moves.
xlag0p R0 FINE0_INP VSS rppd w=1u l=48.4u b=0  $ 12.5 kohm, with the 69 fF preamplifier input about the 0.85 ns that a middle node lags
xlag0n R16 FINE0_INN VSS rppd w=1u l=48.4u b=0  $ matches xlag0p
xfine0 FINE0_INP FINE0_INN CLKL FINE0 VBP VBPC VDDA VDDD VSS trafold_comparator
xlag1p R1 FINE1_INP VSS rppd w=1u l=12.6u b=0  $ 3.3 kohm, the 0.23 ns by which a middle node lags a node beside a folder node
xlag1n R17 FINE1_INN VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xfine1 FINE1_INP FINE1_INN CLKL FINE1 VBP VBPC VDDA VDDD VSS trafold_comparator
xfine2 R2 R18 CLKL FINE2 VBP VBPC VDDA VDDD VSS trafold_comparator
xlag3p R3 FINE3_INP VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xlag3n R19 FINE3_INN VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xfine3 FINE3_INP FINE3_INN CLKL FINE3 VBP VBPC VDDA VDDD VSS trafold_comparator
xlag4p R4 FINE4_INP VSS rppd w=1u l=48.4u b=0  $ matches xlag0p
xlag4n R20 FINE4_INN VSS rppd w=1u l=48.4u b=0  $ matches xlag0p
xfine4 FINE4_INP FINE4_INN CLKL FINE4 VBP VBPC VDDA VDDD VSS trafold_comparator
xlag5p R5 FINE5_INP VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xlag5n R21 FINE5_INN VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xfine5 FINE5_INP FINE5_INN CLKL FINE5 VBP VBPC VDDA VDDD VSS trafold_comparator
xfine6 R6 R22 CLKL FINE6 VBP VBPC VDDA VDDD VSS trafold_comparator
xlag7p R7 FINE7_INP VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xlag7n R23 FINE7_INN VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xfine7 FINE7_INP FINE7_INN CLKL FINE7 VBP VBPC VDDA VDDD VSS trafold_comparator
xlag8p R8 FINE8_INP VSS rppd w=1u l=48.4u b=0  $ matches xlag0p
xlag8n R24 FINE8_INN VSS rppd w=1u l=48.4u b=0  $ matches xlag0p
xfine8 FINE8_INP FINE8_INN CLKL FINE8 VBP VBPC VDDA VDDD VSS trafold_comparator
xlag9p R9 FINE9_INP VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xlag9n R25 FINE9_INN VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xfine9 FINE9_INP FINE9_INN CLKL FINE9 VBP VBPC VDDA VDDD VSS trafold_comparator
xfine10 R10 R26 CLKL FINE10 VBP VBPC VDDA VDDD VSS trafold_comparator
xlag11p R11 FINE11_INP VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xlag11n R27 FINE11_INN VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xfine11 FINE11_INP FINE11_INN CLKL FINE11 VBP VBPC VDDA VDDD VSS trafold_comparator
xlag12p R12 FINE12_INP VSS rppd w=1u l=48.4u b=0  $ matches xlag0p
xlag12n R28 FINE12_INN VSS rppd w=1u l=48.4u b=0  $ matches xlag0p
xfine12 FINE12_INP FINE12_INN CLKL FINE12 VBP VBPC VDDA VDDD VSS trafold_comparator
xlag13p R13 FINE13_INP VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xlag13n R29 FINE13_INN VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xfine13 FINE13_INP FINE13_INN CLKL FINE13 VBP VBPC VDDA VDDD VSS trafold_comparator
xfine14 R14 R30 CLKL FINE14 VBP VBPC VDDA VDDD VSS trafold_comparator
xlag15p R15 FINE15_INP VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xlag15n R31 FINE15_INN VSS rppd w=1u l=12.6u b=0  $ matches xlag1p
xfine15 FINE15_INP FINE15_INN CLKL FINE15 VBP VBPC VDDA VDDD VSS trafold_comparator

* coarse comparators on the input
* Each coarse input sees one ring segment and about 0.5 pF, a single-pole copy of part of
* the fine path's delay ahead of its preamplifiers. It leads the fine path by about 2 ns at
* tt; a copy of 0.9 pF that matched it lengthened settling at slow_cold (design notes).
xcoarse_r0 VIN VINC0 VSS rppd w=2u l=36.7u  $ one ring segment, about 4.8 kohm
xcoarse_r1 VIN VINC1 VSS rppd w=2u l=36.7u  $ matches xcoarse_r0
xcoarse_r2 VIN VINC2 VSS rppd w=2u l=36.7u  $ matches xcoarse_r0
xcoarse_c0 VINC0 VSS cap_cmim w=18u l=18u  $ about 0.5 pF, with the segment a 2.3 ns time constant
xcoarse_c1 VINC1 VSS cap_cmim w=18u l=18u  $ matches xcoarse_c0
xcoarse_c2 VINC2 VSS cap_cmim w=18u l=18u  $ matches xcoarse_c0
xcoarse0 VINC0 T12 CLKL COARSE0 VBP VBPC VDDA VDDD VSS trafold_comparator
xcoarse1 VINC1 T32 CLKL COARSE1 VBP VBPC VDDA VDDD VSS trafold_comparator
xcoarse2 VINC2 T52 CLKL COARSE2 VBP VBPC VDDA VDDD VSS trafold_comparator

* estimated wire loads
* The core's own wiring comes from its extraction, so only the lines outside it are estimated.
* VIN runs about 300 um of Metal2 from the core to the 3 coarse inputs
cwire_vin VIN VSS 40f
* bias lines about 500 um each from the core to 19 preamplifier tails
cwire_vbp VBP VSS 60f
cwire_vbpc VBPC VSS 60f
* clock line about 19 x 150 um of Metal2 at 0.2 fF/um
cwire_clock CLKL VSS 570f
* ring node to its preamplifier, about 100 um
cwire_ring0 R0 VSS 12f
cwire_ring1 R1 VSS 12f
cwire_ring2 R2 VSS 12f
cwire_ring3 R3 VSS 12f
cwire_ring4 R4 VSS 12f
cwire_ring5 R5 VSS 12f
cwire_ring6 R6 VSS 12f
cwire_ring7 R7 VSS 12f
cwire_ring8 R8 VSS 12f
cwire_ring9 R9 VSS 12f
cwire_ring10 R10 VSS 12f
cwire_ring11 R11 VSS 12f
cwire_ring12 R12 VSS 12f
cwire_ring13 R13 VSS 12f
cwire_ring14 R14 VSS 12f
cwire_ring15 R15 VSS 12f
cwire_ring16 R16 VSS 12f
cwire_ring17 R17 VSS 12f
cwire_ring18 R18 VSS 12f
cwire_ring19 R19 VSS 12f
cwire_ring20 R20 VSS 12f
cwire_ring21 R21 VSS 12f
cwire_ring22 R22 VSS 12f
cwire_ring23 R23 VSS 12f
cwire_ring24 R24 VSS 12f
cwire_ring25 R25 VSS 12f
cwire_ring26 R26 VSS 12f
cwire_ring27 R27 VSS 12f
cwire_ring28 R28 VSS 12f
cwire_ring29 R29 VSS 12f
cwire_ring30 R30 VSS 12f
cwire_ring31 R31 VSS 12f
.ends trafold_analog
