# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0): add them,
# 0.18 um around each resistor's poly, nSD only in the rhigh cells (named rhigh_ by vco_core.tcl)
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
polyres = layout.layer(128, 0)
gatpoly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
grow = int(round(0.18 / layout.dbu))
close = int(round(0.16 / layout.dbu))
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    poly = db.Region(cell.shapes(gatpoly))
    blocks = db.Region()
    for body in bodies.each():
        resistor = db.Region(body) + poly.interacting(db.Region(body))
        blocks.insert(resistor.bbox().enlarged(grow, grow))
    # neighbouring segments of a folded resistor share one block: no gap under the space rule
    blocks = blocks.merged().sized(close).sized(-close)
    cell.shapes(extblock).insert(blocks)
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(blocks)
layout.write(sys.argv[1])
