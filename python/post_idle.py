#!/usr/bin/env python3
"""Headroom figures of the idle bench: before vddl comes up, and in power-down."""

import os
import sys

import measure
from headroom import headroom, read_device_map


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        log = handle.read()
    for prefix, name in (("p", "vce_max_v"), ("s", "vce_seq_v")):
        devices = read_device_map(f"build/spice/probes_idle_{'pd' if prefix == 'p' else 'seq'}.map")
        worst = headroom(log, devices, prefix)
        print(f"{name} = {worst['vce'][1]:.4f}")
        print(f"{name} is set by {worst['vce'][0]}")
        print(f"{name.replace('vce', 'vbc')} = {worst['vbc'][1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_idle: {error}")
