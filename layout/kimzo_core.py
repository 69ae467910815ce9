"""Layout of kimzo_core for sky130A, drawn with klayout.db shapes.

Usage: $PYTHON_EXE layout/kimzo_core.py build/gds/kimzo_core.gds
"""

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# grid and rule values, um
GRID = 0.005
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
STRAP = 0.23
PAD = 0.32
TRACK = 0.32
TRUNK = 0.4
RING = 0.5
RISER = 0.3


def snap(value):
    return int(round(value / GRID)) * 5


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.text_index = {name: layout.layer(*number) for name, number in TEXT.items()}

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.text_index[layer]).insert(db.Text(text, db.Trans(snap(x), snap(y))))


def cuts(start, stop, pitch, margin):
    """Centres of a row of 0.17 um cuts inside [start, stop], margin from each end."""
    span = stop - start - 2 * margin - CUT
    count = max(1, int(span / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


# contacts

def diff_column(c, x, y0, y1, metal=True):
    """Licons, li and optionally mcons with a met1 strap on a source or drain region."""
    centres = cuts(y0, y1, LICON_PITCH, 0.12)
    for y in centres:
        c.square("licon", x, y, CUT / 2)
    top = max(centres[-1] + CUT / 2 + 0.08, (y0 + y1) / 2 + 0.21)
    bottom = min(centres[0] - CUT / 2 - 0.08, (y0 + y1) / 2 - 0.21)
    c.box("li", x - CUT / 2, bottom, x + CUT / 2, top)
    if metal:
        for y in cuts(bottom, top, MCON_PITCH, 0.0):
            c.square("mcon", x, y, CUT / 2)
        c.box("met1", x - STRAP / 2, bottom - 0.06, x + STRAP / 2, top + 0.06)
    return bottom, top


def poly_contact(c, x, y, metal=True):
    """Licon on poly with its npc, li pad and optionally an mcon and met1 pad."""
    c.square("licon", x, y, CUT / 2)
    c.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    c.square("npc", x, y, 0.185)
    c.square("li", x, y, 0.165)
    if metal:
        c.square("mcon", x, y, CUT / 2)
        c.box("met1", x - STRAP / 2, y - 0.2, x + STRAP / 2, y + 0.2)


def via1(c, x, y):
    c.square("via", x, y, 0.075)
    c.square("met1", x, y, PAD / 2)
    c.square("met2", x, y, PAD / 2)


def via2(c, x, y):
    c.square("via2", x, y, 0.1)
    c.box("met2", x - 0.185, y - TRACK / 2, x + 0.185, y + TRACK / 2)
    c.square("met3", x, y, TRUNK / 2)


def strap(c, x, y0, y1):
    c.box("met1", x - STRAP / 2, y0, x + STRAP / 2, y1)


def mcon_on_li(c, x, y):
    c.square("mcon", x, y, CUT / 2)
    c.box("met1", x - STRAP / 2, y - 0.145, x + STRAP / 2, y + 0.145)


# transistors

class Stack:
    """Series gates on one diffusion strip, gates vertical, current along x."""

    def __init__(self, c, x, y, w, lengths, regions, below=None, above=None, contacted=None, lift=None,
                 flip=False):
        self.x0, self.y0, self.w = x, y, w
        self.x1 = x + sum(lengths) + sum(regions)
        self.y1 = y + w
        count = len(lengths)
        below = below or [0.15] * count
        above = above or [0.15] * count
        contacted = contacted if contacted is not None else [True] * (count + 1)
        lift = lift or [0.0] * (count + 1)
        if flip:
            lengths, regions, below, above, contacted, lift = (
                list(reversed(v)) for v in (lengths, regions, below, above, contacted, lift))
        c.box("diff", self.x0, y, self.x1, self.y1)

        self.columns = []
        self.gates = []
        cursor = x
        for index in range(count + 1):
            centre = cursor + regions[index] / 2
            self.columns.append(centre)
            if contacted[index] is not None:
                diff_column(c, centre, y + lift[index], self.y1, metal=contacted[index])
            cursor += regions[index]
            if index < count:
                self.gates.append((cursor, cursor + lengths[index]))
                c.box("poly", cursor, y - below[index], cursor + lengths[index], self.y1 + above[index])
                cursor += lengths[index]
        if flip:
            self.columns.reverse()
            self.gates.reverse()

    def gate_centre(self, index):
        return sum(self.gates[index]) / 2

    def pad(self, c, index, side, metal=True):
        """Contact on a gate 0.385 um beyond the diffusion; returns the pad centre."""
        x = self.gate_centre(index)
        gate = self.gates[index]
        if side == "top":
            y = self.y1 + 0.385
            c.box("poly", gate[0], self.y1, gate[1], y)
        else:
            y = self.y0 - 0.385
            c.box("poly", gate[0], y, gate[1], self.y0)
        poly_contact(c, x, y, metal)
        return x, y


def implant(c, kind, x0, y0, x1, y1):
    c.box("nsdm" if kind == "n" else "psdm", x0, y0, x1, y1)


# guard rings

def ring(c, kind, x0, y0, x1, y1, metal_sides="lrbt"):
    """Tap frame of width RING with outer edges at x0..x1, y0..y1, and its implant.

    kind "p" is a p+ tap in the substrate, "n" an n+ tap in nwell.  Sides listed in metal_sides
    carry met1, the others li only, so that met1 can cross them.
    """
    sides = {
        "b": (x0, y0, x1, y0 + RING), "t": (x0, y1 - RING, x1, y1),
        "l": (x0, y0, x0 + RING, y1), "r": (x1 - RING, y0, x1, y1),
    }
    for side, (a, b, p, q) in sides.items():
        c.box("tap", a, b, p, q)
        horizontal = side in "bt"
        if horizontal:
            ym = (b + q) / 2
            centres = cuts(a, p, 0.5, 0.1)
            for x in centres:
                c.square("licon", x, ym, CUT / 2)
            c.box("li", a + 0.1, ym - 0.165, p - 0.1, ym + 0.165)
        else:
            xm = (a + p) / 2
            centres = cuts(b + RING, q - RING, 0.5, 0.1)
            for y in centres:
                c.square("licon", xm, y, CUT / 2)
            c.box("li", xm - 0.165, b + 0.1, xm + 0.165, q - 0.1)
        if side in metal_sides:
            if horizontal:
                for x in cuts(a + 0.1, p - 0.1, 0.5, 0.05):
                    c.square("mcon", x, ym, CUT / 2)
                c.box("met1", a + 0.05, ym - 0.2, p - 0.05, ym + 0.2)
            else:
                for y in cuts(b + RING, q - RING, 0.5, 0.1):
                    c.square("mcon", xm, y, CUT / 2)
                c.box("met1", xm - 0.2, b + 0.05, xm + 0.2, q - 0.05)
    tap_implant = "p" if kind == "p" else "n"
    e = 0.125
    implant(c, tap_implant, x0 - e, y0 - e, x1 + e, y0 + RING + e)
    implant(c, tap_implant, x0 - e, y1 - RING - e, x1 + e, y1 + e)
    implant(c, tap_implant, x0 - e, y0 + RING + e, x0 + RING + e, y1 - RING - e)
    implant(c, tap_implant, x1 - RING - e, y0 + RING + e, x1 + e, y1 - RING - e)
    return x0 + RING, y0 + RING, x1 - RING, y1 - RING


# routing

class Channel:
    """Horizontal met2 tracks with met1 stubs, or met3 risers, from the device rows below and above."""

    def __init__(self, y_low, rows, pitch=0.7):
        """rows, bottom to top: a net, or a tuple of nets that share a row side by side."""
        self.y = {}
        for i, row in enumerate(rows):
            for net in (row if isinstance(row, tuple) else (row,)):
                self.y[net] = y_low + TRACK / 2 + i * pitch
        self.top = y_low + TRACK + (len(rows) - 1) * pitch
        self.spans = {net: [] for net in self.y}
        self.stubs = []
        self.risers = []
        self.trunks = []

    def stub(self, net, x, y_from):
        self.spans[net].append(x)
        self.stubs.append((net, x, y_from))

    def rise(self, net, x, y_from):
        """A met3 line from a met1 pad at y_from down or up to the net's track."""
        self.spans[net].append(x)
        self.risers.append((net, x, y_from))

    def reach(self, net, x):
        self.spans[net].append(x)

    def trunk(self, net, x):
        self.spans[net].append(x)
        self.trunks.append((net, x))

    def draw(self, c):
        for net, x, y_from in self.stubs:
            strap(c, x, y_from, self.y[net])
            via1(c, x, self.y[net])
        for net, x, y_from in self.risers:
            via1(c, x, y_from)
            via2(c, x, y_from)
            c.box("met3", x - RISER / 2, y_from, x + RISER / 2, self.y[net])
            via2(c, x, self.y[net])
        for net, xs in self.spans.items():
            if xs:
                c.box("met2", min(xs) - 0.2, self.y[net] - TRACK / 2, max(xs) + 0.2, self.y[net] + TRACK / 2)
        for net, x in self.trunks:
            via2(c, x, self.y[net])
        self.check()

    def check(self):
        """Stubs or tracks of different nets must not meet: raise rather than draw a short."""
        ends = {net: (min(xs) - 0.2, max(xs) + 0.2) for net, xs in self.spans.items() if xs}
        for net_a, (a0, a1) in ends.items():
            for net_b, (b0, b1) in ends.items():
                if net_a < net_b and self.y[net_a] == self.y[net_b] and a0 < b1 + 0.3 and b0 < a1 + 0.3:
                    raise ValueError(f"tracks of {net_a} and {net_b} share a row and overlap")
        for i, (net_a, xa, ya) in enumerate(self.stubs):
            for net_b, xb, yb in self.stubs[i + 1:]:
                if net_a == net_b or abs(xa - xb) >= PAD + 0.14:
                    continue
                a = sorted((ya, self.y[net_a]))
                b = sorted((yb, self.y[net_b]))
                if a[0] - 0.3 < b[1] and b[0] - 0.3 < a[1]:
                    raise ValueError(f"stubs of {net_a} and {net_b} collide at x = {xa:.3f}")


class Trunks:
    """Vertical met3 lines, one per net, fed by via2 from met2."""

    def __init__(self):
        self.points = {}

    def add(self, net, x, y):
        self.points.setdefault(net, []).append((x, y))

    def draw(self, c):
        for net, points in self.points.items():
            x = points[0][0]
            ys = [y for _, y in points]
            c.box("met3", x - TRUNK / 2, min(ys) - 0.25, x + TRUNK / 2, max(ys) + 0.25)
            c.label("met3", x, (min(ys) + max(ys)) / 2, net)


# kimzo_core

N_UNIT = dict(w=4.0, lengths=[4.0, 0.5], regions=[0.6, 0.6, 0.6])
P_UNIT = dict(w=6.4, lengths=[2.0, 0.5], regions=[0.6, 0.6, 0.6])
P_SHIFT = 2.0     # lines the p drains up with the n drains
PITCH = 7.0
ARRAY_X = 16.2
SWITCH = dict(lengths=[0.15], regions=[0.8, 0.8])
WIDE = 1.4       # switch drain regions, to keep the pad stubs and risers off the drain straps
STEER = dict(w=0.42, lengths=[0.15, 0.15], regions=[0.8, 0.8, 0.8])
BAR = 0.45
BAR_GAP = 1.0
G_X = 12.3       # the g stub, shared with the p switch's g column
HOLD_END = 15.5  # right edge of the switches' vddh tap ring
WELL_SPACE = 1.3


def bars(c, stacks, index, y, contact_x=None):
    """Poly bar joining gate `index` of the given stacks at centre height y."""
    x0 = min(s.gates[index][0] for s in stacks)
    x1 = max(s.gates[index][1] for s in stacks)
    if contact_x is not None:
        x0, x1 = min(x0, contact_x - 0.2), max(x1, contact_x + 0.2)
    c.box("poly", x0, y - BAR / 2, x1, y + BAR / 2)


def steering_row(c, channel, select, trunks, trunk_x, steer_x, stack_y, side, gates, rail, tie):
    """The mirror's four steering switches of one type, their stubs and their select trunks."""
    for k in range(4):
        s = Stack(c, steer_x + 3.0 * k, stack_y, **STEER)
        for xc, net in zip(s.columns, ["bo", f"j{k}", "dump"]):
            channel.stub(net, xc, s.y0 + 0.21)
        for index, net in enumerate(gates[k]):
            px, py = s.pad(c, index, side)
            if net == rail:
                tie(px, py)
            else:
                select.stub(net, px, py)
    for net in select.y:
        select.trunk(net, trunk_x[net])
        trunks.add(net, trunk_x[net], select.y[net])
    select.draw(c)


def unit_row(c, y, order, shape, shift, memory_bar, lift=None, memory_node=False):
    """Units in the given order between two tied-off dummies; returns the stacks.

    order lists ("c", k) for memory unit k and ("m", k) for mirror unit k.  Odd slots are mirrored,
    so sources face sources and drains face drains, and no drain sits next to another unit's
    memory gate.  memory_bar is the side of the memory gate's bar; the cascode bar is opposite.
    memory_node puts met1 on the middle node of the cell's units, which the channel joins.
    """
    stacks = []
    for position, unit in enumerate([None] + order + [None]):
        flip = position % 2 == 1
        x = ARRAY_X + PITCH * position + (0.0 if flip else shift)
        dummy = unit is None
        reach = [BAR_GAP + BAR, 0.15] if not dummy else [0.15, 0.15]
        other = list(reversed(reach))
        below, above = (reach, other) if memory_bar == "below" else (other, reach)
        if dummy:
            contacted, rise = [True, True, True], None
        else:
            contacted, rise = [True, memory_node and unit[0] == "c", True], lift
        s = Stack(c, x, y, below=below, above=above, contacted=contacted, lift=rise, flip=flip, **shape)
        s.unit = unit
        stacks.append(s)
    return stacks


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kimzo_core")
    c = Canvas(layout, top)
    trunks = Trunks()
    trunk_x = {net: 108.2 + 0.8 * i for i, net in
               enumerate(["vss", "vdd", "ncas", "pcas", "pbias", "d0", "d0b", "d1", "d1b"])}
    trunk_x |= {"vddh": -1.8, "xin": -1.0}
    left_port = -2.5
    right_port = 116.2

    # cell 2 and the slope mirror share g2
    order2 = [("c", 1), ("m", 2), ("c", 2), ("m", 0), ("c", 3), ("m", 1), ("c", 4), ("m", 3), ("c", 5)]
    top2 = block(c, 0.0, "2", order2, True, trunks, trunk_x, left_port, right_port)

    # cell 1, upside down, p row to p row
    # the right way up, the g1 bar took 0.2 fF of fringe from cell 2's vdd n-well 2.5 um below it
    # its phase tracks end 3 um right of the xin trunk: run across them, xin took 0.07 fF more from each
    order1 = [("c", k) for k in range(1, 6)]
    upper = layout.create_cell("cell1")
    upper_trunks = Trunks()
    top1 = block(Canvas(layout, upper), 0.0, "1", order1, False, upper_trunks, trunk_x, trunk_x["xin"] + 3.0,
                 right_port)
    base = top2 + WELL_SPACE + top1
    top.insert(db.CellInstArray(upper.cell_index(), db.Trans(db.Trans.M0, 0, snap(base))))
    top.flatten(True)
    for net, points in upper_trunks.points.items():
        for x, y in points:
            trunks.add(net, x, base - y)

    trunks.draw(c)
    layout.write(path)


def block(c, y0, cell, order, mirror, trunks, trunk_x, left_port, right_port):
    """One memory cell's n row, channel and p row; cell 2 also holds the mirror.  Returns the top."""
    g = "g" + cell
    d = "xin" if cell == "1" else "xo"
    m = "m" + cell
    ph, phb = ("ph1", "ph1b") if cell == "1" else ("ph2", "ph2b")
    count = len(order) + 2
    array_end = ARRAY_X + PITCH * (count - 1) + 6.3
    steer_x = array_end + 1.7
    x_right = (steer_x + 4 * 3.0 + 1.0) if mirror else array_end + 1.5

    # n row
    yn = y0 + RING + 1.2 + BAR_GAP
    ring_top_n = yn + 4.0 + BAR_GAP + BAR + 0.35 + RING
    ring(c, "p", 0.0, y0, x_right, ring_top_n, metal_sides="lrb")
    c.box("nsdm", 0.0 + RING + 0.125, y0 + RING + 0.125, x_right - RING - 0.125, ring_top_n - RING - 0.125)
    c.box("lvtn", 0.0 + RING + 0.125, y0 + RING + 0.125, x_right - RING - 0.125, ring_top_n - RING - 0.125)
    stacks = unit_row(c, yn, order, N_UNIT, 0.0, "below", lift=[0.0, 0.8, 0.8], memory_node=True)
    real = [s for s in stacks if s.unit]
    g_y = yn - BAR_GAP - BAR / 2
    ncas_y = yn + 4.0 + BAR_GAP + BAR / 2

    # order of the channel tracks, bottom to top
    # bias lines at the bottom, g at the top, vss tracks between the groups, all tied at shield_x
    if mirror:
        rows = ["ncas", "pcas", "vss_bias", "xo", ("xin", "m2"), "vss_mid", "j0", ("ph2", "j1"), ("ph2b", "j2"),
                ("vss", "j3"), ("g2", "bo"), "dump"]
    else:
        rows = ["ncas", "pcas", "vss_bias", "xin", "m1", "vss_mid", "ph1", "ph1b", "vss", "g1"]
    channel = Channel(ring_top_n + 0.35, rows)

    # dummies: every node on vss, gate pads at the top tied to the ring li
    for s in (stacks[0], stacks[-1]):
        for index in range(2):
            x, y = s.pad(c, index, "top", metal=False)
            c.box("li", x - 0.085, y, x + 0.085, ring_top_n - RING / 2)
        for x in s.columns:
            strap(c, x, y0 + RING / 2, yn + 2.0)

    # units: sources to the ring, drains and memory nodes to the channel
    for s in real:
        strap(c, s.columns[0], y0 + RING / 2, yn + 2.0)
        kind, k = s.unit
        channel.stub(d if kind == "c" else f"j{k}", s.columns[2], yn + 2.0)
        if kind == "c":
            channel.stub(m, s.columns[1], yn + 2.0)
    bars(c, real, 0, g_y, contact_x=G_X)
    ncas_x = real[1].columns[0]
    bars(c, real, 1, ncas_y, contact_x=ncas_x)
    poly_contact(c, ncas_x, ncas_y)
    channel.stub("ncas", ncas_x, ncas_y)

    # g line: poly contact left of the array, li to the switches, one stub up to the channel
    g_x = G_X
    poly_contact(c, g_x, g_y)
    channel.stub(g, g_x, g_y)

    # vss shield over the g bar and g line, joined to the ring and the source straps
    c.box("met1", RING / 2, y0 + 0.05, g_x - 0.45, yn - 0.2)
    c.box("met1", g_x + 0.45, y0 + 0.05, array_end + 0.3, yn - 0.2)
    c.box("met1", g_x - 0.45, y0 + 0.05, g_x + 0.45, g_y - 0.45)

    # vss tracks over the bias lines and under the g track, tied to the ring below
    shield_x = ARRAY_X + 1.2
    mcon_on_li(c, shield_x, ring_top_n - RING / 2)
    channel.stub("vss", shield_x, ring_top_n - RING / 2)
    channel.reach("vss", 7.0)
    for net in ["vss_bias", "vss_mid"]:
        via1(c, shield_x, channel.y[net])
        channel.reach(net, shield_x)
        channel.reach(net, array_end)

    # cell switches, n side; the copy switch in block 2
    x = 1.0
    if cell == "2":
        t = Stack(c, x, yn, 2.0, lengths=[0.15], regions=[WIDE, WIDE])
        channel.stub("xin", t.columns[0], yn + 1.0)
        channel.stub("xo", t.columns[1], yn + 1.0)
        px, py = t.pad(c, 0, "top")
        channel.stub("ph2", px, py)
    dn = Stack(c, 4.3, yn, 1.0, contacted=[False, False], **SWITCH)
    px, py = dn.pad(c, 0, "top")
    channel.stub(phb, px, py)
    sn = Stack(c, 6.4, yn, 2.0, contacted=[False, True], lengths=[0.15], regions=[0.8, WIDE])
    channel.stub(d, sn.columns[1], yn + 1.0)
    px, py = sn.pad(c, 0, "top")
    channel.stub(ph, px, py)

    # vss over the switch gate and between the copy switch and the dummy, up from the shield
    strap(c, px, yn - 0.2, py - 0.34)
    if cell == "2":
        strap(c, (t.x1 + dn.x0) / 2, yn - 0.2, yn + 2.0)

    for xc in dn.columns + [sn.columns[0]]:
        c.box("li", xc - 0.085, g_y, xc + 0.085, yn + 0.3)
    c.box("li", dn.columns[0] - 0.085, g_y - 0.165, g_x, g_y + 0.165)

    # steering switches, n side: bo | d | j | db | dump, select lines inside the ring below
    if mirror:
        select_n = Channel(yn + 0.5, ["d0", "d0b", "d1", "d1b", "vdd"])
        gates = [("vdd", "vss"), ("d0", "d0b"), ("d1", "d1b"), ("d1", "d1b")]
        steering_row(c, channel, select_n, trunks, trunk_x, steer_x, yn + 4.0 - 0.42, "bottom", gates,
                     "vss", lambda px, py: strap(c, px, y0 + RING / 2, py))

    # p row: the cell switches in their own n-well on vddh, the units in one on vdd
    yp_ring = channel.top + 0.35
    yp = yp_ring + RING + 1.2 + BAR_GAP - 0.4
    ring_top_p = yp + 6.4 + BAR_GAP + BAR + 0.35 + RING
    well_x = HOLD_END + 0.2 + WELL_SPACE + 0.2
    for x0, x1 in [(0.0, HOLD_END), (well_x, x_right)]:
        c.box("nwell", x0 - 0.2, yp_ring - 0.2, x1 + 0.2, ring_top_p + 0.2)
        ring(c, "n", x0, yp_ring, x1, ring_top_p, metal_sides="lrt")
        c.box("psdm", x0 + RING + 0.125, yp_ring + RING + 0.125, x1 - RING - 0.125, ring_top_p - RING - 0.125)
    c.box("lvtn", well_x + RING + 0.125, yp_ring + RING + 0.125, array_end + 0.7, ring_top_p - RING - 0.125)
    pstacks = unit_row(c, yp, order, P_UNIT, P_SHIFT, "above")
    preal = [s for s in pstacks if s.unit]
    pcas_y = yp - BAR_GAP - BAR / 2
    pbias_y = yp + 6.4 + BAR_GAP + BAR / 2
    for s in (pstacks[0], pstacks[-1]):
        for index in range(2):
            x, y = s.pad(c, index, "top", metal=False)
            c.box("li", x - 0.085, y, x + 0.085, ring_top_p - RING / 2)
        for x in s.columns:
            strap(c, x, yp + 3.0, ring_top_p - RING / 2)
    for s in preal:
        strap(c, s.columns[0], yp + 3.0, ring_top_p - RING / 2)
        kind, k = s.unit
        channel.stub(d if kind == "c" else f"j{k}", s.columns[2], yp + 3.0)
    pcas_x = preal[1].columns[0]
    bars(c, preal, 1, pcas_y, contact_x=pcas_x)
    poly_contact(c, pcas_x, pcas_y)
    channel.stub("pcas", pcas_x, pcas_y)
    pbias_x = preal[1].gate_centre(0)
    bars(c, preal, 0, pbias_y)
    poly_contact(c, pbias_x, pbias_y)
    via1(c, pbias_x, pbias_y)
    c.box("met2", pbias_x - 0.2, pbias_y - TRACK / 2, trunk_x["pbias"] + 0.2, pbias_y + TRACK / 2)
    via2(c, trunk_x["pbias"], pbias_y)
    trunks.add("pbias", trunk_x["pbias"], pbias_y)

    # cell switches, p side: pads below, everything down to the channel
    # the phase pads reach their tracks on met3, and vss runs between the g and d straps, because met1
    # phase stubs beside those straps put several percent of a of offset into the held current
    if cell == "2":
        t = Stack(c, 5.3, yp, 2.0, **SWITCH)
        channel.stub("xin", t.columns[0], yp + 1.0)
        channel.stub("xo", t.columns[1], yp + 1.0)
        px, py = t.pad(c, 0, "bottom")
        channel.rise("ph2b", px, py)
    # the dummy's two g columns are joined in li above it, so its pad stub never crosses the g track
    dp = Stack(c, 9.5, yp, 0.75, contacted=[False, True], **SWITCH)
    for xc in dp.columns:
        c.box("li", xc - 0.085, yp + 0.4, xc + 0.085, yp + 1.2)
    c.box("li", dp.columns[0] - 0.085, yp + 1.03, dp.columns[1] + 0.085, yp + 1.2)
    channel.stub(g, dp.columns[1], yp + 0.375)
    px, py = dp.pad(c, 0, "bottom")
    channel.rise(ph, px, py)

    # vss between the copy switch and the dummy
    if cell == "2":
        gap_x = dp.x0 - 0.175
        strap(c, gap_x, yp + 1.0, channel.y["vss"])
        via1(c, gap_x, channel.y["vss"])

    sp = Stack(c, 11.6, yp, 1.5, lengths=[0.15], regions=[WIDE, WIDE])
    channel.stub(g, sp.columns[0], yp + 0.75)
    channel.stub(d, sp.columns[1], yp + 0.75)
    px, py = sp.pad(c, 0, "bottom")
    channel.rise(phb, px, py)

    # vss under the riser, from below its pad to just above the d track, and vddh over the gate
    strap(c, px, py - 0.34, channel.y[d] + 0.5)
    via1(c, px, channel.y["vss"])
    channel.reach("vss", px)
    strap(c, px, yp - 0.045, ring_top_p - RING / 2)

    # steering switches, p side: bo | db | j | d | dump, select lines inside the ring above
    if mirror:
        select_p = Channel(yp + 1.25, ["d0", "d0b", "d1", "d1b", "vss"])
        gates = [("vss", "vdd"), ("d0b", "d0"), ("d1b", "d1"), ("d1b", "d1")]
        steering_row(c, channel, select_p, trunks, trunk_x, steer_x, yp, "top", gates,
                     "vdd", lambda px, py: strap(c, px, py, ring_top_p - RING / 2))

    # channel exits
    for net in ["ncas", "pcas"]:
        channel.trunk(net, trunk_x[net])
        trunks.add(net, trunk_x[net], channel.y[net])
    for net in [ph, phb]:
        channel.reach(net, left_port)
        c.label("met2", left_port, channel.y[net], net)
    if cell == "2":
        channel.reach("xo", left_port)
        c.label("met2", left_port, channel.y["xo"], "xo")
        for net in ["bo", "dump"]:
            channel.reach(net, right_port)
            c.label("met2", right_port, channel.y[net], net)
    channel.trunk("xin", trunk_x["xin"])
    trunks.add("xin", trunk_x["xin"], channel.y["xin"])
    channel.draw(c)

    # supply rings to their trunks
    rails = [("vss", x_right - RING / 2, y0 + RING / 2), ("vdd", x_right - RING / 2, ring_top_p - RING / 2),
             ("vddh", RING / 2, ring_top_p - RING / 2)]
    for net, x, y in rails:
        via1(c, x, y)
        c.box("met2", min(x, trunk_x[net]) - 0.2, y - TRACK / 2, max(x, trunk_x[net]) + 0.2, y + TRACK / 2)
        via2(c, trunk_x[net], y)
        trunks.add(net, trunk_x[net], y)
    return ring_top_p + 0.2


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: kimzo_core.py OUTPUT.gds")
    draw(sys.argv[1])
