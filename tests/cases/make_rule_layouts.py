"""Write the small layouts that tests/rules.test measures: make_rule_layouts.py FOLDER"""

import os
import sys

import klayout.db as db

# GDS numbers typed from the PDK's layer table, so that a wrong number read
# by the rule script shows up as a wrong answer
LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}


class Drawing:
    def __init__(self, top="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, x0, y0, x1, y1, cell=None):
        target = self.top if cell is None else cell
        index = self.layout.layer(*LAYERS[layer])
        target.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def tie(self, x0, y0, x1, y1, cell=None):
        self.box("Activ", x0, y0, x1, y1, cell)
        self.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1, cell)
        middle_x = (x0 + x1)/2.0
        middle_y = (y0 + y1)/2.0
        self.box("Cont", middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08, cell)

    def nplus(self, x0, y0, x1, y1, cell=None):
        self.box("Activ", x0, y0, x1, y1, cell)

    # a tie with an N+ area 1 um away, clear of the metal tests
    def quiet_substrate(self):
        self.tie(-50.0, -50.0, -49.0, -49.0)
        self.nplus(-48.0, -50.0, -47.0, -49.0)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# LU.b

# tie at the origin and a 1 um N+ area whose far side is distance from the tie
def latchup_straight(distance):
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(distance, 0.0, distance + 1.0, 1.0)
    return drawing


# far corner of the N+ area dx, dy from the tie's corner
def latchup_diagonal(dx, dy):
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(dx, dy, dx + 1.0, dy + 1.0)
    return drawing


# a long N+ bar between two ties, farthest in its middle
def latchup_middle(gap):
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.tie(gap + 1.0, 0.0, gap + 2.0, 1.0)
    drawing.nplus(2.0, 0.0, gap, 1.0)
    return drawing


# two areas beyond the limit, the first written to the right of the tie
# (a cell's shapes are written in the order they are inserted)
def latchup_order(first, second):
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(first, 0.0, first + 1.0, 1.0)
    drawing.nplus(-second, 0.0, 1.0 - second, 1.0)
    return drawing


# the N+ area is 25 um from the only real tie, next to P+ that is no tie
def latchup_not_ties():
    drawing = latchup_straight(25.0)
    drawing.box("Activ", 26.5, 0.0, 27.5, 1.0)
    drawing.box("pSD", 26.4, -0.1, 27.6, 1.1)
    drawing.box("NWell", 22.0, 3.0, 30.0, 8.0)
    drawing.tie(24.0, 4.0, 25.0, 5.0)
    drawing.nplus(26.0, 4.0, 27.0, 5.0)
    drawing.box("NWell", 60.0, -2.0, 66.0, 3.0)
    drawing.nplus(62.0, 0.0, 63.0, 1.0)
    return drawing


def latchup_no_nplus():
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    return drawing


def latchup_no_tie():
    drawing = Drawing()
    drawing.nplus(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(5.0, 0.0, 6.0, 1.0)
    return drawing


# wide-metal spacing

# a wide line along y from 0 to length, a neighbour to its right at space
def wide_pair(layer, width, length, space, neighbour_width, run, narrow_first=False):
    drawing = Drawing()
    drawing.quiet_substrate()
    shapes = [
        (0.0, 0.0, width, length),
        (width + space, 0.0, width + space + neighbour_width, run),
    ]
    if narrow_first:
        shapes.reverse()
    for shape in shapes:
        drawing.box(layer, *shape)
    return drawing


# stubs 0.2 um tall every 0.8 um on the side of a wide Metal1 line, 0.19 um
# from the neighbour, which faces the line over 5 um at 0.21 um
def wide_side_stubs():
    drawing = wide_pair("Metal1", 0.5, 5.0, 0.21, 0.2, 5.0)
    for step in range(6):
        y = 0.3 + 0.8*step
        drawing.box("Metal1", 0.5, y, 0.52, y + 0.2)
    return drawing


# a wide Metal1 line with a narrow one on each side, the first written on the left
def wide_order(first, second):
    drawing = Drawing()
    drawing.quiet_substrate()
    drawing.box("Metal1", -first - 0.2, 0.0, -first, 5.0)
    drawing.box("Metal1", 0.0, 0.0, 0.5, 5.0)
    drawing.box("Metal1", 0.5 + second, 0.0, 0.7 + second, 5.0)
    return drawing


# one narrow and one 10 um case per layer, each at its own space
def every_layer():
    drawing = Drawing()
    drawing.quiet_substrate()
    for level in range(1, 6):
        layer = f"Metal{level}"
        x = 40.0*level
        space = 0.15 + 0.01*level
        drawing.box(layer, x, 0.0, x + 0.5, 5.0)
        drawing.box(layer, x + 0.5 + space, 0.0, x + 0.7 + space, 5.0)
        space = 0.5 + 0.01*level
        drawing.box(layer, x, 10.0, x + 10.5, 30.0)
        drawing.box(layer, x + 10.5 + space, 10.0, x + 11.0 + space, 30.0)
    drawing.box("TopMetal2", 0.0, 100.0, 6.0, 160.0)
    drawing.box("TopMetal2", 10.5, 100.0, 12.5, 160.0)
    return drawing


# file failures

def two_tops():
    drawing = wide_pair("Metal1", 0.5, 5.0, 0.23, 0.2, 5.0)
    dirty = drawing.layout.create_cell("dirty")
    drawing.box("Metal1", 0.0, 0.0, 0.5, 5.0, dirty)
    drawing.box("Metal1", 0.71, 0.0, 0.91, 5.0, dirty)
    drawing.tie(-50.0, -50.0, -49.0, -49.0, dirty)
    return drawing


def metal_only():
    drawing = Drawing()
    drawing.box("Metal1", 0.0, 0.0, 0.5, 5.0)
    return drawing


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: make_rule_layouts.py FOLDER")
    folder = sys.argv[1]
    if not os.path.isdir(folder):
        raise SystemExit(f"make_rule_layouts: no folder {folder}")

    cases = {
        "lu_inside": latchup_straight(19.9),
        "lu_outside": latchup_straight(20.1),
        "lu_diagonal_inside": latchup_diagonal(11.94, 15.92),
        "lu_diagonal_outside": latchup_diagonal(12.06, 16.08),
        "lu_middle_inside": latchup_middle(39.8),
        "lu_middle_outside": latchup_middle(40.2),
        "lu_order_near_first": latchup_order(25.0, 30.0),
        "lu_order_far_first": latchup_order(30.0, 25.0),
        "lu_not_ties": latchup_not_ties(),
        "lu_no_nplus": latchup_no_nplus(),
        "lu_no_tie": latchup_no_tie(),

        "m1_inside": wide_pair("Metal1", 0.5, 5.0, 0.23, 0.2, 5.0),
        "m1_outside": wide_pair("Metal1", 0.5, 5.0, 0.21, 0.2, 5.0),
        "m1_width_at": wide_pair("Metal1", 0.3, 5.0, 0.21, 0.2, 5.0),
        "m1_width_over": wide_pair("Metal1", 0.31, 5.0, 0.21, 0.2, 5.0, narrow_first=True),
        "m1_narrow_first": wide_pair("Metal1", 0.5, 5.0, 0.21, 0.2, 5.0, narrow_first=True),
        "m1_run_under": wide_pair("Metal1", 0.5, 5.0, 0.21, 0.2, 0.99),
        "m1_run_over": wide_pair("Metal1", 0.5, 5.0, 0.21, 0.2, 1.01),
        "m1_run_at": wide_pair("Metal1", 0.5, 5.0, 0.21, 0.2, 1.0),
        "m1_at_limit": wide_pair("Metal1", 0.5, 5.0, 0.22, 0.2, 5.0),
        "m1_both_wide": wide_pair("Metal1", 0.5, 5.0, 0.21, 0.5, 5.0),
        "m1_side_stubs": wide_side_stubs(),
        "m3_inside": wide_pair("Metal3", 0.5, 5.0, 0.25, 0.2, 5.0),
        "m3_outside": wide_pair("Metal3", 0.5, 5.0, 0.23, 0.2, 5.0),
        "m2_wide10_inside": wide_pair("Metal2", 10.5, 20.0, 0.61, 0.5, 15.0),
        "m2_wide10_outside": wide_pair("Metal2", 10.5, 20.0, 0.59, 0.5, 15.0),
        "m1_run10_under": wide_pair("Metal1", 10.5, 20.0, 0.59, 0.5, 9.99),
        "m1_run10_over": wide_pair("Metal1", 10.5, 20.0, 0.59, 0.5, 10.01),
        "tm2_inside": wide_pair("TopMetal2", 6.0, 60.0, 5.01, 2.0, 55.0),
        "tm2_outside": wide_pair("TopMetal2", 6.0, 60.0, 4.99, 2.0, 55.0),
        "tm2_run_under": wide_pair("TopMetal2", 6.0, 60.0, 4.99, 2.0, 49.99),
        "tm2_run_over": wide_pair("TopMetal2", 6.0, 60.0, 4.99, 2.0, 50.01),
        "wide_order_near_first": wide_order(0.19, 0.21),
        "wide_order_far_first": wide_order(0.21, 0.19),
        "every_layer": every_layer(),

        "two_tops": two_tops(),
        "metal_only": metal_only(),
    }
    for name, drawing in cases.items():
        drawing.write(folder, name)

    # a layout cut short, a GDS header followed by noise, and plain text
    with open(os.path.join(folder, "m1_inside.gds"), "rb") as handle:
        data = handle.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
        handle.write(data[:len(data)//2])
    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(data[:4] + bytes((37*i + 11) % 256 for i in range(400)))
    with open(os.path.join(folder, "text.gds"), "w") as handle:
        handle.write("lu_b_max_distance_um = 1.0\n")


if __name__ == "__main__":
    main()
