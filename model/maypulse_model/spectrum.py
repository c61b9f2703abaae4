"""Spectrum of a pulse train into the antenna, and the FCC indoor UWB mask."""

import math

import numpy as np

from .monocycle import ModelError

LOAD = 50.0               # ohm, antenna port
AVERAGE_BAND = 1e6        # Hz, resolution bandwidth of the average limit
PEAK_BAND = 50e6          # Hz, resolution bandwidth of the peak limit
PEAK_LIMIT_DBM = 0.0      # EIRP in 50 MHz

# FCC INDOOR UWB MASK
# Average EIRP limits in dBm/MHz of 47 CFR 15.517(c) from 960 MHz up, the 15.209
# general limits below it (as EIRP at 3 m), and the GPS bands of 15.517(d), whose
# limit applies in a 1 kHz band. A line holds all its power within 1 kHz, so the
# 1 MHz sum about it is held to the GPS limit too, which can only be stricter. The
# mask is not judged below 30 MHz.
BANDS = ((30e6, 88e6, -55.2), (88e6, 216e6, -51.7), (216e6, 960e6, -49.2), (960e6, 1.61e9, -75.3),
         (1.61e9, 1.99e9, -53.3), (1.99e9, 3.1e9, -51.3), (3.1e9, 10.6e9, -41.3), (10.6e9, math.inf, -51.3))
GPS = ((1.164e9, 1.24e9, -85.3), (1.559e9, 1.61e9, -85.3))
LOWEST = 30e6


def mask(freq):
    """Average EIRP limit in dBm/MHz at each frequency, +inf below 30 MHz where nothing is judged."""
    freq = np.asarray(freq, dtype=float)
    limit = np.full_like(freq, math.inf)
    for low, high, level in BANDS + GPS:
        inside = (freq >= low) & (freq < high)
        limit[inside] = np.minimum(limit[inside], level)
    return limit


def _uniform(time, value):
    step = np.diff(time)
    if len(time) < 16 or np.any(step <= 0) or np.ptp(step) > 1e-6 * step[0]:
        raise ModelError("a spectrum needs at least 16 uniform samples")
    return float(step[0])


def average_psd(time, value, duty=1.0, gain_dbi=0.0):
    """Average EIRP in dBm in a 1 MHz band about each frequency of the periodogram.

    The periodogram S(f) = 2 |V(f)|^2 / (T R) is summed over the band. A
    burst duty below 1 scales the average, for bursts much longer than 1 us.
    """
    if not 0 < duty <= 1:
        raise ModelError("duty must lie in (0, 1]")
    step = _uniform(time, value)
    span = len(value) * step
    if span < 4 / AVERAGE_BAND:
        raise ModelError("a train shorter than 4 us cannot resolve 1 MHz bands")
    spectrum = np.fft.rfft(value) * step
    freq = np.fft.rfftfreq(len(value), step)
    density = 2 * np.abs(spectrum) ** 2 / (span * LOAD)
    density[0] /= 2
    # A 1 MHz band is centred on every bin, as a receiver would be tuned onto a line,
    # so a line is never split between two fixed bands.
    energy = np.concatenate([[0.0], np.cumsum(density) * (freq[1] - freq[0])])
    low = np.searchsorted(freq, freq - AVERAGE_BAND / 2)
    high = np.searchsorted(freq, freq + AVERAGE_BAND / 2)
    keep = (freq >= AVERAGE_BAND / 2) & (freq <= freq[-1] - AVERAGE_BAND / 2)
    power = (energy[high] - energy[low])[keep] * duty * 10 ** (gain_dbi / 10)
    freq = freq[keep]
    with np.errstate(divide="ignore"):
        dbm = 10 * np.log10(power / 1e-3)
    return freq, dbm


def peak_power(time, value, centre, gain_dbi=0.0):
    """Peak EIRP in dBm through an ideal 50 MHz band about centre.

    The band-limited signal is made analytic, so its envelope power is |x|^2 / (2 R)
    at every instant, and the largest value counts.
    """
    step = _uniform(time, value)
    spectrum = np.fft.fft(value)
    freq = np.fft.fftfreq(len(value), step)
    inside = (freq > centre - PEAK_BAND / 2) & (freq < centre + PEAK_BAND / 2)
    analytic = np.fft.ifft(np.where(inside, 2 * spectrum, 0))
    power = np.max(np.abs(analytic) ** 2) / (2 * LOAD) * 10 ** (gain_dbi / 10)
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


def check(time, value, duty=1.0, gain_dbi=0.0):
    """Margins to the mask: the least average margin (dB) and its frequency, and the peak margin."""
    if not np.any(np.asarray(value) != 0):
        raise ModelError("the train holds no signal")
    freq, dbm = average_psd(time, value, duty, gain_dbi)
    margin = mask(freq) - dbm
    worst = int(np.argmin(margin))
    highest = float(freq[int(np.argmax(dbm))])
    peak = peak_power(time, value, highest, gain_dbi)
    return {"average_margin_db": float(margin[worst]), "average_worst_hz": float(freq[worst]),
            "average_highest_dbm": float(np.max(dbm)), "average_highest_hz": highest,
            "peak_dbm": peak, "peak_margin_db": PEAK_LIMIT_DBM - peak}
