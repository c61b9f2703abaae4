import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

import measure  # noqa: E402
from post_wake import sequence_flag, wake_figures  # noqa: E402

SIGMA = 25e-12


def run(first=0.3, settled=0.3, glitch=0.0, sleep=0.0, vcca_up=0.0, second=None):
    """en up at 10 ns, ready at 40 ns; drop at 100 ns for 1 ns, ready again at 135 ns; sleep at 160 ns.

    vcca ramps from 0 at 0 ns to 2.5 V at vcca_up.
    """
    time = np.arange(0, 210e-9, 1e-12)
    en = np.where((time > 10e-9) & ~((time > 100e-9) & (time < 101e-9)) & (time < 160e-9), 1.2, 0.0)
    ready = np.where(((time > 40e-9) & (time < 100e-9)) | ((time > 135e-9) & (time < 160e-9)), 1.2, 0.0)
    trigger = np.where(((time - 2e-9) % 20e-9) < 10e-9, 0.15, -0.15)
    out = np.zeros_like(time)
    second = settled if second is None else second
    for rise, pp in ((42e-9, first), (62e-9, second), (82e-9, settled), (142e-9, settled)):
        shape = measure.monocycle(time, -1.0, SIGMA, rise + 0.3e-9)
        out += shape * pp / measure.peak_to_peak(shape)
    out += glitch * np.exp(-((time - 105e-9) ** 2) / (2 * (50e-12) ** 2))
    out += sleep * np.exp(-((time - 165e-9) ** 2) / (2 * (50e-12) ** 2))
    vcca = 2.5 * np.clip(time / vcca_up, 0, 1) if vcca_up else np.full_like(time, 2.5)
    return time, out, trigger, ready, en, vcca


def test_settled_wake():
    figures, errors = wake_figures(*run())
    assert errors == []
    assert figures["wake_ns"] == pytest.approx(30.0, abs=0.01)
    assert figures["first_delay_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["first_err_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["quiet_mvpp"] < 1


def test_weak_first_pulse():
    figures, _ = wake_figures(*run(first=0.15))
    assert figures["first_err_pct"] == pytest.approx(50.0, abs=1)


def test_settled_is_the_last_trigger_before_the_drop():
    figures, _ = wake_figures(*run(first=0.3, second=0.2, settled=0.25))
    assert figures["settled_mvpp"] == pytest.approx(250, abs=1)
    assert figures["first_err_pct"] == pytest.approx(20.0, abs=0.5)
    figures, _ = wake_figures(*run(first=0.3, second=0.25, settled=0.2))
    assert figures["settled_mvpp"] == pytest.approx(200, abs=1)
    assert figures["first_err_pct"] == pytest.approx(50.0, abs=0.5)


def test_glitch_and_sleep_are_seen_apart():
    figures, _ = wake_figures(*run(glitch=0.02, sleep=0.01))
    assert figures["drop_mvpp"] == pytest.approx(20, abs=0.5)
    assert figures["sleep_mvpp"] == pytest.approx(10, abs=0.5)
    assert figures["quiet_mvpp"] == pytest.approx(20, abs=0.5)
    figures, _ = wake_figures(*run(glitch=0.01, sleep=0.02))
    assert figures["quiet_mvpp"] == pytest.approx(20, abs=0.5)


def test_missing_second_ready_fails():
    time, out, trigger, ready, en, vcca = run()
    ready = np.where(time < 100e-9, ready, 0.0)
    with pytest.raises(measure.MeasureError):
        wake_figures(time, out, trigger, ready, en, vcca)


def test_no_monocycle_gives_no_amplitude_error():
    figures, errors = wake_figures(*run(first=0.001, settled=0.001))
    assert "first_err_pct" not in figures
    assert len(errors) == 3


def test_vcca_at_ready_and_no_wake_time_while_vcca_ramps():
    figures, _ = wake_figures(*run(vcca_up=50e-9))
    assert "wake_ns" not in figures
    assert figures["vcca_at_ready_v"] == pytest.approx(2.0, abs=0.01)
    figures, _ = wake_figures(*run(vcca_up=5e-9))
    assert figures["wake_ns"] == pytest.approx(30.0, abs=0.01)
    assert figures["vcca_at_ready_v"] == pytest.approx(2.5, abs=0.01)


def short_run(first=0.3, settled=0.3):
    """en up at 10 ns and never down, ready at 40 ns, triggers at 42, 62 and 82 ns, end at 90 ns."""
    time, out, trigger, ready, en, vcca = run(first=first, settled=settled, second=settled)
    keep = time < 90e-9
    return time[keep], out[keep], trigger[keep], ready[keep], en[keep], vcca[keep]


def test_short_run_settles_on_its_last_trigger():
    figures, errors = wake_figures(*short_run(first=0.24, settled=0.3), full=False)
    assert errors == []
    assert figures["wake_ns"] == pytest.approx(30.0, abs=0.01)
    assert figures["settled_mvpp"] == pytest.approx(300, abs=1)
    assert figures["first_err_pct"] == pytest.approx(20.0, abs=0.5)
    assert "quiet_mvpp" not in figures and "rewake_err_pct" not in figures


def test_short_run_read_as_full_fails_and_the_reverse():
    with pytest.raises(measure.MeasureError):
        wake_figures(*short_run(), full=True)
    with pytest.raises(measure.MeasureError):
        wake_figures(*run(), full=False)


def test_sequence_flag():
    assert sequence_flag(np.ones(5)) is True
    assert sequence_flag(np.zeros(5)) is False
    for garbled in (np.array([0.0, 1.0, 1.0]), np.full(4, 0.5)):
        with pytest.raises(measure.MeasureError):
            sequence_flag(garbled)


def test_short_sleep_fails():
    time, out, trigger, ready, en, vcca = run()
    keep = time < 180e-9
    with pytest.raises(measure.MeasureError):
        wake_figures(time[keep], out[keep], trigger[keep], ready[keep], en[keep], vcca[keep])
