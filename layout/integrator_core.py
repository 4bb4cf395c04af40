"""Draw integrator_core (cells/integrator_core.spice) for IHP SG13G2 with klayout.db.

Run with KLayout's Python from the project's root (make layout does):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/integrator_core.py
It writes build/layout/integrator_core.gds (or $GDS), which is never committed.

One cell, integrator_half, holds one OTA with its switches and its two storage
capacitors; the top cell places it twice, B mirrored, so that the four storage
capacitors stand in one line (CNA CPA CPB CNB) and the two OTAs are drawn alike.

Devices stand in rows. Each device's wires are drawn explicitly:
  Metal1  vertical stubs from source and drain strips and from gate heads
  Metal2  horizontal tracks in the channel between two rows, one per net
  Metal3  columns left of the rows for the nets that more than one channel holds, the
          ports and the capacitors' nets; CC has its own column beside the resistor
  Metal4  tracks under the capacitors, and straps that join the two halves' shared nets
  Metal5  the capacitors' bottom plates and stubs; TopMetal1 their top plates
The nets that live in one channel only (X and G, the OTA's high-impedance nodes, and
the folding nodes F1 and F2) keep one short track there and no column: each fF on X
costs the integrator loop about 1.5 degrees of phase margin at the fast corner. The
storage nodes ANA and APA have VSS on both sides of each of their tracks and columns,
so that the moving nets couple into neither; the bias nets BN, CN and CP have VSS
beside their tracks, since the output would otherwise drag them; and the OTA's moving
nodes have a free track beside theirs.
"""

import os

import klayout.db as db

GDS = os.environ.get("GDS", "build/layout/integrator_core.gds")

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
         "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
         "TopVia1": (125, 0), "TopMetal1": (126, 0)}


def um(value):
    return int(round(value * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*LAYER[layer])).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def via(cell, layer, x, y, size=0.19):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    """A net's name as text (type 25) with a small pin shape (type 2), on metal drawn at that place."""
    number = LAYER[layer][0]
    cell.shapes(ly.layer(number, 25)).insert(db.Text(text, db.Trans(db.Point(um(x), um(y)))))
    cell.shapes(ly.layer(number, 2)).insert(db.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))


_pcells = {}


def pcell(name, **params):
    """One IHP PCell of SG13_dev, parameters as strings; equal parameters share a cell."""
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return _pcells[key]


def place(cell, child, trans):
    cell.insert(db.CellInstArray(child.cell_index(), trans))


# Devices. Each gives its stubs as (up or down, x, y where the stub leaves the device, net).

GAP = 1.0          # active to active between neighbours in a row
STUB = 0.22        # Metal1 stub width
PITCH = 0.6        # Metal2 track pitch
COLUMN_PITCH = 1.2 # Metal3 column pitch
TRACK = 0.3        # Metal2 track and Metal3 column width


class Mos:
    """A transistor of ng fingers and total width w, its gate across the row. Its strips alternate
    between nets a and b from the left. Normally the strips go down and the gate heads up; flip turns
    the device over, strips up and gate heads down."""

    def __init__(self, kind, w, l, a, g, b, ng=1, flip=False, gap=GAP, heads=None):
        self.kind, self.w, self.l, self.a, self.g, self.b, self.ng, self.flip, self.gap = kind, w, l, a, g, b, ng, flip, gap
        # a dummy's gate heads may lie on its strips' side (where the gate is long enough to keep them apart)
        self.heads = heads if heads is not None else not flip
        self.width = ng * (l + 0.38) + 0.30
        self.height = w / ng

    def draw(self, cell, x, y):
        h, cell_ = self.height, pcell(self.kind, w=f"{self.w:g}u", l=f"{self.l:g}u", ng=self.ng)
        place(cell, cell_, db.Trans(db.Trans.M0, db.Point(um(x), um(y + h))) if self.flip else db.Trans(db.Point(um(x), um(y))))
        side, across = ("up", y + h - 0.2) if self.flip else ("down", y + 0.2)
        stubs = [(side, x + 0.15 + n * (self.l + 0.38), across, self.b if n % 2 else self.a) for n in range(self.ng + 1)]
        half = max(self.l, 0.30) / 2
        for n in range(self.ng):
            centre = x + 0.34 + self.l / 2 + n * (self.l + 0.38)
            # a poly head beyond the gate's 0.18 um extension, one contact; the stub starts on it
            if not self.heads:
                rect(cell, "GatPoly", centre - half, y - 0.48, centre + half, y - 0.18)
                via(cell, "Cont", centre, y - 0.33, 0.16)
                stubs.append(("down", centre, y - 0.20, self.g))
            else:
                rect(cell, "GatPoly", centre - half, y + h + 0.18, centre + half, y + h + 0.48)
                via(cell, "Cont", centre, y + h + 0.33, 0.16)
                stubs.append(("up", centre, y + h + 0.20, self.g))
        return stubs


class MosV:
    """A long transistor stood up: the gate along the row's height, strip a at the bottom, strip b at
    the top, and a gate head on its right near the end that the gate's stub leaves from (up or down)."""

    def __init__(self, kind, w, l, a, g, b, gate="up", gap=GAP):
        self.kind, self.w, self.l, self.a, self.g, self.b, self.gate, self.gap = kind, w, l, a, g, b, gate, gap
        self.width = w + 0.48
        self.height = l + 0.68

    def draw(self, cell, x, y):
        w, l = self.w, self.l
        place(cell, pcell(self.kind, w=f"{w:g}u", l=f"{l:g}u", ng=1), db.Trans(db.Trans.R90, db.Point(um(x + w), um(y))))
        head = y + l + 0.04 if self.gate == "up" else y + 0.34
        rect(cell, "GatPoly", x + w + 0.18, head, x + w + 0.48, head + 0.30)
        via(cell, "Cont", x + w + 0.33, head + 0.15, 0.16)
        gate = ("up", x + w + 0.33, head + 0.02, self.g) if self.gate == "up" else ("down", x + w + 0.33, head + 0.28, self.g)
        return [("down", x + w / 2, y + 0.23, self.a), ("up", x + w / 2, y + l + 0.45, self.b), gate]


class Tap:
    """A substrate (ptap) or NWell (ntap) tie: a column of contacts under Metal1, its stub up or down."""

    def __init__(self, kind, net, height=2.0, up=False, gap=GAP):
        self.kind, self.net, self.height, self.up, self.gap = kind, net, height, up, gap
        self.width = 0.6

    def draw(self, cell, x, y):
        h = self.height
        rect(cell, "Activ", x, y, x + 0.6, y + h)
        if self.kind == "ptap":
            rect(cell, "pSD", x - 0.1, y - 0.1, x + 0.7, y + h + 0.1)
        count = int((h - 0.24) // 0.36) + 1
        start = y + (h - (count - 1) * 0.36) / 2
        for n in range(count):
            via(cell, "Cont", x + 0.3, start + n * 0.36, 0.16)
        rect(cell, "Metal1", x + 0.3 - STUB / 2, y + 0.02, x + 0.3 + STUB / 2, y + h - 0.02)
        return [("up", x + 0.3, y + h - 0.3, self.net) if self.up else ("down", x + 0.3, y + 0.3, self.net)]


class Rppd:
    """The rppd resistor laid along the row; its left end is net b, its right end net a, both stubs down."""

    def __init__(self, w, l, a, b, gap=1.5):
        self.w, self.l, self.a, self.b, self.gap = w, l, a, b, gap
        self.width = l + 1.22
        self.height = 0.9

    def draw(self, cell, x, y):
        # R90 takes the PCell's (x, y) to (-y, x); its extent then starts at -(l + 0.61)
        ox, oy = x + self.l + 0.61, y + 0.2
        place(cell, pcell("rppd", w=f"{self.w:g}u", l=f"{self.l:g}u"), db.Trans(db.Trans.R90, db.Point(um(ox), um(oy))))
        return [("down", ox + 0.28, oy + 0.48, self.a), ("down", ox - self.l - 0.28, oy + 0.48, self.b)]


class Space:
    """Room in a row; its width is found so that no stubs of two local nets cross (see draw_half)."""

    def __init__(self, gap=0.0):
        self.width, self.gap, self.height = 0.0, gap, 0.0

    def draw(self, cell, x, y):
        return []


class Well(Space):
    """Where a row's NWell begins, after substrate devices at its start."""


def lay_row(elements, x=0.0):
    """The x of each element, left to right from x, and the row's right end."""
    xs = []
    for n, element in enumerate(elements):
        x += element.gap if n else 0
        xs.append(x)
        x += element.width
    return xs, x


# Channels and the spine

def with_gaps(nets, shielded, spaced):
    """The order of tracks: None is a VSS shield on each side of a shielded net, "" a free track beside a spaced one."""
    order = []
    for net in nets:
        if net in shielded:
            order += [None] * (not order or order[-1] is not None) + [net, None]
        elif net in spaced:
            order += [""] * (not order or order[-1] not in ("", None)) + [net, ""]
        else:
            order.append(net)
    return order


def channel_order(ups, downs, shielded, spaced, local):
    """Tracks from the bottom: for the stubs from the row below, then one track that serves both rows
    for each local net, then for the stubs from the row above; any other net in both rows gets two.
    A stub from below must end under every track that a stub from above comes down to nearby, so the
    local nets are put in an order that keeps those apart."""
    up_nets = list(dict.fromkeys(net for *_, net in ups))
    down_nets = list(dict.fromkeys(net for *_, net in downs))
    both = [net for net in local if net in up_nets and net in down_nets]
    below = {net: set() for net in both}  # net: the nets whose tracks must lie under it
    for _, x, _, low in ups:
        for _, ox, _, high in downs:
            if low != high and low in both and high in both and abs(x - ox) < STUB + 0.18:
                below[high].add(low)
    order = []
    while len(order) < len(both):
        ready = [net for net in both if net not in order and below[net] <= set(order)]
        if not ready:
            raise RuntimeError(f"the local nets {both} cross in a channel whatever their order: {below}")
        order.append(ready[0])
    # local nets that only one row uses lie nearest to it
    rank = lambda net: local.index(net) if net in local else len(local)
    lower = sorted((net for net in up_nets if net not in both), key=rank)
    upper = sorted((net for net in down_nets if net not in both), key=rank, reverse=True)
    return with_gaps(lower, shielded, spaced), with_gaps(order, shielded, spaced), with_gaps(upper, shielded, spaced)


class Spine:
    """Metal3 columns left of the rows, in the order given; VSS named again gives a shield column."""

    def __init__(self, columns):
        self.x, self.shields, self.ends = {}, [], {}
        for n, net in enumerate(columns):
            x = -1.0 - n * COLUMN_PITCH
            if net in self.x:
                self.shields.append(x)
            else:
                self.x[net] = x

    def vss(self):
        return [self.x["VSS"], *self.shields]

    def reach(self, net, y):
        low, high = self.ends.get(net, (y, y))
        self.ends[net] = (min(low, y), max(high, y))

    def draw(self, cell):
        for net, (low, high) in self.ends.items():
            rect(cell, "Metal3", self.x[net] - TRACK / 2, low - 0.3, self.x[net] + TRACK / 2, high + 0.3)
        # the shield columns run the whole length of the VSS column, and every VSS track reaches them
        low, high = self.ends["VSS"]
        for x in self.shields:
            rect(cell, "Metal3", x - TRACK / 2, low - 0.3, x + TRACK / 2, high + 0.3)


class Stubs:
    """Every Metal1 stub drawn, to prove that no two of different nets come near each other."""

    def __init__(self):
        self.drawn = []

    def add(self, cell, x, y1, y2, net):
        low, high = min(y1, y2), max(y1, y2)
        for ox, olow, ohigh, onet in self.drawn:
            if onet != net and abs(ox - x) < STUB + 0.18 and low < ohigh + 0.18 and olow < high + 0.18:
                raise RuntimeError(f"stubs of {net} and {onet} meet at x = {x:.2f} um, y = {low:.2f} to {high:.2f} um")
        self.drawn.append((x, low, high, net))
        rect(cell, "Metal1", x - STUB / 2, low, x + STUB / 2, high)


def lay_tracks(cell, spine, order, ends, y, pitch=PITCH, width=TRACK, metal="Metal2", cut="Via2"):
    """Tracks in order upwards from y, each from its column (if its net has one) to the furthest of its
    ends ({net: (left x, right x)}); shields reach every VSS column. Returns {net: y of its track}."""
    at = {}
    for n, net in enumerate(order):
        y += pitch
        if net == "" or net and net not in ends:  # a free track, or a net that nothing here reaches
            continue
        if net is None:
            sides = [ends[order[k]][1] for k in (n - 1, n + 1) if 0 <= k < len(order) and order[k] in ends]
            if not sides:
                continue
            right = max(sides)
            left, columns, spine_net = min(spine.vss()), spine.vss(), "VSS"
        elif net in spine.x:
            columns, spine_net = [spine.x[net]] + (spine.shields if net == "VSS" else []), net
            left, right, at[net] = min(*columns, ends[net][0]), max(*columns, ends[net][1]), y
        else:  # a net of this channel alone
            left, right, columns, spine_net, at[net] = ends[net][0], ends[net][1], [], None, y
        rect(cell, metal, left - 0.3, y - width / 2, right + 0.3, y + width / 2)
        for x in columns:
            via(cell, cut, x, y)
        if spine_net:
            spine.reach(spine_net, y)
    return at


def channel(cell, spine, stubs, parts, ups, downs, y):
    """Metal2 tracks upwards from y: for the stubs from below, the local nets of both, and the stubs
    from above; each stub with its Via1."""
    lower, both, upper = parts
    for order, wires in ((lower, ups), (both, ups + downs), (upper, downs)):
        wires = [w for w in wires if (w[3] in both) == (order is both)]
        ends = {}
        for _, x, _, net in wires:
            left, right = ends.get(net, (x, x))
            ends[net] = (min(left, x), max(right, x))
        at = lay_tracks(cell, spine, order, ends, y)
        for direction, x, leaves, net in wires:
            ty = at[net]
            stubs.add(cell, x, ty - 0.145 if direction == "down" else ty + 0.145, leaves, net)
            via(cell, "Via1", x, ty)
        y += PITCH * len(order)


def tracks_in(parts):
    return sum(len(order) for order in parts)


# The half: one OTA with its switches and storage capacitors

def dummy(kind, w, l, rail, flip=False, side=None):
    """A dummy, all on the rail; side "up" or "down" sends its strips and its gate heads the same way."""
    if side:
        return Mos(kind, w, l, rail, rail, rail, flip=side == "up", heads=side == "up")
    return Mos(kind, w, l, rail, rail, rail, flip=flip)


def dummy_v(kind, w, l, rail, gate="up"):
    return MosV(kind, w, l, rail, rail, rail, gate, gap=0.5)


def p22(a, g, b, flip=False):
    return Mos("pmos", 2, 2, a, g, b, flip=flip)


def tapped(devices, every, kind="ptap", net="VSS", height=2.0, up=False):
    """Ties at both ends and after every few devices, so that no diffusion lies 20 um from one (LU.a, LU.b)."""
    row = [Tap(kind, net, height, up)]
    for n, device in enumerate(devices):
        row.append(device)
        if n % every == every - 1 or n == len(devices) - 1:
            row.append(Tap(kind, net, height, up))
    return row


MT = ("TAIL", "IB", "VDD")
M1, M2 = ("F1", "NA", "TAIL"), ("F2", "VP", "TAIL")
SINKS = "ABBAABBAABBAABBAABBAAB"
SPACE = Space()  # before the sinks
NWELL = Well()  # XMS1 (A) and XMS2 (B), 11 each: centroids 1/11 of a pitch apart


def rows():
    """Rows from the bottom: (NWell or substrate, elements)."""
    ntap = lambda h=2.0, up=False: Tap("ntap", "VDD", h, up)
    ptap = lambda h=2.0: Tap("ptap", "VSS", h)
    sink = lambda c: MosV("nmos", 2, 12, "F1" if c == "A" else "F2", "BN", "VSS", gap=0.5)
    out = lambda: MosV("nmos", 2, 12, "OA", "BN", "VSS", gate="down", gap=0.5)
    tall = lambda devices: tapped(devices, 6, height=12.68)
    rppd = Rppd(0.5, 35, "F2", "CC")
    plan = [
        # 1, turned over: the PMOS output switch XMO.P, XMBP3, and the tail XMT (8 units) around the
        # bias diode XMB with XMBP1, XMBP2 and XMTA
        ("p", [ntap(4, True), Mos("pmos", 32, 0.13, "OA", "INT_N", "OUT", ng=8, flip=True), ntap(4, True),
               Mos("pmos", 0.3, 8, "CP", "CP", "VDD", flip=True), ntap(4, True),
               dummy("pmos", 2, 2, "VDD", True), *[p22(*MT, True) for _ in range(4)], p22("BN", "IB", "VDD", True),
               p22("IB", "IB", "VDD", True), ntap(4, True), p22("CN", "IB", "VDD", True), p22("TAILA", "IB", "VDD", True),
               *[p22(*MT, True) for _ in range(4)], dummy("pmos", 2, 2, "VDD", True), ntap(4, True)]),
        # 2, mostly turned over: the NMOS cascodes XMC1 XMC2 on the substrate at the row's start, then in
        # the NWell XM6 and the cascodes XMLC2 XMLC1, so that X and G are short tracks in the channel
        # above; the loads XML1 XML2; the main pair XM1 XM2 as four 2 um units each, common centroid,
        # and the auxiliary pair XM1A XM2A, whose drains meet the sinks' there
        ("p", [Tap("ptap", "VSS", 2, True), dummy("nmos", 2, 2, "VSS", side="up"), Mos("nmos", 2, 2, "F1", "CN", "G", flip=True),
               Mos("nmos", 2, 2, "F2", "CN", "X", flip=True), NWELL,
               Mos("pmos", 1, 0.3, "OA", "X", "VDD", gap=1.6), Mos("pmos", 4, 1, "X", "CP", "P2", flip=True),
               Mos("pmos", 4, 1, "G", "CP", "P1", flip=True), dummy("pmos", 4, 1, "VDD", side="down"), ntap(4),
               dummy("pmos", 2, 4, "VDD", side="down"), Mos("pmos", 2, 4, "P1", "G", "VDD"), Mos("pmos", 2, 4, "P2", "G", "VDD"),
               dummy("pmos", 2, 4, "VDD", side="down"), ntap(),
               dummy("pmos", 2, 2, "VDD", side="down"), *[p22(*(M1 if c == "A" else M2), True) for c in "ABBA"], ntap(),
               *[p22(*(M1 if c == "A" else M2), True) for c in "ABBA"], dummy("pmos", 2, 2, "VDD", side="down"), ntap(),
               dummy("pmos", 2, 2, "VDD", side="down"), p22("F1", "ANA", "TAILA", True), p22("F2", "APA", "TAILA", True),
               dummy("pmos", 2, 2, "VDD", side="down"), ntap()]),
        # 3: the folding sinks XMS1 XMS2 stood up, and XRC
        ("n", [ptap(), SPACE, *tall([dummy_v("nmos", 2, 12, "VSS"), *map(sink, SINKS), dummy_v("nmos", 2, 12, "VSS")]),
               rppd, Tap("ptap", "VSS", gap=1.5)]),
        # 4: the output sink XM7 (11 units), XMBN1 and XMBN3 stood up, XMBN2
        ("n", [*tall([dummy_v("nmos", 2, 12, "VSS", "down"), *[out() for _ in range(5)],
                      MosV("nmos", 2, 12, "BN", "BN", "VSS", gate="down", gap=0.5),
                      MosV("nmos", 2, 12, "CP", "BN", "VSS", gate="down", gap=0.5),
                      *[out() for _ in range(6)], dummy_v("nmos", 2, 12, "VSS", "down")]),
               Mos("nmos", 0.3, 30, "CN", "CN", "VSS"), ptap()]),
        # 5: the switches XMS XMSD XMP XMN XMND XMC XMCD and the NMOS output switch XMO.N
        ("n", [ptap(), Mos("nmos", 0.6, 0.13, "NA", "INT", "S"), Mos("nmos", 0.3, 0.13, "S", "INT_N", "S"),
               Mos("nmos", 0.6, 0.13, "VP", "INT_N", "NA"), ptap(),
               Mos("nmos", 0.6, 0.13, "OA", "NUL", "ANA"), Mos("nmos", 0.3, 0.13, "ANA", "NUL_N", "ANA"),
               Mos("nmos", 0.6, 0.13, "VC", "NUL", "APA"), Mos("nmos", 0.3, 0.13, "APA", "NUL_N", "APA"), ptap(),
               Mos("nmos", 16, 0.13, "OA", "INT", "OUT", ng=8), ptap()]),
    ]
    # X runs straight down from XMLC2's drain (its left strip) to XMC2's (its right strip)
    return plan, (2, plan[2][1].index(rppd))


SHIELDED = ("ANA", "APA", "BN", "CN", "CP")   # VSS on both sides of their tracks
SPACED = ("F1", "F2", "X", "P1", "P2", "OA", "TAIL", "TAILA", "NA", "S", "VP")  # a free track on both sides
LOCAL = ("X", "G", "F1", "F2")     # one track in one channel, no column
# Columns from the rows outwards; VSS again is a shield column
COLUMNS = ["VSS", "ANA", "VSS", "APA", "VSS", "OA", "P1", "P2", "TAIL", "TAILA", "VDD", "NA",
           "BN", "CN", "CP", "IB", "VP", "S", "OUT", "VC", "INT", "INT_N", "NUL", "NUL_N"]
SHARED = ["VDD", "VSS", "S", "VP", "OUT", "VC"]
OWN = ["INT", "INT_N", "NUL", "NUL_N", "IB"]
STRAP_PITCH = 1.0

# Capacitors left to right at the half's right end: (net of the top plate, net of the bottom plate,
# side, MIM to MIM to the next); the compensation capacitor keeps 12 um from the storage pair
CAPS = [("OA", "CC", 13.5, 12.0), ("ANA", "VSS", 25.77, 4.0), ("APA", "VSS", 25.77, 0.0)]
CAP_GAP = 4.0      # MIM to MIM between the two halves' storage pairs
CAP_TRACKS = ["OA", "CC", "VSS", "ANA", "APA"]


def draw_half():
    cell = ly.create_cell("integrator_half")
    plan, resistor = rows()
    # try room between the cascodes and the sinks until the folding nodes' stubs cross nowhere
    for step in range(80):
        SPACE.width = step * 0.05
        placed, stubs_of = [], []
        for kind, elements in plan:
            xs, end = lay_row(elements)
            placed.append([kind, elements, xs, end])
        # a trial placement at y = 0 tells each channel's nets, and so which nets need a column
        trial = ly.create_cell("trial")
        for kind, elements, xs, end in placed:
            stubs_of.append([s for element, x in zip(elements, xs) for s in element.draw(trial, x, 0.0)])
        ly.delete_cell(trial.cell_index())
        ups = [[]] + [[s for s in row if s[0] == "up"] for row in stubs_of]
        downs = [[s for s in row if s[0] == "down"] for row in stubs_of] + [[]]
        try:
            orders = [channel_order(u, d, SHIELDED, SPACED, LOCAL) for u, d in zip(ups, downs)]
            break
        except RuntimeError:
            continue
    count = {}
    for parts in orders:
        for net in [net for order in parts for net in order if net]:
            count[net] = count.get(net, 0) + 1
    needs = {net for net, found in count.items() if found > 1} | set(CAP_TRACKS) | set(SHARED) | set(OWN)
    if stray := needs & set(LOCAL):
        raise RuntimeError(f"the local nets {sorted(stray)} left their channel")
    columns, last = [], None
    for net in COLUMNS:
        if net in needs or (net == "VSS" and last != "VSS"):
            columns.append(net)
            last = net
    if missing := needs - set(COLUMNS) - {"CC"}:
        raise RuntimeError(f"no column for {sorted(missing)}")
    spine, stubs = Spine(columns), Stubs()
    # CC has its own column beside the resistor's end, straight up to the capacitors
    spine.x["CC"] = placed[resistor[0]][2][resistor[1]] + 0.33 + 0.7
    for n, net in enumerate(SHARED):  # the straps that join the two halves lie under the rows
        spine.reach(net, -1.0 - n * STRAP_PITCH)
        via(cell, "Via3", spine.x[net], -1.0 - n * STRAP_PITCH)

    # rows upwards: each channel's height is its tracks, a row's base clears the heads turned down
    y, right, wells = 0.0, 0.0, []
    for k, (kind, elements, xs, end) in enumerate(placed):
        base = y + PITCH * (tracks_in(orders[k]) + 1) + 0.8
        row_stubs = [s for element, x in zip(elements, xs) for s in element.draw(cell, x, base)]
        channel(cell, spine, stubs, orders[k], ups[k], [s for s in row_stubs if s[0] == "down"], y)
        ups[k + 1] = [s for s in row_stubs if s[0] == "up"]
        height = max(e.height for e in elements)
        right = max(right, end)
        if kind == "p":
            start = next((x for element, x in zip(elements, xs) if isinstance(element, Well)), 0.0)
            wells.append((start, base, base + height, end))
        y = base + height + 0.8
    channel(cell, spine, stubs, orders[-1], ups[-1], [], y)
    y += PITCH * (tracks_in(orders[-1]) + 1)
    # an NWell over each PMOS row, from its Well marker on
    for start, low, high, end in wells:
        rect(cell, "NWell", start + 0.5 if start else -0.5, low - 1.0, end + 0.5, high + 1.0)

    # capacitors, from the half's right end leftwards
    x, places = right, []
    for top_net, bottom_net, side, gap in reversed(CAPS):
        x -= side + gap
        places.append((x, top_net, bottom_net, side))
    # Metal4 tracks under them; Metal5 stubs come down from each plate
    ends = {}
    for cx, top_net, bottom_net, side in places:
        for net, x in ((top_net, cx + side / 2), (bottom_net, cx + side - 2.0)):
            low, high = ends.get(net, (x, x))
            ends[net] = (min(low, x), max(high, x))
    order = with_gaps(CAP_TRACKS, SHIELDED, ())
    at = lay_tracks(cell, spine, order, ends, y + 0.4, STRAP_PITCH, 0.4, "Metal4", "Via3")
    cy = y + 0.4 + STRAP_PITCH * len(order) + 4.5
    for cx, top_net, bottom_net, side in places:
        place(cell, pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), db.Trans(db.Point(um(cx), um(cy))))
        # bottom plate: a Metal5 stub from the plate's lower edge
        rect(cell, "Metal5", cx + side - 2.5, at[bottom_net] - 0.5, cx + side - 1.5, cy - 0.1)
        via(cell, "Via4", cx + side - 2.0, at[bottom_net])
        # top plate: a TopMetal1 strap out of the plate onto a Metal5 pad through TopVia1
        mid = cx + side / 2
        rect(cell, "TopMetal1", mid - 1.0, cy - 2.9, mid + 1.0, cy + 2.0)
        via(cell, "TopVia1", mid, cy - 2.2, 0.42)
        rect(cell, "Metal5", mid - 0.6, at[top_net] - 0.5, mid + 0.6, cy - 1.4)
        via(cell, "Via4", mid, at[top_net])
    spine.draw(cell)
    return cell, spine, right


def build():
    half, spine, right = draw_half()
    top = ly.create_cell("integrator_core")
    axis = right + CAP_GAP / 2  # the mirror line between CPA and CPB
    place(top, half, db.Trans())
    place(top, half, db.Trans(db.Trans.M90, db.Point(um(2 * axis), 0)))
    mirror = lambda x: 2 * axis - x
    # straps of the shared nets, labelled in the middle
    for n, net in enumerate(SHARED):
        y = -1.0 - n * STRAP_PITCH
        rect(top, "Metal4", spine.x[net] - 0.3, y - 0.2, mirror(spine.x[net]) + 0.3, y + 0.2)
        label(top, "Metal4", net, axis, y)
    # each half's own ports and its named inner nets, labelled on their columns
    names = {"INT": "INT{}", "INT_N": "INT{}_N", "NUL": "NUL{}", "NUL_N": "NUL{}_N", "IB": "IB{}",
             "NA": "N{}", "OA": "O{}", "ANA": "AN{}", "APA": "AP{}"}
    for side, at in (("A", lambda x: x), ("B", mirror)):
        for net, name in names.items():
            low, high = spine.ends[net]
            label(top, "Metal3", name.format(side), at(spine.x[net]), (low + high) / 2)
    return top


top = build()
os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
ly.write(GDS)
box = top.dbbox()
print(f"wrote {GDS}: integrator_core {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2")
