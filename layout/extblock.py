# Adds EXTBlock (111/0) over every rppd body (PolyRes, 128/0) of the GDS files given in $files.
# Magic writes rppd without it, and the kit's LVS deck then sees no resistor.
# klayout -b -r layout/extblock.py -rd files="build/layout/a.gds build/layout/b.gds"
import pya

for path in files.split():
    layout = pya.Layout()
    layout.read(path)
    polyres = layout.layer(128, 0)
    extblock = layout.layer(111, 0)
    for cell in layout.each_cell():
        shapes = cell.shapes(extblock)
        shapes.clear()
        for shape in cell.shapes(polyres).each():
            shapes.insert(shape.polygon)
    layout.write(path)
