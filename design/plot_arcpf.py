#!/usr/bin/env python3
# ============================================================
#  plot_arcpf.py   ideal cascade responses for the datasheet
# ============================================================
"""Draw the wanted and image responses of the ideal cascade.

Usage: plot_arcpf.py RESPONSE_TXT OUT_PNG

RESPONSE_TXT is the wrdata file of cascade_ideal.sp for the nominal
values (frequency, wanted magnitude, frequency, image magnitude).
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


def main(argv):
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
