# Timer layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import IMPLANT, LVTN, PAD_GAP, WELL, Drawing, cut, licons, pad, snap, tap_strip  # noqa: E402

SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "timer.sp"

# Row: VSS rail on y = 0, then NMOS, gate pads, PMOS and the VIN rail. Both
# kinds are aligned on the pad row, which keeps gate poly over field and
# the drain straps short.
N_MAX, P_MAX = 840, 1680
N_TOP = 480 + N_MAX
Y_PAD = N_TOP + PAD_GAP + 165
P_BOTTOM = Y_PAD + 165 + PAD_GAP
Y_VIN = P_BOTTOM + P_MAX + 480
N_PIN, P_PIN = N_TOP - 210, P_BOTTOM + 210

# Source and drain regions: plain, beside a width step or a low-threshold
# gate, with local interconnect across the pad row (0.17 um from the gate
# pads either side), or carrying a pin column beside a gate's own (0.41 um
# apart). Every extra nanometre is drain junction on the node.
PLAIN, STEP, CROSS, PIN = 330, 450, 530, 670
BAR = 410                     # gate-joining poly bars, between the substrate tap and the NMOS
STEP_BACK = 80
ISLAND_GAP = 270

# Channel between the two rows, for nets that cross or find no in-row
# track: first-metal tracks, second-metal columns
TRACK0 = Y_VIN + 650
PITCH = 560
WIRE = 140
COLUMN_PITCH = 410

# Resistors, 0.35 um high-resistance poly at 0.83 um pitch
RESISTOR_W = 350
FINGER_PITCH = 830
HEAD = 2080
HEAD_CONTACT = 2000

# Timeout resistor: a serpentine of vertical fingers, every end at the bottom
HEAD_LOW = 800
BODY_LOW = HEAD_LOW + HEAD
HEAD_PIN = BODY_LOW - 100

# Guard resistors: a hairpin along the row's outer edge whose two ends
# rise beside the row's first island, so the ramp end and the switch end
# both meet their lines at the island. The inner arm keeps poly-resistor
# spacing from the substrate tap.
HOOK_INNER = -860
HOOK_OUTER = HOOK_INNER - FINGER_PITCH
HOOK_BODY_TOP = 1000
HOOK_CLEAR = 1000              # inner column to the row's first island: Magic grows each column's RPM to 1.27 um
CORNER = 175                   # length that Magic drops at each right-angle bend

RAIL = {"p": "VIN", "n": "VSS"}
INTERNAL = {"m", "m1", "m2", "am", "an1", "km", "kn1", "hm", "cn2", "cn4"}   # series nodes, no contacts
LINKED = {"dm", "an2", "kn2", "cp1"}                                 # joined inside their island
# dm's link runs near the top of its fingers, clear of the done_n pin between them
LINK_HEIGHT = {"dm": P_PIN + 1080}
# Nets drawn as one first-metal line at the pin height on their side,
# through the island to the resistor end beside it, and kept out of the
# channel: the ramps, and the guard resistors' switch ends
LINES = {"ramp_h": "p", "ramp_g": "p", "ramp_t": "p", "hr": "n", "gr": "n"}
PORTS = ["OUTP", "OUTM", "EN", "CLK", "UP", "CLK_CTL", "RST_N"]
PROBED = ["done_n", "gok", "to_n"]
LONE = {"OUTP", "OUTM", "EN", "RST_N"}       # ports with one pin


def gate(net, p=None, n=None, pin=True, row=False, bar=False, pad=True, above=False):
    """A gate column over the PMOS p and the NMOS n, named as in cells/timer.sp ("xup1.xpa"; "xckp/2" is
    one of two equal fingers). Row joins its pad along the pad row to the same net's neighbours; bar joins
    it to every other barred gate of its net by a poly bar under the NMOS; above puts the pad over the
    PMOS instead of in the pad row, so its column stays off the lines."""
    return {"net": net, "devices": {"p": p, "n": n}, "pin": pin, "row": row, "bar": bar, "pad": pad,
            "above": above}


# Regions are (PMOS net, NMOS net), with "row" when the strap is joined
# along the pad row instead of having a pin, and "link" when it is joined
# in first metal to the same net's other linked regions in its island
ISLANDS = {
    "enable": [("enb", "enb"), gate("EN", "xen1.xp", "xen1.xn"), ("VIN", "VSS"), gate("enb", "xen2.xp", "xen2.xn"),
               ("eni", "eni")],
    "reset": [("rstb", "rstb"), gate("eni", "xrst1.xp", "xrst1.xn"), ("VIN", "VSS"),
              gate("rstb", "xrst2.xp/2", "xrst2.xn/2"), ("RST_N", "RST_N"), gate("rstb", "xrst2.xp/2", "xrst2.xn/2"),
              ("VIN", "VSS")],
    "up driver": [("VIN", "VSS"), gate("up_d", "xup5.xp/2", "xup5.xn/2"), ("UP", "UP", "link"),
                  gate("up_d", "xup5.xp/2", "xup5.xn/2"), ("VIN", "VSS"), gate("up_d", "xup4.xp/2", "xup4.xn/2"),
                  ("UP", "UP", "link"), gate("up_d", "xup4.xp/2", "xup4.xn/2"), ("VIN", "VSS"),
                  gate("upi", "xup3.xp", "xup3.xn"),
                  ("up_d", "up_d")],
    # NAND2 and the NAND3 mirrored about their shared rails
    "up latch": [("VIN", "upi"), gate("sp_n", "xup1.xpa", "xup1.xna"), ("upi", "m"),
                 gate("upb", "xup1.xpb", "xup1.xnb"), ("VIN", "VSS"), gate("eni", "xup2.xpc", "xup2.xnc"), ("upb", "m2"),
                 gate("upi", "xup2.xpb", "xup2.xnb"), ("VIN", "m1"), gate("sm_n", "xup2.xpa", "xup2.xna"),
                 ("upb", "upb")],
    # The comparator's outputs take no channel and see mirrored loads: each
    # pair of NOR fingers shares its pad-row join with its skewed input gate,
    # which carries the one pin for the label. dm sits at both ends and in
    # the middle, so the two pairs never interleave.
    "outp input": [("sp_n", "sp_n"), gate("OUTP", "xsp1", "xsn1", row=True), ("VIN", "VSS")],
    "completion": [("dm", None), gate("OUTP", "xdp1/2", pin=False, row=True), ("VIN", "VSS"),
                   gate("OUTP", "xdp1/2", "xdn1", pin=False, row=True), ("dm", "done_n"),
                   gate("OUTM", "xdp2/2", "xdn2", pin=False, row=True), ("done_n", "VSS"),
                   gate("OUTM", "xdp2/2", pin=False, row=True), ("dm", None)],
    "outm input": [("VIN", "VSS"), gate("OUTM", "xsp2", "xsn2", row=True), ("sm_n", "sm_n")],
    "rearm": [("VIN", "an2"), gate("gok", "xap3", "xan3"), ("am", "VSS"), gate("CLK", "xap4", "xan4"),
              ("clkb", "an2", "link"), gate("to_n", "xap2", "xan2"), ("VIN", "an1"), gate("done_n", "xap1", "xan1"),
              ("clkb", "clkb", "row", "link")],
    # clkb arrives along the pad row, with no column beside the CLK output
    "clock driver": [("VIN", "VSS"), gate("clkb", "xckp/2", "xckn/2", pin=False, row=True, bar=True), ("CLK", "CLK"),
                     gate("clkb", "xckp/2", "xckn/2", pin=False, bar=True, pad=False), ("VIN", "VSS")],
    # The same complex gate as the rearm gate, at the minimum width
    "guard latch": [("VIN", "kn2"), gate("ready", "xkp3", "xkn3"), ("km", "VSS"), gate("gok", "xkp4", "xkn4"),
                    ("gok_n", "kn2", "link"), gate("to_n", "xkp2", "xkn2"), ("VIN", "kn1"),
                    gate("clkb", "xkp1", "xkn1"), ("gok_n", "gok_n", "row", "link")],
    "guard output": [("VIN", "VSS"), gate("gok_n", "xki.xp", "xki.xn", row=True), ("gok", "gok", "row")],
    "guard output bar": [("VIN", "VSS"), gate("gok", "xkb.xp", "xkb.xn", row=True), ("gokb", "gokb")],
    # The two ramps share one plan: precharge pair, gate capacitor and
    # low-threshold tap on the ramp line, the resistor end beside them.
    # The first ramp's switches sit under its precharge pair, the switch
    # end of its resistor first; each gate capacitor is an NMOS alone
    # between two VSS regions.
    "ramp h": [("VIN", "hr"), gate("gok_n", "xhp", "xhn"), ("ramp_h", "hm"), gate("to_n", "xht", "xho"), ("VIN", "VSS"),
               gate("ramp_h", n="xhc"), ("VIN", "VSS"), gate("ramp_h", "xhtp", "xhtn"), ("mid", "mid")],
    "ramp g": [("VIN", None), gate("to_n", "xgt"), ("ramp_g", None), gate("gokb", "xgp"), ("VIN", "VSS"),
               gate("ramp_g", n="xgc"), ("VIN", "VSS"), gate("ramp_g", "xrp", "xrn"), ("ready", "ready")],
    "ramp g switch": [(None, "gr"), gate("mid", n="xgn"), (None, "VSS")],
    "mid inverter": [("VIN", "VSS"), gate("mid", "xmi.xp", "xmi.xn"), ("mid_n", "mid_n")],
    # the mask's two NAND2s mirrored about their shared rails
    "mask": [("VIN", "tm_n"), gate("clkb", "xtm2.xpa", "xtm2.xna"), ("tm_n", "m1"), gate("tm", "xtm2.xpb", "xtm2.xnb"),
             ("VIN", "VSS"), gate("tm_n", "xtm1.xpb", "xtm1.xnb"), ("tm", "m"), gate("to_n", "xtm1.xpa", "xtm1.xna"),
             ("VIN", "tm")],
    # NAND2 and the NAND3 of the arm latch mirrored about their shared rails, then its second NAND2
    "arm latch": [("VIN", "arm_n"), gate("arm", "xar3.xpa", "xar3.xna"), ("arm_n", "m"),
                  gate("to_n", "xar3.xpb", "xar3.xnb"), ("VIN", "VSS"), gate("arm_n", "xar1.xpc", "xar1.xnc"),
                  ("ar_s", "m2", "link"), gate("tm_n", "xar1.xpb", "xar1.xnb"), ("VIN", "m1"),
                  gate("mid", "xar1.xpa", "xar1.xna"), ("ar_s", "ar_s", "row", "link")],
    "arm set": [("VIN", "arm"), gate("ar_s", "xar2.xpa", "xar2.xna", pin=False, row=True), ("arm", "m"),
                gate("arm_n", "xar2.xpb", "xar2.xnb"), ("VIN", "VSS")],
    # ccb = not (pha and (CLK and arm or CLK_CTL and to_n)); CLK_CTL's pull-down sits
    # with the driver, since no gate order serves both networks
    "controller gate": [("VIN", "VSS"), gate("arm", "xcp3", "xcn3"), ("cp1", "cn2"), gate("CLK", "xcp2", "xcn2"),
                        ("VIN", "cn1"), gate("mid_n", "xcp1", "xcn1"), ("ccb", "ccb"), gate("CLK_CTL", "xcp4"),
                        ("cp1", None), gate("to_n", "xcp5"), ("ccb", None)],
    "controller driver": [(None, "cn1"), gate("CLK_CTL", n="xcn4"), (None, "cn4"), gate("to_n", n="xcn5"),
                          ("VIN", "VSS"), gate("ccb", "xcbp/2", "xcbn/2"), ("CLK_CTL", "CLK_CTL"),
                          gate("ccb", "xcbp/2", "xcbn/2"), ("VIN", "VSS")],
    "timeout nor": [("to_n", "VSS"), gate("enb", "xtt2.xpb", "xtt2.xnb"), ("m", "to_n"),
                    gate("tap_t", "xtt2.xpa", "xtt2.xna", pin=False, row=True), ("VIN", "VSS")],
    # the tap and the precharge switch; the discharge switch apart, at the resistor's far end
    "timeout tap": [("tap_t", "tap_t", "row"), gate("ramp_t", "xtt1.xp", "xtt1.xn"), ("VIN", "VSS"),
                    gate("CLK", "xtp", above=True), ("ramp_t", None)],
    "timeout return": [(None, "ts"), gate("CLK", n="xtn"), (None, "VSS")],
}

# Resistors by name in the rows: the device, then its ends (ramp end first)
HOOKS = {"guard h resistor": ("xhr", "ramp_h", "hr"), "guard g resistor": ("xgr", "ramp_g", "gr")}
SERPENTINES = {"timeout resistor": ("xtr", "ramp_t", "ts")}
TIMEOUT_CAP = "xtc"

# Both guard resistors sit at the left end, mirror images of each other,
# each beside its ramp; the timeout resistor sits at the right end beside
# its tap. The guard latch, rearm gate, clock driver and NOR share the
# upper row, so done_n, clkb and gok stay inside it; the order keeps the
# loop's nets and the taps' outputs short for the least area.
LOWER = ["guard h resistor", "ramp h", "arm latch", "arm set", "mid inverter", "controller gate", "timeout return",
         "reset mirrored", "controller driver mirrored", "enable mirrored", "timeout nor", "timeout tap",
         "timeout resistor"]
UPPER = ["guard g resistor", "ramp g", "ramp g switch", "guard latch", "guard output",
         "guard output bar", "mask", "rearm", "clock driver", "outm input mirrored", "completion mirrored",
         "outp input mirrored", "up latch", "up driver mirrored"]

# The timeout tap and its NOR, kept beside the timeout resistor
TAIL = ("timeout nor", "timeout tap")

# First-metal tracks inside a row: one between the substrate tap and the
# NMOS pins, three over the PMOS. The resistors' heads block the lowest of
# those three, dm's link the other two over the NOR, and no track runs over a ramp's line or the timeout
# tap's raised gate pad.
IN_ROW = (530, 2780, 3250, 3720)
IN_ROW_BLOCKED = {"completion": (3250, 3720), "ramp h": (2780, 3250, 3720),
                  "ramp g": (2780, 3250, 3720), "timeout tap": (2780, 3250, 3720)}

# Well spacing between the rows, and the straps that join their rails
WELL_SPACE = 1270
SUPPLY_STRAP = 260


def read_schematic(path):
    """Every device of the timer subcircuit, its subcircuits flattened ("xup1.xpa"), with pins and sizes in nm."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = cells[words[1]] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    if "timer" not in cells:
        raise SystemExit(f"{path}: no timer subcircuit")

    def flatten(name, prefix, outside):
        devices = {}
        for words in cells[name]["lines"]:
            plain = [word for word in words if "=" not in word]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            nets = [outside.get(net, prefix + net if prefix else net) for net in plain[1:-1]]
            model = plain[-1]
            if model in cells:
                devices.update(flatten(model, prefix + plain[0] + ".", dict(zip(cells[model]["ports"], nets))))
                continue
            sizes = {}
            for key in ("w", "l"):
                if key in values:
                    try:
                        sizes[key] = round(float(values[key]) * 1000)
                    except ValueError:
                        raise SystemExit(f"{path}: {prefix + plain[0]} has {key}={values[key]}, not a plain number")
            devices[prefix + plain[0]] = {"model": model, "pins": nets, **sizes}
        return devices

    return flatten("timer", "", {})


class Schematic:
    """The schematic's devices, each handed out once to the drawing."""

    def __init__(self, path):
        self.path = path
        self.devices = read_schematic(path)
        self.drawn = {}

    def device(self, name, kind):
        device = self.devices.get(name)
        if device is None:
            raise SystemExit(f"{self.path}: no device {name}, which the timer layout draws")
        if kind not in device["model"]:
            raise SystemExit(f"{self.path}: {name} is a {device['model']}, the layout draws a {kind}")
        return device

    def take(self, name, kind, share=1.0):
        device = self.device(name, kind)
        self.drawn[name] = self.drawn.get(name, 0.0) + share
        return device

    def finger(self, reference, kind, net):
        """Width, length and threshold of one finger of a transistor, whose gate must be net."""
        name, _, count = reference.partition("/")
        count = int(count or 1)
        device = self.take(name, kind, 1.0 / count)
        if device["pins"][1] != net:
            raise SystemExit(f"{self.path}: {name}'s gate is {device['pins'][1]}, the layout draws {net}")
        width = device["w"] // count
        if width * count != device["w"] or width % 5:
            raise SystemExit(f"{self.path}: {name} (w = {device['w']} nm) does not split into {count} fingers "
                             "on the grid")
        return width, device["l"], device["model"].endswith("_lvt")

    def check(self):
        """Every device drawn exactly once."""
        missing = sorted(name for name in self.devices if abs(self.drawn.get(name, 0.0) - 1.0) > 1e-9)
        if missing:
            raise SystemExit(f"{self.path}: the timer layout draws these devices other than once: {', '.join(missing)}")


def resolve(schematic):
    """Fill every gate column of the islands with its sizes from the schematic."""
    for columns in ISLANDS.values():
        for item in columns:
            if not isinstance(item, dict):
                continue
            thresholds = set()
            for side, kind, limit in (("p", "pfet", P_MAX), ("n", "nfet", N_MAX)):
                reference = item["devices"][side]
                if reference is None:
                    item[side], item["l" + side] = 0, 0
                    continue
                width, length, lvt = schematic.finger(reference, kind, item["net"])
                if width > limit:
                    raise SystemExit(f"{reference} is {width} nm wide, over the row's {limit} nm")
                item[side], item["l" + side] = width, length
                thresholds.add(lvt)
            if len(thresholds) > 1:
                raise SystemExit(f"the gate column of {item['devices']} mixes threshold implants")
            item["lvt"] = thresholds == {True}
            item["l"] = max(item["lp"], item["ln"])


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
    if net in LINES:
        return "line"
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
    the pad row, on the lines and by poly bars.
    """
    pins, row, lines = wiring["pins"], wiring["row"], wiring["lines"]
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
        # A low-threshold gate keeps its implant clear of the next gate
        step = step or any(left and right and side["lvt"] for side in (left, right))
        # A pin on one side only needs the room just beside a gate that has a pin of its own;
        # local interconnect across the pad row always does, to clear the gate pads
        crosses = "row" in item or item[0] == item[1]
        column = "pin" in roles and "row" not in item
        crowded = any(isinstance(side, dict) and side["pin"] and side["pad"] and not side["above"]
                      and side["net"] not in LINES for side in (left, right))
        # A strap up to the VIN rail passes the pad of a gate contacted above the PMOS
        beside = roles[0] in ("rail", "pin") and any(isinstance(side, dict) and side["above"] for side in (left, right))
        if column and crowded or beside:
            width = PIN
        elif crosses and "pin" in roles:
            width = CROSS
        else:
            width = STEP if step else PLAIN
        places.append((x, x + width))
        x += width

    links = {}
    for i, item in enumerate(columns):
        x1, x2 = places[i]
        middle = (x1 + x2) // 2
        if isinstance(item, dict):
            # A pad above the PMOS clears the taller diffusion of the regions beside it
            if item["above"]:
                tallest = max(columns[j]["p"] for j in (i - 2, i, i + 2) if 0 <= j < len(columns))
                item["above_y"] = P_BOTTOM + tallest + 320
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
            if kind == "line":
                if side != LINES[net]:
                    raise ValueError(f"{net} has a region on the wrong side")
                cut(top, "mcon", middle, y)
                top.box("met1", middle - 160, y - 130, middle + 160, y + 130)
                lines.setdefault(net, []).append(middle)

    # Nets joined inside the island
    for (net, y), xs in links.items():
        top.box("met1", min(xs) - 160, y - 130, max(xs) + 160, y + 130)
    return x


def draw_gate(top, x, item, wiring):
    """Poly across whichever devices the gate has, each at its own length, and its pad in the pad row."""
    pins, row, lines = wiring["pins"], wiring["row"], wiring["lines"]
    half = item["l"] // 2
    for side in "pn":
        if not item[side]:
            continue
        z1, z2 = band(side, item[side])
        top.box("diff", x - half, z1, x + half, z2)
        length = item["l" + side]
        if side == "p" and item["above"] and not item["n"]:
            continue
        if side == "p":
            top.box("poly", x - length // 2, Y_PAD, x + length // 2, z2 + 130)
        else:
            top.box("poly", x - length // 2, z1 - 130, x + length // 2, Y_PAD)
    if item["lvt"]:
        y1 = N_TOP - item["n"] - LVTN if item["n"] else Y_PAD
        y2 = P_BOTTOM + item["p"] + LVTN if item["p"] else Y_PAD
        top.box("lvtn", x - half - LVTN, y1, x + half + LVTN, y2)
    if item["bar"]:
        wiring["bars"].setdefault(item["net"], []).append((x, item))
    if not item["pad"]:
        return
    if item["above"]:
        if not item["p"] or item["row"] or item["net"] in LINES:
            raise ValueError(f"a pad above the PMOS needs a PMOS and its own pin: {item['devices']}")
        y = item["above_y"]
        top.box("poly", x - item["lp"] // 2, P_BOTTOM - 130, x + item["lp"] // 2, y)
        pad(top, x, y, item["lp"])
        landing(top, x, y, item["net"])
        pins.append((item["net"], x, y))
        return
    pad(top, x, Y_PAD, item["l"])
    if item["net"] in LINES:
        cut(top, "mcon", x, Y_PAD)
        y = P_PIN if LINES[item["net"]] == "p" else N_PIN
        top.box("met1", x - 130, min(y, Y_PAD) - 170, x + 130, max(y, Y_PAD) + 170)
        lines.setdefault(item["net"], []).append(x)
    elif item["pin"]:
        landing(top, x, Y_PAD, item["net"])
        pins.append((item["net"], x, Y_PAD))
    if item["row"]:
        row.setdefault(item["net"], []).append((x, "gate"))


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
    """A resistor end: poly past the body and the long contact under local interconnect."""
    sign = -1 if down else 1
    y_end = y_body + sign * HEAD
    top.box("poly", x - 175, y_body, x + 175, y_end)
    top.box("licon", x - 95, y_body + sign * HEAD_CONTACT, x + 95, y_body)
    top.box("li", x - 175, y_end, x + 175, y_body - sign * 80)


def resistor_marks(top, x1, y1, x2, y2):
    """Implant, nitride cut and resistor marker around a resistor's poly box."""
    top.box("psdm", x1 - 110, y1 - 110, x2 + 110, y2 + 110)
    top.box("npc", x1 - 95, y1 - 95, x2 + 95, y2 + 95)
    top.box("rpm", x1 - 200, y1 - 200, x2 + 200, y2 + 200)


def hook(top, x_inner, length):
    """A guard resistor: two columns rising from a hairpin along the row's outer edge to heads beside the row.

    The inner column at x_inner carries the ramp end, the outer one the
    switch end. Returns the right end of the hairpin.
    """
    x_outer = x_inner - FINGER_PITCH
    # The drawn centre line, less CORNER at each of the four bends, is the schematic's length
    reach = (length + 4 * CORNER - 2 * HOOK_BODY_TOP + 2 * HOOK_OUTER + x_inner + x_outer) / 2
    x_far = int(round(reach / 5.0)) * 5
    if x_far < x_inner + FINGER_PITCH:
        raise SystemExit(f"a guard resistor of {length} nm is too short for its hairpin")
    half = RESISTOR_W // 2
    shapes = [
        (x_inner - half, HOOK_INNER - half, x_inner + half, HOOK_BODY_TOP),
        (x_inner - half, HOOK_INNER - half, x_far + half, HOOK_INNER + half),
        (x_far - half, HOOK_OUTER - half, x_far + half, HOOK_INNER + half),
        (x_outer - half, HOOK_OUTER - half, x_far + half, HOOK_OUTER + half),
        (x_outer - half, HOOK_OUTER - half, x_outer + half, HOOK_BODY_TOP),
    ]
    for shape in shapes:
        top.box("poly", *shape)
        top.box("polyres", *shape)
    for x in (x_inner, x_outer):
        head(top, x, HOOK_BODY_TOP, False)

    # Ends: the ramp at its line's height, the switch end at the NMOS pins'
    for x, y in ((x_inner, P_PIN), (x_outer, N_PIN)):
        cut(top, "mcon", x, y)
        top.box("met1", x - 130, y - 160, x + 130, y + 160)

    resistor_marks(top, x_outer - half, HOOK_OUTER - half, x_far + half, HOOK_INNER + half)
    resistor_marks(top, x_outer - half, HOOK_OUTER - half, x_inner + half, HOOK_BODY_TOP + HEAD)
    # The column's implant reaches the row's, so the two merge with no narrow gap
    top.box("psdm", x_inner + half, HOOK_OUTER - half - 110, x_inner + HOOK_CLEAR - IMPLANT, HOOK_BODY_TOP + HEAD + 110)
    top.box("psdm", x_outer - half - 110, HOOK_INNER, x_far + half + 110, 0)
    return x_far + half


def serpentine(top, columns, body, first=HEAD_PIN):
    """Fingers on the given columns, joined by bends at alternate ends, both ends at the bottom.

    The first end is contacted at height first, the last one at HEAD_PIN.
    """
    y_top = BODY_LOW + body
    for i, column in enumerate(columns):
        for layer in ("poly", "polyres"):
            top.box(layer, column - 175, BODY_LOW, column + 175, y_top)
            if i < len(columns) - 1:
                y = y_top if i % 2 == 0 else BODY_LOW - RESISTOR_W
                top.box(layer, column - 175, y, column + FINGER_PITCH + 175, y + RESISTOR_W)
    for column, y in ((columns[0], first), (columns[-1], HEAD_PIN)):
        head(top, column, BODY_LOW, True)
        cut(top, "mcon", column, y)
        top.box("met1", column - 130, y - 180, column + 130, min(y + 180, BODY_LOW + 80))


def resistor(top, x, length, top_limit):
    """A serpentine below top_limit, every end at the bottom, with a two-finger dummy on its far side.

    The ramp end's side has no dummy, so the ramp's line reaches its end
    across nothing. Returns the finger centres; the last two are the dummy.
    """
    fingers = 2
    while BODY_LOW + (length - (fingers - 1) * FINGER_PITCH) / fingers + RESISTOR_W > top_limit:
        fingers += 2
    body = round((length - (fingers - 1) * FINGER_PITCH) / fingers / 5) * 5
    columns = [x + 175 + i * FINGER_PITCH for i in range(fingers + 2)]
    # The ramp end meets its line where the line passes
    serpentine(top, columns[:-2], body, P_PIN)
    serpentine(top, columns[-2:], body)

    # Both ends of the dummy go down to the VSS rail in second metal
    for column in columns[-2:]:
        for y in (0, HEAD_PIN):
            cut(top, "via1", column, y)
        top.box("met2", column - 130, -160, column + 130, HEAD_PIN + 160)

    # Implants over the whole block, the p implant down to the substrate tap's
    x1, x2 = columns[0] - 175, columns[-1] + 175
    y2 = BODY_LOW + body + RESISTOR_W
    resistor_marks(top, x1, HEAD_LOW, x2, y2)
    top.box("psdm", x1 - 110, 0, x2 + 110, HEAD_LOW)
    return columns


def line(top, net, xs, x_end):
    """A net's thin first-metal line through its regions and gates to the resistor end beside them."""
    y = P_PIN if LINES[net] == "p" else N_PIN
    top.wire("met1", min(xs + [x_end]), y, max(xs + [x_end]), y, WIRE)


def capacitor(top, x0, y_ramp, side, y_vss):
    """The timeout MIM from x0, above the ramp line between the timeout tap and its resistor.

    Its top plate comes down to the ramp line; its bottom plate goes up to
    the upper row's VSS rail at y_vss, clear of the line.
    """
    x_tie = x0 + 200
    for metal, via in (("met1", "via1"), ("met2", "via2"), ("met3", "via3")):
        top.square(metal, x_tie, y_ramp, 400)
        cut(top, via, x_tie, y_ramp)
    top.box("met3", x_tie - 200, y_ramp - 200, x_tie + 200, y_ramp + 400)
    top.box("met4", x_tie - 200, y_ramp - 200, x_tie + 200, y_ramp + 400)
    # The bottom plate keeps 1.2 um from the tie's third metal
    y0 = y_ramp + 400 + 1340 + 100
    top.box("capm", x0, y0, x0 + side, y0 + side)
    top.box("met3", x0 - 140, y0 - 140, x0 + side + 140, y0 + side + 700)
    x_vss, tie = snap(x0 + side / 2), y0 + side + 440
    top.square("met2", x_vss, tie, 600)
    cut(top, "via2", x_vss, tie)
    top.box("met2", x_vss - 130, tie, x_vss + 130, y_vss + 160)
    cut(top, "via1", x_vss, y_vss)

    # The electrode is capm itself: fourth metal over all of it only adds what the extraction counts as
    # wiring, so it covers the one via and runs down to the tie
    x_via, y_via = snap(x0 + side / 2), snap(y0 + side / 2)
    cut(top, "via3", x_via, y_via)
    top.box("met4", x_tie - 150, y_via - 165, x_via + 165, y_via + 165)
    top.box("met4", x_tie - 150, y_ramp, x_tie + 150, y_via)
    return x_vss


def columns_clash(first, second):
    """Two second-metal columns, (x, y1, y2) with y1 below y2, too close to pass."""
    (x1, low1, high1), (x2, low2, high2) = first, second
    if abs(x1 - x2) >= COLUMN_PITCH:
        return False
    return low1 - 160 < high2 + 160 + 140 and low2 - 160 < high1 + 160 + 140


def route(lower, upper, height_of):
    """Give every net with two or more pins a first-metal trunk and a second-metal column from each pin to it.

    A net with its pins in one row takes a free track inside that row where
    one has room; the others take channel tracks. A channel net whose pin
    in the lower row lies within a column pitch of another net's pin in the
    upper row must run below that net, and the channel is filled from the
    bottom track up, left edge first, under those constraints. A net caught
    in a cycle of them runs as two trunks, one for each row's pins, joined
    by a jog. Returns the nets' points (a split net as NET/lower and
    NET/upper), their trunks (track index, x1, x2), the tracks, the
    distance between the rows and the jogs (x, y1, y2).
    """
    rows = {"lower": lower["pins"], "upper": upper["pins"]}
    nets = {}
    for side, pins in rows.items():
        for net, x, y in pins:
            nets.setdefault(net, []).append((side, x, y))
    lone = [(side, x, y) for points in nets.values() if len(points) == 1 for side, x, y in points]
    nets = {net: points for net, points in nets.items() if len(points) > 1}

    # Row-local nets on their row's tracks: a resistor's far end first, since
    # only the track under the substrate tap passes below the resistor, then
    # the longest first
    local, channel = {}, []
    in_row = {"lower": trunks_of(lower), "upper": trunks_of(upper)}
    used = {"lower": [[] for _ in IN_ROW], "upper": [[] for _ in IN_ROW]}
    columns = {"lower": [(x, y, y) for side, x, y in lone if side == "lower"],
               "upper": [(x, y, y) for side, x, y in lone if side == "upper"]}
    order = sorted(nets, key=lambda net: (all(y != HEAD_PIN for _, _, y in nets[net]),
                                          min(x for _, x, _ in nets[net]) - max(x for _, x, _ in nets[net])))
    for net in order:
        sides = {side for side, _, _ in nets[net]}
        under = any(y == HEAD_PIN for _, _, y in nets[net])
        if len(sides) > 1 and under:
            raise SystemExit(f"timer: {net} runs from a resistor end to the other row; keep its islands in the row")
        if len(sides) > 1:
            channel.append(net)
            continue
        side = sides.pop()
        x1, x2 = min(x for _, x, _ in nets[net]), max(x for _, x, _ in nets[net])
        best = None
        for index, trunk in enumerate(in_row[side]):
            if under and index:
                continue
            if any(x1 < b + 470 and a < x2 + 470 for a, b in used[side][index] + trunk["blocked"]):
                continue
            mine = [(x, min(y, trunk["y"]), max(y, trunk["y"])) for _, x, y in nets[net]]
            if any(columns_clash(column, other) for column in mine for other in columns[side]):
                continue
            cost = sum(high - low for _, low, high in mine)
            if best is None or cost < best[0]:
                best = (cost, index, mine)
        if best is None and under:
            raise SystemExit(f"timer: {net} finds no room on the track below its resistor")
        if best is None:
            channel.append(net)
            continue
        _, index, mine = best
        local[net] = (side, index, x1, x2)
        used[side][index].append((x1, x2))
        columns[side].extend(mine)

    # Channel nets: which must run below which. A net caught in a cycle of
    # these is split into a lower and an upper trunk, joined by a jog whose
    # place both halves reserve in both rows, so every other net's column
    # there ends short of it.
    virtual, parts_of = {net: [] for net in channel}, {net: net for net in channel}

    def span(net):
        xs = [x for _, x, _ in nets[net]] + virtual[net]
        return min(xs), max(xs)

    def constraints():
        ends = {net: ([x for side, x, _ in nets[net] if side == "lower"] + virtual[net],
                      [x for side, x, _ in nets[net] if side == "upper"] + virtual[net]) for net in channel}
        below = {net: set() for net in channel}
        for a in channel:
            for b in channel:
                if parts_of[a] != parts_of[b] and any(abs(xa - xb) < COLUMN_PITCH for xa in ends[a][0]
                                                      for xb in ends[b][1]):
                    below[b].add(a)
        return below

    split = {}
    below = constraints()
    while True:
        cycle = find_cycle(below)
        if not cycle:
            break
        done = False
        for net in sorted(cycle, key=lambda name: span(name)[1] - span(name)[0]):
            if "/" in net:
                continue
            low, high = f"{net}/lower", f"{net}/upper"
            points = nets.pop(net)
            channel.remove(net)
            for part, side in ((low, "lower"), (high, "upper")):
                nets[part] = [point for point in points if point[0] == side]
                channel.append(part)
                parts_of[part] = net
            x1, x2 = min(x for _, x, _ in points), max(x for _, x, _ in points)
            left = min(x for members in nets.values() for _, x, _ in members)
            right = max(x for members in nets.values() for _, x, _ in members)
            # The net's own pins first, then the places that add the least trunk
            places = sorted({x for _, x, _ in points}) + sorted(range(left, right + 1, 10),
                                                                 key=lambda x: max(0, x1 - x, x - x2))
            for x in places:
                # A jog beside one of the net's own columns would merge their vias
                if any(0 < abs(x - px) < COLUMN_PITCH for _, px, _ in points):
                    continue
                virtual[low], virtual[high] = [x], [x]
                trial = constraints()
                if net not in [parts_of[other] for other in (find_cycle(trial) or [])]:
                    split[net] = (low, high, x)
                    below, done = trial, True
                    break
            if done:
                break
            for part in (low, high):
                del nets[part], virtual[part], parts_of[part]
                channel.remove(part)
            nets[net] = points
            channel.append(net)
        if not done:
            raise SystemExit(f"timer: the channel nets {', '.join(cycle)} wait on each other; move an island")

    tracks, placed_on, remaining = [], {}, list(channel)
    while remaining:
        ready = sorted((net for net in remaining if all(other in placed_on for other in below[net])),
                       key=lambda net: span(net)[0])
        track, right = [], None
        for net in ready:
            if right is not None and span(net)[0] < right + 470:
                continue
            track.append(net)
            right = span(net)[1]
        for net in track:
            placed_on[net] = len(tracks)
            remaining.remove(net)
        tracks.append(track)
    jogs = {net: (x, min(placed_on[low], placed_on[high]), max(placed_on[low], placed_on[high]))
            for net, (low, high, x) in split.items()}
    reach = {net: span(net) for net in channel}

    # Tracks: channel from the bottom, then each row's own
    height = height_of(len(tracks))
    trunks = [{"y": TRACK0 + k * PITCH} for k in range(len(tracks))]
    base = {"lower": len(trunks)}
    trunks += [{"y": y} for y in IN_ROW]
    base["upper"] = len(trunks)
    trunks += [{"y": height - y} for y in IN_ROW]
    placed, points = {}, {}
    for net, members in nets.items():
        points[net] = [(x, height - y if side == "upper" else y) for side, x, y in members]
        if net in local:
            side, index, x1, x2 = local[net]
            placed[net] = (base[side] + index, x1, x2)
        else:
            placed[net] = (placed_on[net], *reach[net])
    joins = [(x, trunks[bottom]["y"], trunks[top]["y"]) for x, bottom, top in jogs.values()]
    return points, placed, trunks, height, joins


def find_cycle(below):
    """A list of nets that each must run below the next, round to the first, or None."""
    state, stack = {}, []

    def visit(net):
        state[net] = "open"
        stack.append(net)
        for other in below[net]:
            if state.get(other) == "open":
                return stack[stack.index(other):]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        stack.pop()
        state[net] = "done"
        return None

    for net in below:
        if net not in state:
            found = visit(net)
            if found:
                return found
    return None


def draw_routes(top, nets, placed, trunks):
    """Trunks in first metal, columns in second, and the middle of each trunk for labels."""
    middles = {}
    for net, (index, x1, x2) in placed.items():
        y = trunks[index]["y"]
        top.wire("met1", x1, y, x2, y, WIRE)
        # Pads closer than the metal spacing would leave a notch: draw them as one
        for metal, half, height in (("met1", 160, 130), ("met2", 130, 160)):
            pads = []
            for x in sorted(x for x, _ in nets[net]):
                if pads and x - half - pads[-1][1] < 140:
                    pads[-1][1] = x + half
                else:
                    pads.append([x - half, x + half])
            for a, b in pads:
                top.box(metal, a, y - height, b, y + height)
        vias = []
        for x, py in nets[net]:
            top.wire("met2", x, py, x, y, WIRE)
            # Columns from both rows can meet the trunk a few nanometres apart; one via serves both
            if all(abs(x - other) >= 300 for other in vias):
                cut(top, "via1", x, y)
                vias.append(x)
        middles[net] = ((x1 + x2) // 2, y)
    return middles


def columns_of(name):
    """An island's columns; "mirrored" after its name draws it right to left."""
    if name.endswith(" mirrored"):
        return ISLANDS[name[:-len(" mirrored")]][::-1]
    return ISLANDS[name]


def draw_row(top, order, schematic, after=0, top_limit=None, mim_side=0):
    """Islands and resistors left to right, the first island at x = 0, with their substrate tap and joins.

    The islands of TAIL move right as far as the other row's end (after),
    so the timeout tap stays beside its resistor; top_limit gives the
    highest poly of the timeout resistor for its left edge. Returns the
    wiring, with the pins in this row's own coordinates, and the runs of
    islands.
    """
    wiring = {"pins": [], "row": {}, "lines": {}, "bars": {}, "islands": {}, "resistors": [], "ends": {}}
    pins, row, lines, ends = wiring["pins"], wiring["row"], wiring["lines"], wiring["ends"]
    scratch = {"pins": [], "row": {}, "lines": {}, "bars": {}}
    tail = sum(island(Drawing("tail"), 0, columns_of(name), scratch) + ISLAND_GAP for name in order if name in TAIL)

    # Islands in runs, a guard resistor before them and the timeout resistor after
    edge, start = -ISLAND_GAP, 0
    runs = []
    for name in order:
        if name == TAIL[0]:
            edge = max(edge, after - tail)
        if name in HOOKS:
            device, ramp, low = HOOKS[name]
            resistor_device = schematic.take(device, "res_high_po")
            if {resistor_device["pins"][0], resistor_device["pins"][1]} != {ramp, low}:
                raise SystemExit(f"{schematic.path}: {device} joins {resistor_device['pins'][:2]}, "
                                 f"the layout draws {ramp} and {low}")
            if resistor_device["w"] != RESISTOR_W:
                raise SystemExit(f"{schematic.path}: {device} is {resistor_device['w']} nm wide, the layout draws "
                                 f"{RESISTOR_W} nm")
            x_inner = -HOOK_CLEAR
            right = hook(top, x_inner, resistor_device["l"])
            ends[ramp], ends[low] = x_inner, x_inner - FINGER_PITCH
            wiring["hook"] = (x_inner - FINGER_PITCH - 175, right)
            continue
        if name in SERPENTINES:
            runs.append((start, edge))
            device, ramp, low = SERPENTINES[name]
            resistor_device = schematic.take(device, "res_high_po")
            if {resistor_device["pins"][0], resistor_device["pins"][1]} != {ramp, low}:
                raise SystemExit(f"{schematic.path}: {device} joins {resistor_device['pins'][:2]}, "
                                 f"the layout draws {ramp} and {low}")
            if resistor_device["w"] != RESISTOR_W:
                raise SystemExit(f"{schematic.path}: {device} is {resistor_device['w']} nm wide, the layout draws "
                                 f"{RESISTOR_W} nm")
            # Room for the timeout MIM between the tap and the resistor, clear of the row's well
            wiring["mim"] = max(edge, after) + WELL + 120
            x = wiring["mim"] + mim_side + 300
            columns = resistor(top, x, resistor_device["l"], top_limit(x))
            ends[ramp] = columns[0]
            ends[low] = columns[-3]
            wiring["resistors"].append((columns[0] - 175, columns[-1] + 175))
            for column, net in ((columns[0], ramp), (columns[-3], low)):
                if net not in LINES:
                    cut(top, "via1", column, HEAD_PIN)
                    top.box("met2", column - 130, HEAD_PIN - 160, column + 130, HEAD_PIN + 160)
                    pins.append((net, column, HEAD_PIN))
            edge, start = columns[-1] + 175 + ISLAND_GAP, None
            continue
        if start is None:
            start = edge + ISLAND_GAP
        left = edge + ISLAND_GAP
        edge = island(top, left, columns_of(name), wiring)
        wiring["islands"][name] = (left, edge)
    runs.append((start, edge))
    runs = [(a, b) for a, b in runs if a is not None and b > a]
    for a, b in runs:
        segment(top, a, b)

    # Substrate tap along the row, its rail on to the end
    right = max([edge] + [b for _, b in wiring["resistors"]])
    for x, y in tap_strip(top, "p", 0, -205, right, 205):
        cut(top, "mcon", x, y)
    top.box("li", 0, -85, right, 85)
    top.wire("met1", 0, 0, right, 0, 480)

    # Pad-row joins and poly bars, then each line to its resistor end
    for net, places in row.items():
        xs = [x for x, _ in places]
        top.box("li", min(xs) - 85, Y_PAD - 85, max(xs) + 85, Y_PAD + 85)
    for net, gates in wiring["bars"].items():
        xs = [x for x, _ in gates]
        top.box("poly", min(xs) - 75, BAR, max(xs) + 75, BAR + 150)
        for x, item in gates:
            reach = N_TOP - item["n"] if item["n"] else Y_PAD - 165
            top.box("poly", x - item["ln"] // 2, BAR, x + item["ln"] // 2, reach)
    for net, xs in lines.items():
        if net not in ends:
            raise SystemExit(f"{net} has a line in the row but no resistor end")
        line(top, net, xs, ends[net])
    wiring["runs"] = runs
    wiring["right"] = right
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
            blocked += wiring["resistors"]
        for name, span in wiring["islands"].items():
            if y in IN_ROW_BLOCKED.get(name.removesuffix(" mirrored"), ()):
                blocked.append(span)
        trunks.append({"y": flip - y if flip else y, "blocked": blocked})
    return trunks


def build(path):
    schematic = Schematic(SCHEMATIC)
    resolve(schematic)
    top = Drawing("timer")

    # The two rows' wells keep their spacing; the channel's tracks may part them further
    least = 2 * (Y_VIN + 205 + WELL) + WELL_SPACE

    def height_of(count):
        return -(-max(least, 2 * TRACK0 + (count - 1) * PITCH) // 10) * 10

    # The timeout resistor rises into the guard resistors' band where the upper hairpin leaves it
    # room (marker spacing), and otherwise stops at poly-resistor spacing below it
    def timeout_top(height, upper):
        return lambda x: (height + 205 if x - 200 < upper["hook"][1] + 200 + 840
                          else height - HOOK_OUTER + 175 - 200)

    cap = schematic.take(TIMEOUT_CAP, "cap_mim")
    if cap["pins"][0] != "ramp_t":
        raise SystemExit(f"{schematic.path}: {TIMEOUT_CAP}'s top plate is {cap['pins'][0]}, the layout draws ramp_t")
    if cap["w"] != cap["l"]:
        raise SystemExit(f"{schematic.path}: {TIMEOUT_CAP} is not square")

    # Place and route until the rows' distance settles, since the timeout resistor's fingers follow it
    print("timer: placing and routing the rows")
    height = least
    for attempt in range(4):
        upper = draw_row(Drawing("scratch"), UPPER, Schematic(SCHEMATIC))
        upper_end = upper["runs"][-1][1]
        lower = draw_row(Drawing("scratch"), LOWER, Schematic(SCHEMATIC), after=upper_end,
                         top_limit=timeout_top(height, upper), mim_side=cap["w"])
        nets, placed, trunks, routed, joins = route(lower, upper, height_of)
        if routed == height:
            break
        height = routed
    else:
        raise SystemExit("timer: the rows' distance does not settle")
    print(f"timer: {len(trunks) - 2 * len(IN_ROW)} channel tracks, rows {height / 1000:.2f} um apart")

    # Both rows for real, the upper one mirrored over the channel
    print("timer: drawing the rows and the resistors")
    flipped = Flipped(top, height)
    upper = draw_row(flipped, UPPER, schematic)
    lower = draw_row(top, LOWER, schematic, after=upper_end, top_limit=timeout_top(height, upper),
                     mim_side=cap["w"])
    x_plate = capacitor(top, lower["mim"], P_PIN, cap["w"], height)
    flipped.wire("met1", upper["right"], 0, x_plate + 130, 0, 480)
    schematic.check()

    # Supply straps between the routes' columns, from the rows' ends leftward
    # and clear of the lines: VIN across the channel, VSS from rail to rail
    pins = lower["pins"] + [(net, x, height - y) for net, x, y in upper["pins"]]
    columns = [(x, min(y, trunks[placed[net][0]]["y"]), max(y, trunks[placed[net][0]]["y"]))
               for net, points in nets.items() for x, y in points] + joins + [(x, y, y) for _, x, y in pins]
    quiet = [(min(xs + [row["ends"][net]]) - 400, max(xs + [row["ends"][net]]) + 400)
             for row in (lower, upper) for net, xs in row["lines"].items()]
    row_end = min(lower["runs"][-1][1], upper["runs"][-1][1])

    def slot(y1, y2):
        for x in range(row_end - 300, 300, -10):
            if not any(a < x < b for a, b in quiet) and not any(columns_clash((x, y1, y2), c) for c in columns):
                columns.append((x, y1, y2))
                return x
        raise SystemExit("timer: no slot for a supply strap between the routes")

    x_vin = slot(Y_VIN, height - Y_VIN)
    x_vss = slot(0, height)
    top.wire("met1", 0, Y_VIN, lower["runs"][-1][1], Y_VIN, 480)
    flipped.wire("met1", 0, Y_VIN, upper["runs"][-1][1], Y_VIN, 480)
    supply_strap(top, x_vin, Y_VIN, height - Y_VIN)
    supply_strap(top, x_vss, 0, height)

    print("timer: drawing the routes")
    middles = draw_routes(top, nets, placed, trunks)
    for x, y1, y2 in joins:
        for y in (y1, y2):
            top.box("met1", x - 160, y - 130, x + 160, y + 130)
            cut(top, "via1", x, y)
            top.box("met2", x - 130, y - 160, x + 130, y + 160)
        top.wire("met2", x, y1, x, y2, WIRE)
    singles = {net: (x, y) for net, x, y in pins}
    for net in PORTS + PROBED:
        x, y = middles.get(net, middles.get(net + "/lower", singles.get(net, (None, None))))
        if x is None:
            raise SystemExit(f"timer: {net} has no pin to label")
        top.label("met1", net, x, y)
    top.label("met1", "VSS", 0, 0)
    top.label("met1", "VIN", 0, Y_VIN)

    top.finish(path, "timer")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/timer.gds")
