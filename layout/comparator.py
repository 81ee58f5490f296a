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
LVT_MARGIN   = 0.25     # lvtn past the diffusion; two lvt islands side by side share one lvtn
N_TO_P       = 0.70     # ptap ring to ntap ring

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# An island is one diffusion: width, length, source and drain nets left to
# right, gate nets left to right, and optionally "lvt". Rows are listed bottom
# up, each block inside its own guard ring, and every row is mirror symmetric
# about x = 0 with p and n names exchanged.
UNIT_W, UNIT_L = 0.42, 0.18


def units(line, gate, count):
    return (UNIT_W, UNIT_L, [line] * (count + 1), [gate] * count)


def mirrored(left, swap):
    """The right half of a row: the left half reversed and renamed."""
    right = []
    for width, length, columns, gates, *flavour in reversed(left):
        right.append((width, length, [swap(net) for net in reversed(columns)],
                      [swap(net) for net in reversed(gates)], *flavour))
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
DRIVER_N = [(2.0, 0.15, ["c5", "vss", "c4"], ["t5", "t4"]),
            (0.42, 0.15, ["c3", "vss", "c2"], ["t3", "t2"]),
            (0.42, 0.15, ["c1", "vss", "c0"], ["t1", "t0"])]
DRIVER_P = [(2.0, 0.15, ["c5", "vdd", "c4"], ["t5", "t4"]),
            (0.84, 0.15, ["c3", "vdd", "c2"], ["t3", "t2"]),
            (0.84, 0.15, ["c1", "vdd", "c0"], ["t1", "t0"])]

# Preamp input pair, fingers A A B B B B A A. The end dummies have gate, source
# and drain on the tail, so LVS drops them as shorted devices.
PAIR = [(1.25, 0.5,                                                                 # 5/0.5 as four fingers
         ["tail", "tail", "xp", "tail", "xn", "tail", "xn", "tail", "xp", "tail", "tail"],
         ["tail", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "tail"])]
PAIR_TAIL = [(1.0, 0.15, ["vss", "tail", "vss"], ["clk", "clk"])]                   # tail switch, 2 um as two fingers

# Latch and SR latch. The trim drivers sit in rows of their own either side of
# the trim units, so that no trim line runs past the latch. The latch clock
# inverter and the output inverters share the two rows of the latch core, so
# that yp, yn and clkb stay within those rows. The latch input pair sits at
# both ends of the core, clear of the centre, so that xp and xn share a track
# level and meet the same neighbours.
DRIVER_N_ROW = symmetric(DRIVER_N)
DRIVER_P_ROW = symmetric(DRIVER_P)
LATCH_OUT_N = symmetric([], [(0.84, 0.15, ["outp", "mp", "vss", "mn", "outn"], ["sp", "outn", "outp", "sn"])])
LATCH_N = symmetric([(0.5, 0.15, ["clkb", "vss"], ["clk"]),                           # latch clock inverter
                     (0.42, 0.15, ["sp", "vss"], ["yp"]),                             # output inverter
                     (0.42, 0.15, ["ap", "vss", "yp"], ["clkb", "clkb"])],            # reset
                    [(0.5, 0.15, ["yp", "vss", "yn"], ["yn", "yp"])])
LATCH_P = symmetric([(1.0, 0.15, ["clkb", "vdd"], ["clk"]),                           # latch clock inverter
                     (0.84, 0.15, ["sp", "vdd"], ["yp"]),                             # output inverter
                     (0.84, 0.15, ["xp", "vdd"], ["clk"]),                            # precharge
                     (1.0, 0.15, ["vdd", "latch_tail"], ["clkb"])],
                    [(1.0, 0.15, ["latch_tail", "ap"], ["xp"]),
                     (1.0, 0.35, ["ap", "yp"], ["yn"], "lvt"),                        # cross-coupled, low threshold
                     (1.0, 0.35, ["yn", "an"], ["yp"], "lvt"),
                     (1.0, 0.15, ["an", "latch_tail"], ["xn"])])
LATCH_OUT_P = symmetric([(0.84, 0.15, ["outp", "vdd", "outp"], ["sp", "outn"])])

BLOCKS = [
    ("p", [DRIVER_P_ROW]),
    ("n", TRIM_ROWS + [DRIVER_N_ROW]),
    ("n", [PAIR, PAIR_TAIL]),
    ("n", [LATCH_OUT_N, LATCH_N]),
    ("p", [LATCH_P, LATCH_OUT_P]),
]

PORTS = ["inp", "inn", "clk", "t5", "t4", "t3", "t2", "t1", "t0", "outp", "outn"]
LOWER_PORTS = ["inp", "inn", "t5", "t4", "t3", "t2", "t1", "t0"]                   # the others leave at the top
PROBES = ["xp", "xn", "sp", "sn"]
SIGNAL_PATH = ["xp", "yp", "ap", "sp", "clk", "clkb", "tail", "outp"]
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
    for _, length, columns, _, *_ in islands:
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
    drawing.box(implant, -row_width(islands) / 2 - IMPLANT, y0 - IMPLANT, right + IMPLANT, y0 + tallest + IMPLANT)
    low = min(pad[1] for pad in pads)
    drawing.box("npc", min(p[0] for p in pads) - CUT / 2 - NPC_MARGIN, low - NPC_MARGIN,
                max(p[0] for p in pads) + CUT / 2 + NPC_MARGIN, max(p[2] for p in pads) + NPC_MARGIN)
    return terminals, y0 - low, tallest


# ------------------------------------------------------------------------------
# Channels and trunks
# ------------------------------------------------------------------------------
def balanced(extent):
    """Mirror twins clear of the centre keep their tracks, other tracks are made
    symmetric, and a twin's track as long as its twin's."""
    clear = 2 * TRACK_END + TRACK_GAP
    reach = {net: max(-low, high) for net, (low, high) in extent.items()}
    result = {}
    for net, (low, high) in extent.items():
        twin = extent.get(TWIN.get(net))
        if twin and abs(twin[0] + high) < 1e-6 and abs(twin[1] + low) < 1e-6 and (high < -clear / 2 or low > clear / 2):
            result[net] = (low, high)
        else:
            half = max(reach[net], reach.get(TWIN.get(net), 0.0))
            result[net] = (-half, half)
    return result


def pack(wanted, extent, flip):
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
                levels.extend([member] for member in (group[::-1] if flip else group))
    return levels


def build():
    drawing = Drawing()

    # rows in place, channels still empty
    rows = []
    for block, (kind, block_rows) in enumerate(BLOCKS):
        for islands in block_rows:
            rows.append({"block": block, "kind": kind, "islands": islands})
    half = max(row_width(row["islands"]) for row in rows) / 2

    # nets that leave their channel get a trunk, inputs and trim bits run to the
    # bottom edge and the clock and outputs to the top, so outputs never pass
    # the inputs
    where = {}
    for number, row in enumerate(rows):
        terminals, _, _ = draw_row(Measure(), row["kind"], row["islands"], 0.0)
        for terminal in terminals:
            channel = 2 * number + (0 if terminal.gate else 1)
            where.setdefault(terminal.net, {}).setdefault(channel, []).append(terminal.x)
    top_channel = 2 * len(rows)
    span = {}
    for net, used in where.items():
        if net in SUPPLY.values():
            continue
        low, high = min(used), max(used)
        if net in PORTS:
            span[net] = (-1, high) if net in LOWER_PORTS else (low, top_channel)
        elif high > low or net in PROBES:
            span[net] = (low, high)

    # Trunks run in met2 over the rows, in mirrored slots: the two nets of a
    # pair at -x and x, any other net at both or on the centre line, so that
    # xp and xn meet the same neighbours. Nodes of the signal path go first.
    right_of = dict(PAIRS)
    taken = {}
    trunks = {}
    limit = int((half - TRACK_END) / SLOT_PITCH)

    def moving(net):
        return net in SIGNAL_PATH or TWIN.get(net) in SIGNAL_PATH

    def free(slot, net):
        """No trunk on it, and no moving trunk beside a moving net."""
        def apart(other):
            return span[net][1] < span[other][0] or span[net][0] > span[other][1]
        beside = [other for side in (slot - 1, slot + 1) for other in taken.get(side, [])]
        return (all(apart(other) for other in taken.get(slot, []))
                and all(apart(other) for other in beside if moving(net) and moving(other)))

    def stretch(net, x):
        return sum(max(0.0, min(xs) - x, x - max(xs)) for xs in where[net].values())

    def order(net):
        return (net not in SIGNAL_PATH, span[net][0] - span[net][1], net)

    for net in sorted(span, key=order):
        if net in trunks or net in right_of.values():
            continue
        twin = right_of.get(net, net)
        first = 1 if twin != net else 0
        slots = sorted(range(first, limit + 1),
                       key=lambda slot: (stretch(net, -slot * SLOT_PITCH) + stretch(twin, slot * SLOT_PITCH), slot))
        slot = next(slot for slot in slots if free(-slot, net) and free(slot, twin))
        for member, place in {(net, -slot), (twin, slot)}:
            taken.setdefault(place, []).append(member)
            trunks.setdefault(member, []).append(place * SLOT_PITCH)
    outer = half + RING_MARGIN + RING_TAP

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
            extent = balanced(extent)
            extent[supply] = (-outer, outer)
            gate_levels = pack(gate_nets, extent, number % 2 == 1)
            column_levels = pack([n for n in column_nets if n != supply] + ([supply] if supply in column_nets else []),
                                 extent, number % 2 == 0)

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
    base = rings[0][1]
    for net, x in [(net, x) for net, xs in trunks.items() for x in xs]:
        ys = track_y[net]
        low, high = min(ys) - TRACK_END, max(ys) + TRACK_END
        if net in PORTS and span[net][0] < 0:
            low = base - 0.5
            drawing.text("m2text", net, x, base - 0.3)
        elif net in PORTS:
            high = top + 0.5
            drawing.text("m2text", net, x, top + 0.3)
        elif net in PROBES:
            drawing.text("m2text", net, x, max(ys))
        drawing.box("met2", x - TRACK / 2, low, x + TRACK / 2, high)
        for ty in ys:
            drawing.square("via", x, ty, VIA)

    # guard rings and wells
    for kind, bottom, ring_top in rings:
        draw_ring(drawing, kind, -outer, bottom, outer, ring_top)
    for kind, bottom, ring_top in rings:
        if kind == "p":
            drawing.box("nwell", -outer - WELL, bottom - WELL, outer + WELL, ring_top + WELL)

    # vdd straps joining the two p rings, on their outer sides
    p_rings = [(b, t) for k, b, t in rings if k == "p"]
    for x in (-outer + RING_TAP / 2, outer - RING_TAP / 2):
        drawing.box("met2", x - RING_METAL / 2, p_rings[0][0], x + RING_METAL / 2, p_rings[-1][1])
        for bottom, ring_top in p_rings:
            for y in contacts(bottom + RING_TAP, ring_top - RING_TAP, 1.0):
                drawing.square("via", x, y, VIA)
    for supply, kind in (("vss", "n"), ("vdd", "p")):
        bottom = min(b for k, b, t in rings if k == kind)
        drawing.text("m1text", supply, 0.0, bottom + RING_TAP / 2)

    return drawing, (2 * outer, top - base)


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
