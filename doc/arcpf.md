# Active RC polyphase filter datasheet

## 1 Design

The filter is the six-section active RC polyphase filter of the Kitami paper (Section 2 and Section 6), scaled from a 1 to 100 MHz passband down to 0.1 to 10 MHz. Each section is a passive RC polyphase network of four Rz and four Cz, followed by two fully differential OTAs with Rp in parallel with Cp from each output to its input. Rz equals Rp in every section. The sections are cascaded in the order 6, 1, 2, 3, 4, 5, so that section 6, which has the largest elements and the best matching, sees the image sequence first.

Each section is drawn as its own cell, `arcpf_s1` to `arcpf_s6`, from the OTA cell (inverter OTA datasheet) and the resistor and capacitor arrays (section passives datasheet). One Magic run of blocks/arcpf/layout.tcl draws the twelve arrays and the six sections from blocks/arcpf/sections.csv, and blocks/arcpf/netlists.tcl writes every schematic from the same table, never from a layout. The extracted sections are cascaded in ngspice by the bench `cascade` (Section 8), which carries the filter's image rejection rows.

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

benches/cascade_ideal.sp cascades six sections with ideal inverting amplifiers, built from sections.csv, in the order 6, 1, 2, 3, 4, 5. One copy is driven with the wanted sequence (phases 0, 90, 180 and 270 degrees at i_p, q_p, i_n and q_n) and one with the image sequence, and the image rejection at each frequency is the ratio of the two outputs. The deck sweeps 0.1 to 10 MHz at 400 points a decade. It reads the I output alone, and also both sequences of the output as the drawn cascade's bench does (Section 8). tests/test_cascade_ideal.py runs it in `make test` and holds it against the calculator, and tests/cascade_cases.sh holds the drawn cascade's bench against it on ideal stand-ins.

The three cases of the design review's first finding gave the figures below, from that test's run of the deck.

| Case | Least IRR, 0.1 to 10 MHz, I output (dB) | The same by sequences (dB) | Wanted gain, peak to peak (dB) | Held to |
|---|---|---|---|---|
| nominal | 36.9038 | 36.9038 | 0.00089 | within 0.1 dB of As (36.9047 dB) |
| one Cp of section 6 doubled | 16.270 | 16.252 | 0.234 | below 20 dB |
| all four Cp of section 6 doubled | 36.9038 | 36.9038 | 0.756 | within 0.1 dB of As |

The deck's `meas` windows reach a hair past 0.1 and 10 MHz, because `meas` leaves out a point that lies exactly on its `to=` frequency. With one Cp of section 6 doubled the least IRR lies on the 10 MHz edge, and the deck read 16.316 dB before this was found.

Doubling one Cp of section 6 unbalances I and Q at the cascade's input and costs about 20 dB of image rejection. Doubling all four moves the pole of every path alike, so the ratio of the two sequences is unchanged and only the passband tilts, by 0.76 dB. That case is the other reading of the specification's Cp6 fault, and it is the own case `double_cp6_all` on the drawn cascade (Section 8.5).

Figure 1 shows the wanted and image responses of the nominal ideal cascade, drawn by `.venv/bin/python3 design/plot_arcpf.py cascade_ideal_nominal.txt doc/arcpf_ideal.png` from the file that the deck writes.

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

## 8 Cascade

### 8.1 Bench

`cascade` (benches/cascade.sp) instantiates the six extracted sections in the order 6, 1, 2, 3, 4, 5. Section 6's four inputs sit at DC on its own extracted `vcm` port, through a buffer, and carry the four phases at AC, so the drive follows the trip point over the corners (0.657 to 0.847 V). Each section's outputs feed the next section's inputs, and only section 5's four outputs carry 5 pF each. One chain is swept twice, with the wanted sequence (0, 90, 180 and 270 degrees at i_p, q_p, i_n and q_n) and with the image sequence (both Q phases turned round).

The output is split into its two sequences, with vi = oi_p - oi_n and vq = oq_p - oq_n, as in `section_ac`. The wanted output is the wanted-sequence part (vi - j vq) / 2 under the wanted drive, so a swap of I and Q reads a negative IRR. The image output is the sum of the magnitudes of both parts under the image drive, because a part turned into the wanted sequence by an I/Q imbalance is as harmful as the part left in the image sequence. IRR(f) is the ratio of the two. The bench prints the figures below.

| Figure | Meaning | Row |
|---|---|---|
| irr_band_db | least IRR over 0.2 to 5 MHz | irr_band, at least 30 dB, 13 corners |
| irr_full_db | least IRR over 0.1 to 10 MHz | irr_full, at least 30 dB, typical; irr_mismatch, the worst of 40 samples (stretch) |
| ripple_db | peak-to-peak wanted gain over 0.1 to 10 MHz | ripple, at most 0.5 dB, typical (stretch) |
| ripple_band_db | peak-to-peak wanted gain over 0.2 to 5 MHz | none |
| gain_1mhz_db | wanted gain at 1 MHz per volt of differential input | none |
| irr_1mhz_db | IRR at 1 MHz | none |
| vcm_offset_mv | largest distance of any of the 24 section outputs from its own section's `vcm` at the operating point | own row cascade_vcm, at most 50 mV, 13 corners |

The sweep runs 50 points a decade from 0.1 MHz x 10^(-15/50) = 50.12 kHz to 19.95 MHz, so 0.1, 1 and 10 MHz are grid points. ngspice 45 spreads the points of a decade sweep evenly between start and stop over floor(decades x 50) steps, so a stop at 20 MHz would move every point by up to 0.03 %, and the stop is the grid point 10^7.3 Hz with a little to spare. The 0.2 and 5 MHz edges are interpolated in log frequency between the two points around each, and every band test carries a relative tolerance of 10^-6. The bench counts 101 grid points from 0.1 to 10 MHz and one at 1 MHz, and leaves its IRR and gain figures out otherwise, so a broken sweep fails its rows. At typical the least IRR lies on the 10 MHz edge, 3.3 dB below the grid point before it (9.55 MHz).

Each run solves the operating point three times, once for the `vcm` figure and once for each sweep. Newton starts the drive and the nodes between sections from a guess of the trip point, 0.708 V at 1.71 V and 0.795 V at 1.89 V (the middle of the range over temperature in the inverter OTA datasheet, Section 5), and converges there in about 0.6 s. A fixed 0.74 V start, 100 mV off the trip point at tt_1v89_125, made ngspice fall back to gmin stepping, which took 42 to 52 s of the operating point and timed out three corners. The rest of a run is ngspice reading the six extracted sections. That time grows faster than the netlist. One copy of section 6 took 1.6 s to read, and eight copies 52 s, most of it in name comparisons, which points at the binned transistor models that the kit defines inside every transistor's subcircuit.

The plan expected resistor-string nodes without a DC path in sections 4 and 5. Every dummy unit is already tied to vss, both ends on the metal1 strip of `dowel::resistor_dummy_strips` and all three terminals on vss in the schematics and in the extracted netlists (4 to 26 units a section), and no singular matrix appeared in any run here. The default path's slowness was Newton failing from a cold start, which the starting point above removes.

### 8.2 Corners

The figures below are from `signoff run signoff/arcpf.toml` on the working tree of this change, with the extracted sections.

| Corner | irr_band (dB) | irr_full (dB) | ripple (dB) | Ripple, 0.2 to 5 MHz (dB) | Gain at 1 MHz (dB) | vcm_offset (mV) |
|---|---|---|---|---|---|---|
| limit | at least 30 | at least 30, typical | at most 0.5, typical | | | at most 50 |
| typical | 36.33 | 33.24 | 1.32 | 0.54 | 3.09 | 1.27 |
| tt_1v71_m40 | 36.02 | 32.09 | 6.48 | 3.24 | 3.23 | 0.42 |
| tt_1v71_125 | 36.34 | 33.55 | 1.03 | 0.45 | 3.07 | 2.42 |
| tt_1v89_m40 | 36.32 | 33.28 | 1.63 | 0.64 | 3.10 | 0.89 |
| tt_1v89_125 | 36.36 | 33.56 | 0.72 | 0.34 | 3.05 | 4.16 |
| ss_1v71_m40 | 35.33 | 21.86 | 22.23 | 3.73 | 3.45 | 0.65 |
| ss_1v71_125 | 36.46 | 22.59 | 1.18 | 0.54 | 3.12 | 2.49 |
| ss_1v89_m40 | 36.44 | 22.49 | 2.11 | 0.93 | 3.16 | 1.04 |
| ss_1v89_125 | 36.47 | 22.58 | 0.80 | 0.39 | 3.10 | 4.15 |
| ff_1v71_m40 | 35.95 | 24.66 | 4.74 | 2.36 | 3.09 | 0.16 |
| ff_1v71_125 | 36.20 | 24.52 | 0.86 | 0.37 | 3.01 | 2.31 |
| ff_1v89_m40 | 36.19 | 24.66 | 1.17 | 0.46 | 3.05 | 0.70 |
| ff_1v89_125 | 36.21 | 24.52 | 0.63 | 0.29 | 2.99 | 4.13 |

irr_band is met at every corner, 35.33 dB at worst (ss_1v71_m40), and irr_full at typical with 33.24 dB. Outside typical the full band is not specified. There the high and low passive corners move every zero and pole by the RC spread, so the 0.1 or 10 MHz edge falls outside the moved band and irr_full drops to 21.9 to 24.7 dB. The ripple over the full band is largest at low supply and -40 C (22.2 dB at ss_1v71_m40), where the OTA's loop is slowest and the wanted gain rises towards 10 MHz.

Figure 2 shows IRR against frequency at typical, ss_1v71_m40 and ff_1v89_125 from one long-form run of 400 points a decade, outside CI. It was made from the sign-off's run folders with the commands below.

```
for corner in typical ss_1v71_m40 ff_1v89_125; do
    run=build/signoff/arcpf/spec/cascade/$corner dir=build/study/cascade_long/$corner
    mkdir -p $dir && cp $run/cells.spice $dir/
    sed 's/^ac dec 50 /ac dec 400 /' $run/run.sp > $dir/run.sp
    (cd $dir && ngspice -b run.sp > run.log)
done
.venv/bin/python3 design/plot_arcpf.py --irr doc/arcpf_irr.png typical=build/study/cascade_long/typical/cascade_irr.txt \
    ss_1v71_m40=build/study/cascade_long/ss_1v71_m40/cascade_irr.txt ff_1v89_125=build/study/cascade_long/ff_1v89_125/cascade_irr.txt
```

The long form has more than 101 points in the band, so its deck prints no IRR figures and only writes the curves.

![Figure 2, IRR of the extracted cascade at three corners](arcpf_irr.png)

### 8.3 Mismatch

The row irr_mismatch runs the cascade at typical with 40 fixed-seed mismatch samples of the kit's devices. Mismatch is not sampled at the other corners. At the cold corners at 1.71 V (ss_1v71_m40 and tt_1v71_m40), mismatched samples of the cascade fall below 30 dB of image rejection over 0.2 to 5 MHz, most of them at ss_1v71_m40. The figures below are from the same sign-off run.

| Figure | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|
| irr_full (dB) | 30.35 (sample 16) | 33.28 | 32.49 | 0.71 |
| irr_band (dB) | 30.35 (sample 16) | 36.50 | 34.63 | 1.44 |
| ripple (dB) | 1.18 | 1.53 | 1.32 | 0.07 |
| gain at 1 MHz (dB) | 2.90 | 3.23 | 3.08 | 0.07 |
| vcm_offset (mV) | 30.8 | 80.1 | 50.4 | 12.3 |

The stretch row irr_mismatch is met with 0.35 dB to spare. In its worst sample the least IRR lies inside the band, where a mismatch of the first sections turns part of the image into the wanted sequence. Note that the section outputs sit 31 to 80 mV from their `vcm` under mismatch, against 0.2 to 4.2 mV without it. Each section passes its input's DC level through with a gain of one, and each OTA adds its own offset, so the offsets of the twelve OTAs add up along the chain. The own row cascade_vcm and the power-up row of the cascade are judged without mismatch, where 50 mV separates a latch from a settled chain, and this margin does not hold for a mismatched chip.

### 8.4 Faults

The three faults of the cascade each run `cascade` at typical alone on a patched copy, drawn, extracted and simulated by `signoff run signoff/arcpf.toml`. Each patch changes layout and schematic alike, and lvs passes on each patched copy (`signoff run signoff/arcpf.toml --only lvs`, run once outside CI for double_cp6 and swap_iq).

| Fault | Patch changes | Must fail | irr_full (dB) |
|---|---|---|---|
| double_cp6 | a second cp_ip of twelve shorter units in two more rows of section 6's array, equal to the first | `spec:irr_full` | 15.30 |
| swap_iq | the I and Q outputs of section 3 exchanged at its ports | `spec:irr_full` | -48.08 |
| short_segment_irr | the first unit of section 1's rz_ip string shorted in the layout only | `spec:irr_full` | 23.45 |

All three fail `irr_full` against 33.24 dB clean.

### 8.5 Own case double_cp6_all

tests/cases/double_cp6_all.patch doubles all four Cp of section 6, each by a second capacitor of twelve units in a row pair of its own, in layout and schematic alike (lvs passes on the patched copy). `make test` draws it in a copy of the tree, extracts it and runs `cascade` at typical (`signoff sim signoff/arcpf.toml cascade --corner typical --samples 0`). It gave the figures below.

| Figure | Clean | All four Cp of section 6 doubled |
|---|---|---|
| irr_full (dB) | 33.24 | 33.36 |
| irr_band (dB) | 36.33 | 36.38 |
| ripple (dB) | 1.32 | 1.49 |
| gain at 1 MHz (dB) | 3.09 | -2.94 |

The poles of all four paths move alike and cancel in the ratio of the two sequences, as the ideal cascade predicts (Section 3), so no IRR row can catch the change, and the case stands under `miss:double_cp6_all`. Far above section 6's pole at 52 kHz its gain is Rz / (j w Cp Rz), so the wanted gain at 1 MHz falls by 6.03 dB, against 20 log 2 = 6.02 dB. `make test` holds the IRR within 1 dB of the clean cascade and that fall within 0.5 dB of 6.02 dB.

### 8.6 Second simulation

tests/cascade_cases.sh runs the same deck on ideal stand-ins of the six sections (tests/cases/section_ac/cells.sp, amplifier gain 1e4) and holds irr_full, irr_band and the IRR at 1 MHz to 0.1 dB of benches/cascade_ideal.sp on the same values, read by sequences, and the ripple to 0.05 dB. The cases are listed below.

| Case | Change | Held against |
|---|---|---|
| clean | none | ideal cascade, 36.90 dB, and vcm_offset below 0.001 mV |
| one_cp6 | one Cp of section 6 doubled | ideal cascade, 16.25 dB |
| all_cp6 | all four Cp of section 6 doubled | ideal cascade, 36.90 dB and 0.756 dB of ripple |
| swap_iq | I and Q outputs of section 3 exchanged | IRR below 0 dB |
| cp6_larger, cp5_larger | I+ Cp of section 6 and of section 5 scaled by 2 and 1.5, in both orders | ideal cascade with the same factors |
| edge_full | every Cz and Cp 3 % large, least IRR on the 10 MHz edge | ideal cascade, 35.01 dB |
| edge_band | every Cz and Cp 2.5 times, least band IRR on the interpolated 5 MHz edge | ideal cascade |
| full, band, ripple and vcm limits | just inside and just past 30 dB, 0.5 dB and 50 mV | the bench's own figure to 0.001 dB, 0.00001 dB or a hand value |
| vcm_s5_worse, vcm_s6_worse | stand-in amplifier offsets of 5 and 20 mV in sections 6 and 5, in both orders | 30 and 40 mV by hand |
| missing_cell, garbled_value | section 4 left out, a value cut short | no figure |
| garbled_figure, missing_figure | one figure garbled or left out of a clean run's output | refused by the reading |

In the two edge cases the ideal IRR 1/50 of a decade inside the edge is 3.8 and 1.7 dB higher than on it, so a reading that dropped the edge point or skipped the interpolation would miss the ideal figure by far more than 0.1 dB. A factor of 2 in one capacitor moves irr_full by 20 dB.

### 8.7 Random draw

Three single-element changes drawn at random (seed 20261223) pass both section rows on the schematic at typical. Each was planted once in a copy of the extracted cascade at typical, by scaling the drawn length of that element's units in the netlist (res_xhigh_po from 3.35 to 2.91 um, 0.858 of its value on the kit's model), and run through `cascade` outside CI.

| Change | Section rows on the schematic | irr_full (dB) | irr_band (dB) | ripple (dB) |
|---|---|---|---|---|
| Cz of section 6's i_p path times 1.109 | 31.76 dB, 0.20 dB | 26.68 | 28.12 | 1.43 |
| Rp of section 1's i_p path times 0.858 | 61.39 dB, 0.33 dB | 28.97 | 28.97 | 1.38 |
| Cp of section 6's i_n path times 0.871 | 61.12 dB, 0.30 dB | 25.52 | 26.79 | 1.37 |

All three fail irr_full, so none is listed. The draw is a score, and no case was added to CI for it.

### 8.8 Ripple

The stretch row ripple is missed, 1.32 dB against 0.5 dB at typical, and stands under `miss:ripple`. The wanted gain rises towards 10 MHz, 1.3 dB above its value at 0.1 MHz. The runs below separate its causes, each at typical and outside CI.

| Run | ripple (dB) | irr_full (dB) |
|---|---|---|
| ideal cascade, sections.csv values | 0.001 | 36.90 |
| ideal cascade, drawn units (Cz against Cp within 0.034 % in every section) | 0.002 | 36.84 |
| ideal cascade, Cz and Cp of the extracted arrays (`passive_values`) | 0.027 | 33.45 |
| schematic sections (`signoff sim signoff/arcpf.toml cascade --corner typical --schematic --samples 0`) | 0.836 | 36.81 |
| schematic sections, every MiM unit 4.7 % larger as extracted | 0.886 | 33.57 |
| extracted sections, input-to-output couplings removed (16 a section, 196 fF in section 1 to 603 fF in section 6) | 1.249 | 33.26 |
| extracted sections | 1.315 | 33.24 |

The unit rounding of Cz against Cp adds nothing measurable. The OTA, already on the schematic, gives 0.84 dB, as the section loops peak towards their crossover. The extracted arrays read 4.6 to 5.5 % high through the MiM plate overlap (section passives datasheet, Section 6), which moves the band down and sets irr_full, but changes Cz against Cp by 0.54 % at most and adds only 0.03 to 0.05 dB of ripple. The input-to-output couplings of the metal5 top-net tracks add 0.07 dB. The remaining 0.36 dB comes with the extracted OTAs and the wiring on their nodes, which these runs do not separate further. A repair therefore starts at the section loops' peaking, and is left to a later issue.

### 8.9 Power-up

AC analysis linearizes around whatever operating point `.op` finds, so it cannot see a filter that powers up latched or oscillating. `cascade_startup` (benches/cascade_startup.sp) runs the same chain of the six extracted sections (benches/cascade_chain.inc), with section 6's inputs on its own `vcm` and 5 pF on section 5's outputs, as a transient with no operating point (`uic`). vdd ramps from 0 V over 2 us. Every one of the 24 section outputs is kicked up at 8 us and down at 14 us by 5 mA for 0.2 us, which drives it to a rail, and section 6's I inputs get a differential pulse of 100 mV for 0.2 us at 15 us. The figure `startup_mv` is the largest distance of any output from its own section's `vcm` port over 20 to 22 us of the same transient, never from an operating point, because `.op` and its source-stepping fallback can land in the same latched state. Section 6 has Rp Cp = 3.06 us, so a shorter window could not tell slow settling from a latch. The transient uses the default trapezoidal method at a maximum step of 5 ns, at which the OTA's own case `cm_limit_cycle` is still caught (inverter OTA datasheet, Section 4).

The own row `cascade_startup` (at most 50 mV) runs in CI at typical, ss_1v71_m40 and ff_1v89_m40, the corners of the OTA's limit cycle and of an early sizing's latch, because one run takes about 7 minutes on one thread. signoff/study/cascade_startup.toml runs it at all 13 corners outside CI (`signoff sim signoff/study/cascade_startup.toml cascade_startup --samples 0`, 908 s on the eight cores and 82 processor-minutes). The figures below are from that run.

| Corner | startup_mv (mV) | Corner | startup_mv (mV) |
|---|---|---|---|
| typical (CI) | 3.30 | ss_1v89_m40 | 3.28 |
| tt_1v71_m40 | 2.75 | ss_1v89_125 | 6.10 |
| tt_1v71_125 | 4.09 | ff_1v71_m40 | 1.98 |
| tt_1v89_m40 | 2.99 | ff_1v71_125 | 3.61 |
| tt_1v89_125 | 5.82 | ff_1v89_m40 (CI) | 2.34 |
| ss_1v71_m40 (CI) | 3.05 | ff_1v89_125 | 5.42 |
| ss_1v71_125 | 4.46 | | |

Every corner settles within 6.1 mV of its `vcm`, so no corner is listed as open. At sf and -40 C, outside the specification's corners, a cascade kicked to the upper rail stays latched there (inverter OTA datasheet, Section 1).

The bench's power to see a latch is tested in two ways. In `make test` (tests/cascade_cases.sh) the deck runs on the ideal stand-ins, where the clean cascade gives 1.65 mV, and a stand-in section 2 whose amplifiers follow their own output common mode with a gain of 3, so that it has two rail states and an unstable middle, powers up latched and gives 1481 mV. Outside CI, section 6's OTAs were weakened in a copy of the extracted cascade at typical by removing CMFB transistors (gate on cmo, drain on xp or xn) from section 6's netlist until two, one or none of the five a side remained, and run through the bench with the sign-off's typical deck (`ngspice -b run.sp` in a copy of build/signoff/arcpf.sim.cascade_startup/spec/cascade_startup/typical with the edited cells.spice).

| Section 6 CMFB, units a side | startup_mv (mV) | Outputs at 22 us |
|---|---|---|
| 5 (the design) | 3.30 | within 3.3 mV of vcm |
| 2 (as the OTA fault weak_cmfb) | 3.96 | within 4 mV of vcm |
| 1 | 6.80 | within 7 mV of vcm |
| 0 | 739.9 | every section output of the chain at 0.0 V |

Cut to two or to one unit a side, section 6 still settles. Without its CMFB it latches at vss and holds every later section there, and the bench reads 739.9 mV, so a latch of that kind fails the row by far.

### 8.10 Crossing study

The crossing corners of the dowel-rack architecture (Section 11) were run outside CI on the extracted cascade. Slow and cold (ss_1v71_m40) and fast and hot at low supply (ff_1v71_125) are corners of signoff/arcpf.toml, where `cascade` runs in CI and `cascade_startup` in the 13-corner study. The passives against the transistors and the passive corners at tt are defined in signoff/study/arcpf_crossings.toml, and were run by `signoff sim signoff/study/arcpf_crossings.toml BENCH --corner NAME --samples 0` for both benches.

| Corner | Process, supply, temperature, passives | irr_band (dB) | irr_full (dB) | ripple (dB) | vcm_offset (mV) | startup_mv (mV) |
|---|---|---|---|---|---|---|
| ss_lowpass | ss, 1.71 V, -40 C, low | 35.31 | 24.66 | 15.89 | 0.65 | 2.61 |
| ff_highpass | ff, 1.89 V, 125 C, high | 36.48 | 22.58 | 0.66 | 4.13 | 6.06 |
| tt_highpass | tt, 1.80 V, 27 C, high | 36.46 | 22.45 | 1.32 | 1.27 | 3.36 |
| tt_lowpass | tt, 1.80 V, 27 C, low | 36.19 | 24.68 | 1.25 | 1.27 | 2.91 |

irr_band, cascade_vcm and cascade_startup hold at every crossing, so no case was added to signoff/arcpf.toml. irr_full and ripple are specified at typical only. At the passive corners the band moves with the RC product and the 0.1 or 10 MHz edge falls outside it, as at the 12 process corners (Section 8.2).

### 8.11 Run time

One `cascade` run on one thread took 19 to 20 s on this machine with nothing else running (two runs at typical), and 26 to 33 s while other runs shared it. Most of it is ngspice reading the extracted sections (Section 8.1). The spec step of `signoff run signoff/arcpf.toml --only spec` before the power-up bench, 55 ngspice runs of which 53 are `cascade` runs, took 122 s on the eight cores and 676 processor-seconds, about 12 s a run. `minutes` is 2. It was 1, about three times the run alone and twice the run on a shared machine, until a clean-clone run of commit c54e7b1 on a slower day took up to 58 s a run (dowel library datasheet, Section 15). One `cascade_startup` run took about 5.5 minutes alone (typical, 391 s with the extraction) and 6.3 processor-minutes on average in the 13-corner study, with every core busy, and its `minutes` is 15.

## 9 Checks and faults

The tap-ring check (checks/tap_rings.tcl) reads a section's GDS in Magic, finds every OTA, takes the p+ tap outside the OTA boxes, and fails when any OTA is not enclosed by a closed ring of p+ tap on vss alone and clear of n-well on every side, when it finds fewer OTAs than the section's schematic places, or when the layout is missing, cut short or unreadable. The rules it reads are listed below.

| Rule | How the check reads it |
|---|---|
| every OTA is found | an instance of `ota`, a cell whose flattened paint equals that of `ota`, or a cell with every pin of `.subckt ota` as a port, so a copy named `ota_b` or `ota$1` is judged too; at least as many as blocks/arcpf/arcpf_sN.spice places (two) |
| the ring is on vss alone | the flattened ring keeps every label with its instance path, and a label other than vss (`ota_0.vss` counts as vss) fails, so a via that shorts the ring to the unlabelled net of `ota_0.inp` names that net |
| the ring is p+ tap outside n-well | n-well is read from a copy of the GDS that holds only n-well and the cell placements, because Magic's GDS input paints pwell around every tap over n-well that reaches less than 0.13 um into it, and any overlap names the side (for example "lies in n-well on the west side") |
| the file is whole | the GDS record chain is walked before Magic reads it (shapes::check_gds in checks/shapes.tcl, shared with the centroid check) |

`make test` runs it on the six sections, and all pass. Its tests (tests/tap_rings.test, 101 cases) cover a gap of one contact pitch, a gap of one grid step, a ring tied to vdd, a ring around only one of two OTAs, one ring around both, no OTA at all, the OTA's own inner ring alone, missing and garbled layouts, the first failing instance in both orders, rings shorted to an unlabelled net of an OTA port, OTAs as flattened copies or under other names, fewer OTAs than the schematic, schematics that are missing or garbled, and n-well over one side, every side, a corner or a touch of a ring.

The planted faults of the sections are listed below.

| Fault | Patch changes | Must fail | Result |
|---|---|---|---|
| no_tap_ring | leaves out the ring around the I OTA of section 2 | the tap-ring check | fails |
| short_segment_lvs | shorts the first unit of section 1's rz_ip string in the layout only | lvs | fails |
| short_segment_irr | the same short | `spec:irr_full` | fails, 23.45 dB (Section 8.4) |
| k_for_m | passes k where m belongs in the calculator | the Table 1 comparison | fails (Section 2) |

## 10 CI run time

The arcpf sign-off before the cascade (six sections, twelve arrays and the OTA) took 10 s for the rebuilt netlists, 15 s each for lvs and pex, 116 s for drc, 44 s for the benches and 26 s for the four faults on this machine's eight cores. With the cascade, the sign-off in `make test` took 138 s for the spec step and 52 s for the seven faults.

`.ci/run` prints its wall time and the processor time of every process it waited for. The clean-clone runs below used an empty HOME and CI=true on this machine's eight cores.

| Commit | Tests | Wall time | Processor time |
|---|---|---|---|
| 2e3e993 (sections) | 899 passed, 0 failed | 17 min 51 s, `make test` 1052 s | not printed then |
| 726e9b1 (cascade) | 925 passed, 0 failed | 16 min 40 s, `make test` 986 s | 69.3 min (user 67.0, system 2.2) |

With the power-up bench, tests/run starts the sign-off runs side by side, each on its share of the cores. The clean-clone runs of commit a2c250f gave the figures below.

| Cores | Tests | Wall time | Processor time |
|---|---|---|---|
| 2 (`taskset -c 0,1`) | 1026 passed, 0 failed | 36.4 min | 62.1 min |
| 6 (`taskset -c 2-7`, beside the two-core run) | 1026 passed, 0 failed | 15.3 min | 65.8 min |

A first two-core run of commit 6b98f9c, with both sign-offs on both cores, failed after 32.4 min, because `ota_thd` at typical exceeded its 1.5-minute time-out. Sharing the cores removed that.

## 11 Design review

The review table (doc/design_review.rst) covers DR-8, S-5 and R-3 with the figures of Sections 6 and 7, and DR-1, DR-6, S-1, S-5, S-6, R-4, C-1 and C-2 with those of Section 8. The area budgets were written before the sections were drawn, and the sections miss their stretch rows by the margins of Section 6 (DR-8). The cascade runs in the order 6, 1, 2, 3, 4, 5, where one doubled Cp of section 6 costs 18 dB of IRR (DR-1). The IRR faults aim at irr_full at typical, and irr_band holds at all 13 corners, so no fault is hidden by a missed corner (DR-6). Each section drives `vcm` from its replica, the section bench biases every section from its own port, the cascade drives section 6 from its extracted port, and this datasheet states that the driving stage must follow it (S-5). Only section 5's outputs carry the 5 pF loads (S-6). The replica shares the unit inverter of the OTA's common-mode inverters, which LVS holds, and every section output of the cascade sits within 4.2 mV of its own `vcm` at every corner at the AC bench's operating point and within 6.1 mV after power-up and kicks (R-3 and C-1). The power-up transient is a bench of its own at three corners in CI and 13 outside it (S-1, R-4), and it fails on a latched stand-in and on section 6 without CMFB. One sweep gives both band edges (C-2).

## 12 Open items

The stretch row ripple is missed (Section 8.8), and the own case double_cp6_all cannot be caught by an IRR row (Section 8.5). Both stand in signoff/pending. The area rows of the six sections are stretch rows that the drawn sections miss (Section 6), and they stand there too, with their figures. Under mismatch the section outputs sit 31 to 80 mV from their `vcm` (Section 8.3), which no row judges.
