#!/usr/bin/env python3
"""Plots a rotated butterfly written by an SNM deck back in the Q, QB plane."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from buka.snm import read_butterfly, static_noise_margin  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("curves")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    u, v1, v2 = read_butterfly(args.curves)
    snm = static_noise_margin(u, v1, v2)
    root2 = 2 ** 0.5
    figure, axes = plt.subplots(figsize=(3.6, 3.6), dpi=110)
    axes.plot((u + v1) / root2, (v1 - u) / root2, label="QB = F(Q)")
    axes.plot((u + v2) / root2, (v2 - u) / root2, label="Q = F(QB)")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title(f"{args.title}\nSNM {snm * 1000:.0f} mV", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
