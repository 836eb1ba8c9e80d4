ota_loop_s6   differential loop margin in the closed loop of section 6
* ============================================================
*  ota_loop_s6.sp   OTA loop margin, section 6 with its load
* ============================================================

.include $ROOT/build/arcpf/sections.param

Vdd vdd 0 {vdd}
Xdut inp inn outp outn vdd 0 ota

* feedback Rp and Cp of section 6, broken at the OTA inputs
Rpp outp fbp {rz6}
Cpp outp fbp {cp6}
Rpn outn fbn {rz6}
Cpn outn fbn {cp6}
Vbp inp fbp dc 0 ac 0
Vbn inn fbn dc 0 ac 0
Ibp 0 inp dc 0 ac 0
Ibn 0 inn dc 0 ac 0

* input network Rz and Cz of section 6 to the driving stage
Rzp inp vs {rz6}
Czp inp vs {cz6}
Rzn inn vs {rz6}
Czn inn vs {cz6}

* source level at the trip point of the unit inverter
.include $ROOT/build/benches/replica.inc
Xtrip trip vdd 0 trip_replica
Es vs 0 trip 0 1

* load, the input network of section 1, whose inputs are virtual grounds
Rlp outp vs {rz1}
Clp outp vs {cz1}
Rln outn vs {rz1}
Cln outn vs {cz1}

.control
set loop_sign = -1
.include $ROOT/benches/loop.inc

if loop_ok
  let pm_deg  = loop_pm
  let ugf_mhz = loop_ugf / 1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "ota_loop_s6: $&loop_count unity crossings, low-frequency phase $&loop_phase_low deg, no margin figure"
end
.endc

.end
