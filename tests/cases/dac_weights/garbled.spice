* ============================================================
*  garbled.spice   sar_dac with an unclosed value on C3
* ============================================================
.subckt sar_dac top b7 b6 b5 b4 b3 b2 b1 b0 bt vss
C7  top b7 1183.36f
C6  top b6 591.68f
C5  top b5 295.84f
C4  top b4 147.92f
C3  top b3 {8 * 9.245f
C2  top b2 36.98f
C1  top b1 18.49f
C0  top b0 9.245f
Ct  top bt 9.245f
Cpar top vss 50f
.ends sar_dac
