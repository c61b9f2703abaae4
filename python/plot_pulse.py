#!/usr/bin/env python3
"""Monocycle and PSD plots of the pulse bench at tt, written for the datasheet."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure  # noqa: E402


def main(path, folder):
    time, (out, trigger, ready, _) = measure.load_wrdata(path, 4)
    ready_at = measure.crossings(time, ready, 0.5 * ready.max())[0][0]
    rises, _ = measure.crossings(time, trigger)
    # the last rising edge of the run, the most settled one
    edge = [t for t in rises if ready_at < t < time[-1] - measure.WINDOW][-1]
    # the output against its level before the edge, as the pulse bench judges it
    out = out - measure.baseline(time, out, edge)
    grid, samples = measure.resample(time, out, edge - measure.LEAD, edge + measure.WINDOW)
    amplitude, sigma, centre, _ = measure.fit_monocycle(grid, samples)
    os.makedirs(folder, exist_ok=True)

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    near = np.abs(grid - centre) < 250e-12
    axis.plot(1e12 * (grid[near] - centre), 1e3 * samples[near], label="tt, core extracted")
    axis.plot(1e12 * (grid[near] - centre), 1e3 * measure.monocycle(grid[near], amplitude, sigma, centre), "--",
              label=f"f(t) fit, sigma {1e12 * sigma:.1f} ps")
    axis.set_xlabel("time from the zero crossing (ps)")
    axis.set_ylabel("output into 50 ohm (mV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "monocycle.png"))

    grid, samples = measure.resample(time, out, centre - measure.WINDOW / 2, centre + measure.WINDOW / 2)
    points = 1 << 15
    spectrum = np.abs(np.fft.rfft(samples, points)) ** 2
    freq = np.fft.rfftfreq(points, measure.STEP)
    keep = (freq > 0) & (freq < 20e9)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(1e-9 * freq[keep], 10 * np.log10(spectrum[keep] / spectrum[keep].max()))
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("PSD, 2 ns window (dB)")
    axis.set_ylim(-40, 3)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "psd.png"))


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (measure.MeasureError, IndexError) as error:
        sys.exit(f"plot_pulse: {error}")
