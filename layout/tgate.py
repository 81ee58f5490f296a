#!/usr/bin/env python3
# ==============================================================================
# tgate.py  Cal and range switches drawn with klayout.db
# ==============================================================================
"""Write build/layout/cal_switch.gds and range_switch.gds, and with --png-dir their pictures."""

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
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "lvtn":   (125, 44),
    "m1text": (68, 5),
    "m2text": (69, 5),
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
SLOT_PITCH   = 0.50
RING_TAP     = 0.41
RING_METAL   = 0.32
RING_PITCH   = 0.50
RING_MARGIN  = 0.60     # ring to rows and trunks
WELL         = 0.18
LVT_MARGIN   = 0.25     # lvtn past the diffusion
N_TO_P       = 0.70     # ptap ring to ntap ring
PORT_REACH   = 0.50     # port trunks past the rings

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# An island is one diffusion: width, length, source and drain nets left to
# right, gate nets left to right, and optionally "lvt". Fingers are kept as
# wide as the devices allow, because the kit's LVT models raise the threshold
# of a narrow finger. The plate takes the pfet's inner column. Ports leave at
# the bottom (en) or the top edge (the others).
CELLS = {
    "cal_switch": {
        "rows": [
            ("n", [(1.0, 0.15, ["enb", "vss"], ["en"]),                    # enable inverter
                   (6.0, 0.15, ["ref", "top"], ["en"], "lvt")]),           # one finger
            ("p", [(2.0, 0.15, ["enb", "vdd"], ["en"]),                    # enable inverter
                   (7.0, 0.35, ["ref", "top", "ref"], ["enb"] * 2, "lvt")]),   # 14/0.35 as two fingers
        ],
        "ports": {"top": "top", "ref": "top", "en": "bottom"},
    },
    "range_switch": {
        "rows": [
            ("n", [(1.0, 0.15, ["enb", "vss"], ["en"]),                    # enable inverter
                   (4.0, 0.15, ["in", "out"], ["en"], "lvt")]),            # one finger
            ("p", [(2.0, 0.15, ["enb", "vdd"], ["en"]),                    # enable inverter
                   (4.0, 0.35, ["in", "out", "in"], ["enb"] * 2, "lvt")]),     # 8/0.35 as two fingers
        ],
        "ports": {"in": "top", "out": "top", "en": "bottom"},
    },
}
SUPPLY = {"n": "vss", "p": "vdd"}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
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


def draw_row(drawing, kind, islands, y0):
    """Devices of one row with diffusion from y0; returns terminals, pad depth and height."""
    implant = "nsdm" if kind == "n" else "psdm"
    tallest = max(island[0] for island in islands)
    x = -row_width(islands) / 2
    terminals = []
    pads = []

    for width, length, columns, gates, *flavour in islands:
        left = x
        pad_w = max(length, CUT + 2 * PAD_X)
        staggered = length + INNER_DIFF - pad_w < POLY_SPACE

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
    drawing.box(implant, -row_width(islands) / 2 - IMPLANT, y0 - IMPLANT, right + IMPLANT, y0 + tallest + IMPLANT)
    low = min(pad[1] for pad in pads)
    drawing.box("npc", min(p[0] for p in pads) - CUT / 2 - NPC_MARGIN, low - NPC_MARGIN,
                max(p[0] for p in pads) + CUT / 2 + NPC_MARGIN, max(p[2] for p in pads) + NPC_MARGIN)
    return terminals, y0 - low, tallest


def draw_ring(drawing, kind, x0, y0, x1, y1):
    implant = "psdm" if kind == "n" else "nsdm"
    sides = [(x0, y0, x1, y0 + RING_TAP), (x0, y1 - RING_TAP, x1, y1),
             (x0, y0, x0 + RING_TAP, y1), (x1 - RING_TAP, y0, x1, y1)]
    inset = (RING_METAL - CUT) / 2
    for sx0, sy0, sx1, sy1 in sides:
        drawing.box("tap", sx0, sy0, sx1, sy1)
        drawing.box(implant, sx0 - IMPLANT, sy0 - IMPLANT, sx1 + IMPLANT, sy1 + IMPLANT)
        cx, cy = (sx0 + sx1) / 2, (sy0 + sy1) / 2
        if sx1 - sx0 > sy1 - sy0:
            drawing.box("li", sx0 + inset, cy - CUT / 2, sx1 - inset, cy + CUT / 2)
            drawing.box("met1", sx0, cy - RING_METAL / 2, sx1, cy + RING_METAL / 2)
            cuts = [(a, cy) for a in contacts(sx0 + RING_TAP + 0.2, sx1 - RING_TAP - 0.2, RING_PITCH)]
        else:
            drawing.box("li", cx - CUT / 2, sy0 + inset, cx + CUT / 2, sy1 - inset)
            drawing.box("met1", cx - RING_METAL / 2, sy0, cx + RING_METAL / 2, sy1)
            cuts = [(cx, a) for a in contacts(sy0 + RING_TAP + 0.2, sy1 - RING_TAP - 0.2, RING_PITCH)]
        for cut_x, cut_y in cuts:
            drawing.square("licon", cut_x, cut_y, CUT)
            drawing.square("mcon", cut_x, cut_y, CUT)


# ------------------------------------------------------------------------------
# Channels and trunks
# ------------------------------------------------------------------------------
def ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def pack(nets, extent):
    """Track levels of one channel, first fit."""
    clear = 2 * TRACK_END + TRACK_GAP
    levels = []
    for net in nets:
        low, high = extent[net]
        for level in levels:
            if all(high + clear < extent[other][0] or low - clear > extent[other][1] for other in level):
                level.append(net)
                break
        else:
            levels.append([net])
    return levels


def build(cell):
    drawing = Drawing(cell)
    rows, ports = CELLS[cell]["rows"], CELLS[cell]["ports"]
    half = max(row_width(islands) for _, islands in rows) / 2
    outer = half + RING_MARGIN + RING_TAP

    # channels that each net uses, 2 r below row r and 2 r + 1 above it
    where = {}
    for number, (kind, islands) in enumerate(rows):
        terminals, _, _ = draw_row(Measure(), kind, islands, 0.0)
        for terminal in terminals:
            channel = 2 * number + (0 if terminal.gate else 1)
            where.setdefault(terminal.net, {}).setdefault(channel, []).append(terminal.x)

    # Trunks run in met2 over the rows. A net gets one where it uses two
    # channels or leaves as a port, in the free slot nearest its terminals.
    top_channel = 2 * len(rows)
    span = {}
    for net, used in where.items():
        if net in SUPPLY.values():
            continue
        low, high = min(used), max(used)
        if net in ports:
            low, high = (-1, high) if ports[net] == "bottom" else (low, top_channel)
        if high > low:
            span[net] = (low, high)
    limit = int((half - TRACK_END) / SLOT_PITCH)
    taken = {}
    trunks = {}
    for net in sorted(span, key=lambda n: (span[n][0] - span[n][1], n)):
        xs = [x for column in where[net].values() for x in column]
        centre = sum(xs) / len(xs)
        slots = sorted(range(-limit, limit + 1), key=lambda slot: (abs(slot * SLOT_PITCH - centre), slot))
        slot = next(slot for slot in slots
                    if all(span[net][1] < span[other][0] or span[net][0] > span[other][1]
                           for other in taken.get(slot, [])))
        taken.setdefault(slot, []).append(net)
        trunks[net] = slot * SLOT_PITCH

    # rows and channels bottom up
    y = 0.0
    track_y = {}
    rings = []
    for number, (kind, islands) in enumerate(rows):
        if number > 0:
            y += N_TO_P
        ring_bottom = y
        y += RING_TAP + RING_MARGIN
        supply = SUPPLY[kind]

        terminals, depth, tallest = draw_row(Measure(), kind, islands, 0.0)
        gate_nets = ordered(t.net for t in terminals if t.gate)
        column_nets = ordered(t.net for t in terminals if not t.gate)
        extent = {}
        for net in gate_nets + column_nets:
            xs = [t.x for t in terminals if t.net == net]
            if net in trunks:
                xs.append(trunks[net])
            extent[net] = (min(xs), max(xs))
        extent[supply] = (-outer, outer)
        gate_levels = pack(gate_nets, extent)
        column_levels = pack([n for n in column_nets if n != supply] + [supply], extent)

        # gate channel below the row, column channel above it
        gate_top = y + len(gate_levels) * TRACK_PITCH
        diff_y = gate_top + CHANNEL_GAP + depth
        terminals, depth, tallest = draw_row(drawing, kind, islands, diff_y)
        column_bottom = diff_y + tallest + CHANNEL_GAP
        levels_y = {}
        for level, nets in enumerate(gate_levels):
            for net in nets:
                levels_y[(net, True)] = gate_top - TRACK_PITCH / 2 - level * TRACK_PITCH
        for level, nets in enumerate(column_levels):
            for net in nets:
                levels_y[(net, False)] = column_bottom + TRACK_PITCH / 2 + level * TRACK_PITCH

        # tracks, li columns and contacts
        for (net, gate), track in levels_y.items():
            if net == supply:
                low, high = -outer + 0.05, outer - 0.05
            else:
                low, high = extent[net][0] - TRACK_END, extent[net][1] + TRACK_END
            drawing.box("met1", low, track - TRACK / 2, high, track + TRACK / 2)
            track_y.setdefault(net, []).append(track)
        for terminal in terminals:
            track = levels_y[(terminal.net, terminal.gate)]
            end = track - CUT / 2 - 0.04 if terminal.gate else track + CUT / 2 + 0.04
            drawing.box("li", terminal.x - CUT / 2, terminal.top, terminal.x + CUT / 2, end)
            drawing.square("mcon", terminal.x, track, CUT)
        y = column_bottom + len(column_levels) * TRACK_PITCH + RING_MARGIN + RING_TAP
        rings.append((kind, ring_bottom, y))

    # trunks and port labels
    base, top = rings[0][1], rings[-1][2]
    for net, x in trunks.items():
        tracks = track_y[net]
        low, high = min(tracks) - TRACK_END, max(tracks) + TRACK_END
        if ports.get(net) == "bottom":
            low = base - PORT_REACH
            drawing.text("m2text", net, x, base - PORT_REACH / 2)
        elif ports.get(net) == "top":
            high = top + PORT_REACH
            drawing.text("m2text", net, x, top + PORT_REACH / 2)
        drawing.box("met2", x - TRACK / 2, low, x + TRACK / 2, high)
        for track in tracks:
            drawing.square("via", x, track, VIA)

    # guard rings, wells and supply labels
    for kind, bottom, ring_top in rings:
        draw_ring(drawing, kind, -outer, bottom, outer, ring_top)
        if kind == "p":
            drawing.box("nwell", -outer - WELL, bottom - WELL, outer + WELL, ring_top + WELL)
        drawing.text("m1text", SUPPLY[kind], 0.0, bottom + RING_TAP / 2)

    return drawing, (2 * (outer + WELL), top - base + 2 * PORT_REACH)


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 500, 600)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output-dir", default=str(ROOT / "build/layout"))
    parser.add_argument("--png-dir", help="also draw each layout into CELL_layout.png there")
    args = parser.parse_args()
    for cell in CELLS:
        drawing, (width, height) = build(cell)
        output = pathlib.Path(args.output_dir) / f"{cell}.gds"
        output.parent.mkdir(parents=True, exist_ok=True)
        drawing.layout.write(str(output))
        print(f"{cell} {width:.2f} x {height:.2f} um, {width * height:.0f} um2 -> {output}")
        if args.png_dir:
            picture(output, pathlib.Path(args.png_dir) / f"{cell}_layout.png")


if __name__ == "__main__":
    main()
