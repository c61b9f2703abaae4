#!/usr/bin/env python3
"""Datasheet curves from a signoff run: the monocycle at three corners, the wake-up sequence and amplitude over temperature."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = {"tt_m40": -40, "tt_0": 0, "tt": 27, "tt_55": 55, "tt_85": 85}


def settled_edge(folder):
    time, (out, trigger, ready, _) = measure.load_wrdata(os.path.join(folder, "pulse.txt"), 4)
    ready_at = measure.crossings(time, ready, 0.5 * ready.max())[0][0]
    rises = [t for t in measure.crossings(time, trigger)[0] if ready_at < t < time[-1] - measure.WINDOW]
    edge = rises[-1]
    level = measure.baseline(time, out, edge)
    return measure.resample(time, out - level, edge - 0.1e-9, edge + 0.6e-9), edge


def monocycles(spec, folder):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        (grid, samples), edge = settled_edge(os.path.join(spec, "pulse", corner))
        axis.plot(1e12 * (grid - edge), 1e3 * samples, label=f"{corner}, {1e3 * np.ptp(samples):.0f} mV pp")
    axis.set_xlabel("time from the trigger crossing (ps)")
    axis.set_ylabel("output into 50 ohm (mV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "monocycle_corners.png"))
    plt.close(figure)


def wake(spec, folder):
    time, (out, trigger, ready, en, _, _) = measure.load_wrdata(os.path.join(spec, "wake", "tt_en_phase_ns_0.2", "wake.txt"), 6)
    shown = time < 100e-9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True)
    top.plot(1e9 * time[shown], en[shown], label="en")
    top.plot(1e9 * time[shown], ready[shown], label="ready")
    top.plot(1e9 * time[shown], 0.6 + 2 * trigger[shown], lw=0.8, label="trigger (x2, offset)")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper left")
    bottom.plot(1e9 * time[shown], 1e3 * out[shown], lw=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("out (mV)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "wake.png"))
    plt.close(figure)


def temperature(spec, folder):
    """Least amplitude after ready at each temperature, from each run's post.log; a run without one is listed."""
    found, missing = {}, []
    for corner, temp in TEMPERATURES.items():
        try:
            with open(os.path.join(spec, "pulse", corner, "post.log")) as handle:
                lines = [line.split() for line in handle if line.startswith("amp_rise_mvpp =")]
        except OSError:
            lines = []
        if len(lines) == 1:
            found[temp] = float(lines[0][2])
        else:
            missing.append(temp)
    if len(found) < 2:
        raise measure.MeasureError(f"amplitude at {sorted(found)} C only")
    temps = sorted(found)
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(temps, [found[t] for t in temps], "o-")
    axis.axhline(150, color="k", lw=1, ls="--", label="specification, 150 mV")
    if missing:
        axis.set_title("no result at " + ", ".join(f"{t} C" for t in missing), fontsize=8)
    axis.set_xlabel("temperature (C), tt, 2.5 V")
    axis.set_ylabel("least amplitude after ready (mV pp)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "temperature.png"))
    plt.close(figure)
    return found, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run of signoff/maypulse.toml")
    parser.add_argument("temperature", help="spec folder of the temperature run")
    parser.add_argument("folder")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)
    monocycles(args.spec, args.folder)
    wake(args.spec, args.folder)
    found, missing = temperature(args.temperature, args.folder)
    for temp, amp in sorted(found.items()):
        print(f"amp_rise at {temp} C = {amp} mV")
    for temp in missing:
        print(f"no amplitude at {temp} C")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, IndexError, KeyError, ValueError) as error:
        sys.exit(f"datasheet_plots: {error}")
