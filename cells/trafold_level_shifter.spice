* trafold_level_shifter

.subckt trafold_level_shifter IN OUT OUTB VDDA VDDD VSS

* input inverter on VDDD
xmn1 inb IN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum thin-oxide inverter
* 2x the NMOS for a centred trip point
xmp1 inb IN VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the NMOS for a centred trip point

* pull-downs
* wide because the gate sees only 1.08 V at the slow corners, so each must
* overpower a cross-coupled PMOS at 3.63 V
xmn2 inb_hv IN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ overpowers a cross-coupled PMOS at 3.63 V with 1.08 V on its gate
xmn3 in_hv inb VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ overpowers a cross-coupled PMOS at 3.63 V with 1.08 V on its gate

* cross-coupled loads
* narrow and long to lose the fight against the pull-downs
xmp2 inb_hv in_hv VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ narrow and long, so it loses to the pull-down
xmp3 in_hv inb_hv VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ narrow and long, so it loses to the pull-down

* output buffers
* sized for the 19 mm of ladder switch gate on an offset OUTB, about 30 ns at slow_cold
xmn4 OUT inb_hv VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ charges 19 mm of switch gate in 30 ns
xmp4 OUT inb_hv VDDA VDDA sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ charges 19 mm of switch gate in 30 ns
xmn5 OUTB in_hv VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ charges 19 mm of switch gate in 30 ns
xmp5 OUTB in_hv VDDA VDDA sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ charges 19 mm of switch gate in 30 ns

.ends trafold_level_shifter
