#!/usr/bin/env python3
# ==============================================================================
# sample_switch.py  Sample switch and its gate booster drawn with klayout.db
# ==============================================================================
"""Write build/layout/sample_switch.gds, and with --png the datasheet picture."""

import argparse
import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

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
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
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
VIA          = 0.15
END_DIFF     = 0.29     # outer source or drain
INNER_DIFF   = 0.28     # between two gates
GATE_SPACE   = 0.055    # licon to gate
ENDCAP       = 0.13
PAD_X        = 0.05     # poly around a poly licon
PAD_Y        = 0.08
PAD_GAP      = 0.28     # poly licon to diff, clear of the diff li columns
PAD_STAGGER  = 0.60
POLY_SPACE   = 0.21
NPC_MARGIN   = 0.10
IMPLANT      = 0.125
TRACK        = 0.26     # met1 track and met2 trunk width
TRACK_PITCH  = 0.50
TRACK_END    = 0.20
TRACK_GAP    = 0.30     # two tracks on one level
CHANNEL_GAP  = 0.45     # diff or pad to the first track
ISLAND_GAP   = 0.50
ROW_GAP      = 0.60     # column channel to the next gate channel
SLOT_PITCH   = 0.50
RING_TAP     = 0.41
RING_METAL   = 0.32
RING_PITCH   = 0.50
RING_MARGIN  = 0.60     # ring to rows and tracks
WELL         = 0.18
LVT_MARGIN   = 0.25
N_TO_P       = 0.70     # ptap ring to ntap ring

CUT2         = 0.20     # via2 and via3
PAD2         = 0.37     # met2 under a via2, 0.085 all round
PAD3         = 0.50     # met3 and met4 around a via3, met3 area over 0.24
STRIP        = 0.40     # met3 of the in and out pins
CAP          = 20.0     # capm side, as the schematic's w and l
PLATE        = 0.14     # met3 around capm
TAB          = 0.60     # bottom plate below capm, carrying the via2 of bottom
CAP_VIA      = 1.0      # via3 pitch over capm
CAP_EDGE     = 0.40     # outer via3 to the capm edge
TOP_CLEAR    = 1.40     # met3 of top to the bottom plate, over the 1.34 of capm.11
CAP_MARGIN   = 0.50     # n ring to the met3 of top

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# An island is one diffusion: width, length, source and drain nets left to
# right, gate nets left to right, and optionally "lvt". Fingers of one device
# are merged by LVS.
SWITCH_N   = (4.8, 0.15, ["in", "out", "in", "out", "in", "out"], ["gate"] * 5, "lvt")   # xswn, 24 um
SWITCH_P   = (1.0, 0.35, ["in", "out"], ["enb"], "lvt")                                  # xswp
INVERTER_P = (2.0, 0.15, ["vdd", "hold", "vdd", "enb", "vdd"], ["en"] * 4)              # xholdp, xinvp
PASS_P     = (1.0, 0.15, ["pass", "vdd"], ["en"])                                        # xpassp
INPUT_N    = (2.0, 0.15, ["bottom", "in"], ["gate"])                                     # xinput
CHARGE_N   = (2.0, 0.15, ["bottom", "vss", "bottom"], ["hold", "hold"])                  # xchgn
PASS_N     = (1.0, 0.15, ["bottom", "pass", "bottom"], ["en", "gate"])                   # xpassn, xpassg
INVERTER_N = (2.0, 0.15, ["enb", "vss", "lower"], ["en", "enb"])                         # xinvn, xoffn
HOLD_N     = (0.42, 1.0, ["hold", "vss"], ["en"])                                        # xholdn
RELEASE    = (4.0, 0.15, ["gate", "upper", "lower", "upper"], ["top", "vdd", "vdd"])     # xoffa, xoffb
HOLD_CAP   = (4.0, 2.0, ["vss", "vss"], ["hold"])                                        # xholdc
LIFT       = (2.0, 0.15, ["vdd", "top", "gate"], ["gate", "pass"])                       # xchgp, xlift

# Blocks bottom up, each inside its own guard ring: kind, ring net, rows. The
# lift pfets sit in a well of their own on top, under the capacitor.
BLOCKS = [
    ("p", "vdd", [[PASS_P, INVERTER_P, SWITCH_P]]),
    ("n", "vss", [[HOLD_N, INVERTER_N, PASS_N, CHARGE_N, RELEASE, HOLD_CAP, INPUT_N, SWITCH_N]]),
    ("p", "top", [[LIFT]]),
]

# Pins and exits. in and out leave in met3 from the switch nfet's column
# channel, en at the bottom edge, top and bottom rise to the capacitor.
EXIT_ROW   = 1
SIDES      = {"in": -1, "out": 1}
DOWN       = ["en"]
UP         = ["top", "bottom"]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sample_switch")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


class Measure:
    """Stands in for a drawing while a row is only measured."""

    def box(self, *args):
        pass

    def square(self, *args):
        pass


class Terminal:
    def __init__(self, net, x, top, gate):
        self.net = net
        self.x = x
        self.top = top          # li column reaches the channel from here
        self.gate = gate


def row_width(islands):
    total = 0.0
    for _, length, columns, _, *_ in islands:
        total += 2 * END_DIFF + (len(columns) - 2) * INNER_DIFF + (len(columns) - 1) * length
    return total + ISLAND_GAP * (len(islands) - 1)


def contacts(low, high, pitch=2 * CUT):
    """Centres of cuts filling low..high."""
    count = max(1, int((high - low - CUT) / pitch + 1e-6) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + i * pitch for i in range(count)]


def snap(value):
    return round(value / 0.005) * 0.005


def draw_row(drawing, kind, islands, y0):
    """Devices of one row with diffusion from y0; returns terminals, pad depth and height."""
    implant = "nsdm" if kind == "n" else "psdm"
    tallest = max(island[0] for island in islands)
    x = snap(-row_width(islands) / 2)
    left_edge = x
    terminals = []
    pads = []

    for width, length, columns, gates, *flavour in islands:
        left = x
        pad_w = max(length, CUT + 2 * PAD_X)
        pitch = length + INNER_DIFF
        staggered = pitch - pad_w < POLY_SPACE

        # diffusion and cuts
        column_x = []
        for index in range(len(columns)):
            if index == 0:
                column_x.append(x + END_DIFF - GATE_SPACE - CUT / 2)
                x += END_DIFF
            else:
                x += length
                last = index == len(columns) - 1
                column_x.append(x + GATE_SPACE + CUT / 2)
                x += END_DIFF if last else INNER_DIFF
        drawing.box("diff", left, y0, x, y0 + width)
        if "lvt" in flavour:
            drawing.box("lvtn", left - LVT_MARGIN, y0 - LVT_MARGIN, x + LVT_MARGIN, y0 + width + LVT_MARGIN)
        cuts_y = contacts(y0 + 0.06, y0 + width - 0.06)
        for net, cx in zip(columns, column_x):
            for cy in cuts_y:
                drawing.square("licon", cx, cy, CUT)
            terminals.append(Terminal(net, cx, cuts_y[0] - CUT / 2 - PAD_Y, False))

        # gates and their pads
        for index, net in enumerate(gates):
            gx = column_x[index] + CUT / 2 + GATE_SPACE + length / 2
            level = index % 2 if staggered else 0
            licon_top = y0 - PAD_GAP - level * PAD_STAGGER
            licon_bottom = licon_top - CUT
            drawing.box("poly", gx - length / 2, y0 + width + ENDCAP, gx + length / 2, licon_bottom - PAD_Y)
            drawing.box("poly", gx - pad_w / 2, licon_top + PAD_Y, gx + pad_w / 2, licon_bottom - PAD_Y)
            drawing.square("licon", gx, licon_top - CUT / 2, CUT)
            pads.append((gx, licon_bottom, licon_top))
            terminals.append(Terminal(net, gx, licon_top + PAD_Y, True))
        x += ISLAND_GAP

    right = x - ISLAND_GAP
    drawing.box(implant, left_edge - IMPLANT, y0 - IMPLANT, right + IMPLANT, y0 + tallest + IMPLANT)
    low = min(pad[1] for pad in pads)
    drawing.box("npc", min(p[0] for p in pads) - CUT / 2 - NPC_MARGIN, low - NPC_MARGIN,
                max(p[0] for p in pads) + CUT / 2 + NPC_MARGIN, max(p[2] for p in pads) + NPC_MARGIN)
    return terminals, y0 - low, tallest, (left_edge, right)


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
            cuts = [(a, cy) for a in contacts(sx0 + RING_TAP + 0.2, sx1 - RING_TAP - 0.2, RING_PITCH)]
        else:
            drawing.box("li", cx - CUT / 2, sy0 + inset, cx + CUT / 2, sy1 - inset)
            drawing.box("met1", cx - RING_METAL / 2, sy0, cx + RING_METAL / 2, sy1)
            cuts = [(cx, a) for a in contacts(sy0 + RING_TAP + 0.2, sy1 - RING_TAP - 0.2, RING_PITCH)]
        for px, py in cuts:
            px, py = snap(px), snap(py)
            drawing.square("licon", px, py, CUT)
            drawing.square("mcon", px, py, CUT)


# ------------------------------------------------------------------------------
# Tracks and trunks
# ------------------------------------------------------------------------------
def pack(wanted, extent):
    """Track levels of a channel, first fit."""
    clear = 2 * TRACK_END + TRACK_GAP
    levels = []
    for net in wanted:
        low, high = extent[net]
        for level in levels:
            if all(high + clear < extent[other][0] or low - clear > extent[other][1] for other in level):
                level.append(net)
                break
        else:
            levels.append([net])
    return levels


def ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def plan(rows, ring_net):
    """Trunk channels of every net that leaves its channel, and the slot of each trunk."""
    where = {}
    row_half = 0.0
    for number, row in enumerate(rows):
        terminals, _, _, (left, right) = draw_row(Measure(), row["kind"], row["islands"], 0.0)
        row_half = max(row_half, -left, right)
        for terminal in terminals:
            channel = 2 * number + (0 if terminal.gate else 1)
            where.setdefault(terminal.net, {}).setdefault(channel, []).append(terminal.x)

    # A ring net is joined inside its own block by the ring, so its trunk
    # reaches only the nearest of its channels there.
    block_of = {2 * n + side: row["block"] for n, row in enumerate(rows) for side in (0, 1)}
    top_channel = 2 * len(rows)
    span = {}
    for net, used in where.items():
        channels = sorted(used)
        home = [block for block, ring in ring_net.items() if ring == net]
        if home:
            outside = [c for c in channels if block_of[c] != home[0]]
            inside = [c for c in channels if block_of[c] == home[0]]
            if not outside:
                continue
            nearest = min(inside, key=lambda c: min(abs(c - o) for o in outside))
            channels = sorted(outside + [nearest])
        if len(channels) < 2 and net not in DOWN + UP + list(SIDES):
            continue
        low, high = channels[0], channels[-1]
        if net in DOWN:
            low = -1
        if net in UP:
            high = top_channel
        span[net] = (low, high, channels)

    # slots, widest spans first, each as close as it can be to its terminals
    limit = int((row_half - TRACK_END) / SLOT_PITCH + 1e-6)
    taken = {}
    slot_of = {}

    def stretch(net, x):
        return sum(max(0.0, min(xs) - x, x - max(xs)) for c, xs in where[net].items() if c in span[net][2])

    # in stays left of every out column of the exit channel, and out right of
    # every in column, so that neither pin's strip passes over the other
    def allowed(net, slot):
        if net not in SIDES:
            return True
        other = next(name for name in SIDES if name != net)
        xs = where[other][2 * EXIT_ROW + 1]
        x = slot * SLOT_PITCH
        return x < min(xs) - SLOT_PITCH / 2 if SIDES[net] < 0 else x > max(xs) + SLOT_PITCH / 2

    def free(net, slot):
        low, high, _ = span[net]
        return all(high < other_low or low > other_high
                   for other_low, other_high in (span[o][:2] for o in taken.get(slot, [])))

    for net in sorted(span, key=lambda n: (span[n][0] - span[n][1], n)):
        slots = [s for s in range(-limit - 4, limit + 5) if allowed(net, s) and free(net, s)]
        slot = min(slots, key=lambda s: (stretch(net, s * SLOT_PITCH) + (0.5 if abs(s) > limit else 0.0), abs(s)))
        taken.setdefault(slot, []).append(net)
        slot_of[net] = slot * SLOT_PITCH
    return span, slot_of


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def build():
    drawing = Drawing()
    rows = []
    ring_net = {}
    for block, (kind, ring, block_rows) in enumerate(BLOCKS):
        ring_net[block] = ring
        for islands in block_rows:
            rows.append({"block": block, "kind": kind, "islands": islands})
    span, trunk_x = plan(rows, ring_net)

    # each row's levels, to size every block's ring first
    layouts = []
    for number, row in enumerate(rows):
        ring = ring_net[row["block"]]
        terminals, depth, tallest, (left, right) = draw_row(Measure(), row["kind"], row["islands"], 0.0)
        extent = {}
        channels = {}
        for gate in (True, False):
            channel = 2 * number + (0 if gate else 1)
            nets = ordered(t.net for t in terminals if t.gate == gate)
            for net in nets:
                xs = [t.x for t in terminals if t.net == net and t.gate == gate]
                if net in span and channel in span[net][2]:
                    xs.append(trunk_x[net])
                extent[(net, gate)] = (min(xs) - TRACK_END, max(xs) + TRACK_END)
            channels[gate] = nets
        layouts.append({"terminals": terminals, "depth": depth, "tallest": tallest, "edges": (left, right),
                        "extent": extent, "channels": channels, "ring": ring})

    block_edges = {}
    for layout, row in zip(layouts, rows):
        lows = [layout["edges"][0]] + [low for (net, _), (low, _) in layout["extent"].items() if net != layout["ring"]]
        highs = [layout["edges"][1]] + [high for (net, _), (_, high) in layout["extent"].items() if net != layout["ring"]]
        old = block_edges.get(row["block"], (0.0, 0.0))
        block_edges[row["block"]] = (min(old[0], min(lows)), max(old[1], max(highs)))
    ring_x = {block: (snap(low - RING_MARGIN - RING_TAP), snap(high + RING_MARGIN + RING_TAP))
              for block, (low, high) in block_edges.items()}

    # rows and channels bottom up
    y = 0.0
    track_y = {}
    rings = []
    for block, (kind, ring, _) in enumerate(BLOCKS):
        if block > 0:
            y += N_TO_P
        ring_bottom = y
        y += RING_TAP + RING_MARGIN
        outer_left, outer_right = ring_x[block]
        for number, row in enumerate(rows):
            if row["block"] != block:
                continue
            layout = layouts[number]
            extent = dict(layout["extent"])
            for gate in (True, False):
                if (ring, gate) in extent:
                    extent[(ring, gate)] = (outer_left + 0.05, outer_right - 0.05)
            pure = {net: extent[(net, True)] for net in layout["channels"][True]}
            gate_levels = pack([n for n in layout["channels"][True] if n != ring]
                               + ([ring] if ring in pure else []), pure)
            pure = {net: extent[(net, False)] for net in layout["channels"][False]}
            column_levels = pack([n for n in layout["channels"][False] if n != ring]
                                 + ([ring] if ring in pure else []), pure)

            gate_top = y + len(gate_levels) * TRACK_PITCH
            diff_y = snap(gate_top + CHANNEL_GAP + layout["depth"])
            terminals, _, tallest, _ = draw_row(drawing, kind, row["islands"], diff_y)
            column_bottom = diff_y + tallest + CHANNEL_GAP
            levels_y = {}
            for level, nets in enumerate(gate_levels):
                for net in nets:
                    levels_y[(net, True)] = gate_top - TRACK_PITCH / 2 - level * TRACK_PITCH
            for level, nets in enumerate(column_levels):
                for net in nets:
                    levels_y[(net, False)] = column_bottom + TRACK_PITCH / 2 + level * TRACK_PITCH

            # tracks, li columns and contacts
            for (net, gate), ty in levels_y.items():
                low, high = extent[(net, gate)]
                drawing.box("met1", low, ty - TRACK / 2, high, ty + TRACK / 2)
                track_y.setdefault(net, {})[2 * number + (0 if gate else 1)] = ty
            for terminal in terminals:
                ty = levels_y[(terminal.net, terminal.gate)]
                end = ty - CUT / 2 - 0.04 if terminal.gate else ty + CUT / 2 + 0.04
                drawing.box("li", terminal.x - CUT / 2, terminal.top, terminal.x + CUT / 2, end)
                drawing.square("mcon", terminal.x, ty, CUT)
            y = column_bottom + len(column_levels) * TRACK_PITCH + ROW_GAP
        y += RING_MARGIN - ROW_GAP + RING_TAP
        rings.append((kind, ring, outer_left, ring_bottom, outer_right, y))

    for kind, _, x0, y0, x1, y1 in rings:
        draw_ring(drawing, kind, x0, y0, x1, y1)
        if kind == "p":
            drawing.box("nwell", x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)
    base = rings[0][3]

    # Capacitor over the lift well. Its bottom plate carries a tab for the via2
    # of bottom, since no via2 may sit under capm, and top climbs to it in met4
    # from a pad just above the block below the well.
    top_pad_y = rings[-2][5] + CAP_MARGIN + PAD3 / 2
    tab_bottom = top_pad_y + PAD3 / 2 + TOP_CLEAR
    cap_bottom = tab_bottom + TAB
    cap_left = -CAP / 2
    drawing.box("capm", cap_left, cap_bottom, cap_left + CAP, cap_bottom + CAP)
    drawing.box("met3", cap_left - PLATE, tab_bottom, cap_left + CAP + PLATE, cap_bottom + CAP + PLATE)
    drawing.box("met4", cap_left + CAP_EDGE - 0.2, cap_bottom + CAP_EDGE - 0.2,
                cap_left + CAP - CAP_EDGE + 0.2, cap_bottom + CAP - CAP_EDGE + 0.2)
    count = int((CAP - 2 * CAP_EDGE) / CAP_VIA + 1e-6) + 1
    for i in range(count):
        for j in range(count):
            drawing.square("via3", cap_left + CAP_EDGE + i * CAP_VIA, cap_bottom + CAP_EDGE + j * CAP_VIA, CUT2)

    # trunks
    tab_y = tab_bottom + TAB / 2 - 0.05
    for net, x in trunk_x.items():
        ys = [track_y[net][c] for c in span[net][2]]
        low, high = min(ys) - TRACK_END, max(ys) + TRACK_END
        if net in DOWN:
            low = base - 0.5
            drawing.text("m2text", net, x, base - 0.3)
        if net == "bottom":
            high = tab_y + PAD2 / 2
            drawing.box("met2", x - PAD2 / 2, tab_y - PAD2 / 2, x + PAD2 / 2, tab_y + PAD2 / 2)
            drawing.square("via2", x, tab_y, CUT2)
        if net == "top":
            high = max(high, top_pad_y + PAD2 / 2)
            drawing.box("met2", x - PAD2 / 2, top_pad_y - PAD2 / 2, x + PAD2 / 2, top_pad_y + PAD2 / 2)
            drawing.square("via2", x, top_pad_y, CUT2)
            drawing.square("met3", x, top_pad_y, PAD3)
            drawing.square("via3", x, top_pad_y, CUT2)
            drawing.box("met4", x - PAD3 / 2, top_pad_y - PAD3 / 2, x + PAD3 / 2, cap_bottom + CAP_EDGE)
        drawing.box("met2", x - TRACK / 2, low, x + TRACK / 2, high)
        for ty in ys:
            drawing.square("via", x, ty, VIA)

    # in and out in met3 to the cell's sides
    frame = drawing.top.dbbox()
    exit_channel = 2 * EXIT_ROW + 1
    for net, side in SIDES.items():
        x = trunk_x[net]
        ty = track_y[net][exit_channel]
        edge = frame.left if side < 0 else frame.right
        drawing.box("met2", x - PAD2 / 2, ty - PAD2 / 2, x + PAD2 / 2, ty + PAD2 / 2)
        drawing.square("via2", x, ty, CUT2)
        drawing.box("met3", x - side * PAD3 / 2, ty - STRIP / 2, edge, ty + STRIP / 2)
        drawing.text("m3text", net, edge - side * 0.3, ty)

    # supply labels on the rings
    for kind, ring, x0, y0, x1, y1 in rings:
        if ring in ("vdd", "vss"):
            drawing.text("m1text", ring, (x0 + x1) / 2, y0 + RING_TAP / 2)

    frame = drawing.top.dbbox()
    return drawing, (frame.width(), frame.height())


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 360, 840)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "build/layout/sample_switch.gds"))
    parser.add_argument("--png", help="also draw the layout into this PNG")
    args = parser.parse_args()
    drawing, (width, height) = build()
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    print(f"sample_switch {width:.2f} x {height:.2f} um, {width * height:.0f} um2 -> {output}")
    if args.png:
        picture(output, args.png)


if __name__ == "__main__":
    main()
