#!/usr/bin/env python3
# ============================================================
#  plot_ota.py   OTA Bode and THD plots for the datasheet
# ============================================================
"""Draw the open-loop Bode plot and THD against output swing.

Usage: plot_ota.py BODE_TXT THD_LOG [THD_LOG ...] OUT_DIR

BODE_TXT is the wrdata file of ota_ac (frequency, gain in dB, frequency,
phase in degrees). Each THD_LOG is the run.log of one ota_thd corner,
named after its folder.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from wrdata import read_pairs  # noqa: E402

STEP = re.compile(r"^ota_thd: input (\S+) V peak, output (\S+) Vpp, THD (\S+) %$")


def read_bode(path):
    frequency, (gain, phase) = read_pairs(path)
    return frequency, gain, phase


def read_thd(path):
    points = []
    with open(path) as handle:
        for line in handle:
            match = STEP.match(line.strip())
            if match:
                points.append((float(match.group(2)), float(match.group(3))))
    if not points:
        raise ValueError(f"{path}: no ota_thd step lines")
    return sorted(points)


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__)
    bode_path, thd_paths, out_dir = argv[1], argv[2:-1], argv[-1]
    os.makedirs(out_dir, exist_ok=True)

    # Bode
    frequency, gain, phase = read_bode(bode_path)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    top.semilogx(frequency, gain)
    top.set_ylabel("gain (dB)")
    top.grid(True, which="both", alpha=0.3)
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out_dir, "ota_bode.png"), dpi=120)

    # THD against swing
    figure, axis = plt.subplots(figsize=(6, 4))
    for path in thd_paths:
        points = read_thd(path)
        corner = os.path.basename(os.path.dirname(os.path.abspath(path)))
        axis.semilogy([p[0] for p in points], [p[1] for p in points], "o-", label=corner)
    axis.axhline(1.0, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("differential output (Vpp)")
    axis.set_ylabel("THD (%)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out_dir, "ota_thd.png"), dpi=120)


if __name__ == "__main__":
    main(sys.argv)
