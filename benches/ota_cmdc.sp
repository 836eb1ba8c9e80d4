ota_cmdc   common-mode operating points in section 1 feedback
* ============================================================
*  ota_cmdc.sp   OTA common-mode operating points
* ============================================================

Vdd vdd 0 {vdd}

* source level at the trip point of the unit inverter
.include $ROOT/build/benches/replica.inc
Xtrip trip vdd 0 trip_replica
Es vs 0 trip 0 1

* section 1 feedback, both outputs forced to one level
Xdut inp inn outp outn vdd 0 ota
Rip vs inp 20k
Rin vs inn 20k
Rfp force inp 20k
Rfn force inn 20k
Vforce force 0 0.9
Vmp force outp 0
Vmn force outn 0

.control
* The current that the OTA drives into its forced outputs must change
* sign once, falling through zero at its operating point. Every further
* pair of crossings is another common-mode state a supply ramp can find.
let top = @vdd[dc] - 0.03
dc Vforce 0.03 $&top 0.01
let drive = i(Vmp) + i(Vmn)
let count = length(drive)
let index = 1
let crossings = 0
while index < count
  if drive[index] * drive[index - 1] le 0
    let crossings = crossings + 1
    let level = v(force)[index]
    echo "ota_cmdc: drive changes sign at $&level V"
  end
  let index = index + 1
end
echo "cm_crossings = $&crossings"
.endc

.end
