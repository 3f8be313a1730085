# Kit row heights

import os
import sys

import klayout.db as db

from gds import read_layout, region

LAYERS = {
    "activ": (1, 0),
    "contact": (6, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "boundary": (189, 4),
}
ROW_HEIGHT = 3780
MIDDLE = ROW_HEIGHT // 2


def fail(message):
    print("kit_heights: " + message, file=sys.stderr)
    sys.exit(1)


def spans_at(shapes, x):
    # Vertical spans of a region along the line x, from a thin probe strip
    probe = shapes & db.Region(db.Box(x - 1, -2 * ROW_HEIGHT, x + 1, 3 * ROW_HEIGHT))
    return sorted((piece.bbox().bottom, piece.bbox().top) for piece in probe.each())


def overhangs(shapes, width):
    # Horizontal reach of a region past the left and right side edges
    left = shapes & db.Region(db.Box(-ROW_HEIGHT, -ROW_HEIGHT, 0, 2 * ROW_HEIGHT))
    right = shapes & db.Region(db.Box(width, -ROW_HEIGHT, width + ROW_HEIGHT, 2 * ROW_HEIGHT))
    reach = [-piece.bbox().left for piece in left.each()]
    reach += [piece.bbox().right - width for piece in right.each()]
    return reach


def measure(path):
    layout = read_layout(path, fail)
    if abs(layout.dbu - 0.001) > 1e-9:
        fail("database unit %g, expected 0.001" % layout.dbu)

    found = {}
    reach = {"nwell_overhang": [], "psd_overhang": [], "psd_tie_overhang": []}
    contact_offsets = set()
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("sg13g2_"):
            continue
        boundary = region(layout, cell, LAYERS["boundary"]).bbox()
        if boundary.empty():
            continue
        if boundary.height() != ROW_HEIGHT or boundary.left != 0 or boundary.bottom != 0:
            continue
        count += 1
        width = boundary.width()
        shapes = {name: region(layout, cell, layer) for name, layer in LAYERS.items()}

        # Read heights at both side edges
        for x in (0, width):
            nwell = spans_at(shapes["nwell"], x)
            psd = spans_at(shapes["psd"], x)
            activ = spans_at(shapes["activ"], x)
            metal = spans_at(shapes["metal1"], x)
            if len(nwell) != 1:
                fail("%s: %d NWell spans at x = %d" % (cell.name, len(nwell), x))
            band = [span for span in psd if span[0] > 0]
            tie = [span for span in psd if span[0] <= 0]
            if len(band) != 1 or len(tie) != 1:
                fail("%s: pSD spans %s at x = %d" % (cell.name, psd, x))
            values = {
                "nwell_bottom": nwell[0][0],
                "nwell_top": nwell[0][1],
                "psd_bottom": band[0][0],
                "psd_top": band[0][1],
                "psd_tie_bottom": tie[0][0],
                "psd_tie_top": tie[0][1],
            }
            low = [span for span in activ if span[0] < MIDDLE]
            high = [span for span in activ if span[0] >= MIDDLE]
            if not low or not high:
                fail("%s: no tie diffusion at x = %d" % (cell.name, x))
            values["substrate_tie_bottom"] = low[0][0]
            values["nwell_tie_top"] = high[-1][1]
            rails = [span for span in metal if span[0] < 0 or span[1] > ROW_HEIGHT]
            if len(rails) != 2:
                fail("%s: Metal1 rails %s at x = %d" % (cell.name, metal, x))
            values["vss_rail_bottom"] = rails[0][0]
            values["vdd_rail_top"] = rails[1][1]
            for key, value in values.items():
                found.setdefault(key, set()).add(value)

        # Collect overhangs past the side edges
        reach["nwell_overhang"] += overhangs(shapes["nwell"], width)
        band_shapes = shapes["psd"] & db.Region(db.Box(-ROW_HEIGHT, MIDDLE - 500, width + ROW_HEIGHT, 2 * ROW_HEIGHT))
        tie_shapes = shapes["psd"] & db.Region(db.Box(-ROW_HEIGHT, -ROW_HEIGHT, width + ROW_HEIGHT, 500))
        reach["psd_overhang"] += overhangs(band_shapes, width)
        reach["psd_tie_overhang"] += overhangs(tie_shapes, width)

        # Collect tie contact offsets on the site grid
        for piece in (shapes["contact"] & db.Region(db.Box(0, -100, width, 100))).each():
            contact_offsets.add(piece.bbox().left % 480)

    if count == 0:
        fail("no cell one row high in %s" % path)
    return count, found, reach, contact_offsets


def microns(value):
    return ("%.3f" % (value / 1000.0)).rstrip("0").rstrip(".")


def main():
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    path = sys.argv[1] if len(sys.argv) > 1 else kit
    if not os.path.isfile(path):
        fail("no GDS at %s" % path)
    print("kit_heights: reading %s" % path, file=sys.stderr)

    count, found, reach, contact_offsets = measure(path)
    print("cells %d" % count)
    for key in sorted(found):
        print(key + " " + " ".join(microns(value) for value in sorted(found[key])))
    print("nwell_overhang_least %s" % microns(min(reach["nwell_overhang"])))
    print("psd_overhang_greatest %s" % microns(max(reach["psd_overhang"])))
    print("psd_tie_overhang_greatest %s" % microns(max(reach["psd_tie_overhang"])))
    print("contact_offset " + " ".join(microns(value) for value in sorted(contact_offsets)))


if __name__ == "__main__":
    main()
