import math

import numpy as np
import pytest

import spectrum
from model import records
from model.records import RecordError
from spectrum import SpectrumError

STEP = 0.0025
PERIODS = 4


# linearity

def sideband_spectrum(level=0.01):
    amplitudes = np.zeros(101)
    amplitudes[spectrum.SIDEBAND_BINS] = level
    return amplitudes


def test_scaled_deviation_both_signs_and_its_bin():
    reference = sideband_spectrum()
    for error_db in (0.3, -0.7):
        scaled = 20 * reference
        scaled[13] *= 10 ** (error_db / 20)
        deviation, worst = records.scaled_deviation(scaled, reference, 20)
        assert deviation == pytest.approx(abs(error_db), rel=1e-9)
        assert worst == 13


def test_scaled_deviation_catches_a_wrong_ratio():
    reference = sideband_spectrum()
    deviation, _ = records.scaled_deviation(10 * reference, reference, 20)
    assert deviation == pytest.approx(20 * math.log10(2), rel=1e-9)


def test_scaled_deviation_keeps_the_larger_of_two_in_both_orders():
    reference = sideband_spectrum()
    for first, second in ((0.2, -0.5), (-0.5, 0.2)):
        scaled = 2 * reference
        scaled[3] *= 10 ** (first / 20)
        scaled[31] *= 10 ** (second / 20)
        deviation, worst = records.scaled_deviation(scaled, reference, 2)
        assert deviation == pytest.approx(0.5, rel=1e-9)
        assert worst == (31 if second == -0.5 else 3)


def test_scaled_deviation_with_an_empty_bin_fails():
    reference = sideband_spectrum()
    reference[17] = 0
    with pytest.raises(RecordError, match="bin 17"):
        records.scaled_deviation(reference, reference, 1)


def test_linearity_rows_against_the_tenth_amplitude():
    tenth = sideband_spectrum(1e-3)
    full = 10 * tenth
    double = 20 * tenth
    double[9] *= 10 ** (-0.2 / 20)
    double[40] = 2e-4
    rows = records.linearity({2.0: double, 0.1: tenth, 1.0: full})
    assert [row[0] for row in rows] == [0.1, 1.0, 2.0]
    assert rows[0][1] == 0 and rows[1][1] == pytest.approx(0, abs=1e-9)
    assert rows[2][1] == pytest.approx(0.2, rel=1e-9) and rows[2][2] == 9
    assert rows[2][3] == pytest.approx(40.0, rel=1e-9)


def test_linearity_summary_in_both_orders():
    rows = [(0.1, 0.0, 1, 80.0), (1.0, 0.3, 3, 55.0), (2.0, 0.1, 5, 61.0)]
    for ordered in (rows, rows[::-1]):
        assert records.linearity_summary(ordered) == (0.3, 55.0)


def test_linearity_without_the_reference_fails():
    with pytest.raises(RecordError, match="reference amplitude"):
        records.linearity({1.0: sideband_spectrum()})


# long spectrum

def write_waveform(path, components, start=59.9e-6, periods=PERIODS, step=5e-9):
    """components: {frequency in Hz: amplitude}, cosines."""
    stop = spectrum.WINDOW_START + periods / records.ENVELOPE_HZ + step
    time = np.arange(start, stop, step)
    value = np.zeros_like(time)
    for frequency, amplitude in components.items():
        value += amplitude * np.cos(2 * math.pi * frequency * time)
    np.savetxt(path, np.column_stack([time, value]))
    return path


def test_long_spectrum_amplitudes_and_resolution(tmp_path):
    resolution = records.ENVELOPE_HZ / PERIODS
    path = write_waveform(tmp_path / "w.txt", {1.05e6: 3e-3, 37 * resolution: 2e-6})
    amplitudes = records.long_spectrum(str(path), PERIODS)
    assert len(amplitudes) == PERIODS * 2000 // 2 + 1
    assert amplitudes[21 * PERIODS] == pytest.approx(3e-3, rel=1e-4)
    assert amplitudes[37] == pytest.approx(2e-6, rel=1e-3)
    assert amplitudes[36] < 1e-9 and amplitudes[38] < 1e-9


def test_amplitudes_of_any_length_of_a_cosine_and_the_mean():
    count = 1000
    time = np.arange(count)
    samples = 0.25 + 0.5 * np.cos(2 * math.pi * 7 * time / count)
    amplitudes = spectrum.amplitudes(samples, count)
    assert amplitudes[0] == pytest.approx(0.25)
    assert amplitudes[7] == pytest.approx(0.5)


@pytest.mark.parametrize("upper, lower", [(3e-3, 2e-3), (2e-3, 3e-3)])
def test_frame_figures_of_a_known_spectrum(tmp_path, upper, lower):
    resolution = records.ENVELOPE_HZ / PERIODS
    components = {1.05e6: upper, 0.95e6: lower, 100e3: 3e-6, 1.25e6 + resolution: 3e-7}
    amplitudes = records.long_spectrum(str(write_waveform(tmp_path / "w.txt", components)), PERIODS)
    figures = records.frame_figures(amplitudes, PERIODS)
    assert figures["resolution_hz"] == pytest.approx(12.5e3)
    assert figures["sideband_hz"] == pytest.approx(1.05e6 if upper > lower else 0.95e6)
    assert figures["sideband_v"] == pytest.approx(3e-3, rel=1e-4)
    assert figures["offgrid_hz"] == pytest.approx(100e3)
    assert figures["offgrid_margin_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["grid_margin_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["between_worst_hz"] == pytest.approx(1.2625e6)
    assert figures["between_margin_db"] == pytest.approx(80.0, abs=0.01)


def test_frame_figures_picks_the_larger_off_grid_in_both_orders():
    sideband, grid, between = records.frame_bins(PERIODS)
    for on_grid, off in ((1e-5, 1e-4), (1e-4, 1e-5)):
        amplitudes = np.full(101 * PERIODS, 1e-12)
        amplitudes[sideband] = 1e-2
        amplitudes[sideband[5]] = 1e-1
        amplitudes[grid[3]] = on_grid
        amplitudes[between[40]] = off
        figures = records.frame_figures(amplitudes, PERIODS)
        expected = between[40] if off > on_grid else grid[3]
        assert figures["offgrid_hz"] == pytest.approx(expected * records.ENVELOPE_HZ / PERIODS)
        assert figures["offgrid_margin_db"] == pytest.approx(60.0)
        assert figures["sideband_hz"] == pytest.approx(sideband[5] * records.ENVELOPE_HZ / PERIODS)


def test_frame_bins_are_disjoint_and_cover_the_band():
    sideband, grid, between = records.frame_bins(PERIODS)
    assert sideband[0] == PERIODS and sideband[-1] == 33 * PERIODS
    assert grid[0] == 2 * PERIODS and grid[-1] == 100 * PERIODS
    assert not set(sideband) & set(grid) and not set(between) & (set(sideband) | set(grid))
    assert len(between) == 100 * (PERIODS - 1)


def test_floor_is_the_median_between_the_bins():
    sideband, grid, between = records.frame_bins(PERIODS)
    amplitudes = np.zeros(101 * PERIODS)
    amplitudes[sideband] = 1.0
    amplitudes[between] = 1e-8
    amplitudes[between[: len(between) // 2 - 1]] = 1e-3
    figures = records.frame_figures(amplitudes, PERIODS)
    assert figures["floor_db"] == pytest.approx(-160.0)
    assert figures["between_margin_db"] == pytest.approx(60.0)


def test_window_of_a_fraction_of_a_period_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(RecordError, match="whole number"):
        records.periodic_window(time, time, 60e-6, 1, step=3e-9)


def test_window_past_the_waveform_fails(tmp_path):
    path = write_waveform(tmp_path / "w.txt", {1.05e6: 3e-3}, periods=2)
    with pytest.raises(RecordError, match="window needs"):
        records.long_spectrum(str(path), PERIODS)


def test_waveform_with_a_bad_line_fails(tmp_path):
    path = write_waveform(tmp_path / "w.txt", {1.05e6: 3e-3})
    lines = path.read_text().splitlines()
    lines[500] = "6.1e-05 1.2e-03 oops"
    path.write_text("\n".join(lines))
    with pytest.raises(SpectrumError, match=":501:"):
        records.long_spectrum(str(path), PERIODS)


# trim statistics

VALUES_HEADER = "row,where,value,unit,netlist\n"


def test_mismatch_rows_in_sample_order(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEADER + "gain_mismatch,tt sample 2,-0.5,%,schematic\n"
                    "rejection,tt sample 1,54.7,dB,schematic\n"
                    "gain_mismatch,ss sample 1,9.0,%,schematic\n"
                    "gain_mismatch,tt sample 1,1.5,%,schematic\n"
                    "gain_mismatch,tt sample 10,0.25,%,schematic\n")
    values = records.read_mismatch(str(path))
    assert list(values) == [1.5, -0.5, 0.25]


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no values file"):
        records.read_mismatch(str(tmp_path / "values.csv"))


def test_values_without_the_rows_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEADER + "rejection,tt sample 1,54.7,dB,schematic\n"
                    "gain_mismatch,ss sample 1,0.4,%,schematic\n")
    with pytest.raises(RecordError, match="0 rows gain_mismatch"):
        records.read_mismatch(str(path))


@pytest.mark.parametrize("line, message", [
    ("gain_mismatch,tt sample 2,n/a,%,schematic", "not a number"),
    ("gain_mismatch,tt sample 2,0.3,dB,schematic", "expected %"),
    ("gain_mismatch,tt sample 1,0.3,%,schematic", "twice"),
])
def test_garbled_mismatch_row_fails(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEADER + "gain_mismatch,tt sample 1,0.1,%,schematic\n" + line + "\n")
    with pytest.raises(RecordError, match=message):
        records.read_mismatch(str(path))


def test_values_without_a_column_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ngain_mismatch,tt sample 1,0.1\n")
    with pytest.raises(RecordError, match="no column unit"):
        records.read_mismatch(str(path))


def synthetic_table(rotation_deg=0.0):
    """A at 1, B short of it by nothing at code 16 and 0.25% a code, both turned alike."""
    turn = complex(math.cos(math.radians(rotation_deg)), math.sin(math.radians(rotation_deg)))
    return {code: (turn, -turn * (1 + STEP * (code - 16))) for code in range(32)}


def mismatch_for(code):
    return 1 - (1 / (1 + STEP * (code - 16)))


@pytest.mark.parametrize("exact, expected", [(20.3, 20), (20.7, 21), (11.2, 11), (11.8, 12)])
def test_trim_finds_the_nearest_code_on_either_side(exact, expected):
    responses = synthetic_table(rotation_deg=35)
    mismatch = mismatch_for(exact)
    code, trimmed, untrimmed = records.trim_once(responses, 1 - mismatch)
    assert code == expected
    residual = 1 - (1 - mismatch) * (1 + STEP * (expected - 16))
    assert trimmed == pytest.approx(-20 * math.log10(abs(residual)), rel=1e-9)
    assert untrimmed == pytest.approx(-20 * math.log10(abs(mismatch)), rel=1e-9)


def test_phase_difference_sign():
    turn = complex(math.cos(1e-3), math.sin(1e-3))
    assert records.phase_difference({16: (1 + 0j, -turn)}) == pytest.approx(1e-3)
    assert records.phase_difference({16: (turn, -1 + 0j)}) == pytest.approx(-1e-3)


def test_nominal_mismatch_sign_and_gain_factor():
    responses = {16: (complex(0.6, 0.8), -0.99 * complex(0.6, 0.8))}
    nominal = records.nominal_mismatch(responses)
    assert nominal == pytest.approx(0.01)
    factors = records.gain_factors([0.01, 0.0, 0.03], nominal)
    assert factors == pytest.approx([1.0, 1 / 0.99, 0.97 / 0.99])


def test_trim_statistics_puts_a_short_b_above_code_16_and_a_long_one_below():
    responses = synthetic_table()
    mismatches = [mismatch_for(20.1), mismatch_for(11.9)]
    nominal, codes, trimmed, untrimmed = records.trim_statistics(responses, mismatches)
    assert nominal == pytest.approx(0.0, abs=1e-12)
    assert list(codes) == [20, 12]
    for mismatch, code, value in zip(mismatches, codes, trimmed):
        residual = 1 - (1 - mismatch) * (1 + STEP * (code - 16))
        assert value == pytest.approx(-20 * math.log10(abs(residual)), rel=1e-9)
    assert untrimmed == pytest.approx([-20 * math.log10(abs(m)) for m in mismatches], rel=1e-9)


def test_distribution_least_counts_and_percentiles_in_both_orders():
    values = [45.0, 35.0, 55.0, 60.0, 39.9]
    for ordered in (values, values[::-1]):
        summary = records.distribution(ordered, percentiles=(50,))
        assert summary["least"] == 35.0
        assert summary["greatest"] == 60.0
        assert summary["percentiles"][50] == 45.0
        assert summary["below"] == {40.0: 2, 50.0: 3}


def test_distribution_of_nothing_fails():
    with pytest.raises(RecordError):
        records.distribution([])
    with pytest.raises(RecordError):
        records.distribution([50.0, math.nan])


def response_lines(codes=32, frequency=1e6):
    lines = []
    for code in range(codes):
        lines.append(f"{frequency:.10e} 1.0 0.5")
        lines.append(f"{frequency:.10e} {-1 - STEP * (code - 16):.10e} -0.5")
    lines.append(f"{frequency:.10e} 0.0 0.0")
    return lines


def test_responses_table_reads_back(tmp_path):
    path = tmp_path / "responses.txt"
    path.write_text("\n".join(response_lines()) + "\n")
    responses, both = records.read_responses(str(path))
    assert responses[20] == (complex(1.0, 0.5), complex(-1.01, -0.5))
    assert both == 0


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "64 responses"),
    (lambda lines: lines[:5] + ["1e6 0.5 x"] + lines[6:], "unreadable"),
    (lambda lines: lines[:5] + ["2e6 0.5 0.1"] + lines[6:], "expected 1e"),
    (lambda lines: lines[:5] + ["1e6 0.5"] + lines[6:], "expected 3 numbers"),
])
def test_bad_responses_table_fails(tmp_path, change, message):
    path = tmp_path / "responses.txt"
    path.write_text("\n".join(change(response_lines())) + "\n")
    with pytest.raises(RecordError, match=message):
        records.read_responses(str(path))


# command line

def test_missing_model_run_fails(tmp_path, capsys):
    assert records.main(["lin", "--model", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert "parameters.spice: missing" in capsys.readouterr().err
    assert "failed" in (tmp_path / "out" / "lin.txt").read_text()


def test_trim_without_values_fails_before_simulating(tmp_path, capsys):
    status = records.main(["trim", "--model", str(tmp_path / "none"), "--out", str(tmp_path / "out"),
                           "--values", str(tmp_path / "values.csv")])
    assert status == 1
    assert "no values file" in capsys.readouterr().err
