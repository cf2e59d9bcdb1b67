# Timer layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import IMPLANT, PAD_GAP, WELL, Drawing, cut, licons, mim, pad, tap_strip  # noqa: E402

# Device widths from cells/timer.sp in nm, PMOS then NMOS. A device wider
# than the row allows is drawn as two equal fingers.
INVERTER = (840, 420)         # timer_inv, timer_tap
INVERTER4 = (1680, 840)       # timer_inv4, one finger
NAND = (840, 840)             # timer_nand2
LIGHT = (420, 420)            # light gates and ramp switches
NOR = (1680, 420)             # timer_nor2
COMPLETION = (1500, 440)      # xdp1 and xdp2 (one finger), xdn1 and xdn2
SKEW = (1500, 420)            # xsp, xsn
REARM_DECISION = (1200, 840)  # xap1, xan1
REARM_INPUT = (420, 840)      # xap2, xan2 and xap3, xan3
HOLD = (420, 420)             # xap4, xan4
CLOCK = (1260, 630)           # xckp, xckn, one finger
DECISION = (840, 420)         # xcp2, xcn2 and xcp3, xcn3
CONTROL = (1000, 700)         # xcbp, xcbn
FLOOR_TAP = (420, 840)        # xftp, xftn (low threshold)
FLOOR_CAP = (700, 500)        # xfc width and length
MIN_L = 150
RAMP_W = 350
FLOOR_L, TIMEOUT_L = 98000, 180000
FLOOR_FINGERS, TIMEOUT_FINGERS = 10, 22
MIM_SIDE = 1300

# Row: VSS rail on y = 0, then NMOS, gate pads, PMOS and the VIN rail. Both
# kinds are aligned on the pad row, which keeps gate poly over field and
# the drain straps short.
N_MAX, P_MAX = 840, 1680
N_TOP = 480 + N_MAX
Y_PAD = N_TOP + PAD_GAP + 165
P_BOTTOM = Y_PAD + 165 + PAD_GAP
Y_VIN = P_BOTTOM + P_MAX + 480
N_PIN, P_PIN = N_TOP - 210, P_BOTTOM + 210

# Source and drain regions: plain, beside a width step, or carrying a pin
# column (0.41 um from the gate's own pin column either side)
PLAIN, STEP, PIN = 330, 450, 670
BAR = 410                     # gate-joining poly bars, between the substrate tap and the NMOS
STEP_BACK = 80
ISLAND_GAP = 270

# Channel between the two rows, for nets that cross or find no in-row
# track: first-metal tracks, second-metal columns
TRACK0 = Y_VIN + 650
PITCH = 560
WIRE = 140
COLUMN_PITCH = 410

# Ramp resistors: serpentines of vertical fingers with a dummy either side,
# every end at the bottom
FINGER_PITCH = 830
HEAD = 2080
HEAD_LOW = 800
BODY_LOW = HEAD_LOW + HEAD
HEAD_PIN = BODY_LOW - 100
BLOCK_GAP = 900

RAIL = {"p": "VIN", "n": "VSS"}
INTERNAL = {"m", "m1", "m2", "am", "an1", "cm"}      # series nodes, no contacts
LINKED = {"dm", "an2", "cn"}                         # joined inside their island
# dm's link runs near the top of its fingers, clear of the done_n pin between them
LINK_HEIGHT = {"dm": P_BOTTOM + COMPLETION[0] - 210}
# The ramps stay out of the channel: each is one first-metal line at the
# pin height on this side, running on to its resistor
RAMPS = {"ramp_t": "p", "ramp_f": "n"}
PORTS = ["OUTP", "OUTM", "EN", "CLK", "UP", "CLK_CTL", "RST_N"]
LONE = {"OUTP", "OUTM", "EN", "UP", "CLK_CTL", "RST_N"}       # ports with one pin


def gate(net, widths, length=MIN_L, lvt=False, pin=True, row=False, bar=False, pad=True):
    """A gate column. Row joins its pad along the pad row to the same net's neighbours; bar joins
    it to every other barred gate of its net by a poly bar under the NMOS."""
    return {"net": net, "p": widths[0], "n": widths[1], "l": length, "lvt": lvt, "pin": pin, "row": row, "bar": bar,
            "pad": pad}


# Regions are (PMOS net, NMOS net), with "row" when the strap is joined
# along the pad row instead of having a pin, and "link" when it is joined
# in first metal to the same net's other linked regions in its island
ISLANDS = {
    "enable": [("enb", "enb"), gate("EN", INVERTER), ("VIN", "VSS"), gate("enb", INVERTER), ("eni", "eni")],
    "reset": [("rstb", "rstb"), gate("eni", INVERTER), ("VIN", "VSS"), gate("rstb", INVERTER4), ("RST_N", "RST_N"),
              gate("rstb", INVERTER4), ("VIN", "VSS")],
    "up driver": [("VIN", "VSS"), gate("up_d", INVERTER4), ("UP", "UP"), gate("up_d", INVERTER4), ("VIN", "VSS"),
                  gate("upi", INVERTER), ("up_d", "up_d")],
    # NAND2 and the NAND3 mirrored about their shared rails
    "up latch": [("VIN", "upi"), gate("sp_n", LIGHT), ("upi", "m"), gate("upb", LIGHT), ("VIN", "VSS"),
                 gate("eni", LIGHT), ("upb", "m2"), gate("upi", LIGHT), ("VIN", "m1"), gate("sm_n", LIGHT),
                 ("upb", "upb")],
    # The comparator's outputs take no channel and see mirrored loads: each
    # pair of NOR fingers shares its pad-row join with its skewed input gate,
    # which carries the one pin for the label. dm sits at both ends and in
    # the middle, so the two pairs never interleave.
    "outp input": [("sp_n", "sp_n"), gate("OUTP", SKEW, row=True), ("VIN", "VSS")],
    "completion": [("dm", None), gate("OUTP", (COMPLETION[0], 0), pin=False, row=True), ("VIN", "VSS"),
                   gate("OUTP", COMPLETION, pin=False, row=True), ("dm", "done_n"),
                   gate("OUTM", COMPLETION, pin=False, row=True), ("done_n", "VSS"),
                   gate("OUTM", (COMPLETION[0], 0), pin=False, row=True), ("dm", None)],
    "outm input": [("VIN", "VSS"), gate("OUTM", SKEW, row=True), ("sm_n", "sm_n")],
    "control reset": [("ccb", "ccb"), gate("cc", LIGHT), ("VIN", "cn"), gate("done_n", DECISION), ("cm", "VSS"),
                      gate("tm", DECISION), ("ccb", "cn")],
    "control set": [("VIN", "cc"), gate("fa", LIGHT), ("cc", "m"), gate("ccb", LIGHT), ("VIN", "VSS"),
                    gate("ccb", CONTROL), ("CLK_CTL", "CLK_CTL")],
    "mask": [("tm_n", "tm_n"), gate("clkb", LIGHT), ("VIN", "m1"), gate("tm", LIGHT), ("tm_n", "m2"),
             gate("eni", LIGHT), ("VIN", "VSS"), gate("tm_n", NAND), ("tm", "m"), gate("to_n", NAND), ("VIN", "tm")],
    "rearm": [("VIN", "an2"), gate("tap_f", REARM_INPUT), ("am", "VSS"), gate("CLK", HOLD), ("clkb", "an2", "link"),
              gate("to_n", REARM_INPUT), ("VIN", "an1"), gate("done_n", REARM_DECISION),
              ("clkb", "clkb", "row", "link")],
    # clkb arrives along the pad row, with no column beside the CLK output
    "clock driver": [("VIN", "VSS"), gate("clkb", CLOCK, pin=False, row=True, bar=True), ("CLK", "CLK"),
                     gate("clkb", CLOCK, pin=False, bar=True, pad=False), ("VIN", "VSS")],
    # switches, the gate capacitor and the low-threshold tap on the ramp line
    "floor": [("fs", "VSS"), gate("CLK", LIGHT), ("VIN", "ramp_f"), gate("ramp_f", (FLOOR_CAP[0], 0), FLOOR_CAP[1]),
              ("VIN", "VSS"), gate("ramp_f", FLOOR_TAP, lvt=True), ("fa", "fa", "row")],
    "floor buffer": [("VIN", "VSS"), gate("fa", INVERTER, row=True), ("tap_f", "tap_f")],
    "timeout nor": [("to_n", "VSS"), gate("enb", NOR), ("m", "to_n"), gate("tap_t", NOR, pin=False, row=True),
                    ("VIN", "VSS")],
    # the tap and the precharge switch; the discharge switch apart, at the resistor's far end
    "timeout tap": [("tap_t", "tap_t", "row"), gate("ramp_t", INVERTER), ("VIN", "VSS"), gate("CLK", (LIGHT[0], 0)),
                    ("ramp_t", None)],
    "timeout return": [(None, "ts"), gate("CLK", (0, LIGHT[1])), (None, "VSS")],
}

# Ramp resistors by the switches that drive their ramp ends: fingers, length
# and ends left to right
RESISTORS = {
    "floor resistor": (FLOOR_FINGERS, FLOOR_L, ("fs", "ramp_f")),
    "timeout resistor": (TIMEOUT_FINGERS, TIMEOUT_L, ("ramp_t", "ts")),
}

# The lower row holds the loop's clock core between the two resistors: the
# floor ramp, rearm gate, clock driver, mask and timeout ramp. The NOR, the
# controller clock and the UP and enable gates sit in the upper row,
# mirrored over the channel, with the NOR above the rearm gate.
LOWER = ["floor resistor", "floor", "floor buffer", "rearm", "clock driver", "mask", "timeout return", "timeout nor",
         "timeout tap", "timeout resistor"]
UPPER = ["control set", "control reset", "outp input", "completion", "outm input", "up latch", "up driver", "enable",
         "reset"]

# Nets routed first, on the shortest trunks
LOOP_NETS = ["done_n", "OUTP", "OUTM", "CLK", "clkb", "to_n", "tap_f", "fa", "tm", "cc", "ccb"]

# First-metal tracks inside a row: one between the substrate tap and the
# NMOS pins, three over the PMOS. The resistors' heads block the lowest of
# those three, dm's link the other two over the NOR.
IN_ROW = (530, 2780, 3250, 3720)
IN_ROW_BLOCKED = {"completion": (3250, 3720)}

# Well spacing between the rows, and the straps that join their rails
WELL_SPACE = 1270
SUPPLY_STRAP = 260


class Flipped(Drawing):
    """The same cell, drawn upside down below y = height."""

    def __init__(self, drawing, height):
        self.layout, self.cell, self.height = drawing.layout, drawing.cell, height

    def box(self, name, x1, y1, x2, y2):
        super().box(name, x1, self.height - y1, x2, self.height - y2)

    def label(self, metal, text, x, y):
        super().label(metal, text, x, self.height - y)


def role(net, side):
    if net is None:
        return None
    if net == RAIL[side]:
        return "rail"
    if net in INTERNAL:
        return "internal"
    if net in LINKED:
        return "linked"
    if net in RAMPS:
        return "ramp"
    return "pin"


def band(side, width):
    return (N_TOP - width, N_TOP) if side == "n" else (P_BOTTOM, P_BOTTOM + width)


def landing(top, x, y, net=None):
    """Contact, first-metal pad and via at a pin; a port's only pin stops at its labelled first metal."""
    cut(top, "mcon", x, y)
    top.box("met1", x - 130, y - 170, x + 130, y + 170)
    if net in LONE:
        return
    cut(top, "via1", x, y)
    top.box("met2", x - 130, y - 160, x + 130, y + 160)


def island(top, x, columns, wiring):
    """Draw one diffusion island from x and return its right edge.

    Wiring collects the pins for the channel and the places that join along
    the pad row, on the ramp lines and by poly bars.
    """
    pins, row, ramps = wiring["pins"], wiring["row"], wiring["ramps"]
    # Place the columns
    places = []
    for i, item in enumerate(columns):
        if isinstance(item, dict):
            places.append((x, x + item["l"]))
            x += item["l"]
            continue
        left = columns[i - 1] if i > 0 else None
        right = columns[i + 1] if i + 1 < len(columns) else None
        roles = [role(item[0], "p"), role(item[1], "n")]
        step = any(left and right and left[s] and right[s] and left[s] != right[s] for s in "pn")
        # A pin on one side only needs the room just beside a gate that has a pin of its own;
        # local interconnect across the pad row always does, to clear the gate pads
        crosses = "row" in item or item[0] == item[1]
        crowded = any(isinstance(side, dict) and side["pin"] and side["pad"] and side["net"] not in RAMPS
                      for side in (left, right))
        width = PIN if "pin" in roles and (crosses or crowded) else STEP if step else PLAIN
        places.append((x, x + width))
        x += width

    links = {}
    for i, item in enumerate(columns):
        x1, x2 = places[i]
        middle = (x1 + x2) // 2
        if isinstance(item, dict):
            draw_gate(top, middle, item, wiring)
            continue

        # Diffusion on each side, stepped back from the narrower neighbour
        left = columns[i - 1] if i > 0 else None
        right = columns[i + 1] if i + 1 < len(columns) else None
        spans = {}
        for side, net in zip("pn", item):
            if net is None:
                continue
            wl = left[side] if left else 0
            wr = right[side] if right else 0
            low, high = min(w for w in (wl, wr) if w), max(wl, wr)
            y1, y2 = band(side, low)
            top.box("diff", x1, y1, x2, y2)
            if high > low:
                y1, y2 = band(side, high)
                if wl > wr:
                    top.box("diff", x1, y1, x2 - STEP_BACK, y2)
                else:
                    top.box("diff", x1 + STEP_BACK, y1, x2, y2)
            if role(net, side) == "internal":
                continue
            offsets = licons(high)
            ys = [N_TOP - o - 170 for o in offsets] if side == "n" else [P_BOTTOM + o for o in offsets]
            for y in ys:
                top.box("licon", middle - 85, y, middle + 85, y + 170)
            spans[side] = (min(ys) - 80, max(ys) + 170 + 80)

        # Local interconnect: to the rails, across or onto the pad row, or over the contacts
        p_net, n_net = item[:2]
        on_row, linked = "row" in item, "link" in item
        if role(p_net, "p") == "pin" and p_net == n_net:
            top.box("li", middle - 85, spans["n"][0], middle + 85, spans["p"][1])
            if on_row:
                row.setdefault(p_net, []).append((middle, "p"))
            else:
                landing(top, middle, Y_PAD, p_net)
                pins.append((p_net, middle, Y_PAD))
            if linked:
                cut(top, "mcon", middle, P_PIN)
                links.setdefault((p_net, P_PIN), []).append(middle)
            continue
        if role(p_net, "p") == "pin" and role(n_net, "n") == "pin":
            raise ValueError(f"two pins in one column: {item}")
        for side, net in zip("pn", item):
            kind = role(net, side)
            if kind in (None, "internal"):
                continue
            y1, y2 = spans[side]
            if kind == "rail":
                y1, y2 = (y1, Y_VIN) if side == "p" else (0, y2)
            elif on_row:
                y1, y2 = (Y_PAD - 85, y2) if side == "p" else (y1, Y_PAD + 85)
                row.setdefault(net, []).append((middle, side))
            top.box("li", middle - 85, y1, middle + 85, y2)
            y = P_PIN if side == "p" else N_PIN
            if kind == "linked":
                y = LINK_HEIGHT.get(net, y)
            if kind == "pin" and not on_row:
                landing(top, middle, y, net)
                pins.append((net, middle, y))
            if kind == "linked":
                cut(top, "mcon", middle, y)
            if kind == "linked" or kind == "pin" and linked:
                links.setdefault((net, y), []).append(middle)
            if kind == "ramp":
                if side != RAMPS[net]:
                    raise ValueError(f"{net} has a drain on the wrong side")
                cut(top, "mcon", middle, y)
                top.box("met1", middle - 160, y - 130, middle + 160, y + 130)
                ramps.setdefault(net, []).append(middle)

    # Nets joined inside the island
    for (net, y), xs in links.items():
        top.box("met1", min(xs) - 160, y - 130, max(xs) + 160, y + 130)
    return x


def draw_gate(top, x, item, wiring):
    """Poly across whichever devices the gate has, and its pad in the pad row."""
    pins, row, ramps = wiring["pins"], wiring["row"], wiring["ramps"]
    half = item["l"] // 2
    y1 = N_TOP - item["n"] - 130 if item["n"] else Y_PAD - 165
    y2 = P_BOTTOM + item["p"] + 130 if item["p"] else Y_PAD + 165
    top.box("poly", x - half, y1, x + half, y2)
    for side in "pn":
        if item[side]:
            z1, z2 = band(side, item[side])
            top.box("diff", x - half, z1, x + half, z2)
    if item["bar"]:
        wiring["bars"].setdefault(item["net"], []).append((x, item))
    if not item["pad"]:
        return
    pad(top, x, Y_PAD, item["l"])
    if item["net"] in RAMPS:
        cut(top, "mcon", x, Y_PAD)
        y = P_PIN if RAMPS[item["net"]] == "p" else N_PIN
        top.box("met1", x - 130, min(y, Y_PAD) - 170, x + 130, max(y, Y_PAD) + 170)
        ramps.setdefault(item["net"], []).append(x)
    elif item["pin"]:
        landing(top, x, Y_PAD, item["net"])
        pins.append((item["net"], x, Y_PAD))
    if item["row"]:
        row.setdefault(item["net"], []).append((x, "gate"))
    if item["lvt"]:
        top.box("lvtn", x - half - 180, N_TOP - item["n"] - 180, x + half + 180, N_TOP + 180)


def segment(top, start, end):
    """Well taps, implants, well and the pad row's nitride cut under a run of islands."""
    for x, y in tap_strip(top, "n", start, Y_VIN - 205, end, Y_VIN + 205):
        cut(top, "mcon", x, y)
    top.box("li", start, Y_VIN - 85, end, Y_VIN + 85)
    top.box("nsdm", start - IMPLANT, N_TOP - N_MAX - IMPLANT, end + IMPLANT, N_TOP + IMPLANT)
    top.box("psdm", start - IMPLANT, P_BOTTOM - IMPLANT, end + IMPLANT, P_BOTTOM + P_MAX + IMPLANT)
    top.box("nwell", start - WELL, P_BOTTOM - WELL, end + WELL, Y_VIN + 205 + WELL)
    # One cut along the row, since neighbouring pads' cuts sit closer than their spacing
    top.box("npc", start, Y_PAD - 185, end, Y_PAD + 185)


def head(top, x, y_body, down):
    """A resistor end: poly past the body, the long contact under local interconnect, a first-metal pad by the body."""
    sign = -1 if down else 1
    y_end = y_body + sign * HEAD
    top.box("poly", x - 175, y_body, x + 175, y_end)
    top.box("licon", x - 95, y_body + sign * 2000, x + 95, y_body)
    top.box("li", x - 175, y_end, x + 175, y_body - sign * 80)
    cut(top, "mcon", x, y_body + sign * 100)
    top.box("met1", x - 130, y_body + sign * 280, x + 130, y_body - sign * 80)


def serpentine(top, columns, body):
    """Fingers on the given columns, joined by bends at alternate ends, both ends at the bottom."""
    y_top = BODY_LOW + body
    for i, column in enumerate(columns):
        for layer in ("poly", "polyres"):
            top.box(layer, column - 175, BODY_LOW, column + 175, y_top)
            if i < len(columns) - 1:
                y = y_top if i % 2 == 0 else BODY_LOW - RAMP_W
                top.box(layer, column - 175, y, column + FINGER_PITCH + 175, y + RAMP_W)
    for column in (columns[0], columns[-1]):
        head(top, column, BODY_LOW, True)


def resistor(top, x, fingers, length):
    """A serpentine with a two-finger dummy either side, every end at the bottom.

    Returns the finger centres; the first two and the last two are dummies.
    """
    if fingers % 2:
        raise ValueError("an even number of fingers keeps both ends at the bottom")
    body = round((length - (fingers - 1) * FINGER_PITCH) / fingers / 5) * 5
    columns = [x + 175 + i * FINGER_PITCH for i in range(fingers + 4)]
    for group in (columns[:2], columns[2:-2], columns[-2:]):
        serpentine(top, group, body)

    # Both ends of each dummy go down to the VSS rail in second metal, over any ramp line
    for column in columns[:2] + columns[-2:]:
        for y in (0, HEAD_PIN):
            cut(top, "via1", column, y)
        top.box("met2", column - 130, -160, column + 130, HEAD_PIN + 160)

    # Implants over the whole block, the p implant down to the substrate tap's
    x1, x2 = columns[0] - 175, columns[-1] + 175
    y1, y2 = HEAD_LOW, BODY_LOW + body + RAMP_W
    top.box("psdm", x1 - 110, 0, x2 + 110, y2 + 110)
    top.box("npc", x1 - 95, y1 - 95, x2 + 95, y2 + 95)
    top.box("rpm", x1 - 200, y1 - 200, x2 + 200, y2 + 200)
    return columns


def ramp_line(top, xs, x_head, side):
    """A ramp's thin first-metal line through its drains and gates to the resistor end beside them."""
    y = P_PIN if side == "p" else N_PIN
    top.wire("met1", min(xs + [x_head]), y, max(xs + [x_head]), y, WIRE)
    top.box("met1", x_head - 70, y - 70, x_head + 70, HEAD_PIN)


def capacitor(top, x_tie, x_dummy, y_ramp):
    """The MIM over a dummy.

    Its top plate comes down to the ramp line at x_tie, its bottom plate to the dummy's strap.
    """
    for metal, via in (("met1", "via1"), ("met2", "via2"), ("met3", "via3")):
        top.square(metal, x_tie, y_ramp, 400)
        cut(top, via, x_tie, y_ramp)
    top.box("met3", x_tie - 200, y_ramp - 200, x_tie + 200, y_ramp + 400)
    top.box("met4", x_tie - 200, y_ramp - 200, x_tie + 200, y_ramp + 400)
    x0, y0 = x_tie - 200, y_ramp + 400 + 1340 + 100
    mim(top, x0, y0, MIM_SIDE, MIM_SIDE)
    top.box("met3", x0 - 140, y0 - 140, max(x0 + MIM_SIDE, x_dummy + 300) + 140, y0 + MIM_SIDE + 700)
    tie = y0 + MIM_SIDE + 440
    top.square("met2", x_dummy, tie, 600)
    top.box("met2", x_dummy - 130, HEAD_PIN, x_dummy + 130, tie)
    cut(top, "via2", x_dummy, tie)
    top.box("met4", x_tie - 150, y_ramp, x_tie + 150, y0 + 300)


def columns_clash(first, second):
    """Two second-metal columns, (x, y1, y2) with y1 below y2, too close to pass."""
    (x1, low1, high1), (x2, low2, high2) = first, second
    if abs(x1 - x2) >= COLUMN_PITCH:
        return False
    return low1 - 160 < high2 + 160 + 140 and low2 - 160 < high1 + 160 + 140


class Unrouted(ValueError):
    pass


def route(pins, trunks, order):
    """Give every net with two or more pins a first-metal trunk and a column from each pin to it.

    Trunks are the in-row tracks of either row and the channel tracks. Nets
    are placed in the given order, each on the free trunk that takes the
    least metal, so the loop's nets come first and get the shortest.
    """
    nets = {}
    for net, x, y in pins:
        nets.setdefault(net, []).append((x, y))
    # A lone pin's landing still blocks other columns
    columns = [(x, y, y) for points in nets.values() if len(points) == 1 for x, y in points]
    nets = {net: points for net, points in nets.items() if len(points) > 1}
    order = [net for net in order if net in nets] + sorted(
        (net for net in nets if net not in order),
        key=lambda net: min(x for x, _ in nets[net]) - max(x for x, _ in nets[net]))

    placed, spans = {}, {index: [] for index in range(len(trunks))}
    for net in order:
        points = nets[net]
        x1, x2 = min(x for x, _ in points), max(x for x, _ in points)
        best = None
        for index, trunk in enumerate(trunks):
            y = trunk["y"]
            if any(x1 < b + 470 and a < x2 + 470 for a, b in spans[index] + trunk["blocked"]):
                continue
            mine = [(x, min(y, py), max(y, py)) for x, py in points]
            if any(columns_clash(column, other) for column in mine for other in columns):
                continue
            cost = x2 - x1 + sum(high - low for _, low, high in mine)
            if best is None or cost < best[0]:
                best = (cost, index, mine)
        if best is None:
            raise Unrouted(net)
        _, index, mine = best
        placed[net] = (index, x1, x2)
        spans[index].append((x1, x2))
        columns.extend(mine)
    return nets, placed


def draw_routes(top, nets, placed, trunks):
    """Trunks in first metal, columns in second, and the middle of each trunk for labels."""
    middles = {}
    for net, (index, x1, x2) in placed.items():
        y = trunks[index]["y"]
        top.wire("met1", x1, y, x2, y, WIRE)
        for x, py in nets[net]:
            top.box("met1", x - 160, y - 130, x + 160, y + 130)
            cut(top, "via1", x, y)
            top.box("met2", x - 130, y - 160, x + 130, y + 160)
            top.wire("met2", x, py, x, y, WIRE)
        middles[net] = ((x1 + x2) // 2, y)
    return middles


def draw_row(top, order, x0=0, after=0):
    """Islands and resistors left to right from x = 0, with their substrate tap and joins.

    Returns the wiring, with the pins in this row's own coordinates, and the runs of islands.
    """
    wiring = {"pins": [], "row": {}, "ramps": {}, "bars": {}}
    pins, row, ramps, ends = wiring["pins"], wiring["row"], wiring["ramps"], {}

    # Islands in runs between the resistors
    edge, start = x0 - ISLAND_GAP, x0
    runs = []
    for name in order:
        if name in RESISTORS:
            runs.append((start, edge))
            fingers, length, nets = RESISTORS[name]
            # A resistor after the islands clears the other row too
            x = x0 if edge < x0 else max(edge + BLOCK_GAP, after + BLOCK_GAP)
            columns = resistor(top, x, fingers, length)
            ends[nets[0]] = (columns[2], columns[0])
            ends[nets[1]] = (columns[-3], columns[-1])
            wiring.setdefault("resistors", []).append((columns[0] - 175, columns[-1] + 175))
            edge, start = columns[-1] + 175 + BLOCK_GAP - ISLAND_GAP, None
            continue
        if start is None:
            start = edge + ISLAND_GAP
        left = edge + ISLAND_GAP
        edge = island(top, left, ISLANDS[name], wiring)
        wiring.setdefault("islands", {})[name] = (left, edge)
    runs.append((start, edge))
    runs = [(a, b) for a, b in runs if a is not None and b > a]
    for a, b in runs:
        segment(top, a, b)

    # Substrate tap along the row, its rail on to the strap that joins the rows
    right = max([edge] + [b for _, b in wiring.get("resistors", [])])
    for x, y in tap_strip(top, "p", x0, -205, right, 205):
        cut(top, "mcon", x, y)
    top.box("li", x0, -85, right, 85)
    top.wire("met1", -SUPPLY_STRAP - 400, 0, right, 0, 480)

    # Pad-row joins and poly bars; the ramp ends on their lines, the other ends to the channel
    for net, places in row.items():
        xs = [x for x, _ in places]
        top.box("li", min(xs) - 85, Y_PAD - 85, max(xs) + 85, Y_PAD + 85)
    for net, gates in wiring["bars"].items():
        xs = [x for x, _ in gates]
        top.box("poly", min(xs) - MIN_L // 2, BAR, max(xs) + MIN_L // 2, BAR + 150)
        for x, item in gates:
            reach = N_TOP - item["n"] if item["n"] else Y_PAD - 165
            top.box("poly", x - item["l"] // 2, BAR, x + item["l"] // 2, reach)
    for net, (x_head, x_dummy) in ends.items():
        if net in RAMPS:
            ramp_line(top, ramps[net], x_head, RAMPS[net])
            if net == "ramp_t":
                # The MIM's tie sits in the gap, just clear of the dummy's strap
                capacitor(top, x_dummy - 470, x_dummy, P_PIN)
        else:
            cut(top, "via1", x_head, HEAD_PIN)
            top.box("met2", x_head - 130, HEAD_PIN - 160, x_head + 130, HEAD_PIN + 160)
            pins.append((net, x_head, HEAD_PIN))
    wiring["runs"] = runs
    return wiring


def supply_strap(top, x, y1, y2):
    """A second-metal strap between two first-metal rails."""
    for y in (y1, y2):
        cut(top, "via1", x, y)
    top.box("met2", x - SUPPLY_STRAP // 2, y1 - 160, x + SUPPLY_STRAP // 2, y2 + 160)


def trunks_of(wiring, flip=None):
    """The in-row tracks of one row, with the stretches where other first metal sits at their height."""
    trunks = []
    for y in IN_ROW:
        blocked = []
        if y == IN_ROW[1]:
            blocked += wiring.get("resistors", [])
        for name, heights in IN_ROW_BLOCKED.items():
            if name in wiring["islands"] and y in heights:
                blocked.append(wiring["islands"][name])
        trunks.append({"y": flip - y if flip else y, "blocked": blocked})
    return trunks


def build(path):
    top = Drawing("timer")

    # Lower row, then the upper row once for its pins alone
    print("timer: drawing the loop row and the ramp resistors")
    scratch = draw_row(Drawing("scratch"), LOWER)
    x_upper = scratch["islands"]["floor"][0]
    upper = draw_row(Drawing("scratch"), UPPER, x_upper)
    lower = draw_row(top, LOWER, after=upper["runs"][-1][1] + 600)

    # The two rows' wells keep their spacing
    least = 2 * (Y_VIN + 205 + WELL) + WELL_SPACE

    # Add channel tracks until every net has a trunk
    for count in range(1, 16):
        height = max(least, 2 * TRACK0 + (count - 1) * PITCH)
        height = -(-height // 10) * 10
        trunks = [{"y": TRACK0 + k * PITCH, "blocked": []} for k in range(count)]
        trunks += trunks_of(lower) + trunks_of(upper, height)
        pins = lower["pins"] + [(net, x, height - y) for net, x, y in upper["pins"]]
        # A net left without a trunk goes first in the next try
        order = list(LOOP_NETS)
        for attempt in range(40):
            try:
                nets, placed = route(pins, trunks, order)
                break
            except Unrouted as failed:
                net = failed.args[0]
                order = [net] + [other for other in order if other != net]
        else:
            continue
        break
    print(f"timer: {count} channel tracks, rows {height / 1000:.2f} um apart")

    # Upper row for real, mirrored over the channel
    print("timer: drawing the upper row")
    flipped = Flipped(top, height)
    draw_row(flipped, UPPER, x_upper)

    # Supply rails and the straps that join the rows: VSS at the left, VIN past the lower row's end
    lower_end, upper_end = lower["runs"][-1][1], upper["runs"][-1][1]
    strap = (Y_VIN, height - Y_VIN)
    x_vin = upper_end + 300
    while any(columns_clash((x_vin, *strap), (x, min(y, trunks[placed[net][0]]["y"]), max(y, trunks[placed[net][0]]["y"])))
              for net, points in nets.items() for x, y in points):
        x_vin += 10
    top.wire("met1", lower["runs"][0][0], Y_VIN, x_vin + SUPPLY_STRAP, Y_VIN, 480)
    flipped.wire("met1", upper["runs"][0][0], Y_VIN, x_vin + SUPPLY_STRAP, Y_VIN, 480)
    supply_strap(top, x_vin, *strap)
    supply_strap(top, -SUPPLY_STRAP, 0, height)

    print("timer: drawing the routes")
    middles = draw_routes(top, nets, placed, trunks)
    singles = {net: (x, y) for net, x, y in pins}
    for net in PORTS:
        x, y = middles.get(net, singles[net])
        top.label("met1", net, x, y)
    top.label("met1", "VSS", 0, 0)
    top.label("met1", "VIN", lower["runs"][0][0], Y_VIN)

    top.finish(path, "timer")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/timer.gds")
