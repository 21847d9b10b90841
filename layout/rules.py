# Tie distance (LU.b) and wide-line spacing (M1.e/f, Mn.e/f, TM2.bR) measured on a GDS
import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = "ihp-sg13g2"

# Spacing margins are searched up to this far beyond each rule's space, and the figure is
# clipped there. A layout with no wide line facing a neighbour prints the clip.
MARGIN_CLIP_UM = 1.0

# Printed for N+ with no tie at all, so that the max of 20 um fails loudly.
NO_TIE_UM = 1.0e6

BISECTION_UM = 0.005
CIRCLE_POINTS = 256
SHARP_CORNERS = 5

LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block",
               "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
               "Metal5.drawing", "TopMetal2.drawing", "IND.drawing"]

# rule, layer, key of the kit's rule values
SPACING_RULES = [("M1.e", "Metal1.drawing", "M1_e"), ("M1.f", "Metal1.drawing", "M1_f")]
SPACING_RULES += [(f"M{n}.{letter}", f"Metal{n}.drawing", f"Mn_{letter}")
                  for n in range(2, 6) for letter in "ef"]
SPACING_RULES += [("TM2.bR", "TopMetal2.drawing", "TM2_bR")]


class Failure(Exception):
    pass


def kit_files():
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech", "klayout", "tech")
    return (os.path.join(tech, "sg13g2.lyp"),
            os.path.join(tech, "drc", "rule_decks", "sg13g2_tech_default.json"))


def read_layer_map(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise Failure(f"cannot read the kit's layer map {path}: {error}")
    layers = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match:
            layers[name] = (int(match[1]), int(match[2]))
    missing = [name for name in LAYER_NAMES if name not in layers]
    if missing:
        raise Failure(f"the layer map {path} lacks {', '.join(missing)}")
    return layers


def read_rule_values(path):
    try:
        with open(path) as handle:
            values = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise Failure(f"cannot read the kit's rule values {path}: {error}")
    keys = ["LU_b"] + [key + suffix for _, _, key in SPACING_RULES for suffix in ("", "_w", "_cr")]
    missing = [key for key in keys if not isinstance(values.get(key), (int, float))]
    if missing:
        raise Failure(f"the rule values {path} lack {', '.join(sorted(set(missing)))}")
    return values


def read_top(path):
    if not os.path.exists(path):
        raise Failure(f"no such file: {path}")
    if not os.path.isfile(path):
        raise Failure(f"{path} is not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Failure(f"{path} needs exactly one top cell (found: {names})")
    return layout, tops[0]


def check_netlist(path, top):
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise Failure(f"cannot read the netlist {path}: {error}")
    if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(top.name)}\s", text):
        raise Failure(f"the netlist {path} holds no .subckt {top.name}, the GDS's top cell")


class Shapes:
    def __init__(self, layout, top, layers):
        self.layout, self.top, self.layers = layout, top, layers

    def __call__(self, name):
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def dbu(self, microns):
        return int(round(microns / self.layout.dbu))

    def microns(self, point):
        return f"({point.x * self.layout.dbu:.3f}, {point.y * self.layout.dbu:.3f})"


def swept(pieces, radius):
    # Grow every convex piece with sharp corners, then round each corner about its old vertex.
    # That is the piece swept by a disc; Region.minkowski_sum gives the same but takes
    # minutes on a core.
    grown = pieces.sized(radius, SHARP_CORNERS)
    grown.merged_semantics = False
    return grown.rounded_corners(0, radius, CIRCLE_POINTS)


def tie_distance(shapes, notes):
    active = shapes("Activ.drawing")
    pplus = shapes("pSD.drawing")
    substrate = db.Region(shapes.top.bbox()) - shapes("NWell.drawing") - shapes("PWell.block")
    nplus = (active - (pplus + shapes("nSD.block"))) & substrate
    ties = active & pplus & substrate

    if nplus.is_empty():
        notes.append("no N+ active outside NWell, so LU.b holds trivially")
        return 0.0
    if ties.is_empty():
        notes.append(f"N+ active outside NWell and no substrate tie at all; lub_worst_um is {NO_TIE_UM:g}")
        return NO_TIE_UM

    # Double the reach until it covers every N+, then bisect
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False

    def uncovered(radius):
        return nplus - swept(pieces, radius)

    low, high = 0, shapes.dbu(1.0)
    while not uncovered(high).is_empty():
        low, high = high, 2 * high
    while high - low > shapes.dbu(BISECTION_UM):
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = next(uncovered(low).each()).bbox().center()
    notes.append(f"N+ farthest from a tie is near {shapes.microns(farthest)} um")
    return high * shapes.layout.dbu


def facing_pairs(metal, wide, distance, run):
    # Check wide against wide, then the rest of the metal against wide. A separation check of
    # the metal against its own wide part lets every wide line shield itself, and so misses
    # two wide lines that face each other (the kit's deck has this gap).
    found = list(wide.space_check(distance, False, db.Region.Euclidian, None, run + 1, None))
    found += (metal - wide).separation_check(wide, distance, False, db.Region.Euclidian, None, run + 1, None)

    # Where a narrow arm leaves a wide line the two pieces touch: that is no space
    return [pair for pair in found if pair.distance() > 0]


def wide_spacing(shapes, values, notes):
    worst, worst_note, violations = MARGIN_CLIP_UM, None, 0
    inductor = shapes("IND.drawing")
    for rule, layer, key in SPACING_RULES:
        space, width, run = values[key], values[key + "_w"], values[key + "_cr"]
        metal = shapes(layer)

        # Wide part: lines wider than the rule's width survive an opening by half of it
        body = metal - inductor if rule == "TM2.bR" else metal
        half = shapes.dbu(width / 2)
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            continue

        for pair in facing_pairs(metal, wide, shapes.dbu(space + MARGIN_CLIP_UM), shapes.dbu(run)):
            margin = pair.distance() * shapes.layout.dbu - space
            if margin < worst - 1e-9:
                worst = margin
                worst_note = (f"worst wide-line space is {rule}, {margin + space:.3f} um against "
                              f"{space:g} um, near {shapes.microns(pair.bbox().center())} um")
        violations += len(facing_pairs(metal, wide, shapes.dbu(space), shapes.dbu(run)))

    notes.append(worst_note or f"no wide line faces a neighbour within its space plus {MARGIN_CLIP_UM:g} um; "
                               f"wide_space_worst_um is clipped there")
    return worst, violations


def main():
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-line spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="a SPICE netlist that must hold a .subckt of the GDS's top cell")
    arguments = parser.parse_args()

    try:
        layer_map, rule_file = kit_files()
        layers = read_layer_map(layer_map)
        values = read_rule_values(rule_file)
        layout, top = read_top(arguments.gds)
        if arguments.netlist:
            check_netlist(arguments.netlist, top)

        shapes = Shapes(layout, top, layers)
        notes = []
        lub = tie_distance(shapes, notes)
        worst, violations = wide_spacing(shapes, values, notes)
    except Failure as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    print(f"note: top cell {top.name}, LU.b limit {values['LU_b']:g} um")
    for note in notes:
        print(f"note: {note}")
    print(f"lub_worst_um = {lub:.3f}")
    print(f"wide_space_worst_um = {worst:.3f}")
    print(f"wide_space_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
