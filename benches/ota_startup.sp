ota_startup   supply ramp and common-mode kicks in section 1 feedback
* ============================================================
*  ota_startup.sp   OTA start-up and common-mode recovery
* ============================================================

.param tramp = 2u
.param ikick = 5m

* supply ramp for the transient, full supply for the operating point
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* source level at the trip point of the unit inverter
.include $ROOT/build/benches/replica.inc
Xtrip trip vdd 0 trip_replica
Es vs 0 trip 0 1

* section 1 feedback network
Xdut inp inn outp outn vdd 0 ota
Rip vs inp 20k
Rin vs inn 20k
Rfp outp inp 20k
Rfn outn inn 20k
Cfp outp inp 0.414p
Cfn outn inn 0.414p
Clp outp 0 5p
Cln outn 0 5p

* common-mode kicks, up then down
Ikp 0 outp pwl(0 0 8u 0 8.01u {ikick} 8.2u {ikick} 8.21u 0 14u 0 14.01u {-ikick} 14.2u {-ikick} 14.21u 0)
Ikn 0 outn pwl(0 0 8u 0 8.01u {ikick} 8.2u {ikick} 8.21u 0 14u 0 14.01u {-ikick} 14.2u {-ikick} 14.21u 0)

.control
op
let qp = v(outp)
let qn = v(outn)
set qpv = $&qp
set qnv = $&qn

* The default trapezoidal method at 5 ns still catches the cm_limit_cycle
* case, which Gear at 10 ns hid.
tran 5n 22u 0 5n uic
let devp = abs(v(outp) - $qpv)
let devn = abs(v(outn) - $qnv)
let dev = (devp + devn + abs(devp - devn)) / 2
meas tran dev_max max dev from=20u to=22u
let settle_mv = dev_max * 1e3
echo "settle_mv = $&settle_mv"
.endc

.end
