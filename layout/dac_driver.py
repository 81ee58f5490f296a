#!/usr/bin/env python3
# ==============================================================================
# dac_driver.py  DAC bottom-plate drivers drawn with klayout.db
# ==============================================================================
"""Write build/layout/dac_driver.gds, and with --png the datasheet picture."""

import argparse
import math
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import dac_driver as design  # noqa: E402

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "diff":   (65, 20),
    "tap":    (65, 44),
    "nwell":  (64, 20),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "npc":    (95, 20),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "lvtn":   (125, 44),
    "m1text": (68, 5),
    "m2text": (69, 5),
    "m3text": (70, 5),
}

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------
CUT          = 0.17     # licon and mcon
CUT_PITCH    = 0.36     # mcon along a strap
VIA          = 0.15
VIA_PITCH    = 0.32
VIA2         = 0.20
VIA2_PITCH   = 0.40
VIA_MARGIN   = 0.085    # met1, met2 and met3 past via and via2
END_DIFF     = 0.29     # outer source or drain
INNER_DIFF   = 0.28     # between two gates
GATE_SPACE   = 0.055    # licon to gate
ENDCAP       = 0.13
PAD_X        = 0.05     # poly around a poly licon
PAD_Y        = 0.08
PAD_GAP      = 0.28     # poly licon to diff
GATE_DEPTH   = 0.60     # diff to the bottom of the gate contact
GATE_PAD     = 0.34     # met1 under the input via
LI_PAD       = 0.27
STRAP        = 0.26     # met1 over a source or drain
STACK_PAD    = 0.28     # met2 between via and via2 on a drain
NPC_MARGIN   = 0.10
IMPLANT      = 0.125
TRACK        = 0.26     # met2 input trunk
TRACK_GAP    = 0.30     # drain stacks to the rail
MET2_GAP     = 0.14
STACK_GAP    = 0.30     # diff to the drain stacks
COLUMN_GAP   = 0.90     # lvtn of two neighbours stays apart
BAR_END      = 0.085    # met3 past via2
RAIL         = 1.00     # vss and vref tracks across the rows
RING_TAP     = 0.41
RING_METAL   = 0.32
RING_PITCH   = 0.50
RING_MARGIN  = 0.60     # ring to rows and tracks
WELL         = 0.18
LVT_MARGIN   = 0.25
N_TO_P       = 0.70     # ptap ring to ntap ring
PIN_STUB     = 0.50     # ports run this far past the rings

# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------
# Fingers are at most this wide, so the bit-8 pull-up folds four times and the
# rows stay about as tall as the columns are wide.
FINGER_P = 2.0
FINGER_N = 1.0

# Output met3 width per um of pull-up. Bit 8 gets 1 um and two via2 and three
# via on each drain, for a pull-down peak of about 1 mA at ff into 0.5 pF. The
# small halves keep the width that a via2 stack needs.
OUTPUT_PER_UM = 0.125
OUTPUT_MIN    = 0.40

BITS = range(design.BITS - 1, -1, -1)
HALVES = [("h", bit) for bit in BITS] + [("l", bit) for bit in BITS]


def pullup_width(bit):
    return design.width(design.PULLUP_WIDTH_MSB, design.PULLUP_WIDTH_MIN, bit)


def pulldown_width(bit):
    return design.width(design.PULLDOWN_WIDTH_MSB, design.PULLDOWN_WIDTH_MIN, bit)


def snap(value):
    return round(value * 200) / 200


def snap_up(value):
    return math.ceil(value * 200 - 1e-6) / 200


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("dac_driver")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def contacts(low, high, pitch=2 * CUT, size=CUT):
    """Centres of cuts filling low..high."""
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + i * pitch for i in range(count)]


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
class Island:
    """One folded device: fingers of equal width, sources at both ends."""

    def __init__(self, width, length, limit):
        self.fingers = max(1, math.ceil(width / limit - 1e-9))
        self.finger = width / self.fingers
        assert abs(snap(self.finger) - self.finger) < 1e-9, width
        self.length = length
        self.span = 2 * END_DIFF + (self.fingers - 1) * INNER_DIFF + self.fingers * length

    def columns(self, x):
        """Source and drain cut columns and gate centres, island centred on x."""
        left = x - self.span / 2
        cuts, gates = [], []
        edge = left + END_DIFF
        cuts.append(edge - GATE_SPACE - CUT / 2)
        for _ in range(self.fingers):
            gates.append(edge + self.length / 2)
            edge += self.length
            cuts.append(edge + GATE_SPACE + CUT / 2)
            edge += INNER_DIFF
        nets = ["source" if index % 2 == 0 else "drain" for index in range(len(cuts))]
        return list(zip(nets, cuts)), gates


def draw_island(drawing, island, x, y0, contact_x, flavour):
    """Diffusion, gates joined by a poly bar below, and the gate contact."""
    columns, gates = island.columns(x)
    drawing.box("diff", x - island.span / 2, y0, x + island.span / 2, y0 + island.finger)
    if flavour == "lvt":
        drawing.box("lvtn", x - island.span / 2 - LVT_MARGIN, y0 - LVT_MARGIN,
                    x + island.span / 2 + LVT_MARGIN, y0 + island.finger + LVT_MARGIN)
    for _, cx in columns:
        for cy in contacts(y0 + 0.06, y0 + island.finger - 0.06):
            drawing.square("licon", cx, cy, CUT)

    # gates, one bar under them all reaching the input trunk
    licon_top = y0 - PAD_GAP
    licon_bottom = licon_top - CUT
    bar_low = licon_bottom - PAD_Y
    for gx in gates:
        drawing.box("poly", gx - island.length / 2, bar_low, gx + island.length / 2, y0 + island.finger + ENDCAP)
    pad = CUT / 2 + PAD_X
    left = min(gates[0] - island.length / 2, contact_x - pad)
    right = max(gates[-1] + island.length / 2, contact_x + pad)
    drawing.box("poly", left, bar_low, right, licon_top + PAD_Y)

    # poly, li, met1 and via stacked on the trunk
    cy = licon_top - CUT / 2
    drawing.square("licon", contact_x, cy, CUT)
    drawing.box("npc", contact_x - CUT / 2 - NPC_MARGIN, licon_bottom - NPC_MARGIN,
                contact_x + CUT / 2 + NPC_MARGIN, licon_top + NPC_MARGIN)
    drawing.box("li", contact_x - LI_PAD / 2, licon_bottom - PAD_Y, contact_x + LI_PAD / 2, licon_top + PAD_Y)
    drawing.square("mcon", contact_x, cy, CUT)
    drawing.square("met1", contact_x, cy, GATE_PAD)
    drawing.square("via", contact_x, cy, VIA)
    return columns, cy


def hookup(drawing, columns, y0, finger, stack, rail):
    """met1 on every cut column, drains up to their via stacks, sources up to the rail."""
    cuts = contacts(y0 + 0.06, y0 + finger - 0.06)
    li_low, li_high = cuts[0] - CUT / 2 - PAD_Y, cuts[-1] + CUT / 2 + PAD_Y
    rows = contacts(li_low, li_high, CUT_PITCH)
    for net, cx in columns:
        drawing.box("li", cx - CUT / 2, li_low, cx + CUT / 2, li_high)
        for cy in rows:
            drawing.square("mcon", cx, cy, CUT)
        high = stack[1] if net == "drain" else rail[1]
        drawing.box("met1", cx - STRAP / 2, rows[0] - CUT / 2 - 0.06, cx + STRAP / 2, high)
        if net == "drain":
            drawing.box("met2", cx - STACK_PAD / 2, stack[0], cx + STACK_PAD / 2, stack[1])
            for cy in contacts(stack[0] + VIA_MARGIN, stack[1] - VIA_MARGIN, VIA_PITCH, VIA):
                drawing.square("via", cx, cy, VIA)
            for cy in contacts(stack[0] + VIA_MARGIN, stack[1] - VIA_MARGIN, VIA2_PITCH, VIA2):
                drawing.square("via2", cx, cy, VIA2)


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
class Column:
    def __init__(self, side, bit):
        self.output = f"b{side}{bit}"
        self.gate_n = f"d{side}{bit}"
        self.gate_p = f"u{side}{bit}" if side == "h" and bit in design.RANGE_BITS else self.gate_n
        self.pullup = Island(pullup_width(bit), design.PULLUP_LENGTH, FINGER_P)
        self.pulldown = Island(pulldown_width(bit), design.PULLDOWN_LENGTH, FINGER_N)
        self.wire = max(OUTPUT_MIN, snap(OUTPUT_PER_UM * pullup_width(bit)))

        # The n-gate input runs left of the n drain stacks and a separate p-gate
        # input right of them; both pass the n row on met2 beside those stacks.
        drains = [abs(cx) for net, cx in self.pulldown.columns(0.0)[0] if net == "drain"]
        offset = snap_up(max(drains) + STACK_PAD / 2 + MET2_GAP + TRACK / 2)
        self.trunk_n = -offset
        self.trunk_p = offset if self.gate_p != self.gate_n else -offset
        reach = offset + max(TRACK / 2, CUT / 2 + PAD_X, GATE_PAD / 2)
        bars = [abs(edge) for island in (self.pullup, self.pulldown) for edge in self.bar(island, 0.0)]
        self.half = max([reach, self.pullup.span / 2, self.pulldown.span / 2] + bars)
        self.x = 0.0

    def bar(self, island, x):
        """met3 across the drain stacks and the output trunk."""
        drains = [cx for net, cx in island.columns(x)[0] if net == "drain"]
        return (min(drains + [x - self.wire / 2]) - VIA2 / 2 - BAR_END,
                max(drains + [x + self.wire / 2]) + VIA2 / 2 + BAR_END)


def place(columns):
    x = 0.0
    for column in columns:
        x += column.half
        column.x = x
        x += column.half + COLUMN_GAP
    shift = (x - COLUMN_GAP) / 2
    for column in columns:
        column.x = snap(column.x - shift)
    return shift


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def build():
    drawing = Drawing()
    columns = [Column(side, bit) for side, bit in HALVES]
    half = place(columns)
    outer = snap(half + RING_MARGIN + RING_TAP)
    widest = max(column.wire for column in columns)

    # n row in a ptap ring on vss, p row in an ntap ring on vref
    rows = {}
    y = 0.0
    for kind in ("n", "p"):
        ring_bottom = y
        diff_y = y + RING_TAP + RING_MARGIN + GATE_DEPTH
        tallest = max((c.pulldown if kind == "n" else c.pullup).finger for c in columns)
        stack_y = diff_y + tallest + STACK_GAP
        rail_y = stack_y + widest + TRACK_GAP
        ring_top = rail_y + RAIL + RING_MARGIN + RING_TAP
        rows[kind] = {"ring": (ring_bottom, ring_top), "diff": diff_y, "stack": stack_y,
                      "rail": (rail_y, rail_y + RAIL), "tallest": tallest}
        y = ring_top + N_TO_P
    base, top = rows["n"]["ring"][0], rows["p"]["ring"][1]

    # devices, and a met3 bar over each row's drain stacks
    gate_y = {}
    for column in columns:
        for kind in ("n", "p"):
            row = rows[kind]
            island = column.pulldown if kind == "n" else column.pullup
            trunk = column.trunk_n if kind == "n" else column.trunk_p
            flavour = "lvt" if kind == "p" else ""
            cuts, cy = draw_island(drawing, island, column.x, row["diff"], column.x + trunk, flavour)
            gate_y[(column.output, kind)] = cy

            stack = (row["stack"], row["stack"] + column.wire)
            hookup(drawing, cuts, row["diff"], island.finger, stack, row["rail"])
            low, high = column.bar(island, column.x)
            drawing.box("met3", low, stack[0], high, stack[1])

        # output on met3 from the n row out of the top edge
        drawing.box("met3", column.x - column.wire / 2, rows["n"]["stack"], column.x + column.wire / 2, top + PIN_STUB)
        drawing.text("m3text", column.output, column.x, top + PIN_STUB / 2)

        # inputs on met2 from the bottom edge, a shared gate's trunk on to the p row
        trunks = {column.trunk_n: (column.gate_n, "n"), column.trunk_p: (column.gate_p, "p")}
        for trunk, (gate, kind) in trunks.items():
            tx = column.x + trunk
            reach = gate_y[(column.output, kind)] + GATE_PAD / 2
            drawing.box("met2", tx - TRACK / 2, base - PIN_STUB, tx + TRACK / 2, reach)
            drawing.text("m2text", gate, tx, base - PIN_STUB / 2)

    # implants over each row
    for kind, implant in (("n", "nsdm"), ("p", "psdm")):
        row = rows[kind]
        left = columns[0].x - max(columns[0].pullup.span, columns[0].pulldown.span) / 2
        right = columns[-1].x + max(columns[-1].pullup.span, columns[-1].pulldown.span) / 2
        drawing.box(implant, left - IMPLANT, row["diff"] - IMPLANT, right + IMPLANT,
                    row["diff"] + row["tallest"] + IMPLANT)

    # rails, rings and the well
    for kind, supply in (("n", "vss"), ("p", "vref")):
        row = rows[kind]
        drawing.box("met1", -outer + 0.05, row["rail"][0], outer - 0.05, row["rail"][1])
        drawing.text("m1text", supply, 0.0, sum(row["rail"]) / 2)
        draw_ring(drawing, kind, -outer, row["ring"][0], outer, row["ring"][1])
    drawing.box("nwell", -outer - WELL, rows["p"]["ring"][0] - WELL, outer + WELL, rows["p"]["ring"][1] + WELL)

    return drawing, (2 * outer, top - base + 2 * PIN_STUB)


def draw_ring(drawing, kind, x0, y0, x1, y1):
    implant = "psdm" if kind == "n" else "nsdm"
    sides = [(x0, y0, x1, y0 + RING_TAP), (x0, y1 - RING_TAP, x1, y1),
             (x0, y0, x0 + RING_TAP, y1), (x1 - RING_TAP, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        drawing.box("tap", sx0, sy0, sx1, sy1)
        drawing.box(implant, sx0 - IMPLANT, sy0 - IMPLANT, sx1 + IMPLANT, sy1 + IMPLANT)
        cx, cy = (sx0 + sx1) / 2, (sy0 + sy1) / 2
        horizontal = sx1 - sx0 > sy1 - sy0
        inset = (RING_METAL - CUT) / 2
        if horizontal:
            drawing.box("li", sx0 + inset, cy - CUT / 2, sx1 - inset, cy + CUT / 2)
            drawing.box("met1", sx0, cy - RING_METAL / 2, sx1, cy + RING_METAL / 2)
            along = contacts(sx0 + RING_TAP + 0.2, sx1 - RING_TAP - 0.2, RING_PITCH)
            cuts = [(a, cy) for a in along]
        else:
            drawing.box("li", cx - CUT / 2, sy0 + inset, cx + CUT / 2, sy1 - inset)
            drawing.box("met1", cx - RING_METAL / 2, sy0, cx + RING_METAL / 2, sy1)
            along = contacts(sy0 + RING_TAP + 0.2, sy1 - RING_TAP - 0.2, RING_PITCH)
            cuts = [(cx, a) for a in along]
        for cx_, cy_ in cuts:
            drawing.square("licon", cx_, cy_, CUT)
            drawing.square("mcon", cx_, cy_, CUT)


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_box(view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0))
    view.save_image(str(png), 900, 340)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "build/layout/dac_driver.gds"))
    parser.add_argument("--png", help="also draw the layout into this PNG")
    args = parser.parse_args()
    drawing, (width, height) = build()
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    print(f"dac_driver {width:.2f} x {height:.2f} um, {width * height:.0f} um2 -> {output}")
    if args.png:
        picture(output, args.png)


if __name__ == "__main__":
    main()
