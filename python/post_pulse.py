#!/usr/bin/env python3
"""Figures of the pulse bench from its waveform file and log."""

import os
import sys

import measure
from headroom import print_headroom

NOMINAL_DURATION = 138e-12    # f(t) with sigma 25 ps
NOMINAL_PSD = 6.37e9
EDGE_SPAN = 0.4e-9            # outp edge window, each side of the trigger crossing


def edge_figures(time, out, trigger, ready):
    """Judge every trigger edge after ready. Returns (errors, figures of every edge, edges judged)."""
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
    figures = {"rise": [], "fall": [], "duration": [], "psd": [], "lobe": []}
    for edge in rises:
        error, pp, span, peak, lobe = measure.judge_rise(time, out, edge)
        figures["rise"].append(pp)
        if error:
            errors.append(f"rise at {edge * 1e9:.2f} ns: {error}")
        else:
            figures["duration"].append(span)
            figures["psd"].append(peak)
            figures["lobe"].append(lobe)
    for edge in falls:
        error, pp = measure.judge_fall(time, out, edge)
        figures["fall"].append(pp)
        if error:
            errors.append(f"fall at {edge * 1e9:.2f} ns: {error}")
    return errors, figures, len(rises) + len(falls)


def outp_edges(time, outp, trigger, ready):
    """10 to 90 % time of outp on every rising trigger edge after ready."""
    start = measure.crossings(time, ready, 0.5 * ready.max())[0][0]
    rises, _ = measure.crossings(time, trigger)
    rises = [t for t in rises if start < t < time[-1] - EDGE_SPAN]
    return [measure.rise_time(time, outp, edge - EDGE_SPAN, edge + EDGE_SPAN) for edge in rises]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, (out, trigger, ready, outp) = measure.load_wrdata(os.path.join(folder, "pulse.txt"), 4)
    errors, figures, edges = edge_figures(time, out, trigger, ready)
    for line in errors:
        print(f"edge answered wrongly, {line}")
    print(f"edges_judged = {edges}")
    print(f"function_errors = {len(errors)}")
    print(f"amp_rise_mvpp = {1000 * min(figures['rise']):.2f}")
    print(f"amp_fall_mvpp = {1000 * max(figures['fall']):.2f}")
    if figures["duration"]:
        print(f"duration_ps = {1e12 * measure.farthest(figures['duration'], NOMINAL_DURATION):.2f}")
        print(f"psd_peak_ghz = {1e-9 * measure.farthest(figures['psd'], NOMINAL_PSD):.3f}")
        print(f"lobe_ratio = {measure.farthest(figures['lobe'], 1.0):.3f}")
    print(f"outp_edge_ps = {1e12 * max(outp_edges(time, outp, trigger, ready)):.1f}")

    print_headroom(folder, "build/spice/probes_top.map")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_pulse: {error}")
