ota_ac   open-loop differential gain, phase and CMRR
* ============================================================
*  ota_ac.sp   OTA open-loop gain, phase and CMRR
* ============================================================

Vdd vdd 0 {vdd}

* source level at the trip point of the unit inverter
.include $ROOT/build/benches/replica.inc
Xtrip trip vdd 0 trip_replica
Es vs 0 trip 0 1

* Each input is held at DC halfway between its output and the trip
* point through 1 Gohm, and driven at AC through 1 F.

* differential drive
Xdm inp1 inn1 outp1 outn1 vdd 0 ota
Rfp1 outp1 inp1 1e9
Rfn1 outn1 inn1 1e9
Rsp1 vs inp1 1e9
Rsn1 vs inn1 1e9
Cip1 sp inp1 1
Cin1 sn inn1 1
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Clp1 outp1 0 5p
Cln1 outn1 0 5p

* common-mode drive
Xcm inp2 inn2 outp2 outn2 vdd 0 ota
Rfp2 outp2 inp2 1e9
Rfn2 outn2 inn2 1e9
Rsp2 vs inp2 1e9
Rsn2 vs inn2 1e9
Cip2 sc inp2 1
Cin2 sc inn2 1
Vsc sc 0 dc 0 ac 1
Clp2 outp2 0 5p
Cln2 outn2 0 5p


.control
ac lin 1 1e3 1e3
let adm = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
let gain_db = db(adm)
let phase_deg = cph(adm) * 180 / pi
let phase_deg = phase_deg - 360 * floor(phase_deg / 360)
echo "phase_deg = $&phase_deg"

* sign of the differential gain, read below the dominant pole
ac lin 1 10 10
let adm = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
let sign_deg = cph(adm) * 180 / pi
let sign_deg = sign_deg - 360 * floor(sign_deg / 360)
echo "sign_deg = $&sign_deg"

* A positive-feedback sign error voids the gain figure. The Miller pole
* lies as low as 2.4 kHz at the cold corners, so the sign is judged at 10 Hz.
if abs(sign_deg - 180) le 10
  let gain_db = ac1.gain_db
  echo "gain_db = $&gain_db"
end

ac lin 1 1e5 1e5
let adm = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
let acm = (v(outp2) + v(outn2)) / (v(inp2) + v(inn2))
let cmrr_db = db(adm) - db(acm)
echo "cmrr_db = $&cmrr_db"

* open-loop response for the datasheet plot
ac dec 20 10 1e9
let adm = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
let bode_db = db(adm)
let bode_deg = cph(adm) * 180 / pi
wrdata ota_ac_bode.txt bode_db bode_deg
.endc

.end
