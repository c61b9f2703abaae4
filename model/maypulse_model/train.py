"""Pulse trains: every rising trigger edge gives a monocycle, every falling one its residue."""

import numpy as np

from .monocycle import ModelError


def edge_times(prf, count, jitter_rms, seed):
    """Rising edges k / prf plus a Gaussian jitter d_k of the given rms, from a fixed seed."""
    if prf <= 0 or count < 1 or jitter_rms < 0:
        raise ModelError("a train needs a positive PRF, at least one pulse and a jitter rms of at least 0")
    rng = np.random.default_rng(seed)
    return np.arange(count) / prf + rng.normal(0.0, jitter_rms, count) if jitter_rms > 0 else np.arange(count) / prf


def train(params, prf, count, step, seed=1, lead=1e-9):
    """v(t) = sum_k [rise(t - t_k - d_k) + fall(t - t_k - 1/(2 prf) - d'_k)].

    The trigger is a square wave, so each falling edge sits half a period after its
    rising one. Each pulse is evaluated over its own short support only, because the
    monocycle and its ringing have died away within a few nanoseconds.
    """
    span = 1.0 / prf
    if step <= 0 or step > params.rise.sigma / 4:
        raise ModelError("the time step must be positive and at most sigma / 4")
    rises = edge_times(prf, count, params.jitter_rms, seed)
    falls = edge_times(prf, count, params.jitter_rms, seed + 1) + span / 2
    time = np.arange(-lead, count * span, step)
    value = np.zeros_like(time)
    support = np.arange(-lead, min(params.support, span) , step)
    for edges, shape in ((rises, params.rise), (falls, params.fall)):
        for edge in edges:
            first = int(round((edge - time[0]) / step)) + int(round(support[0] / step))
            index = np.arange(first, first + len(support))
            keep = (index >= 0) & (index < len(time))
            value[index[keep]] += shape(time[index[keep]] - edge)
    return time, value
