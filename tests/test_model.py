import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path[:0] = [os.path.join(HERE, "..", "model"), os.path.join(HERE, "..", "python")]

import measure  # noqa: E402
from maypulse_model import monocycle, params, spectrum, train  # noqa: E402
from maypulse_model.monocycle import ModelError, Monocycle  # noqa: E402

import bench  # noqa: E402

SIGMA = 25e-12
CASES = os.path.join(HERE, "cases", "model")


def quiet(pp):
    return Monocycle(pp, SIGMA, SIGMA, 0.0, 100e-12, 5e9, 0.0)


def line_dbm(pp, prf, freq):
    """Analytic line power of a periodic train of f(t): 2 (prf |F(f)|)^2 / R, F(f) = A 2 pi f exp(-(2 pi f sigma)^2 / 2)."""
    area = monocycle.area_for_pp(abs(pp), SIGMA)
    level = area * 2 * math.pi * freq * math.exp(-(2 * math.pi * freq * SIGMA) ** 2 / 2)
    return 10 * math.log10(2 * (prf * level) ** 2 / spectrum.LOAD / 1e-3)


def band_max(freq, dbm, line):
    return float(np.max(dbm[np.abs(freq - line) < 1e6]))


# MONOCYCLE

def test_peak_to_peak_of_f():
    t = np.arange(-0.5e-9, 0.5e-9, 0.1e-12)
    shape = quiet(-0.3)(t)
    assert measure.peak_to_peak(shape) == pytest.approx(0.3, rel=1e-4)
    assert t[np.argmin(shape)] == pytest.approx(-SIGMA, abs=0.2e-12)
    assert np.allclose(shape, measure.monocycle(t, monocycle.area_for_pp(-0.3, SIGMA), SIGMA, 0.0))


def test_unequal_lobes():
    t = np.arange(-0.5e-9, 0.5e-9, 0.1e-12)
    shape = Monocycle(-0.3, 15e-12, 30e-12, 0.0, 100e-12, 5e9, 0.0)(t)
    assert measure.peak_to_peak(shape) == pytest.approx(0.3, rel=1e-4)
    assert measure.lobe_ratio(shape) == pytest.approx(0.5, rel=1e-3)
    assert t[np.argmin(shape)] == pytest.approx(-15e-12, abs=0.2e-12)
    assert t[np.argmax(shape)] == pytest.approx(30e-12, abs=0.2e-12)


def test_fit_recovers_a_known_monocycle_and_its_ringing():
    t = np.arange(-0.5e-9, 2e-9, 0.25e-12)
    truth = Monocycle(-0.3, 18e-12, 34e-12, -0.04, 200e-12, 3e9, 40e-12)
    fitted, centre, residual, scale = monocycle.fit(t, truth(t))
    assert fitted.pp == pytest.approx(-0.3, rel=0.02)
    assert fitted.sigma_lead == pytest.approx(18e-12, rel=0.04)
    assert fitted.sigma_trail == pytest.approx(34e-12, rel=0.04)
    assert measure.peak_to_peak(fitted(t - centre)) == pytest.approx(measure.peak_to_peak(truth(t)), rel=0.01)
    assert residual < 0.02
    assert scale == pytest.approx(1.0, abs=0.02)


def test_fit_carries_the_measured_peak_to_peak():
    t = np.arange(-0.5e-9, 2e-9, 0.25e-12)
    spike = -0.01 * np.exp(-((t + SIGMA) ** 2) / (2 * (3e-12) ** 2))
    data = quiet(-0.3)(t) + spike
    fitted, centre, residual, scale = monocycle.fit(t, data)
    assert scale > 1.01
    assert measure.peak_to_peak(fitted(t - centre)) == pytest.approx(measure.peak_to_peak(data), rel=2e-3)


def test_fit_keeps_the_sign():
    t = np.arange(-0.5e-9, 2e-9, 0.25e-12)
    assert monocycle.fit(t, quiet(-0.3)(t))[0].pp < 0
    assert monocycle.fit(t, quiet(0.3)(t))[0].pp > 0


def test_a_failed_fit_raises():
    t = np.arange(-0.5e-9, 2e-9, 0.25e-12)
    bump = 0.13 * np.exp(-((t - 0.9e-9) ** 2) / (2 * (150e-12) ** 2))
    with pytest.raises(ModelError):
        monocycle.fit(t, quiet(-0.3)(t) + bump)
    with pytest.raises(ModelError):
        monocycle.fit(t, Monocycle(-0.3, 100e-12, 100e-12, 0.0, 100e-12, 5e9, 0.0)(t))


def test_fit_refuses_bad_samples():
    t = np.arange(-0.5e-9, 2e-9, 0.25e-12)
    with pytest.raises(ModelError):
        monocycle.fit(t, np.zeros_like(t))
    with pytest.raises(ModelError):
        monocycle.fit(t[::-1], quiet(-0.3)(t))
    with pytest.raises(ModelError):
        monocycle.fit(t, np.full_like(t, np.nan))


# TRAIN AND SPECTRUM

def silent():
    return monocycle.Residue(-0.5e-9, 1e-12, np.zeros(3000))


def known_train(pp, jitter=0.0, count=200):
    fitted = params.Parameters("tt", quiet(pp), silent(), jitter)
    return train.train(fitted, 50e6, count, 2e-12)


def test_spectrum_of_a_known_train():
    time, value = known_train(-0.3)
    freq, dbm = spectrum.average_psd(time, value)
    for line in (1.0e9, 3.0e9, 6.0e9, 9.0e9, 13.0e9):
        assert band_max(freq, dbm, line) == pytest.approx(line_dbm(0.3, 50e6, line), abs=0.05)


def test_peak_in_50_mhz_is_the_one_line():
    time, value = known_train(-0.3)
    assert spectrum.peak_power(time, value, 6e9) == pytest.approx(line_dbm(0.3, 50e6, 6e9), abs=0.1)


def test_halved_amplitude_is_caught():
    time, value = known_train(-0.15)
    freq, dbm = spectrum.average_psd(time, value)
    level = band_max(freq, dbm, 6e9)
    assert level == pytest.approx(line_dbm(0.3, 50e6, 6e9) - 6.02, abs=0.2)
    assert abs(level - line_dbm(0.3, 50e6, 6e9)) > 3


def test_swapped_sign_is_caught():
    t = np.arange(-0.5e-9, 2e-9, 0.25e-12)
    upright = quiet(-0.3)(t)
    time, value = known_train(0.3)
    first = np.interp(t + 20e-9, time, value)
    assert np.corrcoef(first, upright)[0, 1] < -0.99


def test_train_places_every_edge_with_its_jitter():
    fitted = params.Parameters("tt", quiet(-0.3), silent(), 2e-12)
    time, value = train.train(fitted, 50e6, 50, 0.25e-12, seed=3)
    edges = train.edge_times(50e6, 50, 2e-12, 3)
    minima = [time[np.argmin(np.where(np.abs(time - k * 20e-9) < 1e-9, value, 0))] for k in range(1, 50)]
    assert np.allclose(np.array(minima) + SIGMA, edges[1:], atol=0.3e-12)
    assert np.std(edges - np.arange(50) * 20e-9) == pytest.approx(2e-12, rel=0.3)


def test_falling_edge_residue_sits_half_a_period_later_with_its_sign():
    bump = np.exp(-((np.arange(3000) * 1e-12 - 0.6e-9) ** 2) / (2 * (40e-12) ** 2)) * 0.005
    fitted = params.Parameters("tt", quiet(-0.3), monocycle.Residue(-0.5e-9, 1e-12, bump), 0.0)
    time, value = train.train(fitted, 50e6, 4, 1e-12)
    peak = time[np.argmax(np.where(np.abs(time - 30e-9) < 2e-9, value, 0))]
    assert peak == pytest.approx(30e-9 + 0.1e-9, abs=2e-12)
    assert value[np.argmin(np.abs(time - peak))] == pytest.approx(0.005, rel=1e-3)


def test_mask_levels():
    assert spectrum.mask([1.0e9, 1.8e9, 2.5e9, 6e9, 11e9]).tolist() == [-75.3, -53.3, -51.3, -41.3, -51.3]


def test_gps_bands_and_the_general_limit():
    assert spectrum.mask([1.2e9, 1.58e9, 0.5e9, 0.1e9, 0.05e9]).tolist() == [-85.3, -85.3, -49.2, -51.7, -55.2]
    assert math.isinf(spectrum.mask([10e6])[0])


def test_an_empty_train_fails():
    time = np.arange(0, 8e-6, 2e-12)
    with pytest.raises(ModelError):
        spectrum.check(time, np.zeros_like(time))


def test_duty_scales_the_average_not_the_peak():
    time, value = known_train(-0.3)
    full = spectrum.check(time, value)
    tenth = spectrum.check(time, value, duty=0.1)
    assert tenth["average_highest_dbm"] == pytest.approx(full["average_highest_dbm"] - 10, abs=0.01)
    assert tenth["peak_dbm"] == pytest.approx(full["peak_dbm"])


def test_short_or_uneven_trains_fail():
    with pytest.raises(ModelError):
        spectrum.average_psd(np.arange(0, 1e-6, 1e-12), np.zeros(1000000))
    time = np.sort(np.random.default_rng(1).uniform(0, 1e-5, 5000))
    with pytest.raises(ModelError):
        spectrum.average_psd(time, np.zeros_like(time))


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    residue = monocycle.Residue(-0.5e-9, 1e-12, np.linspace(0, 0.004, 100))
    fitted = params.Parameters("ss_cold", Monocycle(-0.2, 20e-12, 30e-12, 0.01, 80e-12, 4e9, 30e-12), residue, 0.5e-12)
    fitted.dump(tmp_path / "params.json")
    assert params.load(tmp_path / "params.json") == fitted


@pytest.mark.parametrize("name", ["missing.json", "garbled.json", "no_jitter.json", "truncated.json",
                                  "sigma_in_ps.json", "jitter_in_ps.json", "dead.json"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(ModelError):
        params.load(os.path.join(CASES, name))


# BENCH MEASUREMENTS

def write_pairs(path, time, *columns):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write(" ".join(f"{t:.6e} {column[k]:.6e}" for column in columns) + "\n")


def test_block_parameters_of_a_known_run(tmp_path):
    time = np.arange(0, 60e-9, 0.5e-12)
    out = quiet(-0.3)(time - bench.BLOCK_RISE - 150e-12) + quiet(0.004)(time - bench.BLOCK_FALL - 150e-12)
    write_pairs(tmp_path / "shaper.txt", time, out + 0.01)
    rise, delay, residual, scale, fall, block_pp, fall_pp = bench.block_parameters(str(tmp_path))
    assert rise.pp == pytest.approx(-0.3, rel=0.01)
    assert delay == pytest.approx(150e-12, abs=1e-12)
    assert block_pp == pytest.approx(0.3, rel=0.01)
    assert fall_pp == pytest.approx(0.004, rel=0.05)
    assert fall(np.array([150e-12 + SIGMA]))[0] == pytest.approx(-0.002, rel=0.05)


def test_block_run_with_the_positive_lobe_first_fails(tmp_path):
    time = np.arange(0, 60e-9, 0.5e-12)
    out = quiet(0.3)(time - bench.BLOCK_RISE - 150e-12)
    write_pairs(tmp_path / "shaper.txt", time, out)
    with pytest.raises(bench.BenchError):
        bench.block_parameters(str(tmp_path))


def test_jitter_from_a_known_noise_and_slope(tmp_path):
    freq = np.logspace(7, np.log10(21e9), 400)
    write_pairs(tmp_path / "onoise.txt", freq, np.full_like(freq, 10e-9))
    noise = 10e-9 * math.sqrt(20e9 - 10e6)
    jitter = bench.jitter_rms(str(tmp_path), "outp_slope_mv_per_ps = 5.0\n")
    assert jitter == pytest.approx(noise / 5e9, rel=0.01)
    with pytest.raises(bench.BenchError):
        bench.jitter_rms(str(tmp_path), "no slope here\n")


def test_whole_amplitude_takes_the_last_edge(tmp_path):
    time = np.arange(0, 71e-9, 1e-12)
    trigger = np.where(((time - 8.5e-9) % 20e-9) < 10e-9, 0.15, -0.15)
    ready = np.where(time > 47e-9, 1.2, 0.0)
    out = quiet(-0.35)(time - 48.8e-9) + quiet(-0.3)(time - 68.8e-9)
    write_pairs(tmp_path / "pulse.txt", time, out, trigger, ready, out)
    assert bench.whole_amplitude(str(tmp_path)) == pytest.approx(0.3, rel=0.01)
    out = quiet(-0.3)(time - 48.8e-9) + quiet(-0.35)(time - 68.8e-9)
    write_pairs(tmp_path / "pulse.txt", time, out, trigger, ready, out)
    assert bench.whole_amplitude(str(tmp_path)) == pytest.approx(0.35, rel=0.01)


def test_bench_fails_on_a_garbled_run(tmp_path):
    with open(tmp_path / "shaper.txt", "w") as handle:
        handle.write("0 0\n1e-12 x\n" * 20)
    with pytest.raises(measure.MeasureError):
        bench.block_parameters(str(tmp_path))
    with pytest.raises(measure.MeasureError):
        bench.whole_amplitude(str(tmp_path))
