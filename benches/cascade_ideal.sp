cascade_ideal   six ideal sections, order 6 1 2 3 4 5, IRR
* ============================================================
*  cascade_ideal.sp   ideal-amplifier cascade of the six sections
* ============================================================
* Section values come from sections.param, written from
* blocks/arcpf/sections.csv next to this deck's run.

.include sections.param

* One section with ideal inverting amplifiers. Each virtual-ground node
* takes Rz from its own phase and Cz from the phase 90 degrees behind.
* kcp scales the Cp of the I+ path alone, so one Cp can be doubled.
.subckt ideal_section ip qp in qn oip oqp oin oqn r=20k cz=1p cp=1p kcp=1
Rzip ip  vip {r}
Czip qn  vip {cz}
Rzqp qp  vqp {r}
Czqp ip  vqp {cz}
Rzin in  vin {r}
Czin qp  vin {cz}
Rzqn qn  vqn {r}
Czqn in  vqn {cz}

Eip  oip 0 vip 0 -1e7
Eqp  oqp 0 vqp 0 -1e7
Ein  oin 0 vin 0 -1e7
Eqn  oqn 0 vqn 0 -1e7

Rpip oip vip {r}
Cpip oip vip {cp * kcp}
Rpqp oqp vqp {r}
Cpqp oqp vqp {cp}
Rpin oin vin {r}
Cpin oin vin {cp}
Rpqn oqn vqn {r}
Cpqn oqn vqn {cp}
.ends ideal_section

* cascade in order 6 1 2 3 4 5, one copy a sequence
.subckt cascade ip qp in qn oip oqp oin oqn
X6 ip  qp  in  qn  a1 b1 c1 d1 ideal_section r={rz6} cz={cz6} cp={cp6 * kall6} kcp={kone6}
X1 a1  b1  c1  d1  a2 b2 c2 d2 ideal_section r={rz1} cz={cz1} cp={cp1}
X2 a2  b2  c2  d2  a3 b3 c3 d3 ideal_section r={rz2} cz={cz2} cp={cp2}
X3 a3  b3  c3  d3  a4 b4 c4 d4 ideal_section r={rz3} cz={cz3} cp={cp3}
X4 a4  b4  c4  d4  a5 b5 c5 d5 ideal_section r={rz4} cz={cz4} cp={cp4}
X5 a5  b5  c5  d5  oip oqp oin oqn ideal_section r={rz5} cz={cz5} cp={cp5} kcp={kone5}
.ends cascade

.param kone6 = 1 kall6 = 1 kone5 = 1

* wanted sequence, phases 0 90 180 270
Vwi wi 0 dc 0 ac 1 0
Vwq wq 0 dc 0 ac 1 90
Vwn wn 0 dc 0 ac 1 180
Vwm wm 0 dc 0 ac 1 270
Xwanted wi wq wn wm woi woq won wom cascade

* image sequence, phases 0 270 180 90
Vmi mi 0 dc 0 ac 1 0
Vmq mq 0 dc 0 ac 1 270
Vmn mn 0 dc 0 ac 1 180
Vmm mm 0 dc 0 ac 1 90
Ximage mi mq mn mm moi moq mon mom cascade

.control
set num_threads=1

* nominal, one Cp of section 6 doubled, all four doubled
set names = ( nominal one_cp6 all_cp6 )
foreach case 1 2 3
  if $case eq 2
    alterparam kone6 = 2
  end
  if $case eq 3
    alterparam kone6 = 1
    alterparam kall6 = 2
  end
  reset
  ac dec 400 1e5 1e7

  * I output alone, and the two sequences as in benches/cascade.sp
  let wanted = mag(v(woi) - v(won))
  let image  = mag(v(moi) - v(mon))
  let irr    = db(wanted / image)
  let wanted_seq = mag(v(woi) - v(won) - j(v(woq) - v(wom))) / 2
  let image_seq  = (mag(v(moi) - v(mon) + j(v(moq) - v(mom))) + mag(v(moi) - v(mon) - j(v(moq) - v(mom)))) / 2
  let irr_seq    = db(wanted_seq / image_seq)

  * The windows reach a hair past 0.1 and 10 MHz, because meas leaves out
  * a point that lies exactly on to= and the least IRR can sit there.
  meas ac irr_min min irr from=0.9999e5 to=1.0001e7
  meas ac irr_1mhz find irr at=1e6
  meas ac irr_low find irr at=2e5
  meas ac irr_high find irr at=5e6
  meas ac irr_inner min irr from=2e5 to=5e6
  let irr_band = min(irr_inner, min(irr_low, irr_high))
  meas ac gain_max max wanted from=0.9999e5 to=1.0001e7
  meas ac gain_min min wanted from=0.9999e5 to=1.0001e7
  let ripple = db(gain_max / gain_min)

  meas ac seq_min min irr_seq from=0.9999e5 to=1.0001e7
  meas ac seq_1mhz find irr_seq at=1e6
  meas ac seq_low find irr_seq at=2e5
  meas ac seq_high find irr_seq at=5e6
  meas ac seq_inner min irr_seq from=2e5 to=5e6
  let seq_band = min(seq_inner, min(seq_low, seq_high))
  meas ac seq_max max wanted_seq from=0.9999e5 to=1.0001e7
  meas ac seq_least min wanted_seq from=0.9999e5 to=1.0001e7
  let seq_ripple = db(seq_max / seq_least)

  set name = $names[$case]
  if $case eq 1
    wrdata cascade_ideal_nominal.txt wanted image
  end
  echo "irr_full_db_$name = $&irr_min"
  echo "ripple_db_$name = $&ripple"
  echo "irr_band_db_$name = $&irr_band"
  echo "irr_1mhz_db_$name = $&irr_1mhz"
  echo "seq_irr_full_db_$name = $&seq_min"
  echo "seq_ripple_db_$name = $&seq_ripple"
  echo "seq_irr_band_db_$name = $&seq_band"
  echo "seq_irr_1mhz_db_$name = $&seq_1mhz"
  destroy all
end
.endc

.end
