"""Print the bounding box (um) of a cell in a GDS file, as KLayout reads it.

usage: $PYTHON_EXE layout/gds_bbox.py FILE CELL          (a Python with the klayout module)
   or: klayout -b -r layout/gds_bbox.py -rd gds=FILE -rd top=CELL
prints: BBOX x0 y0 x1 y1
"""
try:
    import pya  # inside KLayout: gds and top come from -rd
    args = (gds, top)  # noqa: F821
except ImportError:
    import sys
    import klayout.db as pya
    args = tuple(sys.argv[1:3])

ly = pya.Layout()
ly.read(args[0])
cell = ly.cell(args[1])
if cell is None:
    raise SystemExit(f"no cell {args[1]} in {args[0]}")
b = cell.dbbox()
print(f"BBOX {b.left:.4f} {b.bottom:.4f} {b.right:.4f} {b.top:.4f}")
