"""Tests of tools/latchup.py on small layouts drawn here with known answers."""

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import latchup  # noqa: E402

TOOL = ROOT / "tools" / "latchup.py"

# The kit's layer numbers, written out here rather than taken from the tool
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def draw(path, shapes, name=None):
    """A GDS whose top cell is named after the file, with boxes in um on (layer, datatype)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name or path.stem)
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    """A 1 um pSD-PWell tie with its lower left corner at x, y."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def strip(x1, x2, y=0.0):
    """N+Activ 1 um high from x1 to x2."""
    return [(ACTIV, (x1, y, x2, y + 1))]


def run(tmp_path, shapes, distance=20.0):
    path = draw(tmp_path / "cell.gds", shapes)
    layout, cell = latchup.read_cell(str(path), "cell")
    return latchup.boxes_um(latchup.misses(layout, cell, distance), layout.dbu)


def test_part_beyond_the_distance_is_a_miss_and_the_near_part_is_not(tmp_path):
    # The tie ends at x = 1, so a strip from 5 to 30 is within 20 um up to x = 21.
    found = run(tmp_path, tie(0, 0) + strip(5, 30))
    assert len(found) == 1
    left, _, right, _ = found[0]
    assert left == pytest.approx(21.0, abs=0.01)
    assert right == pytest.approx(30.0, abs=0.01)


def test_strip_within_the_distance_has_no_miss(tmp_path):
    assert run(tmp_path, tie(0, 0) + strip(5, 20.9)) == []


def test_half_and_double_the_distance_move_the_edge(tmp_path):
    shapes = tie(0, 0) + strip(5, 45)
    assert run(tmp_path, shapes, 10.0)[0][0] == pytest.approx(11.0, abs=0.01)
    assert run(tmp_path, shapes, 40.0)[0][0] == pytest.approx(41.0, abs=0.01)


def test_one_shape_that_touches_the_reach_still_has_its_far_part_missed(tmp_path):
    # The kit's deck passes this strip as a whole, because part of it is near the tie.
    found = run(tmp_path, tie(0, 0) + strip(2, 60))
    assert len(found) == 1 and found[0][0] == pytest.approx(21.0, abs=0.01)


@pytest.mark.parametrize("side", [-1, 1])
def test_miss_lies_on_the_far_side_in_either_order(tmp_path, side):
    # A far strip on one side and a near one on the other; only the far one misses.
    far = strip(30, 40) if side > 0 else strip(-39, -29)
    near = strip(-10, -5) if side > 0 else strip(6, 11)
    found = run(tmp_path, tie(0, 0) + far + near)
    assert len(found) == 1
    left, _, right, _ = found[0]
    if side > 0:
        assert (left, right) == (pytest.approx(30.0, abs=0.01), pytest.approx(40.0, abs=0.01))
    else:
        assert (left, right) == (pytest.approx(-39.0, abs=0.01), pytest.approx(-29.0, abs=0.01))


def test_nactiv_in_an_nwell_is_not_held_to_the_rule(tmp_path):
    shapes = tie(0, 0) + strip(30, 40) + [(NWELL, (28, -2, 42, 3))]
    assert run(tmp_path, shapes) == []


def test_a_tie_in_an_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0) + strip(5, 10) + [(NWELL, (-2, -2, 3, 3))]
    found = run(tmp_path, shapes)
    assert len(found) == 1 and found[0][0] == pytest.approx(5.0, abs=0.01)


def test_activ_under_psd_is_a_tie_and_not_nactiv(tmp_path):
    shapes = tie(0, 0) + strip(30, 40) + [(PSD, (29, -1, 41, 2))]
    # The covered strip is itself a tie, so nothing is left to miss.
    assert run(tmp_path, shapes) == []


def cli(*args):
    return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True, text=True, check=False)


def rules(tmp_path, value=20.0):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": {"LU_b": value}}))
    return str(path)


def test_cli_counts_and_places_a_miss_and_fails(tmp_path):
    gds = draw(tmp_path / "blk.gds", tie(0, 0) + strip(5, 30))
    result = cli("--rules", rules(tmp_path), str(gds))
    assert result.returncode == 1
    assert "blk LU.b 20 um: 1 parts" in result.stdout
    assert "(21.000, 0.000) to (30.000, 1.000)" in result.stdout


def test_cli_passes_a_clean_cell(tmp_path):
    gds = draw(tmp_path / "blk.gds", tie(0, 0) + strip(5, 20))
    result = cli("--rules", rules(tmp_path), str(gds))
    assert result.returncode == 0, result.stderr
    assert "blk LU.b 20 um: 0 parts" in result.stdout


@pytest.mark.parametrize("case", ["missing", "garbled", "wrong_cell"])
def test_cli_fails_on_a_layout_it_cannot_read(tmp_path, case):
    if case == "missing":
        gds = tmp_path / "blk.gds"
    elif case == "garbled":
        gds = tmp_path / "blk.gds"
        gds.write_text("not a layout\n")
    else:
        gds = draw(tmp_path / "blk.gds", tie(0, 0), name="other")
    result = cli("--rules", rules(tmp_path), str(gds))
    assert result.returncode == 2
    assert "latchup:" in result.stderr


@pytest.mark.parametrize("text", ["{", '{"drc_rules": {}}', '{"drc_rules": {"LU_b": "20"}}', '{"drc_rules": {"LU_b": 0}}'])
def test_cli_fails_on_a_rule_file_without_a_length(tmp_path, text):
    gds = draw(tmp_path / "blk.gds", tie(0, 0) + strip(5, 20))
    path = tmp_path / "rules.json"
    path.write_text(text)
    result = cli("--rules", str(path), str(gds))
    assert result.returncode == 2


def test_cli_fails_without_rules_or_kit(tmp_path):
    gds = draw(tmp_path / "blk.gds", tie(0, 0) + strip(5, 20))
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(TOOL), str(gds)], capture_output=True, text=True, env=env, check=False)
    assert result.returncode == 2
