* trafold_ladder

* unit resistor, 2 LSB at 0.8 mA
.subckt trafold_ladder_unit A B VSS
xr A B VSS rppd w=20u l=1.25u  $ 2 LSB at 0.8 mA, wide so the 35 ohm um head is a fixed share
.ends trafold_ladder_unit

.subckt trafold_ladder VREFP VREFN TM40 TM36 TM32 TM28 TM24 TM20 TM16 TM12 TM8 TM4 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44 T48 T52 T56 T60 T64 T68 T72 T76 T80 T84 T88 T92 T96 T100 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSETB0 OFFSETB1 OFFSETB2 OFFSETB3 GAIN0 GAIN1 GAIN2 GAIN3 GAINB0 GAINB1 GAINB2 GAINB3 VSS

* GAINB0 to GAINB3 are not used

* top offset legs, bypassed when the bit is 1
* p-channel switches with each well on its upper node keep Vsg at about 1.6 V at every
* supply, so their drift is a third of an n-channel switch's at this level
* 4 LSB
xr1 VREFP top3_1 VSS trafold_ladder_unit  $ 2 LSB at 0.8 mA, wide so the head resistance is a fixed share
xr2 top3_1 top2 VSS trafold_ladder_unit  $ matches xr1
xmtop3 top2 OFFSETB3 VREFP VREFP sg13_hv_pmos w=1500u l=0.4u ng=150 as=285p ad=285p ps=1587u pd=1587u  $ one eighth of xmtop0, so its residue is 8 times as large and the steps stay even
* 2 LSB
xr3 top2 top1 VSS trafold_ladder_unit  $ matches xr1
xmtop2 top1 OFFSETB2 top2 top2 sg13_hv_pmos w=3000u l=0.4u ng=300 as=570p ad=570p ps=3174u pd=3174u  $ a quarter of xmtop0, residue in proportion to the leg
* 1 LSB
xr4 top1 top0 VSS trafold_ladder_unit  $ matches xr1
xr5 top1 top0 VSS trafold_ladder_unit  $ matches xr1
xmtop1 top0 OFFSETB1 top1 top1 sg13_hv_pmos w=6000u l=0.4u ng=600 as=1140p ad=1140p ps=6348u pd=6348u  $ half of xmtop0, residue in proportion to the leg
* 0.5 LSB
xr6 top0 T100 VSS trafold_ladder_unit  $ matches xr1
xr7 top0 T100 VSS trafold_ladder_unit  $ matches xr1
xr8 top0 T100 VSS trafold_ladder_unit  $ matches xr1
xr9 top0 T100 VSS trafold_ladder_unit  $ matches xr1
xmtop0 T100 OFFSETB0 top0 top0 sg13_hv_pmos w=12000u l=0.4u ng=1200 as=2280p ad=2280p ps=12696u pd=12696u  $ residue 0.08 LSB and drift 0.02 LSB a code at slow

* string, 4 LSB between folder taps
xr10 T100 T98 VSS trafold_ladder_unit  $ matches xr1
xr11 T98 T96 VSS trafold_ladder_unit  $ matches xr1
xr12 T96 T94 VSS trafold_ladder_unit  $ matches xr1
xr13 T94 T92 VSS trafold_ladder_unit  $ matches xr1
xr14 T92 T90 VSS trafold_ladder_unit  $ matches xr1
xr15 T90 T88 VSS trafold_ladder_unit  $ matches xr1
xr16 T88 T86 VSS trafold_ladder_unit  $ matches xr1
xr17 T86 T84 VSS trafold_ladder_unit  $ matches xr1
xr18 T84 T82 VSS trafold_ladder_unit  $ matches xr1
xr19 T82 T80 VSS trafold_ladder_unit  $ matches xr1
xr20 T80 T78 VSS trafold_ladder_unit  $ matches xr1
xr21 T78 T76 VSS trafold_ladder_unit  $ matches xr1
xr22 T76 T74 VSS trafold_ladder_unit  $ matches xr1
xr23 T74 T72 VSS trafold_ladder_unit  $ matches xr1
xr24 T72 T70 VSS trafold_ladder_unit  $ matches xr1
xr25 T70 T68 VSS trafold_ladder_unit  $ matches xr1
xr26 T68 T66 VSS trafold_ladder_unit  $ matches xr1
xr27 T66 T64 VSS trafold_ladder_unit  $ matches xr1
xr28 T64 T62 VSS trafold_ladder_unit  $ matches xr1
xr29 T62 T60 VSS trafold_ladder_unit  $ matches xr1
xr30 T60 T58 VSS trafold_ladder_unit  $ matches xr1
xr31 T58 T56 VSS trafold_ladder_unit  $ matches xr1
xr32 T56 T54 VSS trafold_ladder_unit  $ matches xr1
xr33 T54 T52 VSS trafold_ladder_unit  $ matches xr1
xr34 T52 T50 VSS trafold_ladder_unit  $ matches xr1
xr35 T50 T48 VSS trafold_ladder_unit  $ matches xr1
xr36 T48 T46 VSS trafold_ladder_unit  $ matches xr1
xr37 T46 T44 VSS trafold_ladder_unit  $ matches xr1
xr38 T44 T42 VSS trafold_ladder_unit  $ matches xr1
xr39 T42 T40 VSS trafold_ladder_unit  $ matches xr1
xr40 T40 T38 VSS trafold_ladder_unit  $ matches xr1
xr41 T38 T36 VSS trafold_ladder_unit  $ matches xr1
xr42 T36 T34 VSS trafold_ladder_unit  $ matches xr1
xr43 T34 T32 VSS trafold_ladder_unit  $ matches xr1
xr44 T32 T30 VSS trafold_ladder_unit  $ matches xr1
xr45 T30 T28 VSS trafold_ladder_unit  $ matches xr1
xr46 T28 T26 VSS trafold_ladder_unit  $ matches xr1
xr47 T26 T24 VSS trafold_ladder_unit  $ matches xr1
xr48 T24 T22 VSS trafold_ladder_unit  $ matches xr1
xr49 T22 T20 VSS trafold_ladder_unit  $ matches xr1
xr50 T20 T18 VSS trafold_ladder_unit  $ matches xr1
xr51 T18 T16 VSS trafold_ladder_unit  $ matches xr1
xr52 T16 T14 VSS trafold_ladder_unit  $ matches xr1
xr53 T14 T12 VSS trafold_ladder_unit  $ matches xr1
xr54 T12 T10 VSS trafold_ladder_unit  $ matches xr1
xr55 T10 T8 VSS trafold_ladder_unit  $ matches xr1
xr56 T8 T6 VSS trafold_ladder_unit  $ matches xr1
xr57 T6 T4 VSS trafold_ladder_unit  $ matches xr1
xr58 T4 T2 VSS trafold_ladder_unit  $ matches xr1
xr59 T2 T0 VSS trafold_ladder_unit  $ matches xr1
xr60 T0 TM2 VSS trafold_ladder_unit  $ matches xr1
xr61 TM2 TM4 VSS trafold_ladder_unit  $ matches xr1
xr62 TM4 TM6 VSS trafold_ladder_unit  $ matches xr1
xr63 TM6 TM8 VSS trafold_ladder_unit  $ matches xr1
xr64 TM8 TM10 VSS trafold_ladder_unit  $ matches xr1
xr65 TM10 TM12 VSS trafold_ladder_unit  $ matches xr1
xr66 TM12 TM14 VSS trafold_ladder_unit  $ matches xr1
xr67 TM14 TM16 VSS trafold_ladder_unit  $ matches xr1
xr68 TM16 TM18 VSS trafold_ladder_unit  $ matches xr1
xr69 TM18 TM20 VSS trafold_ladder_unit  $ matches xr1
xr70 TM20 TM22 VSS trafold_ladder_unit  $ matches xr1
xr71 TM22 TM24 VSS trafold_ladder_unit  $ matches xr1
xr72 TM24 TM26 VSS trafold_ladder_unit  $ matches xr1
xr73 TM26 TM28 VSS trafold_ladder_unit  $ matches xr1
xr74 TM28 TM30 VSS trafold_ladder_unit  $ matches xr1
xr75 TM30 TM32 VSS trafold_ladder_unit  $ matches xr1
xr76 TM32 TM34 VSS trafold_ladder_unit  $ matches xr1
xr77 TM34 TM36 VSS trafold_ladder_unit  $ matches xr1
xr78 TM36 TM38 VSS trafold_ladder_unit  $ matches xr1
xr79 TM38 TM40 VSS trafold_ladder_unit  $ matches xr1

* bottom offset legs, bypassed when the bit is 0
* 4 LSB
xr80 TM40 bottom3_1 VSS trafold_ladder_unit  $ matches xr1
xr81 bottom3_1 bottom2 VSS trafold_ladder_unit  $ matches xr1
xmbottom3 TM40 OFFSETB3 bottom2 VSS sg13_hv_nmos w=500u l=0.45u ng=50 as=95p ad=95p ps=529u pd=529u  $ one eighth of xmbottom0, residue in proportion to the leg
* 2 LSB
xr82 bottom2 bottom1 VSS trafold_ladder_unit  $ matches xr1
xmbottom2 bottom2 OFFSETB2 bottom1 VSS sg13_hv_nmos w=1000u l=0.45u ng=100 as=190p ad=190p ps=1058u pd=1058u  $ a quarter of xmbottom0, residue in proportion to the leg
* 1 LSB
xr83 bottom1 bottom0 VSS trafold_ladder_unit  $ matches xr1
xr84 bottom1 bottom0 VSS trafold_ladder_unit  $ matches xr1
xmbottom1 bottom1 OFFSETB1 bottom0 VSS sg13_hv_nmos w=2000u l=0.45u ng=200 as=380p ad=380p ps=2116u pd=2116u  $ half of xmbottom0, residue in proportion to the leg
* 0.5 LSB
xr85 bottom0 leg3 VSS trafold_ladder_unit  $ matches xr1
xr86 bottom0 leg3 VSS trafold_ladder_unit  $ matches xr1
xr87 bottom0 leg3 VSS trafold_ladder_unit  $ matches xr1
xr88 bottom0 leg3 VSS trafold_ladder_unit  $ matches xr1
xmbottom0 bottom0 OFFSETB0 leg3 VSS sg13_hv_nmos w=4000u l=0.45u ng=400 as=760p ad=760p ps=4232u pd=4232u  $ residue 0.04 LSB, and its drift offsets that of the top switches

* gain legs, bypassed when the bit is 1
* a gain step is 1.25 LSB of string, so that the span of taps 0 to 64 moves 0.5 LSB
* 10 LSB
xr89 leg3 leg3_1 VSS trafold_ladder_unit  $ matches xr1
xr90 leg3_1 leg3_2 VSS trafold_ladder_unit  $ matches xr1
xr91 leg3_2 leg3_3 VSS trafold_ladder_unit  $ matches xr1
xr92 leg3_3 leg3_4 VSS trafold_ladder_unit  $ matches xr1
xr93 leg3_4 leg2 VSS trafold_ladder_unit  $ matches xr1
xmgain3 leg3 GAIN3 leg2 VSS sg13_hv_nmos w=750u l=0.45u ng=75 as=142.5p ad=142.5p ps=793.5u pd=793.5u  $ one eighth of xmgain0, residue in proportion to the leg
* 5 LSB
xr94 leg2 leg2_1 VSS trafold_ladder_unit  $ matches xr1
xr95 leg2_1 leg2_h VSS trafold_ladder_unit  $ matches xr1
xr96 leg2_h leg1 VSS trafold_ladder_unit  $ matches xr1
xr97 leg2_h leg1 VSS trafold_ladder_unit  $ matches xr1
xmgain2 leg2 GAIN2 leg1 VSS sg13_hv_nmos w=1500u l=0.45u ng=150 as=285p ad=285p ps=1587u pd=1587u  $ a quarter of xmgain0, residue in proportion to the leg
* 2.5 LSB
xr98 leg1 leg1_h VSS trafold_ladder_unit  $ matches xr1
xr99 leg1_h leg0 VSS trafold_ladder_unit  $ matches xr1
xr100 leg1_h leg0 VSS trafold_ladder_unit  $ matches xr1
xr101 leg1_h leg0 VSS trafold_ladder_unit  $ matches xr1
xr102 leg1_h leg0 VSS trafold_ladder_unit  $ matches xr1
xmgain1 leg1 GAIN1 leg0 VSS sg13_hv_nmos w=3000u l=0.45u ng=300 as=570p ad=570p ps=3174u pd=3174u  $ half of xmgain0, residue in proportion to the leg
* 1.25 LSB
xr103 leg0 leg0_h VSS trafold_ladder_unit  $ matches xr1
xr104 leg0 leg0_h VSS trafold_ladder_unit  $ matches xr1
xr105 leg0_h VREFN VSS trafold_ladder_unit  $ matches xr1
xr106 leg0_h VREFN VSS trafold_ladder_unit  $ matches xr1
xr107 leg0_h VREFN VSS trafold_ladder_unit  $ matches xr1
xr108 leg0_h VREFN VSS trafold_ladder_unit  $ matches xr1
xr109 leg0_h VREFN VSS trafold_ladder_unit  $ matches xr1
xr110 leg0_h VREFN VSS trafold_ladder_unit  $ matches xr1
xr111 leg0_h VREFN VSS trafold_ladder_unit  $ matches xr1
xr112 leg0_h VREFN VSS trafold_ladder_unit  $ matches xr1
xmgain0 leg0 GAIN0 VREFN VSS sg13_hv_nmos w=6000u l=0.45u ng=600 as=1140p ad=1140p ps=6348u pd=6348u  $ residue 0.03 LSB on a 1.25 LSB leg

* tap decoupling
* graded with the Thevenin resistance of each tap, which peaks mid-string
xctm40 TM40 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xctm36 TM36 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xctm32 TM32 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xctm28 TM28 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xctm24 TM24 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xctm20 TM20 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xctm16 TM16 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xctm12 TM12 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xctm8 TM8 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xctm4 TM4 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct0 T0 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct4 T4 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct8 T8 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct12 T12 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct16 T16 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct20 T20 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct24 T24 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct28 T28 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct32 T32 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct36 T36 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct40 T40 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct44 T44 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct48 T48 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct52 T52 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct56 T56 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct60 T60 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct64 T64 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct68 T68 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct72 T72 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct76 T76 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct80 T80 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct84 T84 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct88 T88 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct92 T92 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct96 T96 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB
xct100 T100 VSS cap_cmim w=40u l=40u  $ holds the pair kickback of a full-scale step under 0.25 LSB

.ends trafold_ladder
