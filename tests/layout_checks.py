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


def unringed_wells(layout, cell):
    """N-well polygons that no closed p+ ring encloses.

    A ring is a polygon of Activ under pSD and Metal1 outside every n-well;
    a well is enclosed when it lies wholly inside one of the ring's holes.
    """
    wells = flat_region(layout, cell, "NWell")
    ring = (flat_region(layout, cell, "Activ") & flat_region(layout, cell, "pSD")
            & flat_region(layout, cell, "Metal1")) - wells
    holes = db.Region()
    for polygon in ring.each():
        for k in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(k))))
    missing = []
    for well in wells.each():
        if (db.Region(well) - holes).is_empty():
            continue
        missing.append(well.bbox())
    return missing


def wells_per_hole(layout, cell):
    """How many separate n-wells share each hole of the rings."""
    wells = flat_region(layout, cell, "NWell")
    ring = (flat_region(layout, cell, "Activ") & flat_region(layout, cell, "pSD")
            & flat_region(layout, cell, "Metal1")) - wells
    counts = []
    for polygon in ring.each():
        for k in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(k))))
            counts.append(wells.interacting(hole).count())
    return counts
