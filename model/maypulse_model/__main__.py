"""Long pulse trains from a parameter file: waveform, spectrum and the FCC indoor mask."""

import argparse
import json
import os
import sys

import numpy as np

from . import params, spectrum, train
from .monocycle import ModelError


def plot(folder, time, value, freq, dbm, prf, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 2.6))
    shown = time < 2.5e-9
    axes.plot(1e9 * time[shown], 1e3 * value[shown], lw=1)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("antenna (mV)")
    axes.set_title(f"first monocycle of the train, {title}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_train.png"), dpi=100)
    plt.close(figure)

    # The largest 1 MHz band of each PRF-wide stretch is drawn, so the plot shows the
    # line levels rather than the gaps between them.
    figure, axes = plt.subplots(figsize=(6, 3))
    chunk = max(1, int(round(prf / (freq[1] - freq[0]))))
    count = int(np.sum(freq < 14e9)) // chunk
    tops = dbm[:count * chunk].reshape(count, chunk).max(axis=1)
    centres = freq[:count * chunk].reshape(count, chunk).mean(axis=1)
    axes.plot(1e-9 * centres, tops, lw=1, label="model, 1 MHz band on each line")
    band = freq < 14e9
    axes.step(1e-9 * freq[band], spectrum.mask(freq[band]), where="post", color="k", lw=1.2, label="FCC indoor mask")
    axes.set_ylim(-110, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("average EIRP (dBm/MHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_psd.png"), dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m maypulse_model", description=__doc__)
    parser.add_argument("params", help="parameter file written by the model bench")
    parser.add_argument("--prf", type=float, default=50e6, help="pulse repetition frequency (Hz)")
    parser.add_argument("--count", type=int, default=400, help="pulses in the train")
    parser.add_argument("--step", type=float, default=2e-12, help="time step (s)")
    parser.add_argument("--duty", type=float, default=1.0, help="share of each millisecond spent in bursts")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="build/model", help="folder for the spectrum, the check and the plots")
    parser.add_argument("--plots", action="store_true")
    args = parser.parse_args(argv)

    fitted = params.load(args.params)
    time, value = train.train(fitted, args.prf, args.count, args.step, args.seed)
    freq, dbm = spectrum.average_psd(time, value, args.duty)
    result = spectrum.check(time, value, args.duty)
    result.update(corner=fitted.corner, prf_hz=args.prf, count=args.count, duty=args.duty, seed=args.seed,
                  passes=bool(result["average_margin_db"] >= 0 and result["peak_margin_db"] >= 0))

    os.makedirs(args.out, exist_ok=True)
    np.savetxt(os.path.join(args.out, "spectrum.txt"), np.column_stack([freq, dbm, spectrum.mask(freq)]),
               header="frequency_hz average_dbm_per_mhz mask_dbm_per_mhz", fmt="%.6g")
    with open(os.path.join(args.out, "check.json"), "w") as handle:
        json.dump(result, handle, indent=1)
        handle.write("\n")
    if args.plots:
        plot(args.out, time, value, freq, dbm, args.prf, f"{fitted.corner}, {args.prf / 1e6:g} MHz PRF, duty {args.duty:g}")
    for key in ("average_highest_dbm", "average_highest_hz", "average_margin_db", "average_worst_hz", "peak_dbm", "peak_margin_db"):
        print(f"{key} = {result[key]:.6g}")
    print("mask: " + ("met" if result["passes"] else "missed"))
    return 0 if result["passes"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        sys.exit(f"maypulse_model: {error}")
