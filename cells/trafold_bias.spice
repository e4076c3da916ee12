* trafold_bias

.subckt trafold_bias IBIAS VBP VBPC VDDA VSS

* reference unit, diode-connected through its cascode
* same devices as every tail unit, so the mirror copies Vsd as well as Vsg
xm1 source VBP VDDA VDDA sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ one tail unit, so the copies match in Vsg
xm2 IBIAS VBPC source VDDA sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ one cascode unit, so the copies match in Vsd

* gate filter into the long VBP net
xr1 IBIAS VBP VSS rppd w=1u l=10u  $ gate filter, 2.6 kohm into the decoupling

* copy into the NMOS mirror
* no cascode here, so VBPC never feeds back on its own source current
xm3 mirror VBP VDDA VDDA sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ one unit, 20 uA into the NMOS mirror
xm4 mirror mirror VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long L for matching, half of the 20 uA
xm5 mirror mirror VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long L for matching, half of the 20 uA
* half of xm4 and xm5, 10 uA into the cascode diode
xm6 VBPC mirror VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ one half of the mirror, 10 uA

* cascode gate
* same L as the unit source so Vsg tracks Vsat plus Vsg of the cascode over corners,
* leaving the unit source about 100 mV above saturation
xm7 VBPC VBPC VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ W/L 2 at 10 uA sets VBPC about Vsat below the unit gate

* decoupling to VDDA
xc1 VDDA VBP cap_cmim w=30u l=30u  $ about 1.3 pF, holds VBP against tail kickback
xc2 VDDA VBPC cap_cmim w=30u l=30u  $ about 1.3 pF, holds VBPC against tail kickback

.ends trafold_bias
