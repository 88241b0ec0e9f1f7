"""Analog core layout: trim bank, comparator and clock node, drawn from rectangles.

    $PYTHON_EXE layout/khuta_core.py [CELL ...]     writes build/layout/CELL.gds

Every cell is a stack of device rows. A row is a list of strips: one diffusion crossed by
gate fingers, written as its nets in order (drain, gate, source, gate, ...). Gates are
contacted off the diffusion, one contact level and one li1 bar for each gate net, and each
bar ends in a metal1 column beside the strip. Each contacted source or drain rises as a
metal1 column into the channel above its row, where every net has a horizontal metal2
track. A flipped row hangs above the channel of the row below and shares it. A net that is
in more than one channel also has a metal1 spine at the side of the cell.
"""
import os
import re
import sys

import klayout.db as db

OUT = "build/layout"

# LAYERS (GDS layer, datatype)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "m2_label": (69, 5), "m2_pin": (69, 16), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
}
# Layers merged at the end, with gaps under the layer's spacing filled (half of it, um)
CLOSE = {"nsdm": 0.19, "psdm": 0.19, "npc": 0.135, "nwell": 0.64, "lvtn": 0.19}

# DIMENSIONS (um), from the kit's rules
CT = 0.17       # licon and mcon side (licon.1, ct.1)
SD = 0.34       # source or drain length: a licon 0.085 from each gate (licon.11)
ENDCAP = 0.13   # poly past the diffusion (poly.8)
COL = 0.26      # metal1 column and metal2 track: via 0.15 and 0.055 each side (via.4a, m2.4)
PITCH = 0.49    # between columns; also keeps poly contact pads 0.22 apart (poly.2)
LVL0 = -0.34    # first gate contact level: 0.255 off the diffusion (licon.9 with psdm.5a)
LVL = 0.40      # between gate contact levels (li.3 with 0.23)
TRK = 0.46      # between metal2 tracks
GAP = 0.5       # between strips
WELLGAP = 0.8   # more between an n strip and a p strip in one row (nwell.5 and diff enclosure)
TAPW = 0.41     # tap: a licon and 0.12 each side (licon.7)


def ports_of(path, name):
    """Port names of a subcircuit, as written on its .subckt line."""
    text = re.sub(r"\n\+", " ", open(path).read())
    for line in text.splitlines():
        f = line.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1] == name:
            return [p for p in f[2:] if "=" not in p]
    raise SystemExit(f"{name} not in {path}")


def mos(kind, seq, w, l=0.15, right=()):
    """A strip: kind n, p or plvt; seq the nets in order; w of each finger; right: gate nets
    whose columns stand on the right of the strip."""
    return {"kind": kind, "seq": seq.split() if isinstance(seq, str) else seq, "w": w, "l": l,
            "right": set(right)}


def tap(kind, net, w):
    return {"kind": kind, "net": net, "w": w}


def row(left, centre=(), flip=False):
    """left: strips mirrored onto the right half when the cell is symmetric; centre: strips
    on the axis; flip: gates above, sharing the channel of the row below."""
    return {"left": list(left), "centre": list(centre), "flip": flip}


# SHAPES

class Drawing:
    """Boxes tagged with their row; rows are stacked once every channel is routed."""

    def __init__(self, name, ports):
        self.name, self.ports = name, ports
        self.boxes = []     # (layer, x1, y1, x2, y2, row); row None is absolute
        self.cols = []      # (row, net, x, y0): a metal1 column to be taken to its track
        self.rows = []      # (top, depth, flip) of each row, from its diffusion baseline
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

    def col(self, net, x, y0):
        self.cols.append((self.row, net, x, -y0 if self.flip else y0))


def contacts(d, cut, x, y1, y2, pitch):
    """A column of cuts centred on x, as many as fit between y1 and y2; returns the lowest."""
    n = max(1, int((y2 - y1 - CT) / pitch + 1e-6) + 1)
    y = (y1 + y2) / 2 - (n - 1) * pitch / 2
    for i in range(n):
        d.square(cut, x, y + i * pitch, CT)
    return y - CT / 2


def strip_width(it):
    if "net" in it:
        return TAPW + 0.4
    seq, l = it["seq"], it["l"]
    return len(set(seq[1::2])) * PITCH + (len(seq) // 2 + 1) * SD + len(seq) // 2 * l


def strip(d, x0, it, lone):
    """One strip at x0 on the row baseline; lone: nets of one region and no other use, left
    without contact."""
    W = strip_width(it)
    X = lambda u: x0 + (W - u if it.get("mirror") else u)
    B = lambda lay, x1, y1, x2, y2: d.box(lay, X(x1), y1, X(x2), y2)
    kind, w = it["kind"], it["w"]
    well = kind in ("p", "plvt", "ntap")
    imp = "psdm" if kind in ("p", "plvt", "ptap") else "nsdm"
    if "net" in it:         # tap, 0.2 clear of its neighbours' implants
        B("tap", 0.2, 0, 0.2 + TAPW, w)
        B(imp, 0.075, -0.125, 0.325 + TAPW, w + 0.125)
        if well:
            B("nwell", 0.02, -0.18, 0.38 + TAPW, d.top + 0.18)
        cx = 0.2 + TAPW / 2
        contacts(d, "licon", X(cx), 0.08, w - 0.08, 2 * CT)
        B("li", cx - CT / 2, 0, cx + CT / 2, w)
        d.col(it["net"], X(cx), contacts(d, "mcon", X(cx), 0, w, 0.36) - 0.06)
        return
    seq, l = it["seq"], it["l"]
    gnets = list(dict.fromkeys(seq[1::2]))
    left = [n for n in gnets if n not in it["right"]]
    right = [n for n in gnets if n in it["right"]]
    xd, xe = len(left) * PITCH, W - len(right) * PITCH
    colx = {n: k * PITCH + COL / 2 for k, n in enumerate(left)}
    colx.update({n: xe + k * PITCH + PITCH - COL / 2 for k, n in enumerate(right)})
    B("diff", xd, 0, xe, w)
    B(imp, xd - 0.125, -0.125, xe + 0.125, w + 0.125)
    if well:            # as high as the row, so that the row's well is one rectangle
        B("nwell", -0.18, -0.18, W + 0.18, d.top + 0.18)
    if kind == "plvt":
        B("lvtn", xd - 0.18, -0.18, xe + 0.18, w + 0.18)
    heads = {n: [] for n in gnets}
    x = xd
    for i, net in enumerate(seq):
        if i % 2 == 0:       # source or drain
            cx = x + SD / 2
            if net not in lone:
                contacts(d, "licon", X(cx), 0.08, w - 0.08, 2 * CT)
                B("li", cx - CT / 2, 0, cx + CT / 2, w)
                d.col(net, X(cx), contacts(d, "mcon", X(cx), 0, w, 0.36) - 0.06)
            x += SD
        else:                # gate finger, contacted at its net's level
            cx, yk = x + l / 2, LVL0 - gnets.index(net) * LVL
            pw = max(l, 0.27)
            B("poly", x, yk - 0.165, x + l, w + ENDCAP)
            B("poly", cx - pw / 2, yk - 0.165, cx + pw / 2, yk + 0.165)
            d.square("licon", X(cx), yk, CT)
            heads[net].append(cx)
            x += l
    hx = [x for h in heads.values() for x in h]
    B("npc", min(hx) - 0.185, LVL0 - (len(gnets) - 1) * LVL - 0.185, max(hx) + 0.185,
      LVL0 + 0.185)
    for k, net in enumerate(gnets):   # li1 bar from the heads to the gate's column
        yk, cx = LVL0 - k * LVL, colx[net]
        B("li", min(heads[net] + [cx]) - 0.165, yk - CT / 2, max(heads[net] + [cx]) + 0.165,
          yk + CT / 2)
        d.square("mcon", X(cx), yk, CT)
        d.col(net, X(cx), yk - 0.145)


def mirrored(it, swap):
    m = dict(it, mirror=not it.get("mirror", False))
    if "seq" in it:
        m["seq"] = [swap.get(n, n) for n in it["seq"]]
        m["right"] = {swap.get(n, n) for n in it["right"]}
    else:
        m["net"] = swap.get(it["net"], it["net"])
    return m


def items_of(rw, swap):
    """A row's strips left to right: with swap, the left ones again, mirrored, on the right,
    so that the two halves are mirror images about x = 0."""
    right = [mirrored(it, swap) for it in reversed(rw["left"])] if swap else []
    return rw["left"] + rw["centre"] + right


def draw_row(d, rw, swap, lone):
    items = items_of(rw, swap)
    d.row, d.flip = len(d.rows), rw["flip"]
    d.top = max([it["w"] for it in items] + [0.5])
    fam = lambda it: it["kind"] in ("p", "plvt", "ntap")
    gaps = [GAP + (WELLGAP if fam(a) != fam(b) else 0) for a, b in zip(items, items[1:])]
    x = -(sum(map(strip_width, items)) + sum(gaps)) / 2
    for it, g in zip(items, gaps + [0]):
        strip(d, x, it, lone)
        x += strip_width(it) + g
    nlev = max([len(set(it["seq"][1::2])) for it in items if "seq" in it] + [1])
    d.rows.append((max(it["w"] for it in items), -LVL0 + (nlev - 1) * LVL + 0.45, rw["flip"]))


# WIRING

def route(d, swap, order=(), draw=True):
    """Take every column to its net's track, join channels by spines, stack the rows.
    Without draw, only the columns that would cross."""
    chan_of = lambda r: r - 1 if d.rows[r][2] else r
    chans = {}
    for r, net, x, y0 in d.cols:
        chans.setdefault(chan_of(r), {}).setdefault(net, []).append(x)
    where = {}
    for c, nets in sorted(chans.items()):
        for n in nets:
            where.setdefault(n, []).append(c)
    xs_all = [b[1] for b in d.boxes] + [b[3] for b in d.boxes]
    xlo, xhi = min(xs_all), max(xs_all)
    rank = lambda n: (order.index(n) if n in order else len(order), n)
    # spines: a net of one side on its side and its mirror image at the same place on the
    # other; in a symmetric cell a net of both sides (power, clocks) on both
    spine, k = {}, 0
    for n in sorted((n for n in where if len(where[n]) > 1), key=rank):
        if n in spine:
            continue
        m = swap.get(n, n)
        xs = [x for c in where[n] for x in chans[c][n]]
        left, right = xlo - 0.4 - k * PITCH, xhi + 0.4 + k * PITCH
        if m != n and m in where:
            spine[n], spine[m] = ([left], [right]) if sum(xs) < 0 else ([right], [left])
        elif swap:
            spine[n] = [left, right]
        else:
            spine[n] = [left] if sum(xs) < 0 else [right]
        k += 1
    # tracks: a net takes the lowest track whose nets all stay clear of its span, and its
    # mirror image the same one. A shared channel holds first the nets of the row below,
    # then those of both rows, then those of the flipped row, so that no columns cross.
    tracks, ntracks = {}, {}
    for c, nets in chans.items():
        slots, span = [], {}
        for n in nets:
            xs = nets[n] + spine.get(n, [])
            span[n] = (min(xs) - 0.15, max(xs) + 0.15)
        free = lambda i, n: i >= len(slots) or all(
            span[n][1] + 0.8 < a or b + 0.8 < span[n][0] for a, b in slots[i])
        rows_of = {n: {r for r, m, x, y in d.cols if m == n and chan_of(r) == c} for n in nets}
        group = lambda n: (c + 1 in rows_of[n]) + (c not in rows_of[n])
        for g in range(3):
            first = len(slots)
            for n in sorted((n for n in nets if group(n) == g), key=rank):
                if (c, n) in tracks:
                    continue
                m = swap.get(n, n)
                if m == n or m not in nets or group(m) != g or (c, m) in tracks:
                    m = None
                apart = m and (span[n][1] + 0.8 < span[m][0] or span[m][1] + 0.8 < span[n][0])
                i = first
                while not (free(i, n) and (m is None or free(i + (not apart), m))):
                    i += 1
                for j, q in [(i, n)] + ([(i + (not apart), m)] if m else []):
                    while len(slots) <= j:
                        slots.append([])
                    slots[j].append(span[q])
                    tracks[c, q] = (j,) + span[q]
        ntracks[c] = len(slots)
    # stack: a row's baseline, then its channel; a flipped row above the channel it shares
    base, ytrk, y = {}, {}, 0.0
    for r, (top, depth, flip) in enumerate(d.rows):
        if flip:
            base[r] = y + top + 0.2
            y = base[r] + depth
        else:
            base[r] = y + depth
            ytrk[r] = base[r] + top + 0.6
            y = ytrk[r] + (ntracks.get(r, 1) - 1) * TRK + 0.4
    d.base = base
    tr_y = {(c, n): ytrk[c] + i * TRK for (c, n), (i, lo, hi) in tracks.items()}
    bad = crossings(d, chan_of, tr_y)
    if not draw:
        return bad
    if bad:
        raise SystemExit(f"{d.name}: columns cross: " + "; ".join(sorted(bad)))
    below = {}
    for r, net, x, y0 in d.cols:
        c = chan_of(r)
        yt = tr_y[c, net]
        y1 = yt - 0.16 if d.rows[r][2] else yt + 0.16
        d.box("m1", x - COL / 2, base[r] + y0, x + COL / 2, y1, None)
        # a column that meets one of the same net from below is bridged to it on metal1
        near = [x2 for x2 in below.get((c, net), []) if abs(x2 - x) < COL + 0.14]
        for x2 in near:
            d.box("m1", min(x, x2) - COL / 2, yt - 0.16, max(x, x2) + COL / 2, yt + 0.16, None)
        if not any(abs(x2 - x) < 0.32 for x2 in near):
            d.box("via", x - 0.075, yt - 0.075, x + 0.075, yt + 0.075, None)
        if not d.rows[r][2]:
            below.setdefault((c, net), []).append(x)
    for (c, n), (i, lo, hi) in tracks.items():
        yt = tr_y[c, n]
        d.box("m2", lo - 0.2, yt - COL / 2, hi + 0.2, yt + COL / 2, None)
    for n, xss in spine.items():
        ys = [tr_y[c, n] for c in where[n]]
        for xs in xss:
            d.box("m1", xs - COL / 2, min(ys) - 0.16, xs + COL / 2, max(ys) + 0.16, None)
            for yt in ys:
                d.box("via", xs - 0.075, yt - 0.075, xs + 0.075, yt + 0.075, None)
    for p in d.ports:       # each port labelled on its first track
        c = where[p][0]
        i, lo, hi = tracks[c, p]
        d.labels.append((p, (lo + hi) / 2, tr_y[c, p]))


def crossings(d, chan_of, tr_y):
    """Columns of two nets from the two rows of a shared channel must not overlap."""
    up = [(r, n, x, d.base[r] + y0) for r, n, x, y0 in d.cols if d.rows[r][2]]
    bad = set()
    for r, n, x, y0 in d.cols:
        if d.rows[r][2]:
            continue
        top = tr_y[chan_of(r), n] + 0.16
        for r2, n2, x2, yb in up:
            if chan_of(r2) != r or abs(x - x2) >= COL + 0.14:
                continue
            if n2 != n and tr_y[r, n2] - 0.16 < top + 0.14 - 1e-6:
                bad.add(f"{n} and {n2} at x = {x:.2f}")
    return bad


def shift(d, r, dx):
    d.boxes = [(b[0], b[1] + dx, b[2], b[3] + dx, b[4], b[5]) if b[5] == r else b
               for b in d.boxes]
    d.cols = [(c[0], c[1], c[2] + dx, c[3]) if c[0] == r else c for c in d.cols]


def write(d):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(d.name)
    regs = {k: db.Region() for k in LAYER}
    for lay, x1, y1, x2, y2, r in d.boxes:
        dy = d.base[r] if r is not None else 0
        regs[lay].insert(db.DBox(x1, y1 + dy, x2, y2 + dy).to_itype(ly.dbu))
    for lay, reg in regs.items():
        reg.merge()
        if lay in CLOSE:
            c = int(round(CLOSE[lay] / ly.dbu))
            reg = reg.sized(c).sized(-c)
        top.shapes(ly.layer(*LAYER[lay])).insert(reg)
    for text, x, y in d.labels:
        top.shapes(ly.layer(*LAYER["m2_label"])).insert(db.DText(text, x, y))
        top.shapes(ly.layer(*LAYER["m2_pin"])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    os.makedirs(OUT, exist_ok=True)
    ly.write(f"{OUT}/{d.name}.gds")
    bb = top.dbbox()
    print(f"{d.name}: {bb.width():.2f} x {bb.height():.2f} um")


def build(name, ports, rows, swap=None, order=()):
    d = Drawing(name, ports)
    nets = [n for rw in rows for it in items_of(rw, swap) for n in it.get("seq", [])]
    lone = {n for n in nets if nets.count(n) == 1 and n not in ports}
    for rw in rows:
        draw_row(d, rw, swap, lone)
    for r, rw in enumerate(rows):   # a flipped row moves until no columns cross
        for dx in [0] + [s * k * PITCH / 2 for k in range(1, 41) for s in (1, -1)]:
            shift(d, r, dx)
            if not rw["flip"] or not route(d, swap or {}, order, draw=False):
                break
            shift(d, r, -dx)
    route(d, swap or {}, order)
    write(d)


def pairs(*names):
    return {a: b for x, y in names for a, b in ((x, y), (y, x))}


# CELLS

def trim():
    """The AP bank and its gates on the left, the AN bank mirrored on the right."""
    ports = ports_of("spice/khuta_trim.spice", "khuta_trim")
    swap = pairs(("AP", "AN"), ("T5", "T5B"), *[(f"{a}P{k}", f"{a}N{k}") for k in range(5)
                                                for a in "CM"], *[(f"T{k}", f"T{k}B") for k in range(5)])
    bank = [mos("n", f"CP{k}" + f" AP CP{k}" * 2 ** k, 0.42) for k in range(4, -1, -1)]
    nand_n, nand_p = [], []
    for k in range(4, -1, -1):      # NAND of weight 2^k: w = 0.42 * 2^k, fingers of up to 1.68
        nf = max(1, 2 ** k // 4)
        w = 0.42 * 2 ** k / nf
        y, a, b, m = f"CP{k}", "T5", f"T{k}", f"MP{k}"
        seq = [y]
        for i in range(nf):
            seq += [a, m, b, "VSS"] if i % 2 == 0 else [b, m, a, y]
        nand_n.append(mos("n", seq, w))
        nand_p.append(mos("p", ["VDD"] + [a, y, b, "VDD"] * nf, w))
    inv_n = [mos("n", f"T{k + 1}B T{k + 1} VSS T{k} T{k}B", 0.42) for k in (4, 2, 0)]
    inv_p = [mos("p", f"T{k + 1}B T{k + 1} VDD T{k} T{k}B", 0.84) for k in (4, 2, 0)]
    rows = [
        row([tap("ptap", "VSS", 0.42)] + bank, [tap("ptap", "VSS", 0.42)]),
        row([tap("ptap", "VSS", 0.84)] + nand_n, inv_n[:1] + [tap("ptap", "VSS", 0.84)] + inv_n[1:]),
        row([tap("ntap", "VDD", 0.84)] + nand_p, inv_p[:1] + [tap("ntap", "VDD", 0.84)] + inv_p[1:]),
    ]
    build("khuta_trim", ports, rows, swap, order=["VSS", "VDD", "AP", "AN"])


def comparator():
    """Input pair in ABBA pairs of fingers between dummies, the rest mirrored about the axis."""
    ports = ports_of("spice/khuta_comparator.spice", "khuta_comparator")
    swap = pairs(("INP", "INN"), ("AP", "AN"), ("BP", "BN"), ("LP", "LN"), ("QP", "QN"),
                 ("SP", "SN"))
    unit = {"A": ["INP", "AP", "INP", "TAIL"], "B": ["INN", "AN", "INN", "TAIL"]}
    # dummy fingers at both ends, their gate on the tail, so that they hold no channel
    pair = ["TAIL"] * 3 + [n for c in "ABBAABBA" for n in unit[c]] + ["TAIL"] * 2
    rows = [
        row([tap("ptap", "VSS", 1.0), mos("n", "TAIL CKC VSS", 0.55)],
            [mos("n", pair, 2.25, 0.48, right=["INN"])]),
        row([tap("ptap", "VSS", 1.0), mos("n", "QP LP VSS", 1), mos("n", "BP AP VSS", 1),
             mos("n", "LP LN SP", 1), mos("n", "FOOT CKC VSS", 1)],
            [mos("n", "SP BP FOOT BN SN", 2, right=["BN"])]),
        row([tap("ntap", "VDD", 1.5), mos("p", "VDD AP VDD AP VDD", 1.5, 1.0),
             mos("p", "VDD CKC AP CKC VDD", 1.5), mos("p", "VDD AP BP AP VDD", 1)],
            [mos("p", "AP CKC AN", 1)]),
        row([tap("ntap", "VDD", 1.5), mos("p", "VDD LP QP LP VDD LP QP LP VDD", 1.5),
             mos("p", "LP CKC VDD CKC LP", 1)],
            [mos("p", "LP LN VDD LP LN", 1, right=["LP"])]),
    ]
    build("khuta_comparator", ports, rows, swap, order=["VSS", "VDD", "AP", "AN", "TAIL"])


def inv(a, y, wp, wn, fw=2.0):
    """khuta_inv as an n strip and a p strip, in fingers of at most fw."""
    def fingers(w, rail):
        nf = -(-round(w / fw, 6) // 1)
        nf = int(nf)
        return mos("n" if rail == "VSS" else "p",
                   [y] + [a, rail, a, y] * (nf // 2) + [a, rail] * (nf % 2), w / nf)
    return fingers(wn, "VSS"), fingers(wp, "VDD")


def nor3(a, b, c, y, tag):
    """khuta_clockgen_nor3: C on top, then A and B mirrored in two stacks."""
    n0, n1, n2 = (f"{tag}_N{i}" for i in range(3))
    return (mos("n", [y, a, "VSS", b, y, c, "VSS"], 0.42),
            mos("p", [y, b, n1, a, n0, c, "VDD", c, n0, b, n2, a, y], 1.26))


def clockgen():
    """CKN on one shared channel: the bit paths in a row and a flipped row above it, with the
    pull-ups of CKN and its first inverter; the pulse logic and clock buffers above."""
    ports = ports_of("spice/khuta_clockgen.spice", "khuta_clockgen")
    paths = []
    for k in (8, 6, 4, 2):          # bit paths k+1 and k, the detector pairs around CKN
        paths.append(mos("n", f"D{k + 1} LN{k} CKN LP{k} D{k + 1} NCAP{k} FOOT NCAP{k - 1} "
                         f"D{k} LP{k - 1} CKN LN{k - 1} D{k}", 2,
                         right=[f"NCAP{k - 1}", f"LP{k - 1}", f"LN{k - 1}"]))
    c1n, c1p = inv("CKN", "CKNB", 0.84, 0.42)
    c2n, c2p = inv("CKNB", "CK2", 2.52, 1.26, 1.26)
    c3n, c3p = inv("CK2", "CKC", 8, 4)
    pbn, pbp = inv("PULSE", "PULSEB", 4, 2)
    rdn, rdp = nor3("QP", "QN", "AHIB", "READY", "RD")
    pxn, pxp = nor3("QP", "QN", "PULSE", "PX", "PX")
    rows = [
        row([tap("ptap", "VSS", 2), mos("n", "FOOT NCAP0 B1 CAP1 CKN", 2), paths[0], paths[1],
             mos("n", "CKN START S1 NCAP9 FOOT", 2), c1n, tap("ptap", "VSS", 2)]),
        row([paths[2], paths[3], tap("ntap", "VDD", 2), c1p, mos("p", "CKN CKNB VDD", 0.42, 1.0),
             mos("p", "CKN CLRB VDD", 0.84), mos("p", "CKN PULSEB VDD", 2)], flip=True),
        row([tap("ptap", "VSS", 2), mos("n", "VSS PULSEB FOOT PULSEB VSS PULSEB FOOT", 2),
             pbn, c2n, c3n, tap("ptap", "VSS", 2), mos("n", "PULSE READY VSS PX PULSE", 0.42),
             rdn, pxn, mos("n", "QNOR QP VSS QN QNOR", 0.42),
             mos("n", "VSS AN AH_N1 AP AHIB AN AH_N2 AP VSS", 0.42, 0.3),
             tap("ptap", "VSS", 2)]),
        row([tap("ntap", "VDD", 2), pbp, c2p, c3p, tap("ntap", "VDD", 2),
             mos("p", "VDD READY PL_N1 PX PULSE", 1.68), rdp, pxp,
             mos("p", "VDD QP QN_N1 QN QNOR QP QN_N2 QN VDD", 0.84),
             mos("plvt", "VDD AP AHIB AN VDD", 1, 0.35), tap("ntap", "VDD", 2)]),
    ]
    build("khuta_clockgen", ports, rows, order=["CKN", "VSS", "VDD", "FOOT"])


CELLS = {"khuta_trim": trim, "khuta_comparator": comparator, "khuta_clockgen": clockgen}

if __name__ == "__main__":
    for cell in sys.argv[1:] or list(CELLS):
        CELLS[cell]()
