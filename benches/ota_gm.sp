ota_gm   differential transconductance at 1 kHz
* ============================================================
*  ota_gm.sp   OTA differential transconductance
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

* differential drive, vid = v(inp) - v(inn)
Cip sp inp 1
Cin sn inn 1
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180

* outputs shorted to AC ground through ammeters
Cop outp mp 1
Con outn mn 1
Vmp mp 0 dc 0
Vmn mn 0 dc 0

.control
ac lin 1 1e3 1e3
* differential output current (i(outp) - i(outn)) / 2 over vid
let gm = mag((i(Vmp) - i(Vmn)) / (2 * (v(inp) - v(inn))))
let gm_ms = gm * 1e3
echo "gm_ms = $&gm_ms"
.endc

.end
