"""One monocycle: the Gaussian first derivative with unequal lobes, plus a damped ringing term."""

import math
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    """A parameter set or an input that the model cannot use."""


def gaussian_derivative(t, amplitude, sigma_lead, sigma_trail=None):
    """f(t) = -A t / (sqrt(2 pi) s s(t)^2) exp(-t^2 / (2 s(t)^2)).

    s(t) is sigma_lead before the zero crossing and sigma_trail after it, and s is their
    mean. With equal sigmas this is the specification's f(t). The lobes stand in the
    ratio sigma_lead / sigma_trail, as the derivative of a current pulse that rises
    faster than it falls.
    """
    sigma_trail = sigma_lead if sigma_trail is None else sigma_trail
    t = np.asarray(t, dtype=float)
    local = np.where(t < 0, sigma_lead, sigma_trail)
    mean = 0.5 * (sigma_lead + sigma_trail)
    return -amplitude * t / (math.sqrt(2 * math.pi) * mean * local**2) * np.exp(-t**2 / (2 * local**2))


def area_for_pp(pp, sigma_lead, sigma_trail=None):
    """A of f(t) whose peak-to-peak is pp volts.

    The extremes sit at t = -sigma_lead and +sigma_trail, so
    pp = A exp(-1/2) / (sqrt(2 pi) s) (1 / sigma_lead + 1 / sigma_trail).
    """
    sigma_trail = sigma_lead if sigma_trail is None else sigma_trail
    mean = 0.5 * (sigma_lead + sigma_trail)
    return pp * math.sqrt(2 * math.pi) * mean * math.exp(0.5) / (1 / sigma_lead + 1 / sigma_trail)


def ringing(t, amplitude, tau, freq):
    """r(t) = B exp(-t / tau) sin(2 pi f t) for t >= 0, nothing before, so it starts from 0."""
    t = np.asarray(t, dtype=float)
    after = t >= 0
    value = np.zeros_like(t)
    value[after] = amplitude * np.exp(-t[after] / tau) * np.sin(2 * math.pi * freq * t[after])
    return value


@dataclass
class Monocycle:
    """A monocycle centred on its zero crossing, with its ringing starting at ring_start."""

    pp: float              # V, of f(t) alone, signed like its A (negative: negative lobe first)
    sigma_lead: float      # s
    sigma_trail: float     # s
    ring_amplitude: float  # V, signed
    ring_tau: float        # s
    ring_freq: float       # Hz
    ring_start: float      # s

    @property
    def sigma(self):
        return 0.5 * (self.sigma_lead + self.sigma_trail)

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        main = gaussian_derivative(t, area_for_pp(self.pp, self.sigma_lead, self.sigma_trail),
                                   self.sigma_lead, self.sigma_trail)
        return main + ringing(t - self.ring_start, self.ring_amplitude, self.ring_tau, self.ring_freq)


class Residue:
    """A measured waveform taken as it is, zero outside its samples (the falling edge's output)."""

    def __init__(self, start, step, samples):
        self.start = float(start)
        self.step = float(step)
        self.samples = np.asarray(samples, dtype=float)

    def __call__(self, t):
        t = np.asarray(t, dtype=float)
        grid = self.start + self.step * np.arange(len(self.samples))
        return np.interp(t, grid, self.samples, left=0.0, right=0.0)

    def __eq__(self, other):
        return (isinstance(other, Residue) and self.start == other.start and self.step == other.step
                and np.array_equal(self.samples, other.samples))


# FIT
# A of f(t) is solved linearly on a grid of the two sigmas and the centre, first coarse
# and then fine about the best point. The ringing is then fitted to what f(t) leaves,
# with its amplitude solved linearly on a grid of start, decay and frequency. The two
# fits take turns, since a ringing that overlaps the main lobe moves the sigmas.

SIGMAS = (8e-12, 90e-12)
CENTRE_SPAN = 100e-12      # centre search about the largest extreme
RESIDUAL_LIMIT = 0.05      # rms residual over the peak
SCALE_LIMIT = 0.05         # |scale - 1|
RING_TAUS = np.array([20e-12, 30e-12, 40e-12, 70e-12, 120e-12, 200e-12, 350e-12, 600e-12, 1000e-12])
RING_FREQS = np.arange(0.25e9, 12.01e9, 0.25e9)
RING_STARTS = (-2.0, 4.0)   # in mean sigma
FIT_STEP = 1e-12
ROUNDS = 3


def _search(t, v, leads, trails, centres):
    best = None
    for lead in leads:
        for trail in trails:
            shapes = gaussian_derivative(t[None, :] - centres[:, None], 1.0, lead, trail)
            gains = shapes @ v / np.sum(shapes * shapes, axis=1)
            errors = np.sum((v[None, :] - gains[:, None] * shapes) ** 2, axis=1)
            index = int(np.argmin(errors))
            if best is None or errors[index] < best[0]:
                best = (errors[index], gains[index], lead, trail, centres[index])
    return best


def _fit_main(t, v, turn):
    # The coarse search takes every other sample within 400 ps of the largest extreme,
    # the fine one every sample there.
    near = np.abs(t - turn) < 400e-12
    coarse = np.arange(SIGMAS[0], SIGMAS[1], 2e-12)
    _, _, lead, trail, centre = _search(t[near][::2], v[near][::2], coarse, coarse,
                                        np.arange(turn - CENTRE_SPAN, turn + CENTRE_SPAN, 2e-12))
    fine = np.arange(-2e-12, 2.01e-12, 0.25e-12)
    _, area, lead, trail, centre = _search(t[near], v[near], np.maximum(lead + fine, SIGMAS[0]),
                                           np.maximum(trail + fine, SIGMAS[0]), centre + fine)
    return area, lead, trail, centre


def _fit_ring(t, rest, sigma):
    total = float(np.sum(rest**2))
    best = (0.0, RING_TAUS[0], RING_FREQS[0], 0.0, total)
    omega = 2 * math.pi * RING_FREQS[:, None]
    for start in np.arange(RING_STARTS[0] * sigma, RING_STARTS[1] * sigma, FIT_STEP):
        s = np.maximum(t - start, 0.0)
        sine = np.sin(omega * s)
        for tau in RING_TAUS:
            basis = sine * np.exp(-s / tau)
            norms = np.sum(basis * basis, axis=1)
            projections = basis @ rest
            gains = np.where(norms > 0, projections / np.where(norms > 0, norms, 1.0), 0.0)
            errors = total - gains * projections
            index = int(np.argmin(errors))
            if errors[index] < best[4]:
                best = (float(gains[index]), tau, RING_FREQS[index], start, float(errors[index]))
    return best


def fit(t, v):
    """Fit a Monocycle to one sampled monocycle.

    The least-squares fit sets the shape. Its peak-to-peak can differ from the samples'
    by a per cent or two, so f(t) and the ringing are scaled together to the measured
    peak-to-peak, which is the figure the model must carry. A fit whose residual is over
    5 % of the peak, whose scale is more than 5 % from 1, or whose sigma sits on an end of
    its grid has failed and raises. Returns (Monocycle, centre, rms residual over peak,
    scale applied).
    """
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
    turn = grid[np.argmax(np.abs(samples))]

    ring = np.zeros_like(samples)
    for _ in range(ROUNDS):
        area, lead, trail, centre = _fit_main(grid, samples - ring, turn)
        main = gaussian_derivative(grid - centre, area, lead, trail)
        amplitude, tau, freq, start, _ = _fit_ring(grid - centre, samples - main, 0.5 * (lead + trail))
        ring = ringing(grid - centre - start, amplitude, tau, freq)
    mean = 0.5 * (lead + trail)
    pp = area * math.exp(-0.5) / (math.sqrt(2 * math.pi) * mean) * (1 / lead + 1 / trail)
    scale = float(np.ptp(samples) / np.ptp(main + ring))
    model = Monocycle(pp * scale, lead, trail, amplitude * scale, tau, freq, start)
    residual = math.sqrt(np.mean((samples - model(grid - centre)) ** 2)) / peak
    if residual > RESIDUAL_LIMIT:
        raise ModelError(f"monocycle fit failed: rms residual {100 * residual:.1f} % of the peak")
    if abs(scale - 1) > SCALE_LIMIT:
        raise ModelError(f"monocycle fit failed: its peak-to-peak is off by a factor {scale:.3f}")
    for name, value in (("sigma_lead", lead), ("sigma_trail", trail)):
        if value <= SIGMAS[0] + 0.5e-12 or value >= SIGMAS[1] - 2.5e-12:
            raise ModelError(f"monocycle fit failed: {name} {1e12 * value:.2f} ps on an end of its grid")
    return model, centre, residual, scale
