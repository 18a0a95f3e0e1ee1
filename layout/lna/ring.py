# Guard ring check of the M1 row

import os
import sys

# Stop with one line where the Python has no klayout module
try:
    import klayout.db as db
except ImportError as error:
    sys.exit("ring: FAIL: %s cannot import klayout.db (%s)" % (sys.executable, error))

# SKY130 drawing layers
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Allow at most 1 um along a side of the ring without a cut. The block's
# rings carry their cuts at 0.34 um pitch, in pieces 0.2 um apart, so a
# longer bare run means that cuts were left out and the body of the fingers
# facing it reaches VSS through the tap's own resistance.
BARE_LIMIT = 1.0

# Look this far out from the row for tap when telling an open ring from none
REACH = 3.0

GDS_HEADER = b"\x00\x06\x00\x02"


class Failure(Exception):
    pass


def um(value, layout):
    return value * layout.dbu


def where(box, layout):
    return "(%.3f, %.3f) to (%.3f, %.3f) um" % (
        um(box.left, layout), um(box.bottom, layout),
        um(box.right, layout), um(box.top, layout))


# Read the GDS and find its one top cell
def read(path):
    if not os.path.isfile(path):
        raise Failure("no GDS file %s" % path)
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise Failure("cannot open %s: %s" % (path, error.strerror))
    if head != GDS_HEADER:
        raise Failure("%s is not a GDS file, it has no GDS header record" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure("%s has %d top cells, not one" % (path, len(tops)))
    return layout, tops[0]


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


# Take the M1 row as the nfet diffusion with the most gates. Gates and
# n-diffusion follow the kit's LVS deck (poly over diff under nsdm, outside
# nwell and psdm). M1 has by far the most fingers of the block's nfets, and
# the GDS carries no label on it.
def find_row(layout, top):
    ndiff = (region(layout, top, "diff") & region(layout, top, "nsdm")) \
        - region(layout, top, "nwell") - region(layout, top, "psdm")
    gates = ndiff & region(layout, top, "poly")
    rows = []
    for polygon in ndiff.merged().each():
        count = (gates & db.Region(polygon)).merged().count()
        if count:
            rows.append((count, polygon))
    if not rows:
        raise Failure("no nfet in cell %s, so no M1 row" % top.name)

    rows.sort(key=lambda row: -row[0])
    if len(rows) > 1 and rows[1][0] == rows[0][0]:
        raise Failure("two nfet rows have %d gates each, so the M1 row is not known"
                      % rows[0][0])
    count, polygon = rows[0]
    print("ring.py: %d nfet %s, M1 is the one with %d gates at %s" % (
        len(rows), "row" if len(rows) == 1 else "rows", count, where(polygon.bbox(), layout)))
    return polygon


# List the closed rings of a tap region whose hole holds the row, innermost first
def rings_round(taps, row):
    found = []
    inside = db.Region(row)
    for polygon in taps.merged().each():
        for n in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(n)))
            if (inside - db.Region(hole)).is_empty():
                found.append((hole.area(), polygon, hole))
    found.sort(key=lambda ring: ring[0])
    return [(polygon, hole) for area, polygon, hole in found]


# Name the sides of the row that have p-tap within reach
def sides_with_tap(ptap, row, layout):
    box = row.bbox()
    reach = int(round(REACH / layout.dbu))
    strips = {
        "left": db.Box(box.left - reach, box.bottom, box.left, box.top),
        "bottom": db.Box(box.left, box.bottom - reach, box.right, box.bottom),
        "right": db.Box(box.right, box.bottom, box.right + reach, box.top),
        "top": db.Box(box.left, box.top, box.right, box.top + reach),
    }
    return [side for side, strip in strips.items() if not (ptap & db.Region(strip)).is_empty()]


# Find the longest stretch of [a, b] that no interval covers
def longest_bare(intervals, a, b):
    longest = 0
    reached = a
    for start, end in sorted(intervals):
        if start > reached:
            longest = max(longest, min(start, b) - reached)
        reached = max(reached, end)
        if reached >= b:
            break
    return max(longest, b - reached)


# Judge each side on the strip between the bounding boxes of the ring and
# its hole, over the length that faces the hole. The block's rings are
# rectangles, so a ring of another shape can fail on a side where its tap
# leaves the strip.
def side_cuts(cuts, ring, hole):
    outer = ring.bbox()
    inner = hole.bbox()
    sides = {
        "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top), "y"),
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), "x"),
        "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top), "y"),
        "top": (db.Box(outer.left, inner.top, outer.right, outer.top), "x"),
    }
    result = {}
    for side, (strip, axis) in sides.items():
        boxes = [polygon.bbox() for polygon in (cuts & db.Region(strip)).each()]
        if axis == "x":
            spans = [(box.left, box.right) for box in boxes]
            a, b = inner.left, inner.right
        else:
            spans = [(box.bottom, box.top) for box in boxes]
            a, b = inner.bottom, inner.top
        result[side] = (len(boxes), longest_bare(spans, a, b), b - a)
    return result


# Confirm a closed p-tap ring with cuts on every side round the row
def check(layout, top, row):
    ptap = (region(layout, top, "tap") & region(layout, top, "psdm")) - region(layout, top, "nwell")
    rings = rings_round(ptap, row)
    if not rings:
        if rings_round(region(layout, top, "tap"), row):
            raise Failure("the tap ring round the M1 row is not p-tap (tap under psdm, outside nwell)")
        sides = sides_with_tap(ptap, row, layout)
        if len(sides) == 4:
            raise Failure("the p-tap ring round the M1 row has a gap")
        if sides:
            named = ", ".join(sides[:-1]) + " and " + sides[-1] if len(sides) > 1 else sides[0]
            raise Failure("no closed p-tap ring round the M1 row, p-tap only at its %s" % named)
        raise Failure("no p-tap ring round the M1 row")

    ring, hole = rings[0]
    licon = region(layout, top, "licon")
    cuts = licon.interacting(db.Region(ring)) & db.Region(ring)
    count = licon.interacting(db.Region(ring)).count()
    if count == 0:
        raise Failure("the p-tap ring round the M1 row has no contacts")

    sides = side_cuts(cuts, ring, hole)
    for side, (number, bare, length) in sides.items():
        print("ring.py: %s side %.3f um, %d contacts, longest bare stretch %.3f um"
              % (side, um(length, layout), number, um(bare, layout)))
    side, (number, bare, length) = max(sides.items(), key=lambda item: item[1][1])
    if number == 0:
        raise Failure("the p-tap ring round the M1 row has no contacts on its %s side" % side)
    if um(bare, layout) > BARE_LIMIT + 1e-9:
        raise Failure("the p-tap ring round the M1 row has %.3f um without contacts on its"
                      " %s side, more than %.1f um" % (um(bare, layout), side, BARE_LIMIT))
    print("ring.py: M1 row at %s, ring closed, %d contacts" % (where(row.bbox(), layout), count))


def main(arguments):
    if len(arguments) != 1:
        print("usage: ring.py GDS", file=sys.stderr)
        return 2
    path = arguments[0]
    try:
        layout, top = read(path)
        print("ring.py: read %s, top cell %s" % (path, top.name))
        row = find_row(layout, top)
        check(layout, top, row)
    except Failure as failure:
        sys.stdout.flush()
        print("ring: FAIL: %s" % failure, file=sys.stderr)
        return 1
    print("ring: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
