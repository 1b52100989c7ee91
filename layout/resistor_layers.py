import os
import sys

import klayout.db as db

PSD, NSD, SALBLOCK, POLYRES, EXTBLOCK = (14, 0), (7, 0), (28, 0), (128, 0), (111, 0)
MARKERS = {"rhigh": (EXTBLOCK, NSD), "rppd": (EXTBLOCK,)}


def kind(name):
    for device in MARKERS:
        if name == device or name.startswith(device + "_"):
            return device
    return None


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: resistor_layers.py IN.gds OUT.gds")
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        sys.exit(f"resistor_layers.py: no such GDS: {source}")
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        sys.exit(f"resistor_layers.py: cannot read {source}: {error}")
    if not layout.top_cells():
        sys.exit(f"resistor_layers.py: {source} holds no cell")
    layer = {spec: layout.layer(*spec) for spec in (PSD, NSD, SALBLOCK, POLYRES, EXTBLOCK)}

    # Magic names a resistor's cell after its device; the kit's PCell puts nSD over the
    # resistor's pSD, and EXTBlock over that pSD and the body's SalBlock
    fixed = 0
    for cell in layout.each_cell():
        device = kind(cell.name)
        body = db.Region(cell.shapes(layer[POLYRES]))
        if device is None or body.is_empty():
            continue
        implant = db.Region(cell.shapes(layer[PSD])).interacting(body)
        if implant.is_empty():
            sys.exit(f"resistor_layers.py: {cell.name} has no pSD over its body")
        block = implant + db.Region(cell.shapes(layer[SALBLOCK])).interacting(body)
        for spec in MARKERS[device]:
            wanted = implant if spec == NSD else block
            cell.shapes(layer[spec]).insert(wanted.merged() - db.Region(cell.shapes(layer[spec])))
        fixed += 1

    layout.write(target)
    print(f"resistor_layers.py: {target}, markers added in {fixed} resistor cells")


if __name__ == "__main__":
    main(sys.argv)
