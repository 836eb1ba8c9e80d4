# Section passives datasheet

## 1 Design

Each polyphase section holds eight equal resistors (Rz and Rp of the four phases) and eight capacitors (four Cz, four Cp). Their matching sets the image rejection, so each section draws its resistors in one interleaved array (`arcpf_res_s1` to `arcpf_res_s6`) and its capacitors in one cross-coupled MiM array (`arcpf_cap_s1` to `arcpf_cap_s6`). One Magic run of blocks/arcpf/layout.tcl draws all twelve, with the sections, from blocks/arcpf/sections.csv, and blocks/arcpf/netlists.tcl writes their schematic netlists and the centroid maps from the same plans, never from a layout.

Both arrays of a section have the same ports, so the section can place them side by side.

| Port | Resistor array | Capacitor array |
|---|---|---|
| i_p, q_p, i_n, q_n | Rz input ends (0, 90, 180, 270 degrees) | Cz top plates (Cz of vi_p from q_n, of vq_p from i_p, of vi_n from q_p, of vq_n from i_n) |
| vi_p, vq_p, vi_n, vq_n | Rz and Rp ends at the OTA inputs | Cz and Cp bottom plates |
| oi_p, oq_p, oi_n, oq_n | Rp output ends | Cp top plates |
| vss | tap ring and dummy units | capm dummy strip |

## 2 Units

The resistor unit is the kit's res_xhigh_po of 1.41 um width. Its length is solved in the build by bisection against the kit's model at tt and 27 C (benches/res_unit.sp), rounded to the generator's 0.01 um grid and written to build/units.tcl. The run of `make build/units.tcl` gives 3.35 um and 4996.91 ohm, 0.06 % under 5 kohm. The shortest unit that `dowel::resistor_string` accepts is 0.51 um, because the kit's own unit at its minimum of 0.50 um fails poly.1a in Magic's rules.

The MiM unit is the kit's cap_mim_m3_1. benches/cap_unit.sp fits C = 2.000 fF/um2 x w x l + 0.300 fF/um x (w + l) + 0.045 fF to the kit's model at tt from three sizes, and a fourth size agrees within 2e-16. Each capacitor is an even number of equal units whose total meets its sections.csv value within 0.5 %.

The unit plans of the six sections are listed below. Resistor columns include one dummy column at each end, each of the section's rows deep.

| Section | Units a string | Array rows x columns | Cz units (w x l um) | Cp units (w x l um) | Capacitor array rows x columns |
|---|---|---|---|---|---|
| 1 | 4 | 2 x 18 | 4 of 17.5 x 6.20 | 2 of 17.5 x 5.71 | 8 x 3 |
| 2 | 8 | 4 x 18 | 2 of 29.0 x 7.86 | 2 of 29.0 x 7.10 | 8 x 2 |
| 3 | 12 | 6 x 18 | 4 of 21.5 x 9.20 | 4 of 21.5 x 9.09 | 8 x 4 |
| 4 | 18 | 9 x 18 | 4 of 28.0 x 12.71 | 4 of 28.0 x 12.86 | 8 x 4 |
| 5 | 30 | 5 x 50 | 4 of 30.0 x 18.59 | 4 of 30.0 x 20.56 | 8 x 4 |
| 6 | 52 | 13 x 34 | 4 of 30.0 x 22.36 | 8 of 30.0 x 24.24 | 8 x 6 |

## 3 Placement

In the resistor array every string runs in whole columns, and the column order cycles through the eight strings on the left half and mirrors on the right, so every string has its centroid on the array's middle. The two strings that meet at one OTA input sit next to each other. Metal1 jumpers join the units of a column, metal2 tracks above and below join columns and carry the nets, and a p+ tap ring on vss holds the dummies at both ends.

In the capacitor array each OTA input (bottom net) owns the row pair r and 7 - r. `dowel::centroid_map` deals the row pair's Cz and Cp units so that every cell pairs through the array centre with a cell of the same capacitor, which puts every capacitor's centroid on the array's centroid. Every row is one metal3 bottom plate, which leaves on the east side, the side of the OTA input, to a riser of its net. Each top net crosses its rows on a metal5 track with via4 onto each of its units and leaves on the west side. A narrow capm strip on metal3 runs around the array at unit spacing and is tied to vss at the corners, so every unit sees the same edge (design review DR-8).

## 4 Cells

Each cell's drawn size and its area by the LVS figure of `signoff run signoff/arcpf.toml` are given below.

| Cell | Size (um) | Area (um2) | Cell | Size (um) | Area (um2) |
|---|---|---|---|---|---|
| arcpf_res_s1 | 35.08 x 21.58 | 771 | arcpf_cap_s1 | 74.41 x 65.86 | 4900 |
| arcpf_res_s2 | 35.08 x 37.64 | 1339 | arcpf_cap_s2 | 78.05 x 79.14 | 6176 |
| arcpf_res_s3 | 35.08 x 53.70 | 1906 | arcpf_cap_s3 | 109.77 x 89.86 | 9863 |
| arcpf_res_s4 | 35.08 x 77.79 | 2757 | arcpf_cap_s4 | 135.77 x 119.14 | 16175 |
| arcpf_res_s5 | 95.56 x 49.17 | 4735 | arcpf_cap_s5 | 143.77 x 180.74 | 25984 |
| arcpf_res_s6 | 65.32 x 113.41 | 7453 | arcpf_cap_s6 | 207.49 x 210.18 | 43609 |

## 5 Area budgets

The budget of each section is the two arrays above, two OTAs with the section's tap rings, and a routing allowance of 10 % of that sum. The OTA measures 51.71 by 27.96 um (inverter OTA datasheet, Section 3), and a ring of 0.29 um at a 0.5 um gap was taken to make each instance about 53.3 by 29.6 um, 1576 um2. The drawn sections use a 0.6 um gap over the OTA cell's full box (51.96 by 28.21 um), 1612 um2 an instance, and the active RC polyphase filter datasheet, Section 6, gives their areas.

| Section | Capacitors | Resistors | Two OTAs with rings | Routing | Budget | Area row | Over the row |
|---|---|---|---|---|---|---|---|
| 1 | 4900 | 771 | 3152 | 882 | 9705 | 8000 | 21 % |
| 2 | 6176 | 1339 | 3152 | 1067 | 11734 | 10000 | 17 % |
| 3 | 9863 | 1906 | 3152 | 1492 | 16413 | 14000 | 17 % |
| 4 | 16175 | 2757 | 3152 | 2208 | 24292 | 21000 | 16 % |
| 5 | 25984 | 4735 | 3152 | 3387 | 37258 | 31000 | 20 % |
| 6 | 43609 | 7453 | 3152 | 5421 | 59635 | 52000 | 15 % |

Every budget misses its stretch row before a section is drawn. The capacitor arrays take most of the area. Their active MiM is 2622 um2 in section 1 and 34390 um2 in section 6, so the unit spacing, the strip and the risers add 87 % and 27 %. The spacing between plates is the kit's, and the 8 rows that four bottom nets need keep the units of the small sections small. The resistor arrays hold 1.41 um units whose contact heads are as long as the body, so they use about three times their body area.

## 6 Values

`passive_values` (benches/passive_values.sp) holds each string between a 0.1 V source and ground and measures each capacitor alone at 1 MHz, from its top plate's source into an ammeter on its bottom plate, on the extracted netlists at typical. The figures below are from its run in `signoff run signoff/arcpf.toml` (build/signoff/arcpf/spec/passive_values/typical/run.log).

| Row | Figure | Limit | Status |
|---|---|---|---|
| value_dev | 5.499 % (section 1 Cp) | 2 % | pending, see below |
| value_match | 0.073 % | 0.5 % | met |

Every string reads 0.065 % under its value (19987 ohm for 20 kohm), which is the unit's rounding. Every capacitor reads 4.6 to 5.5 % high. Magic's sky130A extraction counts metal4 over metal3 (84.03 aF/um2) under each capm, where the top plate lies between the two and no field reaches metal3, so each extracted unit carries about 4.5 % of plate-to-plate capacitance that the kit's model already holds. A lone 16 by 6.79 um kit unit with no wiring extracts 10.03 fF between its plates for 222 fF of device. The row stays in signoff/pending with a reason that starts with 'tool:', and the arrays are drawn to the model, not to the extraction.

checks/mim_overlap.tcl stands in for the row in `make test`. It draws each unit size alone, extracts it, takes that plate-to-plate capacitance off every capacitor of the same run log and holds the rest to 2 %. The rest lies 0.17 to 1.04 % above the table, which is the wiring of the array (the metal5 tracks and the risers), and section 1's Cp is the worst.

Section 1's Cz into the I+ input is compared with the hand value tau_z1 / (2 pi f0 Rz) = 0.112725 / (2 pi x 1 MHz x 20 kohm) = 0.89704 pF. The extraction gives 0.94057 pF (+4.85 %), and the same less the overlap 0.90060 pF (+0.40 %). `make test` holds the first within 10 %, so a factor of 2 fails, and the second within 1 %.

## 7 Checks

The centroid check (checks/centroid.tcl) reads a capacitor array's GDS in Magic, flattens and extracts it, finds every capm region with its extracted device and nets, leaves the dummy units out, and fails when any capacitor's centroid lies more than 0.01 um from the centroid of all capacitor units, when a unit belongs to no capacitor of the map, or when the layout or the map is missing or unreadable. A unit counts as a dummy only when both of its plates are on one tie net of the map (vss). A dummy whose bottom plate is joined to a capacitor's plate, left floating or tied to another net is a stray unit, because it would hang a unit-sized capacitor from its tie net onto that node. Before Magic reads the layout, the check walks the GDS record chain (shapes::check_gds in checks/shapes.tcl, shared with the tap-ring check) and refuses a file that does not end in an ENDLIB record followed only by zero padding, because Magic reads a file cut short up to the cut and still finds the cell. `make test` runs it on the six arrays, and every offset is below 0.00001 um. Its tests (tests/centroid.test) cover a unit moved one pitch, shifts just inside and just past the limit, a four-unit case worked by hand, the worse of two capacitors in both orders, stray units, dummies with a plate on a capacitor net at either end or both, on an outside net, between two tie nets or floating, files without ENDLIB, cut inside a record or with data after ENDLIB, and missing or garbled inputs. tests/pure/shapes.test tests the record walk on small files built in the test.

The planted fault `cz_off_centroid` (tests/faults/cz_off_centroid.patch) swaps one cz_ip unit of section 1 with its cp_ip neighbour after the map check. LVS still matches, and the centroid check fails with cz_ip 4.77 um and cp_ip 9.75 um off the centroid.

The primitives are tested without a flow run in tests/resistor.test, tests/mim_array.test, tests/pure/centroid_map.test, tests/pure/arcpf_resistors.test, tests/pure/arcpf_capacitors.test and tests/pure/mim_overlap.test.

## 8 Run time

The arcpf sign-off of the twelve arrays took 2 s for the rebuilt netlists, 4 s each for lvs and pex, 44 s for drc, 13 s for `passive_values` and 5 s for the two faults on this machine's eight cores. The whole `.ci/run` on a clean clone is given in Section 9.

## 9 Continuous integration

The clean-clone run of `.ci/run` with an empty HOME at the commit that added these arrays (da648e1) ended with `tests: 820 passed, 0 failed` after 14 min 50 s on this machine's eight cores, with other runs sharing them. At commit 2e3e993, with the six sections added, it ended with `tests: 899 passed, 0 failed` after 17 min 51 s.

## 10 Design review

DR-4 and DR-8 of the plan's review are covered here, and doc/design_review.rst names the tests and runs. Dummy units are recognized by their tie net (vss) in the centroid check, and every resistor count is even with 5 kohm units. One array a section holds all eight capacitors inside a narrow capm strip, and the budgets of Section 5 were written before any section is drawn.
