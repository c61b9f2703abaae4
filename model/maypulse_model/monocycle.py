"""One monocycle: the Gaussian first derivative plus a damped ringing term."""

import math
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    """A parameter set or an input that the model cannot use."""


def gaussian_derivative(t, amplitude, sigma):
    """f(t) = -A t / (sqrt(2 pi) sigma^3) exp(-t^2 / (2 sigma^2))."""
    return -amplitude * t / (math.sqrt(2 * math.pi) * sigma**3) * np.exp(-t**2 / (2 * sigma**2))


def area_for_pp(pp, sigma):
    """A of f(t) whose peak-to-peak is pp volts.

    The extremes sit at t = -+sigma, so pp = 2 A exp(-1/2) / (sqrt(2 pi) sigma^2).
    """
    return pp * math.sqrt(2 * math.pi) * sigma**2 * math.exp(0.5) / 2


def ringing(t, amplitude, tau, freq, phase):
    """r(t) = B exp(-t / tau) sin(2 pi f t + phi) for t >= 0, nothing before."""
    after = t >= 0
    value = np.zeros_like(t, dtype=float)
    value[after] = amplitude * np.exp(-t[after] / tau) * np.sin(2 * math.pi * freq * t[after] + phase)
    return value


@dataclass
class Monocycle:
    """A monocycle centred on t = 0 with its ringing, which starts at ring_start."""

    pp: float              # V, of f(t) alone, signed like its A (negative: negative lobe first)
    sigma: float           # s
    ring_amplitude: float  # V
    ring_tau: float        # s
    ring_freq: float       # Hz
    ring_phase: float      # rad
    ring_start: float      # s

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        main = gaussian_derivative(t, area_for_pp(self.pp, self.sigma), self.sigma)
        tail = ringing(t - self.ring_start, self.ring_amplitude, self.ring_tau, self.ring_freq, self.ring_phase)
        return main + tail


# FIT
# pp, sigma and the centre of f(t) come from a grid over sigma and centre with the
# amplitude solved linearly. The ringing is then fitted to what f(t) leaves, with its
# sine and cosine parts solved linearly on a grid of start, decay and frequency. The
# two fits take turns, since a ringing that overlaps the main lobe moves sigma.

SIGMAS = np.arange(8e-12, 80e-12, 0.5e-12)
RING_TAUS = np.array([20e-12, 40e-12, 70e-12, 120e-12, 200e-12, 350e-12, 600e-12])
RING_FREQS = np.arange(0.5e9, 14.01e9, 0.5e9)
FIT_STEP = 1e-12
ROUNDS = 3


def _fit_main(t, v, turn):
    centres = np.arange(turn - 40e-12, turn + 40e-12, 1e-12)
    best = None
    for sigma in SIGMAS:
        shapes = gaussian_derivative(t[None, :] - centres[:, None], 1.0, sigma)
        gains = shapes @ v / np.sum(shapes * shapes, axis=1)
        errors = np.sum((v[None, :] - gains[:, None] * shapes) ** 2, axis=1)
        index = int(np.argmin(errors))
        if best is None or errors[index] < best[0]:
            best = (errors[index], gains[index], sigma, centres[index])
    return best[1:]


def _fit_ring(t, rest, sigma):
    best = (0.0, RING_TAUS[0], RING_FREQS[0], 0.0, 0.0, float(np.sum(rest**2)))
    omega = 2 * math.pi * RING_FREQS[:, None]
    for start in np.arange(-2 * sigma, 6 * sigma, 2e-12):
        s = np.maximum(t - start, 0.0)
        after = t >= start
        sine, cosine = np.sin(omega * s) * after, np.cos(omega * s) * after
        for tau in RING_TAUS:
            decay = np.exp(-s / tau)
            ds, dc = sine * decay, cosine * decay
            ss, cc, sc = np.sum(ds * ds, axis=1), np.sum(dc * dc, axis=1), np.sum(ds * dc, axis=1)
            sr, cr = ds @ rest, dc @ rest
            det = ss * cc - sc * sc
            ok = det > 1e-12 * ss * cc
            a = np.where(ok, (sr * cc - cr * sc) / np.where(ok, det, 1), 0.0)
            b = np.where(ok, (cr * ss - sr * sc) / np.where(ok, det, 1), 0.0)
            errors = np.sum(rest**2) - (a * sr + b * cr)
            index = int(np.argmin(errors))
            if errors[index] < best[5]:
                best = (math.hypot(a[index], b[index]), tau, RING_FREQS[index], math.atan2(b[index], a[index]),
                        start, float(errors[index]))
    return best


def fit(t, v):
    """Fit a Monocycle to one sampled monocycle. Returns (Monocycle, centre, rms residual over peak)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 50:
        raise ModelError("a monocycle fit needs two equal 1-D arrays of at least 50 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ModelError("samples must be finite and the time must rise")
    peak = float(np.max(np.abs(v)))
    if peak <= 0:
        raise ModelError("flat signal")
    grid = np.arange(t[0], t[-1], FIT_STEP)
    samples = np.interp(grid, t, v)
    turn = 0.5 * (grid[np.argmax(samples)] + grid[np.argmin(samples)])

    ring = np.zeros_like(samples)
    for _ in range(ROUNDS):
        area, sigma, centre = _fit_main(grid, samples - ring, turn)
        main = gaussian_derivative(grid - centre, area, sigma)
        amplitude, tau, freq, phase, start, error = _fit_ring(grid - centre, samples - main, sigma)
        ring = ringing(grid - centre - start, amplitude, tau, freq, phase)
    pp = 2 * area * math.exp(-0.5) / (math.sqrt(2 * math.pi) * sigma**2)
    model = Monocycle(pp, sigma, amplitude, tau, freq, phase, start)
    residual = samples - model(grid - centre)
    return model, centre, math.sqrt(np.mean(residual**2)) / peak
