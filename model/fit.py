"""Parameter fits of the channel model from block sweeps."""

import math
import os

import numpy as np


class FitError(Exception):
    pass


def load_sweep(path, columns):
    """Rows of an ngspice wrdata file as an array of the given number of columns."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no sweep file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise FitError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
            if len(values) != columns or not all(math.isfinite(value) for value in values):
                raise FitError(f"{path}:{number}: expected {columns} numbers, got {line.strip()!r}")
            rows.append(values)
    if len(rows) < 3:
        raise FitError(f"{path}: {len(rows)} rows, too few to fit")
    return np.array(rows)


def _band(frequency, response, low, high):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise FitError("frequency and response differ in shape")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequency does not rise")
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 3:
        raise FitError(f"fewer than 3 points from {low:g} to {high:g} Hz")
    if np.any(response[inside] == 0):
        raise FitError("response is zero")
    return frequency[inside], response[inside]


def _worst_error_db(measured, fitted):
    return float(np.max(np.abs(20 * np.log10(np.abs(fitted / measured)))))


def _worst_phase_deg(measured, fitted):
    return float(np.max(np.abs(np.degrees(np.angle(fitted / measured)))))


def _check(what, measured, fitted, tolerance_db, tolerance_deg):
    error_db = _worst_error_db(measured, fitted)
    error_deg = _worst_phase_deg(measured, fitted)
    if error_db > tolerance_db or error_deg > tolerance_deg:
        raise FitError(f"{what}: fit misses the sweep by {error_db:.3g} dB and {error_deg:.3g} degrees")


def port_impedance(frequency, impedance, high=3e6):
    """rx, lx and tx of rx + j w lx / (1 + j w tx), from the lowest frequency to high.

    Levy's linearisation z = rx + s (lx + rx tx) - s z tx, relative to |z|. A fit that finds no
    pole (tx below zero) is done again as rx + j w lx.
    """
    frequency, impedance = _band(frequency, impedance, 0, high)
    s = 2j * np.pi * frequency
    weight = 1 / np.abs(impedance)

    def solve(columns):
        rows = np.concatenate([np.column_stack([weight * c.real for c in columns]),
                               np.column_stack([weight * c.imag for c in columns])])
        target = np.concatenate([weight * impedance.real, weight * impedance.imag])
        return np.linalg.lstsq(rows, target, rcond=None)[0]

    one = np.ones_like(s)
    resistance, slope, time_constant = solve([one, s, -s * impedance])
    if time_constant < 0:
        (resistance, slope), time_constant = solve([one, s]), 0.0
    inductance = slope - resistance * time_constant
    if resistance <= 0 or inductance < 0:
        raise FitError(f"X impedance fit gives r {resistance:.3g} ohm and l {inductance:.3g} H")
    fitted = resistance + s * inductance / (1 + s * time_constant)
    _check("X impedance", impedance, fitted, 0.3, 3.0)
    return float(resistance), float(inductance), float(time_constant)


def single_pole(frequency, gain, high=5e6):
    """Real gain g0 and pole f1 of g0 / (1 + j f / f1), by Levy's linearisation g = g0 - j (f / f1) g."""
    frequency, gain = _band(frequency, gain, 0, high)
    weight = 1 / np.abs(gain)
    jfg = 1j * frequency * gain
    rows = np.concatenate([np.column_stack([weight, -weight * jfg.real]),
                           np.column_stack([0 * weight, -weight * jfg.imag])])
    target = np.concatenate([weight * gain.real, weight * gain.imag])
    (dc, inverse_pole), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if inverse_pole <= 0:
        raise FitError(f"gain fit gives no pole (1/f1 = {inverse_pole:.3g} s)")
    pole = 1 / inverse_pole
    _check("gain", gain, dc / (1 + 1j * frequency / pole), 0.1, 2.0)
    return float(dc), float(pole)


def pole_pair(frequency, gain, high=3e6):
    """Real gain g0, natural frequency fn and Q of g0 / (1 + s / (wn q) + s^2 / wn^2).

    Levy's linearisation g = g0 - a1 s g - a2 s^2 g, on frequencies scaled to high.
    """
    frequency, gain = _band(frequency, gain, 0, high)
    s = 1j * frequency / high
    weight = 1 / np.abs(gain)
    columns = [np.ones_like(s), -s * gain, -s * s * gain]
    rows = np.concatenate([np.column_stack([weight * c.real for c in columns]),
                           np.column_stack([weight * c.imag for c in columns])])
    target = np.concatenate([weight * gain.real, weight * gain.imag])
    dc, first, second = np.linalg.lstsq(rows, target, rcond=None)[0]
    if second <= 0 or first <= 0:
        raise FitError(f"gain fit gives no stable pole pair (a1 {first:.3g}, a2 {second:.3g})")
    natural = high / math.sqrt(second)
    quality = math.sqrt(second) / first
    _check("gain", gain, dc / (1 + s * first + s * s * second), 0.05, 1.0)
    return float(dc), float(natural), float(quality)


def highpass_response(frequency, rt, f0, q, fp):
    s = 1j * np.asarray(frequency, dtype=float)
    return rt * s**2 / (s**2 + s * f0 / q + f0**2) / (1 + s / fp)


def _edge(frequency, magnitude, level, rising):
    """First frequency, from the peak outwards, where the magnitude falls below level."""
    peak = int(np.argmax(magnitude))
    indices = range(peak, -1, -1) if rising else range(peak, len(magnitude))
    for index in indices:
        if magnitude[index] < level:
            return float(frequency[index])
    raise FitError("transimpedance sweep does not fall 3 dB on both sides of its peak")


def levenberg_marquardt(residual, start, iterations=200):
    """Least squares on the logarithms of positive parameters."""
    logs = np.log(np.asarray(start, dtype=float))
    current = residual(np.exp(logs))
    cost = float(np.sum(current**2))
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(current), len(logs)))
        for k in range(len(logs)):
            nudged = logs.copy()
            nudged[k] += 1e-7
            jacobian[:, k] = (residual(np.exp(nudged)) - current) / 1e-7
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = logs + np.clip(step, -2, 2)
            trial_residual = residual(np.exp(trial))
            trial_cost = float(np.sum(trial_residual**2))
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = True
                break
            damping *= 10
        if not improved:
            break
        converged = cost - trial_cost < 1e-12 * cost
        logs, current, cost = trial, trial_residual, trial_cost
        damping = max(damping / 10, 1e-9)
        if converged:
            break
    return np.exp(logs)


def highpass(frequency, impedance, low=30e3, high=2e6, tolerance_db=0.5):
    """rt, f0, q and fp of rt s^2 / (s^2 + s w0 / q + w0^2) / (1 + s / wp).

    The start is read off the sweep (peak and -3 dB edges, q = 0.7), and Levenberg-Marquardt
    on the complex log of the ratio finishes it. rt takes the sign of the mid-band response.
    """
    whole_frequency, whole = _band(frequency, impedance, 0, np.inf)
    magnitude = np.abs(whole)
    peak = int(np.argmax(magnitude))
    sign = 1.0 if whole[peak].real >= 0 else -1.0
    level = magnitude[peak] / math.sqrt(2)
    start = [magnitude[peak], _edge(whole_frequency, magnitude, level, True), 0.7,
             _edge(whole_frequency, magnitude, level, False)]
    frequency, impedance = _band(frequency, impedance, low, high)

    def residual(parameters):
        ratio = np.log(highpass_response(frequency, sign * parameters[0], *parameters[1:]) / impedance)
        return np.concatenate([ratio.real, np.angle(np.exp(1j * ratio.imag))])

    rt, f0, q, fp = (float(value) for value in levenberg_marquardt(residual, start))
    rt *= sign
    if f0 >= fp:
        raise FitError(f"transimpedance fit puts the high-pass corner {f0:.3g} Hz above the upper pole {fp:.3g} Hz")
    _check("transimpedance", impedance, highpass_response(frequency, rt, f0, q, fp), tolerance_db, 10.0)
    return rt, f0, q, fp


def compression(current, output):
    """Slope and relative a2, a3 of output = c0 + slope (i + a2 i^2 + a3 i^3)."""
    current = np.asarray(current, dtype=float)
    output = np.asarray(output, dtype=float)
    if current.shape != output.shape or current.ndim != 1 or len(current) < 7:
        raise FitError("compression sweep needs at least 7 points of current and output")
    if current.min() >= 0 or current.max() <= 0:
        raise FitError("compression sweep must cross zero")
    c3, c2, c1, c0 = np.polyfit(current, output, 3)
    if c1 == 0:
        raise FitError("compression sweep has no slope")
    fitted = np.polyval([c3, c2, c1, c0], current)
    span = np.ptp(output)
    if np.max(np.abs(fitted - output)) > 0.01 * span:
        raise FitError("a cubic misses the compression sweep by more than 1% of its span")
    return float(c1), float(c2 / c1), float(c3 / c1)


def balance(codes, gains, centre=16):
    """Linear and square relative gain steps of B about the centre code."""
    codes = np.asarray(codes, dtype=float)
    gains = np.abs(np.asarray(gains, dtype=complex))
    if codes.shape != gains.shape or len(codes) < 3:
        raise FitError("balance sweep needs at least 3 codes")
    if centre not in codes:
        raise FitError(f"balance sweep lacks code {centre}")
    relative = gains / gains[list(codes).index(centre)] - 1
    steps = codes - centre
    square, linear, constant = np.polyfit(steps, relative, 2)
    fitted = constant + linear * steps + square * steps**2
    if np.max(np.abs(fitted - relative)) > 5e-4:
        raise FitError("a quadratic misses the balance sweep by more than 0.05%")
    if linear <= 0:
        raise FitError(f"balance gain does not rise with the code ({linear:.3g} a code)")
    return float(linear), float(square)
