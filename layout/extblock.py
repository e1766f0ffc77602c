# ----------------------------------------------------------------------------
# extblock.py   Adds EXTBlock over the rppd bodies of a GDS
# ----------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), so the kit's DRC and LVS decks
# see no resistor there. EXTBlock is added on the top cell over every poly
# shape that holds an rppd body, grown by 0.2 um to cover Rppd.d (0.18 um).
import sys

import klayout.db as db

GATPOLY  = (5, 0)
PSD      = (14, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)
GROWTH   = 0.2

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()


def shapes(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


bodies = (shapes(POLYRES) & shapes(PSD)) - shapes(NSD)
heads = shapes(GATPOLY).interacting(bodies) + bodies
cover = heads.sized(round(GROWTH / layout.dbu)).merged()
top.shapes(layout.layer(*EXTBLOCK)).insert(cover)
layout.write(path)
print("%s: EXTBlock over %d rppd bodies" % (path, bodies.merged().count()))
