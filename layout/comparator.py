# Comparator layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import IMPLANT, LVTN, PAD_GAP, SD, WELL, Drawing, cut, island, mim, pad, stack, strap, tap_strip  # noqa: E402

# Input quad, lower row: tail | dummy | A A | B B | dummy | tail
PAIR_L, PAIR_W = 500, 1000
PAIR_X, PAIR_Y = -2655, -2200
GATE_TRACK = -3000
INP_LOOP, INM_LOOP = -3400, -4000     # left-hand columns joining the two halves of INP and INM
INPUT_BRIDGE = 3400
DI_NEAR, DI_FAR = -450, -1050         # the quad's drain pieces beside the tail line

# Tail finger beside the quad, one per half
TAIL_X, TAIL_W = 2955, 420

# Precharge beside the tail finger, one per half
PRE_X, PRE_Y, PRE_W = 4300, -1400, 1000
PRE_TAP = (5390, 5690)

# Di pull-down beside the latch, one per half
PULL_X, PULL_Y, PULL_W = 6320, -2400, 750

# Latch, centred on LATCH_X: dummy | B | A | dummy in each half, NMOS row by
# the axis and PMOS row outside it, sharing their gates
LATCH_X = 9305
LN_Y, LN_W = -1900, 1500
LP_Y, LP_W = -4460, 1250
BRANCH_M, BRANCH_P = -2285, -2825     # cross-coupling branches between the NMOS and PMOS rows
CONTACT = 125                         # the branches' contacts, either side of the centre line
DRAIN = 280
TOP_TRACK, CLKB_TRACK = -5210, -5860
LTAIL_Y = -7245
WELL_RAIL = -7810
SUB_RAIL = -4300
OUTM_X, OUTP_X = LATCH_X - 800, LATCH_X + 800   # apart, to keep the two crossovers' coupling low

# Supply columns and the clock buffer
VIN_X = 5540
VSS_X = 6150
TOP_X = LATCH_X + 1790                # joins the latch tail node of the two halves
BUFFER_X = LATCH_X + 2070
CLKB_X = BUFFER_X + 645
CLK_DROP = 3950
CLK_RISE = BUFFER_X + 200
RIGHT = BUFFER_X + 900

# Reference capacitors
CAP, CAP_GAP, CAP_RIGHT, PLATE = 25000, 1000, -6700, 700
PLATE_TIE = -6300


def quad(drawing):
    """Lower row of the input pair: drains to their pieces by the axis, gates to the gate track."""
    regions, gates, (low, high) = island(drawing, PAIR_X, PAIR_Y, PAIR_W, PAIR_L, 6)
    for x in (regions[0], regions[1], regions[3], regions[5], regions[6]):
        strap(drawing, x, low - 80, 85)
    strap(drawing, regions[2], low - 80, DI_NEAR + 130)
    cut(drawing, "mcon", regions[2], DI_NEAR)
    strap(drawing, regions[4], low - 80, DI_FAR + 130)
    cut(drawing, "mcon", regions[4], DI_FAR)

    # Dummies run to their pads on the axis
    for x in (gates[0], gates[5]):
        drawing.box("poly", x - PAIR_L // 2, PAIR_Y + PAIR_W, x + PAIR_L // 2, 165)

    # Input gates to the gate track below
    centre = PAIR_Y - PAD_GAP - 165
    for x in gates[1:5]:
        drawing.box("poly", x - PAIR_L // 2, centre, x + PAIR_L // 2, PAIR_Y)
        pad(drawing, x, centre, PAIR_L)
        strap(drawing, x, GATE_TRACK - 130, centre)
        cut(drawing, "mcon", x, GATE_TRACK)
    drawing.box("met1", gates[1] - 145, GATE_TRACK - 130, gates[2] + 145, GATE_TRACK + 130)
    drawing.box("met1", gates[3] - 145, GATE_TRACK - 130, gates[4] + 145, GATE_TRACK + 130)
    return regions[4]


def half(drawing):
    """The lower half."""
    quad_drain = quad(drawing)

    # Tail finger: tail | CLK | VSS
    regions, gates, (low, high) = island(drawing, TAIL_X, PAIR_Y + PAIR_W - TAIL_W, TAIL_W, 150, 1)
    strap(drawing, regions[0], low - 80, 85)
    strap(drawing, regions[1], high + 80, SUB_RAIL)
    drawing.box("poly", gates[0] - 75, PAIR_Y + PAIR_W, gates[0] + 75, 165)
    drawing.box("nsdm", PAIR_X - IMPLANT, PAIR_Y - IMPLANT, TAIL_X + 810 + IMPLANT, PAIR_Y + PAIR_W + IMPLANT)

    # Precharge: Di | CLK | VIN, its gate and source running to the axis
    regions, gates, (low, high) = island(drawing, PRE_X, PRE_Y, PRE_W, 150, 1)
    pre_drain = regions[0]
    strap(drawing, pre_drain, low - 80, high + 80)
    strap(drawing, regions[1], low - 80, 85)
    drawing.box("poly", gates[0] - 75, PRE_Y + PRE_W, gates[0] + 75, 165)
    drawing.box("psdm", PRE_X - IMPLANT, PRE_Y - IMPLANT, PRE_X + 810 + IMPLANT, PRE_Y + PRE_W + IMPLANT)
    cut(drawing, "mcon", pre_drain, DI_FAR)

    # Di pull-down: VSS | Di | OUT | Di | VSS, sources to VSS on the axis, gates
    # joined by a bar above; two fingers share one drain to halve its junction
    regions, gates, (low, high) = island(drawing, PULL_X, PULL_Y, PULL_W, 150, 2, [SD, DRAIN, SD])
    pull_drain = regions[1]
    pull_pad = PULL_Y + PULL_W + PAD_GAP + 165
    for x in gates:
        drawing.box("poly", x - 75, PULL_Y + PULL_W, x + 75, pull_pad)
    drawing.box("poly", gates[0] - 75, pull_pad - 165, gates[1] + 75, pull_pad + 165)
    pad(drawing, pull_drain, pull_pad, 150)
    strap(drawing, pull_drain, pull_pad, DI_FAR + 85)
    for x in (regions[0], regions[2]):
        strap(drawing, x, low - 80, 85)
    strap(drawing, pull_drain, BRANCH_M - 85, high + 80)
    pull_right = PULL_X + 2 * SD + DRAIN + 300
    drawing.box("nsdm", PULL_X - IMPLANT, PULL_Y - IMPLANT, pull_right + IMPLANT, PULL_Y + PULL_W + IMPLANT)
    # Bridge this implant to the latch's, so the two merge with no narrow gap or neck
    drawing.box("nsdm", pull_right, LN_Y - IMPLANT, LATCH_X - 1430 + 130, PULL_Y + PULL_W + IMPLANT)

    # Di from the quad past the precharge to the pull-down's gates
    cut(drawing, "mcon", pull_drain, DI_FAR)
    drawing.wire("met1", quad_drain - 145, DI_FAR, pull_drain + 145, DI_FAR, 260)

    # Latch rows: dummy, B | A, dummy in two islands, NMOS and PMOS sharing
    # their gates. The drains are only as wide as their contacts need, to
    # keep the outputs' junctions small.
    left, right = [SD, SD, DRAIN], [DRAIN, SD, SD]
    right_x = LATCH_X + 200
    # The rows' outer edges, from which the implants and the threshold layer are drawn
    x1, x2 = LATCH_X - 1430, right_x + sum(right) + 2 * 150
    ln_left, ln_left_gates, (ln_low, ln_high) = island(drawing, x1, LN_Y, LN_W, 150, 2, left)
    ln_right, ln_right_gates, _ = island(drawing, right_x, LN_Y, LN_W, 150, 2, right)
    island(drawing, x1, LP_Y, LP_W, 150, 2, left)
    _, _, (lp_low, lp_high) = island(drawing, right_x, LP_Y, LP_W, 150, 2, right)
    sources = [ln_left[0], ln_left[1], ln_right[1], ln_right[2]]
    dummies = [ln_left_gates[0], ln_right_gates[1]]
    gate_b, gate_a = ln_left_gates[1], ln_right_gates[0]
    drain_left, drain_right = ln_left[2], ln_right[0]

    # NMOS sources and dummies run to VSS on the axis
    for x in sources:
        strap(drawing, x, ln_low - 80, 85)
    for x in dummies:
        drawing.box("poly", x - 75, LN_Y + LN_W, x + 75, 165)

    # Shared gates, drains joined across the gap. Each gate's poly branches
    # across the gap to a contact beside the other device's drain, so the
    # cross-coupling takes no metal.
    for x in (gate_a, gate_b):
        drawing.box("poly", x - 75, LP_Y + LP_W, x + 75, LN_Y)
    for x in (drain_left, drain_right):
        strap(drawing, x, lp_low - 80, ln_high + 80)
    for gate, drain, level, side in ((gate_a, drain_left, BRANCH_M, -1), (gate_b, drain_right, BRANCH_P, 1)):
        contact = LATCH_X + side * CONTACT
        drawing.box("poly", min(gate - 75, contact - 135), level - 75, max(gate + 75, contact + 135), level + 75)
        pad(drawing, contact, level, 150)
        drawing.box("li", min(contact, drain), level - 165, max(contact, drain), level + 165)
        cut(drawing, "mcon", contact, level)
    # One nitride cut over both contacts, which sit closer than its spacing
    drawing.box("npc", LATCH_X - CONTACT - 185, BRANCH_P - 185, LATCH_X + CONTACT + 185, BRANCH_M + 185)

    # The pull-down drives this half's near branch: OUTM here, OUTP in the upper half
    cut(drawing, "mcon", pull_drain, BRANCH_M)
    drawing.wire("met1", pull_drain - 145, BRANCH_M, LATCH_X - CONTACT + 145, BRANCH_M, 260)

    # PMOS sources run out to the latch tail's track. The PMOS dummies and
    # their outer regions sit on VIN, which keeps their junctions off the
    # latch tail node; the schematic lists them as off devices.
    pad_y = LP_Y - PAD_GAP - 165
    for x, outer, side in ((dummies[0], sources[0], -1), (dummies[1], sources[3], 1)):
        drawing.box("poly", x - 75, pad_y, x + 75, LP_Y)
        contact = pad(drawing, x, pad_y, 150, side * 120)
        drawing.box("li", min(outer, contact) - 85, pad_y - 165, max(outer, contact) + 85, pad_y + 165)
        strap(drawing, outer, lp_high + 80, WELL_RAIL)
    for x in (sources[1], sources[2]):
        strap(drawing, x, lp_high + 80, TOP_TRACK - 130)
        cut(drawing, "mcon", x, TOP_TRACK)
    drawing.wire("met1", sources[1] - 145, TOP_TRACK, TOP_X + 200, TOP_TRACK, 260)

    # Implants and threshold over the latch rows
    drawing.box("nsdm", x1 - IMPLANT, LN_Y - IMPLANT, x2 + IMPLANT, LN_Y + LN_W + IMPLANT)
    drawing.box("lvtn", x1 - LVTN, LN_Y - LVTN, x2 + LVTN, LN_Y + LN_W + LVTN)
    drawing.box("psdm", x1 - IMPLANT, LP_Y - IMPLANT, x2 + IMPLANT, LP_Y + LP_W + IMPLANT)

    # Latch tail: VIN | clkb | top | clkb | VIN
    regions, gates, (low, high) = island(drawing, LATCH_X - 645, LTAIL_Y, 1000, 150, 2)
    drawing.box("psdm", LATCH_X - 645 - IMPLANT, LTAIL_Y - IMPLANT, LATCH_X + 645 + IMPLANT, LTAIL_Y + 1000 + IMPLANT)
    pads = []
    for x, offset in zip(gates, (-120, 120)):
        drawing.box("poly", x - 75, LTAIL_Y + 1000, x + 75, CLKB_TRACK)
        pads.append(pad(drawing, x, CLKB_TRACK, 150, offset))
        cut(drawing, "mcon", pads[-1], CLKB_TRACK)
    strap(drawing, regions[1], low - 80, TOP_TRACK + 130)
    cut(drawing, "mcon", regions[1], TOP_TRACK)
    for x in (regions[0], regions[2]):
        strap(drawing, x, WELL_RAIL, high + 80)
    drawing.wire("met1", pads[0] - 145, CLKB_TRACK, CLKB_X + 200, CLKB_TRACK, 260)

    # Taps and rails
    for x, y in tap_strip(drawing, "p", PAIR_X - 145, SUB_RAIL - 205, 5500, SUB_RAIL + 205):
        cut(drawing, "mcon", x, y)
    drawing.wire("met1", PLATE_TIE - 300, SUB_RAIL, VSS_X + 300, SUB_RAIL, 480)
    well_taps = tap_strip(drawing, "n", x1 + 40, WELL_RAIL - 205, RIGHT, WELL_RAIL + 205)
    for x, y in well_taps:
        cut(drawing, "mcon", x, y)
    drawing.box("li", sources[0] - 85, WELL_RAIL - 85, well_taps[0][0], WELL_RAIL + 85)
    drawing.wire("met1", VIN_X - 300, WELL_RAIL, RIGHT, WELL_RAIL, 480)
    drawing.box("nwell", x1 - WELL, WELL_RAIL - 205 - WELL - 200, RIGHT + 200, LP_Y + LP_W + WELL)


def axis(top):
    """Pads and rails on the axis, shared by both halves."""
    # Tail node across the quad, and the quad's dummies on it
    regions = [PAIR_X + 165 + i * 830 for i in range(7)]
    tail_drain = TAIL_X + 165
    for x in (PAIR_X + 580, PAIR_X + 580 + 5 * 830):
        pad(top, x, 0, PAIR_L)
        cut(top, "mcon", x, 0)
    for x in [regions[i] for i in (0, 1, 3, 5, 6)] + [tail_drain]:
        cut(top, "mcon", x, 0)
    top.wire("met1", regions[0] - 145, 0, tail_drain + 145, 0, 290)

    # Clock from the tail fingers to the precharge gates
    tail_pad = pad(top, TAIL_X + 405, 0, 150, 180)
    pre_pad = pad(top, PRE_X + 405, 0, 150, -150)
    for x in (tail_pad, pre_pad):
        cut(top, "mcon", x, 0)
    top.wire("met1", tail_pad - 115, 0, pre_pad + 115, 0, 290)
    top.label("met1", "CLK", tail_pad + 300, 0)

    # Precharge sources to VIN and the well tap
    pre_vin = PRE_X + 645
    cut(top, "mcon", pre_vin, 0)
    top.wire("met1", pre_vin - 115, 0, VIN_X + 145, 0, 290)
    tap_x1, tap_x2 = PRE_TAP
    for x, y in tap_strip(top, "n", tap_x1, -700, tap_x2, 700):
        cut(top, "mcon", x, y)
    top.box("met1", VIN_X - 145, -760, VIN_X + 145, 760)
    top.box("nwell", PRE_X - WELL, PRE_Y - WELL, tap_x2 + WELL, -PRE_Y + WELL)
    top.wire("met2", VIN_X, WELL_RAIL - 200, VIN_X, -WELL_RAIL + 200, 260)
    for y in (WELL_RAIL, 0, -WELL_RAIL):
        cut(top, "via1", VIN_X, y)

    # Pull-down sources and latch NMOS sources to VSS
    pull_sources = [PULL_X + 165, PULL_X + 2 * SD + DRAIN + 300 - 165]
    sources = [LATCH_X - 1265, LATCH_X - 785, LATCH_X + 785, LATCH_X + 1265]
    for x in (LATCH_X - 1025, LATCH_X + 1025):
        pad(top, x, 0, 150)
    for x1, x2 in ((sources[0], sources[1]), (sources[2], sources[3])):
        top.box("li", x1 - 85, -165, x2 + 85, 165)
    for x in sources + pull_sources:
        cut(top, "mcon", x, 0)
    top.wire("met1", VSS_X - 200, 0, BUFFER_X + 165 + 145, 0, 290)
    top.wire("met2", VSS_X, SUB_RAIL - 200, VSS_X, -SUB_RAIL + 200, 260)
    for y in (SUB_RAIL, 0, -SUB_RAIL):
        cut(top, "via1", VSS_X, y)

    # Latch tail node of the two halves
    top.wire("met2", TOP_X, TOP_TRACK - 200, TOP_X, -TOP_TRACK + 200, 260)
    for y in (TOP_TRACK, -TOP_TRACK):
        cut(top, "via1", TOP_X, y)
    return tail_pad, pre_pad


def crossovers(top):
    """Join each Di net's two halves, one near and one far piece each, so both see the same wiring."""
    drain_a, drain_b = PAIR_X + 165 + 2 * 830, PAIR_X + 165 + 4 * 830
    for column, low, high, low_x, high_x in ((-400, DI_NEAR, -DI_FAR, drain_a, drain_b), (400, DI_FAR, -DI_NEAR, drain_b, drain_a)):
        top.box("met1", min(low_x - 145, column - 170), low - 130, max(low_x + 145, column + 170), low + 130)
        top.box("met1", min(high_x - 145, column - 170), high - 130, max(high_x + 145, column + 170), high + 130)
        cut(top, "via1", column, low)
        cut(top, "via1", column, high)
        top.wire("met2", column, low - 200, column, high + 200, 260)

    # Latch outputs: the near branch of one half to the far branch of the other.
    # Each net has one short stub and one long one.
    top.wire("met1", OUTM_X - 170, -BRANCH_P, LATCH_X + CONTACT + 145, -BRANCH_P, 260)
    top.wire("met1", LATCH_X + CONTACT - 145, BRANCH_P, OUTP_X + 170, BRANCH_P, 260)
    top.wire("met1", LATCH_X - CONTACT, -BRANCH_M, OUTP_X + 170, -BRANCH_M, 260)
    for x, low, high in ((OUTM_X, BRANCH_M, -BRANCH_P), (OUTP_X, BRANCH_P, -BRANCH_M)):
        cut(top, "via1", x, low)
        cut(top, "via1", x, high)
        top.wire("met2", x, low - 200, x, high + 200, 260)
    top.label("met2", "OUTP", OUTP_X, 0)
    top.label("met2", "OUTM", OUTM_X, 0)


def clock_buffer(top):
    """Pull-down on the axis, pull-up above it, gate pad between; CLK on third metal from the axis."""
    n_regions, n_gates, (n_low, n_high) = island(top, BUFFER_X, -375, 750, 150, 1)
    p_regions, p_gates, (p_low, p_high) = island(top, BUFFER_X, 1145, 1500, 150, 1)
    # The pull-down's implant overlaps the latch's widely, so the two merge with no narrow neck
    top.box("nsdm", LATCH_X + 1190, -375 - IMPLANT, BUFFER_X + 810 + IMPLANT, 375 + IMPLANT)
    top.box("psdm", BUFFER_X - IMPLANT, 1145 - IMPLANT, BUFFER_X + 810 + IMPLANT, 2645 + IMPLANT)
    top.box("nwell", BUFFER_X - WELL, 965, RIGHT + 200, -(LP_Y + LP_W + WELL))
    top.box("poly", n_gates[0] - 75, 375, n_gates[0] + 75, 1145)
    clock_pad = pad(top, n_gates[0], 760, 150, -150)
    strap(top, n_regions[0], n_low - 80, n_high + 80)
    cut(top, "mcon", n_regions[0], 0)
    strap(top, n_regions[1], n_low - 80, p_high + 80)
    strap(top, p_regions[0], p_low - 80, p_high + 80)

    # Output to both halves' latch tail gates
    cut(top, "mcon", n_regions[1], 0)
    top.box("met1", CLKB_X - 150, -200, CLKB_X + 200, 200)
    top.wire("met2", CLKB_X, CLKB_TRACK - 200, CLKB_X, -CLKB_TRACK + 200, 260)
    for y in (CLKB_TRACK, 0, -CLKB_TRACK):
        cut(top, "via1", CLKB_X, y)

    # Pull-up source to the upper well rail
    vin_tap = p_high - 85
    cut(top, "mcon", p_regions[0], vin_tap)
    top.box("met1", p_regions[0] - 145, vin_tap - 200, p_regions[0] + 145, vin_tap + 200)
    cut(top, "via1", p_regions[0], vin_tap)
    top.wire("met2", p_regions[0], vin_tap - 200, p_regions[0], -WELL_RAIL + 200, 260)
    cut(top, "via1", p_regions[0], -WELL_RAIL)

    # Clock input
    cut(top, "mcon", clock_pad, 760)
    top.wire("met1", CLK_RISE - 200, 760, clock_pad + 145, 760, 290)
    stack(top, CLK_DROP, 0, "met1", "met3", 400)
    cut(top, "via1", CLK_RISE, 760)
    cut(top, "via2", CLK_RISE, 760)
    top.box("met2", CLK_RISE - 145, 560, CLK_RISE + 145, 960)
    top.box("met3", CLK_RISE - 165, 560, CLK_RISE + 165, 960)
    top.wire("met3", CLK_DROP, 0, CLK_RISE + 165, 0, 300)
    top.wire("met3", CLK_RISE, 0, CLK_RISE, 760, 330)


def inputs(top):
    """INP and INM: each joins its lower-half gates to its upper-half gates through a left-hand column."""
    gates = [PAIR_X + 580 + j * 830 for j in range(6)]
    for loop, sign in ((INP_LOOP, 1), (INM_LOOP, -1)):
        top.wire("met1", loop - 200, sign * GATE_TRACK, gates[1], sign * GATE_TRACK, 260)
        top.wire("met1", loop - 200, sign * INPUT_BRIDGE, gates[4] + 145, sign * INPUT_BRIDGE, 260)
        top.box("met1", gates[4] - 115, sign * -GATE_TRACK, gates[4] + 145, sign * INPUT_BRIDGE)
        top.wire("met2", loop, sign * GATE_TRACK - sign * 200, loop, sign * INPUT_BRIDGE + sign * 200, 260)
        cut(top, "via1", loop, sign * GATE_TRACK)
        cut(top, "via1", loop, sign * INPUT_BRIDGE)
    top.label("met2", "INP", INP_LOOP, 1500)
    top.label("met2", "INM", INM_LOOP, 0)


def capacitors(top):
    """Two reference capacitors side by side, bottom plate to the substrate rails, top plates to INP."""
    lefts = [CAP_RIGHT - 2 * CAP - CAP_GAP, CAP_RIGHT - CAP]
    for x in lefts:
        mim(top, x, -CAP // 2, CAP, CAP)
    top.box("met4", lefts[0], -CAP // 2, CAP_RIGHT, CAP // 2)
    top.box("met3", lefts[0] - PLATE, -CAP // 2 - PLATE, CAP_RIGHT + PLATE, CAP // 2 + PLATE)
    top.box("met2", PLATE_TIE - 200, -CAP // 2, PLATE_TIE + 200, CAP // 2)
    for y in range(-CAP // 2 + 300, CAP // 2 - 200, 1000):
        cut(top, "via2", PLATE_TIE, y)
    for y in (SUB_RAIL, -SUB_RAIL):
        cut(top, "via1", PLATE_TIE, y)
    top.box("met4", CAP_RIGHT - 1000, -500, INP_LOOP + 300, 500)
    stack(top, INP_LOOP, 0, "met2", "met4")


def build(path):
    # Place the lower half and its mirror image about y = 0. The upper copy of
    # a lower-half device belongs to the other side, so the input pair and the
    # latch pairs are common-centroid quads; the top cell adds what crosses
    # the axis or is not symmetric.
    top = Drawing("comparator")
    lower = top.part("comparator_half")
    print("comparator: drawing the half cell")
    half(lower)
    top.place(lower)
    top.place(lower, mirror=True)
    print("comparator: drawing the axis and crossovers")
    axis(top)
    crossovers(top)
    print("comparator: drawing the clock buffer")
    clock_buffer(top)
    print("comparator: drawing the inputs and reference capacitors")
    inputs(top)
    capacitors(top)
    top.label("met1", "VSS", 0, SUB_RAIL)
    top.label("met1", "VIN", LATCH_X, WELL_RAIL)

    top.finish(path, "comparator")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds")
