# Adds EXTBlock (111/0) over every rppd body (PolyRes, 128/0) of the GDS files given in $files, and
# over an rsil's whole poly grown by 0.18 um (Rsil.e).
# Magic writes rppd without it, and the kit's LVS deck then sees no resistor.
# Magic also leaves pSD (14/0) out of an rppd cell that it has written once before in the same
# run, as it does for the slice's resistors in the stage cells, so pSD is put back there as the
# resistor's poly grown by 0.18 um, which is what Magic writes the first time. rsil is left
# without pSD, since the kit reads salicided poly under pSD as no resistor.
# rhigh is rppd with nSD (7/0) as well, which Magic leaves out, so nSD is copied from pSD in every
# rhigh cell.
# klayout -b -r layout/extblock.py -rd files="build/layout/a.gds build/layout/b.gds"
import pya

for path in files.split():
    layout = pya.Layout()
    layout.read(path)
    polyres = layout.layer(128, 0)
    extblock = layout.layer(111, 0)
    poly = layout.layer(5, 0)
    psd = layout.layer(14, 0)
    nsd = layout.layer(7, 0)
    for cell in layout.each_cell():
        grown = (pya.Region(cell.shapes(polyres)) + pya.Region(cell.shapes(poly))).merged().sized(180)
        shapes = cell.shapes(extblock)
        shapes.clear()
        if cell.name.startswith("rsil"):
            shapes.insert(grown)
            continue
        shapes.insert(cell.shapes(polyres))
        if not cell.shapes(polyres).is_empty() and cell.shapes(psd).is_empty():
            cell.shapes(psd).insert(grown)
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).clear()
            cell.shapes(nsd).insert(cell.shapes(psd))
    layout.write(path)
