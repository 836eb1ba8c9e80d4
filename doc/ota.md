# Inverter OTA datasheet

## 1 Design

The OTA is the fully differential amplifier of the Kitami paper on an active RC polyphase filter (Section 5), built only from CMOS inverters. The input inverters (group A) drive the internal nodes xp and xn, and the crossed output inverters (group C) drive outn from xp and outp from xn. Two inverting stages with crossed outputs make the OTA invert differentially, so outp moves in antiphase with inp, and feedback in a filter runs from outp to inp and from outn to inn.

Six averaging inverters (group B) sense the common mode. Two average the inputs into cmi, which a diode-connected inverter holds, and two average the outputs into cmo, held by a diode-connected inverter of eight units. The CMFF inverters (the paper's INV2) feed cmi forward into xp and xn, and the CMFB inverters (the paper's INV10) feed cmo back. A MiM Miller capacitor from each internal node to the output it drives sets the dominant pole of both the differential and the common-mode loop.

Groups A and B, CMFF and CMFB share one unit inverter (nfet 0.84 um, pfet 2.52 um, l 0.5 um) and differ only in count, so they share one trip point, and the output common mode settles at the trip point that the next section's inputs expect. The counts set the two balances of the common-mode paths:

- The input common mode reaches xp through group A (four units) and, inverted twice, through cmi (gain two) and the CMFF (two units). The two cancel, which gives the CMRR.
- The CMFB has five units against group A's four. At the 13 corners of the specification the CMFB therefore outpulls group A near a rail, and the common mode in a section has one operating point. The diode of eight units at cmo keeps the small-signal gain of the common-mode loop near that of the differential loop.

The inverters run near or below threshold, because Vtn + |Vtp| is close to the supply, so their current changes about sixty-fold between ss, 1.71 V, -40 C and ff, 1.89 V, 125 C. The supply current is set by the fast hot corner, and gm, gain and swing by the slow cold one.

Note that the OTA must not be used with its outputs tied straight to its inputs. With unity common-mode feedback from outside, group A's positive common-mode path is as strong as the CMFB, and the operating point is not unique (on the schematic at the typical corner a second one lies at 1.13 V). In a section, or in any network that feeds back half the output common mode or less, it is unique at the 13 corners of the specification (row `cm_states`, Section 5). At slow nfet with fast pfet (sf) and -40 C, outside those corners, a section whose outputs are driven to the upper rail stays latched there until its outputs are pulled down or the supply is cycled.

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

The devices are listed below with the width of one finger and the finger count m of each device.

| Group | Inverters | nfet w (um) | pfet w (um) | l (um) | m |
|---|---|---|---|---|---|
| A, input | inp to xp, inn to xn | 0.84 | 2.52 | 0.50 | 4 |
| B, input averaging | inp to cmi, inn to cmi | 0.84 | 2.52 | 0.50 | 1 |
| B, input diode | cmi to cmi | 0.84 | 2.52 | 0.50 | 1 |
| B, output averaging | outp to cmo, outn to cmo | 0.84 | 2.52 | 0.50 | 1 |
| B, output diode | cmo to cmo | 0.84 | 2.52 | 0.50 | 8 |
| CMFF | cmi to xp, cmi to xn | 0.84 | 2.52 | 0.50 | 2 |
| CMFB | cmo to xp, cmo to xn | 0.84 | 2.52 | 0.50 | 5 |
| C, output | xp to outn, xn to outp | 5.04 | 10.08 | 0.35 | 8 |

The Miller capacitors are cap_mim_m3_1 of 15 by 15 um (about 0.49 pF), with the top plate on xp or xn and the bottom plate (metal3) on the output, which has the low impedance. Group C is drawn as eight wide fingers rather than 48 narrow ones, because the narrow fingers gave 9299 extracted resistors and a swing bench of about nine minutes a corner. The wide fingers cost 2 to 6 degrees of phase margin in the schematic runs.

The layout (blocks/ota/ota.tcl) places the unit inverter cells of the `dowel` package in one row, mirrored about the centre line so that the xp and xn paths see the same wiring, with the cmo diode split over both halves and the cmi diode on the axis. The two group C cells sit at the row ends on rails of their own, and the two capacitors sit above the bus tracks on either side of the centre line. A p+ tap ring tied to vss encloses the cell.

The supply is split into three branches (group C, the first stage of groups A, CMFF and CMFB, and the averaging inverters) that meet only at the vdd and vss labels on the centre line. Group C's return current therefore does not flow through the rails of the first stage. With shared rails, the first extracted layout showed twice the schematic's gm at the typical corner (173.8 against 94.6 mS) through that feedback. The CMFB gates take cmo from a track of their own for the same reason.

The cell measures 51.71 by 27.96 um over the tap ring, and 1465.8 um2 by the LVS figure `ota.area_um2`. The extracted netlist holds 104 devices, 3637 resistors and 243 fF of wiring capacitance. Metal1 to metal5 are used.

## 4 Sizing

The first sizing (every inverter 0.84/1.68 um, l 0.35 um, m 2, commit 29fe71a) gave 0.34 mS at ss_1v71_m40 and had no compensation. The sizes above were reached in the steps below. Each step was run on the schematic at three to thirteen corners with exploratory decks kept outside the repository, before the benches of signoff/ota.toml were final, and the figures are those of the worst corner run.

| Step | Change | Result |
|---|---|---|
| 1 | group C eight times wider, no Miller capacitor | gm 2.7 mS and 2 degrees of margin in section 1's loop at ss_1v71_m40 |
| 2 | unit l 0.5 um, group A four units, CMFB one unit, 20 by 20 um Miller capacitor | margins of 51 degrees or more, but THD of 2.4 % at 2 Vpp at ss_1v71_m40 |
| 3 | group C 32 units, 14 by 14 um capacitor | THD of 0.48 % at 2 Vpp, but two sign changes of the common-mode drive in section 1's network at every corner, and the supply-ramp transient latched near vdd at ff_1v89_m40 |
| 4 | pfet of the unit 2.52 um, CMFB five units, cmo diode eight units, group C 48 narrow units | every row met on the schematic, but 9299 extracted resistors |
| 5 | group C as eight wide fingers, supply in three branches | every row met after extraction (Section 5) |

Group A at two units with a two-unit CMFB and a four-unit cmo diode gave a single operating point as well, but a THD of 1.9 % at 2 Vpp at ss_1v71_m40, because section 1's differential loop crosses unity at only 2.7 MHz there.

### 4.1 Common-mode loop

The first sizing powered up into a common-mode oscillation at the cold corners. Its common-mode loop runs from the outputs through the output averaging inverters into cmo, through the CMFB inverters into xp and xn, and through group C back to the outputs, which is three inversions and so negative feedback. Broken between cmo and the CMFB gates in section 1's network (exploratory schematic decks), that loop had 11.7 dB of gain at low frequency, crossed unity at 21 MHz and kept 20 degrees of margin at ss_1v71_m40. No capacitor set a dominant pole, so the poles at cmo, at xp and at the outputs shared the loop. On its extracted layout with the present `ota_startup` bench, the first sizing oscillates at about 53 MHz, with 160 mV peak to peak on both outputs together and under 0.2 mV between them. The case `cm_limit_cycle` (Section 7) keeps that sizing, so the bench must go on failing it.

The Miller capacitors now set the dominant pole of the common-mode loop as well, and the eight-unit cmo diode keeps that loop's gain near the differential loop's.

The own row `cmloop` holds the common-mode loop's margin at 45 degrees or more at every corner on the extracted netlist (bench `ota_cmloop`). The loop closes inside the cell, so the bench (benches/ota_cmloop.sh) edits a copy of the netlist that signoff hands it: benches/cmbrk.awk takes the gates of the two output averaging inverters off the output nets and brings them out as two more ports. The deck (benches/ota_cmloop.sp) then breaks each output pin, with group C, the Miller capacitors and section 2's input network on the near side, and the averaging gates with section 1's feedback Rp and Cp on the far side. Every path of the common-mode loop passes the break: the one inside the cell through cmo and the one outside through the section's network and group A with the CMFF. It injects voltage and current in common mode on both sides (benches/loop.inc with loop_sign = 1), so the differential loop is not driven. The old averaging taps stay on the output nets' resistor meshes, which then carry nothing but gate current.

Broken only at the averaging gates, the rest of the circuit is not stable on its own: with the CMFB inverters idle, group A's positive common-mode feedback through the section's network outweighs the CMFF's cancellation error, and the loop gain at that break starts at -25 (28 dB at 180 degrees, typical, schematic, in an exploratory run of the first version of the bench). That is why the bench breaks the output pins, where the loop gain is an ordinary negative-feedback loop.

`signoff sim signoff/ota.toml ota_cmloop` on the extracted netlist of main's OTA (this change's working tree) gave:

| Corner | cmloop (deg) | unity-gain frequency (MHz) |
|---|---|---|
| limit | at least 45 | |
| typical | 72.0 | 26.6 |
| tt_1v71_m40 | 71.1 | 4.67 |
| tt_1v71_125 | 72.6 | 32.3 |
| tt_1v89_m40 | 71.4 | 23.2 |
| tt_1v89_125 | 72.2 | 48.0 |
| ss_1v71_m40 | 73.9 | 2.58 |
| ss_1v71_125 | 74.4 | 24.5 |
| ss_1v89_m40 | 73.0 | 15.2 |
| ss_1v89_125 | 74.1 | 38.1 |
| ff_1v71_m40 | 68.8 | 8.17 |
| ff_1v71_125 | 70.4 | 42.1 |
| ff_1v89_m40 | 69.1 | 34.2 |
| ff_1v89_125 | 70.0 | 60.1 |

The figure is compared with a transient once, by `make test` at the typical corner on the schematic (tests/run, the case in tests/cases/cmring). The bench `ota_cmring` closes the same network, kicks both outputs with 20 uA for 1 ns, and counts the extrema of the output common mode above 10 % of the largest. The case low_cm_margin.patch cuts the cmo diode to one unit and the CMFB inverters to four, which raises the common-mode loop gain about sixfold. The two benches gave these figures at the typical corner on the schematic; the design and the case are the runs of tests/run, and the other three counts were exploratory runs on copies of the schematic outside the repository:

| cmo diode, CMFB units | cmloop (deg) | unity-gain frequency (MHz) | extrema after the kick | ring (MHz) |
|---|---|---|---|---|
| 8, 5 (the design) | 74.5 | 28.7 | 1 | none |
| 4, 5 | 62.5 | 57.7 | 1 | none |
| 2, 5 | 35.7 | 105.6 | 3 | 133.1 |
| 1, 3 | 26.7 | 118.5 | 4 | 140.0 |
| 1, 4 (the case) | 12.3 | 136.9 | 9 | 147.8 |

The test requires the design to keep 45 degrees with a single extremum, the case to stay under 20 degrees with three extrema or more, its ring to lie within 25 % of its unity-gain frequency, the outputs to move apart by less than 0.1 % of the common-mode step, and the differential loop of section 1 (`ota_loop_s1`) to stay within 1 degree while the common-mode figure falls by 40 degrees or more. The case leaves that differential margin at 72.42 degrees against the design's 72.43, so the figure does not come from the differential loop. On the extracted netlist at typical, `ota_cmring` also shows a single extremum (5.74 mV peak, 0.0015 mV between the outputs).

`ota_startup` runs the default trapezoidal method at a maximum step of 5 ns. The case `cm_limit_cycle` still fails the startup row at that step, with 118.16 mV at ss_1v71_m40 in the sign-off, where the benches' replica follows the faulted OTA (Section 7), and 111.71 mV with the design's replica, against 126.5 mV at 1 ns, while Gear integration at 10 ns hid the same oscillation. The startup row holds at every corner at 5 ns, as it did at 1 ns, and one run of the bench lengthened to 200 us at ss_1v71_m40 (1 ns step, outside CI) ended 0.0001 mV from the quiescent level over its last 2 us. The table below gives the figure at each corner at both steps, from `signoff run signoff/ota.toml -v` on the working tree (5 ns) and from the table of Section 5 (1 ns).

| Corner | startup at 5 ns (mV) | startup at 1 ns (mV) |
|---|---|---|
| typical | 0.0004 | 0.0004 |
| tt_1v71_m40 | 0.0003 | 0.0003 |
| tt_1v71_125 | 0.0002 | 0.0002 |
| tt_1v89_m40 | 0.0007 | 0.0005 |
| tt_1v89_125 | 0.0003 | 0.0003 |
| ss_1v71_m40 | 0.0005 | 0.0005 |
| ss_1v71_125 | 0.0004 | 0.0003 |
| ss_1v89_m40 | 0.0004 | 0.0004 |
| ss_1v89_125 | 0.0001 | 0.0001 |
| ff_1v71_m40 | 0.0005 | 0.0005 |
| ff_1v71_125 | 0.0004 | 0.0004 |
| ff_1v89_m40 | 0.0007 | 0.0002 |
| ff_1v89_125 | 0.0003 | 0.0003 |

## 5 Figures

The table below holds every row at every corner from `signoff run signoff/ota.toml -v` on the working tree of the commit that added the section loop rows, on the extracted netlist with resistance and capacitance. The verdict was SIGNOFF PASS. Every binding row holds at all 13 corners, and so does the stretch row `phase_margin`.

| Corner | gain (dB) | gm (mS) | idd (mA) | cmrr (dB) | swing (Vpp) | margin (deg) | startup (mV) | states |
|---|---|---|---|---|---|---|---|---|
| limit | at least 40 | at least 3 | at most 2.5 | at least 50 | at least 2.0 | at least 45 | at most 50 | exactly 1 |
| typical | 69.89 | 90.70 | 0.4438 | 81.72 | 3.009 | 57.7 | 0.0004 | 1 |
| tt_1v71_m40 | 71.38 | 18.96 | 0.04563 | 67.93 | 2.504 | 53.9 | 0.0003 | 1 |
| tt_1v71_125 | 66.23 | 89.09 | 0.7912 | 80.58 | 3.225 | 59.8 | 0.0002 | 1 |
| tt_1v89_m40 | 71.85 | 87.04 | 0.2847 | 81.87 | 2.970 | 55.8 | 0.0005 | 1 |
| tt_1v89_125 | 63.65 | 110.23 | 1.578 | 80.59 | 3.679 | 62.4 | 0.0003 | 1 |
| ss_1v71_m40 | 71.50 | 13.25 | 0.02924 | 63.23 | 2.224 | 60.6 | 0.0005 | 1 |
| ss_1v71_125 | 67.59 | 85.06 | 0.6447 | 79.52 | 3.248 | 60.3 | 0.0003 | 1 |
| ss_1v89_m40 | 72.95 | 72.69 | 0.2002 | 78.91 | 3.002 | 56.2 | 0.0004 | 1 |
| ss_1v89_125 | 65.06 | 109.68 | 1.343 | 80.81 | 3.693 | 63.3 | 0.0001 | 1 |
| ff_1v71_m40 | 70.86 | 26.45 | 0.07047 | 72.34 | 2.504 | 48.7 | 0.0005 | 1 |
| ff_1v71_125 | 64.84 | 92.33 | 0.9616 | 81.01 | 3.194 | 58.9 | 0.0004 | 1 |
| ff_1v89_m40 | 70.63 | 100.62 | 0.395 | 84.30 | 2.938 | 55.5 | 0.0002 | 1 |
| ff_1v89_125 | 62.24 | 110.32 | 1.842 | 79.71 | 3.654 | 61.0 | 0.0003 | 1 |

The columns are the rows of signoff/ota.toml: `gain` (bench `ota_ac`, at 1 kHz), `gm` (`ota_gm`, (i(outp) - i(outn)) / 2 over v(inp) - v(inn), outputs shorted to AC ground), `idd` (`ota_op`), `cmrr` (`ota_ac`, at 100 kHz, the differential gain over the output common mode per input common mode), `swing` (`ota_thd`), `phase_margin` (`ota_loop`), and the own rows `startup` (`ota_startup`, then at a 1 ns step, now at 5 ns as Section 4 gives) and `cm_states` (`ota_cmdc`). The phase of the differential gain at 1 kHz lies between 157.5 and 179.6 degrees, because the Miller pole sits at about 2.4 kHz (ss_1v71_m40) to 160 kHz (ff_1v89_125), estimated from that phase. `ota_ac` therefore judges the sign at 10 Hz, where every corner reads 179.76 to 180.00 degrees.

The same run sampled device mismatch ten times at the typical corner with fixed seeds. The gain ranged from 69.60 to 70.02 dB, the supply current from 0.441 to 0.451 mA and the CMRR from 54.59 to 84.32 dB, so the three mismatch rows hold. Mismatch also turns input common mode into a differential output. Measured as the differential gain over that conversion, most mismatch samples at typical fall below 50 dB, and no row holds it.

The own rows `loop_s1` and `loop_s6` hold the differential loop margin in the closed loops of sections 1 and 6 (benches `ota_loop_s1` and `ota_loop_s6`), with each section's Rz, Cz, Rp and Cp read from blocks/arcpf/sections.csv and the next section's input network as load. The table below gives them with the trip point of the unit inverter (the replica in `ota_op`) and the output common mode in the same run.

| Corner | loop_s1 (deg) | loop_s6 (deg) | trip point (V) | output common mode (V) |
|---|---|---|---|---|
| limit | at least 45 | at least 45 | | |
| typical | 71.4 | 57.1 | 0.7399 | 0.7390 |
| tt_1v71_m40 | 70.2 | 60.6 | 0.6613 | 0.6609 |
| tt_1v71_125 | 72.9 | 57.5 | 0.7549 | 0.7532 |
| tt_1v89_m40 | 70.2 | 56.3 | 0.7480 | 0.7473 |
| tt_1v89_125 | 75.2 | 56.4 | 0.8422 | 0.8395 |
| ss_1v71_m40 | 75.3 | 66.0 | 0.6662 | 0.6656 |
| ss_1v71_125 | 72.0 | 61.2 | 0.7596 | 0.7577 |
| ss_1v89_m40 | 69.2 | 60.5 | 0.7527 | 0.7518 |
| ss_1v89_125 | 74.6 | 60.1 | 0.8472 | 0.8443 |
| ff_1v71_m40 | 66.5 | 55.2 | 0.6567 | 0.6566 |
| ff_1v71_125 | 73.6 | 53.6 | 0.7504 | 0.7490 |
| ff_1v89_m40 | 71.5 | 52.0 | 0.7432 | 0.7428 |
| ff_1v89_125 | 75.5 | 52.5 | 0.8374 | 0.8349 |

The output common mode sits within 3 mV of the trip point at every corner, so the next section's inputs, held at the same trip point, see the level they expect.

Every bench holds the OTA's DC point with each input halfway between its output and a diode-connected unit inverter (benches/replica.inc), through 1 Gohm at DC, or through the section's resistors. The source level thus follows the trip point over the corners, as the sections' `vcm` replica will, and the common mode has one operating point.

Figure 1 shows the open-loop differential response at the typical corner from the same run (`ota_ac`, written to ota_ac_bode.txt). Figure 2 shows the THD against the differential output of the eight bisection steps of `ota_thd` at three corners. Both were drawn by `.venv/bin/python3 design/plot_ota.py BODE_TXT THD_LOG ... doc` from the run folders of that run.

![Figure 1, open-loop response at the typical corner](ota_bode.png)

![Figure 2, THD at 1 MHz against the differential output](ota_thd.png)

## 6 Checks of the bench figures

The gain row is compared with the hand relation A = gm x Rout at the typical corner, on the extracted netlist. `ota_rout` (differential output resistance, inputs at AC ground, a 1 A test current from outn to outp) gives 34.448 kohm, and `ota_gm` gives 90.70 mS, so gm x Rout is 3125 (69.90 dB) against 69.89 dB from `ota_ac`. The same comparison on the schematic gives 94.58 mS and 32.92 kohm (69.86 dB) against 69.86 dB.

The THD code of `ota_thd` (benches/thd.inc) is run by `make test` on two waveforms of known distortion in tests/cases/thd_known.sp: a sine with 2 % third and 1 % fifth harmonic reads 2.23597 % against 2.23607 %, and a sine clipped at 0.97 of its peak reads 0.99737 % against 0.997609 % from its Fourier series. The loop code of `ota_loop` (benches/loop.inc) is run on an ideal two-pole loop in tests/cases/loop_known.sp and reads 60.525 degrees and 13.2208 MHz against 60.5249 degrees and 13.2209 MHz.

The netlist edit of `ota_cmloop` (benches/cmbrk.awk) is run by `make test` on small netlists in tests/cases/cmbrk: one in the extracted style with a continued line and a second subcircuit, which it must edit in exactly four gates, and three it must refuse (no subcircuit named ota, a third averaging gate on one side, no pfet gate on the other), besides a missing file; `ota_cmloop.sh` must also fail without its netlist. The margin itself is held against the ring after a common-mode kick (Section 4.1).

## 7 Planted faults

Three planted faults run in every sign-off of signoff/ota.toml. Each is a patch that keeps layout and schematic in agreement, so DRC and LVS still pass with it.

| Fault | Patch | Fails | Figure in the final run |
|---|---|---|---|
| no_cmff | removes the CMFF inverters (tests/faults/) | `cmrr` | -0.15 dB at ss_1v71_m40, 7 corners below 50 dB |
| weak_cmfb | CMFB from five units to two (tests/faults/) | `cm_states` | 2 sign changes at every corner |
| cm_limit_cycle | puts back the OTA of commit 29fe71a (tests/cases/) | `startup` | 118.16 mV at ss_1v71_m40 at the 5 ns step, 4 corners above 50 mV (126.5 mV and 4 corners at 1 ns) |

Each fault rebuilds build/benches/replica.inc from its patched schematic, so the benches bias the faulted OTA at its own unit inverter's trip point. For `cm_limit_cycle` (nfet 0.84, pfet 1.68, l 0.35 um) that moves the figure at ss_1v71_m40 from 111.71 mV with the design's replica to 118.16 mV, the figure of the sign-off run in `make test` on the working tree, which `signoff sim signoff/ota.toml ota_startup --corner ss_1v71_m40 --samples 0` on a patched copy gave too. Without the CMFF, the CMRR falls below 50 dB at seven corners and lies between 50 and 51.8 dB at the other six, so the fault is caught with little room at those six.

## 8 Crossing corners

The crossing corners of the plan were run once on the extracted netlist, outside CI, by `signoff sim signoff/study/ota_crossings.toml BENCH --corner NAME --samples 0` for each bench. Slow and cold (ss_1v71_m40) and fast and hot at low supply (ff_1v71_125) are corners of signoff/ota.toml already. The two passive crossings are defined in signoff/study/ota_crossings.toml, and every row holds there, as the table below shows (startup with the 1 ns step of that run).

| Corner | Process, supply, temperature, passives | gain (dB) | gm (mS) | idd (mA) | cmrr (dB) | swing (Vpp) | margin (deg) | loop_s1 (deg) | loop_s6 (deg) | startup (mV) | states |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_lowpass | ss, 1.71 V, -40 C, low | 71.74 | 13.25 | 0.02924 | 65.19 | 2.450 | 54.7 | 72.4 | 60.9 | 0.0005 | 1 |
| ff_highpass | ff, 1.89 V, 125 C, high | 62.24 | 110.32 | 1.842 | 79.07 | 3.644 | 64.3 | 75.9 | 58.8 | 0.0003 | 1 |

## 9 Run time

The whole sign-off run of signoff/ota.toml took 14 min 44 s on an eight-core machine (59.6 min of processor time) with `ota_startup` at a 1 ns step, of which the spec items took 380 s and the three faults 502 s. At the 5 ns step the same run on the working tree took 5 min 28 s (26.3 min of processor time), of which the spec items took 168 s and the faults 160 s. One `ota_startup` run at typical on one thread took 22.0 s at 5 ns against 102.2 s at 1 ns, two runs side by side on this machine. `ota_thd` took 48 s, and every other bench finished within 6 s. `ota_startup` sets `minutes` to 5, `ota_thd` to 3 and the others to 1. `ota_thd` was at 1.5 until two clean-clone runs on one day (commits b082634 and c54e7b1, dowel library datasheet, Section 15) took 76 to 90 s a corner on the same inputs that had taken 32 to 43 s that morning, and timed out at five corners.

## 10 Design review

The findings of the design review that concern the OTA are answered in the project's review table (doc/design_review.rst) as follows. DR-2 is held by `ota_ac`'s sign check, DR-5 by the run times of Section 9, DR-7 by the met-rows check that `make test` runs, S-1 by the rows `startup` and `cm_states` with the fault `weak_cmfb`, S-3 by the three mismatch rows, R-1 by the own rows `loop_s1`, `loop_s6` and `cmloop` and the stretch row `phase_margin`, and R-3 by the one unit inverter of Section 3.
