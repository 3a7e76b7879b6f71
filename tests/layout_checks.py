"""Read-back checks of built cells, shared by the primitive tests."""

import klayout.db as db

from routedtank import tech


def flat_region(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def ring_holes(layout, cell):
    """The holes of every p+ ring: Activ under pSD and Metal1, outside every n-well."""
    wells = flat_region(layout, cell, "NWell")
    ring = (flat_region(layout, cell, "Activ") & flat_region(layout, cell, "pSD")
            & flat_region(layout, cell, "Metal1")) - wells
    holes = []
    for polygon in ring.each():
        for k in range(polygon.holes()):
            holes.append(db.Region(db.Polygon(list(polygon.each_point_hole(k)))))
    return wells, holes


def unringed_wells(layout, cell):
    """N-well polygons that lie wholly inside no hole of a closed ring."""
    wells, holes = ring_holes(layout, cell)
    return [well.bbox() for well in wells.each()
            if not any((db.Region(well) - hole).is_empty() for hole in holes)]


def wells_per_hole(layout, cell):
    """How many separate n-wells share each hole of the rings."""
    wells, holes = ring_holes(layout, cell)
    return [wells.interacting(hole).count() for hole in holes]
