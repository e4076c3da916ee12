* trafold_bias

.subckt trafold_bias IBIAS VBP VBPC VBCAS VBN VDDA VSS

* reference unit, diode-connected through its cascode
* same devices as every tail unit, so the mirror copies Vsd as well as Vsg
xm1 source VBP VDDA VDDA sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ one tail unit, so the copies match in Vsg
xm2 IBIAS VBPC source VDDA sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ one cascode unit, so the copies match in Vsd

* gate filter into the long VBP net
xr1 IBIAS VBP VSS rppd w=1u l=10u  $ gate filter, 2.6 kohm into the decoupling

* copy into the NMOS mirror
* no cascode here, so VBPC never feeds back on its own source current
xm3 mirror VBP VDDA VDDA sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ matches xm1, 20 uA into the NMOS mirror
xm4 mirror mirror VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long L for matching, half of the 20 uA
xm5 mirror mirror VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches xm4
xm6 VBPC mirror VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches xm4, 10 uA into the cascode diode

* tail cascode gate
* long L so that Vsg tracks Vsat plus Vsg of the cascode over corners, leaving the unit
* source about 150 mV above saturation
xm7 VBPC VBPC VDDA VDDA sg13_hv_pmos w=3.5u l=2u as=1.19p ad=1.19p ps=7.68u pd=7.68u  $ sets VBPC about Vsat below the unit gate

* output cascode gate
* VBCAS is a unit current into rppd, so the summing nodes track the ring common mode,
* which is also a bias current into rppd
xm8 cascode_source VBP VDDA VDDA sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ matches xm1
xm9 VBCAS VBPC cascode_source VDDA sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ matches xm2
xr2 VBCAS VSS VSS rppd w=2u l=240u  $ about 31 kohm, VBCAS near 0.62 V

* sink gate
xm10 sink_source VBP VDDA VDDA sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ matches xm1
xm11 VBN VBPC sink_source VDDA sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ matches xm2
xm12 VBN VBN VSS VSS sg13_hv_nmos w=16u l=20u as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ one ninth of a sink, so each sink takes 180 uA

* decoupling to VDDA
xc1 VDDA VBP cap_cmim w=30u l=30u  $ about 1.3 pF, holds VBP against tail kickback
xc2 VDDA VBPC cap_cmim w=30u l=30u  $ about 1.3 pF, holds VBPC against tail kickback

* decoupling to VSS
xc3 VBCAS VSS cap_cmim w=30u l=30u  $ about 1.3 pF, holds VBCAS against the summing-node steps

.ends trafold_bias
