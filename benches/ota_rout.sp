ota_rout   differential output resistance at 1 kHz
* ============================================================
*  ota_rout.sp   OTA differential output resistance
* ============================================================

Vdd vdd 0 {vdd}
Xdut inp inn outp outn vdd 0 ota

* source level at the trip point of the unit inverter
.include $ROOT/build/benches/replica.inc
Xtrip trip vdd 0 trip_replica
Es vs 0 trip 0 1

* DC point halfway between each output and the trip point
Rfp outp inp 1e9
Rfn outn inn 1e9
Rsp vs inp 1e9
Rsn vs inn 1e9

* inputs at AC ground
Cip inp 0 1
Cin inn 0 1

* 1 A from outn to outp, so v(outp) - v(outn) is the differential
* output impedance
Itp 0 outp dc 0 ac 1
Itn 0 outn dc 0 ac 1 180

.control
ac lin 1 1e3 1e3
* The real part of the admittance leaves out the output and Miller
* capacitance, so the figure stays a resistance as the poles move down.
let admittance = 1 / (v(outp) - v(outn))
let rout_kohm = 1e-3 / real(admittance)
echo "rout_kohm = $&rout_kohm"
.endc

.end
