#!/usr/bin/env python3
"""Distribution of the pulse bench's figures over mismatch samples, written as an RST page."""

import glob
import math
import os
import re
import sys
import tomllib

FIGURES = [  # (figure printed by the pulse post, row of the specification that limits it)
    ("amp_rise_mvpp", "amp_rise"),
    ("amp_fall_mvpp", "amp_fall"),
    ("duration_ps", "duration"),
    ("psd_peak_ghz", "psd_peak"),
    ("function_errors", "function"),
    ("lobe_ratio", None),
]
LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class SampleError(Exception):
    """A sample folder that gives no figures."""


def read_sample(path):
    """Figures of one sample's post.log, as name: value."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SampleError(f"{path}: unparsed value in '{line}'") from error
    missing = [name for name, _ in FIGURES if name not in figures]
    if missing:
        raise SampleError(f"{path}: no {', '.join(missing)}")
    return figures


def limits(lock_path):
    """min and max of each row of the locked limits, by row name."""
    with open(lock_path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: (row.get("min"), row.get("max")) for row in rows}


def extracted_cells(folder):
    """Subcircuits of the first sample's netlist that carry extracted wire capacitance."""
    path = os.path.join(folder, "tt_sample_1", "cells.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error}") from error
    return [m.group(1) for m in re.finditer(r"^\.subckt (\S+).*?^\.ends", text, re.M | re.S)
            if re.search(r"^Cw", m.group(0), re.M)]


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma, min(values), max(values)


def outside(value, bounds):
    low, high = bounds
    return (low is not None and value < low) or (high is not None and value > high)


def summarise(folder, lock_path):
    """Stats of each figure and the list of failing samples (bad figures or no figures)."""
    paths = sorted(glob.glob(os.path.join(folder, "tt_sample_*", "post.log")),
                   key=lambda p: int(re.search(r"tt_sample_(\d+)", p).group(1)))
    if not paths:
        raise SampleError(f"no samples under {folder}")
    bounds = limits(lock_path)
    samples, failures = {}, []
    for path in paths:
        name = os.path.basename(os.path.dirname(path))
        try:
            samples[name] = read_sample(path)
        except SampleError as error:
            failures.append(f"{name}: {error}")
            continue
        for figure, row in FIGURES:
            if row and outside(samples[name][figure], bounds[row]):
                failures.append(f"{name}: {figure} = {samples[name][figure]:g}")
    table = []
    for figure, row in FIGURES:
        values = [figures[figure] for figures in samples.values()]
        if values:
            table.append((figure, row, bounds.get(row, (None, None)), *statistics(values)))
    return len(paths), len(samples), table, failures


def page(count, good, table, failures, extracted=()):
    def bound(row, low, high):
        return " to ".join(f"{x:g}" for x in (low, high) if x is not None) if row else "none"
    drawn = ", ".join(extracted) if extracted else "none"
    lines = ["Monte Carlo run of the pulse bench", "==================================", "",
             "This page is written by ``python/montecarlo.py`` from the run of ``make montecarlo``.", "",
             f"The pulse bench ran at tt over {count} fixed-seed mismatch samples "
             f"(``signoff sim signoff/maypulse.toml pulse --corner tt --samples {count}``). "
             f"Cells simulated as extracted layout: {drawn}. The others are schematic. "
             f"{good} samples gave every figure.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Limit", "     - Mean", "     - Sigma", "     - Least", "     - Greatest"]
    for figure, row, (low, high), mean, sigma, least, greatest in table:
        lines += [f"   * - {figure}", f"     - {bound(row, low, high)}", f"     - {mean:.4g}", f"     - {sigma:.3g}",
                  f"     - {least:.4g}", f"     - {greatest:.4g}"]
    lines += ["", "Failing samples", "---------------", ""]
    lines += [f"- {line}" for line in failures] or ["None."]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: montecarlo.py RUN_FOLDER LOCKED_LIMITS OUTPUT_RST")
    try:
        count, good, table, failures = summarise(sys.argv[1], sys.argv[2])
        extracted = extracted_cells(sys.argv[1])
    except SampleError as error:
        sys.exit(f"montecarlo: {error}")
    with open(sys.argv[3], "w") as handle:
        handle.write(page(count, good, table, failures, extracted))
    print(f"{count} samples, {len(failures)} failures, written to {sys.argv[3]}")


if __name__ == "__main__":
    main()
