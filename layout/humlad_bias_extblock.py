# Add the rppd EXTBlock

# Magic writes no EXTBlock (111/0) over an rppd, and the kit's decks recognize
# the resistor only under it. The block covers the resistor's poly (GatPoly and
# PolyRes that touch SalBlock) grown by 0.2 um, since Rppd.d asks for 0.18 um.
# The Makefile runs it on Magic's GDS, in place:
#   klayout -b -r layout/humlad_bias_extblock.py -rd gds=build/layout/humlad_bias.gds
import klayout.db as db

GROW_UM = 0.2
INTO_IMPLANT_UM = 0.1

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()


def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


def dbu(um):
    return int(round(um / layout.dbu))


# Find the resistor bodies
poly = (region(5, 0) + region(128, 0)).merged()
resistors = poly.interacting(region(28, 0))
implant = region(14, 0)
extblock = top.shapes(layout.layer(111, 0))

# Draw one block over each body
# The pSD of the body and of its guard ring leave holes beside the end
# segments. The block fills the holes and reaches 0.1 um into the pSD around
# them, so none of its edges faces a pSD edge (EXTB.c).
for body in resistors.each():
    area = db.Region(body.bbox().enlarged(dbu(GROW_UM), dbu(GROW_UM)))
    holes = implant.holes().interacting(area)
    area = (area + holes.sized(dbu(INTO_IMPLANT_UM))).merged()
    extblock.insert(area)
    print(f"humlad_bias: EXTBlock over {area.bbox().to_dtype(layout.dbu)}")

layout.write(gds)
