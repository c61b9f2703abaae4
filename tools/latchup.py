"""Rule LU.b of the kit's DRC table, taken part by part.

LU.b: the maximum space from any portion of N+Activ inside PWell to a pSD-PWell tie is
LU_b (20 um in the kit's rule values). The kit's KLayout deck passes a whole shape of
N+Activ when any part of it comes that near a tie, so one tie beside the foot of a tall
nmos passes its far end too. Here every part is held to the rule: the ties are grown by
LU_b in the deck's own steps (0.5 um, octagon corners) and whatever N+Activ is left
outside them is a miss.

    python tools/latchup.py build/gds/limiter.gds build/gds/shaper.gds

Each file's top cell is named after the file. The rule value comes from the kit's rule
file (the one the kit's deck reads first), or from --rules. One line per cell gives its
count of misses and then each miss's box in um. The exit status is 1 when a cell has a
miss, and 2 when an input can't be read.
"""

import argparse
import json
import os
import sys

import klayout.db as db

# Layers as the kit's rule deck reads them (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc)
LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "digisub": (60, 0),
}
STEP_UM = 0.5          # the deck grows the ties in steps of 0.5 um
OCTAGON = 1            # Region.sized mode of the deck's octagon_limit
KIT_RULES = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"


class InputError(Exception):
    """An input that can't be read: no file, no cell, no rule value."""


def rule_distance(path):
    """LU_b in um from a kit rule file ({"drc_rules": {"LU_b": ...}})."""
    try:
        with open(path) as handle:
            value = json.load(handle)["drc_rules"]["LU_b"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise InputError(f"{path}: no LU_b rule value ({error})") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise InputError(f"{path}: LU_b is {value!r}, not a length")
    return float(value)


def read_cell(path, name):
    """The named cell of a GDS file and its layout."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: not a layout ({error})") from error
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"{path}: no cell {name}")
    return layout, cell


def layer_regions(layout, cell):
    """Merged region of each rule layer, flattened from the cell down."""
    regions = {}
    for key, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[key] = region.merged()
    return regions


def misses(layout, cell, distance_um):
    """Parts of N+Activ in PWell farther than distance_um from every pSD-PWell tie."""
    shapes = layer_regions(layout, cell)
    # PWell, N+Activ and the ties derived as the kit's deck derives them
    chip = db.Region(cell.bbox())
    digisub_gap = shapes["digisub"] - shapes["digisub"].sized(-1)
    pwell = chip - shapes["pwell_block"] - shapes["nwell"] - digisub_gap
    nactiv = shapes["activ"] - (shapes["psd"] + shapes["nsd_block"])
    ties = (shapes["activ"] & shapes["psd"]) & pwell
    nfet = nactiv & pwell
    step = int(round(STEP_UM / layout.dbu))
    grown = ties.dup()
    reach = 0.0
    while reach < distance_um:
        grown = grown.sized(step, step, OCTAGON)
        reach += STEP_UM
    return (nfet - grown).merged()


def boxes_um(region, dbu):
    """Each part's box in um, left to right, then bottom to top."""
    found = []
    for polygon in region.each():
        box = polygon.bbox()
        found.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="layouts, each with a top cell named as the file")
    parser.add_argument("--rules", help="kit rule file with drc_rules.LU_b (default: the kit's)")
    args = parser.parse_args(argv)
    rules = args.rules
    if rules is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("latchup: PDK_ROOT is not set and no --rules was given", file=sys.stderr)
            return 2
        rules = os.path.join(root, KIT_RULES)
    status = 0
    try:
        distance = rule_distance(rules)
        for path in args.gds:
            name = os.path.splitext(os.path.basename(path))[0]
            layout, cell = read_cell(path, name)
            found = boxes_um(misses(layout, cell, distance), layout.dbu)
            print(f"{name} LU.b {distance:g} um: {len(found)} parts of N+Activ beyond reach of a tie")
            for box in found:
                print("    ({:.3f}, {:.3f}) to ({:.3f}, {:.3f})".format(*box))
            if found:
                status = 1
    except InputError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
