import numpy as np
import pytest

from model import fit

FREQUENCY = np.logspace(2, 8, 241)
TIA = dict(rt=-6040.0, f0=17.4e3, q=0.67, fp=4.83e6)


def tia_sweep(**changes):
    parameters = dict(TIA, **changes)
    return fit.highpass_response(FREQUENCY, parameters["rt"], parameters["f0"], parameters["q"], parameters["fp"])


def close(value, expected, tolerance=0.01):
    return abs(value / expected - 1) < tolerance


def test_highpass_comes_back():
    rt, f0, q, fp = fit.highpass(FREQUENCY, tia_sweep())
    assert close(rt, TIA["rt"]) and close(f0, TIA["f0"]) and close(q, TIA["q"]) and close(fp, TIA["fp"])


@pytest.mark.parametrize("name", ["rt", "f0", "fp"])
def test_highpass_follows_a_factor_of_two(name):
    fitted = dict(zip(("rt", "f0", "q", "fp"), fit.highpass(FREQUENCY, tia_sweep(**{name: 2 * TIA[name]}))))
    assert close(fitted[name], 2 * TIA[name])


def test_highpass_keeps_the_sign():
    rt, *_ = fit.highpass(FREQUENCY, -tia_sweep())
    assert close(rt, -TIA["rt"])


def test_highpass_tells_the_corner_from_the_upper_pole():
    rt, f0, q, fp = fit.highpass(FREQUENCY, tia_sweep(f0=40e3, fp=2.5e6))
    assert close(f0, 40e3) and close(fp, 2.5e6)


def test_highpass_with_swapped_poles_fails():
    # a band-pass whose corners are swapped is no high-pass with an upper pole
    swapped = tia_sweep() * (1 + 1j * FREQUENCY / TIA["fp"]) / (1 + 1j * FREQUENCY / TIA["f0"]) ** 2
    with pytest.raises(fit.FitError):
        fit.highpass(FREQUENCY, swapped)


def test_highpass_without_edges_fails():
    inside = (FREQUENCY > 50e3) & (FREQUENCY < 1e6)
    with pytest.raises(fit.FitError, match="3 dB"):
        fit.highpass(FREQUENCY[inside], tia_sweep()[inside])


def test_single_pole_comes_back():
    gain = -0.9577 / (1 + 1j * FREQUENCY / 20.9e6)
    dc, pole = fit.single_pole(FREQUENCY, gain)
    assert close(dc, -0.9577) and close(pole, 20.9e6)
    dc, pole = fit.single_pole(FREQUENCY, 2 * gain)
    assert close(dc, -2 * 0.9577) and close(pole, 20.9e6)


def test_single_pole_misfit_fails():
    gain = 1 / (1 + 1j * FREQUENCY / 1e6) ** 3
    with pytest.raises(fit.FitError, match="misses"):
        fit.single_pole(FREQUENCY, gain)


def test_port_impedance_comes_back():
    s = 2j * np.pi * FREQUENCY
    impedance = 11.9 + s * 15.5e-6 / (1 + s * 9.3e-9)
    rx, lx, tx = fit.port_impedance(FREQUENCY, impedance)
    assert close(rx, 11.9) and close(lx, 15.5e-6) and close(tx, 9.3e-9)


def test_compression_comes_back():
    current = np.linspace(-180e-6, 180e-6, 301)
    output = 1e-6 + 0.96 * (current - 12.9 * current**2 - 2.7e5 * current**3)
    slope, a2, a3 = fit.compression(current, output)
    assert close(slope, 0.96) and close(a2, -12.9) and close(a3, -2.7e5)


def test_balance_comes_back():
    codes = np.array([0, 4, 8, 12, 16, 20, 24, 28, 31])
    steps = codes - 16
    gains = 0.957 * (1 + 2.35e-3 * steps + 5e-6 * steps**2) * np.exp(1j * 0.05)
    linear, square = fit.balance(codes, gains)
    assert close(linear, 2.35e-3) and close(square, 5e-6, 0.05)
    with pytest.raises(fit.FitError, match="rise"):
        fit.balance(codes, 0.957 * (1 - 2.35e-3 * steps))


def test_balance_needs_the_centre_code():
    with pytest.raises(fit.FitError, match="16"):
        fit.balance([0, 8, 24], [1.0, 1.02, 1.04])


def test_sweep_missing(tmp_path):
    with pytest.raises(fit.FitError, match="no sweep file"):
        fit.load_sweep(tmp_path / "none.txt", 3)


@pytest.mark.parametrize("text", [
    "1e3 1 2\n2e3 1 x\n3e3 1 2\n",
    "1e3 1 2\n2e3 1\n3e3 1 2\n",
    "1e3 1 2\n2e3 1 nan\n3e3 1 2\n",
    "1e3 1 2\n",
])
def test_sweep_garbled(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.load_sweep(path, 3)


def test_sweep_falling_frequency():
    with pytest.raises(fit.FitError, match="rise"):
        fit.single_pole(FREQUENCY[::-1], np.ones_like(FREQUENCY, dtype=complex))


def test_pole_pair_comes_back():
    s = 1j * FREQUENCY / 23.6e6
    gain = -0.9601 / (1 + s / 0.877 + s * s)
    dc, natural, quality = fit.pole_pair(FREQUENCY, gain)
    assert close(dc, -0.9601) and close(natural, 23.6e6) and close(quality, 0.877)
    s = s / 2
    dc, natural, quality = fit.pole_pair(FREQUENCY, 2 * 0.9601 / (1 + s / 0.877 + s * s))
    assert close(dc, 2 * 0.9601) and close(natural, 2 * 23.6e6) and close(quality, 0.877)


def test_pole_pair_misfit_fails():
    with pytest.raises(fit.FitError):
        fit.pole_pair(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 1e6) ** 4)
