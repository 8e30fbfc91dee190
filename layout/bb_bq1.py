# bb_bq1 layout
import os
import pya

# Device sizes: (total width, length, fingers) in um
OTA = {
    "MB0": (32, 2, 4), "MT": (800, 2, 100), "MCT": (64, 2, 8),
    "MN1": (32, 2, 4), "MN2": (32, 2, 4), "MN3": (32, 2, 4),
    "MPD1": (12, 2, 2), "MPS1": (12, 2, 2), "MCN": (2.5, 3, 1), "MCP": (1.5, 1, 1),
    "MPD2": (4, 0.3, 2),
    "MI": (80, 0.6, 8), "MPT": (174, 2, 29), "MPC": (30, 0.3, 3), "MNC": (20, 0.3, 2),
    "MBS": (32, 2, 4), "MBF": (10, 0.5, 5), "MS": (80, 0.2, 16), "ML": (84, 0.3, 42),
    "MSW0": (10, 0.13, 1), "MSW1": (20, 0.13, 2), "MSW2": (40, 0.13, 4),
    "MC": (8, 0.5, 2), "MCL": (8, 0.5, 2), "MCM": (8, 0.5, 2), "MND": (4, 0.5, 2),
    "MKP": (8, 0.5, 2), "MKN": (56, 2, 7), "MAL": (10, 0.3, 2),
    "MKH": (8, 0.5, 2), "MKL": (56, 2, 7), "MAH": (4, 0.3, 1),
    "MC2A": (2, 0.5, 1), "MC2B": (6, 0.5, 1), "MDT": (2, 2, 1), "MD": (0.3, 6, 1), "MDL": (2, 2, 1),
}
# Op-amp capacitors (w, l) and resistors (w, l)
OTA_CAP = {"CC0": (20, 20), "CC1": (20, 20), "CC2": (20, 40), "CC3": (40, 40), "CS": (20, 20), "CI": (45, 45)}
OTA_RES = {"RZ": (2, 1.5), "RS": (0.5, 40)}
# The first op-amp (bb_ota1) differs in its input pair only
OTA1 = dict(OTA, MI=(90, 1, 8))
OTA1_RES = dict(OTA_RES)

# Capacitor array: unit, bit switches and hold devices per bit (16, 8, 4, 2, 1 units)
UNIT = 8.34
FIXED_UNITS = 30
BIT_UNITS = [1, 2, 4, 8, 16]
SW_N = [(7.5, 0.5, 1), (15, 0.5, 3), (30, 0.5, 6), (60, 0.5, 12), (120, 0.5, 24)]
SW_P = [(7.5, 0.13, 1), (15, 0.13, 3), (30, 0.13, 6), (60, 0.13, 12), (120, 0.13, 24)]
INV_N = (1, 0.13, 1)
INV_P = (2, 0.13, 1)
HOLD_P = (1, 0.13, 1)

# Resistor strips
STRIP_W = 2
STRIP_L = {"R1": 5.795, "RQ": 4.2, "R3": 5.795, "R2": 5.795}
# Rc strips are narrow because only their absolute value matters
RC_STRIP = (0.5, 19.4)

# Grid (the unit pitch leaves 0.6 um between Metal5 plates, rule M5.f)
UNIT_PITCH = 10.14
STRIP_PITCH = 3.0
GAP = 1.0
SUPPLY_W = 1.2
TRACK_W = 0.3

OUT = os.environ.get("BQ1_GDS", "build/layout/bb_bq1.gds")
PNG = os.environ.get("BQ1_PNG", "")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "TV2": (133, 0), "TM2": (134, 0), "MIM": (36, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
VIAS = ["V1", "V2", "V3", "V4", "TV1", "TV2"]
VIA_SIZE = {"V1": 0.19, "V2": 0.19, "V3": 0.19, "V4": 0.19, "TV1": 0.42, "TV2": 0.9}
PAD = {"M1": 0.4, "M2": 0.4, "M3": 0.4, "M4": 0.4, "M5": 0.62, "TM1": 1.9, "TM2": 2.0}
SUPPLIES = ("vdd", "vss")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("bb_bq1")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pcells = {}
m4_lines = []


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high):
    lo, hi = METALS.index(low), METALS.index(high)
    for level in range(lo, hi + 1):
        square(METALS[level], x, y, PAD[METALS[level]])
    for level in range(lo, hi):
        square(VIAS[level], x, y, VIA_SIZE[VIAS[level]])


def vline(layer, x, y1, y2, width, net=None):
    box(layer, x - width / 2, y1, x + width / 2, y2)
    if layer == "M4":
        m4_lines.append((x, min(y1, y2), max(y1, y2), width, net))


def hline(layer, y, x1, x2, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def place(name, params, x, y):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell = pcells[key]
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))
    return cell


def shapes_of(cell, layer):
    return sorted((b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001)
                  for b in (s.bbox() for s in cell.shapes(index[layer]).each()))


def track_width(net):
    return SUPPLY_W if net in SUPPLIES else TRACK_W


# Devices, each giving its slot width, height and terminals (net, x, y)

def mos(kind, size, nets, x, y):
    """A multi-finger MOS with its source, drain and gate joined by Metal1 bars."""
    w, l, ng = size
    ws = w / ng
    cell = place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)
    strips = [s for s in shapes_of(cell, "M1") if s[3] - s[1] > 0.9 * ws]
    strips = sorted(set(strips))
    gates = sorted(set(g for g in shapes_of(cell, "GatPoly")))
    width = strips[-1][2] + 0.07
    slot = max(width, 1.9)
    for n, (x1, _, x2, _) in enumerate(strips):
        if n % 2 == 0:
            box("M1", x + x1, y - 0.6, x + x2, y)
        else:
            box("M1", x + x1, y + ws, x + x2, y + ws + 0.6)
    box("M1", x, y - 0.6, x + slot, y - 0.3)
    box("M1", x, y + ws + 0.3, x + slot, y + ws + 0.6)
    for x1, _, x2, _ in gates:
        box("GatPoly", x + x1, y + ws, x + x2, y + ws + 0.8)
    g1, g2 = gates[0][0], gates[-1][2]
    if g2 - g1 < 0.3:
        g1, g2 = (g1 + g2) / 2 - 0.15, (g1 + g2) / 2 + 0.15
    box("GatPoly", x + g1, y + ws + 0.8, x + g2, y + ws + 1.12)
    count = int((g2 - g1 - 0.3) / 0.36) + 1
    start = (g1 + g2) / 2 - (count - 1) * 0.18
    for n in range(count):
        square("Cont", x + start + n * 0.36, y + ws + 0.96, 0.16)
    box("M1", x + min(g1, 0), y + ws + 0.83, x + slot, y + ws + 1.09)
    drain, gate, source = nets
    terminals = [(source, x + 0.15, y - 0.45), (drain, x + slot / 2, y + ws + 0.45),
                 (gate, x + slot - 0.15, y + ws + 0.96)]
    return slot, ws + 1.12, terminals


def rppd(w, l, nets, x, y):
    """A straight rppd strip; a narrow one gets its end plates widened sideways."""
    margin = max(0.0, (1.9 - w) / 2) * 2
    place("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}, x + margin, y)
    low, high = nets
    if margin:
        box("M1", x, y - 0.43, x + margin + 0.1, y - 0.13)
        box("M1", x + margin + w - 0.1, y + l + 0.13, x + 2 * margin + w, y + l + 0.43)
    slot = w + 2 * margin
    return slot, l + 0.61, [(low, x + 0.15, y - 0.28), (high, x + slot - 0.15, y + l + 0.28)]


def cmim(w, l, nets, x, y):
    """A MIM capacitor with its plates brought down to Metal2 pads beside it."""
    place("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x + 1.0, y)
    x += 1.0
    plate, bottom = nets
    stack(x - 0.3, y + l / 2, "M2", "M5")
    box("TM1", x + w - 2.0, y + l - 2.03, x + w + 2.74, y + l - 0.39)
    tx = x + w + 1.92
    square("TV1", tx, y + l - 1.21, 0.42)
    stack(tx, y + l - 1.21, "M2", "M5")
    return w + 3.8, l + 0.6, [(bottom, x - 0.3, y + l / 2), (plate, tx, y + l - 1.21)]


def tap(kind, x1, x2, y):
    """A substrate or well tie strip under a row, on Metal1."""
    box("Activ", x1, y, x2, y + 0.36)
    box("M1", x1, y + 0.03, x2, y + 0.33)
    count = int((x2 - x1 - 0.38) / 0.36) + 1
    for n in range(count):
        square("Cont", x1 + 0.15 + 0.08 + n * 0.36, y + 0.18, 0.16)
    if kind == "ptap":
        box("pSD", x1 - 0.03, y - 0.03, x2 + 0.03, y + 0.39)


# Rows and channels

class Block:
    """Rows of devices, each with a channel of Metal3 tracks above it, and a spine of Metal4 lines."""

    def __init__(self, x, y, spine):
        self.x, self.y = x, y
        self.spine_x = {}
        px = x
        for net in spine:
            width = SUPPLY_W if net in SUPPLIES else 0.4
            self.spine_x[net] = px + width / 2
            px += width + 0.5
        self.x_devices = px + 1.0
        self.spine_y = {net: [] for net in spine}
        self.top = y
        self.right = x
        self.widths = []

    def row(self, items, extra=()):
        """Places items left to right; extra terminals arrive on Metal4 from outside."""
        y = self.top + 0.5
        x = self.x_devices
        terminals, height = [], 0
        groups = []
        last = None
        for item in items:
            kind = item[0]
            if kind in ("nmos", "pmos") and kind != last:
                x += 3.0 if last else 1.0
            last = kind
            if kind in ("nmos", "pmos"):
                slot, tall, found = mos(kind, item[1], item[2], x, y + 1.32)
                groups.append((kind, x, x + slot))
                x += slot + GAP
            elif kind == "rppd":
                slot, tall, found = rppd(item[1][0], item[1][1], item[2], x, y + 1.32)
                x += slot + item[3] if len(item) > 3 else slot + GAP
            elif kind == "cmim":
                slot, tall, found = cmim(item[1][0], item[1][1], item[2], x, y + 1.32)
                x += slot + 2.0
            terminals += [(net, tx, ty, kind == "cmim") for net, tx, ty in found]
            height = max(height, tall + 1.32)
        self.right = max(self.right, x)
        self.widths.append(round(x - self.x_devices, 1))
        # Tie each run of like devices
        runs = []
        for kind, x1, x2 in groups:
            if runs and runs[-1][0] == kind and x1 - runs[-1][2] < GAP + 0.1:
                runs[-1][2] = x2
            else:
                runs.append([kind, x1, x2])
        for kind, x1, x2 in runs:
            tap("ntap" if kind == "pmos" else "ptap", x1 - 0.9, x2, y + 0.18)
            terminals.append(("vdd" if kind == "pmos" else "vss", x1 - 0.6, y + 0.36, False))
            if kind == "pmos":
                box("NWell", x1 - 1.4, y - 0.2, x2 + 0.5, y + height - 0.3)
        channel = y + height + 0.8
        nets = []
        for net, *_ in terminals:
            if net not in nets:
                nets.append(net)
        for net, *_ in extra:
            if net not in nets:
                nets.append(net)
        track = {}
        ty = channel
        for net in nets:
            width = track_width(net)
            track[net] = ty + width / 2
            ty += width + 0.5
        # Drop terminals to their tracks
        for net, tx, tyy, raised in terminals:
            if not raised:
                square("V1", tx, tyy, 0.19)
            vline("M2", tx, tyy - 0.15, track[net] + 0.2, 0.3)
            square("V2", tx, track[net], 0.19)
        for net, tx, *via in extra:
            if via == [False]:
                continue
            square("V3", tx, track[net], 0.19)
            square("M3", tx, track[net], 0.4)
        for net in nets:
            xs = [tx for n, tx, *_ in terminals if n == net] + [tx for n, tx, *_ in extra if n == net]
            if net in self.spine_x:
                xs.append(self.spine_x[net])
                square("V3", self.spine_x[net], track[net], 0.19)
                self.spine_y[net].append(track[net])
            width = track_width(net)
            hline("M3", track[net], min(xs) - 0.2, max(xs) + 0.2, width)
        self.track = track
        self.top = ty + 0.3
        return track

    def finish(self, up=()):
        """Draws the spine; the nets in up run on to the block's top edge."""
        for net, ys in self.spine_y.items():
            width = SUPPLY_W if net in SUPPLIES else 0.4
            low = min(ys)
            high = self.top if net in up else max(ys)
            if ys:
                vline("M4", self.spine_x[net], low - 0.2, high + 0.2, width, net)


def split(fingers, parts):
    base = [fingers // parts] * parts
    for n in range(fingers % parts):
        base[n] += 1
    return base


def segments(size, parts):
    w, l, ng = size
    ws = w / ng
    return [(ws * f, l, f) for f in split(ng, parts)]


def interleave(kind, size, nets_a, nets_b, pattern):
    """ABBA-style segments of two matched devices; pattern is a string of A and B."""
    if size[2] < pattern.count("A"):
        pattern = "AB"
    parts = pattern.count("A")
    a, b = segments(size, parts), segments(size, parts)
    items = []
    for letter in pattern:
        items.append((kind, a.pop(0), nets_a) if letter == "A" else (kind, b.pop(0), nets_b))
    return items


def ota_rows(sizes, resistors):
    """The op-amp's rows, bottom to top, in its own net names."""
    n, p = "nmos", "pmos"
    OTA, OTA_RES = sizes, resistors
    tail = [(n, size, ("tail", "ib", "vss")) for size in segments(OTA["MT"], 5)]
    mirror = tail[:4]
    bank = (tail[4:] + interleave(n, OTA["MBS"], ("sinkp", "ib", "vss"), ("sinkn", "ib", "vss"), "ABBA")
            + [(n, OTA["MB0"], ("ib", "ib", "vss")), (n, OTA["MCT"], ("ctail", "ib", "vss")),
               (n, OTA["MN1"], ("pref1", "ib", "vss")), (n, OTA["MN2"], ("pref2", "ib", "vss")),
               (n, OTA["MN3"], ("vcasp", "ib", "vss")), (n, OTA["MKN"], ("lat", "ib", "vss")),
               (n, OTA["MKL"], ("lath", "ib", "vss")), (n, OTA["MDT"], ("dtail", "ib", "vss"))]
            + interleave(n, OTA["MBF"], ("sinkp", "cmfb", "vss"), ("sinkn", "cmfb", "vss"), "AB")
            + interleave(n, OTA["MAL"], ("sinkp", "lat", "vss"), ("sinkn", "lat", "vss"), "ABBA")
            + [(n, OTA["MND"], ("cmfb", "cmfb", "vss")), (n, OTA["MCN"], ("vcasn", "vcasn", "vss"))])
    c, r = "cmim", "rppd"
    fast = segments(OTA["MC"], 2)
    signal = ([(c, OTA_CAP["CC0"], ("zp", "outp"))]
              + interleave(n, OTA["MI"], ("foldp", "inp", "tail"), ("foldn", "inn", "tail"), "ABBAABBA")
              + interleave(n, OTA["MNC"], ("o1p", "vcasn", "sinkp"), ("o1n", "vcasn", "sinkn"), "ABBA")
              + interleave(n, OTA["MS"], ("outp", "o1p", "vss"), ("outn", "o1n", "vss"), "ABBA")
              # The fast pair's reference side (vcm and cmi) sits between the halves of its sense side
              + [(n, fast[0], ("cd1", "mid", "ctail")), (n, OTA["MC2A"], ("cd2", "vcm", "ctail")),
                 (n, OTA["MC2B"], ("cd2", "cmi", "ctail")), (n, fast[1], ("cd1", "mid", "ctail"))]
              + [(n, OTA["MD"], ("cmi", "mid", "dtail")), (n, OTA["MD"], ("dd2", "vcm", "dtail"))]
              + [(n, OTA["MSW0"], ("zp", "cc0", "k0p")), (n, OTA["MSW0"], ("zn", "cc0", "k0n")),
                 (n, OTA["MSW1"], ("zp", "cc1", "k1p")), (n, OTA["MSW1"], ("zn", "cc1", "k1n")),
                 (n, OTA["MSW2"], ("zp", "cc2", "k2p")), (n, OTA["MSW2"], ("zn", "cc2", "k2n")),
                 (c, OTA_CAP["CC0"], ("zn", "outn"))])
    fold = (interleave(p, OTA["MPT"], ("foldp", "pref1", "vdd"), ("foldn", "pref1", "vdd"), "ABBA")
            + [(p, OTA["MPD1"], ("pref1", "pref1", "vdd")), (p, OTA["MPS1"], ("vcasn", "pref1", "vdd")),
               (c, OTA_CAP["CI"], ("cmi", "vcm"))])
    load = ([(r, OTA_RES["RZ"], ("o1p", "zp")), (c, OTA_CAP["CS"], ("senp", "mid"))]
            + interleave(p, OTA["ML"], ("outp", "pref2", "vdd"), ("outn", "pref2", "vdd"), "ABBA")
            + interleave(p, OTA["MPC"], ("o1p", "vcasp", "foldp"), ("o1n", "vcasp", "foldn"), "ABBA")
            + interleave(p, OTA["MCL"], ("cd1", "cd1", "vdd"), ("cd2", "cd2", "vdd"), "ABBA")
            + [(p, OTA["MCM"], ("cmfb", "cd2", "vdd")), (p, OTA["MCP"], ("vcasp", "vcasp", "vdd")),
               (p, OTA["MPD2"], ("pref2", "pref2", "vdd")),
               (p, OTA["MKP"], ("lat", "cd2", "vdd")), (p, OTA["MKH"], ("lath", "cd1", "vdd")),
               (n, OTA["MAH"], ("vdd", "lath", "tail")),
               (p, OTA["MDL"], ("dd2", "dd2", "vdd")), (p, OTA["MDL"], ("cmi", "dd2", "vdd")),
               (c, OTA_CAP["CS"], ("senn", "mid")), (r, OTA_RES["RZ"], ("o1n", "zn"))])
    caps = [(r, OTA_RES["RS"], ("senp", "mid")),
            (c, OTA_CAP["CC3"], ("k2p", "outp")), (c, OTA_CAP["CC2"], ("k1p", "outp")),
            (c, OTA_CAP["CC1"], ("k0p", "outp")), (c, OTA_CAP["CC1"], ("k0n", "outn")),
            (c, OTA_CAP["CC2"], ("k1n", "outn")), (c, OTA_CAP["CC3"], ("k2n", "outn")),
            (r, OTA_RES["RS"], ("senn", "mid"))]
    return [mirror, bank, signal, fold, load, caps]


def nets_of(item):
    return list(item[2])


def rename(rows, mapping, prefix):
    named = []
    for row in rows:
        named.append([(kind, size, tuple(mapping.get(net, prefix + net) for net in nets), *rest)
                      for kind, size, nets, *rest in row])
    return named


def spine_nets(rows, ports):
    """Nets that reach more than one channel, or leave the block, get a spine line."""
    seen = {}
    for number, row in enumerate(rows):
        kinds = {item[0] for item in row}
        nets = {net for item in row for net in nets_of(item)}
        nets |= {"vdd"} if "pmos" in kinds else set()
        nets |= {"vss"} if "nmos" in kinds else set()
        for net in nets:
            seen.setdefault(net, set()).add(number)
    chosen = [net for net in ports if net in seen]
    return chosen + [net for net in sorted(seen) if net not in chosen and len(seen[net]) > 1]


def draw_block(rows, x, y, ports):
    spine = spine_nets(rows, ports)
    block = Block(x, y, spine)
    for row in rows:
        block.row(row)
    block.finish(up=[net for net in ports if net in spine])
    return block


def resistor_rows():
    """Both halves' strips in one row, a and b interleaved, a dummy at each end."""
    chains = [("R1", ["inp", "r1a", "s1a"], ["inn", "r1b", "s1b"]),
              ("RQ", ["b1p", "rqa1", "rqa2", "rqa3", "s1a"], ["b1n", "rqb1", "rqb2", "rqb3", "s1b"]),
              ("R3", ["outn", "r3a1", "r3a2", "r3a3", "s1a"], ["outp", "r3b1", "r3b2", "r3b3", "s1b"]),
              ("R2", ["b1p", "r2a1", "r2a2", "r2a3", "s2a"], ["b1n", "r2b1", "r2b2", "r2b3", "s2b"])]
    gap = STRIP_PITCH - STRIP_W
    row = [("rppd", (STRIP_W, STRIP_L["R1"]), ("vss", "vss"), gap)]
    for name, a, b in chains:
        strips = len(a) - 1
        pattern = "ABBA" * (strips // 2)
        na = nb = 0
        for letter in pattern:
            if letter == "A":
                row.append(("rppd", (STRIP_W, STRIP_L[name]), (a[na], a[na + 1]), gap))
                na += 1
            else:
                row.append(("rppd", (STRIP_W, STRIP_L[name]), (b[nb], b[nb + 1]), gap))
                nb += 1
    row.append(("rppd", (STRIP_W, STRIP_L["R2"]), ("vss", "vss"), gap))

    # Rc in a second row, between dummies of its own size
    a = ["dcp", "rca1", "rca2", "rca3", "s1a"]
    b = ["dcn", "rcb1", "rcb2", "rcb3", "s1b"]
    strips = {"A": list(zip(a, a[1:])), "B": list(zip(b, b[1:]))}
    correction = [("rppd", RC_STRIP, ("vss", "vss"))]
    for letter in "ABBA" * 2:
        correction.append(("rppd", RC_STRIP, strips[letter].pop(0)))
    correction.append(("rppd", RC_STRIP, ("vss", "vss")))
    return [row, correction]


RES_PORTS = ["vss", "inp", "inn", "s1a", "s1b", "b1p", "b1n", "outp", "outn", "s2a", "s2b", "dcp", "dcn"]


# Capacitor matrix: columns of ten units, each column one array and at most two top-plate nets
ROWS = 10
COLUMN_KINDS = {
    "F": [("a", 10)], "Dm0": [("b", 9), ("m0", 1)], "m4": [("m4", 10)],
    "m4m2": [("m4", 6), ("m2", 4)], "m3m1": [("m3", 8), ("m1", 2)],
}
ARRAY_KINDS = ["F", "m4", "F", "m3m1", "F", "m4m2", "Dm0"]
PAIR_A = [0, 3, 4, 7, 8, 11, 12]
PAIRS = [("c2a0", "c2b0"), ("c1a0", "c1b0"), ("c2a1", "c2b1"), ("c2a2", "c2b2")]
ARRAY_NETS = {
    "c1a0": ("s1a", "b1p"), "c1b0": ("s1b", "b1n"),
    "c2a0": ("s2a", "outp"), "c2a1": ("s2a", "outp"), "c2a2": ("s2a", "outp"),
    "c2b0": ("s2b", "outn"), "c2b1": ("s2b", "outn"), "c2b2": ("s2b", "outn"),
}


def array_net(array, net):
    top_net, bottom_net = ARRAY_NETS[array]
    if net == "a":
        return top_net
    if net == "b":
        return bottom_net
    if net in SUPPLIES:
        return net
    if net.startswith("t") and net[1:].isdigit():
        return "trim" + net[1:]
    return f"{array}_{net}"


def columns():
    """(array, kind) for every active column, left to right."""
    units = {}
    for kind in ARRAY_KINDS:
        for net, count in COLUMN_KINDS[kind]:
            units[net] = units.get(net, 0) + count
    # Units with both plates on b fill the column of bit 0, and LVS drops them as shorted dummies
    units.pop("b", None)
    assert units == {"a": FIXED_UNITS, **{f"m{bit}": count for bit, count in enumerate(BIT_UNITS)}}, units
    order = []
    for a, b in PAIRS:
        slots = [None] * 14
        for position, kind in zip(PAIR_A, ARRAY_KINDS):
            slots[position] = (a, kind)
            slots[13 - position] = (b, kind)
        order += slots
    return order


def switch_row(array):
    """The switches, inverters and hold devices of one array, NMOS then PMOS."""
    n, p = "nmos", "pmos"
    row = []
    for bit in reversed(range(5)):
        row.append((n, SW_N[bit], ("a", f"t{bit}", f"m{bit}")))
    for bit in reversed(range(5)):
        row.append((n, INV_N, (f"tb{bit}", f"t{bit}", "vss")))
    for bit in reversed(range(5)):
        row.append((p, SW_P[bit], (f"m{bit}", f"tb{bit}", "a")))
    for bit in reversed(range(5)):
        row.append((p, INV_P, ("vdd", f"t{bit}", f"tb{bit}")))
        row.append((p, HOLD_P, ("b", f"t{bit}", f"m{bit}")))
    return [(kind, size, tuple(array_net(array, net) for net in nets)) for kind, size, nets in row]


OTA_MAPS = {
    "x1": {"vdd": "vdd", "vss": "vss", "inp": "s1b", "inn": "s1a", "outp": "b1p", "outn": "b1n",
           "senp": "b1p", "senn": "b1n", "vcm": "vcma", "ib": "iba", "cc2": "vss", "cc1": "vdd", "cc0": "vdd"},
    "x2": {"vdd": "vdd", "vss": "vss", "inp": "s2b", "inn": "s2a", "outp": "outp", "outn": "outn",
           "senp": "outp", "senn": "outn", "vcm": "vcmb", "ib": "ibb", "cc2": "vdd", "cc1": "vdd", "cc0": "vdd"},
}
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcma", "vcmb", "iba", "ibb",
         "trim4", "trim3", "trim2", "trim1", "trim0", "dcp", "dcn"]
GLOBAL_NETS = PORTS + ["s1a", "s1b", "b1p", "b1n", "s2a", "s2b"]


def draw():
    pitch = UNIT_PITCH

    # Place resistor strips and op-amps
    lower = [(draw_block(resistor_rows(), 0, 0, RES_PORTS), RES_PORTS)]
    x = lower[0][0].right + 6
    for name, sizes, resistors in (("x1", OTA1, OTA1_RES), ("x2", OTA, OTA_RES)):
        mapping = OTA_MAPS[name]
        ports = sorted(set(mapping.values()), key=list(mapping.values()).index)
        block = draw_block(rename(ota_rows(sizes, resistors), mapping, name + "_"), x, 0, ports)
        lower.append((block, ports))
        print(f"{name}: rows {block.widths} um wide, {block.top:.1f} um tall")
        x = block.right + 6
    channel_y = max(block.top for block, _ in lower) + 2

    # Find the matrix column exits
    matrix_x = 14.0
    order = columns()
    exits = {}
    for c, (array, kind) in enumerate(order):
        xc = matrix_x + (c + 1) * pitch
        runs = COLUMN_KINDS[kind]
        exits[c] = [(array_net(array, runs[0][0]), xc + 1.6), (array_net(array, runs[-1][0]), xc + 6.74),
                    (array_net(array, "b"), xc + 4.17)]

    # Place the switch rows
    # Each array takes its exit slots from its own pair's columns, because the four arrays of a
    # switch row share track heights and their tracks must not overlap.
    free = {p: [matrix_x + c * pitch + offset for c in range(1 + 14 * p, 15 + 14 * p)
                for offset in (7.75, 8.65, 9.55, 10.45)] for p in range(len(PAIRS))}
    gheight = sum(track_width(net) + 0.5 for net in GLOBAL_NETS) + 2
    switch = Block(matrix_x, channel_y + gheight + 4, [])
    tracks, down = {}, []
    for level in range(2):
        base = switch.top
        tops = []
        for p, pair in enumerate(PAIRS):
            array = pair[level]
            switch.top = base
            switch.x_devices = matrix_x + pitch + p * 14 * pitch
            extra = [(net, ex) for c, (owner, _) in enumerate(order) if owner == array for net, ex in exits[c]]
            outs = [(net, free[p].pop(0 if level == 0 else -1))
                    for net in (array_net(array, "a"), array_net(array, "b"), *SUPPLIES, *(f"trim{b}" for b in range(5)))]
            tracks[array] = switch.row(switch_row(array), extra=extra + outs)
            down += [(net, ox, tracks[array][net]) for net, ox in outs]
            tops.append(switch.top)
        switch.top = max(tops)
    print(f"switch rows: {len(PAIRS) * 2} arrays")

    # Draw the global channel
    ups = [(net, block.spine_x[net], block.top) for block, ports in lower for net in ports if net in block.spine_x]
    glob = Block(-1.0, channel_y, [])
    glob.x_devices = 0
    gtrack = glob.row([], extra=[(net, ux) for net, ux, _ in ups] + [(net, dx) for net, dx, _ in down]
                      + [("vss", matrix_x - 0.3)] + [(net, -1.5, False) for net in GLOBAL_NETS])
    assert glob.top < switch.y, (glob.top, switch.y)
    for net, ux, start in ups:
        vline("M4", ux, start, gtrack[net] + 0.2, SUPPLY_W if net in SUPPLIES else 0.4, net)
    for net, dx, start in down:
        vline("M4", dx, gtrack[net] - 0.2, start + 0.2, 0.4, net)

    # Label the ports
    for net in PORTS:
        half = track_width(net) / 2
        top.shapes(layout.layer(30, 2)).insert(pya.Box(nm(-1.5), nm(gtrack[net] - half), nm(0.0), nm(gtrack[net] + half)))
        top.shapes(layout.layer(30, 25)).insert(pya.Text(net, nm(-0.75), nm(gtrack[net])))

    draw_matrix(matrix_x, switch.top + 4.0, order, exits, tracks, gtrack["vss"])


def draw_matrix(x0, y0, order, exits, tracks, vss_y):
    pitch = UNIT_PITCH
    cols, rows = len(order) + 2, ROWS + 2
    unit = {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"}
    for i in range(cols):
        for j in range(rows):
            place("cmim", unit, x0 + i * pitch, y0 + j * pitch)
    right = x0 + (cols - 1) * pitch + UNIT
    upper = y0 + (rows - 1) * pitch + UNIT
    # Join and short the dummy ring
    for yy in (y0, y0 + (rows - 1) * pitch):
        box("M5", x0 - 0.6, yy - 0.6, right + 0.6, yy + UNIT + 0.6)
        box("TM1", x0 + 0.39, yy + 3.17, right - 0.39, yy + 5.17)
    for xx in (x0, x0 + (cols - 1) * pitch):
        box("M5", xx - 0.6, y0 - 0.6, xx + UNIT + 0.6, upper + 0.6)
        box("TM1", xx + 3.17, y0 + 0.39, xx + 5.17, upper - 0.39)
    box("M5", x0 - 3.0, y0 + 3.5, x0 - 0.6, y0 + 4.8)
    box("TM1", x0 - 3.4, y0 + 3.17, x0 + 1.0, y0 + 5.17)
    square("TV1", x0 - 2.5, y0 + 4.17, 0.42)
    square("V4", x0 - 0.3, y0 - 0.3, 0.19)
    square("M4", x0 - 0.3, y0 - 0.3, 0.4)
    vline("M4", x0 - 0.3, vss_y - 0.2, y0 - 0.1, 0.4, "vss")
    # Draw the active columns
    exit_y = y0 - 2.5
    for c, (array, kind) in enumerate(order):
        xc = x0 + (c + 1) * pitch
        box("M5", xc - 0.6, y0 + pitch - 0.6, xc + UNIT + 0.6, y0 + ROWS * pitch + UNIT + 0.6)
        runs = COLUMN_KINDS[kind]
        row = 1
        for number, (net, count) in enumerate(runs):
            for k in range(count):
                if len(runs) == 1:
                    tx = 1.6 if k % 2 == 0 else 6.74
                else:
                    tx = 1.6 if number == 0 else 6.74
                square("TV2", xc + tx, y0 + row * pitch + UNIT / 2, 0.9)
                row += 1
        for tx, last in ((1.6, None), (6.74, None)):
            box("TM2", xc + tx - 1.0, exit_y - 1.0, xc + tx + 1.0, y0 + ROWS * pitch + UNIT / 2 + 1.0)
            square("TV2", xc + tx, exit_y, 0.9)
            square("TM1", xc + tx, exit_y, 1.9)
            square("TV1", xc + tx, exit_y, 0.42)
            stack(xc + tx, exit_y, "M4", "M5")
        for n in range(2):
            square("V4", xc + 3.96 + n * 0.42, y0 + pitch - 0.3, 0.19)
        box("M4", xc + 3.67, y0 + pitch - 0.5, xc + 4.67, y0 + pitch - 0.1)
        for net, ex in exits[c]:
            width = 1.0 if abs(ex - xc - 4.17) < 0.01 else 0.4
            start = y0 + pitch - 0.1 if width == 1.0 else exit_y
            vline("M4", ex, tracks[array][net] - 0.2, start, width, net)


def check_m4():
    lines = sorted(m4_lines)
    clashes = 0
    for n, (x, y1, y2, w, net) in enumerate(lines):
        for x2, z1, z2, w2, net2 in lines[n + 1:]:
            if x2 - w2 / 2 - (x + w / 2) >= 0.21:
                break
            if net2 != net and z1 < y2 + 0.21 and y1 < z2 + 0.21:
                print(f"Metal4 clash: {net} at {x:.2f} and {net2} at {x2:.2f}")
                clashes += 1
    return clashes


if __name__ == "__main__":
    print("drawing bb_bq1")
    draw()
    if check_m4():
        raise SystemExit("Metal4 lines clash")
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    layout.write(OUT)
    bbox = top.dbbox()
    print(f"wrote {OUT}: {bbox.width():.1f} x {bbox.height():.1f} um")
    if PNG:
        view = pya.LayoutView()
        view.load_layout(OUT, "sg13g2")
        view.max_hier()
        view.zoom_fit()
        view.save_image(PNG, 1200, 900)
        print(f"wrote {PNG}")
