* ============================================================
*  ideal.spice   ideal sar_dac of plain capacitors
* ============================================================
* One unit is 9.245 fF. The top plate has 50 fF to vss, each bottom
* plate 20 fF to vss, and b7 couples 5 fF to b6. None of the bottom-plate
* parasitics may show in a figure.
.subckt sar_dac top b7 b6 b5 b4 b3 b2 b1 b0 bt vss

* Plates
C7  top b7 1183.36f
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
