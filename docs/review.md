# dowel-rack review table

## 1 Findings of the plan's design review

Each finding of the design review of the plan is listed below with the test or run that covers it, or with the step of the plan's order of work (architecture, Section 12) in which it arrives. A finding marked as arriving later has no test yet.

| Finding | Subject | Covered by |
|---|---|---|
| DR-1 | Cp6 fault could never fail image rejection | arrives with the cascade (step 6); the cascade order 6, 1, 2, 3, 4, 5 is written by the calculator (step 3) |
| DR-2 | positive feedback sign hidden from AC | bench `ota_ac` prints `gain_db` only when the differential phase at 1 kHz lies within 10 degrees of 180, at all 13 corners in `signoff run signoff/ota.toml` |
| DR-3 | Table 1 comparison too tight | arrives with the calculator (step 3) |
| DR-4 | centroid rules rejected the arrays | arrives with the MiM and resistor arrays and the centroid check (step 4) |
| DR-5 | transistor-level search broke the CI budget | every bench of signoff/ota.toml sets `minutes` to about twice its measured run, and the CI time is recorded in the OTA datasheet, Section 5 |
| DR-6 | one missed corner hides every IRR fault | arrives with the cascade faults (step 6) |
| DR-7 | a met row could be reopened quietly | arrives with the met-rows check (step 2, the OTA corner issue) |
| DR-8 | section area rows out of reach | arrives with the sections (step 5) |

## 2 Cases of the second review

A second review of the plan raised six cases. Each held for the plan as written, and each is recorded here with where it now stands.

| Case | Subject | Standing |
|---|---|---|
| 1 | common-mode latch at power-up not seen by the cascade's transient | the OTA alone has its own bench `ota_startup` and row `startup` in signoff/ota.toml (vdd ramped from 0 V with no operating point, common-mode kicks both ways, 25 us); the cascade rule stands in pending row `unbuilt:cascade_startup` |
| 2 | carry bench interpolates across the residue jump | not built yet; the bisection rule stands in pending row `unbuilt:carry` |
| 3 | no SAR or OTA figure run with mismatch | the OTA has own rows with fixed-seed mismatch samples at typical in signoff/ota.toml; the DAC part stands in pending row `unbuilt:dac_mismatch` |
| 4 | no switch can sample the converter's input | not built yet; pending row `unbuilt:sar_sampling_switch` |
| 5 | the filter's input level tracks only in the bench | not built yet; pending row `unbuilt:vcm_replica` |
| 6 | the 5 pF load sits on section 6 instead of the last section | not built yet; the rule stands in pending row `unbuilt:cascade` |
