"""Monocycle, edge and noise measurements for the maypulse benches."""

import math

import numpy as np

SIGMA_NOMINAL = 25e-12
WINDOW = 2e-9             # PSD window and edge-answer window
FALL_LIMIT = 0.015        # largest output after a falling edge (V pp)
RESIDUAL_LIMIT = 0.25     # rms fit residual against the peak
STEP = 0.25e-12           # resampling step
LEAD = 0.5e-9             # an edge's window opens this long before its crossing, since
                          # the limiter switches before the trigger reaches its midpoint
BASE = 0.1e-9             # span of the level taken off before an edge's window


class MeasureError(Exception):
    """An input that a figure cannot be taken from."""


# INPUT

def load_wrdata(path, columns):
    """Read an ngspice wrdata file: time and value pairs, one pair per vector.

    Returns the time axis and a list of `columns` value arrays. A missing file, a
    row of the wrong width, a non-number or a time axis that does not rise fails.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 10:
        raise MeasureError(f"{path}: too few rows ({len(lines)})")
    width = 2 * columns
    try:
        table = np.array([[float(x) for x in row] for row in lines])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value: {error}") from error
    if table.ndim != 2 or table.shape[1] != width:
        raise MeasureError(f"{path}: expected {width} columns per row")
    time = table[:, 0]
    if not np.all(np.diff(time) >= 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not rise")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    return time, [table[:, 2 * k + 1] for k in range(columns)]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def resample(time, value, start, stop, step=STEP):
    """Uniform samples of a transient between start and stop."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.3e}..{stop:.3e} s lies outside the run")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, value)


# MONOCYCLE

def monocycle(time, amplitude, sigma, centre):
    """f(t) = -A t / (sqrt(2 pi) sigma^3) exp(-t^2 / (2 sigma^2)), t from centre."""
    t = time - centre
    return -amplitude * t / (math.sqrt(2 * math.pi) * sigma**3) * np.exp(-t**2 / (2 * sigma**2))


def fit_monocycle(time, value):
    """Least-squares fit of f(t): A (with its sign), sigma and centre.

    A enters linearly, so it is solved for on a grid of sigma and centre, first
    coarse and then fine about the best point. Returns (A, sigma, centre, rms
    residual over centre +- 4 sigma as a share of the peak).
    """
    peak = np.max(np.abs(value))
    if peak <= 0:
        raise MeasureError("flat signal")
    turn = 0.5 * (time[np.argmax(value)] + time[np.argmin(value)])
    near = np.abs(time - turn) < 400e-12
    t, v = time[near], value[near]

    def search(sigmas, centres):
        best = None
        for sigma in sigmas:
            shapes = monocycle(t[None, :], 1.0, sigma, centres[:, None])
            norms = np.sum(shapes * shapes, axis=1)
            gains = shapes @ v / norms
            errors = np.sum((v[None, :] - gains[:, None] * shapes) ** 2, axis=1)
            index = int(np.argmin(errors))
            if best is None or errors[index] < best[0]:
                best = (errors[index], gains[index], sigma, centres[index])
        return best

    _, _, sigma, centre = search(np.arange(8e-12, 80e-12, 1e-12), np.arange(turn - 40e-12, turn + 40e-12, 2e-12))
    _, amplitude, sigma, centre = search(np.arange(sigma - 1e-12, sigma + 1e-12, 0.1e-12),
                                         np.arange(centre - 2e-12, centre + 2e-12, 0.2e-12))
    window = np.abs(time - centre) <= 4 * sigma
    residual = value[window] - monocycle(time[window], amplitude, sigma, centre)
    return amplitude, sigma, centre, math.sqrt(np.mean(residual**2)) / peak


def peak_to_peak(value):
    return float(np.max(value) - np.min(value))


def duration(time, value):
    """Time between the first and last points where |v| reaches 10 % of its peak."""
    level = 0.1 * np.max(np.abs(value))
    above = np.nonzero(np.abs(value) >= level)[0]
    if len(above) == 0 or above[0] == 0 or above[-1] == len(value) - 1:
        raise MeasureError("monocycle touches the window edge")
    first = _crossing(time, np.abs(value), above[0] - 1, level)
    last = _crossing(time, np.abs(value), above[-1], level)
    return last - first


def _crossing(time, value, index, level):
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def psd_peak(time, value, centre):
    """Frequency of the PSD peak of one monocycle, windowed to 2 ns about its centre.

    The FFT takes the samples as they are: a monocycle's net area over the window
    is part of its spectrum. The caller takes off the output's level before the
    edge (judge_rise). A peak at the lowest bin gives 0 Hz.
    """
    grid, samples = resample(time, value, centre - WINDOW / 2, centre + WINDOW / 2)
    points = 1 << 17
    spectrum = np.abs(np.fft.rfft(samples, points)) ** 2
    freq = np.fft.rfftfreq(points, STEP)
    index = int(np.argmax(spectrum))
    if 0 < index < len(spectrum) - 1:
        a, b, c = spectrum[index - 1:index + 2]
        offset = 0.5 * (a - c) / (a - 2 * b + c)
    else:
        offset = 0.0
    return (index + offset) * (freq[1] - freq[0])


# EDGES

def crossings(time, value, level=0.0):
    """Rising and falling crossing times of a level, linearly interpolated."""
    above = value > level
    rises, falls = [], []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        when = _crossing(time, value, index, level)
        (rises if above[index + 1] else falls).append(when)
    return rises, falls


def baseline(time, value, edge):
    """Mean output over the 100 ps before an edge's window opens."""
    _, samples = resample(time, value, edge - LEAD - BASE, edge - LEAD)
    return float(np.mean(samples))


def lobe_ratio(value):
    """Positive lobe over the magnitude of the negative lobe."""
    low = float(np.min(value))
    if low >= 0:
        raise MeasureError("no negative lobe")
    return float(np.max(value)) / -low


def judge_rise(time, value, edge):
    """One rising edge: exactly one monocycle from 0.5 ns before it to 2 ns after, A negative, residual under 25 % of peak.

    The output's level just before the window is taken off first, so a slow
    offset (vl or vbq still settling) does not stretch the 10 % points, and the
    PSD is that of the output against this level. Returns (error text or None,
    pp volts, duration s, PSD peak Hz, lobe ratio).
    """
    level = baseline(time, value, edge)
    grid, samples = resample(time, value - level, edge - LEAD, edge + WINDOW)
    pp = peak_to_peak(samples)
    if pp < 2 * FALL_LIMIT:
        return "no monocycle", pp, None, None, None
    amplitude, sigma, centre, residual = fit_monocycle(grid, samples)
    if amplitude >= 0:
        return "positive A", pp, None, None, None
    if residual > RESIDUAL_LIMIT:
        return f"residual {100 * residual:.0f} %", pp, None, None, None
    peak = np.max(np.abs(samples))
    outside = np.abs(grid - centre) > 6 * sigma
    if np.any(np.abs(samples[outside]) > RESIDUAL_LIMIT * peak):
        return "more than one monocycle", pp, None, None, None
    span = duration(grid, samples)
    return None, pp, span, psd_peak(time, value - level, centre), lobe_ratio(samples)


def judge_fall(time, value, edge):
    """One falling edge: the output stays under 15 mV pp from 0.5 ns before it to 2 ns after."""
    _, samples = resample(time, value, edge - LEAD, edge + WINDOW)
    pp = peak_to_peak(samples)
    return (None if pp < FALL_LIMIT else f"{1000 * pp:.1f} mV pp"), pp


def rise_time(time, value, start, stop):
    """10 to 90 % time of the one rising step between start and stop.

    The levels are the means of the first and last 10 % of the window, and the
    step must rise by at least half of the window's peak-to-peak.
    """
    grid, samples = resample(time, value, start, stop)
    tail = max(1, len(samples) // 10)
    low, high = float(np.mean(samples[:tail])), float(np.mean(samples[-tail:]))
    if high - low < 0.5 * peak_to_peak(samples):
        raise MeasureError("no rising step in the window")
    first, _ = crossings(grid, samples, low + 0.1 * (high - low))
    last, _ = crossings(grid, samples, low + 0.9 * (high - low))
    last = [t for t in last if first and t > first[0]]
    if not first or not last:
        raise MeasureError("rising step never crosses its 10 and 90 % levels")
    return last[0] - first[0]


def farthest(values, nominal):
    """The value farthest from a nominal figure (the worst of a set of edges)."""
    if not values:
        raise MeasureError("no values")
    return max(values, key=lambda v: abs(v - nominal))


def worst_device(figures):
    """Name and value of the largest figure among devices."""
    if not figures:
        raise MeasureError("no devices")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# NOISE

def integrated_noise(freq, density, low=10e6, high=20e9):
    """rms of a noise density (V/rtHz) integrated from low to high (trapezoids)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise MeasureError(f"noise runs {freq[0]:.3g}..{freq[-1]:.3g} Hz, not {low:.3g}..{high:.3g}")
    inside = (freq > low) & (freq < high)
    edges = np.interp([low, high], freq, density ** 2)
    freq = np.concatenate(([low], freq[inside], [high]))
    power = np.concatenate(([edges[0]], density[inside] ** 2, [edges[1]]))
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq))))


def jitter(noise_v, slope_v_per_s):
    """Edge jitter estimate: rms noise over the edge slope."""
    if slope_v_per_s <= 0:
        raise MeasureError("edge slope is not positive")
    return noise_v / slope_v_per_s
