"""Kit PCell devices for the drawn cells, one flat GDS cell each.

Run by klayout -zz -r layout/devices.py -rd out=FILE -rd devices="NAME=PCELL:KEY=VALUE,... ..."
with KLAYOUT_PATH pointing at the kit's klayout folder. Each NAME becomes a top cell
holding one flattened instance of the kit's SG13_dev PCell with those parameters.
The key rotate=90 (or 180, 270) turns the device counterclockwise about its origin.
"""

import pya

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("devices.py: the kit's SG13_dev PCell library is not loaded (KLAYOUT_PATH)")

layout = pya.Layout()
layout.technology_name = "sg13g2"

for entry in devices.split():  # noqa: F821 (set by klayout -rd)
    name, rest = entry.split("=", 1)
    pcell, _, text = rest.partition(":")
    params = dict(item.split("=", 1) for item in text.split(",") if item)
    if "Nx" in params:
        params["Nx"] = int(params["Nx"])
    if "b" in params:
        params["b"] = int(params["b"])
    quarter_turns = int(params.pop("rotate", "0")) // 90
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise SystemExit(f"devices.py: no PCell {pcell}")
    variant = layout.add_pcell_variant(library, declaration.id(), params)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant, pya.Trans(quarter_turns, False, 0, 0)))
    cell.flatten(True)

for index in list(layout.each_top_cell()):
    if layout.cell(index).name not in [e.split("=", 1)[0] for e in devices.split()]:  # noqa: F821
        layout.delete_cell(index)

layout.write(out)  # noqa: F821
