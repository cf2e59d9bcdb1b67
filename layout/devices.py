# sky130A device drawing

from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "polyres": (66, 13), "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CUT = {"licon": 170, "mcon": 170, "via1": 150, "via2": 200, "via3": 200}

# Diffusion region beside a gate, wide enough for a contact and for gate
# pads of neighbouring fingers at poly spacing
SD = 330
PAD = 270              # gate pad across
PAD_GAP = 220          # gate pad to any diffusion
IMPLANT = 125
LVTN = 180
WELL = 180


def snap(value):
    return int(round(value / 5.0)) * 5


class Drawing:
    """One cell of a layout, in integer nanometres on the 5 nm grid."""

    def __init__(self, name, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.cell = layout.create_cell(name)

    def part(self, name):
        return Drawing(name, self.layout)

    def layer(self, name):
        number, datatype = LAYERS.get(name) or LABELS[name.split(".")[0]]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if value % 5:
                raise ValueError(f"{name} box off the 5 nm grid: {(x1, y1, x2, y2)}")
        self.cell.shapes(self.layer(name)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, size):
        half = size // 2
        self.box(name, x - half, y - half, x - half + size, y - half + size)

    def wire(self, name, x1, y1, x2, y2, width):
        """A straight horizontal or vertical wire between two centre points."""
        half = width // 2
        if y1 == y2:
            self.box(name, min(x1, x2), y1 - half, max(x1, x2), y1 + half)
        elif x1 == x2:
            self.box(name, x1 - half, min(y1, y2), x1 + half, max(y1, y2))
        else:
            raise ValueError("a wire must be straight")

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(metal + ".label")).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def place(self, part, mirror=False):
        """Place another cell of this layout, mirrored about y = 0 if asked."""
        trans = db.Trans(db.Trans.M0) if mirror else db.Trans()
        self.cell.insert(db.CellInstArray(part.cell.cell_index(), trans))

    def write(self, path):
        self.layout.write(str(path))

    def finish(self, path, name):
        """Write the layout to path and report the top cell's size."""
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.write(path)
        box = self.cell.bbox()
        print(f"{name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um -> {path}")


def cut(drawing, name, x, y):
    drawing.square(name, x, y, CUT[name])


def licons(width):
    """Offsets from a diffusion's bottom edge of the contacts across it."""
    count = max(1, (width - 290) // 340 + 1)
    first = snap((width - (2 * count - 1) * 170) / 2 - 2.4)
    return [first + 340 * k for k in range(count)]


def island(drawing, x, y, width, length, gates, widths=None):
    """A diffusion island from (x, y) with gates fingers across it.

    Every region between and beside the fingers gets a column of contacts;
    widths, if given, sets each region's width. Returns the region centres,
    the gate centres and the contact span (lowest bottom, highest top) for
    straps. The caller draws implants and threshold layers over groups of
    islands.
    """
    widths = widths or [SD] * (gates + 1)
    regions, centres, left = [], [], x
    for i, region in enumerate(widths):
        regions.append(left + region // 2)
        left += region
        if i < gates:
            centres.append(left + length // 2)
            left += length
    span = left - x
    drawing.box("diff", x, y, x + span, y + width)
    offsets = licons(width)
    for middle in regions:
        for offset in offsets:
            drawing.box("licon", middle - 85, y + offset, middle + 85, y + offset + 170)
    for middle in centres:
        drawing.box("poly", middle - length // 2, y - 130, middle + length // 2, y + width + 130)
    return regions, centres, (y + offsets[0], y + offsets[-1] + 170)


def strap(drawing, x, y1, y2):
    """Local interconnect column of contact width from y1 to y2."""
    drawing.box("li", x - 85, min(y1, y2), x + 85, max(y1, y2))


def pad(drawing, x, y, length, offset=0):
    """A gate contact at (x + offset, y) on the finger centred at x, with its nitride cut.

    The pad's poly reaches 80 nm past the contact across the finger and 50 nm
    along it. Returns the contact's x.
    """
    middle = x + offset
    x1 = min(x - length // 2, middle - PAD // 2)
    x2 = max(x + length // 2, middle + PAD // 2)
    drawing.box("poly", x1, y - 165, x2, y + 165)
    drawing.box("licon", middle - 85, y - 85, middle + 85, y + 85)
    drawing.box("npc", middle - 185, y - 185, middle + 185, y + 185)
    drawing.box("li", middle - 85, y - 165, middle + 85, y + 165)
    return middle


def tap_strip(drawing, kind, x1, y1, x2, y2):
    """A substrate ("p") or well ("n") tap with a contact row along its length, under local interconnect.

    Returns the contact centres, which lie on the strip's centre line.
    """
    drawing.box("tap", x1, y1, x2, y2)
    drawing.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    horizontal = x2 - x1 >= y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = (length - 240 - 170) // 360 + 1
    first = snap((length - (count - 1) * 360) / 2 - 2.4)
    centres = []
    for k in range(count):
        if horizontal:
            centres.append((x1 + first + 360 * k, (y1 + y2) // 2))
        else:
            centres.append(((x1 + x2) // 2, y1 + first + 360 * k))
    for x, y in centres:
        cut(drawing, "licon", x, y)
    (xa, ya), (xb, yb) = centres[0], centres[-1]
    if horizontal:
        drawing.box("li", xa - 165, ya - 85, xb + 165, ya + 85)
    else:
        drawing.box("li", xa - 85, ya - 165, xa + 85, yb + 165)
    return centres


def mim(drawing, x, y, width, length, pitch=1000):
    """A cap_mim_m3_1 top plate (capm under fourth metal) at (x, y). The caller draws the third-metal plate."""
    drawing.box("capm", x, y, x + width, y + length)
    drawing.box("met4", x, y, x + width, y + length)
    across = (width - 2 * 140 - CUT["via3"]) // pitch + 1
    up = (length - 2 * 140 - CUT["via3"]) // pitch + 1
    x0 = x + snap((width - (across - 1) * pitch) / 2 - 2.4)
    y0 = y + snap((length - (up - 1) * pitch) / 2 - 2.4)
    for i in range(across):
        for j in range(up):
            cut(drawing, "via3", x0 + i * pitch, y0 + j * pitch)


def stack(drawing, x, y, low, high, size=600):
    """Cuts from metal low up to metal high at (x, y), each metal a square of size."""
    order = ["met1", "met2", "met3", "met4"]
    vias = {"met1": "via1", "met2": "via2", "met3": "via3"}
    for metal in order[order.index(low):order.index(high) + 1]:
        drawing.square(metal, x, y, size)
    for metal in order[order.index(low):order.index(high)]:
        cut(drawing, vias[metal], x, y)
