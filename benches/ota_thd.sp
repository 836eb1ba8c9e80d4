ota_thd   output swing at 1 % THD, 1 MHz, inverting with 20 kohm
* ============================================================
*  ota_thd.sp   OTA output swing at 1 % THD
* ============================================================

.csparam supply = {vdd}

* KLU runs the extracted netlist about 2.5 times faster than Sparse.
.options klu

Vdd vdd 0 {vdd}

* inverting stage, 20 kohm in and feedback per side
Xdut inp inn outp outn vdd 0 ota

Rip sp inp 20k
Rin sn inn 20k
Rfp outp inp 20k
Rfn outn inn 20k
Clp outp 0 5p
Cln outn 0 5p

* source level at the trip point of the unit inverter
.include $ROOT/build/benches/replica.inc
Xtrip trip vdd 0 trip_replica
Es vs 0 trip 0 1

* differential tone, amplitude set by the search
Vtone tone 0 dc 0 sin(0 0.1 1e6)
Esp sp vs tone 0 0.5
Esn sn vs tone 0 -0.5

.control
* Bisection on the differential input amplitude (peak) between 0.05 vdd
* and vdd, so eight runs resolve 0.95 vdd / 256.
let low  = 0.05 * supply
let high = supply
set low   = "$&low"
set high  = "$&high"
set found = 0
set valid = 1

repeat 8
  let amplitude = ($low + $high) / 2
  set amplitude = "$&amplitude"
  alter @Vtone[sin] = [ 0 $amplitude 1e6 ]

* One period settles and the second is analysed. The period spans 20
* or more time constants while this loop's unity gain is above 3.2 MHz.
  tran 1n 2u 0 1n
  linearize v(outp) v(outn)
  let thd_wave    = v(outp) - v(outn)
  let thd_freq    = 1e6
  let thd_periods = 1
.include $ROOT/benches/thd.inc

  echo "ota_thd: input $amplitude V peak, output $&thd_vpp Vpp, THD $&thd_pct %"
  if thd_ok eq 0
    set valid = 0
  end
  if thd_pct le 1
    set low        = "$amplitude"
    set swing      = "$&thd_vpp"
    set distortion = "$&thd_pct"
    set found      = 1
  else
    set high = "$amplitude"
  end
  destroy all
end

if $valid eq 0
  echo "ota_thd: no whole-period window or no fundamental, no swing figure"
else
  if $found eq 0
    echo "ota_thd: THD above 1 % at every amplitude tried, no swing figure"
  else
    echo "swing_vpp = $swing"
    echo "thd_pct = $distortion"
  end
end
.endc

.end
