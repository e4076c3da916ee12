* trafold_comparator

.subckt trafold_comparator INP INN CLK Q VBP VBPC VDDA VDDD VSS

* preamplifier tails, one bias unit for each side
xtailp unitp VBP VDDA VDDA sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ one tail unit, 20 uA
xcascodep SOURCEP VBPC unitp VDDA sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ one cascode unit
xtailn unitn VBP VDDA VDDA sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ matches xtailp
xcascoden SOURCEN VBPC unitn VDDA sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ matches xcascodep

* Split the tail and join the two sources through a resistor. Each source then follows its own
* gate in part, which takes a tenth off the input capacitance (77 to 69 fF) for a tenth of the gain.
xdegenerate SOURCEP SOURCEN VDDA rppd w=1u l=3.85u $ about 1 kohm

* input pair, each device in its own n-well tied to its source
xinp DP INP SOURCEP SOURCEP sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 20 um2, about 69 fF per input
xinn DN INN SOURCEN SOURCEN sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ matches xinp

* drain cascodes keep the Miller charge of the pair off the ring
xcascp OUTP SHARED DP DP sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ small well on DP for a fast recovery
xcascn OUTN SHARED DN DN sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches xcascp

* loads and shared common-mode resistor
xloadp OUTP SHARED VSS rppd w=1u l=76.9u $ 20 kohm, gain 4 to 4.8, output pole near 1 ns
xloadn OUTN SHARED VSS rppd w=1u l=76.9u $ matches xloadp
xshared SHARED VSS VSS rppd w=2u l=46.2u $ 6 kohm, output common mode 0.57 to 0.73 V

* swing clamp and output filter
xclampp OUTN OUTN OUTP OUTP sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds a switched preamplifier to about 0.5 V differential
xclampn OUTP OUTP OUTN OUTN sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xclampp
xfilterp OUTP VSS cap_cmim w=3.65u l=3.65u $ 20 fF against the latch kickback at fast
xfiltern OUTN VSS cap_cmim w=3.65u l=3.65u $ matches xfilterp

* StrongARM latch
xclk TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ decision in 0.7 ns at slow
xlatp SP OUTN TAIL VSS sg13_lv_nmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ latch offset over gain about 1.2 mV
xlatn SN OUTP TAIL VSS sg13_lv_nmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ matches xlatp
xregn1 LN LP SP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration
xregn2 LP LN SN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xregn1
xregp1 LN LP VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration
xregp2 LP LN VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xregp1
xrst1 LN CLK VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets well inside the low phase
xrst2 LP CLK VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xrst1

* Equalize the stack nodes instead of pulling them to VDDD. They then rise only to about
* VDDD - Vt through the regeneration devices, which halves the reset kick on the latch gates.
xequal SP CLK SN VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the previous decision from the stack

* Buffer the latch outputs so that the set-reset state does not load them unequally,
* which would otherwise favour the previous decision by several millivolts.
xbufn1n LNB LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on the latch node
xbufn1p LNB LN VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the latch node
xbufn2n SETB LNB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one NAND input
xbufn2p SETB LNB VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives one NAND input
xbufp1n LPB LP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xbufn1n
xbufp1p LPB LP VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xbufn1p
xbufp2n RESETB LPB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xbufn2n
xbufp2p RESETB LPB VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xbufn2p

* NAND set-reset latch
xsetp1 Q SETB VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one flip-flop and 10 fF of wire
xsetp2 Q QB VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xsetp1
xsetn1 Q SETB setstack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one flip-flop and 10 fF of wire
xsetn2 setstack QB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xsetn1
xresetp1 QB RESETB VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xsetp1
xresetp2 QB Q VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xsetp1
xresetn1 QB RESETB resetstack VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xsetn1
xresetn2 resetstack Q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xsetn1

* Short the preamplifier outputs once the latch has decided, until the next reset. The
* preamplifier then starts every low phase from balance, so a full-scale input in one cycle
* cannot hold its output against 1 mV in the next.
xdonep1 donemiddle LNB VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR of the buffered latch nodes
xdonep2 DONEB LPB donemiddle VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xdonep1
xdonen1 DONEB LNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal load on LNB and LPB
xdonen2 DONEB LPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xdonen1
xdoneinvn DONE DONEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the NMOS of the equalizer
xdoneinvp DONE DONEB VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the NMOS of the equalizer
xequaln OUTP DONE OUTN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a few kohm against the 20 kohm loads
xequalp OUTP DONEB OUTN VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ conducts at the high output

.ends trafold_comparator
