# Inverter OTA datasheet

## 1 Design

The OTA is the fully differential amplifier of the Kitami paper on an active RC polyphase filter (Section 5), built only from CMOS inverters. Two input inverters drive the internal nodes xp and xn, and two crossed output inverters drive outn from xp and outp from xn. Two inverting stages with crossed outputs make the OTA invert differentially, so outp moves in antiphase with inp, and feedback in a filter runs from outp to inp and from outn to inn.

Six averaging inverters sense the common mode. Two of them average the inputs into cmi, which a diode-connected inverter holds, and two average the outputs into cmo, held the same way. The CMFF inverters (the paper's INV2) feed cmi forward into xp and xn, so the input common mode is cancelled at the internal nodes. The CMFB inverters (the paper's INV10) feed cmo back into xp and xn, which closes a negative loop on the output common mode. The CMFF and CMFB paths are each drawn as two inverters, one for each internal node, which makes fourteen inverters in all.

The inverters run near threshold, because Vtn + |Vtp| is close to the 1.8 V supply. Their current therefore changes about fifty-fold between the slow cold corner and the fast hot one (Section 4 gives the figures). The cell has no compensation capacitor.

## 2 Ports

The ports are listed below in the order of the subcircuit line.

| Port | Direction | Function |
|---|---|---|
| inp | in | positive input |
| inn | in | negative input |
| outp | out | positive output, antiphase with inp |
| outn | out | negative output, antiphase with inn |
| vdd | supply | 1.71 to 1.89 V |
| vss | supply | ground and substrate |

## 3 Devices

Every inverter of this first sizing has the sizes below. The widths are those of one finger, and m is the finger count of each device.

| Group | Inverters | nfet w (um) | pfet w (um) | l (um) | m |
|---|---|---|---|---|---|
| A, input | inp to xp, inn to xn | 0.84 | 1.68 | 0.35 | 2 |
| B, input averaging | inp to cmi, inn to cmi, cmi to cmi | 0.84 | 1.68 | 0.35 | 2 |
| B, output averaging | outp to cmo, outn to cmo, cmo to cmo | 0.84 | 1.68 | 0.35 | 2 |
| CMFF | cmi to xp, cmi to xn | 0.84 | 1.68 | 0.35 | 2 |
| CMFB | cmo to xp, cmo to xn | 0.84 | 1.68 | 0.35 | 2 |
| C, output | xp to outn, xn to outp | 0.84 | 1.68 | 0.35 | 2 |

The layout (blocks/ota/ota.tcl) places the fourteen inverter cells of the `dowel` package in one row, with the right half mirroring the left so that the xp and xn paths see the same wiring, and rings the row with a p+ substrate tap tied to vss. It measures 317.6 um2 by the LVS figure `ota.area_um2`.

## 4 Figures

The table below holds the figures of the first whole run on the extracted netlist with resistance and capacitance (`signoff run signoff/ota.toml -j 3 --out build/signoff/lead`, on the tree of the first commit). The limits are those of the specification. gm, swing and phase margin have no bench yet.

| Corner | gain (dB) | idd (mA) | cmrr (dB) | startup (mV) |
|---|---|---|---|---|
| limit | at least 40 | at most 2.5 | at least 50 | at most 50 |
| typical | 61.19 | 0.1145 | 65.47 | 0.0005 |
| tt_1v71_m40 | 64.43 | 0.01457 | 57.04 | 91.93 |
| tt_1v71_125 | 58.59 | 0.1922 | 63.78 | 0.0003 |
| tt_1v89_m40 | 62.62 | 0.07887 | 66.18 | 0.0004 |
| tt_1v89_125 | 56.10 | 0.3709 | 62.15 | 0.0004 |
| ss_1v71_m40 | 64.96 | 0.008563 | 53.00 | 115.0 |
| ss_1v71_125 | 59.78 | 0.1490 | 64.23 | 0.0003 |
| ss_1v89_m40 | 63.94 | 0.05238 | 65.34 | 80.22 |
| ss_1v89_125 | 57.26 | 0.3018 | 63.04 | 0.0002 |
| ff_1v71_m40 | 63.75 | 0.02421 | 60.54 | 74.63 |
| ff_1v71_125 | 57.43 | 0.2443 | 63.11 | 0.0001 |
| ff_1v89_m40 | 61.30 | 0.1147 | 66.15 | 0.0001 |
| ff_1v89_125 | 54.98 | 0.4513 | 61.22 | 0.0004 |

Gain, supply current and CMRR hold at all 13 corners. The startup row misses at four cold corners, where the outputs are still 75 to 115 mV from their quiescent level 20 us after the supply ramp. The run does not show whether this is slow recovery at a few microamperes of inverter current or a second stable state, and the row stands open in signoff/pending.

The same run sampled device mismatch ten times at the typical corner with fixed seeds. The gain ranged from 60.80 to 61.45 dB and the supply current from 0.112 to 0.118 mA, while the CMRR ranged from 49.74 to 67.91 dB, so one sample misses its 50 dB limit and the row stands open.

The phase of the differential gain at 1 kHz must lie within 10 degrees of 180, or `ota_ac` prints no gain, so an OTA that does not invert differentially fails the gain row.

## 5 Run time

The whole sign-off run of this configuration took 2 min 21 s on three cores of an eight-core machine, of which the 11 spec items took 140 s. Every bench sets `minutes` to 2. The time of the CI run is recorded in Section 6.

## 6 CI

`.ci/run` on a clean clone of commit 571b47d, with an empty HOME and CI=true, ended green in 1 min 35 s on an eight-core machine of this kind (`make test` 79 s, the venv install the rest). The final line was `tests: 164 passed, 0 failed`, from 163 unit cases and the `signoff run signoff/ota.toml` verdict SIGNOFF OPEN. A two-core CI machine has not run it yet, and the spec items, which took 77 s here on eight cores, are expected to take about three to four times as long there.
