"""Long records on the channel model: linearity over amplitude, a long frame spectrum and trim statistics."""

import argparse
import csv
import math
import os
import re
import shutil
import sys

import numpy as np

from .bench import MODEL_FOLDER, MODULES, BenchError, model_lines, ngspice, start_up
from . import fit

ROOT = os.path.dirname(MODEL_FOLDER)

# benches/ is on the path through model.bench
import spectrum  # noqa: E402
from spectrum import SpectrumError  # noqa: E402
from trim.search import TrimError, projected, rejection_db, search_balance  # noqa: E402

MODEL_RUN = os.path.join("build", "signoff", "touchrx.sim.model", "spec", "model", "tt")
RECORDS = os.path.join("build", "records")
VALUES = os.path.join("build", "signoff", "touchrx", "spec", "values.csv")
RUN_LABEL = "model of the extracted core, tt, make records"

LIN_AMPLITUDES = (0.1, 0.2, 0.5, 1.0, 1.5, 2.0)
REFERENCE_AMPLITUDE = 0.1

ENVELOPE_HZ = spectrum.BIN_HZ
FRAME_PERIODS = 32
FRAME_TOUCH = 0.92
LATE_PERIODS = 2

MISMATCH_ROW = "gain_mismatch"
MISMATCH_CORNER = "tt"
DRAWS = 10000
SEED = 1
BALANCE_CODES = 32
NOMINAL_BALANCE = 16
TEST_FREQUENCY = 1e6
PERCENTILES = (0.1, 1, 5, 10, 50, 90)
THRESHOLDS_DB = (40.0, 50.0)

# the model's AC solution is linear, so A plus B must equal both driven to round-off
SUPERPOSITION_TOLERANCE = 1e-6

DECK = """touchrx record {name} on the channel model
{includes}
.include {root}/benches/include/channel.spice
.include {root}/benches/include/powered.spice
{circuit}
.control
{preamble}
{analysis}
.endc
.end
"""

TRANSIENT = """save outp outn
tran {step} {stop} {start} 5n
let vdiff = v(outp) - v(outn)
wrdata {name}.txt vdiff"""

LIN_CIRCUIT = """xtxa txa 0 txsource amp={amplitude}
vtxb txb 0 0
xela txa rxa electrode
xelb txb rxb electrode"""

FRAME_CIRCUIT = f"""xtxa txa 0 txsource touch={FRAME_TOUCH}
xtxb txb 0 txsource
xela txa rxa electrode
xelb txb rxb electrode"""

AC_CIRCUIT = """vtxa txa 0 dc 0 ac 0
vtxb txb 0 dc 0 ac 0
xela txa rxa electrode
xelb txb rxb electrode"""

AC_RUN = """alter vtxa ac = {drive_a}
alter vtxb ac = {drive_b}
ac lin 1 {frequency} {frequency}
let response = v(outp) - v(outn)
wrdata responses.txt response"""


class RecordError(Exception):
    pass


# model run

def prepare(model_folder, folder):
    """Copies the fitted parameters and compiled modules of a model run into the record's folder."""
    needed = ["parameters.spice"] + [f"{module}.osdi" for module in MODULES]
    for name in needed:
        path = os.path.join(model_folder, name)
        if not os.path.isfile(path):
            raise RecordError(f"{path}: missing, run signoff sim signoff/touchrx.toml model --corner tt first")
    os.makedirs(folder, exist_ok=True)
    for name in needed:
        shutil.copyfile(os.path.join(model_folder, name), os.path.join(folder, name))
    start_up(folder, ROOT)


def deck(name, folder, circuit, analysis):
    includes, preamble = model_lines(folder)
    return DECK.format(name=name, includes=includes, root=ROOT, circuit=circuit, preamble=preamble,
                       analysis=analysis)


def parameter(path, name):
    """One value of a .param file as the model bench writes it."""
    found = []
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(rf"\.param\s+{re.escape(name)}\s*=\s*(\S+)", line.strip())
            if match:
                found.append(match.group(1))
    if len(found) != 1:
        raise RecordError(f"{path}: expected one .param {name}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise RecordError(f"{path}: .param {name} = {found[0]} is not a number") from None


def transient(folder, name, circuit, stop):
    analysis = TRANSIENT.format(step=f"{spectrum.SAMPLE_STEP:g}", stop=f"{stop:g}",
                                start=f"{spectrum.WINDOW_START - 0.1e-6:g}", name=name)
    ngspice(folder, name, deck(name, folder, circuit, analysis))
    return os.path.join(folder, f"{name}.txt")


# linearity

def scaled_deviation(amplitudes, reference, ratio):
    """Largest |20 log10(amplitude / (ratio reference))| over the sideband bins, and its bin."""
    worst, worst_bin = 0.0, None
    for n in spectrum.SIDEBAND_BINS:
        if amplitudes[n] <= 0 or reference[n] <= 0:
            raise RecordError(f"sideband bin {n} is empty")
        deviation = abs(20 * math.log10(amplitudes[n] / (ratio * reference[n])))
        if worst_bin is None or deviation > worst:
            worst, worst_bin = deviation, n
    return worst, worst_bin


def linearity(spectra):
    """Rows of amplitude, sideband deviation, its bin and off-grid margin, against the least amplitude."""
    if REFERENCE_AMPLITUDE not in spectra:
        raise RecordError(f"no run at the reference amplitude {REFERENCE_AMPLITUDE:g}")
    reference = spectra[REFERENCE_AMPLITUDE]
    rows = []
    for amplitude in sorted(spectra):
        deviation, worst_bin = scaled_deviation(spectra[amplitude], reference, amplitude / REFERENCE_AMPLITUDE)
        rows.append((amplitude, deviation, worst_bin, spectrum.offgrid_margin(spectra[amplitude])))
    return rows


def linearity_summary(rows):
    """Largest sideband deviation and least off-grid margin over the rows."""
    if not rows:
        raise RecordError("no linearity rows")
    return max(row[1] for row in rows), min(row[3] for row in rows)


def record_lin(model_folder, out):
    folder = os.path.join(out, "lin")
    prepare(model_folder, folder)
    spectra = {}
    for amplitude in LIN_AMPLITUDES:
        name = f"lin_{amplitude:g}"
        path = transient(folder, name, LIN_CIRCUIT.format(amplitude=f"{amplitude:g}"), spectrum.WINDOW_STOP)
        spectra[amplitude] = spectrum.bin_amplitudes(path)
    rows = linearity(spectra)

    lines = [f"electrode A alone, B quiet, amplitude against {REFERENCE_AMPLITUDE:g} of full, "
             f"window {spectrum.WINDOW_START * 1e6:g} to {spectrum.WINDOW_STOP * 1e6:g} us",
             "amplitude  sideband_dev_db  at_khz  offgrid_db"]
    for amplitude, deviation, worst_bin, margin in rows:
        if amplitude == REFERENCE_AMPLITUDE:
            lines.append(f"{amplitude:9g}  {'reference':>15}  {'':>6}  {margin:10.4g}")
        else:
            lines.append(f"{amplitude:9g}  {deviation:15.4g}  {worst_bin * spectrum.BIN_HZ / 1e3:6g}  {margin:10.4g}")
    worst, least = linearity_summary(rows)
    lines.append(f"worst_sideband_dev_db = {worst:.6g}")
    lines.append(f"least_offgrid_db = {least:.6g}")
    plot_lin(rows, os.path.join(out, "lin.png"))
    return lines


def plot_lin(rows, path):
    plt = pyplot()
    amplitude = [row[0] for row in rows]
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    left.plot(amplitude, [row[1] for row in rows], "o-", color="tab:blue")
    left.axhline(0.5, color="gray", linestyle="--", linewidth=0.8)
    left.set_xlabel("TX amplitude (of full)")
    left.set_ylabel("sideband deviation (dB)")
    right.plot(amplitude, [row[3] for row in rows], "o-", color="tab:red")
    right.axhline(40, color="gray", linestyle="--", linewidth=0.8)
    right.set_xlabel("TX amplitude (of full)")
    right.set_ylabel("off-grid margin (dB)")
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"Electrode A alone ({RUN_LABEL})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# long frame spectrum

def periodic_window(time, value, start, periods, step=spectrum.SAMPLE_STEP):
    """Exactly `periods` envelope periods from start, on the bench's sample grid."""
    exact = periods / ENVELOPE_HZ / step
    count = int(round(exact))
    if count < 2 or abs(exact - count) > 1e-6:
        raise RecordError(f"{periods} envelope periods are not a whole number of {step:g} s steps")
    grid = start + np.arange(count) * step
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise RecordError(f"waveform spans {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
                          f"window needs {grid[0] * 1e6:.3f} to {grid[-1] * 1e6:.3f} us")
    return np.interp(grid, time, value)


def long_spectrum(path, periods, start=spectrum.WINDOW_START):
    time, value = spectrum.load_waveform(path)
    window = periodic_window(time, value, start, periods)
    return spectrum.amplitudes(window, len(window))


def frame_bins(periods):
    """Sideband, on-grid off-grid and between-grid bins of a spectrum over `periods` envelope periods."""
    top = max(spectrum.OFFGRID_BINS) * periods
    sideband = [n * periods for n in spectrum.SIDEBAND_BINS]
    grid = [n * periods for n in spectrum.OFFGRID_BINS]
    between = [k for k in range(1, top + 1) if k % periods]
    return sideband, grid, between


def frame_figures(amplitudes, periods):
    """Largest sideband, largest off-grid component anywhere off the sidebands up to bin 100, and the floor."""
    sideband, grid, between = frame_bins(periods)
    if len(amplitudes) <= max(grid):
        raise RecordError(f"{len(amplitudes)} bins, the off-grid set needs {max(grid) + 1}")
    resolution = ENVELOPE_HZ / periods
    largest = max(sideband, key=lambda k: amplitudes[k])
    reference = amplitudes[largest]
    if reference <= 0:
        raise RecordError("every sideband bin is empty")
    offgrid = max(grid + between, key=lambda k: amplitudes[k])
    on_grid = max(grid, key=lambda k: amplitudes[k])
    off_between = max(between, key=lambda k: amplitudes[k])

    def below(k):
        return 20 * math.log10(max(amplitudes[k], 1e-300) / reference)

    floor = float(np.median([below(k) for k in between]))
    return {
        "resolution_hz": resolution,
        "sideband_v": reference,
        "sideband_hz": largest * resolution,
        "offgrid_v": amplitudes[offgrid],
        "offgrid_hz": offgrid * resolution,
        "offgrid_margin_db": -below(offgrid),
        "grid_margin_db": -below(on_grid),
        "grid_worst_hz": on_grid * resolution,
        "between_margin_db": -below(off_between),
        "between_worst_hz": off_between * resolution,
        "floor_db": floor,
    }


def record_frame(model_folder, out, periods=FRAME_PERIODS):
    folder = os.path.join(out, "frame")
    prepare(model_folder, folder)
    stop = spectrum.WINDOW_START + periods / ENVELOPE_HZ
    path = transient(folder, "frame", FRAME_CIRCUIT, stop)
    amplitudes = long_spectrum(path, periods)
    figures = frame_figures(amplitudes, periods)

    # the CI bench's 20 us window, and a window two periods later that leaves more start-up out
    short = spectrum.bin_amplitudes(path)
    on_grid = amplitudes[::periods]
    late_start = spectrum.WINDOW_START + LATE_PERIODS / ENVELOPE_HZ
    late = frame_figures(long_spectrum(path, periods - LATE_PERIODS, late_start), periods - LATE_PERIODS)

    lines = [f"frame stimulus, {FRAME_TOUCH:g} of the 1 MHz tone on A, {periods} envelope periods from "
             f"{spectrum.WINDOW_START * 1e6:g} us, bins of {figures['resolution_hz']:g} Hz",
             f"largest_sideband_mv = {figures['sideband_v'] * 1e3:.6g}",
             f"largest_sideband_khz = {figures['sideband_hz'] / 1e3:.6g}",
             f"largest_offgrid_uv = {figures['offgrid_v'] * 1e6:.6g}",
             f"largest_offgrid_khz = {figures['offgrid_hz'] / 1e3:.6g}",
             f"offgrid_margin_db = {figures['offgrid_margin_db']:.6g}",
             f"grid_offgrid_margin_db = {figures['grid_margin_db']:.6g}",
             f"grid_offgrid_worst_khz = {figures['grid_worst_hz'] / 1e3:.6g}",
             f"between_margin_db = {figures['between_margin_db']:.6g}",
             f"between_worst_khz = {figures['between_worst_hz'] / 1e3:.6g}",
             f"between_floor_median_db = {figures['floor_db']:.6g}",
             f"touch_zt_ohm = {spectrum.touch_transimpedance(on_grid):.6g}",
             f"short_window_offgrid_db = {spectrum.offgrid_margin(short):.6g}",
             f"short_window_touch_zt_ohm = {spectrum.touch_transimpedance(short):.6g}",
             f"from {late_start * 1e6:g} us, {periods - LATE_PERIODS} periods:",
             f"late_offgrid_margin_db = {late['offgrid_margin_db']:.6g}",
             f"late_between_margin_db = {late['between_margin_db']:.6g}",
             f"late_between_worst_khz = {late['between_worst_hz'] / 1e3:.6g}",
             f"late_between_floor_median_db = {late['floor_db']:.6g}"]
    plot_frame(amplitudes, periods, figures, os.path.join(out, "frame.png"))
    return lines


def plot_frame(amplitudes, periods, figures, path):
    plt = pyplot()
    sideband, grid, between = frame_bins(periods)
    resolution = figures["resolution_hz"]
    reference = figures["sideband_v"]
    top = max(grid)
    level = 20 * np.log10(np.maximum(amplitudes[1:top + 1], 1e-30) / reference)
    frequency = np.arange(1, top + 1) * resolution / 1e6
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.plot(frequency, level, color="0.6", linewidth=0.4, label=f"every bin of {resolution:g} Hz")
    axes.plot(np.array(sideband) * resolution / 1e6, level[np.array(sideband) - 1], "o", markersize=3,
              color="tab:blue", label="sideband bins")
    axes.plot(np.array(grid) * resolution / 1e6, level[np.array(grid) - 1], "o", markersize=2,
              color="tab:red", label="off-grid bins of the 50 kHz grid")
    axes.axhline(-40, color="gray", linestyle="--", linewidth=0.8)
    axes.set_ylim(-230, 5)
    axes.set_xlim(0, top * resolution / 1e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB below largest sideband")
    axes.set_title(f"Frame, {periods} envelope periods ({RUN_LABEL})", fontsize=9)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# trim statistics

def read_mismatch(path, row=MISMATCH_ROW, corner=MISMATCH_CORNER):
    """The per-sample values of one row at one corner of a sign-off values.csv, in %."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no values file, run signoff run signoff/touchrx.toml first")
    samples = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise RecordError(f"{path}: no column {', '.join(sorted(missing))}")
        for line, entry in enumerate(reader, 2):
            if entry["row"] != row:
                continue
            match = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", entry["where"] or "")
            if not match:
                continue
            sample = int(match.group(1))
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}:{line}: {row} value {entry['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{line}: {row} value {value}")
            if entry["unit"] != "%":
                raise RecordError(f"{path}:{line}: {row} in {entry['unit']!r}, expected %")
            if sample in samples:
                raise RecordError(f"{path}:{line}: {row} {corner} sample {sample} twice")
            samples[sample] = value
    if len(samples) < 2:
        raise RecordError(f"{path}: {len(samples)} rows {row} at {corner} samples, need at least 2")
    return np.array([samples[k] for k in sorted(samples)])


def read_responses(path, codes=BALANCE_CODES, frequency=TEST_FREQUENCY):
    """Responses to A alone and B alone at each code, then both alike at the nominal code."""
    try:
        data = fit.load_sweep(path, 3)
    except fit.FitError as error:
        raise RecordError(str(error)) from None
    off = np.abs(data[:, 0] / frequency - 1) > 1e-9
    if off.any():
        raise RecordError(f"{path}: a response at {data[off, 0][0]:g} Hz, expected {frequency:g}")
    rows = list(data[:, 1] + 1j * data[:, 2])
    if len(rows) != 2 * codes + 1:
        raise RecordError(f"{path}: {len(rows)} responses, expected {2 * codes + 1}")
    responses = {code: (rows[2 * code], rows[2 * code + 1]) for code in range(codes)}
    return responses, rows[-1]


def phase_difference(responses):
    """Phase of B's response, sign turned, against A's at code 16, in rad."""
    alone_a, alone_b = responses[NOMINAL_BALANCE]
    ratio = -alone_b / alone_a
    return math.atan2(ratio.imag, ratio.real)


def nominal_mismatch(responses):
    """A-to-B mismatch at code 16 as the reject bench defines it (B short is positive), as a fraction."""
    alone_a, alone_b = responses[NOMINAL_BALANCE]
    return projected(alone_a + alone_b, alone_a) / abs(alone_a)


def gain_factors(mismatches, nominal):
    """B's gain factors that give these mismatches at code 16, from the model's own."""
    if nominal >= 1:
        raise RecordError(f"nominal mismatch {nominal:g} leaves B no gain")
    return (1 - np.asarray(mismatches, dtype=float)) / (1 - nominal)


def trim_once(responses, factor):
    """Production balance search with B scaled by factor; code, trimmed and untrimmed rejection."""
    def measure(code):
        alone_a, alone_b = responses[code]
        return alone_a, factor * alone_b

    code, _, _ = search_balance(measure)
    alone_a, alone_b = measure(code)
    trimmed = rejection_db(alone_a, alone_a + alone_b)
    alone_a, alone_b = measure(NOMINAL_BALANCE)
    untrimmed = rejection_db(alone_a, alone_a + alone_b)
    return code, trimmed, untrimmed


def distribution(values, percentiles=PERCENTILES, thresholds=THRESHOLDS_DB):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no finite values")
    return {
        "least": float(values.min()),
        "greatest": float(values.max()),
        "percentiles": {p: float(np.percentile(values, p)) for p in percentiles},
        "below": {t: int(np.count_nonzero(values < t)) for t in thresholds},
    }


def trim_statistics(responses, mismatches):
    nominal = nominal_mismatch(responses)
    results = [trim_once(responses, factor) for factor in gain_factors(mismatches, nominal)]
    codes = np.array([result[0] for result in results])
    trimmed = np.array([result[1] for result in results])
    untrimmed = np.array([result[2] for result in results])
    return nominal, codes, trimmed, untrimmed


def record_trim(model_folder, out, values, draws=DRAWS, seed=SEED):
    measured = read_mismatch(values)
    mean, sigma = float(np.mean(measured)), float(np.std(measured, ddof=1))

    folder = os.path.join(out, "trim")
    prepare(model_folder, folder)
    vdd = parameter(os.path.join(folder, "parameters.spice"), "vdd")
    runs = ["set wr_singlescale", "set appendwrite"]
    for code in range(BALANCE_CODES):
        runs.extend(f"alter vbl{k} dc = {vdd * ((code >> k) & 1):g}" for k in range(5))
        runs.append(AC_RUN.format(drive_a=1, drive_b=0, frequency=f"{TEST_FREQUENCY:g}"))
        runs.append(AC_RUN.format(drive_a=0, drive_b=1, frequency=f"{TEST_FREQUENCY:g}"))
    runs.extend(f"alter vbl{k} dc = {vdd * ((NOMINAL_BALANCE >> k) & 1):g}" for k in range(5))
    runs.append(AC_RUN.format(drive_a=1, drive_b=1, frequency=f"{TEST_FREQUENCY:g}"))
    path = os.path.join(folder, "responses.txt")
    if os.path.exists(path):
        os.remove(path)
    ngspice(folder, "trim", deck("trim", folder, AC_CIRCUIT, "\n".join(runs)))
    responses, both = read_responses(path)
    alone_a, alone_b = responses[NOMINAL_BALANCE]
    if abs(both - (alone_a + alone_b)) > SUPERPOSITION_TOLERANCE * abs(alone_a):
        raise RecordError(f"both alike {both:.6g} is not A plus B {alone_a + alone_b:.6g} at code 16")

    generator = np.random.default_rng(seed)
    mismatches = generator.normal(mean / 100, sigma / 100, draws)
    nominal, codes, trimmed, untrimmed = trim_statistics(responses, mismatches)

    lines = [f"mismatch from {values}: {len(measured)} rows {MISMATCH_ROW} at {MISMATCH_CORNER}",
             f"mismatch_mean_pct = {mean:.6g}",
             f"mismatch_sigma_pct = {sigma:.6g}",
             f"model_mismatch_pct = {nominal * 100:.6g}",
             f"model_phase_difference_urad = {phase_difference(responses) * 1e6:.6g}",
             f"draws = {draws}",
             f"seed = {seed}",
             f"least_code = {codes.min()}",
             f"greatest_code = {codes.max()}"]
    for name, values_db in (("trimmed", trimmed), ("untrimmed", untrimmed)):
        summary = distribution(values_db)
        lines.append(f"{name}_least_db = {summary['least']:.6g}")
        lines.append(f"{name}_greatest_db = {summary['greatest']:.6g}")
        lines.extend(f"{name}_p{p:g}_db = {level:.6g}" for p, level in summary["percentiles"].items())
        lines.extend(f"{name}_below_{t:g}_db = {count}" for t, count in summary["below"].items())
    plot_trim(trimmed, untrimmed, draws, os.path.join(out, "trim.png"))
    return lines


def plot_trim(trimmed, untrimmed, draws, path):
    plt = pyplot()
    ceiling = 100.0
    low = math.floor(min(trimmed.min(), untrimmed.min()))
    high = min(ceiling, math.ceil(max(trimmed.max(), untrimmed.max())))
    edges = np.arange(low, max(high, low + 1) + 1.0, 1.0)
    note = f", {high:g} and over in the last bin" if max(trimmed.max(), untrimmed.max()) > high else ""
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.hist(np.minimum(untrimmed, high - 0.5), bins=edges, color="tab:red", alpha=0.6, label="code 16")
    axes.hist(np.minimum(trimmed, high - 0.5), bins=edges, color="tab:blue", alpha=0.6, label="trimmed")
    for level in THRESHOLDS_DB:
        axes.axvline(level, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel(f"rejection at 1 MHz (dB{note})")
    axes.set_ylabel(f"draws of {draws}")
    axes.set_title(f"Untouched rejection, {draws} mismatch draws ({RUN_LABEL})", fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", choices=["lin", "frame", "trim"])
    parser.add_argument("--model", default=MODEL_RUN, help="folder of a model bench run at tt")
    parser.add_argument("--out", default=RECORDS)
    parser.add_argument("--values", default=VALUES, help="values.csv of signoff run signoff/touchrx.toml")
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    status = 0
    for name in args.records:
        print(f"== record {name}, model run {args.model}")
        for suffix in ("txt", "png"):
            stale = os.path.join(args.out, f"{name}.{suffix}")
            if os.path.exists(stale):
                os.remove(stale)
        try:
            if name == "lin":
                lines = record_lin(args.model, args.out)
            elif name == "frame":
                lines = record_frame(args.model, args.out)
            else:
                lines = record_trim(args.model, args.out, args.values, args.draws)
        except (RecordError, BenchError, SpectrumError, TrimError) as error:
            print(f"records: {name}: {error}", file=sys.stderr)
            with open(os.path.join(args.out, f"{name}.txt"), "w") as handle:
                handle.write(f"record {name} failed: {error}\n")
            status = 1
            continue
        lines.insert(0, f"model run {args.model}")
        with open(os.path.join(args.out, f"{name}.txt"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
