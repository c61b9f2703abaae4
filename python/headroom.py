"""Largest npn13G2 Vce and Vbc from the .meas lines that tools/npn_probes.py writes."""

import os
import re

from measure import MeasureError, worst_device

MEASURE = re.compile(r"^\s*(vce|vbc)_([a-z]*\d+)\s*=\s*(\S+)", re.I | re.M)


def read_device_map(path):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows or any(len(row) != 2 for row in rows):
        raise MeasureError(f"{path}: garbled device map")
    return dict(rows)


def headroom(log_text, devices, prefix=""):
    """Worst Vce and Vbc among the devices whose measures carry this prefix.

    Every device of the map must have both measures in the log, or the figure fails.
    """
    found = {"vce": {}, "vbc": {}}
    for kind, tag, value in MEASURE.findall(log_text):
        try:
            found[kind.lower()][tag.lower()] = float(value)
        except ValueError as error:
            raise MeasureError(f"unparsed measure {kind}_{tag} = {value}") from error
    tags = [tag for tag in devices if re.fullmatch(rf"{prefix}\d+", tag)]
    if not tags:
        raise MeasureError(f"no devices with prefix {prefix!r}")
    result = {}
    for kind in ("vce", "vbc"):
        missing = [tag for tag in tags if tag not in found[kind]]
        if missing:
            raise MeasureError(f"{kind} measures missing for {', '.join(missing[:4])}")
        tag, value = worst_device({tag: found[kind][tag] for tag in tags})
        result[kind] = (devices[tag], value)
    return result


def print_headroom(folder, device_map):
    """Print the worst Vce and Vbc of a run, and the device that sets each."""
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        log = handle.read()
    worst = headroom(log, read_device_map(device_map))
    for kind in ("vce", "vbc"):
        print(f"{kind}_max_v = {worst[kind][1]:.4f}")
        print(f"{kind}_max_v is set by {worst[kind][0]}")
