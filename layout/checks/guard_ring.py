import argparse
import math
import sys
import traceback
from pathlib import Path

import klayout.db as db

# LAYERS
KITS = {
    "sky130": {
        "diff": (65, 20),
        "tap": (65, 44),
        "nwell": (64, 20),
        "psdm": (94, 20),
        "nsdm": (93, 44),
        "poly": (66, 20),
        "diode": (81, 23),  # areaid.diode
        "licon": (66, 44),
        "li1": (67, 20),
        "mcon": (67, 44),
        "met1": (68, 20),
        "labels": ((68, 20), (68, 5), (67, 5)),
    },
}

# Neighbouring licon cuts may be at most 5 um apart along the inside edge of the ring. No point of the
# ring is then more than 2.5 um of p+ diffusion (197 ohm/sq typical) from a cut where li1 does not cover
# the tap, which is far inside the 15 um latch-up reach of a tap contact.
MAX_CUT_GAP = 5.0  # um

# A cut counts for the stretch of ring edge it reaches across at most half that distance of tap. Without
# the limit, a cut far along a tap strip shared by two rings would claim a corner of the other ring.
MAX_REACH = MAX_CUT_GAP / 2  # um
SUPPLY = "VSS"
GDS_HEADER = b"\x00\x06\x00\x02"
SLACK = 2  # dbu, rounding of the foot of a cut on the ring edge


class GuardRingError(Exception):
    pass


# INPUT
def load(path, cell_name):
    if not path.is_file():
        raise GuardRingError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise GuardRingError(f"{path}: not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"{path}: unreadable GDS ({error})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise GuardRingError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GuardRingError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def flat_texts(layout, cell, layers):
    texts = db.Texts()
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is not None:
            texts += db.Texts(cell.begin_shapes_rec(index))
    return texts


# RING GEOMETRY
class Ring:
    def __init__(self, polygon, hole, dbu):
        self.polygon = polygon
        self.region = db.Region(polygon)
        self.contour = [(point.x, point.y) for point in polygon.each_point_hole(hole)]
        self.inside = db.Region(db.Polygon([db.Point(x, y) for x, y in self.contour]))
        self.dbu = dbu
        self.length = sum(math.dist(start, end) for start, end in self.edges())

    def edges(self):
        return zip(self.contour, self.contour[1:] + self.contour[:1])

    def place(self, point):
        """Distance along the inside edge of the ring to the foot of a point, and the foot."""
        best = None
        walked = 0.0
        for (sx, sy), (ex, ey) in self.edges():
            dx, dy = ex - sx, ey - sy
            length = math.hypot(dx, dy)
            along = min(max(((point[0] - sx) * dx + (point[1] - sy) * dy) / length**2, 0.0), 1.0)
            foot = (sx + along * dx, sy + along * dy)
            distance = math.dist(point, foot)
            if best is None or distance < best[0]:
                best = (distance, walked + along * length, foot)
            walked += length
        return best[1], best[2]

    def on_ring(self, box):
        """Place along the ring of a cut whose centre reaches the inside edge across tap, else None."""
        center = box.center()
        place, foot = self.place((center.x, center.y))
        if math.dist((center.x, center.y), foot) * self.dbu > MAX_REACH:
            return None
        reach = db.Edges([db.Edge(center, db.Point(round(foot[0]), round(foot[1])))])
        stray = sum(edge.length() for edge in reach.outside_part(self.region).each())
        return place if stray <= SLACK else None

    def cuts(self, layer):
        found = []
        for polygon in layer.inside(self.region).each():
            place = self.on_ring(polygon.bbox())
            if place is not None:
                found.append((place, polygon))
        return found

    def longest_gap(self, places):
        places = sorted(places)
        gaps = [after - before for before, after in zip(places, places[1:])]
        gaps.append(self.length - places[-1] + places[0])
        return max(gaps) * self.dbu

    def where(self):
        box = self.inside.bbox().to_dtype(self.dbu)
        return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


def rings(ptap, dbu):
    found = []
    for polygon in ptap.merged().each():
        for hole in range(polygon.holes()):
            found.append(Ring(polygon, hole, dbu))
    found.sort(key=lambda ring: (ring.inside.bbox().left, ring.inside.bbox().bottom))
    return found


# CONTACTS AND STRAP
def contact_faults(ring, shapes):
    licon = ring.cuts(shapes["licon"])
    if not licon:
        return ["no licon cut on the ring"], "0 licon cuts"

    faults = []
    gap = ring.longest_gap([place for place, _ in licon])
    if gap > MAX_CUT_GAP + 1e-9:
        faults.append(f"licon cuts {gap:.3f} um apart along the ring, over the {MAX_CUT_GAP:.3f} um limit")
    cut_region = db.Region([polygon for _, polygon in licon])
    bare = cut_region.not_inside(shapes["li1"]).count()
    if bare:
        faults.append(f"{bare} licon cut(s) not covered by li1")

    ring_li1 = shapes["li1"].interacting(cut_region)
    mcon = db.Region([polygon for _, polygon in ring.cuts(shapes["mcon"])])
    strap = mcon.inside(ring_li1).inside(shapes["met1"])
    if strap.is_empty():
        faults.append("no mcon from the ring li1 to met1 on the ring")
    elif shapes["labels"].interacting(shapes["met1"].interacting(strap)).is_empty():
        faults.append(f"the ring met1 carries no {SUPPLY} label")

    summary = f"{len(licon)} licon cuts at most {gap:.3f} um apart, {strap.count()} mcon to met1"
    return faults, summary


# CHECK
def check(path, kit, cell_name):
    if kit not in KITS:
        raise GuardRingError(f"unknown kit {kit} (known: {', '.join(sorted(KITS))})")
    layers = KITS[kit]
    layout, cell = load(path, cell_name)
    dbu = layout.dbu

    shapes = {name: flat(layout, cell, layer).merged() for name, layer in layers.items() if name != "labels"}
    shapes["labels"] = flat_texts(layout, cell, layers["labels"]).with_text(SUPPLY, False)

    gates = shapes["poly"] & shapes["diff"]
    if gates.is_empty():
        raise GuardRingError(f"{path}: no transistor gate (poly over diff) in cell {cell.name}")

    # The largest marked n+ diode is taken as the photodiode, because small antenna diodes can sit
    # among the transistors under the same marker.
    ndiff = shapes["diff"] & shapes["nsdm"]
    markers = shapes["diode"].interacting(ndiff)
    if markers.is_empty():
        raise GuardRingError(f"{path}: no photodiode window (n+ diff under areaid.diode) in cell {cell.name}")
    marker = db.Region(max(markers.each(), key=lambda polygon: polygon.area()))
    photodiode = marker + ndiff.interacting(marker)

    ptap = (shapes["tap"] & shapes["psdm"]) - shapes["nwell"]
    lines = []
    passed = {"outer": False, "window": False}
    faults = {"outer": [], "window": []}
    total = gates.count()
    for number, ring in enumerate(rings(ptap, dbu), 1):
        held = total - gates.not_inside(ring.inside).count()
        holds_diode = (photodiode - ring.inside).is_empty()
        if held == total:
            role = "outer"
            content = f"holds all {total} gates"
        elif holds_diode and gates.overlapping(ring.inside).is_empty():
            role = "window"
            content = "holds the photodiode and no gate"
        else:
            company = "and" if holds_diode else "without"
            content = f"holds {held} of {total} gates {company} the photodiode"
            lines.append(f"ring {number} at {ring.where()}: {content}, not a guard ring")
            continue

        ring_faults, summary = contact_faults(ring, shapes)
        verdict = "ok" if not ring_faults else ", ".join(ring_faults)
        lines.append(f"{role} ring {number} at {ring.where()}: {content}, {summary}: {verdict}")
        if ring_faults:
            faults[role].append(f"{role} ring {number}: {', '.join(ring_faults)}")
        else:
            passed[role] = True

    reasons = []
    for role, missing in (("outer", "no closed p-tap ring holds every transistor gate"),
                          ("window", "no closed p-tap ring holds the photodiode without a gate")):
        if not passed[role]:
            reasons += faults[role] or [missing]
    return lines, reasons


def main():
    parser = argparse.ArgumentParser(description="Check the p-tap guard rings of a pixel layout.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--cell")
    arguments = parser.parse_args()

    try:
        lines, reasons = check(arguments.gds, arguments.kit, arguments.cell)
    except GuardRingError as error:
        print(f"guard ring: FAIL: {error}")
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"guard ring: FAIL: {arguments.gds}: check crashed ({type(error).__name__}: {error})")
        return 2

    for line in lines:
        print(line)
    if reasons:
        print(f"guard ring: FAIL: {'; '.join(reasons)}")
        return 1
    print("guard ring: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
