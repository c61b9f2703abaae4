import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "python"))

import measure  # noqa: E402
from post_pulse import edge_figures, lobe_ratio  # noqa: E402

SIGMA = 25e-12


def lopsided(time, centre, positive_share):
    """An f(t) monocycle (negative lobe first) whose positive lobe is scaled."""
    shape = measure.monocycle(time, -1.0, SIGMA, centre)
    shape = np.where(shape > 0, positive_share * shape, shape)
    return 0.3 * shape / np.max(-shape)


def train(shares):
    """50 MHz trigger with rising edges at 10, 30, 50, 70 ns and one lopsided monocycle each."""
    time = np.arange(0, 92e-9, 1e-12)
    trigger = np.where(((time - 10e-9) % 20e-9) < 10e-9, 0.15, -0.15)
    trigger[time < 10e-9] = -0.15
    ready = np.where(time > 5e-9, 1.2, 0.0)
    out = np.zeros_like(time)
    for rise, share in zip((10e-9, 30e-9, 50e-9, 70e-9), shares):
        out += lopsided(time, rise + 0.3e-9, share)
    return time, out, trigger, ready


def test_equal_lobes_give_one():
    time = np.arange(0, 3e-9, 0.5e-12)
    assert lobe_ratio(time, lopsided(time, 1e-9, 1.0), 0.8e-9) == pytest.approx(1.0, abs=0.01)


def test_half_positive_lobe_gives_half():
    time = np.arange(0, 3e-9, 0.5e-12)
    assert lobe_ratio(time, lopsided(time, 1e-9, 0.5), 0.8e-9) == pytest.approx(0.5, abs=0.01)


def test_swapped_sign_is_not_one():
    time = np.arange(0, 3e-9, 0.5e-12)
    assert lobe_ratio(time, -lopsided(time, 1e-9, 0.5), 0.8e-9) == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("shares", [(1.0, 0.95, 0.8, 0.9), (1.0, 0.9, 0.95, 0.8)])
def test_worst_settled_edge_in_both_orders(shares):
    _, settled, _ = edge_figures(*train(shares))
    assert measure.farthest(settled["lobes"], 1.0) == pytest.approx(0.8, abs=0.01)


def test_no_negative_lobe_fails():
    time = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(measure.MeasureError):
        lobe_ratio(time, np.abs(lopsided(time, 1e-9, 1.0)), 0.8e-9)
