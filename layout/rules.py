"""Measure LU.b and the wide-metal spacing rules on a layout: rules.py LAYOUT.gds [TOPCELL]
Run it with $PYTHON_EXE when that is set, else with python3."""

import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LATCHUP_DISTANCE = 20.0

# name, layer, width above, parallel run above, space at least (um)
WIDE_RULES = [
    ("m1_wide", "Metal1", 0.3, 1.0, 0.22),
    ("m1_wide10", "Metal1", 10.0, 10.0, 0.6),
    ("m2_wide", "Metal2", 0.39, 1.0, 0.24),
    ("m2_wide10", "Metal2", 10.0, 10.0, 0.6),
    ("m3_wide", "Metal3", 0.39, 1.0, 0.24),
    ("m3_wide10", "Metal3", 10.0, 10.0, 0.6),
    ("m4_wide", "Metal4", 0.39, 1.0, 0.24),
    ("m4_wide10", "Metal4", 10.0, 10.0, 0.6),
    ("m5_wide", "Metal5", 0.39, 1.0, 0.24),
    ("m5_wide10", "Metal5", 10.0, 10.0, 0.6),
    ("tm2_wide", "TopMetal2", 5.0, 50.0, 5.0),
]

# the smallest space is looked for out to this many times the limit
SEARCH = 10

# The polygon that stands in for a circle has its vertices just outside it
# (0.4 nm at 20 um) and rounded to the grid, so a distance can read up to
# 1 nm short.
DISK_SIDES = 512

LAYER_NAMES = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3",
               "Metal4", "Metal5", "TopMetal2"]


class RuleError(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer table {path}: {error}")

    sources = {}
    for element in tree.iter():
        name = element.findtext("name")
        source = element.findtext("source")
        if name is None or source is None:
            continue
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if match:
            sources[name.strip()] = (int(match.group(1)), int(match.group(2)))

    layers = {}
    for name in LAYER_NAMES:
        key = name + ".drawing"
        if key not in sources:
            raise RuleError(f"{path} has no {key}")
        layers[name] = sources[key]
    return layers


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}")

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {top_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} needs a top cell named, its top cells are: {names}")
    return layout, tops[0]


def flat(layout, cell, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    outer = radius/math.cos(math.pi/DISK_SIDES)
    points = []
    for step in range(DISK_SIDES):
        angle = 2.0*math.pi*step/DISK_SIDES
        points.append(db.Point(round(outer*math.cos(angle)), round(outer*math.sin(angle))))
    return db.Polygon(points)


# everything within radius of the ties: the ties and a disk swept along each
# of their edges, which is far quicker than a sum of the whole region
def beyond(nplus, ties, radius):
    reach = db.Region()
    reach.insert(ties)
    if radius > 0:
        circle = disk(radius)
        for edge in ties.edges().each():
            reach.insert(circle.minkowski_sum(edge, False))
    return nplus - reach.merged()


# smallest radius in database units around the ties that covers every N+ point
def farthest(nplus, ties):
    box = nplus.bbox() + ties.bbox()
    low = -1
    high = int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    while high - low > 1:
        middle = (low + high)//2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell, layers):
    activ = flat(layout, cell, layers["Activ"])
    if activ.is_empty():
        raise RuleError("the layout has no Activ")
    outside = activ - flat(layout, cell, layers["NWell"])
    pplus = outside & flat(layout, cell, layers["pSD"])
    nplus = (outside - pplus).merged()
    ties = pplus.overlapping(flat(layout, cell, layers["Cont"])).merged()

    if nplus.is_empty():
        return None, "no N+ area outside a well", 0
    if ties.is_empty():
        return math.inf, "no substrate tie", nplus.count()

    limit = round(LATCHUP_DISTANCE/layout.dbu)
    distance = farthest(nplus, ties)*layout.dbu
    far = beyond(nplus, ties, limit)
    return distance, None, nplus.overlapping(far).count()


# the space is taken from the edges of the wide part of each line (an opening
# by half the width) to every facing edge on the layer, where the two run
# side by side for more than the run
# A stub on the side of a wide line lies outside the wide part, so the line's
# edge stays one long run and is not cut into short pieces.
def wide_spacing(metal, width, run, limit, dbu):
    half = round(width/dbu/2.0)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, "no wide line", 0

    search = round(SEARCH*limit/dbu)
    pairs = wide.edges().separation_check(metal.edges(), search, False, db.Edges.Projection,
                                          None, round(run/dbu) + 1, None)
    spaces = [pair.distance() for pair in pairs.each()]
    if not spaces:
        return None, f"nothing within {SEARCH*limit:g} um", 0

    markers = db.Region()
    for pair in pairs.each():
        if pair.distance() < round(limit/dbu):
            markers.insert(pair.polygon(0))
    return min(spaces)*dbu, None, markers.merged().count()


def figure(value, note, bound):
    if value is None:
        return f"none ({note})"
    if math.isinf(value):
        return f"inf ({note})"
    return f"{value:.3f} ({bound})"


def measure(path, top_name):
    layers = kit_layers()
    layout, cell = load(path, top_name)
    lines = []
    violations = 0

    distance, note, count = latchup(layout, cell, layers)
    lines.append(f"lu_b_max_distance_um = {figure(distance, note, f'at most {LATCHUP_DISTANCE:g}')}")
    lines.append(f"lu_b_violations = {count}")
    violations += count

    for name, layer, width, run, limit in WIDE_RULES:
        metal = flat(layout, cell, layers[layer])
        space, note, count = wide_spacing(metal, width, run, limit, layout.dbu)
        lines.append(f"{name}_min_space_um = {figure(space, note, f'at least {limit:g}')}")
        lines.append(f"{name}_violations = {count}")
        violations += count
    return lines, violations


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: rules.py LAYOUT.gds [TOPCELL]", file=sys.stderr)
        return 2
    top_name = sys.argv[2] if len(sys.argv) == 3 else None
    try:
        lines, violations = measure(sys.argv[1], top_name)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    if violations:
        print(f"rules: {violations} violations")
        return 1
    print("rules: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
