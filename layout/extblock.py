# ------------------------------------------------------------------------------
# extblock.py    Add EXTBlock over the rppd bodies of a Magic GDS
# ------------------------------------------------------------------------------
# usage: $PYTHON_EXE layout/extblock.py IN.gds OUT.gds  (OUT may be IN)

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)

# Magic writes rppd without EXTBlock, and without it neither Magic reading the
# GDS nor the kit's deck sees a resistor. The block covers the body and both
# heads 0.18 um beyond the poly, where Magic also draws the pSD. Blocks closer
# than EXTB.b (0.31 um) are merged. Magic's rhigh, which also lacks nSD, cannot
# be told from rppd here and must not be passed through this script.
OVERLAP_UM = 0.18
SPACE_UM = 0.31


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    bodies = region(POLYRES)
    resistors = (bodies + region(GATPOLY).interacting(bodies)).merged()
    grow = round(OVERLAP_UM / layout.dbu)
    half = round(SPACE_UM / 2 / layout.dbu)
    block = resistors.sized(grow).sized(half).sized(-half)
    if not (block - region(PSD)).is_empty():
        sys.exit(f"{source}: EXTBlock would reach outside the resistors' pSD")

    top.shapes(layout.layer(*EXTBLOCK)).insert(block - region(EXTBLOCK))
    layout.write(target)
    print(f"{target}: EXTBlock over {bodies.count()} rppd bodies")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
