#!/usr/bin/env python3
"""Jitter estimate of the jitter bench: .noise at outp over the edge slope there."""

import os
import re
import sys

import measure

SLOPE = re.compile(r"^\s*outp_slope_mv_per_ps\s*=\s*(\S+)", re.M)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    freq, (density,) = measure.load_wrdata(os.path.join(folder, "onoise.txt"), 1)
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        found = SLOPE.findall(handle.read())
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} slope lines in run.log, not one")
    try:
        slope = float(found[0]) * 1e-3 / 1e-12
    except ValueError as error:
        raise measure.MeasureError(f"unparsed slope {found[0]}") from error
    noise = measure.integrated_noise(freq, density)
    print(f"outp_noise_mv = {1e3 * noise:.4f}")
    print(f"jitter_rms_ps = {1e12 * measure.jitter(noise, slope):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_jitter: {error}")
