ota_op   quiescent supply current
* ============================================================
*  ota_op.sp   OTA quiescent supply current
* ============================================================

Vdd vdd 0 {vdd}
Xdut inp inn outp outn vdd 0 ota

Clp outp 0 5p
Cln outn 0 5p

* source level at the trip point of the unit inverter
.include $ROOT/build/benches/replica.inc
Xtrip trip vdd 0 trip_replica
Es vs 0 trip 0 1

* Each input sits halfway between its output and the trip point. With
* the outputs tied straight to the inputs the common mode has more than
* one operating point, and with this divider it has one.
Rfp outp inp 1e9
Rfn outn inn 1e9
Rsp vs inp 1e9
Rsn vs inn 1e9

.control
op
let idd = -i(Vdd) * 1e3
echo "idd_ma = $&idd"

* trip point of the unit inverter and the output common mode
let trip_v   = v(trip)
let out_cm_v = (v(outp) + v(outn)) / 2
echo "trip_v = $&trip_v"
echo "out_cm_v = $&out_cm_v"
.endc

.end
