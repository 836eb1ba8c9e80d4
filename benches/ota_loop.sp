ota_loop   differential loop margin in the section 1 feedback network
* ============================================================
*  ota_loop.sp   OTA loop margin, section 1 network
* ============================================================

Vdd vdd 0 {vdd}
Xdut inp inn outp outn vdd 0 ota

* feedback Rp and Cp, broken at the OTA inputs
Rpp outp fbp 20k
Cpp outp fbp 0.414p
Rpn outn fbn 20k
Cpn outn fbn 0.414p
Vbp inp fbp dc 0 ac 0
Vbn inn fbn dc 0 ac 0
Ibp 0 inp dc 0 ac 0
Ibn 0 inn dc 0 ac 0

* input network Rz and Cz to the source
Rzp inp vs 20k
Czp inp vs 0.897p
Rzn inn vs 20k
Czn inn vs 0.897p

* source level at the trip point of the unit inverter
.include $ROOT/build/benches/replica.inc
Xtrip trip vdd 0 trip_replica
Es vs 0 trip 0 1

* section load
Clp outp 0 5p
Cln outn 0 5p

.control
set loop_sign = -1
.include $ROOT/benches/loop.inc

if loop_ok
  let pm_deg  = loop_pm
  let ugf_mhz = loop_ugf / 1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "ota_loop: $&loop_count unity crossings, low-frequency phase $&loop_phase_low deg, no margin figure"
end
.endc

.end
