# rppd EXTBlock post-step

import sys

import klayout.db as db

# Magic writes its rppd cells without EXTBlock (111/0), so the kit's LVS
# finds no resistor there. Cover each rppd cell's poly, grown by 0.18 um.
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
block = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
covered = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(block).insert(cell.bbox_per_layer(poly).enlarged(grow, grow))
        print(f"rppd_extblock: EXTBlock over {cell.name}")
        covered += 1

# Stop on a layout without rppd, which means the drawing went wrong.
if covered == 0:
    sys.exit(f"rppd_extblock: no rppd cell in {sys.argv[1]}")
layout.write(sys.argv[1])
