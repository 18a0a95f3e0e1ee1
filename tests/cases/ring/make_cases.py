# Guard ring cases for layout/lna/ring.py

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Row and ring dimensions in um
PITCH = 0.5
MARGIN = 0.6
WIDTH = 0.5
CUT = 0.17
CUT_PITCH = 0.34
INSET = 0.06


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring_case")

    def rect(self, name, x1, y1, x2, y2):
        layer = self.layout.layer(*LAYERS[name])
        self.top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    # Draw a row of fingers from x, y, an nfet unless kind is p, and return
    # its diffusion box
    def row(self, gates, x=0.0, y=0.0, kind="n"):
        x2 = x + 0.3 + gates * PITCH
        self.rect("diff", x, y, x2, y + 2.0)
        implant = "nsdm" if kind == "n" else "psdm"
        self.rect(implant, x - 0.125, y - 0.125, x2 + 0.125, y + 2.125)
        if kind == "p":
            self.rect("nwell", x - 0.4, y - 0.4, x2 + 0.4, y + 2.4)
        for k in range(gates):
            gx = x + 0.3 + k * PITCH
            self.rect("poly", gx, y - 0.2, gx + 0.15, y + 2.2)
        return (x, y, x2, y + 2.0)

    # Draw a ring of tap round a box, leaving out the named sides and a
    # gap on the right side if asked
    def ring(self, box, kind="p", leave=(), gap=0.0):
        x1, y1, x2, y2 = box
        hx1, hy1, hx2, hy2 = x1 - MARGIN, y1 - MARGIN, x2 + MARGIN, y2 + MARGIN
        ox1, oy1, ox2, oy2 = hx1 - WIDTH, hy1 - WIDTH, hx2 + WIDTH, hy2 + WIDTH
        sides = {
            "bottom": (ox1, oy1, ox2, hy1),
            "top": (ox1, hy2, ox2, oy2),
            "left": (ox1, hy1, hx1, hy2),
            "right": (hx2, hy1, ox2, hy2),
        }
        implant = "psdm" if kind == "p" else "nsdm"
        for side, (a, b, c, d) in sides.items():
            if side in leave:
                continue
            if side == "right" and gap:
                middle = (b + d) / 2.0
                pieces = [(a, b, c, middle - gap / 2.0), (a, middle + gap / 2.0, c, d)]
            else:
                pieces = [(a, b, c, d)]
            for piece in pieces:
                self.rect("tap", *piece)
                self.rect("li", *piece)
                self.rect(implant, piece[0] - 0.125, piece[1] - 0.125, piece[2] + 0.125, piece[3] + 0.125)
                if kind == "n":
                    self.rect("nwell", piece[0] - 0.18, piece[1] - 0.18, piece[2] + 0.18, piece[3] + 0.18)
        return sides

    # Put cuts along the sides of a ring, with a bare stretch of the given
    # length in the middle of a side where asked
    def cuts(self, sides, leave=(), bare=None):
        bare = bare or {}
        for side, (a, b, c, d) in sides.items():
            if side in leave:
                continue
            across = ((a + c) if side in ("left", "right") else (b + d)) / 2.0 - CUT / 2.0
            start, end = (b, d) if side in ("left", "right") else (a, c)
            for p in positions(start + INSET, end - INSET, bare.get(side)):
                if side in ("left", "right"):
                    self.rect("licon", across, p, across + CUT, p + CUT)
                else:
                    self.rect("licon", p, across, p + CUT, across + CUT)

    def write(self, path):
        self.layout.write(path)


# Cut positions from a to b, with one bare stretch about the middle
def positions(a, b, bare):
    places = []
    p = a
    middle = (a + b) / 2.0
    while p + CUT <= b + 1e-9:
        if bare and places and p + CUT > middle - bare / 2.0 and places[-1] < middle:
            p = places[-1] + CUT + bare
            bare = None
            continue
        places.append(round(p, 3))
        p += CUT_PITCH
    return places


def ringed(gates=8, **options):
    case = Case()
    sides = case.ring(case.row(gates), leave=options.get("leave", ()), gap=options.get("gap", 0.0),
                      kind=options.get("kind", "p"))
    case.cuts(sides, leave=options.get("bare_sides", ()), bare=options.get("bare"))
    return case


def two_rows(first, second, ringed_gates):
    case = Case()
    for gates, x in ((first, 0.0), (second, 10.0)):
        box = case.row(gates, x=x)
        if gates == ringed_gates:
            case.cuts(case.ring(box))
            ringed_gates = None
    return case


def lone_row():
    case = Case()
    case.row(8)
    return case


def pfet_row():
    case = Case()
    case.cuts(case.ring(case.row(8, kind="p")))
    return case


CASES = {
    "closed": lambda: ringed(),
    "gap": lambda: ringed(gap=0.5),
    "open": lambda: ringed(leave=("top",)),
    "noring": lone_row,
    "nocuts": lambda: ringed(bare_sides=("left", "bottom", "right", "top")),
    "noside": lambda: ringed(bare_sides=("top",)),
    "bare_under": lambda: ringed(bare={"left": 0.99}),
    "bare_over": lambda: ringed(bare={"left": 1.01}),
    "worst_top": lambda: ringed(bare={"left": 1.2, "top": 1.4}),
    "worst_left": lambda: ringed(bare={"left": 1.4, "top": 1.2}),
    "ntap": lambda: ringed(kind="n"),
    "big_first": lambda: two_rows(8, 6, 8),
    "big_second": lambda: two_rows(6, 8, 8),
    "tie": lambda: two_rows(6, 6, 6),
    "pfet": pfet_row,
}


# Copy a block's GDS with its top cell's tap cut by a slit 0.5 um wide at x
def cut_block(source, x, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*LAYERS["tap"]))
    tap = db.Region(shapes)
    box = top.bbox()
    slit = db.Box(int(round((x - 0.25) / layout.dbu)), box.bottom,
                  int(round((x + 0.25) / layout.dbu)), box.top)
    shapes.clear()
    shapes.insert(tap - db.Region(slit))
    layout.write(target)
    print("make_cases.py: wrote %s, %s with its tap cut at x = %.3f um" % (target, source, x))


def main(arguments):
    if len(arguments) == 4 and arguments[0] == "-cut":
        cut_block(arguments[1], float(arguments[2]), arguments[3])
        return 0
    if len(arguments) != 1:
        print("usage: make_cases.py FOLDER, or make_cases.py -cut GDS X TARGET", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for name, build in CASES.items():
        build().write(os.path.join(folder, name + ".gds"))

    # Inputs that are no GDS of a block
    db.Layout().write(os.path.join(folder, "empty.gds"))
    with open(os.path.join(folder, "closed.gds"), "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[:len(whole) // 2])
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("ring case: this text file stands in for a GDS stream\n")
    print("make_cases.py: wrote %d cases into %s" % (len(CASES) + 3, folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
