# Active RC polyphase filter datasheet

## 1 Design

The filter is the six-section active RC polyphase filter of the Kitami paper (Section 2 and Section 6), scaled from a 1 to 100 MHz passband down to 0.1 to 10 MHz. Each section is a passive RC polyphase network of four Rz and four Cz, followed by two fully differential OTAs with Rp in parallel with Cp from each output to its input. Rz equals Rp in every section. The sections are cascaded in the order 6, 1, 2, 3, 4, 5, so that section 6, which has the largest elements and the best matching, sees the image sequence first.

Each section is drawn as its own cell, `arcpf_s1` to `arcpf_s6`, from the OTA cell (inverter OTA datasheet) and the resistor and capacitor arrays (section passives datasheet). One Magic run of blocks/arcpf/layout.tcl draws the twelve arrays and the six sections from blocks/arcpf/sections.csv, and blocks/arcpf/netlists.tcl writes every schematic from the same table, never from a layout. The cascade of the drawn sections is not built yet, and its rows wait in signoff/pending.

## 2 Element values

The time constants come from the equal-ripple formulas of the paper (Section 6.1, Eq. (5), (6) and (8)) with n = 6 and x = 0.1. design/polyphase.py computes them with scipy, which takes the elliptic parameter m = k^2 where the paper writes the modulus k, so every call passes m = 1 - x^4 or m = x^4. It writes blocks/arcpf/sections.csv at f0 = 1 MHz, with Cz = tau_z / (2 pi f0 R) and Cp = tau_p / (2 pi f0 R).

The table below is blocks/arcpf/sections.csv as written by `python3 design/polyphase.py`.

| Section | Position in the cascade | Rz = Rp (kohm) | Cz (pF) | Cp (pF) | Zero (MHz, negative frequency) | Pole (MHz) |
|---|---|---|---|---|---|---|
| 1 | 2 | 20 | 0.897035 | 0.414048 | 8.871 | 19.219 |
| 2 | 3 | 40 | 0.934078 | 0.845329 | 4.260 | 4.707 |
| 3 | 4 | 60 | 1.619455 | 1.600569 | 1.638 | 1.657 |
| 4 | 5 | 90 | 2.896527 | 2.930705 | 0.611 | 0.603 |
| 5 | 6 | 150 | 4.519663 | 4.994171 | 0.235 | 0.212 |
| 6 | 1 | 260 | 5.430349 | 11.764857 | 0.113 | 0.052 |

The calculator gives epsilon = 0.014282707, As = 36.9046753 dB and Ap = 0.000885851797 dB (`python3 design/polyphase.py --summary`). tests/test_polyphase.py holds every entry of Table 1 and Table 2, epsilon, As and Ap to one unit in the last digit that the paper prints, because the paper truncates some entries (tau_z4 computes to 1.6379476 against 1.63794). The tables are cut from the paper by tests/fixtures/cut_tables.sh into tests/fixtures/, so no value is typed by hand. Cz of section 1 is also held against the hand value tau_z1 / (2 pi 1 MHz 20 kohm) = 0.8970 pF.

The fault `k_for_m` (tests/faults/k_for_m.patch) passes the modulus where scipy takes the parameter. The Table 1 comparison then reads tau_z1 = 0.1142749 against 0.112725 and fails, and `signoff run signoff/arcpf.toml` runs it as a command fault on every sign-off.

## 3 Ideal cascade

benches/cascade_ideal.sp cascades six sections with ideal inverting amplifiers, built from sections.csv, in the order 6, 1, 2, 3, 4, 5. One copy is driven with the wanted sequence (phases 0, 90, 180 and 270 degrees at i_p, q_p, i_n and q_n) and one with the image sequence, and the image rejection at each frequency is the ratio of the two outputs. The deck sweeps 0.1 to 10 MHz at 400 points a decade. tests/test_cascade_ideal.py runs it in `make test` and holds it against the calculator.

The three cases of the design review's first finding gave the figures below, from that test's run of the deck.

| Case | Least IRR, 0.1 to 10 MHz (dB) | Wanted gain, peak to peak (dB) | Held to |
|---|---|---|---|
| nominal | 36.9038 | 0.00089 | within 0.1 dB of As (36.9047 dB) |
| one Cp of section 6 doubled | 16.316 | 0.234 | below 20 dB |
| all four Cp of section 6 doubled | 36.9038 | 0.756 | within 0.1 dB of As |

Doubling one Cp of section 6 unbalances I and Q at the cascade's input and costs about 20 dB of image rejection. Doubling all four moves the pole of every path alike, so the ratio of the two sequences is unchanged and only the passband tilts, by 0.76 dB. That case is the other reading of the specification's Cp6 fault and becomes the own case `double_cp6_all` once the cascade is drawn.

Figure 1 shows the wanted and image responses of the nominal ideal cascade, drawn by `python3 design/plot_arcpf.py cascade_ideal_nominal.txt doc/arcpf_ideal.png` from the file that the deck writes.

![Figure 1, ideal cascade, wanted and image sequence](arcpf_ideal.png)

## 4 Section ports

The ports of every section are listed below in the order of the subcircuit line.

| Port | Direction | Function |
|---|---|---|
| i_p, q_p, i_n, q_n | in | inputs at 0, 90, 180 and 270 degrees |
| oi_p, oq_p, oi_n, oq_n | out | I and Q outputs, positive and negative |
| vcm | out | trip point of the OTA's unit inverter, from the replica |
| vdd | supply | 1.8 V |
| vss | supply | ground and substrate |

Every input must sit at DC on `vcm`. The inverters run near threshold, and their trip point moves from about 0.65 to 0.95 V over the corners, so a fixed level would put the OTA inputs up to 125 mV off trip, where gain and current change strongly. The stage that drives a section (or the cascade's first section) must therefore follow the `vcm` port, not a fixed voltage.

## 5 Replica

The replica is one diode-connected copy of the OTA's unit inverter (nfet 0.84 um, pfet 2.52 um, L 0.5 um), the inverter that group A, the six averaging inverters, the CMFF and the CMFB are built from. Its output is the trip point at which the OTA's output common mode settles, so each section's outputs sit where the next section's inputs expect them. In the section bench, with every input at its own section's `vcm`, every output lies within 1.21 mV of `vcm` on the extracted sections at typical (vcm 0.7399 V).

## 6 Section layout

From south to north a section holds a metal5 vss rail, a channel of one metal4 track for each of the twelve signal nets, and above it the capacitor array on the west with the OTA column on the east. The column holds the replica, the Q OTA and the I OTA, each OTA inside a p+ tap ring on vss that the section script draws, 0.6 um from the OTA cell. The resistor array sits under the channel, below the capacitor array, or at the foot of the OTA column, whichever gives the smaller section (the column in sections 2 to 6). Every net reaches the channel on a metal3 drop at an x of its own. The capacitor bottom plates leave the array on its east side, next to the OTA inputs, and the top plates on the west. vdd runs on a metal5 strap west of the OTAs into each OTA's metal4 strap, and vss on a metal5 strap east of them into each OTA's metal5 bar and the rings.

The sizes and areas below are from `signoff run signoff/arcpf.toml` (figure `arcpf_sN.area_um2`). The area rows are stretch rows, and every section misses its row.

| Section | Size (um) | Area (um2) | Area row (um2) | Capacitor array | Resistor array | Two OTAs with rings | Rest |
|---|---|---|---|---|---|---|---|
| 1 | 153.5 x 117.6 | 18077 | 8000 | 4900 | 771 | 3223 | 9183 |
| 2 | 157.2 x 136.7 | 21501 | 10000 | 6176 | 1339 | 3223 | 10763 |
| 3 | 188.9 x 152.7 | 28874 | 14000 | 9863 | 1906 | 3223 | 13882 |
| 4 | 214.9 x 176.8 | 38025 | 21000 | 16175 | 2757 | 3223 | 15870 |
| 5 | 264.7 x 202.3 | 53564 | 31000 | 25984 | 4735 | 3223 | 19622 |
| 6 | 298.2 x 231.8 | 69118 | 52000 | 43609 | 7453 | 3223 | 14833 |

Each OTA with its ring takes 53.74 by 29.99 um. The arrays and the two OTAs alone already exceed the rows of all six sections (8894, 10738, 14992, 22155, 33942 and 54285 um2), as the budgets of the section passives datasheet (Section 5) showed before any section was drawn. The rest is the bounding box around blocks of different heights, the channel (about 11 um high across the section), the lanes and straps beside the OTAs (about 24 um wide) and the replica. In section 1 the OTA column is taller than the capacitor array, and in sections 2 to 6 the column with the resistor array is taller, so part of the width above the capacitor array stays empty.

Two floorplans were signed off, each with drc, lvs and pex passing, and the table below records their areas in um2. A first drawing with the rings 0.5 um from the OTA cell failed psdm.1 and is not counted.

| Floorplan | Section 1 | Section 2 | Section 3 | Section 4 | Section 5 | Section 6 |
|---|---|---|---|---|---|---|
| resistor array under the capacitor array in every section | 18077 | 21908 | 31388 | 47178 | 56286 | 99227 |
| resistor array in the OTA column where that is smaller | 18077 | 21501 | 28874 | 38025 | 53564 | 69118 |

The MiM unit plans were ranked once more, with the unit spacing measured on the first arrays, before any section was drawn, which took section 6's capacitor array from 44114 to 43609 um2 (section passives datasheet, Section 5). No further floorplan can reach a row, because the blocks alone exceed every row.

## 7 Section bench

`section_ac` (benches/section_ac.sp) drives each of the six extracted sections at DC from its own `vcm` port, with the wanted sequence (0, 90, 180, 270 degrees) or the image sequence (0, 270, 180, 90 degrees) at AC. Each output carries the next section's Rz parallel Cz, in the cascade order 6, 1, 2, 3, 4, 5, and section 5's outputs carry 5 pF. The wanted output is the wanted-sequence part of the I and Q outputs, (vi - j vq) / 2, so a swap of I and Q or a fault on a Q path cannot pass unseen. The bench prints the image attenuation at each section's own zero frequency and the wanted gain at 1 MHz, next to ideal sections with ideal amplifiers and the same values and loads, simulated in the same deck.

The figures below are from the run of `signoff run signoff/arcpf.toml` at typical (build/signoff/arcpf/spec/section_ac/typical/run.log).

| Section | Wanted gain, extracted (dB) | Wanted gain, ideal (dB) | Image attenuation at the zero (dB) |
|---|---|---|---|
| 1 | 0.951 | 0.916 | 32.75 |
| 2 | 1.692 | 1.640 | 32.82 |
| 3 | 2.841 | 2.791 | 32.75 |
| 4 | 2.671 | 2.689 | 33.11 |
| 5 | 0.749 | 0.773 | 33.08 |
| 6 | -5.816 | -5.799 | 33.13 |

The own rows `section_image` (least attenuation, at least 30 dB, 32.75 dB) and `section_gain` (largest distance from the ideal gain, at most 1 dB, 0.053 dB) are met. On the schematic netlists the same bench gives 61.4 to 64.1 dB of attenuation. The extracted capacitor arrays read 4.6 to 5.5 % high (section passives datasheet, Section 6), which moves every zero about 5 % below the frequency at which the bench measures, and that sets the extracted figure.

The comparison with the ideal sections is tested in `make test` on ideal stand-ins of the six cells (tests/cases/section_ac/cells.sp). The clean stand-ins give more than 100 dB and 0.0017 dB. I and Q swapped in section 3 gives below 0 dB and more than 200 dB of gain error, one Cz of section 1 doubled gives 13.06 dB, all four Cz of section 4 doubled 9.54 dB, and all four Cp of section 6 doubled 6.01 dB of gain error, so a swap or a factor of 2 in a capacitor fails a row. Cases just inside and just past each limit, the worse of two sections in both orders, a missing cell and garbled values are tested too.

## 8 Checks and faults

The tap-ring check (checks/tap_rings.tcl) reads a section's GDS in Magic, finds every instance of `ota`, takes the p+ tap outside the OTA boxes, and fails when any OTA is not enclosed by a closed ring whose net carries only the vss label, when no OTA is found, or when the layout is missing, cut short or unreadable. `make test` runs it on the six sections, and all pass. Its tests (tests/tap_rings.test) cover a gap of one contact pitch, a gap of one grid step, a ring tied to vdd, a ring around only one of two OTAs, one ring around both, no OTA at all, the OTA's own inner ring alone, missing and garbled layouts, and the first failing instance in both orders.

The planted faults of the sections are listed below.

| Fault | Patch changes | Must fail | Result |
|---|---|---|---|
| no_tap_ring | leaves out the ring around the I OTA of section 2 | the tap-ring check | fails |
| short_segment_lvs | shorts the first unit of section 1's rz_ip string in the layout only | lvs | fails |
| short_segment_irr | the same short | `spec:irr_full` | waits for the cascade |
| k_for_m | passes k where m belongs in the calculator | the Table 1 comparison | fails (Section 2) |

## 9 Run time

The arcpf sign-off of the six sections, the twelve arrays and the OTA took 10 s for the rebuilt netlists, 15 s each for lvs and pex, 116 s for drc, 44 s for the benches and 26 s for the four faults on this machine's eight cores. The clean-clone run of `.ci/run` is given below.

The clean-clone run of `.ci/run` with an empty HOME at commit 2e3e993 ended with `tests: 899 passed, 0 failed` after 17 min 51 s on this machine's eight cores, of which `make test` took 1052 s.

## 10 Design review

The review table (doc/design_review.rst) covers DR-8, S-5 and R-3 with the figures here. The area budgets were written before the sections were drawn, and the sections miss their stretch rows by the margins of Section 6 (DR-8). Each section drives `vcm` from its replica, the section bench biases every section from its own extracted port, and this datasheet states that the driving stage must follow it (S-5). The replica shares the unit inverter of the OTA's common-mode inverters, which LVS holds, and the outputs sit within 1.21 mV of `vcm` (R-3).

## 11 Open items

The cascade bench on the extracted sections, its power-up transient, its mismatch samples, the faults double_cp6, swap_iq and short_segment_irr, the own case double_cp6_all and the crossing study wait in signoff/pending. The area rows of the six sections are stretch rows that the drawn sections miss (Section 6), and they stand there too, with their figures.
