import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from logic_bench import BenchError, kit_models, parse_figure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUNNER = os.path.join(os.path.dirname(__file__), "..", "python", "logic_bench.py")


def read_case(name):
    with open(os.path.join(CASES, name)) as log:
        return log.read()


def test_known_output():
    assert parse_figure(read_case("logic_fault.log"), "failures") == 174953
    assert parse_figure(read_case("logic_reset.log"), "unknown_outputs") == 0


def test_missing_figure_line():
    with pytest.raises(BenchError, match="no failures line"):
        parse_figure(read_case("logic_missing.log"), "failures")


def test_garbled_line():
    with pytest.raises(BenchError, match="unreadable"):
        parse_figure(read_case("logic_garbled.log"), "failures")


def test_figure_printed_twice():
    text = read_case("logic_reset.log") + "unknown_outputs = 0\n"
    with pytest.raises(BenchError, match="not one"):
        parse_figure(text, "unknown_outputs")


def test_failed_compile(tmp_path):
    result = subprocess.run(
        [sys.executable, RUNNER, "--rtl", os.path.join(CASES, "logic_broken.sv"), "--out", str(tmp_path)],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "does not compile" in result.stderr
    assert "=" not in result.stdout


def test_kit_models_missing(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        kit_models()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="missing kit cell model"):
        kit_models()
