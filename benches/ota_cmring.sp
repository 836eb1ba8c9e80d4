ota_cmring   common-mode ringing after a kick in section 1 feedback
* ============================================================
*  ota_cmring.sp   common-mode step response, section 1 with its load
* ============================================================
* The transient side of the common-mode loop margin (ota_cmloop): the
* same network, closed, with a 1 ns current kick into both outputs at
* 10 ns. It prints the number of extrema of the output common mode that
* exceed 10 % of the largest (ring_count; 1 is a step with no visible
* ring), the ringing period from the first to the third zero crossing of
* the common-mode deviation (ring_period, only where there are three),
* the largest common-mode deviation (cm_mv), and the
* largest output difference (dm_mv), which stays near zero when the kick
* excites only the common-mode loop. The step is 20 ps, so a ring at a
* few hundred megahertz is resolved.

.include $ROOT/build/arcpf/sections.param
.param ikick = 20u

Vdd vdd 0 {vdd}
Xdut sp sn outp outn vdd 0 ota

* feedback Rp and Cp of section 1
Rpp outp sp {rz1}
Cpp outp sp {cp1}
Rpn outn sn {rz1}
Cpn outn sn {cp1}

* input network Rz and Cz of section 1 to the driving stage
Rzp sp vs {rz1}
Czp sp vs {cz1}
Rzn sn vs {rz1}
Czn sn vs {cz1}

* source level at the trip point of the unit inverter
.include $ROOT/build/benches/replica.inc
Xtrip trip vdd 0 trip_replica
Es vs 0 trip 0 1

* load, the input network of section 2
Rlp outp vs {rz2}
Clp outp vs {cz2}
Rln outn vs {rz2}
Cln outn vs {cz2}

* the same kick into both outputs
Ikp 0 outp pulse(0 {ikick} 10n 0.1n 0.1n 1n 1)
Ikn 0 outn pulse(0 {ikick} 10n 0.1n 0.1n 1n 1)

.control
set num_threads = 1
op
let q = (v(outp) + v(outn)) / 2
set qv = $&q
tran 20p 110n 0 20p
let cm = (v(outp) + v(outn)) / 2 - $qv
let dm = v(outp) - v(outn)
linearize cm dm
let size  = length(cm)
let first = floor(11.2e-9 / 20e-12)
let tail  = cm[first, size - 1]
let peak  = vecmax(abs(tail))
let slope = tail[1, length(tail) - 1] - tail[0, length(tail) - 2]
let rise  = slope gt 0
let turns = abs(rise[1, length(rise) - 1] - rise[0, length(rise) - 2])
let big   = abs(tail[1, length(tail) - 2]) gt (0.1 * peak)
let ring_count = mean(turns * big) * length(turns)
let dm_mv = vecmax(abs(dm)) * 1e3
let cm_mv = peak * 1e3
echo "ring_count = $&ring_count"
echo "cm_mv = $&cm_mv"
echo "dm_mv = $&dm_mv"
meas tran ring_period trig cm val=0 td=11.2n cross=1 targ cm val=0 td=11.2n cross=3
.endc

.end
