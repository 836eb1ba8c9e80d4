ota_op   quiescent supply current
* ============================================================
*  ota_op.sp   OTA quiescent supply current
* ============================================================

Vdd vdd 0 {vdd}
Xdut inp inn outp outn vdd 0 ota

* DC point held by the feedback inductors
Lfp outp inp 1e6
Lfn outn inn 1e6
Clp outp 0 5p
Cln outn 0 5p

.control
op
let idd = -i(Vdd) * 1e3
echo "idd_ma = $&idd"
.endc

.end
