# ----------------------------------------------------------------------
# check_guard_ring.py    Guard rings of a built GDS
# ----------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/check_guard_ring.py GDS ?TABLE?
# Exits 0 on PASS, 1 on FAIL and 2 when the GDS cannot be checked.

import os
import re
import sys
from collections import namedtuple

TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "guard_rings.txt")

# A ring may run at most this far, in um, without a licon.  The kit's
# Magic deck measures latch-up (LU.2, LU.3) from tap licons, 15 um in
# general and 6 um in its note for areas of dense taps, and the tighter
# figure is used here.
STRETCH_LIMIT = 6.0

# Growth steps of the contact cover along the ring, um.  The coarse step
# must stay below the narrowest hole of a ring, so that the cover cannot
# jump across the hole to the far side.
COARSE_STEP = 0.05
FINE_STEP   = 0.005

# sky130 GDS layers
LAYERS = {
    "nwell": (64, 20),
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

# Conductors from the tap up to metal3, each joined to the next.  Diff
# and poly are left out, so that no path runs through a device.
CHAIN = ["tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"]

# Label layers and the conductor under each
LABELS = {(67, 5): "li", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3"}

IMPLANTS = {"ptap": "psdm", "ntap": "nsdm"}
KINDS    = {"nmos": "NMOS", "pmos": "PMOS"}
NAME     = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

Ring = namedtuple("Ring", "cell name tap net guards area")


class Unchecked(Exception):
    def __init__(self, where, text):
        super().__init__(f"{where}: {text}")


def give_up(message):
    print(f"check_guard_ring: {message}", file=sys.stderr)
    print("guard rings: not checked")
    sys.exit(2)


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def read_table(path):
    try:
        with open(path) as channel:
            text = channel.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Unchecked(path, f"cannot read the table ({error})")

    rings = {}
    ringless = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        cell = words[0]
        if not NAME.match(cell):
            raise Unchecked(where, f"\"{cell}\" is not a cell name")

        if len(words) == 2 and words[1] == "none":
            if cell in rings or cell in ringless:
                raise Unchecked(where, f"cell {cell} is listed again as having no ring")
            ringless.add(cell)
            continue
        if len(words) != 9:
            raise Unchecked(where, f"{len(words)} fields (rule: cell, ring, tap, net, "
                            "guards and x0 y0 x1 y1 in um, or a cell and none)")

        name, tap, net, guards = words[1:5]
        for field, value in (("ring", name), ("net", net)):
            if not NAME.match(value):
                raise Unchecked(where, f"{field} \"{value}\" is not a name")
        if tap not in IMPLANTS:
            raise Unchecked(where, f"tap \"{tap}\" is neither ptap nor ntap")
        if guards not in KINDS:
            raise Unchecked(where, f"guards \"{guards}\" is neither nmos nor pmos")
        try:
            x0, y0, x1, y1 = (float(word) for word in words[5:9])
        except ValueError:
            raise Unchecked(where, f"area \"{' '.join(words[5:9])}\" is not four numbers")
        if not (x0 < x1 and y0 < y1):
            raise Unchecked(where, "area is empty (rule: x0 < x1 and y0 < y1)")
        if cell in ringless:
            raise Unchecked(where, f"cell {cell} is also listed as having no ring")
        if any(ring.name == name for ring in rings.get(cell, [])):
            raise Unchecked(where, f"ring {name} of {cell} is listed twice")
        rings.setdefault(cell, []).append(Ring(cell, name, tap, net, guards, (x0, y0, x1, y1)))
    return rings, ringless


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

class Cell:
    def __init__(self, db, path):
        self.db = db
        if not os.path.isfile(path):
            raise Unchecked(path, "no GDS file")
        layout = db.Layout()
        try:
            layout.read(path)
        except Exception as error:
            raise Unchecked(path, f"cannot read the GDS ({str(error).splitlines()[0]})")
        tops = layout.top_cells()
        if not tops:
            raise Unchecked(path, "no top cell")
        if len(tops) > 1:
            raise Unchecked(path, f"{len(tops)} top cells ({' '.join(top.name for top in tops)})")
        top = tops[0]
        self.name = top.name
        self.dbu = layout.dbu

        # Labels of the top cell only, since a subcell's label names a net
        # of the subcell and not a port of this cell
        self.labels = []
        for (layer, datatype), conductor in LABELS.items():
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                self.labels.append((text.string, conductor, db.Point(text.x, text.y)))

        layout.flatten(top.cell_index(), -1, True)
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.layer(db.LayerInfo(layer, datatype))
            self.regions[name] = db.Region(top.begin_shapes_rec(index)).merged()

        # Nets from the tap up to metal3.  The layout is kept with them,
        # since the netlist refers to it and Python would free it.
        self.layout = layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.conductors = {}
        for name in CHAIN:
            layer, datatype = LAYERS[name]
            index = layout.layer(db.LayerInfo(layer, datatype))
            self.conductors[name] = self.l2n.make_layer(index, name)
        for name in CHAIN:
            self.l2n.connect(self.conductors[name])
        for lower, upper in zip(CHAIN, CHAIN[1:]):
            self.l2n.connect(self.conductors[lower], self.conductors[upper])
        self.l2n.extract_netlist()

        # A label that lies on none of its metal names no net
        self.label_nets = []
        self.loose_labels = []
        for string, conductor, point in self.labels:
            net = self.l2n.probe_net(self.conductors[conductor], point)
            if net is None:
                self.loose_labels.append((string, conductor, point))
            else:
                self.label_nets.append((string, net.cluster_id))

    def um(self, value):
        return value * self.dbu

    def dbu_of(self, value):
        return int(round(value / self.dbu))

    def where(self, box):
        return (f"({self.um(box.left):.3f}, {self.um(box.bottom):.3f}) to "
                f"({self.um(box.right):.3f}, {self.um(box.top):.3f})")

    def point(self, point):
        return f"({self.um(point.x):.3f}, {self.um(point.y):.3f})"


# ----------------------------------------------------------------------
# Ring figures
# ----------------------------------------------------------------------

def hole_around(db, polygon, point):
    for index in range(polygon.holes()):
        hole = db.Polygon(list(polygon.each_point_hole(index)))
        if hole.inside(point):
            return hole
    return None


# Innermost loop of a region whose hole holds the point, with that hole
def loop_around(db, region, point):
    found = None
    for polygon in region.each():
        hole = hole_around(db, polygon, point)
        if hole is not None and (found is None or hole.area() < found[1].area()):
            found = (polygon, hole)
    return found


# A point inside a polygon, at the middle of one of its trapezoids
def inner_point(db, polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.Point(int(round(x)), int(round(y)))


# Twice the longest way, along the ring, from a point of the ring to its
# nearest contact, which is the gap between two contacts on a straight
# side.  The contacts' cover is grown within the ring in small steps, so
# that it follows the ring round its corners and never crosses its hole.
def longest_stretch(cell, ring, contacts):
    coarse = cell.dbu_of(COARSE_STEP)
    fine = cell.dbu_of(FINE_STEP)
    covered = contacts & ring
    reach = 0
    last = None
    for step in (coarse, fine):
        if last is not None:
            covered, reach = last
        while True:
            rest = ring - covered
            if rest.is_empty():
                break
            last = (covered, reach)
            uncovered = rest
            covered = covered.sized(step) & ring
            reach += step
    if reach == 0:
        return 0, None
    widest = max(uncovered.each(), key=lambda piece: (piece.area(), -piece.bbox().bottom, -piece.bbox().left))
    return 2 * reach, widest.bbox().center()


def check_ring(cell, ring):
    db = cell.db
    regions = cell.regions
    figures = {"loop": "-", "contacts": "-", "stretch": "-", "channels": "-"}
    reasons = []

    x0, y0, x1, y1 = (cell.dbu_of(value) for value in ring.area)
    area = db.Box(x0, y0, x1, y1)
    centre = area.center()

    # Closed loop of the right tap
    typed = (regions["tap"] & regions[IMPLANTS[ring.tap]]).merged()
    found = loop_around(db, typed, centre)
    if found is None:
        other = "ntap" if ring.tap == "ptap" else "ptap"
        any_loop = loop_around(db, regions["tap"], centre)
        if any_loop is not None:
            loop = db.Region(any_loop[0])
            if (loop - regions[IMPLANTS[other]]).is_empty():
                reasons.append(f"the tap loop around the area is {other}, not {ring.tap}")
            else:
                missing = (loop - regions[IMPLANTS[ring.tap]]).bbox()
                reasons.append(f"the tap loop around the area is not {ring.tap} at {cell.where(missing)}")
        else:
            band = cell.dbu_of(0.1)
            edges = db.Region(area) - db.Region(area.enlarged(-band, -band))
            gaps = edges - regions["tap"]
            if gaps.is_empty() or (edges - gaps).is_empty():
                reasons.append(f"no closed loop of {ring.tap} around {cell.point(centre)}")
            else:
                first = sorted(gaps.each(), key=lambda gap: (gap.bbox().left, gap.bbox().bottom))[0]
                reasons.append(f"no closed loop of {ring.tap} around {cell.point(centre)}, "
                               f"open near {cell.point(first.bbox().center())}")
        return figures, reasons

    polygon, hole = found
    loop = db.Region(polygon)
    box = polygon.bbox()
    figures["loop"] = f"{cell.um(box.width()):.3f} x {cell.um(box.height()):.3f}"
    if polygon.holes() > 1:
        reasons.append(f"the {ring.tap} forms {polygon.holes()} loops, not one")

    # Well under the tap
    if ring.tap == "ntap":
        outside = loop - regions["nwell"]
        if not outside.is_empty():
            reasons.append(f"the ntap lies outside the n-well at {cell.where(outside.bbox())}")
    else:
        inside = loop & regions["nwell"]
        if not inside.is_empty():
            reasons.append(f"the ptap lies in an n-well at {cell.where(inside.bbox())}")

    # Contacts along it
    contacts = (regions["licon"] & loop).merged()
    figures["contacts"] = str(contacts.count())
    if contacts.is_empty():
        reasons.append("no contact on the ring")
    else:
        stretch, middle = longest_stretch(cell, loop, contacts)
        figures["stretch"] = f"{cell.um(stretch):.3f}"
        if stretch > cell.dbu_of(STRETCH_LIMIT):
            reasons.append(f"{cell.um(stretch):.3f} um of ring without a contact around "
                           f"{cell.point(middle)} (limit {STRETCH_LIMIT:g} um)")

    # Tie to its supply
    net = cell.l2n.probe_net(cell.conductors["tap"], inner_point(db, polygon))
    names = []
    if net is not None:
        names = sorted({string for string, cluster in cell.label_nets if cluster == net.cluster_id})
    if ring.net not in names:
        tied = " and ".join(names) if names else "no label"
        reason = f"tied to {tied}, not to {ring.net}"
        for string, conductor, point in cell.loose_labels:
            if string == ring.net:
                reason += f" (its {string} label at {cell.point(point)} lies on no {conductor})"
                break
        reasons.append(reason)
    elif len(names) > 1:
        others = [name for name in names if name != ring.net]
        reasons.append(f"tied to {ring.net} and also to {' and '.join(others)}")

    # Devices it guards
    channels = regions["diff"] & regions["poly"]
    if ring.guards == "nmos":
        channels = channels - regions["nwell"]
    else:
        channels = channels & regions["nwell"]
    guarded = channels.overlapping(db.Region(area))
    kind = KINDS[ring.guards]
    if guarded.is_empty():
        figures["channels"] = f"0 {ring.guards}"
        reasons.append(f"no {kind} channel in the area {cell.where(area)}")
    else:
        astray = guarded.not_inside(db.Region(hole))
        total = guarded.count()
        figures["channels"] = f"{total - astray.count()}/{total} {ring.guards}"
        if not astray.is_empty():
            first = sorted(astray.each(), key=lambda channel: (channel.bbox().bottom, channel.bbox().left))[0]
            reasons.append(f"{astray.count()} of {total} {kind} channels lie outside the ring's hole, "
                           f"the first at {cell.where(first.bbox())}")
    return figures, reasons


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (1, 2):
        give_up("usage: $PYTHON_EXE layout/check_guard_ring.py GDS ?TABLE?")
    gds = arguments[0]
    table = arguments[1] if len(arguments) == 2 else os.path.relpath(TABLE)

    try:
        import klayout.db as db
    except ImportError as error:
        give_up(f"the klayout module cannot be loaded ({error})")

    try:
        rings, ringless = read_table(table)
        cell = Cell(db, gds)
        if cell.name in ringless:
            print(f"guard rings of {gds}, cell {cell.name}")
            print(f"{cell.name} has no guard ring in {table}")
            print("guard rings: PASS")
            return 0
        if cell.name not in rings:
            raise Unchecked(table, f"no entry for cell {cell.name}")
        results = [(ring, *check_ring(cell, ring)) for ring in rings[cell.name]]
    except Unchecked as error:
        give_up(str(error))

    layout = "%-12s %-5s %-6s %-16s %9s %11s   %s"
    print(f"guard rings of {gds}, cell {cell.name}, contacts at most {STRETCH_LIMIT:g} um apart")
    print()
    print(layout % ("ring", "tap", "net", "loop um", "contacts", "stretch um", "channels"))
    for ring, figures, reasons in results:
        print(layout % (ring.name, ring.tap, ring.net, figures["loop"], figures["contacts"],
                        figures["stretch"], figures["channels"]))
    print()

    verdict = "PASS"
    for ring, figures, reasons in results:
        if reasons:
            print("%-12s FAIL   %s" % (ring.name, ", and ".join(reasons)))
            verdict = "FAIL"
        else:
            print("%-12s PASS" % ring.name)
    print(f"guard rings: {verdict}")
    return 1 if verdict == "FAIL" else 0


if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except SystemExit:
        raise
    except BaseException as error:
        give_up(f"the check stopped ({type(error).__name__}: {error})")
    sys.exit(status)
