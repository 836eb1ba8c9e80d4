#!/usr/bin/env python3
# ============================================================
#  plot_arcpf.py   cascade responses for the datasheet
# ============================================================
"""Draw the ideal cascade's responses, or the drawn cascade's IRR.

Usage: plot_arcpf.py RESPONSE_TXT OUT_PNG
       plot_arcpf.py --irr OUT_PNG LABEL=IRR_TXT ...

RESPONSE_TXT is the wrdata file of cascade_ideal.sp for the nominal
values (frequency, wanted magnitude, frequency, image magnitude).
IRR_TXT is the cascade_irr.txt that benches/cascade.sp writes
(frequency, IRR in dB, frequency, wanted gain in dB), one a corner.
"""
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from wrdata import read_pairs  # noqa: E402


def read_response(path):
    frequency, (wanted, image) = read_pairs(path)
    return frequency, wanted, image


def plot_irr(out, runs):
    figure, axis = plt.subplots(figsize=(6, 4))
    for run in runs:
        label, _, path = run.partition("=")
        if not path:
            raise SystemExit(f"{run} is not LABEL=IRR_TXT")
        frequency, (irr, _gain) = read_pairs(path)
        axis.semilogx(frequency, irr, label=label)
    axis.axhline(30, color="k", linestyle="--", linewidth=0.8)
    for edge in (1e5, 2e5, 5e6, 1e7):
        axis.axvline(edge, color="0.6", linestyle=":", linewidth=0.8)
    axis.set_xlim(1e5 / 2, 2e7)
    axis.set_ylim(0, 70)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("image rejection (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=120)


def main(argv):
    if len(argv) >= 4 and argv[1] == "--irr":
        plot_irr(argv[2], argv[3:])
        return
    if len(argv) != 3:
        raise SystemExit(__doc__)
    frequency, wanted, image = read_response(argv[1])
    reference = wanted[0]
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.semilogx(frequency, [20 * math.log10(v / reference) for v in wanted], label="wanted sequence")
    axis.semilogx(frequency, [20 * math.log10(v / reference) for v in image], label="image sequence")
    axis.axhline(-30, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain relative to the wanted gain at 100 kHz (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(argv[2], dpi=120)


if __name__ == "__main__":
    main(sys.argv)
