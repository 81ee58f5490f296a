#!/usr/bin/env python3
# ==============================================================================
# cap_dac.py  One side of the MIM DAC array drawn
# ==============================================================================
"""Write build/layout/cap_dac.gds, and with --png the datasheet picture."""

import argparse
import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
    "m3text": (70, 5),
    "m4text": (71, 5),
}

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------
UNIT         = 1.0      # capm of one half unit
PITCH_X      = 2.5      # capm gap 1.5, over the 1.34 from capm to another plate
GAP          = 2.0      # capm gap between rows, room for three escape tracks
GAP_CENTRE   = 4.4      # the three gaps about the centre, nine escape tracks
PLATE        = 0.14     # met3 around capm
CUT          = 0.2      # via2 and via3
TAB_X        = 0.335    # met3 tab under the plate carrying its via2
TAB_Y        = 0.565
LINE_LOW     = -0.54    # via track of a row, under its tabs
LINE_HIGH    = -0.26
ESCAPE       = 0.14     # escape track width
ESCAPE_FIRST = -0.82    # first escape track centre
ESCAPE_PITCH = 0.42     # leaves room for a via2 pad between two tracks
PAD_X        = 0.185    # met2 pad half width around a via2
PAD_Y        = 0.14
STRIP_LOW    = 0.2      # met4 row strip over capm
STRIP_HIGH   = 0.8
SPINE        = 0.6
RING_TIE     = 0.45     # dummy plate-to-plate via3, outward of the capm
RING_OUTER   = 0.7      # ring met3 past the dummy capm, outward
BUS          = 0.5      # met3 bit line beside the array
BUS_PITCH    = 1.0
BUS_CLEAR    = 1.4      # bus to a dummy capm, over the 1.34 of capm.11
PIN_DROP     = 2.0      # bus pins below the ring

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# 32 rows of 32 half units. Rows k and 31-k form a pair, so every net that
# fills whole pairs has its centroid at the centre. Pair 14 holds bit 5, each
# half taking one side of one row and the other side of the other row. Pair 15
# holds bits 4 to 0 and the two terminations, each run mirrored through the
# centre. The single units of bit 0 and the terminations sit on the four
# centre places.
ROWS = COLUMNS = 32
PAIR_NETS = ["bh8", "bl8", "bh7", "bh8", "bl8", "bl7", "bh6",
             "bl6", "bh8", "bl8", "bh7", "bh8", "bl8", "bl7"]
BIT5_ROW = ["bh5"] * 16 + ["bl5"] * 16
CENTRE_ROW = (["bh4"] * 8 + ["bh3"] * 4 + ["bh2"] * 2 + ["bh1", "bh0", "vref", "bl1"]
              + ["bl2"] * 2 + ["bl3"] * 4 + ["bl4"] * 8)
SINGLE_TWIN = {"bh0": "bl0", "vref": "vss"}

# bit lines beside the array, left to right, facing the drivers' outputs
BUSES = [f"bh{bit}" for bit in range(8, -1, -1)] + [f"bl{bit}" for bit in range(8, -1, -1)] + ["vref", "vss"]


def placement():
    """Net of every half unit, keyed by (row, column)."""
    grid = {}
    for pair, net in enumerate(PAIR_NETS):
        for column in range(COLUMNS):
            grid[(pair, column)] = net
            grid[(ROWS - 1 - pair, column)] = net
    for column in range(COLUMNS):
        grid[(14, column)] = BIT5_ROW[column]
        grid[(17, COLUMNS - 1 - column)] = BIT5_ROW[column]
        net = CENTRE_ROW[column]
        grid[(15, column)] = net
        grid[(16, COLUMNS - 1 - column)] = SINGLE_TWIN.get(net, net)
    return grid


def row_gap(row):
    """Capm gap below a row, row 32 being the top ring."""
    return GAP_CENTRE if row in (15, 16, 17) else GAP


def row_y():
    """Capm bottom of every row, -1 and 32 being the ring."""
    y = {-1: 0.0}
    for row in range(ROWS + 1):
        y[row] = y[row - 1] + UNIT + row_gap(row)
    return y


def segments(grid, row):
    """Runs of one net along a row, as (net, first column, last column)."""
    runs = []
    for column in range(COLUMNS):
        net = grid[(row, column)]
        if runs and runs[-1][0] == net:
            runs[-1][2] = column
        else:
            runs.append([net, column, column])
    return runs


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("cap_dac")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def bus_x(net):
    """Centre of a bit line; the last one sits nearest the ring."""
    from_ring = len(BUSES) - 1 - BUSES.index(net)
    ring_capm = -PITCH_X
    return ring_capm - BUS_CLEAR - BUS / 2 - from_ring * BUS_PITCH


def draw_unit(drawing, x, y):
    """Capm, its top contact, and its plate with the via2 tab below."""
    drawing.box("capm", x, y, x + UNIT, y + UNIT)
    drawing.square("via3", x + UNIT / 2, y + UNIT / 2)
    drawing.box("met3", x - PLATE, y - PLATE, x + UNIT + PLATE, y + UNIT + PLATE)
    drawing.box("met3", x + TAB_X, y - TAB_Y, x + UNIT - TAB_X, y)
    drawing.square("via2", x + UNIT / 2, y - 0.4)


def draw_dummy(drawing, x, y, outward):
    """Dummy unit with its capm tied to its plate, the tie placed outward."""
    drawing.box("capm", x, y, x + UNIT, y + UNIT)
    drawing.square("via3", x + UNIT / 2, y + UNIT / 2)
    dx, dy = outward
    tie_x = x + UNIT / 2 + dx * (UNIT / 2 + RING_TIE)
    tie_y = y + UNIT / 2 + dy * (UNIT / 2 + RING_TIE)
    drawing.square("via3", tie_x, tie_y)
    drawing.box("met4", min(x + STRIP_LOW, tie_x - 0.165), min(y + STRIP_LOW, tie_y - 0.165),
                max(x + STRIP_HIGH, tie_x + 0.165), max(y + STRIP_HIGH, tie_y + 0.165))


def draw_escape(drawing, net, y, x_start):
    """A met2 track from x_start back to its bit line, with the via2 up."""
    x_bus = bus_x(net)
    drawing.box("met2", x_bus - PAD_X, y - ESCAPE / 2, x_start, y + ESCAPE / 2)
    drawing.box("met2", x_bus - PAD_X, y - PAD_Y, x_bus + PAD_X, y + PAD_Y)
    drawing.square("via2", x_bus, y)
    return y


def build():
    drawing = Drawing()
    grid = placement()
    ys = row_y()
    x_left, x_right = -PITCH_X, COLUMNS * PITCH_X
    y_bottom, y_top = ys[-1], ys[ROWS]
    spine_x = (COLUMNS - 1) * PITCH_X + UNIT + (PITCH_X - UNIT) / 2
    bus_reach = {net: y_bottom - PIN_DROP for net in BUSES}

    # active half units and their met4 row strips
    for row in range(ROWS):
        y = ys[row]
        for column in range(COLUMNS):
            draw_unit(drawing, column * PITCH_X, y)
        drawing.box("met4", STRIP_LOW, y + STRIP_LOW, spine_x + SPINE / 2, y + STRIP_HIGH)

        # via track of each run, the first run leaving directly and the
        # others dropping to an escape track of their own
        for run, (net, first, last) in enumerate(segments(grid, row)):
            x0 = first * PITCH_X + UNIT / 2 - PAD_X
            x1 = last * PITCH_X + UNIT / 2 + PAD_X
            drawing.box("met2", x0, y + LINE_LOW, x1, y + LINE_HIGH)
            if run == 0:
                level = y + (LINE_LOW + LINE_HIGH) / 2
                drawing.box("met2", bus_x(net) - PAD_X, y + LINE_LOW, x0, y + LINE_HIGH)
                drawing.square("via2", bus_x(net), level)
            else:
                level = y + ESCAPE_FIRST - (run - 1) * ESCAPE_PITCH
                assert level - ESCAPE / 2 >= y - row_gap(row) + PLATE, (row, run)
                drawing.box("met2", x0, level - ESCAPE / 2, x0 + ESCAPE, y + LINE_LOW)
                draw_escape(drawing, net, level, x0 + ESCAPE)
            bus_reach[net] = max(bus_reach[net], level + CUT / 2 + 0.1)

    # top-plate spine beside the last column, out through the top ring
    top_pin = y_top + UNIT + RING_OUTER + PIN_DROP
    drawing.box("met4", spine_x - SPINE / 2, ys[0] + STRIP_LOW, spine_x + SPINE / 2, top_pin)
    drawing.text("m4text", "top", spine_x, top_pin - SPINE / 2)

    # dummy ring, both plates on the ring's met3
    for column in range(-1, COLUMNS + 1):
        draw_dummy(drawing, column * PITCH_X, y_bottom, (0, -1))
        draw_dummy(drawing, column * PITCH_X, y_top, (0, 1))
    for row in range(ROWS):
        draw_dummy(drawing, x_left, ys[row], (-1, 0))
        draw_dummy(drawing, x_right, ys[row], (1, 0))
    outer_left, outer_right = x_left - RING_OUTER, x_right + UNIT + RING_OUTER
    outer_bottom, outer_top = y_bottom - RING_OUTER, y_top + UNIT + RING_OUTER
    drawing.box("met3", outer_left, outer_bottom, outer_right, y_bottom + UNIT + PLATE)
    drawing.box("met3", outer_left, y_top - PLATE, outer_right, outer_top)
    drawing.box("met3", outer_left, outer_bottom, x_left + UNIT + PLATE, outer_top)
    drawing.box("met3", x_right - PLATE, outer_bottom, outer_right, outer_top)

    # bit lines down to their pins, vss joined to the ring below it
    pin_y = y_bottom - PIN_DROP
    for net in BUSES:
        x = bus_x(net)
        drawing.box("met3", x - BUS / 2, pin_y, x + BUS / 2, bus_reach[net])
        drawing.text("m3text", net, x, pin_y + BUS / 2)
    x_vss = bus_x("vss")
    drawing.box("met3", x_vss - BUS / 2, outer_bottom, outer_left, y_bottom)
    return drawing


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 700, 700)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "build" / "layout" / "cap_dac.gds"))
    parser.add_argument("--png", help="also draw the layout into this PNG")
    args = parser.parse_args()
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing = build()
    drawing.layout.write(str(output))
    box = drawing.cell.dbbox()
    print(f"cap_dac {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2 -> {output}")
    if args.png:
        picture(output, args.png)


if __name__ == "__main__":
    main()
