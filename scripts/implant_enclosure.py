"""Implant enclosure of diffusion and tap in a drawn sky130A block.

The kit's design rules n/psd.5a (diffusion) and n/psd.5b (tap) in the
SkyWater SKY130 PDK documentation, periphery rules, section n/psd: a
diffusion or tap lies at least 0.125 um inside the edge of the implant
over it, except at a butting edge, where it runs on under the other
implant. The kit's KLayout deck on this machine has no such rule, so this
check covers it for the project's drawn blocks.

    implant_enclosure.py GDS [GDS ...]

Prints each shortfall with its measured enclosure and place (um, in the
top cell), and one line for each file; exits 1 on any shortfall and 2 on a
file that can't be read or holds nothing to check.
"""

import sys
from pathlib import Path

import klayout.db as db

ENCLOSURE = 125        # nm
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
RULES = (("nsd", "nsdm", "psdm"), ("psd", "psdm", "nsdm"))
KINDS = (("5a", "diff", "diffusion"), ("5b", "tap", "tap"))


class LayoutError(Exception):
    pass


def read_regions(path):
    """The flattened, merged diffusion, tap and implant regions of the file's one top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: can't be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LayoutError(f"{path}: database unit {layout.dbu} um, 0.001 expected")
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        regions[name] = region.merged()
    if regions["diff"].is_empty() and regions["tap"].is_empty():
        raise LayoutError(f"{path}: no diffusion or tap to check")
    return regions


def shortfalls(regions):
    """(rule, what, implant, enclosure in nm, x, y in nm) for each edge closer than ENCLOSURE to its implant's edge."""
    found = []
    for rule, implant, other in RULES:
        outer = regions[implant]
        # Where the implant's edge meets the other implant, a diffusion or
        # tap may cross it (a butting edge); those parts of the edge are exempt
        butting = outer.edges().inside_part(regions[other].sized(1))
        for number, layer, what in KINDS:
            inner = regions[layer] & outer
            for pair in outer.enclosing_check(inner, ENCLOSURE).each():
                if (db.Edges([pair.second]) - butting).is_empty():
                    continue
                centre = pair.bbox().center()
                found.append((f"{rule}.{number}", what, implant, pair.distance(), centre.x, centre.y))
    return sorted(found)


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        print("usage: implant_enclosure.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            regions = read_regions(path)
        except LayoutError as error:
            print(f"implant_enclosure: {error}", file=sys.stderr)
            status = 2
            continue
        found = shortfalls(regions)
        for rule, what, implant, distance, x, y in found:
            print(f"{path}: {rule}: enclosure of {what} by {implant} {distance / 1000:.3f} um "
                  f"({ENCLOSURE / 1000:.3f} um) at ({x / 1000:.3f}, {y / 1000:.3f})")
        print(f"{path}: {len(found)} implant enclosure shortfalls")
        if found and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
