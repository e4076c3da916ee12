* trafold_clock_driver

.subckt trafold_clock_driver CLK CLKL VDDD VSS

* first stage
xfirstn MIDDLE CLK VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ about 70 fF on the CLK pin
xfirstp MIDDLE CLK VDDD VDDD sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u $ twice the NMOS for equal edges

* output stage
xlastn CLKL MIDDLE VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ fanout 4 into 0.85 pF, 130 ps at slow
xlastp CLKL MIDDLE VDDD VDDD sg13_lv_pmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u $ twice the NMOS for equal edges

.ends trafold_clock_driver
