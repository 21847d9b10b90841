# Adds the EXTBlock (111/0) that Magic's GDS lacks, the poly of every rppd body grown 0.18 um
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if body.is_empty():
    sys.exit("extblock: no rppd body (128/0) in " + path)
block = (poly.interacting(body) + body).sized(int(round(0.18 / layout.dbu)))
block.merge()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"extblock: {block.count()} shapes over {body.count()} resistors")
