* trafold_core

* one folding pair and its 100 uA tail
.subckt trafold_core_pair VIN TAP DIN DTAP VBP VBPC VDDA

* tail
xsource mid VBP VDDA VDDA sg13_hv_pmos w=40u l=2u m=5 as=13.6p ad=13.6p ps=40.68u pd=40.68u  $ five 20 uA bias units, the unit that VBP copies
xcascode CS VBPC mid VDDA sg13_hv_pmos w=40u l=1u m=5 as=13.6p ad=13.6p ps=40.68u pd=40.68u  $ five cascode units

* input pair, wells on VDDA
* The kit draws its 3 nm length mismatch once per instance, whatever the width, which at
* L = 0.5 um is a 0.8 mV offset. The mismatch bench therefore splits every core device
* into the instances that its layout draws, here 24 groups of two fingers.
xin DIN VIN CS VDDA sg13_hv_pmos w=960u l=0.5u ng=48 as=326.4p ad=163.2p ps=992.64u pd=496.32u  $ W/L 1920 keeps 50 uA in weak inversion, drawn as 24 groups of two fingers
xtap DTAP TAP CS VDDA sg13_hv_pmos w=960u l=0.5u ng=48 as=326.4p ad=163.2p ps=992.64u pd=496.32u  $ matches xin
.ends trafold_core_pair

.subckt trafold_core VIN TM40 TM36 TM32 TM28 TM24 TM20 TM16 TM12 TM8 TM4 T0 T4 T8 T12 T16 T20 T24 T28
+ T32 T36 T40 T44 T48 T52 T56 T60 T64 T68 T72 T76 T80 T84 T88 T92 T96 T100 VBP VBPC VBCAS VBN
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 VDDA VSS

* folder 0
xfold0_tm32 VIN TM32 sum16 sum0 VBP VBPC VDDA trafold_core_pair
xfold0_tm16 VIN TM16 sum0 sum16 VBP VBPC VDDA trafold_core_pair
xfold0_t0 VIN T0 sum16 sum0 VBP VBPC VDDA trafold_core_pair
xfold0_t16 VIN T16 sum0 sum16 VBP VBPC VDDA trafold_core_pair
xfold0_t32 VIN T32 sum16 sum0 VBP VBPC VDDA trafold_core_pair
xfold0_t48 VIN T48 sum0 sum16 VBP VBPC VDDA trafold_core_pair
xfold0_t64 VIN T64 sum16 sum0 VBP VBPC VDDA trafold_core_pair
xfold0_t80 VIN T80 sum0 sum16 VBP VBPC VDDA trafold_core_pair
xfold0_t96 VIN T96 sum16 sum0 VBP VBPC VDDA trafold_core_pair

* folder 1
xfold1_tm28 VIN TM28 sum20 sum4 VBP VBPC VDDA trafold_core_pair
xfold1_tm12 VIN TM12 sum4 sum20 VBP VBPC VDDA trafold_core_pair
xfold1_t4 VIN T4 sum20 sum4 VBP VBPC VDDA trafold_core_pair
xfold1_t20 VIN T20 sum4 sum20 VBP VBPC VDDA trafold_core_pair
xfold1_t36 VIN T36 sum20 sum4 VBP VBPC VDDA trafold_core_pair
xfold1_t52 VIN T52 sum4 sum20 VBP VBPC VDDA trafold_core_pair
xfold1_t68 VIN T68 sum20 sum4 VBP VBPC VDDA trafold_core_pair
xfold1_t84 VIN T84 sum4 sum20 VBP VBPC VDDA trafold_core_pair
xfold1_t100 VIN T100 sum20 sum4 VBP VBPC VDDA trafold_core_pair

* folder 2
xfold2_tm40 VIN TM40 sum8 sum24 VBP VBPC VDDA trafold_core_pair
xfold2_tm24 VIN TM24 sum24 sum8 VBP VBPC VDDA trafold_core_pair
xfold2_tm8 VIN TM8 sum8 sum24 VBP VBPC VDDA trafold_core_pair
xfold2_t8 VIN T8 sum24 sum8 VBP VBPC VDDA trafold_core_pair
xfold2_t24 VIN T24 sum8 sum24 VBP VBPC VDDA trafold_core_pair
xfold2_t40 VIN T40 sum24 sum8 VBP VBPC VDDA trafold_core_pair
xfold2_t56 VIN T56 sum8 sum24 VBP VBPC VDDA trafold_core_pair
xfold2_t72 VIN T72 sum24 sum8 VBP VBPC VDDA trafold_core_pair
xfold2_t88 VIN T88 sum8 sum24 VBP VBPC VDDA trafold_core_pair

* folder 3
xfold3_tm36 VIN TM36 sum12 sum28 VBP VBPC VDDA trafold_core_pair
xfold3_tm20 VIN TM20 sum28 sum12 VBP VBPC VDDA trafold_core_pair
xfold3_tm4 VIN TM4 sum12 sum28 VBP VBPC VDDA trafold_core_pair
xfold3_t12 VIN T12 sum28 sum12 VBP VBPC VDDA trafold_core_pair
xfold3_t28 VIN T28 sum12 sum28 VBP VBPC VDDA trafold_core_pair
xfold3_t44 VIN T44 sum28 sum12 VBP VBPC VDDA trafold_core_pair
xfold3_t60 VIN T60 sum12 sum28 VBP VBPC VDDA trafold_core_pair
xfold3_t76 VIN T76 sum28 sum12 VBP VBPC VDDA trafold_core_pair
xfold3_t92 VIN T92 sum12 sum28 VBP VBPC VDDA trafold_core_pair

* input-slope compensation
* Every pair whose input device conducts takes C dVIN/dt of its tail to charge its common
* source, so a folder's crossings lag by one such current more or less with the parity of the
* pairs above them. Half of that current, injected into the summing node that takes the top
* pair's input drain, leaves every crossing with the same lag.
xcomp0 sum16 VIN cap_cmim w=12.9u l=12.9u  $ 0.25 pF, the best of a scan on the extracted core at tt (0.30 pF overshoots; the schematic, without its wiring, wants 0.14 pF)
xcomp1 sum20 VIN cap_cmim w=12.9u l=12.9u  $ matches xcomp0
xcomp2 sum8 VIN cap_cmim w=12.9u l=12.9u  $ matches xcomp0
xcomp3 sum12 VIN cap_cmim w=12.9u l=12.9u  $ matches xcomp0

* output cascodes into the ring folder nodes
xcascode0 R0 VBCAS sum0 sum0 sg13_hv_pmos w=240u l=0.4u ng=12 as=47.6p ad=40.8p ps=144.8u pd=124.1u  $ whole output current, so the 9 drains see about 0.5 ns
xcascode4 R4 VBCAS sum4 sum4 sg13_hv_pmos w=240u l=0.4u ng=12 as=47.6p ad=40.8p ps=144.8u pd=124.1u  $ matches xcascode0
xcascode8 R8 VBCAS sum8 sum8 sg13_hv_pmos w=240u l=0.4u ng=12 as=47.6p ad=40.8p ps=144.8u pd=124.1u  $ matches xcascode0
xcascode12 R12 VBCAS sum12 sum12 sg13_hv_pmos w=240u l=0.4u ng=12 as=47.6p ad=40.8p ps=144.8u pd=124.1u  $ matches xcascode0
xcascode16 R16 VBCAS sum16 sum16 sg13_hv_pmos w=240u l=0.4u ng=12 as=47.6p ad=40.8p ps=144.8u pd=124.1u  $ matches xcascode0
xcascode20 R20 VBCAS sum20 sum20 sg13_hv_pmos w=240u l=0.4u ng=12 as=47.6p ad=40.8p ps=144.8u pd=124.1u  $ matches xcascode0
xcascode24 R24 VBCAS sum24 sum24 sg13_hv_pmos w=240u l=0.4u ng=12 as=47.6p ad=40.8p ps=144.8u pd=124.1u  $ matches xcascode0
xcascode28 R28 VBCAS sum28 sum28 sg13_hv_pmos w=240u l=0.4u ng=12 as=47.6p ad=40.8p ps=144.8u pd=124.1u  $ matches xcascode0

* common-mode sinks
xsink0 R0 VBN VSS VSS sg13_hv_nmos w=144u l=20u ng=6 as=32.64p ad=24.48p ps=98.72u pd=74.04u  $ 2880 um2 and a high Vov for matching, 180 uA from VBN
xsink4 R4 VBN VSS VSS sg13_hv_nmos w=144u l=20u ng=6 as=32.64p ad=24.48p ps=98.72u pd=74.04u  $ matches xsink0
xsink8 R8 VBN VSS VSS sg13_hv_nmos w=144u l=20u ng=6 as=32.64p ad=24.48p ps=98.72u pd=74.04u  $ matches xsink0
xsink12 R12 VBN VSS VSS sg13_hv_nmos w=144u l=20u ng=6 as=32.64p ad=24.48p ps=98.72u pd=74.04u  $ matches xsink0
xsink16 R16 VBN VSS VSS sg13_hv_nmos w=144u l=20u ng=6 as=32.64p ad=24.48p ps=98.72u pd=74.04u  $ matches xsink0
xsink20 R20 VBN VSS VSS sg13_hv_nmos w=144u l=20u ng=6 as=32.64p ad=24.48p ps=98.72u pd=74.04u  $ matches xsink0
xsink24 R24 VBN VSS VSS sg13_hv_nmos w=144u l=20u ng=6 as=32.64p ad=24.48p ps=98.72u pd=74.04u  $ matches xsink0
xsink28 R28 VBN VSS VSS sg13_hv_nmos w=144u l=20u ng=6 as=32.64p ad=24.48p ps=98.72u pd=74.04u  $ matches xsink0

* output loads
xload0 R0 VSS VSS rppd w=6u l=81u b=0  $ 270 uA sets the ring common mode near 0.95 V
xload4 R4 VSS VSS rppd w=6u l=81u b=0  $ matches xload0
xload8 R8 VSS VSS rppd w=6u l=81u b=0  $ matches xload0
xload12 R12 VSS VSS rppd w=6u l=81u b=0  $ matches xload0
xload16 R16 VSS VSS rppd w=6u l=81u b=0  $ matches xload0
xload20 R20 VSS VSS rppd w=6u l=81u b=0  $ matches xload0
xload24 R24 VSS VSS rppd w=6u l=81u b=0  $ matches xload0
xload28 R28 VSS VSS rppd w=6u l=81u b=0  $ matches xload0

* interpolation ring, closed from R31 onto R0 like every other segment
xring0 R0 R1 VSS rppd w=2u l=36.7u b=0  $ three interpolated nodes between folder outputs
xring1 R1 R2 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring2 R2 R3 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring3 R3 R4 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring4 R4 R5 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring5 R5 R6 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring6 R6 R7 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring7 R7 R8 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring8 R8 R9 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring9 R9 R10 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring10 R10 R11 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring11 R11 R12 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring12 R12 R13 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring13 R13 R14 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring14 R14 R15 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring15 R15 R16 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring16 R16 R17 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring17 R17 R18 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring18 R18 R19 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring19 R19 R20 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring20 R20 R21 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring21 R21 R22 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring22 R22 R23 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring23 R23 R24 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring24 R24 R25 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring25 R25 R26 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring26 R26 R27 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring27 R27 R28 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring28 R28 R29 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring29 R29 R30 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring30 R30 R31 VSS rppd w=2u l=36.7u b=0  $ matches xring0
xring31 R31 R0 VSS rppd w=2u l=36.7u b=0  $ matches xring0

.ends trafold_core
