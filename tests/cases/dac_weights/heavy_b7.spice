* ============================================================
*  heavy_b7.spice   sar_dac with bit 7 one unit heavy
* ============================================================
* The ideal stand-in with 129 units on b7 and its ports in another
* order, as an extraction may give them.
.subckt sar_dac vss bt b0 b1 b2 b3
+ b4 b5 b6 b7 top

* Plates
C7  top b7 1192.605f
C6  top b6 591.68f
C5  top b5 295.84f
C4  top b4 147.92f
C3  top b3 73.96f
C2  top b2 36.98f
C1  top b1 18.49f
C0  top b0 9.245f
Ct  top bt 9.245f

* Parasitics
Cpar top vss 50f
Cb7  b7  vss 20f
Cb6  b6  vss 20f
Cb5  b5  vss 20f
Cb4  b4  vss 20f
Cb3  b3  vss 20f
Cb2  b2  vss 20f
Cb1  b1  vss 20f
Cb0  b0  vss 20f
Cbt  bt  vss 20f
Cb76 b7  b6  5f
.ends sar_dac
