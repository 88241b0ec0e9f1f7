import os
import re
import sys

import klayout.db as db

OUTPUT_DIR = "build/layout"

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "m2_label": (69, 5), "m2_pin": (69, 16), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
}
# Implants and wells are merged and their gaps closed (half the layer spacing here), because
# neighbouring strips otherwise leave slivers below the minimum spacing.
CLOSING = {"nsdm": 0.19, "psdm": 0.19, "npc": 0.135, "nwell": 0.64, "lvtn": 0.19}

# DIMENSIONS (um)
CUT = 0.17              # licon and mcon (licon.1, ct.1)
SD_LENGTH = 0.34        # licon 0.085 from each gate (licon.11)
ENDCAP = 0.13           # poly.8
COLUMN = 0.26           # metal1 column, metal2 track (via.4a, m2.4)
PITCH = 0.49            # also poly pads 0.22 apart (poly.2)
LEVEL0 = -0.34          # first gate contact, 0.255 off the diffusion (licon.9, psdm.5a)
LEVEL = 0.40            # li1 bars 0.23 apart (li.3)
TRACK = 0.46
GAP = 0.5
WELL_GAP = 0.8          # added between n and p strips (difftap.9, nwell.5a)
TAP_WIDTH = 0.41        # licon.7


def ports_of(path, name):
    text = re.sub(r"\n\+", " ", open(path).read())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [port for port in fields[2:] if "=" not in port]
    raise SystemExit(f"{name} not in {path}")


# STRIPS AND ROWS
# Gate nets in right get their column on the right of the strip, those in both get one on
# each side, and those in tied (dummies) are joined to the outer sources of the same net. A
# shared strip contacts every gate on the first level, so its gate nets must not interleave.
def mos(kind, nets, w, l=0.15, right=(), both=(), tied=(), shared=False):
    return {"kind": kind, "nets": nets.split() if isinstance(nets, str) else nets, "w": w,
            "l": l, "right": set(right), "both": set(both), "tied": set(tied), "shared": shared}


def levels_of(item):
    gate_nets = dict.fromkeys(item["nets"][1::2])
    return {n: 0 if item["shared"] else k for k, n in enumerate(gate_nets)}


def tap(kind, net, w):
    return {"kind": kind, "net": net, "w": w}


def row(left, centre=(), flip=False):
    return {"left": list(left), "centre": list(centre), "flip": flip}


# SHAPES

class Drawing:

    def __init__(self, name, ports):
        self.name, self.ports = name, ports
        self.boxes = []         # (layer, x1, y1, x2, y2, row), row None for absolute
        self.columns = []       # (row, net, x, y0), each taken up to its track later
        self.rows = []          # (top, depth, flip)
        self.labels = []
        self.row, self.flip = None, False

    def box(self, layer, x1, y1, x2, y2, row=-2):
        if row == -2:
            row = self.row
            if self.flip:
                y1, y2 = -y1, -y2
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), row))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def column(self, net, x, y0):
        self.columns.append((self.row, net, x, -y0 if self.flip else y0))


def contacts(drawing, cut, x, y1, y2, pitch):
    count = max(1, int((y2 - y1 - CUT) / pitch + 1e-6) + 1)
    y = (y1 + y2) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        drawing.square(cut, x, y + i * pitch, CUT)
    return y - CUT / 2


def strip_width(item):
    if "net" in item:
        return TAP_WIDTH + 0.4
    nets, l = item["nets"], item["l"]
    columns = len(set(nets[1::2]) - item["tied"]) + len(item["both"])
    return columns * PITCH + (len(nets) // 2 + 1) * SD_LENGTH + len(nets) // 2 * l


def strip(drawing, x0, item, uncontacted):
    width = strip_width(item)
    at = lambda u: x0 + (width - u if item.get("mirror") else u)
    rect = lambda layer, x1, y1, x2, y2: drawing.box(layer, at(x1), y1, at(x2), y2)
    kind, w = item["kind"], item["w"]
    in_well = kind in ("p", "plvt", "ntap")
    implant = "psdm" if kind in ("p", "plvt", "ptap") else "nsdm"

    # TAP
    if "net" in item:
        rect("tap", 0.2, 0, 0.2 + TAP_WIDTH, w)
        rect(implant, 0.075, -0.125, 0.325 + TAP_WIDTH, w + 0.125)
        if in_well:
            rect("nwell", 0.02, -0.18, 0.38 + TAP_WIDTH, drawing.top + 0.18)
        cx = 0.2 + TAP_WIDTH / 2
        contacts(drawing, "licon", at(cx), 0.08, w - 0.08, 2 * CUT)
        rect("li", cx - CUT / 2, 0, cx + CUT / 2, w)
        drawing.column(item["net"], at(cx), contacts(drawing, "mcon", at(cx), 0, w, 0.36) - 0.06)
        return

    # DIFFUSION
    nets, l = item["nets"], item["l"]
    gate_nets, level = list(dict.fromkeys(nets[1::2])), levels_of(item)
    tied = item["tied"]
    left = [n for n in gate_nets if n not in (item["right"] - item["both"]) | tied]
    right = [n for n in gate_nets if n in (item["right"] | item["both"]) - tied]
    x_start, x_end = len(left) * PITCH, width - len(right) * PITCH
    column_x = {n: [k * PITCH + COLUMN / 2] for k, n in enumerate(left)}
    for k, n in enumerate(right):
        column_x.setdefault(n, []).append(x_end + k * PITCH + PITCH - COLUMN / 2)
    rect("diff", x_start, 0, x_end, w)
    rect(implant, x_start - 0.125, -0.125, x_end + 0.125, w + 0.125)
    if in_well:
        rect("nwell", -0.18, -0.18, width + 0.18, drawing.top + 0.18)
    if kind == "plvt":
        rect("lvtn", x_start - 0.18, -0.18, x_end + 0.18, w + 0.18)

    # FINGERS
    heads, sources = {n: [] for n in gate_nets}, {}
    x = x_start
    for i, net in enumerate(nets):
        if i % 2 == 0:
            # A net of a single diffusion region, such as the node inside a series stack,
            # connects to nothing else and is left without contacts.
            cx = x + SD_LENGTH / 2
            sources.setdefault(net, []).append(cx)
            if net not in uncontacted:
                contacts(drawing, "licon", at(cx), 0.08, w - 0.08, 2 * CUT)
                rect("li", cx - CUT / 2, 0, cx + CUT / 2, w)
                drawing.column(net, at(cx), contacts(drawing, "mcon", at(cx), 0, w, 0.36) - 0.06)
            x += SD_LENGTH
        else:
            cx, y_gate = x + l / 2, LEVEL0 - level[net] * LEVEL
            pad = max(l, 0.27)
            rect("poly", x, y_gate - 0.165, x + l, w + ENDCAP)
            rect("poly", cx - pad / 2, y_gate - 0.165, cx + pad / 2, y_gate + 0.165)
            drawing.square("licon", at(cx), y_gate, CUT)
            heads[net].append(cx)
            x += l
    head_x = [x for xs in heads.values() for x in xs]
    rect("npc", min(head_x) - 0.185, LEVEL0 - max(level.values()) * LEVEL - 0.185,
         max(head_x) + 0.185, LEVEL0 + 0.185)

    # GATE BARS
    for net in gate_nets:
        y_gate = LEVEL0 - level[net] * LEVEL
        if net in tied:
            ends = (min(sources[net]), max(sources[net]))
            rect("li", ends[0] - CUT / 2, y_gate - CUT / 2, ends[1] + CUT / 2, y_gate + CUT / 2)
            for x in ends:
                rect("li", x - CUT / 2, y_gate, x + CUT / 2, 0)
            continue
        xs = column_x[net]
        x1, x2 = min(heads[net] + xs) - 0.165, max(heads[net] + xs) + 0.165
        if item["shared"]:
            # Bars that meet end to end are cut back to the heads, which are enclosed from
            # above and below instead, to keep the li1 spacing.
            for head in heads[net]:
                rect("li", head - CUT / 2, y_gate - 0.165, head + CUT / 2, y_gate + 0.165)
            if xs[0] < min(heads[net]):
                x2 = max(heads[net]) + CUT / 2
            else:
                x1 = min(heads[net]) - CUT / 2
        rect("li", x1, y_gate - CUT / 2, x2, y_gate + CUT / 2)
        for cx in xs:
            drawing.square("mcon", at(cx), y_gate, CUT)
            drawing.column(net, at(cx), y_gate - 0.145)


def mirrored(item, swap):
    image = dict(item, mirror=not item.get("mirror", False))
    if "nets" in item:
        image["nets"] = [swap.get(n, n) for n in item["nets"]]
        image["right"] = {swap.get(n, n) for n in item["right"]}
        image["both"] = {swap.get(n, n) for n in item["both"]}
        image["tied"] = {swap.get(n, n) for n in item["tied"]}
    else:
        image["net"] = swap.get(item["net"], item["net"])
    return image


def strips_of(spec, swap):
    right = [mirrored(item, swap) for item in reversed(spec["left"])] if swap else []
    return spec["left"] + spec["centre"] + right


def draw_row(drawing, spec, swap, uncontacted):
    items = strips_of(spec, swap)
    drawing.row, drawing.flip = len(drawing.rows), spec["flip"]
    drawing.top = max([item["w"] for item in items] + [0.5])
    in_well = lambda item: item["kind"] in ("p", "plvt", "ntap")
    gaps = [GAP + (WELL_GAP if in_well(a) != in_well(b) else 0) for a, b in zip(items, items[1:])]
    x = -(sum(map(strip_width, items)) + sum(gaps)) / 2
    for item, gap in zip(items, gaps + [0]):
        strip(drawing, x, item, uncontacted)
        x += strip_width(item) + gap
    levels = max([max(levels_of(item).values()) + 1 for item in items if "nets" in item] + [1])
    drawing.rows.append((max(item["w"] for item in items), -LEVEL0 + (levels - 1) * LEVEL + 0.45,
                         spec["flip"]))


# WIRING

def route(drawing, swap, order=(), balance=False, draw=True):
    channel_of = lambda r: r - 1 if drawing.rows[r][2] else r
    channels = {}
    for r, net, x, y0 in drawing.columns:
        channels.setdefault(channel_of(r), {}).setdefault(net, []).append(x)
    where = {}
    for c, nets in sorted(channels.items()):
        for n in nets:
            where.setdefault(n, []).append(c)
    edges = [b[1] for b in drawing.boxes] + [b[3] for b in drawing.boxes]
    x_min, x_max = min(edges), max(edges)
    rank = lambda n: (order.index(n) if n in order else len(order), n)

    # SPINES
    # Mirror nets get spines at the same distance on opposite sides. A net of both halves
    # (power, clock) gets one on each side.
    spines, left_count, right_count = {}, 0, 0
    for n in sorted((n for n in where if len(where[n]) > 1), key=rank):
        if n in spines:
            continue
        mirror = swap.get(n, n)
        west = sum(x for c in where[n] for x in channels[c][n]) < 0
        if swap:
            left_count = right_count = max(left_count, right_count)
        left, right = x_min - 0.4 - left_count * PITCH, x_max + 0.4 + right_count * PITCH
        if mirror != n and mirror in where:
            spines[n], spines[mirror] = ([left], [right]) if west else ([right], [left])
        elif swap:
            spines[n] = [left, right]
        else:
            spines[n] = [left] if west else [right]
        left_count += any(x < 0 for x in spines[n] + spines.get(mirror, []))
        right_count += any(x > 0 for x in spines[n] + spines.get(mirror, []))

    # TRACKS
    # A shared channel is filled in three groups (lower row, both rows, flipped row) to keep
    # columns from crossing. With balance, mirror nets share a track down to 0.2 between their
    # metal2 ends, and a pair that needs two tracks lies between two supply tracks and swaps
    # order from one channel to the next, so that both nets see the same neighbours.
    tracks, track_count, shields, turns = {}, {}, [], {}
    for c, nets in sorted(channels.items()):
        slots, span = [], {}
        for n in nets:
            xs = nets[n] + spines.get(n, [])
            span[n] = (min(xs) - 0.15, max(xs) + 0.15)
        free = lambda i, n: i >= len(slots) or all(
            span[n][1] + 0.8 < a or b + 0.8 < span[n][0] for a, b in slots[i])
        gap = 0.6 if balance else 0.8
        apart = lambda n, m: span[n][1] + gap < span[m][0] or span[m][1] + gap < span[n][0]
        rows_of = {n: {r for r, m, x, y in drawing.columns if m == n and channel_of(r) == c}
                   for n in nets}
        group = lambda n: (c + 1 in rows_of[n]) + (c not in rows_of[n])
        supply = next((n for n in order if n in nets and len(spines.get(n, [])) == 2), None)
        stacked = lambda n: (swap.get(n, n) != n and swap[n] in nets
                             and group(swap[n]) == group(n) and not apart(n, swap[n]))
        early = lambda n: (n != supply and not stacked(n), rank(n))
        for g in range(3):
            first = len(slots)
            for n in sorted((n for n in nets if group(n) == g), key=early if balance else rank):
                if (c, n) in tracks:
                    continue
                mirror = swap.get(n, n)
                if mirror == n or mirror not in nets or group(mirror) != g or (c, mirror) in tracks:
                    mirror = None
                step = int(bool(mirror) and not apart(n, mirror))
                covered = balance and supply and step
                i = first
                while not (free(i, n) and (mirror is None or free(i + step, mirror))
                           and (not covered or free(i + 2, supply))):
                    i += 1
                if covered:
                    turns[n] = turns.get(n, 0) + 1
                    if turns[n] % 2 == 0:
                        n, mirror = mirror, n
                    shields.append((c, i + 2) + span[supply] + (supply,))
                for j, q in [(i, n)] + ([(i + step, mirror)] if mirror else []) + (
                        [(i + 2, None)] if covered else []):
                    while len(slots) <= j:
                        slots.append([])
                    slots[j].append(span[q or supply])
                    if q:
                        tracks[c, q] = (j,) + span[q]
        track_count[c] = len(slots)

    # STACK
    base, first_track, y = {}, {}, 0.0
    for r, (top, depth, flip) in enumerate(drawing.rows):
        if flip:
            base[r] = y + top + 0.2
            y = base[r] + depth
        else:
            base[r] = y + depth
            first_track[r] = base[r] + top + 0.6
            y = first_track[r] + (track_count.get(r, 1) - 1) * TRACK + 0.4
    drawing.base = base
    track_y = {(c, n): first_track[c] + i * TRACK for (c, n), (i, lo, hi) in tracks.items()}
    crossed = crossings(drawing, channel_of, track_y)
    if not draw:
        return crossed
    if crossed:
        raise SystemExit(f"{drawing.name}: columns cross: " + "; ".join(sorted(crossed)))

    # COLUMNS
    below = {}
    for r, net, x, y0 in drawing.columns:
        c = channel_of(r)
        y_track = track_y[c, net]
        y1 = y_track - 0.16 if drawing.rows[r][2] else y_track + 0.16
        drawing.box("m1", x - COLUMN / 2, base[r] + y0, x + COLUMN / 2, y1, None)
        # Two columns of a net closer than the metal1 spacing are joined on metal1, and the
        # second gets no via of its own when the two vias would overlap.
        near = [x2 for x2 in below.get((c, net), []) if abs(x2 - x) < COLUMN + 0.14]
        for x2 in near:
            drawing.box("m1", min(x, x2) - COLUMN / 2, y_track - 0.16, max(x, x2) + COLUMN / 2,
                        y_track + 0.16, None)
        if not any(abs(x2 - x) < 0.32 for x2 in near):
            drawing.box("via", x - 0.075, y_track - 0.075, x + 0.075, y_track + 0.075, None)
        if not drawing.rows[r][2]:
            below.setdefault((c, net), []).append(x)

    # METAL2 AND SPINES
    bars = [(track_y[c, n], lo, hi, n) for (c, n), (i, lo, hi) in tracks.items()]
    bars += [(first_track[c] + i * TRACK, lo, hi, n) for c, i, lo, hi, n in shields]
    for y_track, lo, hi, n in bars:
        drawing.box("m2", lo - 0.2, y_track - COLUMN / 2, hi + 0.2, y_track + COLUMN / 2, None)
    for n, xs in spines.items():
        ys = [y_track for y_track, lo, hi, m in bars if m == n]
        for x in xs:
            drawing.box("m1", x - COLUMN / 2, min(ys) - 0.16, x + COLUMN / 2, max(ys) + 0.16,
                        None)
            for y_track in ys:
                drawing.box("via", x - 0.075, y_track - 0.075, x + 0.075, y_track + 0.075, None)

    # PORT LABELS
    for port in drawing.ports:
        c = where[port][0]
        i, lo, hi = tracks[c, port]
        drawing.labels.append((port, (lo + hi) / 2, track_y[c, port]))


def crossings(drawing, channel_of, track_y):
    upper = [(r, n, x, drawing.base[r] + y0) for r, n, x, y0 in drawing.columns
             if drawing.rows[r][2]]
    crossed = set()
    for r, n, x, y0 in drawing.columns:
        if drawing.rows[r][2]:
            continue
        top = track_y[channel_of(r), n] + 0.16
        for r2, n2, x2, y2 in upper:
            if channel_of(r2) != r or abs(x - x2) >= COLUMN + 0.14:
                continue
            if n2 != n and track_y[r, n2] - 0.16 < top + 0.14 - 1e-6:
                crossed.add(f"{n} and {n2} at x = {x:.2f}")
    return crossed


def shift(drawing, r, dx):
    drawing.boxes = [(b[0], b[1] + dx, b[2], b[3] + dx, b[4], b[5]) if b[5] == r else b
                     for b in drawing.boxes]
    drawing.columns = [(c[0], c[1], c[2] + dx, c[3]) if c[0] == r else c
                       for c in drawing.columns]


def write(drawing):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(drawing.name)
    regions = {k: db.Region() for k in LAYER}
    for layer, x1, y1, x2, y2, r in drawing.boxes:
        dy = drawing.base[r] if r is not None else 0
        regions[layer].insert(db.DBox(x1, y1 + dy, x2, y2 + dy).to_itype(layout.dbu))
    for layer, region in regions.items():
        region.merge()
        if layer in CLOSING:
            size = int(round(CLOSING[layer] / layout.dbu))
            region = region.sized(size).sized(-size)
        top.shapes(layout.layer(*LAYER[layer])).insert(region)
    for text, x, y in drawing.labels:
        top.shapes(layout.layer(*LAYER["m2_label"])).insert(db.DText(text, x, y))
        top.shapes(layout.layer(*LAYER["m2_pin"])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1,
                                                                   y + 0.1))
    os.makedirs(OUTPUT_DIR, exist_ok=True)
    layout.write(f"{OUTPUT_DIR}/{drawing.name}.gds")
    bbox = top.dbbox()
    print(f"{drawing.name}: {bbox.width():.2f} x {bbox.height():.2f} um")


def build(name, ports, rows, swap=None, order=(), balance=False):
    drawing = Drawing(name, ports)
    nets = [n for spec in rows for item in strips_of(spec, swap) for n in item.get("nets", [])]
    uncontacted = {n for n in nets if nets.count(n) == 1 and n not in ports}
    for spec in rows:
        draw_row(drawing, spec, swap, uncontacted)

    # A flipped row is slid sideways, half a pitch at a time, until no columns cross.
    for r, spec in enumerate(rows):
        for dx in [0] + [s * k * PITCH / 2 for k in range(1, 41) for s in (1, -1)]:
            shift(drawing, r, dx)
            if not spec["flip"] or not route(drawing, swap or {}, order, balance, draw=False):
                break
            shift(drawing, r, -dx)
    route(drawing, swap or {}, order, balance)
    write(drawing)


def pairs(*names):
    return {a: b for x, y in names for a, b in ((x, y), (y, x))}


# TRIM BANK

def trim():
    ports = ports_of("spice/khuta_trim.spice", "khuta_trim")
    swap = pairs(("AP", "AN"), ("T5", "T5B"),
                 *[(f"{a}P{k}", f"{a}N{k}") for k in range(5) for a in "CM"],
                 *[(f"T{k}", f"T{k}B") for k in range(5)])
    bank = [mos("n", f"CP{k}" + f" AP CP{k}" * 2 ** k, 0.93) for k in range(4, -1, -1)]
    half = [mos("n", "VDD AP VDD", 0.42), tap("ptap", "VSS", 0.42), mos("n", "CALB AN CALB", 0.42)]
    nand_n, nand_p = [], []
    for k in range(4, -1, -1):     # weight 2^k, 0.6 * 2^k wide in fingers of up to 2.4
        fingers = max(1, 2 ** k // 4)
        w = 0.6 * 2 ** k / fingers
        y, a, b, m = f"CP{k}", "T5", f"T{k}", f"MP{k}"
        nets = [y]
        for i in range(fingers):
            nets += [a, m, b, "VSS"] if i % 2 == 0 else [b, m, a, y]
        nand_n.append(mos("n", nets, w))
        nand_p.append(mos("p", ["VDD"] + [a, y, b, "VDD"] * fingers, w))
    inv_n = [mos("n", f"T{k + 1}B T{k + 1} VSS T{k} T{k}B", 0.42) for k in (4, 2, 0)]
    inv_p = [mos("p", f"T{k + 1}B T{k + 1} VDD T{k} T{k}B", 0.84) for k in (4, 2, 0)]
    inv_n.append(mos("n", "CALB CAL VSS", 0.42))
    inv_p.append(mos("p", "CALB CAL VDD", 0.84))
    ground, supply = tap("ptap", "VSS", 0.84), tap("ntap", "VDD", 0.84)
    rows = [
        row([tap("ptap", "VSS", 0.42)] + bank, half),
        row([ground] + nand_n, inv_n[:1] + [ground] + inv_n[1:]),
        row([supply] + nand_p, inv_p[:1] + [supply] + inv_p[1:]),
    ]
    build("khuta_trim", ports, rows, swap, order=["VSS", "VDD", "AP", "AN"])


# COMPARATOR

def comparator():
    ports = ports_of("spice/khuta_comparator.spice", "khuta_comparator")
    swap = pairs(("INP", "INN"), ("AP", "AN"), ("BP", "BN"), ("LP", "LN"), ("QP", "QN"),
                 ("SP", "SN"))
    unit = {"A": ["INP", "AP", "INP", "TAIL"], "B": ["INN", "AN", "INN", "TAIL"]}
    # The pattern is common-centroid and maps A onto B about the axis. The end fingers are
    # dummies with every terminal on TAIL.
    pair = ["TAIL"] * 3 + [n for c in "ABBABAAB" for n in unit[c]] + ["TAIL"] * 2
    rows = [
        row([tap("ptap", "VSS", 1.0), mos("n", "TAIL CKC VSS", 1.1)],
            [mos("n", pair, 4, 0.48, right=["INN"], tied=["TAIL"])]),
        row([tap("ptap", "VSS", 1.0), mos("n", "QP LP VSS", 1), mos("n", "BP AP VSS", 2),
             mos("n", "LP LN SP", 1), mos("n", "FOOT CKC VSS", 1)],
            [mos("n", "SP BP FOOT BN SN", 2, right=["BN"], shared=True)]),
        row([tap("ntap", "VDD", 1.5), mos("p", "VDD AP VDD AP VDD", 1.5, 1.0),
             mos("p", "VDD CKC AP CKC VDD", 2), mos("p", "VDD AP BP AP VDD", 2)],
            [mos("p", "AP CKC AN", 1, both=["CKC"])]),
        row([tap("ntap", "VDD", 1.5), mos("p", "VDD LP QP LP VDD LP QP LP VDD", 1.5),
             mos("p", "LP CKC VDD CKC LP", 1)],
            [mos("p", "LP LN VDD LP LN", 1, right=["LP"], shared=True)]),
    ]
    build("khuta_comparator", ports, rows, swap, order=["VSS", "VDD", "AP", "AN", "TAIL"],
          balance=True)


# CLOCK NODE

def inv(a, y, wp, wn, finger_max=2.0):
    def fingers(w, rail):
        count = int(-(-round(w / finger_max, 6) // 1))
        return mos("n" if rail == "VSS" else "p",
                   [y] + [a, rail, a, y] * (count // 2) + [a, rail] * (count % 2), w / count)
    return fingers(wn, "VSS"), fingers(wp, "VDD")


def nor3(a, b, c, y, tag):
    stack0, stack1, stack2 = (f"{tag}_N{i}" for i in range(3))
    return (mos("n", [y, a, "VSS", b, y, c, "VSS"], 1),
            mos("p", [y, b, stack1, a, stack0, c, "VDD", c, stack0, b, stack2, a, y], 1.26))


def clockgen():
    ports = ports_of("spice/khuta_clockgen.spice", "khuta_clockgen")

    # BIT PATHS IN PAIRS
    paths = []
    for k in (8, 6, 4, 2):
        paths.append(mos("n", f"D{k + 1} LN{k} CKN LP{k} D{k + 1} NCAP{k} FOOT NCAP{k - 1} "
                         f"D{k} LP{k - 1} CKN LN{k - 1} D{k}", 2,
                         right=[f"NCAP{k - 1}", f"LP{k - 1}", f"LN{k - 1}"]))
    first_n, first_p = inv("CKN", "CKNB", 2, 1)
    second_n, second_p = inv("CKNB", "CK2", 5.04, 2.52)
    third_n, third_p = inv("CK2", "CKC", 8, 4)
    pulse_n, pulse_p = inv("PULSE", "PULSEB", 6, 3)
    ready_n, ready_p = nor3("QP", "QN", "AHIB", "READY", "RD")
    px_n, px_p = nor3("QP", "QN", "PULSE", "PX", "PX")

    # CKN is kept on a single channel, shared by the bit paths and the flipped row above.
    rows = [
        row([tap("ptap", "VSS", 2), mos("n", "FOOT NCAP0 B1 CAP1 CKN", 2), paths[0], paths[1],
             mos("n", "CKN START S1 NCAP9 FOOT", 2), first_n, tap("ptap", "VSS", 2)]),
        row([paths[2], paths[3], tap("ntap", "VDD", 2), first_p,
             mos("p", "CKN CKNB VDD", 0.42, 1.0), mos("p", "CKN CLRB VDD", 0.84),
             mos("p", "CKN PULSEB VDD", 2)], flip=True),
        row([tap("ptap", "VSS", 2), mos("n", "VSS PULSEB FOOT PULSEB VSS PULSEB FOOT", 2),
             pulse_n, second_n, third_n, tap("ptap", "VSS", 2),
             mos("n", "PULSE READY VSS PX PULSE", 1), ready_n, px_n,
             mos("n", "QNOR QP VSS QN QNOR", 0.42),
             mos("n", "VSS AP AH_N2 AN AHIB AP AH_N1 AN VSS", 0.42, 0.3),
             tap("ptap", "VSS", 2)]),
        row([tap("ntap", "VDD", 2), pulse_p, second_p, third_p, tap("ntap", "VDD", 2),
             mos("p", "VDD READY PL_N1 PX PULSE", 3.36), ready_p, px_p,
             mos("p", "VDD QP QN_N1 QN QNOR QP QN_N2 QN VDD", 0.84),
             mos("plvt", "VDD AN AHIB AP VDD", 1, 0.35), tap("ntap", "VDD", 2)]),
    ]
    # AP and AN take their tracks and spines between the supplies and QP, which are still
    # while the first stage integrates. With AHIB beside AN, its rise shifted the offset by -1 mV.
    build("khuta_clockgen", ports, rows, order=["CKN", "VSS", "VDD", "AP", "AN", "FOOT", "QP", "QN"])


CELLS = {"khuta_trim": trim, "khuta_comparator": comparator, "khuta_clockgen": clockgen}

if __name__ == "__main__":
    for cell in sys.argv[1:] or list(CELLS):
        CELLS[cell]()
