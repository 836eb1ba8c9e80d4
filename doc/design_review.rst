.. ============================================================
..  design_review.rst   findings of the plan's design reviews
.. ============================================================

Design review table
===================

Every finding of the first four reviews of the plan is listed below with its severity, the fix, and the test, bench or run that covers it, or the pending row under which it waits. A finding is high where it would let a broken block pass sign-off, medium where it would cost a row, and low where it would cost time only. S-1 to S-6 are the six cases of the second review, C-1 and C-2 those of the review of the cascade plan, A-5 the first case of the review of the SAR converter plan to be covered, and P-1 a finding of the project's own.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1. Doubling one Cp of section 6 could never fail image rejection with the cascade in the order 1 to 6.
     - high
     - The cascade runs in the order 6, 1, 2, 3, 4, 5. The fault doubles one Cp, and the all-four reading is an own case.
     - benches/cascade_ideal.sp, run by tests/test_cascade_ideal.py in ``make test``: 36.90 dB nominal, 16.27 dB with one Cp doubled, 36.90 dB with all four. On the extracted cascade (``cascade`` in ``signoff run signoff/arcpf.toml``) the fault ``double_cp6`` reads 15.30 dB against 33.24 dB clean. The own case ``double_cp6_all``, run by ``make test`` on the extracted cascade, keeps 33.36 dB and is listed under ``miss:double_cp6_all``.
   * - DR-2. Feedback to the opposite input was positive, and AC analysis at the metastable point hid it.
     - high
     - Feedback runs from outp to inp and from outn to inn. ``ota_ac`` prints the gain only when the differential phase lies within 10 degrees of 180, read at 10 Hz because the Miller pole of the OTA lies at 2.4 to 160 kHz.
     - ``ota_ac`` at 13 corners in ``signoff run signoff/ota.toml``. The cascade bench prints how far every section output sits from its own ``vcm`` (row ``cascade_vcm``, see C-1). The cascade transient waits under ``unbuilt:cascade_startup``.
   * - DR-3. A comparison to half a unit failed a correct calculator, because the paper truncates some entries.
     - medium
     - Every entry is held to one unit in its last printed digit.
     - tests/test_polyphase.py, with cases just inside and just past one unit. The fault ``k_for_m`` fails it in ``signoff run signoff/arcpf.toml``.
   * - DR-4. The centroid rules rejected the DAC's single units, the dummies and odd resistor counts.
     - medium
     - Dummies are known by their tie net, bit 0 and the terminating unit are judged as one pair, and resistor units are 5 kohm.
     - checks/centroid.tcl leaves units on the dummy net vss out and passes the six section arrays in ``make test`` (every offset 0.00000 um), with tests/centroid.test and the fault ``cz_off_centroid`` (4.77 um) in ``signoff run signoff/arcpf.toml``. Resistor strings of 4 to 52 units of 5 kohm interleave symmetrically (tests/resistor.test, tests/pure/arcpf_resistors.test). In ``sar_dac`` bit 0 and the terminating unit take the two centre cells on one diagonal (``dowel::centroid_map -pair``, tests/pure/centroid_map.test) and the check judges them as the pair ``b0+bt`` (tests/centroid.test and tests/pure/centroid_pair.test). ``make test`` passes ``sar_dac`` with every offset 0.00000 um, and the fault ``dac_off_centroid`` (bit 7 at 0.03906 um) fails it in ``signoff run signoff/sar.toml``.
   * - DR-5. The transistor-level carry search and ``ota_thd`` broke the CI budget.
     - low
     - The budget is built from run counts and every bench sets ``minutes``. Group C of the OTA is drawn as eight wide fingers, because 48 narrow ones made ``ota_thd`` take about nine minutes a corner on the extracted netlist.
     - The OTA run times in the inverter OTA datasheet, Section 9 (``ota_startup`` 146 s at a 1 ns step, ``ota_thd`` 48 s, whole run 14 min 44 s on eight cores). The carry bench waits under ``unbuilt:carry``.
   * - DR-6. One missed corner of ``irr_band`` would make every IRR fault fail without its fault.
     - medium
     - The IRR faults aim at ``irr_full``, judged at the typical corner only.
     - The faults ``double_cp6``, ``swap_iq`` and ``short_segment_irr`` in ``signoff run signoff/arcpf.toml`` each run ``cascade`` at typical alone and fail ``irr_full`` (15.30, -48.08 and 23.45 dB), while the clean ``irr_band`` holds at all 13 corners (35.33 dB at worst, ss_1v71_m40).
   * - DR-7. A met row could be listed in signoff/pending again, and the locked wildcards would accept it.
     - high
     - signoff/met holds every met key, and a check fails when a pending row covers a met key or lies under one.
     - checks/met_rows.tcl, run by ``make test``, with tests/met_rows.test (a re-added row, wildcards, a narrower row, missing and garbled files).
   * - DR-8. Two arrays with full dummy rings exceeded the area rows of sections 3 to 6.
     - medium
     - One array a section holds all eight capacitors with a narrow capm dummy strip, and each area budget is written before the section is drawn.
     - ``dowel::mim_array`` draws the strip, and the twelve arrays and the six sections pass drc, lvs and pex in ``signoff run signoff/arcpf.toml``. The budgets of the section passives datasheet (Section 5), written before the sections were drawn, and the drawn sections (active RC polyphase filter datasheet, Section 6, 18077 to 69118 um2) miss every stretch area row, listed under ``miss:area_s1`` to ``miss:area_s6``.
   * - S-1. A common-mode latch at power-up passes ``.op``, a differential kick and every IRR row.
     - high
     - The OTA ramps vdd from 0 V with no operating point, kicks the common mode both ways and needs every output within 50 mV after 20 us. A DC sweep counts the common-mode operating points of section 1's network.
     - Rows ``startup`` (``ota_startup``, 5 ns step) and ``cm_states`` (``ota_cmdc``) at 13 corners, with the fault ``weak_cmfb`` that fails ``cm_states`` and the case ``cm_limit_cycle`` (the first sizing) that fails ``startup``. The cascade's own row ``cascade_startup`` in ``signoff run signoff/arcpf.toml`` at typical, ss_1v71_m40 and ff_1v89_m40, and signoff/study/cascade_startup.toml at all 13 corners outside CI: 1.98 to 6.10 mV. A latched stand-in section fails it in ``make test`` (1481 mV, tests/cascade_cases.sh), and so does section 6 without CMFB outside CI (739.9 mV, active RC polyphase filter datasheet, Section 8.9).
   * - S-2. Interpolating the top-plate residue across its jump hides a late decision.
     - high
     - Each carry transition is bisected on output codes, and a transition outside its window fails.
     - Waits under ``unbuilt:carry``.
   * - S-3. No SAR or OTA figure was run with mismatch.
     - high
     - The OTA has fixed-seed mismatch rows, and the DAC gets its own mismatch bench through the conversion loop.
     - Rows ``gain_mismatch``, ``idd_mismatch`` and ``cmrr_mismatch`` (ten samples at typical) in signoff/ota.toml. The bench ``dac_mismatch`` runs the DAC's conversion loop on 20 fixed-seed samples at typical with the rows ``dnl_mismatch`` and ``inl_mismatch`` in signoff/sar.toml: at most 0.113 and 0.124 LSB. The width of code 128 had a sigma of 0.023 LSB over those samples and 0.030 LSB over 100 more run outside CI, against 0.031 to 0.035 LSB by hand for a 2 by 2 um unit (SAR converter datasheet, Section 5).
   * - S-4. The converter could not sample its input, because an inverter ties a plate only to a rail and a plain transmission gate is nearly off at ss, 1.71 V, -40 C.
     - high
     - The primitive ``dowel::sample_switch`` with a boosted gate carries every input of the carry bench.
     - Waits under ``unbuilt:sar_sampling_switch``.
   * - S-5. The filter's input level followed the trip point only in the bench.
     - high
     - Each section carries a replica inverter on a ``vcm`` port, and the cascade sources follow the extracted port. The OTA benches already take their source level from a replica of the unit inverter (benches/replica.inc).
     - Every section draws a replica of the OTA's unit inverter on its ``vcm`` port (LVS in ``signoff run signoff/arcpf.toml``), ``section_ac`` biases each extracted section from its own port, and ``cascade`` drives section 6 from its extracted ``vcm`` (0.657 to 0.847 V over the 13 corners). The active RC polyphase filter datasheet (Section 4) states that the driving stage must follow ``vcm``.
   * - S-6. The 5 pF loads sat on section 6, an internal node, instead of the last section's outputs.
     - high
     - The loads go on section 5's outputs only, in the AC and transient runs.
     - benches/cascade.sp loads only section 5's four outputs with 5 pF. The stand-in cases of tests/cascade_cases.sh hold the whole deck, loads included, within 0.1 dB of benches/cascade_ideal.sp. The transient waits under ``unbuilt:cascade_startup``.
   * - R-1. Current moved into group C lowers the internal-node pole and the section loop's margin.
     - high
     - A MiM Miller capacitor from each internal node to its output sets the dominant pole, and group C carries most of the current. The OTA is sized in the loops of sections 1 and 6.
     - The own binding rows ``loop_s1`` and ``loop_s6`` (closed loops of sections 1 and 6 with the next section as load, worst 66.5 and 52.0 degrees) and the stretch row ``phase_margin`` (worst 48.7 degrees at ff_1v71_m40), all at 13 corners, and the own row ``cmloop`` (common-mode loop in section 1's network, broken at the output pins, worst 68.8 degrees at ff_1v71_m40), compared once with the ring after a common-mode kick by ``make test`` (tests/cases/cmring).
   * - R-2. An absolute carry window missed transitions moved by the gain error of the parasitics outside the DAC.
     - medium
     - The prediction reads the extracted converter's top-plate node, the first transition is bisected over 4 LSB, and the others are centred on it.
     - Waits under ``unbuilt:carry``.
   * - R-3. Replica and common-mode inverters of different L have trip points up to 100 mV apart.
     - medium
     - Groups A and B, CMFF, CMFB and the replica share one unit inverter and differ only in count.
     - blocks/ota/ota.spice and blocks/ota/ota.tcl (nfet 0.84, pfet 2.52, l 0.5 um), held together by LVS in ``signoff run signoff/ota.toml``. The section replica (blocks/arcpf/section.tcl) and the benches' replica (build/benches/replica.inc, written by benches/replica.awk) are both read from the group A devices of blocks/ota/ota.spice, with tests in tests/pure/arcpf_replica.test and tests/run, and the section replica is held to its schematic by LVS in ``signoff run signoff/arcpf.toml``. ``section_ac`` prints ``vcm_offset_mv``, the largest distance of any section output from its own ``vcm`` with every input at ``vcm``: 1.21 mV on the extracted sections at typical.
   * - R-4. A power-up transient before every AC run broke the arcpf budget.
     - low
     - The power-up transient is a bench of its own, and the AC bench carries the samples and faults.
     - ``cascade_startup`` runs at three corners in CI, about 7 minutes each on one thread, and at all 13 in signoff/study/cascade_startup.toml. ``ota_startup`` moved to a 5 ns step (22.0 s against 102.2 s at 1 ns a run), which took the OTA sign-off from 59.6 to 26.3 processor-minutes (inverter OTA datasheet, Section 9).
   * - C-1. A latch sets the power-up reference too, since ``.op`` falls back to source stepping, itself a slow ramp.
     - high
     - Every output is judged against its own section's ``vcm`` port. The AC bench holds its operating point to 50 mV of ``vcm`` as an own row.
     - Row ``cascade_vcm`` at 13 corners in ``signoff run signoff/arcpf.toml``: 0.16 to 4.16 mV. tests/cascade_cases.sh holds the figure to a hand calculation on stand-ins with amplifier offsets, in both orders and just inside and past 50 mV. ``cascade_startup`` judges all 24 outputs against their own ``vcm`` in the same transient (1.98 to 6.10 mV over 13 corners), fails on a latched stand-in in ``make test`` and on section 6 without CMFB outside CI.
   * - C-2. Exact band edges doubled the operating points of every AC run.
     - low
     - One sweep of 50 points a decade from 0.1 MHz x 10^(-15/50), edges at 0.2 and 5 MHz interpolated in log frequency, band tests with a relative tolerance. ngspice 45 spreads a decade sweep evenly over floor(decades x 50) steps between start and stop, so a 20 MHz stop moved every point by up to 0.03 %. The stop is the grid point 19.95 MHz with a little to spare. The same probe found that ``meas`` leaves out a point lying exactly on ``to=``, which made benches/cascade_ideal.sp read 16.32 instead of 16.27 dB with one Cp6 doubled, and its windows now reach a hair past the edges.
     - benches/cascade.sp checks 101 grid points from 0.1 to 10 MHz and one at 1 MHz before it prints. tests/cascade_cases.sh holds two stand-in cases whose least IRR lies exactly on the 10 MHz edge and on the interpolated 5 MHz edge, where the IRR 1/50 decade inside is 3.8 and 1.7 dB higher, to 0.1 dB of the ideal cascade. One run costs about 12 processor-seconds in the sign-off (active RC polyphase filter datasheet, Section 8.9).
   * - A-5. The SAR line of the budget counted only the carry bench, while the rest of the converter would take 35 to 50 processor-minutes.
     - low
     - Each SAR line is measured on its first cell or a stand-in before more is added, and the lines are ceilings.
     - The DAC line: the whole of ``signoff run signoff/sar.toml`` with DRC, LVS, PEX, ``dac_weights``, 20 samples of ``dac_mismatch`` and the fault ``dac_off_centroid`` took 27 s on one core, 0.45 of its 3 processor-minutes (SAR converter datasheet, Section 7). The comparator, switch, converter and carry lines wait under ``unbuilt:sar_comparator``, ``unbuilt:sar_sampling_switch``, ``unbuilt:sar_converter`` and ``unbuilt:carry``.
   * - P-1. The datasheets gave the CMRR, one operating point and mismatch image rejection without the conditions that bound them.
     - low
     - Each statement names its definition or corners, and the cases outside them.
     - Not run here: a change of words.
