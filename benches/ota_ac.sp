ota_ac   open-loop differential gain, phase and CMRR
* ============================================================
*  ota_ac.sp   OTA open-loop gain, phase and CMRR
* ============================================================

Vdd vdd 0 {vdd}

* differential drive
Xdm inp1 inn1 outp1 outn1 vdd 0 ota
Lfp1 outp1 inp1 1e6
Lfn1 outn1 inn1 1e6
Cip1 sp inp1 1
Cin1 sn inn1 1
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Clp1 outp1 0 5p
Cln1 outn1 0 5p

* common-mode drive
Xcm inp2 inn2 outp2 outn2 vdd 0 ota
Lfp2 outp2 inp2 1e6
Lfn2 outn2 inn2 1e6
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

* a positive-feedback sign error voids the gain figure
if abs(phase_deg - 180) le 10
  echo "gain_db = $&gain_db"
end

ac lin 1 1e5 1e5
let adm = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
let acm = (v(outp2) + v(outn2)) / (v(inp2) + v(inn2))
let cmrr_db = db(adm) - db(acm)
echo "cmrr_db = $&cmrr_db"
.endc

.end
