# ---------------------------------------------------------------
# extblock.py    add EXTBlock over rppd resistors of a GDS
# ---------------------------------------------------------------
#
# usage: $PYTHON_EXE layout/extblock.py IN.gds [OUT.gds]
#
# Magic writes rppd without EXTBlock (111/0), which the kit's DRC
# and LVS decks need. Each cell gets EXTBlock over the pSD of its own
# resistors, as the kit's rppd PCell draws it. Writes IN in place
# unless OUT is given.

import sys

import klayout.db as db

# Layers
GATPOLY  = (5, 0)
PSD      = (14, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

# pSD of a resistor lies within this reach of its poly
REACH_UM = 0.5


def add_extblock(layout):
    gatpoly = layout.layer(*GATPOLY)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    reach = int(round(REACH_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        resistors = db.Region(cell.shapes(gatpoly)).interacting(bodies) + bodies
        block = db.Region(cell.shapes(psd)) & resistors.merged().sized(reach)
        block -= db.Region(cell.shapes(extblock))
        if block.is_empty():
            continue
        cell.shapes(extblock).insert(block.merged())
        count += 1
    return count


def main(argv):
    if len(argv) not in (2, 3):
        sys.stderr.write("usage: extblock.py IN.gds [OUT.gds]\n")
        return 2
    source = argv[1]
    target = argv[2] if len(argv) == 3 else source
    layout = db.Layout()
    layout.read(source)
    count = add_extblock(layout)
    layout.write(target)
    print(f"extblock: {count} cells with rppd covered in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
