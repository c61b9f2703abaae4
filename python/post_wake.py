#!/usr/bin/env python3
"""Figures of the wake bench from its waveform file and log."""

import os
import sys

import numpy as np

import measure
from headroom import print_headroom

GUARD = 0.1e-9     # a quiet window ends this long before the trigger that closes it
SLEEP_SPAN = 40e-9  # least sleep after the last en fall
SUPPLY_UP = 0.99    # vcca counts as up from this fraction of its final value


def window_pp(time, value, start, stop):
    _, samples = measure.resample(time, value, start, stop)
    return measure.peak_to_peak(samples)


def wake_figures(time, out, trigger, ready, en, vcca, full=True):
    """Enable to ready, the first monocycle after ready and every quiet window.

    Every run holds a wake from power-down and two or more triggers after ready. A
    full run goes on to a 1 ns drop of en with the trigger low, a second wake, one
    answered trigger and sleep; the last trigger before the drop gives the settled
    amplitude. A short run ends after its triggers, the last of which is the settled
    one. Enable to ready is a figure only where vcca was up when en rose; otherwise
    the run reports vcca at ready.
    """
    level = 0.5 * en.max()
    en_rise, en_fall = measure.crossings(time, en, level)
    ready_rise, _ = measure.crossings(time, ready, level)
    trig_rise, _ = measure.crossings(time, trigger)
    wakes = 2 if full else 1
    if len(en_rise) != wakes or len(en_fall) != (2 if full else 0):
        raise measure.MeasureError(f"en rises {len(en_rise)} and falls {len(en_fall)} times in a {'full' if full else 'short'} run")
    if len(ready_rise) != wakes:
        raise measure.MeasureError(f"ready rises {len(ready_rise)} times, not {wakes}")
    last = en_fall[0] if full else time[-1] - measure.WINDOW
    first = [t for t in trig_rise if ready_rise[0] < t < last]
    again = [t for t in trig_rise if t > ready_rise[1]] if full else []
    if len(first) < 2 or (full and not again):
        raise measure.MeasureError("too few triggers after ready")
    if full and time[-1] - en_fall[1] < SLEEP_SPAN:
        raise measure.MeasureError(f"{1e9 * (time[-1] - en_fall[1]):.1f} ns of sleep, under {1e9 * SLEEP_SPAN:.0f} ns")

    figures = {}
    if np.interp(en_rise[0], time, vcca) >= SUPPLY_UP * vcca[-1]:
        figures["wake_ns"] = 1e9 * (ready_rise[0] - en_rise[0])
    figures["vcca_at_ready_v"] = float(np.interp(ready_rise[0], time, vcca))
    figures["first_delay_ns"] = 1e9 * (first[0] - ready_rise[0])
    pulses = []
    for edge in [first[0], first[-1]] + again[:1]:
        error, pp, _, _, _ = measure.judge_rise(time, out, edge)
        pulses.append((error, pp))
    figures["first_mvpp"] = 1000 * pulses[0][1]
    figures["settled_mvpp"] = 1000 * pulses[1][1]
    # An amplitude error against an edge that made no monocycle means nothing, so it is left out.
    if pulses[0][0] is None and pulses[1][0] is None:
        figures["first_err_pct"] = 100 * abs(pulses[0][1] - pulses[1][1]) / pulses[1][1]
    if full and pulses[2][0] is None and pulses[1][0] is None:
        figures["rewake_err_pct"] = 100 * abs(pulses[2][1] - pulses[1][1]) / pulses[1][1]
    figures["answer_errors"] = sum(error is not None for error, _ in pulses)
    figures["pre_ready_mvpp"] = 1000 * window_pp(time, out, en_rise[0], first[0] - GUARD)
    if full:
        figures["drop_mvpp"] = 1000 * window_pp(time, out, en_fall[0], again[0] - GUARD)
        figures["sleep_mvpp"] = 1000 * window_pp(time, out, en_fall[1], time[-1])
        figures["quiet_mvpp"] = max(figures["pre_ready_mvpp"], figures["drop_mvpp"], figures["sleep_mvpp"])
    return figures, [error for error, _ in pulses if error]


def sequence_flag(column):
    """1 for a full run, 0 for a short one, from the deck's constant seq_full column."""
    if np.ptp(column) > 1e-6 or np.min(np.abs(column[:, None] - np.array([0.0, 1.0]))) > 1e-6:
        raise measure.MeasureError("the seq_full column is neither 0 nor 1 throughout")
    return bool(round(float(column[0])))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, (out, trigger, ready, en, vcca, flag) = measure.load_wrdata(os.path.join(folder, "wake.txt"), 6)
    figures, errors = wake_figures(time, out, trigger, ready, en, vcca, sequence_flag(flag))
    for error in errors:
        print(f"wake trigger answered wrongly: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")

    print_headroom(folder, "build/spice/probes_top.map")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_wake: {error}")
