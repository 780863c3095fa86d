# ----------------------------------------------------------------------
# guard_ring_cases.py    GDS cases of the guard ring check
# ----------------------------------------------------------------------
# Usage: $PYTHON_EXE tests/cases/guard_ring_cases.py FOLDER

import os
import sys

import klayout.db as db

# Ring of cell ring, um: outer edges, tap width and contact size
LEFT, RIGHT  = -2.0, 2.0
BOTTOM       = 0.0
TOP          = 15.0
WIDTH        = 0.3
CUT          = 0.17
CUT_SPACE    = 0.17
PITCH        = CUT + CUT_SPACE
IMPLANT_OVER = 0.125

# The right side's contacts break after this top edge
BREAK        = 4.02

LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
}
TEXTS = {"met1": (68, 5), "met3": (70, 5)}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*TEXTS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(path)


# ----------------------------------------------------------------------
# Ring and devices
# ----------------------------------------------------------------------

def column(drawing, x, y_from, y_to):
    y = y_from
    while y + CUT <= y_to + 1e-9:
        drawing.rect("licon", x - CUT / 2, y, x + CUT / 2, y + CUT)
        y += PITCH


def row(drawing, y, x_from, x_to):
    x = x_from
    while x + CUT <= x_to + 1e-9:
        drawing.rect("licon", x, y - CUT / 2, x + CUT, y + CUT / 2)
        x += PITCH


# A ring of tap with li over it and contacts all round, the right side's
# broken by a gap that starts at BREAK
def ring(drawing, tap="ptap", top=TOP, gap=None, open_at=None):
    sides = [
        (LEFT, BOTTOM, RIGHT, BOTTOM + WIDTH),
        (LEFT, top - WIDTH, RIGHT, top),
        (LEFT, BOTTOM + WIDTH, LEFT + WIDTH, top - WIDTH),
        (RIGHT - WIDTH, BOTTOM + WIDTH, RIGHT, top - WIDTH),
    ]
    implant = "psdm" if tap == "ptap" else "nsdm"
    for x0, y0, x1, y1 in sides:
        drawing.rect(implant, x0 - IMPLANT_OVER, y0 - IMPLANT_OVER, x1 + IMPLANT_OVER, y1 + IMPLANT_OVER)
        drawing.rect("li", x0, y0, x1, y1)
        if open_at is not None and x1 == LEFT + WIDTH:
            drawing.rect("tap", x0, y0, x1, open_at)
            drawing.rect("tap", x0, open_at + 0.4, x1, y1)
        else:
            drawing.rect("tap", x0, y0, x1, y1)

    inset = (WIDTH - CUT) / 2
    row(drawing, BOTTOM + WIDTH / 2, LEFT + inset, RIGHT - inset)
    row(drawing, top - WIDTH / 2, LEFT + inset, RIGHT - inset)
    column(drawing, LEFT + WIDTH / 2, BOTTOM + 0.45, top - 0.45)
    right = RIGHT - WIDTH / 2
    if gap is None:
        column(drawing, right, BOTTOM + 0.45, top - 0.45)
    else:
        column(drawing, right, BOTTOM + 0.45, BREAK)
        column(drawing, right, BREAK + gap, top - 0.45)


# Metal1 over the bottom bar, on mcons
def bottom_rail(drawing):
    inset = (WIDTH - CUT) / 2
    x = LEFT + inset
    while x + CUT <= RIGHT - inset + 1e-9:
        drawing.rect("mcon", x, BOTTOM + inset, x + CUT, BOTTOM + inset + CUT)
        x += PITCH
    drawing.rect("met1", LEFT, BOTTOM, RIGHT, BOTTOM + WIDTH)


# vss up from the rail through metal2 to a metal3 label
def vss_stack(drawing):
    drawing.rect("via1", -0.13, 0.02, 0.13, 0.28)
    drawing.rect("met2", -0.16, -0.03, 0.16, 0.33)
    drawing.rect("via2", -0.1, 0.05, 0.1, 0.25)
    drawing.rect("met3", -0.2, -0.05, 0.2, 0.35)
    drawing.label("met3", "vss", 0.0, 0.15)


def nmos(drawing, y):
    drawing.rect("diff", -1.0, y, 1.0, y + 1.0)
    drawing.rect("nsdm", -1.125, y - 0.125, 1.125, y + 1.125)
    drawing.rect("poly", -1.3, y + 0.4, 1.3, y + 0.55)


def ring_cell(tap="ptap", top=TOP, gap=None, open_at=None):
    drawing = Drawing("ring")
    ring(drawing, tap=tap, top=top, gap=gap, open_at=open_at)
    bottom_rail(drawing)
    nmos(drawing, 5.0)
    nmos(drawing, 9.0)
    return drawing


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def closed():
    drawing = ring_cell()
    vss_stack(drawing)
    return drawing


def gap():
    drawing = ring_cell(open_at=7.0)
    vss_stack(drawing)
    return drawing


def ntap():
    drawing = ring_cell(tap="ntap")
    vss_stack(drawing)
    return drawing


# The rail is labelled vdd, and the vss label lies on a piece of its own
def wrong_net():
    drawing = ring_cell()
    drawing.label("met1", "vdd", 0.5, 0.15)
    drawing.rect("met1", 2.5, 5.0, 2.8, 5.3)
    drawing.label("met1", "vss", 2.65, 5.15)
    return drawing


def short():
    drawing = ring_cell()
    vss_stack(drawing)
    drawing.label("met1", "vdd", 1.0, 0.15)
    return drawing


# The vss label on metal3 with no metal3 under it
def loose():
    drawing = ring_cell()
    drawing.label("met3", "vss", 0.0, 0.15)
    return drawing


# The ring closes at 8 um, below the upper NMOS at 9 um
def astray():
    drawing = ring_cell(top=8.0)
    vss_stack(drawing)
    return drawing


def sparse():
    drawing = ring_cell(gap=6.01)
    vss_stack(drawing)
    return drawing


def spaced():
    drawing = ring_cell(gap=5.99)
    vss_stack(drawing)
    return drawing


def bare():
    drawing = Drawing("bare")
    drawing.rect("tap", 0.0, 0.0, 1.47, 0.29)
    drawing.rect("psdm", -0.125, -0.125, 1.595, 0.415)
    return drawing


def stray():
    drawing = ring_cell()
    vss_stack(drawing)
    drawing.cell.name = "stray"
    return drawing


CASES = [closed, gap, ntap, wrong_net, short, loose, astray, sparse, spaced, bare, stray]


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for case in CASES:
        case().write(os.path.join(folder, f"{case.__name__}.gds"))

    # A layout with no cell at all
    layout = db.Layout()
    layout.write(os.path.join(folder, "no_cell.gds"))

    # The closed case cut short in the middle of its records
    with open(os.path.join(folder, "closed.gds"), "rb") as channel:
        data = channel.read()
    with open(os.path.join(folder, "garbled.gds"), "wb") as channel:
        channel.write(data[: len(data) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: guard_ring_cases.py FOLDER")
    main(sys.argv[1])
