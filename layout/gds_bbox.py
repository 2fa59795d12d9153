"""Print the bounding box (um) of a cell in a GDS file, as KLayout reads it.

usage: klayout -b -r layout/gds_bbox.py -rd gds=FILE -rd top=CELL
prints: BBOX x0 y0 x1 y1
"""
import pya

ly = pya.Layout()
ly.read(gds)  # noqa: F821
cell = ly.cell(top)  # noqa: F821
if cell is None:
    raise SystemExit(f"no cell {top} in {gds}")  # noqa: F821
b = cell.dbbox()
print(f"BBOX {b.left:.4f} {b.bottom:.4f} {b.right:.4f} {b.top:.4f}")
