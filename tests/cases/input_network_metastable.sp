* Known network in place of the converter for the input bench
* 20 pF and 100 kohm at VIN, and 10 pF behind 1 kohm, which shows 7.17 pF at 10 MHz and
* 0.25 pF at 100 MHz
cin VIN 0 20p
rin VIN 0 100k
rseries VIN series 1k
cseries series 0 10p

* 3.3 mA from VDDA, 100 uA from VDDD, 613.5 uA through the ladder, IBIAS at 3.1 V
rvdda VDDA 0 1k
rvddd VDDD 0 12k
rladder VREFP VREFN 2k
rbias VDDA IBIAS 10k

* latch outputs at a rail, but FINE3 held at VDDD/2
rfine0 FINE0 0 1k
rfine1 FINE1 0 1k
rfine2 FINE2 0 1k
rfine3 FINE3 0 1
rfine3_top VDDD FINE3 1
rfine4 FINE4 0 1k
rfine5 FINE5 0 1k
rfine6 FINE6 0 1k
rfine7 FINE7 0 1k
rfine8 FINE8 0 1k
rfine9 FINE9 0 1k
rfine10 FINE10 0 1k
rfine11 FINE11 0 1k
rfine12 FINE12 0 1k
rfine13 FINE13 0 1k
rfine14 FINE14 0 1k
rfine15 FINE15 0 1k
rcoarse0 COARSE0 0 1k
rcoarse1 COARSE1 0 1k
rcoarse2 COARSE2 0 1k
