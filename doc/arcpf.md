# Active RC polyphase filter datasheet

## 1 Design

The filter is the six-section active RC polyphase filter of the Kitami paper (Section 2 and Section 6), scaled from a 1 to 100 MHz passband down to 0.1 to 10 MHz. Each section is a passive RC polyphase network of four Rz and four Cz, followed by two fully differential OTAs with Rp in parallel with Cp from each output to its input. Rz equals Rp in every section. The sections are cascaded in the order 6, 1, 2, 3, 4, 5, so that section 6, which has the largest elements and the best matching, sees the image sequence first.

The sections are not drawn yet. This datasheet holds the element values and the response of the ideal cascade, which the drawn sections will be held to.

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

## 4 Open items

The sections, their passive arrays, the cascade on the extracted sections and its faults are not built yet, and each stands in signoff/pending. signoff/arcpf.toml holds the locked limits, the six cells as not drawn, the `[[rebuilt]]` comparison of sections.csv and the fault `k_for_m`.
