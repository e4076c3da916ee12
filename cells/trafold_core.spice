* trafold_core

* one folding pair and its 100 uA tail
.subckt trafold_core_pair VIN TAP DIN DTAP VBP VBPC VDDA

* tail
* Five units as one m=5 device: the model divides the mismatch sigma by sqrt(m), so the tail
* current spreads as five separate units would, at a fifth of the simulation cost.
xsource mid VBP VDDA VDDA sg13_hv_pmos w=20u l=1u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ five bias units, 100 uA
xcascode CS VBPC mid VDDA sg13_hv_pmos w=20u l=0.5u m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ five cascode units

* input pair, wells on CS
xin DIN VIN CS CS sg13_hv_pmos w=1600u l=0.4u ng=80 as=310p ad=304p ps=1671u pd=1630.4u  $ W/L 4000 keeps 50 uA in weak inversion, steep enough at 110 C that pairs 125 mV apart cancel little
xtap DTAP TAP CS CS sg13_hv_pmos w=1600u l=0.4u ng=80 as=310p ad=304p ps=1671u pd=1630.4u  $ matched to xin
.ends trafold_core_pair

.subckt trafold_core VIN TM24 TM20 TM16 TM12 TM8 TM4 T0 T4 T8 T12 T16 T20 T24 T28 T32 T36 T40 T44
+ T48 T52 T56 T60 T64 T68 T72 T76 T80 T84 VBP VBPC R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14
+ R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 VDDA VSS

* folder 0
xfold0_tm16 VIN TM16 R0 R16 VBP VBPC VDDA trafold_core_pair
xfold0_t0 VIN T0 R16 R0 VBP VBPC VDDA trafold_core_pair
xfold0_t16 VIN T16 R0 R16 VBP VBPC VDDA trafold_core_pair
xfold0_t32 VIN T32 R16 R0 VBP VBPC VDDA trafold_core_pair
xfold0_t48 VIN T48 R0 R16 VBP VBPC VDDA trafold_core_pair
xfold0_t64 VIN T64 R16 R0 VBP VBPC VDDA trafold_core_pair
xfold0_t80 VIN T80 R0 R16 VBP VBPC VDDA trafold_core_pair

* folder 1
xfold1_tm12 VIN TM12 R4 R20 VBP VBPC VDDA trafold_core_pair
xfold1_t4 VIN T4 R20 R4 VBP VBPC VDDA trafold_core_pair
xfold1_t20 VIN T20 R4 R20 VBP VBPC VDDA trafold_core_pair
xfold1_t36 VIN T36 R20 R4 VBP VBPC VDDA trafold_core_pair
xfold1_t52 VIN T52 R4 R20 VBP VBPC VDDA trafold_core_pair
xfold1_t68 VIN T68 R20 R4 VBP VBPC VDDA trafold_core_pair
xfold1_t84 VIN T84 R4 R20 VBP VBPC VDDA trafold_core_pair

* folder 2
xfold2_tm24 VIN TM24 R24 R8 VBP VBPC VDDA trafold_core_pair
xfold2_tm8 VIN TM8 R8 R24 VBP VBPC VDDA trafold_core_pair
xfold2_t8 VIN T8 R24 R8 VBP VBPC VDDA trafold_core_pair
xfold2_t24 VIN T24 R8 R24 VBP VBPC VDDA trafold_core_pair
xfold2_t40 VIN T40 R24 R8 VBP VBPC VDDA trafold_core_pair
xfold2_t56 VIN T56 R8 R24 VBP VBPC VDDA trafold_core_pair
xfold2_t72 VIN T72 R24 R8 VBP VBPC VDDA trafold_core_pair

* folder 3
xfold3_tm20 VIN TM20 R28 R12 VBP VBPC VDDA trafold_core_pair
xfold3_tm4 VIN TM4 R12 R28 VBP VBPC VDDA trafold_core_pair
xfold3_t12 VIN T12 R28 R12 VBP VBPC VDDA trafold_core_pair
xfold3_t28 VIN T28 R12 R28 VBP VBPC VDDA trafold_core_pair
xfold3_t44 VIN T44 R28 R12 VBP VBPC VDDA trafold_core_pair
xfold3_t60 VIN T60 R12 R28 VBP VBPC VDDA trafold_core_pair
xfold3_t76 VIN T76 R28 R12 VBP VBPC VDDA trafold_core_pair

* output loads
xload0 R0 VSS VSS rppd w=6.4u l=66.5u b=0  $ 350 uA average sets the ring common mode, 425 um2 for matching
xload4 R4 VSS VSS rppd w=6.4u l=66.5u b=0  $ 350 uA average sets the ring common mode, 425 um2 for matching
xload8 R8 VSS VSS rppd w=6.4u l=66.5u b=0  $ 350 uA average sets the ring common mode, 425 um2 for matching
xload12 R12 VSS VSS rppd w=6.4u l=66.5u b=0  $ 350 uA average sets the ring common mode, 425 um2 for matching
xload16 R16 VSS VSS rppd w=6.4u l=66.5u b=0  $ 350 uA average sets the ring common mode, 425 um2 for matching
xload20 R20 VSS VSS rppd w=6.4u l=66.5u b=0  $ 350 uA average sets the ring common mode, 425 um2 for matching
xload24 R24 VSS VSS rppd w=6.4u l=66.5u b=0  $ 350 uA average sets the ring common mode, 425 um2 for matching
xload28 R28 VSS VSS rppd w=6.4u l=66.5u b=0  $ 350 uA average sets the ring common mode, 425 um2 for matching

* interpolation ring
xring0 R0 R1 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring1 R1 R2 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring2 R2 R3 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring3 R3 R4 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring4 R4 R5 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring5 R5 R6 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring6 R6 R7 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring7 R7 R8 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring8 R8 R9 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring9 R9 R10 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring10 R10 R11 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring11 R11 R12 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring12 R12 R13 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring13 R13 R14 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring14 R14 R15 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring15 R15 R16 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring16 R16 R17 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring17 R17 R18 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring18 R18 R19 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring19 R19 R20 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring20 R20 R21 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring21 R21 R22 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring22 R22 R23 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring23 R23 R24 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring24 R24 R25 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring25 R25 R26 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring26 R26 R27 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring27 R27 R28 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring28 R28 R29 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring29 R29 R30 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring30 R30 R31 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less
xring31 R31 R0 VSS rppd w=1u l=20.4u b=0  $ twice the load, so the ring divides the folding signal less

.ends trafold_core
