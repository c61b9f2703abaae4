import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "python"))

import montecarlo  # noqa: E402

CASES = os.path.join(HERE, "cases", "montecarlo")
LOCK = os.path.join(HERE, "..", "signoff", "maypulse.limits.toml")


def test_known_samples():
    count, good, table, failures = montecarlo.summarise(CASES, LOCK)
    assert (count, good) == (3, 2)
    rows = {figure: rest for figure, *rest in table}
    _, bounds, mean, sigma, least, greatest = rows["amp_rise_mvpp"]
    assert bounds == (150, None)
    assert mean == pytest.approx(220.0)
    assert sigma == pytest.approx(113.137, rel=1e-3)
    assert (least, greatest) == (140.0, 300.0)
    assert rows["psd_peak_ghz"][2] == pytest.approx(5.5)


def test_low_sample_and_empty_sample_fail():
    _, _, _, failures = montecarlo.summarise(CASES, LOCK)
    assert failures == ["tt_sample_2: amp_rise_mvpp = 140",
                        "tt_sample_3: " + os.path.join(CASES, "tt_sample_3", "post.log") + ": no amp_rise_mvpp, "
                        "amp_fall_mvpp, duration_ps, psd_peak_ghz, function_errors, lobe_ratio"]


def test_bounds_in_both_directions():
    assert montecarlo.outside(99.0, (100, 220))
    assert montecarlo.outside(221.0, (100, 220))
    assert not montecarlo.outside(150.0, (100, 220))
    assert not montecarlo.outside(300.0, (150, None))


def test_garbled_value_fails(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "post.log").write_text("amp_rise_mvpp = 3oo\n")
    with pytest.raises(montecarlo.SampleError):
        montecarlo.read_sample(str(folder / "post.log"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(montecarlo.SampleError):
        montecarlo.summarise(str(tmp_path), LOCK)


def test_extracted_cells_are_named():
    assert montecarlo.extracted_cells(CASES) == ["crdiff"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(montecarlo.SampleError):
        montecarlo.extracted_cells(str(tmp_path))
