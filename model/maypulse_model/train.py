"""Pulse trains: every rising trigger edge gives a monocycle, every falling one its residue."""

import numpy as np

from .monocycle import ModelError

BEFORE = 0.5e-9   # span of one pulse before its edge
AFTER = 2.5e-9    # and after it


def edge_times(prf, count, jitter_rms, seed):
    """Rising edges k / prf plus a Gaussian jitter d_k of the given rms, from a fixed seed."""
    if prf <= 0 or count < 1 or jitter_rms < 0:
        raise ModelError("a train needs a positive PRF, at least one pulse and a jitter rms of at least 0")
    rng = np.random.default_rng(seed)
    return np.arange(count) / prf + rng.normal(0.0, jitter_rms, count)


def train(params, prf, count, step, seed=1):
    """v(t) = sum_k [rise(t - t_k - d_k) + fall(t - t_k - 1/(2 prf) - d'_k)] over exactly count periods.

    The trigger is a square wave, so each falling edge sits half a period after its
    rising one. The record is exactly count periods long and the pulses wrap around its
    ends, so the train is periodic in the record and every line of the spectrum falls
    on a bin. Each pulse is evaluated over its own 3 ns only, because the monocycle and
    its ringing have died away by then.
    """
    period = 1.0 / prf
    samples = int(round(count * period / step))
    if step <= 0 or step > params.rise.sigma_lead / 4:
        raise ModelError("the time step must be positive and at most sigma_lead / 4")
    if abs(samples * step - count * period) > 1e-6 * step or BEFORE + AFTER > period:
        raise ModelError("the period must hold a whole number of steps and at least 3 ns")
    rises = edge_times(prf, count, params.jitter_rms, seed)
    falls = edge_times(prf, count, params.jitter_rms, seed + 1) + period / 2
    time = np.arange(samples) * step
    value = np.zeros(samples)
    offsets = np.arange(-int(round(BEFORE / step)), int(round(AFTER / step)))
    for edges, shape in ((rises, params.rise), (falls, params.fall)):
        for edge in edges:
            index = int(np.floor(edge / step)) + offsets
            value[index % samples] += shape(index * step - edge)
    return time, value
