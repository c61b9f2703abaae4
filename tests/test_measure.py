import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "python"))

import measure  # noqa: E402
from headroom import headroom  # noqa: E402
from post_pulse import edge_figures  # noqa: E402

CASES = os.path.join(HERE, "cases")
SIGMA = 25e-12


def ideal(amplitude_mvpp=300.0, sign=-1.0, sigma=SIGMA, centre=1e-9):
    """An f(t) monocycle with a given pp amplitude and the sign of A."""
    time = np.arange(0, 2.5e-9, 0.5e-12)
    shape = measure.monocycle(time, sign, sigma, centre)
    return time, shape * amplitude_mvpp * 1e-3 / measure.peak_to_peak(shape)


def train(rise_sign=-1.0, pulse_on_rise=True, pulse_on_fall=False, amplitude=0.3):
    """Trigger, ready and output for a 50 MHz train: rising edges at 10, 30, 50, 70 ns."""
    time = np.arange(0, 92e-9, 1e-12)
    trigger = np.where(((time - 10e-9) % 20e-9) < 10e-9, 0.15, -0.15)
    trigger[time < 10e-9] = -0.15
    ready = np.where(time > 5e-9, 1.2, 0.0)
    out = np.zeros_like(time)
    for rise in (10e-9, 30e-9, 50e-9, 70e-9):
        if pulse_on_rise:
            shape = measure.monocycle(time, rise_sign, SIGMA, rise + 0.3e-9)
            out += shape * amplitude / measure.peak_to_peak(shape)
        if pulse_on_fall:
            shape = measure.monocycle(time, -1.0, SIGMA, rise + 10.3e-9)
            out += shape * amplitude / measure.peak_to_peak(shape)
    return time, out, trigger, ready


# MONOCYCLE FIGURES

def test_duration_of_ideal_monocycle():
    time, value = ideal()
    assert measure.duration(time, value) == pytest.approx(138e-12, abs=1.5e-12)


def test_psd_peak_of_ideal_monocycle():
    time, value = ideal()
    assert measure.psd_peak(time, value, 1e-9) == pytest.approx(1 / (2 * math.pi * SIGMA), rel=0.01)
    assert measure.psd_peak(time, value, 1e-9) == pytest.approx(6.37e9, rel=0.01)


def direct_peak(time, value, centre):
    """Frequency of the largest |X(f)|^2 of the samples within 1 ns of centre, X the
    Fourier sum over those samples as they are, searched every 10 MHz and then every
    0.1 MHz about the best."""
    near = np.abs(time - centre) <= 1e-9
    t, v = time[near], value[near]

    def best(freq):
        power = np.abs(np.exp(-2j * math.pi * freq[:, None] * t[None, :]) @ v) ** 2
        return freq[int(np.argmax(power))]

    coarse = best(np.arange(0.0, 20e9, 10e6))
    return best(np.arange(max(0.0, coarse - 10e6), coarse + 10e6, 0.1e6))


def lopsided(sigma=SIGMA, ratio=0.5):
    """An f(t) monocycle at 2 ns, 1 ps samples, its positive lobe scaled by ratio, so it
    has a net area, as the circuit's monocycles do."""
    time = np.arange(0, 4e-9, 1e-12)
    shape = measure.monocycle(time, -1.0, sigma, 2e-9)
    shape = shape * 0.3 / measure.peak_to_peak(shape)
    return time, np.where(shape > 0, ratio * shape, shape)


def test_psd_peak_of_unequal_lobes_is_their_own_fft():
    time, value = lopsided()
    expected = direct_peak(time, value, 2e-9)
    assert expected == pytest.approx(6.18e9, rel=0.005)
    for centre in (2e-9, 1.9e-9, 2.13e-9):
        assert measure.psd_peak(time, value, centre) == pytest.approx(expected, rel=0.002)


def test_wide_unequal_monocycle_peaks_under_the_limit():
    time, value = lopsided(sigma=35e-12)
    expected = direct_peak(time, value, 2e-9)
    assert expected == pytest.approx(4.414e9, rel=0.003)
    assert measure.psd_peak(time, value, 2e-9) == pytest.approx(expected, rel=0.002)
    assert measure.psd_peak(time, value, 2e-9) < 4.5e9


def test_net_area_within_the_window_counts():
    time, value = lopsided()
    tail = np.where(time > 2.1e-9, -0.004 * (1 - np.exp(-(time - 2.1e-9) / 100e-12)), 0.0)
    expected = direct_peak(time, value + tail, 2e-9)
    assert expected != pytest.approx(direct_peak(time, value, 2e-9), rel=0.002)
    assert measure.psd_peak(time, value + tail, 2e-9) == pytest.approx(expected, rel=0.002)


def test_gaussian_pulse_peaks_at_zero_frequency():
    time = np.arange(0, 4e-9, 1e-12)
    value = 0.1 * np.exp(-((time - 2e-9) ** 2) / (2 * SIGMA**2))
    assert direct_peak(time, value, 2e-9) == 0.0
    assert measure.psd_peak(time, value, 2e-9) == pytest.approx(0.0, abs=1e6)


def test_psd_window_outside_the_run_fails():
    time, value = lopsided()
    with pytest.raises(measure.MeasureError):
        measure.psd_peak(time, value, 3.5e-9)


def test_duration_follows_sigma():
    time, value = ideal(sigma=50e-12)
    assert measure.duration(time, value) == pytest.approx(276e-12, abs=3e-12)


def test_fit_returns_sign_and_sigma():
    time, value = ideal(sign=-1.0)
    amplitude, sigma, centre, residual = measure.fit_monocycle(time, value)
    assert amplitude < 0
    assert sigma == pytest.approx(SIGMA, abs=0.5e-12)
    assert centre == pytest.approx(1e-9, abs=1e-12)
    assert residual < 0.01


def test_halved_amplitude_is_measured_as_half():
    _, full = ideal(300)
    _, half = ideal(150)
    assert measure.peak_to_peak(full) == pytest.approx(0.300, rel=0.01)
    assert measure.peak_to_peak(half) == pytest.approx(0.150, rel=0.01)


# EDGE ANSWERS

def test_correct_train_has_no_errors():
    errors, figures, edges = edge_figures(*train())
    assert errors == []
    assert edges == 8
    assert min(figures["rise"]) == pytest.approx(0.3, rel=0.01)
    assert max(figures["fall"]) < 0.001
    assert figures["lobe"] == pytest.approx([1.0] * 4, abs=0.01)


def test_first_edge_after_ready_counts():
    time, out, trigger, ready = train()
    out = np.where(time < 20e-9, 0.5 * out, out)
    _, figures, _ = edge_figures(time, out, trigger, ready)
    assert min(figures["rise"]) == pytest.approx(0.15, rel=0.01)


def test_offset_before_edge_is_taken_off():
    time = np.arange(0, 4e-9, 0.5e-12)
    shape = measure.monocycle(time, -1.0, SIGMA, 1.2e-9)
    value = shape * 0.3 / measure.peak_to_peak(shape)
    assert measure.baseline(time, value, 1e-9) == pytest.approx(0.0, abs=1e-6)
    assert measure.baseline(time, value + 0.014, 1e-9) == pytest.approx(0.014, abs=1e-6)
    error, pp, span, peak, lobe = measure.judge_rise(time, value + 0.014, 1e-9)
    assert error is None
    assert span == pytest.approx(138e-12, abs=1.5e-12)
    assert peak == pytest.approx(6.37e9, rel=0.01)


def test_rise_psd_is_taken_against_the_level_before_the_edge():
    time, value = lopsided()
    error, _, _, peak, lobe = measure.judge_rise(time, value + 0.014, 1.7e-9)
    assert error is None
    assert lobe == pytest.approx(0.5, abs=0.01)
    assert peak == pytest.approx(direct_peak(time, value, 2e-9), rel=0.002)


def test_lobe_ratio_of_unequal_lobes():
    time, value = ideal()
    unequal = np.where(value > 0, 0.5 * value, value)
    assert measure.lobe_ratio(value) == pytest.approx(1.0, abs=0.01)
    assert measure.lobe_ratio(unequal) == pytest.approx(0.5, abs=0.01)
    assert measure.lobe_ratio(-unequal) == pytest.approx(2.0, abs=0.02)
    with pytest.raises(measure.MeasureError):
        measure.lobe_ratio(np.abs(value))


def test_swapped_sign_is_caught():
    errors, _, _ = edge_figures(*train(rise_sign=1.0))
    assert len(errors) == 4
    assert all("positive A" in line for line in errors)


def test_swapped_edge_is_caught():
    errors, _, _ = edge_figures(*train(pulse_on_rise=False, pulse_on_fall=True))
    assert len(errors) == 8


def test_small_pulse_is_no_monocycle():
    errors, _, _ = edge_figures(*train(amplitude=0.02))
    assert all("no monocycle" in line for line in errors)


def test_second_monocycle_is_caught():
    time, out, trigger, ready = train()
    shape = measure.monocycle(time, -1.0, SIGMA, 51.2e-9)
    out = out + shape * 0.3 / measure.peak_to_peak(shape)
    errors, _, _ = edge_figures(time, out, trigger, ready)
    assert errors == ["rise at 50.00 ns: more than one monocycle"]


def test_distorted_shape_is_caught():
    time, out, trigger, ready = train()
    gauss = np.exp(-((time - 30.3e-9) ** 2) / (2 * SIGMA**2))
    errors, _, _ = edge_figures(time, out - 0.3 * gauss, trigger, ready)
    assert len(errors) == 1 and "residual" in errors[0]


# OUTP EDGE

def step(rise_10_90, falling=False):
    """An erf step of 0.5 V centred at 1 ns with a given 10 to 90 % time."""
    time = np.arange(0, 2e-9, 0.5e-12)
    width = rise_10_90 / (2 * 1.2816)
    value = np.array([0.25 * (1 + math.erf((t - 1e-9) / (math.sqrt(2) * width))) for t in time])
    return time, (0.5 - value if falling else value)


def test_rise_time_of_known_step():
    time, value = step(35e-12)
    assert measure.rise_time(time, value, 0.6e-9, 1.4e-9) == pytest.approx(35e-12, abs=1e-12)
    time, value = step(70e-12)
    assert measure.rise_time(time, value, 0.6e-9, 1.4e-9) == pytest.approx(70e-12, abs=1.5e-12)


def test_falling_step_is_no_rise():
    time, value = step(35e-12, falling=True)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(time, value, 0.6e-9, 1.4e-9)


# WORST PICKS

def test_lobe_worst_in_both_orders():
    assert measure.farthest([0.9, 0.6], 1.0) == 0.6
    assert measure.farthest([0.6, 0.9], 1.0) == 0.6
    assert measure.farthest([1.1, 1.5, 0.7], 1.0) == 1.5


def test_farthest_in_both_orders():
    assert measure.farthest([130e-12, 200e-12], 138e-12) == 200e-12
    assert measure.farthest([200e-12, 130e-12], 138e-12) == 200e-12
    assert measure.farthest([5e9, 6.5e9], 6.37e9) == 5e9
    assert measure.farthest([6.5e9, 5e9], 6.37e9) == 5e9


def test_worst_device_in_both_orders():
    assert measure.worst_device({"a": 1.2, "b": 1.4}) == ("b", 1.4)
    assert measure.worst_device({"b": 1.4, "a": 1.2}) == ("b", 1.4)


def test_headroom_picks_worst_and_names_it():
    log = "vce_0 = 1.1e+00 at= 1e-9\nvbc_0 = -0.4\nvce_1 = 1.45e+00\nvbc_1 = 0.2\n"
    result = headroom(log, {"0": "xdut.xlim.xq1", "1": "xdut.xsh.xq2"})
    assert result["vce"] == ("xdut.xsh.xq2", 1.45)
    assert result["vbc"] == ("xdut.xsh.xq2", 0.2)
    swapped = "vce_0 = 1.45\nvbc_0 = 0.2\nvce_1 = 1.1\nvbc_1 = -0.4\n"
    assert headroom(swapped, {"0": "p", "1": "q"})["vce"] == ("p", 1.45)


def test_headroom_missing_device_fails():
    with pytest.raises(measure.MeasureError):
        headroom("vce_0 = 1.1\nvbc_0 = 0.1\n", {"0": "p", "1": "q"})


# NOISE

def test_white_noise_integration():
    freq = np.logspace(6, 11, 2001)
    density = np.full_like(freq, 10e-9)
    rms = measure.integrated_noise(freq, density, 10e6, 20e9)
    assert rms == pytest.approx(10e-9 * math.sqrt(20e9 - 10e6), rel=0.01)


def test_jitter_is_noise_over_slope():
    assert measure.jitter(3e-3, 15e-3 / 1e-12) == pytest.approx(0.2e-12)
    with pytest.raises(measure.MeasureError):
        measure.jitter(3e-3, -15e9)


def test_noise_outside_band_fails():
    freq = np.logspace(8, 10, 100)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, np.ones_like(freq))


# INPUTS

def test_missing_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(os.path.join(CASES, "absent.txt"), 2)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(os.path.join(CASES, "garbled.txt"), 2)


def test_short_row_fails():
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(os.path.join(CASES, "short_row.txt"), 2)


def test_ready_never_rising_fails():
    time, out, trigger, ready = train()
    with pytest.raises(measure.MeasureError):
        edge_figures(time, out, trigger, ready * 0)
