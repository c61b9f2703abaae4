#!/usr/bin/env python3
"""Figures of the pulse bench from its waveform file and log."""

import os
import sys

import numpy as np

import measure
from headroom import print_headroom

NOMINAL_DURATION = 138e-12    # f(t) with sigma 25 ps
NOMINAL_PSD = 6.37e9
SETTLE = 15e-9                # edges this long after ready count as settled


def lobe_ratio(time, out, edge):
    """Positive lobe over the magnitude of the negative lobe, in the window of one rising edge."""
    _, samples = measure.resample(time, out, edge - measure.LEAD, edge + measure.WINDOW)
    negative = -float(np.min(samples))
    if negative <= 0:
        raise measure.MeasureError(f"no negative lobe at {edge * 1e9:.2f} ns")
    return float(np.max(samples)) / negative


def edge_figures(time, out, trigger, ready):
    """Judge every trigger edge after ready. Returns (errors, figures of settled edges)."""
    ready_at = measure.crossings(time, ready, 0.5 * ready.max())[0]
    if not ready_at:
        raise measure.MeasureError("ready never rises")
    start = ready_at[0]
    rises, falls = measure.crossings(time, trigger)
    stop = time[-1] - measure.WINDOW
    rises = [t for t in rises if start < t < stop]
    falls = [t for t in falls if start < t < stop]
    if len(rises) < 3 or len(falls) < 3:
        raise measure.MeasureError(f"{len(rises)} rising and {len(falls)} falling edges after ready")
    errors = []
    settled = {"rise": [], "fall": [], "duration": [], "psd": [], "lobes": []}
    for edge in rises:
        error, pp, span, peak = measure.judge_rise(time, out, edge)
        if error:
            errors.append(f"rise at {edge * 1e9:.2f} ns: {error}")
        if edge > start + SETTLE and not error:
            settled["rise"].append(pp)
            settled["duration"].append(span)
            settled["psd"].append(peak)
            settled["lobes"].append(lobe_ratio(time, out, edge))
        elif edge > start + SETTLE:
            settled["rise"].append(pp)
    for edge in falls:
        error, pp = measure.judge_fall(time, out, edge)
        if error:
            errors.append(f"fall at {edge * 1e9:.2f} ns: {error}")
        if edge > start + SETTLE:
            settled["fall"].append(pp)
    return errors, settled, len(rises) + len(falls)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, (out, trigger, ready) = measure.load_wrdata(os.path.join(folder, "pulse.txt"), 3)
    errors, settled, edges = edge_figures(time, out, trigger, ready)
    for line in errors:
        print(f"edge answered wrongly, {line}")
    print(f"edges_judged = {edges}")
    print(f"function_errors = {len(errors)}")
    if settled["rise"]:
        print(f"amp_rise_mvpp = {1000 * min(settled['rise']):.2f}")
    if settled["fall"]:
        print(f"amp_fall_mvpp = {1000 * max(settled['fall']):.2f}")
    if settled["duration"]:
        print(f"duration_ps = {1e12 * measure.farthest(settled['duration'], NOMINAL_DURATION):.2f}")
        print(f"psd_peak_ghz = {1e-9 * measure.farthest(settled['psd'], NOMINAL_PSD):.3f}")
        print(f"lobe_ratio = {measure.farthest(settled['lobes'], 1.0):.3f}")

    print_headroom(folder, "build/spice/probes_top.map")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_pulse: {error}")
