import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nwell": (64, 20),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "diode": (81, 23),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1 label": (68, 5),
}
WIDTH = 0.5  # ring tap
PITCH = 2.5
CUT = 0.17
IMPLANT = 0.125  # psdm and nsdm over diffusion
WINDOW = (25.0, 0.0)  # inside corner of the window ring


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("pixel")
        self.devices = self.layout.create_cell("devices")
        self.top.insert(db.CellInstArray(self.devices.cell_index(), db.Trans()))

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y):
        self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def label(self, layer, x, y, text="VSS"):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))


# DEVICES
def transistor(drawing, x, y):
    drawing.box("diff", x, y, x + 1.5, y + 1.0, drawing.devices)
    drawing.box("nsdm", x - IMPLANT, y - IMPLANT, x + 1.5 + IMPLANT, y + 1.0 + IMPLANT, drawing.devices)
    drawing.box("poly", x + 0.675, y - 0.3, x + 0.825, y + 1.3, drawing.devices)


def transistors(drawing):
    for x in (2.0, 6.0, 10.0):
        transistor(drawing, x, 2.0)


def photodiode(drawing, x, y):
    drawing.box("diff", x + 2, y + 2, x + 8, y + 8)
    drawing.box("nsdm", x + 2 - IMPLANT, y + 2 - IMPLANT, x + 8 + IMPLANT, y + 8 + IMPLANT)
    drawing.box("diode", x + 2, y + 2, x + 8, y + 8)


# RINGS
def ring(drawing, x0, y0, columns, rows, pitch=PITCH, gap=False, cut_sides="bottom top left right",
         li1=True, met1=True, label="met1 label"):
    """A p-tap ring whose inside edge runs from (x0, y0) over columns by rows pitches."""
    x1 = x0 + columns * pitch
    y1 = y0 + rows * pitch
    sides = {
        "bottom": (x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y0),
        "top": (x0 - WIDTH, y1, x1 + WIDTH, y1 + WIDTH),
        "left": (x0 - WIDTH, y0, x0, y1),
        "right": (x1, y0, x1 + WIDTH, y1),
    }
    taps = list(sides.values())
    if gap:
        middle = y0 + pitch / 2
        taps[-1:] = [(x1, y0, x1 + WIDTH, middle - 0.25), (x1, middle + 0.25, x1 + WIDTH, y1)]

    for box in taps:
        drawing.box("tap", *box)
    for x, y, right, top in sides.values():
        drawing.box("psdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, top + IMPLANT)
        if li1:
            drawing.box("li1", x, y, right, top)
        if met1:
            drawing.box("met1", x, y, right, top)

    # licon on the ring centre line, one pitch apart along the inside edge
    cuts = {
        "bottom": [(x0 + step * pitch, y0 - WIDTH / 2) for step in range(columns + 1)],
        "top": [(x0 + step * pitch, y1 + WIDTH / 2) for step in range(columns + 1)],
        "left": [(x0 - WIDTH / 2, y0 + step * pitch) for step in range(1, rows)],
        "right": [(x1 + WIDTH / 2, y0 + step * pitch) for step in range(1, rows)],
    }
    for side in cut_sides.split():
        for x, y in cuts[side]:
            drawing.square("licon", x, y)

    # mcon halfway between cuts, label on the bottom strap
    if met1:
        for y in (y0 - WIDTH / 2, y1 + WIDTH / 2):
            drawing.square("mcon", x0 + pitch / 2, y)
        if label:
            drawing.label(label, x0 + pitch / 2, y0 - WIDTH / 2)


def pixel(outer=None, window=None, devices=True, diode=True, window_at=WINDOW):
    drawing = Drawing()
    if devices:
        transistors(drawing)
    if diode:
        photodiode(drawing, *window_at)
    if outer is not None:
        ring(drawing, 0.0, 0.0, 8, 4, **outer)
    if window is not None:
        ring(drawing, *window_at, 4, 4, label="met1", **window)
    return drawing


# CASES
def nested():
    drawing = pixel(window={})
    ring(drawing, -3.0, -3.0, 17, 7)
    return drawing


def shared(window):
    return pixel(outer={}, window=window, window_at=(20.0 + WIDTH, 0.0))


def gate_outside():
    drawing = pixel(outer={}, window={})
    transistor(drawing, 40.0, 2.0)
    return drawing


def ring_in_nwell():
    drawing = pixel(outer={}, window={})
    drawing.box("nwell", -1.0, -1.0, 21.0, 11.0)
    return drawing


def spacing(pitch):
    drawing = pixel(window={})
    ring(drawing, 0.0, 0.0, 4, 2, pitch=pitch)
    return drawing


CASES = {
    "good": lambda: pixel(outer={}, window={}),
    "nested": nested,
    "shared": lambda: shared({}),
    "shared_window_bare": lambda: shared({"cut_sides": "left"}),
    "outer_gap": lambda: pixel(outer={"gap": True}, window={}),
    "outer_no_licon": lambda: pixel(outer={"cut_sides": ""}, window={}),
    "outer_no_li1": lambda: pixel(outer={"li1": False}, window={}),
    "outer_no_met1": lambda: pixel(outer={"met1": False}, window={}),
    "outer_no_label": lambda: pixel(outer={"label": None}, window={}),
    "window_ring_missing": lambda: pixel(outer={}),
    "gate_outside": gate_outside,
    "ring_in_nwell": ring_in_nwell,
    "spacing_inside": lambda: spacing(4.95),
    "spacing_past": lambda: spacing(5.05),
    "no_gates": lambda: pixel(outer={}, window={}, devices=False),
    "no_diode": lambda: pixel(outer={}, window={}, diode=False),
}


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        draw().write(folder / f"{name}.gds")
