# SAR converter datasheet

## 1 Design

The converter digitises one filter output against a reference input as a single-ended charge-redistribution SAR with top-plate sampling and conventional binary switching. Its capacitor DAC, `sar_dac`, is the first cell drawn. It holds 256 cap_mim_m3_1 units of 2 by 2 um in a 16 by 16 common-centroid array: 128, 64, 32, 16, 8, 4, 2 and 1 units for bits 7 to 0, and one terminating unit that never switches. All units share one top plate, which the sampling switch and the comparator will reach, and each bit has its own bottom-plate net for its plate driver. A ring of dummy units with both plates on vss surrounds the active units, and a p+ tap ring on vss surrounds the array, so the substrate under the plates is vss and not a floating node of the extraction.

The cell's ports are listed below in the order of the schematic's subcircuit line.

| Port | Layer | Connects |
|---|---|---|
| top | metal3 riser, north | top plates of the 256 active units |
| b7 to b0 | metal3 risers, south | bottom plates of bits 7 to 0 |
| bt | metal3 riser, south | bottom plate of the terminating unit |
| vss | metal4 corner tie | dummy units, capm strip, tap ring |

blocks/sar/dac.tcl holds the plan, and one procedure each draws the layout (blocks/sar/layout.tcl, run by `make`), writes the schematic netlist and writes the centroid check's map (blocks/sar/netlists.tcl). The netlist comes from the plan, never from the layout. The committed copy blocks/sar/sar_dac.spice is compared with a fresh build by the `[[rebuilt]]` entry of signoff/sar.toml.

## 2 Unit size

The unit is the smallest cap_mim_m3_1 that the kit draws, 2 by 2 um. It was chosen from the four figures below, for the unit sizes of the first column of the table that follows.

- Mismatch. The kit gives sigma(C)/C = 0.0047 / sqrt((w + 0.15)(l + 0.15)). The width of code 128 is set by the 127/128 carry, bit 7 against bits 6 to 0, where all 255 switched units change, so its sigma is sqrt(255) sigma(C)/C in LSB.
- kT/C noise of the whole array against half an LSB at 1.8 V full scale (3.52 mV).
- The top plate's parasitic against the array's capacitance, a gain error of the converter.
- Settling of the track phase. The sampling switch is drawn by a later issue, so an on-resistance of 500 ohm is assumed here. The top plate must settle from a 1.4 V step to 0.25 LSB within the two track periods (20 ns), which takes ln(1.4 V / 1.76 mV) = 6.7 time constants.

The figures by hand, with C = 2.000 w l + 0.300 (w + l) + 0.045 fF (section passives datasheet, Section 2), are given in the next table. Ctot is the drawn total of the 256 units. The parasitic Cpar is the top plate's capacitance to vss, extracted by Magic from the same cell drawn once with each unit size outside CI (blocks/sar/dac.tcl with its unit size changed, flattened and extracted with ext2spice, not through `signoff`).

| Unit (um) | Unit C (fF) | Ctot (pF) | sigma(C)/C | Code 128 sigma (LSB) | kT/C at 125 C (uV) | Cpar (fF) | Cpar / Ctot | Track settling (ns) | Cell (um2) |
|---|---|---|---|---|---|---|---|---|---|
| 2 x 2 | 9.245 | 2.367 | 0.219 % | 0.035 | 48 | 71.5 | 3.0 % | 7.9 | 7594 |
| 2 x 3 | 13.545 | 3.468 | 0.181 % | 0.029 | 40 | 85.9 | 2.5 % | 11.6 | 8874 |
| 3 x 3 | 19.845 | 5.080 | 0.149 % | 0.024 | 33 | 92.1 | 1.8 % | 17.0 | 11120 |
| 4 x 4 | 34.445 | 8.818 | 0.113 % | 0.018 | 25 | 112.7 | 1.3 % | 29.5 | 15295 |

Even the smallest unit keeps three sigma of the carry below a quarter of the 0.5 LSB limit and its noise 70 times below half an LSB. Its larger Cpar / Ctot is only a gain error, which the converter's predicted codes take from the extracted top plate, while settling and area grow with the unit. The 2 by 2 um unit is therefore drawn. On its extracted netlist the top plate has 71.5 fF to vss against 2632 fF to the bit plates, 2.7 %, so a plate step reaches the top plate with a gain of 0.974 (Section 4). With the extracted Ctot and Cpar the track time constant at 500 ohm is 1.35 ns and the top plate settles in 9.0 ns. Bit 7's plate sees C7 in series with the rest of the plate's capacitance, 675 fF, so its driver settles the top plate to 0.25 LSB within 6.5 ns if its resistance is at most 1.5 kohm. Both resistances are the assumptions that the switch and the drivers must meet.

## 3 Map and layout

`dowel::centroid_map` deals the units of bits 7 to 1 over the 16 by 16 grid in point-symmetric pairs, so each bit's centroid is the array's centre. Bit 0 and the terminating unit are single units, so they take the two centre cells on one diagonal (`-pair`), and their combined centroid is the centre. The core of the map is shown below, row 15 at the north and column 0 at the west, with each cell named by its bit (t for the terminating unit). Every cell of the ring around it is a dummy.

```
15  3 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7
14  7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 2
13  3 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7
12  7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 1
11  3 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7
10  7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 2
 9  3 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7
 8  7 6 7 5 7 6 7 4 t 7 6 7 5 7 6 7
 7  7 6 7 5 7 6 7 0 4 7 6 7 5 7 6 7
 6  7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 3
 5  2 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7
 4  7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 3
 3  1 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7
 2  7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 3
 1  2 7 6 7 5 7 6 7 4 7 6 7 5 7 6 7
 0  7 6 7 5 7 6 7 4 7 6 7 5 7 6 7 3
    0 1 2 3 4 5 6 7 8 9 0 1 2 3 4 5
```

`dowel::mim_array` draws the map with unit plates (`-plates unit`), because every bit needs its own bottom plate and no column holds one bit alone. Each unit keeps its own metal3 plate, 1.34 um from the next unit's capm, and drops through a via2 beside its capm onto a metal2 track of its bit under its column. A column holds at most four bits, so four tracks at a 0.4 um pitch fit under the 2.4 um plate. The tracks leave south under the capm strip to one metal3 riser a bit. Each column's top plates are joined by a metal5 track through a via4 just past each contact, and the tracks meet at the top riser on the north side. The dummy units at the column ends join the strip in metal3, and an m4 strap takes the dummy net from the strip's corner tie to a via stack on the tap ring.

The drawn cell measures 71.12 by 106.78 um with its tap ring, 7594 um2 (blocks/sar/layout.tcl). The unit pitch is 3.54 um across the columns and 5.00 um along them, and the array alone measures 67.66 by 103.32 um. The run of `signoff run signoff/sar.toml` on the commit that adds the DAC gave 0 DRC errors in KLayout's deck and Magic's full rules, LVS matched with the 68 dummy units and 4 strip bars dropped as shorted dummies, and the figure sar_dac.area_um2 = 7638.7.

## 4 Weights, DNL and INL

The bench `dac_weights` (benches/dac_weights.tcl with benches/sar_weights.tcl) includes the extracted netlist in an ngspice deck of its own with two copies of the DAC. In one the top plate floats, and every bottom plate steps from vss to vdd in turn while the others are held, so each bit's weight is the step of the floating top plate. In the other the top plate is held at 0 V, and each bit's capacitance is the charge through the holding source over vdd. An ideal-comparator conversion loop then converts over all 256 codes as the converter will: the plates sit at the mid code while sampling, the MSB is decided against vref directly, and each later bit is tried and kept or cleared. Each transition is found by a bisection of 60 steps, and DNL and INL follow from an endpoint fit. The bench fails on a missing netlist or bit net, a failed or garbled ngspice run, a non-positive weight or a weight list of fewer than 256 codes.

The run of `signoff run signoff/sar.toml` at the typical corner on the commit that adds the DAC gave the figures below.

| Figure | Value |
|---|---|
| C of bits 7, 6, 5, 4 (fF) | 1315.41, 658.49, 329.25, 164.49 |
| C of bits 3, 2, 1, 0 (fF) | 81.81, 40.88, 20.65, 10.41 |
| C of the terminating unit (fF) | 10.43 |
| Ctot, all nine (fF) | 2631.82 |
| Cpar, top plate to vss (fF) | 71.47 |
| Gain of a plate step onto the top plate | 0.9736 |
| Largest \|DNL\| | 0.083 LSB, at code 128 |
| Largest \|INL\| | 0.113 LSB, at code 116 |

Bit 7 reads 11.2 % above 128 units of the unit fit (1183.36 fF), which `make test` holds to 15 %. The extraction counts metal4 over metal3 under every capm and each unit's fringe, about 1.03 fF a unit, and this excess is not quite the same for every bit. It is 1.032 fF a unit for bit 7 and 1.038 fF for bits 6 to 0, so over 127 units code 128 comes out 0.86 fF, 0.083 LSB, narrow, while the limit of the stretch rows dnl and inl is 0.5 LSB. Both rows are met, and signoff/sar.toml holds them again as the binding rows dnl_held and inl_held.

## 5 Mismatch

The bench `dac_mismatch` runs the same driver with the kit's cap_mim_m3_1 mismatch on, 20 fixed-seed samples at typical (design review S-3). Its own rows dnl_mismatch and inl_mismatch hold every sample to 0.5 LSB. The run of `signoff run signoff/sar.toml` on the commit that adds the DAC gave a largest \|DNL\| of 0.060 to 0.113 LSB and a largest \|INL\| of 0.082 to 0.124 LSB over the 20 samples.

The width of code 128 (`dnl_mid_lsb`) carries the 127/128 carry. Over the 20 samples it had a mean of -0.073 LSB and a sigma of 0.023 LSB. The same driver on the same extracted netlist with seeds 101 to 200, run once outside CI, gave a mean of -0.084 LSB and a sigma of 0.030 LSB. By hand, sqrt(255) x 0.219 % = 0.035 LSB, or 0.031 LSB once the 11 % of fixed extracted capacitance of each unit is counted, which does not vary. A separate run of 300 lone 2 by 2 um units gave a sigma(C)/C of 0.237 % against 0.219 % from the kit's formula.

Note that the driver's two copies of the DAC draw different mismatch samples. The weights, and so DNL, INL and the gain, come from the floating copy alone, while the printed capacitances of a mismatch sample come from the held copy.

## 6 Centroid check and fault

checks/centroid.tcl passes `sar_dac` in `make test`, with every bit at 0.00000 um from the array's centroid and bit 0 with the terminating unit judged as one pair (`b0+bt`). The map written with the netlist names the pair. The fault `dac_off_centroid` (tests/faults/dac_off_centroid.patch) swaps one bit-7 unit with the bit-6 unit next to it in its column after the map has passed the symmetry check of `dowel::mim_array`. The check then reads bit 7 at 0.03906 um, one 5.00 um pitch over 128, and bit 6 at 0.07812 um, and fails. It is a command fault of signoff/sar.toml.

## 7 Sign-off and run time

signoff/sar.toml includes the locked signoff/sar.limits.toml, holds `sar_dac` through DRC, LVS and PEX with "c" parasitics (MiM units only), runs both benches and the fault, and compares the committed netlist. The stretch row carry_dnl is not measured until the carry bench exists, and every converter item that is not built stands in signoff/pending. The whole configuration took 27 s of wall time on one core for 27 s of processor time (0.45 processor-minutes), inside the 3 processor-minutes of the DAC line of the budget. Each bench run takes about 1 s, and both benches set `minutes = 1`, the least whole minute.

The clean-clone runs of `.ci/run` of project commit 5baa9e6, with an empty HOME and CI=true, are listed below beside the last recorded runs before the DAC (dowel library datasheet, Section 15). Both gave 1263 passed, 0 failed.

| Commit | Cores | Wall time | Processor time |
|---|---|---|---|
| 107813f | 8 | 18.0 min | 80.6 min |
| 107813f | 2 (`taskset -c 0,1`) | 46.0 min | 84.4 min |
| 5baa9e6 | 8 | 15.8 min | 66.2 min |
| 5baa9e6 | 2 (`taskset -c 0,1`) | 35.2 min | 60.7 min |

The DAC adds less than a processor-minute, so the drop against 107813f is the machine's speed, which varied about twofold on the day of the earlier runs.
