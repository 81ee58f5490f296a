#!/usr/bin/env python3
# ==============================================================================
# comparator.py  Comparator and trim array drawn with klayout.db
# ==============================================================================
"""Write build/layout/comparator.gds, and with --png the datasheet picture."""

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
SLOT_PITCH   = 0.60
SPINE_GAP    = 1.00     # rows to the first trunk
RING_TAP     = 0.41
RING_METAL   = 0.32
RING_PITCH   = 0.50
RING_MARGIN  = 0.60     # ring to rows and trunks
WELL         = 0.18
N_TO_P       = 0.70     # ptap ring to ntap ring

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# An island is one diffusion: width, length, source and drain nets left to
# right, gate nets left to right. Rows are listed bottom up, each block inside
# its own guard ring, and every row is mirror symmetric about x = 0 with p and
# n names exchanged.
UNIT_W, UNIT_L = 0.42, 0.23


def units(line, gate, count):
    return (UNIT_W, UNIT_L, [line] * (count + 1), [gate] * count)


def mirrored(left, swap):
    """The right half of a row: the left half reversed and renamed."""
    right = []
    for width, length, columns, gates in reversed(left):
        right.append((width, length, [swap(net) for net in reversed(columns)],
                      [swap(net) for net in reversed(gates)]))
    return right


# Pairs sit at mirrored places. A true-line driver takes the complement line
# where its complement-line twin takes the trim bit.
PAIRS = [("xp", "xn"), ("inp", "inn"), ("sp", "sn"), ("outp", "outn"), ("ap", "an"), ("yp", "yn")]
PAIRS += [(f"c{bit}", f"d{bit}") for bit in range(6)]
TWIN = {left: right for left, right in PAIRS}
TWIN.update({right: left for left, right in PAIRS})
MIRROR = dict(TWIN)
MIRROR.update({f"t{bit}": f"c{bit}" for bit in range(6)})


def swap(net):
    return MIRROR.get(net, net)


def symmetric(left, center=()):
    return list(left) + list(center) + mirrored(left, swap)


# trim units, xp on the left and its twin on xn on the right
TRIM_P = "xp"
TRIM_ROWS = [
    symmetric([units("c5", TRIM_P, 16)]),
    symmetric([units("c5", TRIM_P, 16)]),
    symmetric([units("c4", TRIM_P, 16)]),
    symmetric([units("c3", TRIM_P, 8), units("c2", TRIM_P, 4), units("c1", TRIM_P, 2),
               units("c0", TRIM_P, 1)]),
]

# trim line drivers, complement lines on the left and true lines on the right
DRIVER_N = symmetric([(2.0, 0.15, ["c5", "vss", "c4"], ["t5", "t4"]),
                      (0.42, 0.15, ["c3", "vss", "c2"], ["t3", "t2"]),
                      (0.42, 0.15, ["c1", "vss", "c0"], ["t1", "t0"])])
DRIVER_P = symmetric([(2.0, 0.15, ["c5", "vdd", "c4"], ["t5", "t4"]),
                      (0.84, 0.15, ["c3", "vdd", "c2"], ["t3", "t2"]),
                      (0.84, 0.15, ["c1", "vdd", "c0"], ["t1", "t0"])],
                     [(0.84, 0.15, ["xp", "vdd", "xn"], ["clk", "clk"])])            # precharge

# Preamp input pair, fingers A A B B B B A A. The end dummies have gate, source
# and drain on the tail, so LVS drops them as shorted devices.
PAIR = [(1.0, 0.5,                                                                  # 4/0.5 as four fingers
         ["tail", "tail", "xp", "tail", "xn", "tail", "xn", "tail", "xp", "tail", "tail"],
         ["tail", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "tail"])]
PAIR_TAIL = symmetric([(0.5, 0.15, ["clkb", "vss"], ["clk"])],                       # latch clock inverter
                      [(1.0, 0.15, ["vss", "tail", "vss"], ["clk", "clk"])])        # tail switch, 2 um as two fingers

# latch and SR latch
LATCH_N = symmetric([(0.42, 0.15, ["ap", "vss", "yp"], ["clkb", "clkb"])],          # reset
                    [(0.5, 0.15, ["yp", "vss", "yn"], ["yn", "yp"])])
LATCH_OUT_N = symmetric([(0.42, 0.15, ["sp", "vss"], ["yp"])],
                        [(0.84, 0.15, ["outp", "mp", "vss", "mn", "outn"], ["sp", "outn", "outp", "sn"])])
LATCH_P = symmetric([(1.0, 0.15, ["vdd", "latch_tail"], ["clkb"])],
                    [(1.0, 0.15, ["yp", "ap", "latch_tail", "an", "yn"], ["yn", "xp", "xn", "yp"])])
LATCH_OUT_P = symmetric([(1.0, 0.15, ["clkb", "vdd"], ["clk"]),                      # latch clock inverter
                         (0.84, 0.15, ["outp", "vdd", "outp"], ["sp", "outn"])],
                        [(0.84, 0.15, ["sp", "vdd", "sn"], ["yp", "yn"])])

BLOCKS = [
    ("n", TRIM_ROWS + [DRIVER_N]),
    ("n", [PAIR_TAIL, PAIR]),
    ("n", [LATCH_N, LATCH_OUT_N]),
    ("p", [LATCH_P]),
    ("p", [LATCH_OUT_P, DRIVER_P]),
]

PORTS = ["inp", "inn", "clk", "t5", "t4", "t3", "t2", "t1", "t0", "outp", "outn"]
PROBES = ["xp", "xn", "sp", "sn"]
SUPPLY = {"n": "vss", "p": "vdd"}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("comparator")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


class Terminal:
    def __init__(self, net, x, top, gate):
        self.net = net
        self.x = x
        self.top = top          # li column reaches the channel from here
        self.gate = gate


def row_width(islands):
    total = 0.0
    for _, length, columns, _ in islands:
        total += 2 * END_DIFF + (len(columns) - 2) * INNER_DIFF + (len(columns) - 1) * length
    return total + ISLAND_GAP * (len(islands) - 1)


def contacts(low, high, pitch=2 * CUT):
    """Centres of cuts filling low..high."""
    count = max(1, int((high - low - CUT) / pitch + 1e-6) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + i * pitch for i in range(count)]


def draw_row(drawing, kind, islands, y0):
    """Devices of one row with diffusion from y0; returns terminals and pad depth."""
    implant = "nsdm" if kind == "n" else "psdm"
    tallest = max(island[0] for island in islands)
    x = -row_width(islands) / 2
    terminals = []
    pads = []

    for width, length, columns, gates in islands:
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


# ------------------------------------------------------------------------------
# Channels and trunks
# ------------------------------------------------------------------------------
def pack(wanted, extent):
    """Track levels of a channel; the two nets of a pair share a level where they can."""
    clear = 2 * TRACK_END + TRACK_GAP

    def fits(net, level):
        low, high = extent[net]
        return all(high + clear < extent[other][0] or low - clear > extent[other][1] for other in level)

    levels = []
    for net in wanted:
        if any(net in level for level in levels):
            continue
        group = [net, TWIN[net]] if TWIN.get(net) in wanted else [net]
        for level in levels:
            if all(fits(member, level) for member in group) and (len(group) == 1 or fits(group[1], level + [net])):
                level.extend(group)
                break
        else:
            if len(group) == 2 and fits(group[1], [net]):
                levels.append(group)
            else:
                levels.extend([member] for member in group)
    return levels


def build():
    drawing = Drawing()

    # rows in place, channels still empty
    rows = []
    for block, (kind, block_rows) in enumerate(BLOCKS):
        for islands in block_rows:
            rows.append({"block": block, "kind": kind, "islands": islands})
    half = max(row_width(row["islands"]) for row in rows) / 2

    # nets that leave their channel get a trunk
    channels = {}
    for number, row in enumerate(rows):
        for width, length, columns, gates in row["islands"]:
            for net in gates:
                channels.setdefault(net, set()).add(2 * number)
            for net in columns:
                channels.setdefault(net, set()).add(2 * number + 1)
    top_channel = 2 * len(rows)
    trunks = {}
    span = {}
    for net, used in channels.items():
        if net in SUPPLY.values():
            continue
        if len(used) > 1 or net in PORTS or net in PROBES:
            span[net] = (min(used), top_channel if net in PORTS else max(used))

    # Trunk slots in mirrored pairs: a left and a right net, or one net on both
    # sides, so that xp and xn, inp and inn meet the same neighbours.
    right_of = dict(PAIRS)
    slots = {}
    for net in sorted(span, key=lambda net: (span[net][0], net)):
        if net in slots:
            continue
        if net in right_of and right_of[net] in span:
            group = [(net, -1), (right_of[net], 1)]
        elif net in right_of.values() and swap(net) in span:
            group = [(swap(net), -1), (net, 1)]
        else:
            group = [(net, -1), (net, 1)]
        slot = 0
        while any(slot in slots.get(other, {}).get(side, ()) and not (span[member][1] < span[other][0]
                                                                     or span[member][0] > span[other][1])
                  for member, side in group for other in slots):
            slot += 1
        for member, side in group:
            slots.setdefault(member, {}).setdefault(side, []).append(slot)
    for net, sides in slots.items():
        trunks[net] = [side * (half + SPINE_GAP + slot * SLOT_PITCH) for side, used in sides.items() for slot in used]
    outer = max(abs(x) for xs in trunks.values() for x in xs) + SLOT_PITCH + RING_MARGIN

    # rows and channels bottom up
    y = 0.0
    track_y = {}
    rings = []
    for block, (kind, block_rows) in enumerate(BLOCKS):
        if block > 0 and BLOCKS[block - 1][0] != kind:
            y += N_TO_P
        elif block > 0:
            y -= RING_TAP
        ring_bottom = y
        y += RING_TAP + RING_MARGIN
        for row in [r for r in rows if r["block"] == block]:
            number = rows.index(row)
            supply = SUPPLY[kind]

            # gate channel below, depth known once the row is drawn
            terminals, depth, tallest = draw_row(Measure(), kind, row["islands"], 0.0)
            gate_nets = _ordered(t.net for t in terminals if t.gate)
            column_nets = _ordered(t.net for t in terminals if not t.gate)
            extent = {}
            for net in gate_nets + column_nets:
                xs = [t.x for t in terminals if t.net == net]
                xs += trunks.get(net, [])
                extent[net] = (min(xs), max(xs))
            for net in (supply,):
                extent[net] = (-outer, outer)
            gate_levels = pack(gate_nets, extent)
            column_levels = pack([n for n in column_nets if n != supply] + ([supply] if supply in column_nets else []),
                                 extent)

            gate_top = y + len(gate_levels) * TRACK_PITCH
            diff_y = gate_top + CHANNEL_GAP + depth
            terminals, depth, tallest = draw_row(drawing, kind, row["islands"], diff_y)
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
                low, high = extent[net]
                if net == supply:
                    low, high = -outer + 0.05, outer - 0.05
                else:
                    low, high = low - TRACK_END, high + TRACK_END
                drawing.box("met1", low, ty - TRACK / 2, high, ty + TRACK / 2)
                track_y.setdefault(net, []).append(ty)
            for terminal in terminals:
                ty = levels_y[(terminal.net, terminal.gate)]
                end = ty - CUT / 2 - 0.04 if terminal.gate else ty + CUT / 2 + 0.04
                drawing.box("li", terminal.x - CUT / 2, terminal.top, terminal.x + CUT / 2, end)
                drawing.square("mcon", terminal.x, ty, CUT)
            y = column_bottom + len(column_levels) * TRACK_PITCH + RING_MARGIN
        y += RING_TAP
        rings.append((kind, ring_bottom, y))

    # trunks
    top = rings[-1][2]
    for net, x in [(net, x) for net, xs in trunks.items() for x in xs]:
        ys = track_y[net]
        high = top + 0.5 if net in PORTS else max(ys) + TRACK_END
        drawing.box("met2", x - TRACK / 2, min(ys) - TRACK_END, x + TRACK / 2, high)
        for ty in ys:
            drawing.square("via", x, ty, VIA)
        if net in PORTS:
            drawing.text("m2text", net, x, top + 0.3)
        elif net in PROBES:
            drawing.text("m2text", net, x, max(ys))

    # guard rings and wells
    for kind, bottom, ring_top in rings:
        draw_ring(drawing, kind, -outer, bottom, outer, ring_top)
    wells = [(b, t) for k, b, t in rings if k == "p"]
    drawing.box("nwell", -outer - WELL, min(w[0] for w in wells) - WELL, outer + WELL, max(w[1] for w in wells) + WELL)
    for supply, kind in (("vss", "n"), ("vdd", "p")):
        bottom = min(b for k, b, t in rings if k == kind)
        drawing.text("m1text", supply, 0.0, bottom + RING_TAP / 2)

    return drawing, (2 * outer, top)


class Measure:
    """Stands in for a drawing while a row is only measured."""

    def box(self, *args):
        pass

    def square(self, *args):
        pass


def _ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def draw_ring(drawing, kind, x0, y0, x1, y1):
    implant = "psdm" if kind == "n" else "nsdm"
    half = RING_TAP / 2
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
    view.zoom_fit()
    view.save_image(str(png), 900, 700)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "build/layout/comparator.gds"))
    parser.add_argument("--png", help="also draw the layout into this PNG")
    args = parser.parse_args()
    drawing, (width, height) = build()
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    print(f"comparator {width:.2f} x {height:.2f} um, {width * height:.0f} um2 -> {output}")
    if args.png:
        picture(output, args.png)


if __name__ == "__main__":
    main()
