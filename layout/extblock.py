# ======================================================================
# extblock.py  Add EXTBlock over rppd resistors in a GDS
# ======================================================================

# Magic writes rppd without EXTBlock (111/0). The pSD of each resistor
# array already surrounds its poly by 0.18 um, as Rppd.d asks, so it is
# copied to 111/0. Run as: klayout -zz -r layout/extblock.py -rd gds=FILE

import pya

PSD      = (14, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

psd      = pya.Region(top.begin_shapes_rec(layout.layer(*PSD)))
polyres  = pya.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
extblock = psd.merged().interacting(polyres)

top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
layout.write(gds)
