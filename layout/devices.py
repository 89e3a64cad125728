# Device cells for lna_core
#
# Run by layout/lna_core.tcl as
#   klayout -zz -rd devices="NAME PCELL KEY=VALUE ...;..." -rd output=GDS -r layout/devices.py
# Each entry becomes one flat cell named NAME. PCELL "npn13G2" is copied from
# the kit's sg13g2_pr.gds, the others are PCells of the library SG13_dev.
import os
import sys

import pya

pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
kit_cells = pdk + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def flat_copy(source_cell, name):
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(source_cell.cell_index(), pya.Trans()))
    cell.flatten(True)
    return cell


# read the kit cells once, into a layout of their own
kit = pya.Layout()
kit.read(kit_cells)

for entry in devices.split(";"):
    words = entry.split()
    if not words:
        continue
    name, pcell = words[0], words[1]
    params = dict(word.split("=", 1) for word in words[2:])

    # copy a fixed kit cell
    if pcell == "npn13G2":
        source = layout.create_cell(name + "_kit")
        source.copy_tree(kit.cell("npn13G2"))
        flat_copy(source, name)
        print(f"devices: {name} from sg13g2_pr.gds")
        continue

    # place one PCell and keep it as a flat cell
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"devices: no PCell {pcell}")
    flat_copy(variant, name)
    box = layout.cell(name).dbbox()
    print(f"devices: {name} = {pcell} {params} bbox {box}")

# drop whatever the flattening left behind
wanted = {entry.split()[0] for entry in devices.split(";") if entry.split()}
for index in [cell.cell_index() for cell in layout.each_cell() if cell.name not in wanted]:
    if layout.is_valid_cell_index(index):
        layout.delete_cell(index)

layout.write(output)
print(f"devices: wrote {output}")
