# GDS access for the template scripts

import klayout.db as db


def read_layout(path, fail):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (path, error))
    return layout


def region(layout, cell, layer):
    # Merged shapes of one (layer, datatype) in a cell and below it
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
