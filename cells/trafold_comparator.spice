* trafold_comparator

.subckt trafold_comparator INP INN CLK Q VBP VBPC VDDA VDDD VSS

* preamplifier tail, three bias units
* One m=3 device stands for three units: the model divides its mismatch sigma by sqrt(m), and the ramp runs faster.
xtail unit VBP VDDA VDDA sg13_hv_pmos w=20u l=1u m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; three bias units, 60 uA
xcasc COMMON VBPC unit VDDA sg13_hv_pmos w=20u l=0.5u m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; three cascode units

* input pair in its own n-well
xinp DP INP COMMON COMMON sg13_hv_pmos w=90u l=0.6u ng=10 as=19.8p ad=17.1p ps=112.4u pd=93.8u ; pair offset 0.87 mV sigma, 94 fF per input
xinn DN INN COMMON COMMON sg13_hv_pmos w=90u l=0.6u ng=10 as=19.8p ad=17.1p ps=112.4u pd=93.8u ; matches xinp

* Drain cascodes cut the Miller load on the ring. Their gates sit on SHARED, a quiet
* node about 0.2 V above ground, which leaves the pair 0.4 V of drain headroom.
xcascp OUTP SHARED DP DP sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; Vsg about 0.75 V at 30 uA
xcascn OUTN SHARED DN DN sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matches xcascp

* loads and shared common-mode resistor
xloadp OUTP SHARED VSS rppd w=1u l=54u ; sets gain, 400 mV drop at 30 uA
xloadn OUTN SHARED VSS rppd w=1u l=54u ; matches xloadp
xshared SHARED VSS VSS rppd w=2u l=29.5u ; common-mode share, keeps a switched output below 1.2 V

* StrongARM latch
xclk TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; decision in 0.7 ns at slow
xlatp SP OUTN TAIL VSS sg13_lv_nmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; latch offset over gain about 0.7 mV
xlatn SN OUTP TAIL VSS sg13_lv_nmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; matches xlatp
xregn1 LN LP SP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
xregn2 LP LN SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xregn1
xregp1 LN LP VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
xregp2 LP LN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xregp1
xrst1 LN CLK VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; resets well inside the low phase
xrst2 LP CLK VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; resets well inside the low phase
xrst3 SP CLK VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the stack node
xrst4 SN CLK VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the stack node

* Buffer the latch outputs so that the set-reset state does not load them unequally,
* which would otherwise favour the previous decision by several millivolts.
xbufn1n LNB LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on the latch node
xbufn1p LNB LN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the latch node
xbufn2n SETB LNB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one NAND input
xbufn2p SETB LNB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives one NAND input
xbufp1n LPB LP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on the latch node
xbufp1p LPB LP VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the latch node
xbufp2n RESETB LPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one NAND input
xbufp2p RESETB LPB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives one NAND input

* NAND set-reset latch
xsetp1 Q SETB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one flip-flop and 10 fF of wire
xsetp2 Q QB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one flip-flop and 10 fF of wire
xsetn1 Q SETB setstack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one flip-flop and 10 fF of wire
xsetn2 setstack QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one flip-flop and 10 fF of wire
xresetp1 QB RESETB VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one flip-flop and 10 fF of wire
xresetp2 QB Q VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one flip-flop and 10 fF of wire
xresetn1 QB RESETB resetstack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one flip-flop and 10 fF of wire
xresetn2 resetstack Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one flip-flop and 10 fF of wire

.ends trafold_comparator
