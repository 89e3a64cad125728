# Device cells for lna_core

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

# Each entry "NAME PCELL KEY=VALUE ..." of the variable devices (klayout -rd)
# becomes one flat cell named NAME, written to the file named by output
for entry in devices.split(";"):
    words = entry.split()
    if not words:
        continue
    name, pcell = words[0], words[1]
    params = dict(word.split("=", 1) for word in words[2:])

    # Copy the kit's npn13G2 cell, since the GDS of Magic's own npn
    # generator fails the kit's DRC deck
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
