ota_cmloop   common-mode loop margin in section 1 feedback
* ============================================================
*  ota_cmloop.sp   common-mode loop margin, section 1 with its load
* ============================================================
* Run by benches/ota_cmloop.sh, which writes cmbrk.spice (the OTA with
* its averaging gates brought out) and cmloop_header.spice beside it.
* The loop is broken at the output node, driven the same way on both
* sides (loop_sign = 1) so that the differential loop is not excited.
* The OTA's output pins (fbp, fbn) keep group C, the Miller capacitors
* and section 2's input network; the averaging gates and the feedback Rp
* and Cp move to the other side of the break (inp, inn). Every path of
* the common-mode loop, inside the cell through cmo and outside through
* the section's network to the inputs, then runs through the break.

.include cmloop_header.spice
.include cmbrk.spice
.include $ROOT/build/arcpf/sections.param

Vdd vdd 0 {vdd}
Xdut sp sn fbp fbn vdd 0 inp inn ota_cmbrk

* break at the output: loop side inp and inn, output pins fbp and fbn
Vbp inp fbp dc 0 ac 0
Vbn inn fbn dc 0 ac 0
Ibp 0 inp dc 0 ac 0
Ibn 0 inn dc 0 ac 0

* feedback Rp and Cp of section 1
Rpp inp sp {rz1}
Cpp inp sp {cp1}
Rpn inn sn {rz1}
Cpn inn sn {cp1}

* input network Rz and Cz of section 1 to the driving stage
Rzp sp vs {rz1}
Czp sp vs {cz1}
Rzn sn vs {rz1}
Czn sn vs {cz1}

* source level at the trip point of the unit inverter
.include $ROOT/build/benches/replica.inc
Xtrip trip vdd 0 trip_replica
Es vs 0 trip 0 1

* load, the input network of section 2, whose inputs are virtual grounds
Rlp fbp vs {rz2}
Clp fbp vs {cz2}
Rln fbn vs {rz2}
Cln fbn vs {cz2}

.control
set num_threads = 1
set loop_sign = 1
.include $ROOT/benches/loop.inc

if loop_ok
  let pm_deg  = loop_pm
  let ugf_mhz = loop_ugf / 1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "ota_cmloop: $&loop_count unity crossings, low-frequency phase $&loop_phase_low deg, no margin figure"
end
.endc

.end
