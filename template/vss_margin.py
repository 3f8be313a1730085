# High-row ThickGateOx margin at VSS

import sys

from gds import read_layout, region

THICK_OXIDE = (44, 0)
ACTIV = (1, 0)
MIDDLE = 1890


def fail(message):
    print("vss_margin: " + message, file=sys.stderr)
    sys.exit(1)


def microns(value):
    return "%.3f" % (value / 1000.0)


def measure(path):
    layout = read_layout(path, fail)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        fail("%s holds %d top cells, expected one" % (path, len(tops)))
    cell = tops[0]

    # Find the lowest ThickGateOx and the thin diffusion below mid-height
    thick = region(layout, cell, THICK_OXIDE)
    if thick.is_empty():
        fail("%s: %s has no ThickGateOx" % (path, cell.name))
    thin = (region(layout, cell, ACTIV) - thick).merged()
    below = [piece.bbox() for piece in thin.each() if piece.bbox().bottom < MIDDLE]
    if not below:
        fail("%s: %s has no thin diffusion below mid-height" % (path, cell.name))
    thin_top = max(box.top for box in below)
    return cell.name, thick.bbox().bottom, thin_top


def main():
    if len(sys.argv) < 2:
        fail("usage: vss_margin.py GDS ...")
    for path in sys.argv[1:]:
        print("vss_margin: reading %s" % path, file=sys.stderr)
        name, bottom, thin_top = measure(path)
        print("%s thkox_bottom %s thin_activ_top %s" % (name, microns(bottom), microns(thin_top)))


if __name__ == "__main__":
    main()
