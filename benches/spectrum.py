#!/usr/bin/env python3
"""Spectra of the AM-MFE benches: one 20 us window, bins at n x 50 kHz."""

import argparse
import math
import os
import sys

import numpy as np

WINDOW_START = 60e-6
WINDOW_STOP = 80e-6
SAMPLE_STEP = 10e-9
SAMPLES = 2000
BIN_HZ = 50e3

SIDEBAND_BINS = list(range(1, 34, 2))
OFFGRID_BINS = list(range(2, 101, 2))
TOUCH_BINS = (19, 21)
TOUCH_DEPTH = 0.08
SIDEBAND_VOLTS = 0.025

ELECTRODE_R = 2e3
ELECTRODE_C = 53e-12


class SpectrumError(Exception):
    pass


def load_waveform(path):
    """Time and value columns of an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise SpectrumError(f"{path}: no waveform file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise SpectrumError(f"{path}:{number}: unreadable line {line.strip()!r}")
            if len(values) != 2 or not all(math.isfinite(x) for x in values):
                raise SpectrumError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
            rows.append(values)
    if len(rows) < SAMPLES // 2:
        raise SpectrumError(f"{path}: {len(rows)} points, too few for a {SAMPLES}-point window")
    data = np.array(rows)
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise SpectrumError(f"{path}: time does not increase")
    return time, value


def resample(time, value):
    """The window on its 10 ns grid; the waveform must cover all of it."""
    grid = WINDOW_START + np.arange(SAMPLES) * SAMPLE_STEP
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise SpectrumError(
            f"waveform spans {time[0]*1e6:.3f} to {time[-1]*1e6:.3f} us, "
            f"window needs {WINDOW_START*1e6:.0f} to {WINDOW_STOP*1e6:.0f} us")
    return np.interp(grid, time, value)


def amplitudes(samples, count=SAMPLES):
    """Peak amplitude of each bin; bin 0 is the mean."""
    if len(samples) != count:
        raise SpectrumError(f"{len(samples)} samples, expected {count}")
    spectrum = np.abs(np.fft.rfft(samples)) * 2.0 / count
    spectrum[0] /= 2.0
    return spectrum


def bin_amplitudes(path):
    time, value = load_waveform(path)
    return amplitudes(resample(time, value))


def electrode_admittance(frequency):
    omega = 2 * math.pi * frequency
    return abs(1j * omega * ELECTRODE_C / (1 + 1j * omega * ELECTRODE_R * ELECTRODE_C))


def touch_transimpedance(spectrum):
    """Mean over the touch sidebands of output volts over the touch current."""
    ratios = []
    for n in TOUCH_BINS:
        current = TOUCH_DEPTH * SIDEBAND_VOLTS * electrode_admittance(n * BIN_HZ)
        ratios.append(spectrum[n] / current)
    return sum(ratios) / len(ratios)


def sideband_deviation(full, tenth):
    """Largest |20 log10(full / (10 tenth))| over the sideband bins."""
    worst = 0.0
    for n in SIDEBAND_BINS:
        if full[n] <= 0 or tenth[n] <= 0:
            raise SpectrumError(f"bin {n} is empty")
        worst = max(worst, abs(20 * math.log10(full[n] / (10 * tenth[n]))))
    return worst


def offgrid_margin(spectrum):
    """Largest sideband over the largest off-grid bin, in dB."""
    largest_sideband = max(spectrum[n] for n in SIDEBAND_BINS)
    largest_offgrid = max(spectrum[n] for n in OFFGRID_BINS)
    if largest_offgrid <= 0:
        return math.inf
    return 20 * math.log10(largest_sideband / largest_offgrid)


def plot(spectrum, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    reference = max(spectrum[n] for n in SIDEBAND_BINS)
    level = 20 * np.log10(np.maximum(spectrum[1:101], 1e-30) / reference)
    bins = np.arange(1, 101)
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    sideband = bins % 2 == 1
    axes.vlines(bins[sideband] * BIN_HZ / 1e6, -160, level[sideband], color="tab:blue", label="sideband bins")
    axes.vlines(bins[~sideband] * BIN_HZ / 1e6, -160, level[~sideband], color="tab:red", label="off-grid bins")
    axes.axhline(-40, color="gray", linestyle="--", linewidth=0.8)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB below largest sideband")
    axes.set_title(title)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["frame", "lin", "floor"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--png", help="write the spectrum plot here")
    parser.add_argument("--label", default="", help="the run behind the plot, for its title")
    args = parser.parse_args(argv)

    try:
        if args.figure == "frame":
            spectrum = bin_amplitudes(os.path.join(args.dir, "frame.txt"))
            print(f"touch_zt_ohm = {touch_transimpedance(spectrum):.6g}")
            print(f"frame_offgrid_db = {offgrid_margin(spectrum):.6g}")
            if args.png:
                plot(spectrum, args.png, f"Full frame, 8% touch at 1 MHz {args.label}".strip())
        elif args.figure == "lin":
            full = bin_amplitudes(os.path.join(args.dir, "lin_full.txt"))
            tenth = bin_amplitudes(os.path.join(args.dir, "lin_tenth.txt"))
            print(f"sideband_dev_db = {sideband_deviation(full, tenth):.6g}")
            print(f"offgrid_db = {offgrid_margin(full):.6g}")
            if args.png:
                plot(full, args.png, f"Electrode A alone, full amplitude {args.label}".strip())
        else:
            spectrum = bin_amplitudes(os.path.join(args.dir, "floor.txt"))
            print(f"floor_db = {offgrid_margin(spectrum):.6g}")
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
