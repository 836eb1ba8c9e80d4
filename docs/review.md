# dowel-rack review table

## 1 Findings of the plan's design review

Each finding of the design review of the plan is listed below with the test or run that covers it, or with the step of the plan's order of work (architecture, Section 12) in which it arrives. A finding marked as arriving later has no test yet.

| Finding | Subject | Covered by |
|---|---|---|
| DR-1 | Cp6 fault could never fail image rejection | the ideal cascade in the order 6, 1, 2, 3, 4, 5 (benches/cascade_ideal.sp, run by tests/test_cascade_ideal.py in `make test`) gives 36.90 dB nominal, 16.32 dB with one Cp of section 6 doubled and 36.90 dB with all four doubled; the sections.csv column `position` carries the order. The faults on the drawn cascade wait for it (`unbuilt:fault_double_cp6`, `unbuilt:double_cp6_all`) |
| DR-2 | positive feedback sign hidden from AC | bench `ota_ac` prints `gain_db` only when the phase of the differential gain at 10 Hz lies within 10 degrees of 180, at all 13 corners in `signoff run signoff/ota.toml`. The Miller pole of the resized OTA sits at about 2.4 to 160 kHz, and at 1 kHz the phase of a correct OTA is 157.5 degrees at ss_1v71_m40, so the sign is read below the pole; the 1 kHz phase is still printed as `phase_deg` |
| DR-3 | Table 1 comparison too tight | tests/test_polyphase.py compares every entry of Table 1 and Table 2, epsilon, As and Ap to one unit in the last printed digit, with cases just inside and just past one unit; the fault `k_for_m` fails it in every `signoff run signoff/arcpf.toml` |
| DR-4 | centroid rules rejected the arrays | arrives with the MiM and resistor arrays and the centroid check (step 4) |
| DR-5 | transistor-level search broke the CI budget | every bench of signoff/ota.toml sets `minutes` to about twice its measured run on the extracted netlist, and the run times are recorded in the OTA datasheet. Group C is drawn as 8 wide fingers a side instead of 48 narrow ones, because the narrow fingers gave 9299 extracted resistors and a `ota_thd` run of about 9 minutes a corner |
| DR-6 | one missed corner hides every IRR fault | arrives with the cascade faults (step 6) |
| DR-7 | a met row could be reopened quietly | checks/met_rows.tcl, run by `make test` on signoff/pending and signoff/met, fails when a pending row covers a met key or lies under one, and on a missing file or an unparsed line; tests/met_rows.test holds the cases (a re-added row, wildcards over met keys, a narrower row under a met key, missing and garbled files) |
| DR-8 | section area rows out of reach | arrives with the sections (step 5) |

## 2 Cases of the second review

A second review of the plan raised six cases. Each held for the plan as written, and each is recorded here with where it now stands.

| Case | Subject | Standing |
|---|---|---|
| 1 | common-mode latch at power-up not seen by the cascade's transient | the OTA has its own bench `ota_startup` and row `startup` (vdd ramped from 0 V with no operating point, common-mode kicks both ways, judged 20 to 22 us), and the row `cm_states` (bench `ota_cmdc`) counts the common-mode operating points of section 1's network by a DC sweep of both outputs, with the planted fault `weak_cmfb` that must fail it. The cascade rule stands in pending row `unbuilt:cascade_startup` |
| 2 | carry bench interpolates across the residue jump | not built yet; the bisection rule stands in pending row `unbuilt:carry` |
| 3 | no SAR or OTA figure run with mismatch | the OTA has own rows with ten fixed-seed mismatch samples at typical for gain, idd and CMRR in signoff/ota.toml; the DAC part stands in pending row `unbuilt:dac_mismatch` |
| 4 | no switch can sample the converter's input | not built yet; pending row `unbuilt:sar_sampling_switch` |
| 5 | the filter's input level tracks only in the bench | not built yet; pending row `unbuilt:vcm_replica` |
| 6 | the 5 pF load sits on section 6 instead of the last section | not built yet; the rule stands in pending row `unbuilt:cascade` |

## 3 Findings of the review of the revised plan

The review of the revised plan raised four findings. The two that touch the OTA are answered as follows, and the other two wait for the blocks they concern.

| Finding | Subject | Standing |
|---|---|---|
| R-1 | current moved into group C removes the section loop's phase margin | group C carries most of the current and a 15 by 15 um MiM Miller capacitor from each internal node to its output sets the dominant pole. The locked stretch row `phase_margin` (bench `ota_loop`, section 1's network, Middlebrook double injection) is measured at all 13 corners. Section 6's loop and the common-mode loop margin have no bench in CI yet and belong to the OTA loop-stability issue |
| R-2 | the carry window was absolute while gain error moves every transition | not built yet; the rule stands in pending row `unbuilt:carry` |
| R-3 | replica and common-mode inverters with different trip points | group A, both averaging groups, CMFF and CMFB are drawn from one unit inverter (nfet 0.84, pfet 2.52, l 0.5 um) and differ only in count, in blocks/ota/ota.spice and blocks/ota/ota.tcl alike, which LVS holds together. The section replica arrives with the sections (`unbuilt:vcm_replica`) |
| R-4 | the power-up transient broke the arcpf budget | not built yet; the cascade power-up bench stands in pending row `unbuilt:cascade_startup` |
