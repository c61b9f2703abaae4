import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))

import results_table  # noqa: E402

CASES = "tests/cases/results"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_rows_named_in_order():
    result = results_table.table(f"{CASES}/config.toml", f"{CASES}/table.md")
    assert result[0] == ("amp_rise", "at least 150 mV", "184.09 mV", "ss_cold", "whole circuit, core extracted", "met")
    assert result[1][0] == "flow_violations"
    assert result[1][2] == "not measured"


@pytest.mark.parametrize("table", ["garbled.md", "renamed.md", "missing.md"])
def test_bad_tables_fail(table):
    with pytest.raises((results_table.TableError, OSError)):
        results_table.table(f"{CASES}/config.toml", f"{CASES}/{table}")
