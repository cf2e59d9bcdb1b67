# Implant enclosure check tests: each case is drawn here into a scratch GDS

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "implant_enclosure.py"
sys.path.insert(0, str(ROOT / "scripts"))
import implant_enclosure  # noqa: E402

from tally import check, finish  # noqa: E402

LAYER = implant_enclosure.LAYERS
SCRATCH = Path(tempfile.mkdtemp(prefix="implant_enclosure_"))


def draw(name, boxes, tops=("block",), dbu=0.001):
    """Write boxes [(layer, x1, y1, x2, y2) in nm] into the first top cell of a scratch GDS."""
    layout = db.Layout()
    layout.dbu = dbu
    cells = [layout.create_cell(top) for top in tops]
    for layer, x1, y1, x2, y2 in boxes:
        cells[0].shapes(layout.layer(*LAYER[layer])).insert(db.Box(x1, y1, x2, y2))
    path = SCRATCH / f"{name}.gds"
    layout.write(str(path))
    return path


def enclosed(layer, implant, left, bottom, right, top, x1=0, y1=0, x2=1000, y2=500):
    """A diffusion or tap box and an implant box that encloses it by the given margins."""
    return [(layer, x1, y1, x2, y2), (implant, x1 - left, y1 - bottom, x2 + right, y2 + top)]


def found(path):
    return implant_enclosure.shortfalls(implant_enclosure.read_regions(path))


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def one_short(name, path, expected, x):
    """One shortfall (rule, what, implant, nm) on the box's vertical edge at x (nm), midway up."""
    result = found(path)
    check(f"{name}: one {expected[0]} at {expected[3] / 1000:.3f} um",
          [r[:4] for r in result] == [expected], result)
    check(f"{name}: placed on its edge, midway up",
          len(result) == 1 and abs(result[0][4] - x) <= 1 and abs(result[0][5] - 250) <= 130, result)


def refused(path, words):
    code, out, err = run(path)
    return code == 2 and words in err, f"status {code}: {out}{err}"


print("enclosure held")
clean = draw("clean", enclosed("diff", "nsdm", 125, 125, 125, 125))
result = found(clean)
check("0.125 um all round: none", result == [], result)
code, out, _ = run(clean)
check("0.125 um all round: exit 0 and a count of 0", code == 0 and "0 implant enclosure shortfalls" in out, out)
wide = draw("wide", enclosed("diff", "nsdm", 250, 250, 250, 250))
result = found(wide)
check("0.250 um all round: none", result == [], result)

print("one short side")
short = draw("short", enclosed("diff", "nsdm", 125, 125, 115, 125))
one_short("0.115 um on the right", short, ("nsd.5a", "diffusion", "nsdm", 115), 1057)
code, out, _ = run(short)
check("0.115 um on the right: exit 1, the rule and the figure printed",
      code == 1 and "nsd.5a: enclosure of diffusion by nsdm 0.115 um" in out
      and "1 implant enclosure shortfalls" in out, out)
just = draw("just", enclosed("diff", "nsdm", 125, 120, 125, 125))
result = found(just)
check("0.120 um at the bottom: caught at 0.120 um", [r[3] for r in result] == [120], result)
half = draw("half", enclosed("diff", "nsdm", 125, 125, 125, 60))
result = found(half)
check("0.060 um at the top: caught at 0.060 um", [r[3] for r in result] == [60], result)

print("tap and the other implant")
tap = draw("tap", enclosed("tap", "psdm", 100, 125, 125, 125))
one_short("tap 0.100 um short on the left under psdm", tap, ("psd.5b", "tap", "psdm", 100), -50)
pdiff = draw("pdiff", enclosed("diff", "psdm", 125, 125, 125, 125) + enclosed("tap", "nsdm", 125, 125, 90, 125,
                                                                              0, 2000, 1000, 2500))
result = found(pdiff)
check("clean p diffusion beside an n tap 0.090 um short: only the tap's nsd.5b",
      [(r[0], r[3]) for r in result] == [("nsd.5b", 90)], result)

print("two shortfalls, both orders")
for name, left, right in (("left_worse", 100, 110), ("right_worse", 110, 100)):
    path = draw(name, enclosed("diff", "nsdm", left, 125, right, 125))
    result = sorted((r[4], r[3]) for r in found(path))
    check(f"{name}: both sides reported with their own figures",
          len(result) == 2 and result[0][1] == left and result[1][1] == right, result)

print("butting edges")
# A p diffusion butting an n tap: psdm over the diffusion, nsdm over the tap,
# the two implants meeting on the butting edge at x = 1000
butted = [("diff", 0, 0, 1000, 500), ("tap", 1000, 0, 1600, 500),
          ("psdm", -125, -125, 1000, 625), ("nsdm", 1000, -125, 1725, 625)]
result = found(draw("butted", butted))
check("butted diffusion and tap: none", result == [], result)
# The same tap with no psdm beside it: its nsdm edge at x = 1000 has
# diffusion running on into no implant, which is no butting edge
unbutted = [("diff", 0, 0, 1000, 500), ("tap", 1000, 0, 1600, 500), ("nsdm", 1000, -125, 1725, 625)]
result = found(draw("unbutted", unbutted))
check("tap whose diffusion runs on into no implant: one nsd.5b at 0",
      [(r[0], r[3]) for r in result] == [("nsd.5b", 0)], result)

print("inputs that can't be checked")
check("missing file refused", *refused(SCRATCH / "absent.gds", "no such file"))
garbled = SCRATCH / "garbled.gds"
garbled.write_text("this is not a GDS file\n")
check("garbled file refused", *refused(garbled, "can't be read"))
check("two top cells refused", *refused(draw("two_tops", enclosed("diff", "nsdm", 125, 125, 125, 125),
                                            tops=("block", "other")), "2 top cells"))
check("no diffusion refused", *refused(draw("empty", [("nsdm", 0, 0, 1000, 1000)]), "no diffusion or tap"))
check("other database unit refused", *refused(draw("dbu", enclosed("diff", "nsdm", 125, 125, 125, 125),
                                                   dbu=0.0005), "database unit"))
code, _, err = run()
check("no file named: exit 2", code == 2 and "usage" in err, err)
code, out, _ = run(clean, SCRATCH / "absent.gds")
check("a clean file and a missing one: exit 2", code == 2 and "0 implant enclosure shortfalls" in out, out)

print("the comparator as drawn, and with a planted shortfall")
PLANTED = ROOT / "tests" / "faults" / "latch_implant_short.patch"
for name, patch in (("as_drawn", None), ("planted", PLANTED)):
    copy = SCRATCH / name
    shutil.copytree(ROOT / "layout", copy / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)],
                                 capture_output=True, text=True)
        check(f"{name}: the patch applies", applied.returncode == 0, applied.stdout + applied.stderr)
    gds = copy / "comparator.gds"
    drawn = subprocess.run([sys.executable, str(copy / "layout" / "comparator.py"), str(gds)],
                           capture_output=True, text=True)
    check(f"{name}: the comparator is drawn", drawn.returncode == 0, drawn.stderr)
    if drawn.returncode == 0:
        result = [(r[0], r[3], round(r[4] / 1000, 3), round(r[5] / 1000, 3)) for r in found(gds)]
        expected = [] if patch is None else [("nsd.5a", 115, 10.802, -1.2), ("nsd.5a", 115, 10.802, 1.2),
                                             ("psd.5a", 115, 10.802, -3.835), ("psd.5a", 115, 10.802, 3.835)]
        check(f"{name}: {len(expected)} shortfalls, each in its place", result == expected, result)

shutil.rmtree(SCRATCH)
sys.exit(finish())
