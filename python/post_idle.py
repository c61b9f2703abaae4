#!/usr/bin/env python3
"""Headroom figures of the idle bench in power-down."""

import os
import sys

import measure
from headroom import headroom, read_device_map


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        log = handle.read()
    worst = headroom(log, read_device_map("build/spice/probes_idle_pd.map"), "p")
    print(f"vce_max_v = {worst['vce'][1]:.4f}")
    print(f"vce_max_v is set by {worst['vce'][0]}")
    print(f"vbc_max_v = {worst['vbc'][1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_idle: {error}")
