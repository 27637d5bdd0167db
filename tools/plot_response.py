#!/usr/bin/env python3
"""Transimpedance against frequency from the zt bench's zt.txt, as a PNG."""

import argparse

import numpy as np


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="zt.txt of a zt run (frequency, |Zt|)")
    parser.add_argument("png")
    parser.add_argument("--title", default="Differential transimpedance (zt bench, tt, extracted core)")
    args = parser.parse_args()

    data = np.loadtxt(args.data)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
        raise SystemExit(f"{args.data}: expected two columns of frequency and |Zt|")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.semilogx(data[:, 0], data[:, 1] / 1e3, color="tab:blue")
    axes.axvspan(50e3, 1.65e6, color="tab:green", alpha=0.1, label="sideband band, 50 kHz to 1.65 MHz")
    axes.axhline(4.0, color="gray", linestyle="--", linewidth=0.8, label="4 kohm limit")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zt| (kohm)")
    axes.set_title(args.title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower center", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
