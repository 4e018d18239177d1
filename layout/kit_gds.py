import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya


# NPN13G2 FROM THE KIT'S PCELL
def npn(emitters, path):
    import sg13g2_pycell_lib  # registers the SG13_dev library
    layout = pya.Layout()
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters})
    cell = layout.create_cell("npn13G2_nx%d" % emitters)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    cell.flatten(True)
    options = pya.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(path, options)


# EXTBLOCK ON RPPD
# Magic writes its rppd cells without EXTBlock, and without it the resistor
# is no device. The kit's PCell draws it over the pSD and SalBlock extent.
def extblock(path):
    layout = pya.Layout()
    layout.read(path)
    marker = layout.layer(111, 0)
    implants = [layout.layer(14, 0), layout.layer(28, 0)]
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        extent = pya.Box()
        for layer in implants:
            extent += cell.bbox_per_layer(layer)
        cell.shapes(marker).insert(extent)
    layout.write(path)


if sys.argv[1] == "npn":
    npn(int(sys.argv[2]), sys.argv[3])
else:
    extblock(sys.argv[2])
