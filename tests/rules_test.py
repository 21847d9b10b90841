# Known answers of layout/rules.py on small layouts, each side of every bound
import os
import re
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

# GDS numbers typed in from the layer table, independent of the script's reading of the kit
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
NSD_BLOCK, PWELL_BLOCK = (7, 21), (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL1, TOPMETAL2, IND = (126, 0), (134, 0), (27, 0)

LUB_TOLERANCE = 0.05
SPACE_TOLERANCE = 0.002
CLIP = 1.0

folder = tempfile.mkdtemp(prefix="rules_test.")
results = []


# Layouts: boxes (layer, x1, y1, x2, y2) or polygons (layer, points), in um
def write(name, shapes, cells=("core",)):
    layout = db.Layout()
    layout.dbu = 0.001
    made = [layout.create_cell(cell) for cell in cells]
    for layer, *shape in shapes:
        if len(shape) == 1:
            made[0].shapes(layout.layer(*layer)).insert(db.DPolygon([db.DPoint(x, y) for x, y in shape[0]]))
        else:
            made[0].shapes(layout.layer(*layer)).insert(db.DBox(*shape))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def facing(layer, wide, neighbour, space, run, length=None):
    # A wide line along x below y = 0, a neighbour above it at the given space and run
    length = length or run + 10
    start = (length - run) / 2
    return [(layer, 0, -wide, length, 0), (layer, start, space, start + run, space + neighbour)]


# Running the script
def run(path, *extra, environment=None):
    done = subprocess.run([sys.executable, SCRIPT, path, *extra], capture_output=True, text=True,
                          env=environment, timeout=60)
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, (done.stdout + done.stderr).strip()


def record(name, passed, detail):
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  {name}: {detail}")


def near(value, expected, tolerance):
    return value is not None and abs(value - expected) <= tolerance


def lub_case(name, boxes, expected, tolerance=LUB_TOLERANCE):
    code, figures, text = run(write(name, boxes))
    value = figures.get("lub_worst_um")
    record(name, code == 0 and near(value, expected, tolerance),
           f"lub_worst_um {value} (expected {expected}), exit {code}" + ("" if code == 0 else f": {text}"))


def space_case(name, boxes, violations, worst):
    code, figures, text = run(write(name, boxes))
    found, value = figures.get("wide_space_violations"), figures.get("wide_space_worst_um")
    record(name, code == 0 and found == violations and near(value, worst, SPACE_TOLERANCE),
           f"{found} violations, worst {value} (expected {violations}, {worst}), exit {code}"
           + ("" if code == 0 else f": {text}"))


def failure_case(name, path, *extra, environment=None):
    code, figures, text = run(path, *extra, environment=environment)
    record(name, code != 0 and not figures, f"exit {code}, {len(figures)} figures: {text.splitlines()[-1:]}")


# LU.b
lub_case("lub tie at 19 um", nplus(0, 0, 1, 1) + tie(19, 0, 20, 1), 19.0)
lub_case("lub tie at 21 um", nplus(0, 0, 1, 1) + tie(21, 0, 22, 1), 21.0)
lub_case("lub diagonal tie, Euclidean 19.80 um", nplus(0, 0, 1, 1) + tie(14, 14, 15, 15), 19.799)
diamond = [(19.5, 0.5), (20.5, 1.5), (21.5, 0.5), (20.5, -0.5)]
lub_case("lub diamond tie, 45-degree edges", nplus(0, 0, 1, 1) + [(ACTIV, diamond), (PSD, diamond)], 19.506)
lub_case("lub worst point inside a strip between two ties",
         nplus(0, 0, 38, 1) + tie(-1, 0, 0, 1) + tie(38, 0, 39, 1), 19.0)
lub_case("lub N+ in the middle of a tie ring",
         nplus(-0.5, -0.5, 0.5, 0.5) + tie(-30, -30, 30, -29) + tie(-30, 29, 30, 30)
         + tie(-30, -29, -29, 29) + tie(29, -29, 30, 29), 29.0)
lub_case("lub P+ inside NWell is no tie",
         nplus(0, 0, 1, 1) + tie(2, 0, 3, 1) + [(NWELL, 1.5, -1, 4, 2)] + tie(21, 0, 22, 1), 21.0)
lub_case("lub N+ inside NWell is no N+", nplus(0, 0, 1, 1) + [(NWELL, -1, -1, 2, 2)], 0.0, 0.0)
lub_case("lub no N+ at all", [(METAL[1], 0, 0, 1, 1)], 0.0, 0.0)
lub_case("lub Activ under nSD block is no N+", nplus(0, 0, 1, 1) + [(NSD_BLOCK, -1, -1, 2, 2)], 0.0, 0.0)
lub_case("lub N+ under PWell block is not in the substrate",
         nplus(0, 0, 1, 1) + [(PWELL_BLOCK, -1, -1, 2, 2)] + nplus(0, 5, 1, 6) + tie(21, 5, 22, 6), 21.0)

code, figures, text = run(write("lub N+ without a tie", nplus(0, 0, 1, 1)))
value = figures.get("lub_worst_um")
record("lub N+ without a tie", code != 0 or (value is not None and value > 1e5),
       f"lub_worst_um {value}, exit {code}")

# Metal1, 0.22 um beside lines wider than 0.3 um over a run above 1 um
space_case("M1 0.21 um, 2 um run", facing(METAL[1], 0.5, 0.2, 0.21, 2), 1, -0.01)
space_case("M1 0.23 um, 2 um run", facing(METAL[1], 0.5, 0.2, 0.23, 2), 0, 0.01)
space_case("M1 0.21 um, 0.5 um run", facing(METAL[1], 0.5, 0.2, 0.21, 0.5), 0, CLIP)
space_case("M1 0.21 um, run of exactly 1 um", facing(METAL[1], 0.5, 0.2, 0.21, 1.0), 0, CLIP)
space_case("M1 0.21 um, 1.01 um run", facing(METAL[1], 0.5, 0.2, 0.21, 1.01), 1, -0.01)
space_case("M1 0.21 um beside a line 0.30 um wide (not wide)", facing(METAL[1], 0.3, 0.2, 0.21, 2), 0, CLIP)
space_case("M1 0.21 um beside a line 0.31 um wide", facing(METAL[1], 0.31, 0.2, 0.21, 2), 1, -0.01)
space_case("M1 two wide lines at 0.21 um count once", facing(METAL[1], 0.5, 0.5, 0.21, 2), 1, -0.01)
space_case("M1 a lone wide line", [(METAL[1], 0, 0, 20, 2)], 0, CLIP)
space_case("M1 0.21 um notch in a wide line",
           [(METAL[1], 0, -1, 12, 0), (METAL[1], 0, 0.21, 12, 1.21), (METAL[1], 0, -1, 0.5, 1.21)], 1, -0.01)
space_case("M1 narrow arm of a wide line at 0.21 um",
           [(METAL[1], 0, -0.5, 12, 0), (METAL[1], 0, 0, 0.2, 0.41), (METAL[1], 0, 0.21, 5, 0.41)], 1, -0.01)

# Metal2 to Metal5, 0.24 um beside lines wider than 0.39 um
space_case("M2 0.23 um, 2 um run", facing(METAL[2], 0.5, 0.2, 0.23, 2), 1, -0.01)
space_case("M2 0.25 um, 2 um run", facing(METAL[2], 0.5, 0.2, 0.25, 2), 0, 0.01)
space_case("M2 0.23 um beside a line 0.35 um wide (not wide)", facing(METAL[2], 0.35, 0.2, 0.23, 2), 0, CLIP)
space_case("M4 0.23 um, 2 um run", facing(METAL[4], 0.5, 0.2, 0.23, 2), 1, -0.01)
space_case("M4 0.25 um, 2 um run", facing(METAL[4], 0.5, 0.2, 0.25, 2), 0, 0.01)
space_case("M5 0.23 um, 2 um run", facing(METAL[5], 0.5, 0.2, 0.23, 2), 1, -0.01)

# 0.6 um beside lines wider than 10 um over a run above 10 um
space_case("M3 0.59 um beside 10.5 um, 20 um run", facing(METAL[3], 10.5, 0.3, 0.59, 20), 1, -0.01)
space_case("M3 0.61 um beside 10.5 um, 20 um run", facing(METAL[3], 10.5, 0.3, 0.61, 20), 0, 0.01)
space_case("M3 0.59 um beside 10.5 um, 9 um run", facing(METAL[3], 10.5, 0.3, 0.59, 9), 0, 0.35)
space_case("M3 0.59 um beside 10 um (not wider)", facing(METAL[3], 10.0, 0.3, 0.59, 20), 0, 0.35)
space_case("M1 0.59 um beside 10.5 um, 20 um run", facing(METAL[1], 10.5, 0.2, 0.59, 20), 1, -0.01)

# TopMetal2, 5 um beside lines wider than 5 um over a run above 50 um
space_case("TM2 4.9 um beside 6 um, 60 um run", facing(TOPMETAL2, 6, 3, 4.9, 60), 1, -0.1)
space_case("TM2 5.1 um beside 6 um, 60 um run", facing(TOPMETAL2, 6, 3, 5.1, 60), 0, 0.1)
space_case("TM2 4.9 um beside 6 um, 40 um run", facing(TOPMETAL2, 6, 3, 4.9, 40), 0, CLIP)
space_case("TM2 4.9 um beside an inductor", facing(TOPMETAL2, 6, 3, 4.9, 60) + [(IND, -1, -7, 71, 0)], 0, CLIP)
space_case("TopMetal1 4.9 um is not TopMetal2", facing(TOPMETAL1, 6, 3, 4.9, 60), 0, CLIP)

# Reading failures
missing = os.path.join(folder, "absent.gds")
failure_case("missing file", missing)

garbage = os.path.join(folder, "garbage.gds")
with open(garbage, "w") as handle:
    handle.write("this is no stream file\n" * 20)
failure_case("unreadable file", garbage)
failure_case("a folder in place of a file", folder)

whole = write("whole", facing(METAL[1], 0.5, 0.2, 0.21, 2) + nplus(0, 5, 1, 6) + tie(19, 5, 20, 6))
with open(whole, "rb") as handle:
    stream = handle.read()
truncated = os.path.join(folder, "truncated.gds")
with open(truncated, "wb") as handle:
    handle.write(stream[: len(stream) // 2])
failure_case("truncated GDS", truncated)

failure_case("GDS with no top cell", write("empty", [], cells=()))
failure_case("GDS with two top cells", write("two", nplus(0, 0, 1, 1), cells=("core", "spare")))

environment = dict(os.environ, PDK_ROOT=os.path.join(folder, "nokit"))
failure_case("missing layer map", whole, environment=environment)

# Netlist of the cell
netlist = os.path.join(folder, "cells.spice")
with open(netlist, "w") as handle:
    handle.write("* cells\n.subckt core vdd vss\n.ends core\n")
code, figures, text = run(whole, "--netlist", netlist)
record("netlist holding the top cell", code == 0 and "lub_worst_um" in figures, f"exit {code}")
with open(netlist, "w") as handle:
    handle.write("* cells\n.subckt gm vdd vss\n.ends gm\n")
failure_case("netlist without the top cell", whole, "--netlist", netlist)

shutil.rmtree(folder)
passed = sum(results)
print(f"{passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)
