"""Draws the Donqs core (ip/core.spice, subcircuit core) into build/gds/core.gds."""

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICES = os.path.join(ROOT, "build", "devices")
OUT = os.path.join(ROOT, "build", "gds", "core.gds")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def layer(number, purpose=20):
    return layout.layer(number, purpose)


NWELL, TAP, LICON, LI, MCON = layer(64), layer(65, 44), layer(66, 44), layer(67), layer(67, 44)
NSDM, PSDM, CAPM, BOUNDARY = layer(93, 44), layer(94), layer(89, 44), layer(235, 4)
METAL = {1: layer(68), 2: layer(69), 3: layer(70), 4: layer(71), 5: layer(72)}
VIA = {1: layer(68, 44), 2: layer(69, 44), 3: layer(70, 44), 4: layer(71, 44)}
SPACE = {1: 0.14, 2: 0.14, 3: 0.3, 4: 0.3, 5: 1.6}

# via size, lower and upper landing pad
VIA_RULES = {1: (0.15, 0.32, 0.32), 2: (0.2, 0.37, 0.5), 3: (0.2, 0.5, 0.5), 4: (0.8, 1.18, 1.6)}

nets = {}


def box(target, x0, y0, x1, y1, net=None):
    shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(target).insert(shape)
    if net is not None:
        level = next((k for k, v in METAL.items() if v == target), None)
        if level:
            nets.setdefault((level, net), db.Region()).insert(shape.to_itype(layout.dbu))
    return shape


def square(target, x, y, size, net=None):
    return box(target, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def via(level, x, y, net):
    size, lower, upper = VIA_RULES[level]
    square(VIA[level], x, y, size)
    square(METAL[level], x, y, lower, net)
    square(METAL[level + 1], x, y, upper, net)


def stack(x, y, low, high, net):
    for level in range(low, high):
        via(level, x, y, net)


def label(level, x, y, text):
    top.shapes(layer(67 + level, 5)).insert(db.DText(text, x, y))


# Kit devices from Magic's generators

def load_device(name):
    source = db.Layout()
    source.read(os.path.join(DEVICES, name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    metal1 = [shape.dbox for shape in cell.shapes(METAL[1]).each()]
    return cell, metal1


device_cells = {}


class Pin:
    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side
        self.track = net


def mos(kind, cx, cy, left, gate, right, sides):
    """One transistor: its source/drain strips are left and right, its gate has a pad top and bottom.
    sides gives, for left, gate and right, whether the pin goes up (u) or down (d)."""
    if kind not in device_cells:
        device_cells[kind] = load_device(kind)
    cell, metal1 = device_cells[kind]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(cx, cy)))
    strips = sorted((b for b in metal1 if b.bottom < 0 < b.top), key=lambda b: b.left)
    pads = {("u" if b.bottom > 0 else "d"): b for b in metal1 if not b.bottom < 0 < b.top}
    pins = []
    for strip, net, side, outward in ((strips[0], left, sides[0], -1), (strips[1], right, sides[2], 1)):
        strip = strip.moved(cx, cy)
        box(METAL[1], strip.left, strip.bottom, strip.right, strip.top, net)
        edge = strip.left if outward < 0 else strip.right
        x = edge + outward * 0.45
        y = strip.top - 0.16 if side == "u" else strip.bottom + 0.16
        box(METAL[1], x + 0.16 * outward, y - 0.16, strip.right if outward < 0 else strip.left, y + 0.16, net)
        via(1, x, y, net)
        pins.append(Pin(net, x, y, side))
    # the unused pad is widened too, as the generator's alone is under the met1 minimum area
    for side, pad in pads.items():
        pad = pad.moved(cx, cy)
        y = pad.bottom + 0.16 if side == "u" else pad.top - 0.16
        box(METAL[1], pad.left, pad.bottom, pad.right, pad.top, gate)
        box(METAL[1], cx - 0.16, y - 0.16, cx + 0.16, y + 0.16, gate)
        if side == sides[1]:
            via(1, cx, y, gate)
            pins.append(Pin(gate, cx, y, side))
    return pins


def resistor(cx, cy, top_net, bottom_net, sides):
    if "load" not in device_cells:
        device_cells["load"] = load_device("load")
    cell, metal1 = device_cells["load"]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(cx, cy)))
    pins = []
    for pad in metal1:
        pad = pad.moved(cx, cy)
        upper = pad.bottom > cy
        net = top_net if upper else bottom_net
        box(METAL[1], pad.left, pad.bottom, pad.right, pad.top, net)
        side = sides[0] if upper else sides[1]
        if side:
            y = pad.top - 0.3 if upper else pad.bottom + 0.3
            via(1, cx, y, net)
            pins.append(Pin(net, cx, y, side))
    return pins


# Channels: horizontal met3 tracks (or a tap strip's met1) that the met2 stubs of the rows land on

class Channel:
    def __init__(self, y, rows, strip=None):
        """rows: track names top to bottom, each a net or nets that share a track (a|b).
        A net that needs a second track in the channel names it net.part; a pin reaches
        it by setting its track to that name."""
        self.tracks = {}
        for index, row in enumerate(rows):
            for net in row.split("|"):
                self.tracks[net] = y - 0.4 - 0.8 * index
        self.bottom = y - 0.8 * len(rows)
        self.extent = {}
        self.strip = strip

    def land(self, net, x):
        if self.strip and net == self.strip[0]:
            return self.strip[1], 1
        if net not in self.tracks:
            sys.exit(f"core.py: no track for {net}")
        low, high = self.extent.get(net, (x, x))
        self.extent[net] = (min(low, x), max(high, x))
        return self.tracks[net], 2

    def draw(self, ports=()):
        for key, (low, high) in self.extent.items():
            net = key.split(".")[0]
            if high - low < 1.6:
                low, high = (low + high) / 2 - 0.8, (low + high) / 2 + 0.8
            box(METAL[3], low - 0.3, self.tracks[key] - 0.2, high + 0.3, self.tracks[key] + 0.2, net)
            if net in ports:
                label(3, (low + high) / 2, self.tracks[key], net)


def stub(pin, channel):
    y, level = channel.land(pin.track, pin.x)
    box(METAL[2], pin.x - 0.16, pin.y, pin.x + 0.16, y, pin.net)
    via(level, pin.x, y, pin.net)


def route(pins, above, below):
    for pin in pins:
        stub(pin, above if pin.side == "u" else below)


def trunk(net, x, channels, top_y=None, bottom_y=None):
    """A vertical met4 wire joining the net's tracks in several channels."""
    ys = []
    for channel in channels:
        y, _ = channel.land(net, x)
        via(3, x, y, net)
        ys.append(y)
    ys += [value for value in (top_y, bottom_y) if value is not None]
    box(METAL[4], x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25, net)


# Taps and wells

EDGE = 50.0


def tap_strip(y, kind):
    """A 0.6 um tap across the block, met1 on top, tied to the power trunk at its end."""
    net = "vss" if kind == "p" else "vdd"
    box(TAP, -EDGE, y - 0.3, EDGE, y + 0.3)
    box(PSDM if kind == "p" else NSDM, -EDGE - 0.125, y - 0.425, EDGE + 0.125, y + 0.425)
    box(LI, -EDGE, y - 0.3, EDGE, y + 0.3)
    x = -EDGE + 0.2
    while x + 0.17 < EDGE - 0.2:
        box(LICON, x, y - 0.085, x + 0.17, y + 0.085)
        box(MCON, x, y - 0.085, x + 0.17, y + 0.085)
        x += 0.5
    end = -EDGE - 1.5 if kind == "p" else EDGE + 1.5
    box(METAL[1], -EDGE, y - 0.3, EDGE, y + 0.3, net)
    box(METAL[1], end, y - 0.3, -EDGE if kind == "p" else EDGE, y + 0.3, net)
    stack(end, y, 1, 4, net)
    power_taps[net].append(y)
    return net, y


power_taps = {"vdd": [], "vss": []}


# Capacitor array: C2 (a), Cs (b) and Cd (d) as four 250 fF units each, in a ring of dummies.
# Both C2 and Cs are centred on the array, and a mirror about x = 0 turns one into the other.

UNIT = 11.03
COLUMNS = [-41.09, -27.06, -13.03, 2.0, 16.03, 30.06]
ROWS = [52.12, 39.09, 26.06, 13.03, 0.0]
PLAN = ["......", ".dddd.", ".abab.", ".baba.", "......"]
NAMES = {"a": "c2", "b": "cs", "d": "cd", ".": "vss"}

# channel lines: x, net, the unit rows they start from
LINES = [(-28.56, "c2", 2), (-14.53, "cs", 2), (-0.8, "c2", 3), (0.8, "cs", 3), (14.53, "c2", 2), (28.56, "cs", 2)]
C2_BUS, CS_BUS = -3.5, -7.0
C2_DROP, CS_DROP, CD_DROP = -24.0, 24.0, -47.0
GATE_DROP = 11.0


def unit(x0, y0, net):
    box(CAPM, x0, y0, x0 + UNIT, y0 + UNIT)
    box(METAL[4], x0 + 0.195, y0 + 0.195, x0 + UNIT - 0.195, y0 + UNIT - 0.195, net)
    for i in range(26):
        for j in range(26):
            square(VIA[3], x0 + 0.515 + 0.4 * i, y0 + 0.515 + 0.4 * j, 0.2)


def tie(x0, y0, side):
    """A dummy's top plate onto the bottom plate, just outside the unit."""
    if side in "ud":
        outer = y0 + UNIT + 1.6 if side == "u" else y0 - 1.6
        box(METAL[4], x0 + 0.195, y0 + UNIT / 2, x0 + UNIT - 0.195, outer, "vss")
        for offset in (0.7, 1.1):
            y = y0 + UNIT + offset if side == "u" else y0 - offset
            for i in range(24):
                square(VIA[3], x0 + 0.915 + 0.4 * i, y, 0.2)
    else:
        outer = x0 + UNIT + 1.6 if side == "r" else x0 - 1.6
        box(METAL[4], x0 + UNIT / 2, y0 + 0.195, outer, y0 + UNIT - 0.195, "vss")
        for offset in (0.7, 1.1):
            x = x0 + UNIT + offset if side == "r" else x0 - offset
            for j in range(24):
                square(VIA[3], x, y0 + 0.915 + 0.4 * j, 0.2)


for row, y0 in enumerate(ROWS):
    for column, x0 in enumerate(COLUMNS):
        kind = PLAN[row][column]
        unit(x0, y0, NAMES[kind])
        if kind == ".":
            side = "u" if row == 0 else "d" if row == 4 else "l" if column == 0 else "r"
            tie(x0, y0, side)

box(METAL[3], COLUMNS[0] - 1.8, ROWS[-1] - 1.8, COLUMNS[-1] + UNIT + 1.8, ROWS[0] + UNIT + 1.8, "vss")

# each active unit reaches its channel line with a met4 stub at its middle
for row in (2, 3):
    for column in range(1, 5):
        net = NAMES[PLAN[row][column]]
        x0, y0 = COLUMNS[column], ROWS[row]
        line = min((l for l in LINES if l[1] == net and l[2] <= row), key=lambda l: abs(l[0] - (x0 + UNIT / 2)))
        near = x0 + 0.195 if line[0] < x0 else x0 + UNIT - 0.195
        box(METAL[4], line[0], y0 + UNIT / 2 - 1.0, near, y0 + UNIT / 2 + 1.0, net)

for x, net, row in LINES:
    bus = C2_BUS if net == "c2" else CS_BUS
    box(METAL[4], x - 0.3, bus, x + 0.3, ROWS[row] + UNIT / 2 + 1.0, net)
    via(4, x, bus, net)

# Cd changes between C2's sample and the decision, so C2 must not see it. Cd takes the top row,
# above every channel line, and a vss shield in met4 fills the gap between it and the C2/Cs rows.
shield_y = ROWS[2] + UNIT + 1.0
box(METAL[4], COLUMNS[0] + 0.195, shield_y - 0.3, COLUMNS[-1] + UNIT - 0.195, shield_y + 0.3, "vss")
x = COLUMNS[0] + 1.2
while x < COLUMNS[-1] + UNIT - 1.1:
    square(VIA[3], x, shield_y, 0.2)
    x += 2.0

box(METAL[5], -28.56 - 0.8, C2_BUS - 0.8, 14.53 + 0.8, C2_BUS + 0.8, "c2")
box(METAL[5], -14.53 - 0.8, CS_BUS - 0.8, 28.56 + 0.8, CS_BUS + 0.8, "cs")
via(4, C2_DROP, C2_BUS, "c2")
via(4, CS_DROP, CS_BUS, "cs")

# Cd along its row on met5, out over the left dummy and down the side
cd_y = ROWS[1] + UNIT / 2
for column in range(1, 5):
    for i in range(4):
        via(4, COLUMNS[column] + 1.8 + 2.5 * i, cd_y, "cd")
box(METAL[5], CD_DROP - 0.8, cd_y - 1.5, COLUMNS[4] + UNIT - 0.5, cd_y + 1.5, "cd")
box(METAL[5], CD_DROP - 0.8, -12.8, CD_DROP + 0.8, cd_y, "cd")
via(4, CD_DROP, -12.0, "cd")

# the bottom plate sheet reaches the vss trunk
VSS_X, VDD_X = -EDGE - 1.5, EDGE + 1.5
box(METAL[3], VSS_X - 0.25, -1.8, COLUMNS[0], -0.8, "vss")
via(3, VSS_X, -1.3, "vss")
power_taps["vss"].append(-1.3)


def nwell(y0, y1):
    box(NWELL, -EDGE - 0.3, y0, EDGE + 0.3, y1)


# Sample and precharge switches, C2's left of the axis and Cs's mirrored on the right, Cd's far left.
# Each is a transmission gate: PMOS in the upper row, NMOS below, a on the left strip for C2's side.

SWITCHES = [  # x, a, b, on, on_b
    (-36.0, "vpre", "cd", "pres", "pres_b"),
    (-30.0, "vamp", "cd", "sdum", "sdum_b"),
    (-18.0, "vpre", "c2", "pre2", "pre2_b"),
    (-10.0, "vamp", "c2", "sthr", "sthr_b"),
    (10.0, "vamp", "cs", "ssig", "ssig_b"),
    (18.0, "vpre", "cs", "pres", "pres_b"),
]

ch_s0 = Channel(-9.0, ["pres_b", "sdum_b|pre2_b|sthr_b|ssig_b"], tap_strip(-11.5, "n"))
nwell(-17.3, -10.9)
ch_s1 = Channel(-17.5, ["vamp", "vpre", "c2|cs|cd"])
ch_s2 = Channel(-24.2, ["sdum|pre2|sthr|ssig", "pres"], tap_strip(-23.6, "p"))
for x, a, b, on, on_b in SWITCHES:
    left, right = (a, b) if x < 0 else (b, a)
    route(mos("tg_p", x, -14.7, left, on_b, right, "dud"), ch_s0, ch_s1)
    route(mos("tg_n", x, -21.5, left, on, right, "udu"), ch_s1, ch_s2)

# Preamp input quad, cross-coupled: thr_1 and sig_1 above, sig_2 and thr_2 below, so the mirror
# about the axis turns each thr device into a sig device. c2 reaches thr_2's gate from a second drop
# right of the axis, and cs reaches sig_2's from its mirror, so neither gate net crosses the axis
# here. pre_p and pre_n must cross once each, on the two middle tracks of the lower channel, with
# a ptail track either side so that both see the same neighbours.

ch_q0 = Channel(-26.0, ["c2|cs", "pre_p|pre_n"])
ch_q1 = Channel(-38.9, ["ptail"], tap_strip(-39.35, "p"))
ch_q2 = Channel(-51.0, ["c2|cs", "ptail.upper", "pre_p", "pre_n", "ptail"])
route(mos("quad", -2.5, -33.3, "pre_p", "c2", "ptail", "uud"), ch_q0, ch_q1)
route(mos("quad", 2.5, -33.3, "ptail", "cs", "pre_n", "duu"), ch_q0, ch_q1)
route(mos("quad", -2.5, -45.4, "pre_n", "cs", "ptail", "ddu"), ch_q1, ch_q2)
route(mos("quad", 2.5, -45.4, "ptail", "c2", "pre_p", "udd"), ch_q1, ch_q2)

# Tail pair either side of the axis, bias diode well to the left, clear of pre_p's trunk

ch_t = Channel(-61.6, ["ib"], tap_strip(-61.1, "p"))
route(mos("mirror", -3.0, -58.0, "vss", "ib", "ptail", "ddu"), ch_q2, ch_t)
route(mos("mirror", 3.0, -58.0, "ptail", "ib", "vss", "udd"), ch_q2, ch_t)
route(mos("mirror", -16.0, -58.0, "vss", "ib", "ib", "ddd"), ch_q2, ch_t)

# ib's track runs on to the mirror of the diode so that pre_p and pre_n cross the same metal
low, high = ch_t.extent["ib"]
ch_t.land("ib", -low)

# Preamp loads: eight 21.25 um pieces a side in the order below, so that load_p and load_n share
# their centroid and the mirror turns every P piece into an N piece. load_p runs from vdd at the
# bottom of piece 15 to pre_p at the bottom of piece 5, its neighbours joined in met1 at the top.
# load_n's chain is the mirror of load_p's, joint for joint. Of the bottom joints, 3-4 and its
# mirror are met1, the rest run in the channel below, where only 8-2 and 7-13 cross the axis.

ORDER = "nnppppnnppnnnnpp"
CHAIN = [15, 14, 9, 8, 2, 3, 4, 5]
ch_rb = Channel(-90.4, ["pre_p|pre_n", "latch", "shield", "load_p4", "load_n4", "load_p2|load_n2"],
                tap_strip(-94.3, "n"))
pad_y = 11.62


def position(piece):
    return (piece - 7.5) * 2.5


for output, chain in (("pre_p", CHAIN), ("pre_n", [15 - piece for piece in CHAIN])):
    if any(ORDER[piece] != output[-1] for piece in chain):
        sys.exit(f"core.py: {output}'s chain leaves its pieces")
    # joint k follows piece k, at the top for even k, and is named as in the schematic
    ladder = ["vdd"] + [f"load_{output[-1]}{k + 1}" for k in range(7)] + [output]
    far = {"vdd", output} | {ladder[k + 1] for k in range(7) if abs(chain[k] - chain[k + 1]) > 1}
    for k, piece in enumerate(chain):
        top_net, bottom_net = (ladder[k + 1], ladder[k]) if k % 2 == 0 else (ladder[k], ladder[k + 1])
        route(resistor(position(piece), -77.3, top_net, bottom_net, (None, "d" if bottom_net in far else None)), None, ch_rb)
    for k in range(7):
        a, b = chain[k], chain[k + 1]
        if abs(a - b) == 1:
            joint = pad_y if k % 2 == 0 else -pad_y
            box(METAL[1], position(a), -77.3 + joint - 0.3, position(b), -77.3 + joint + 0.3, ladder[k + 1])
        elif k % 2 == 0:
            sys.exit(f"core.py: top joint {a}-{b} of {output} is not between neighbours")

# The joints 8-2 and 7-13 cross the axis on two tracks, so one of them would see more of latch and
# the other more of the StrongARM. A vdd track keeps latch off both, and the joints that mirror each
# other exactly take the track beside the StrongARM.
shield_y = ch_rb.tracks["shield"]
box(METAL[3], -14.4, shield_y - 0.2, 14.4, shield_y + 0.2, "vdd")
via(2, 0.0, shield_y, "vdd")
box(METAL[2], -0.16, shield_y, 0.16, -94.3, "vdd")
via(1, 0.0, -94.3, "vdd")

# StrongARM: PMOS resets and cross-coupled pair above, NMOS below, set half left of the axis.
# The SR latch's input inverters and NOR gates follow the same halves.

ch_sa1 = Channel(-98.5, ["set_b|rst_b", "set_b.cross", "xset|xrst", "rst_b.cross", "rst_b.gate|set_b.gate"])
ch_sa2 = Channel(-107.8, ["stail", "pre_p|pre_n", "latch"], tap_strip(-107.2, "p"))
nwell(-98.2, -93.7)
sa_pins = []
sa_pins += mos("small_p", -10.0, -96.5, "vdd", "latch", "xset", "uud")
sa_pins += mos("small_p", -6.5, -96.5, "vdd", "latch", "set_b", "uud")
sa_pins += mos("sa_p", -3.0, -96.5, "set_b", "rst_b", "vdd", "ddu")
sa_pins += mos("sa_p", 3.0, -96.5, "vdd", "set_b", "rst_b", "udd")
sa_pins += mos("small_p", 6.5, -96.5, "rst_b", "latch", "vdd", "duu")
sa_pins += mos("small_p", 10.0, -96.5, "xrst", "latch", "vdd", "duu")
sa_pins_n = []
sa_pins_n += mos("sa_n", -7.0, -104.0, "set_b", "rst_b", "xset", "uuu")
sa_pins_n += mos("sa_in", -3.5, -104.0, "xset", "pre_p", "stail", "udd")
# The 2 um tail is drawn as two 1 um halves, stail outside, so that stail is alike on both
# sides. Each half's stail pin falls exactly on the input device's, as two vias that
# overlap in part break the via size rule.
sa_pins_n += mos("sa_n", -1.755, -104.0, "stail", "latch", "vss", "ddd")
sa_pins_n += mos("sa_n", 1.755, -104.0, "vss", "latch", "stail", "ddd")
sa_pins_n += mos("sa_in", 3.5, -104.0, "stail", "pre_n", "xrst", "ddu")
sa_pins_n += mos("sa_n", 7.0, -104.0, "xrst", "set_b", "rst_b", "uuu")

# a gate of the cross-coupled pair lands on the bottom track of its own half
for pin in sa_pins + sa_pins_n:
    if (pin.net, pin.x < 0) in (("rst_b", True), ("set_b", False)):
        pin.track = pin.net + ".gate"
route(sa_pins, ch_rb, ch_sa1)
route(sa_pins_n, ch_sa1, ch_sa2)

# The pair crosses the axis once each, set_b on the track above xset|xrst and rst_b below it.
# Each goes down through met4 on the side it starts from and through met2 on the far side, so
# both have the same plan and one riser of each metal.
CROSS_X = 1.5
for net, start in (("set_b", -1), ("rst_b", 1)):
    near, far = start * CROSS_X, -start * CROSS_X
    own, _ = ch_sa1.land(net, near)
    cross, _ = ch_sa1.land(net + ".cross", near)
    ch_sa1.land(net + ".cross", far)
    gate, _ = ch_sa1.land(net + ".gate", far)
    via(3, near, own, net)
    via(3, near, cross, net)
    box(METAL[4], near - 0.25, cross - 0.25, near + 0.25, own + 0.25, net)
    via(2, far, cross, net)
    via(2, far, gate, net)
    box(METAL[2], far - 0.16, gate, far + 0.16, cross, net)

ch_lp = Channel(-110.2, [], tap_strip(-110.8, "n"))
ch_l1 = Channel(-113.6, ["set_b|rst_b|dec", "set|rst", "q", "q_b"])
ch_ln = Channel(-120.0, [], tap_strip(-119.4, "p"))
nwell(-113.4, -110.2)
LOGIC = [  # x, PMOS (left, gate, right, sides), NMOS
    (-7.5, ("vdd", "set_b", "set", "udd"), ("vss", "set_b", "set", "duu")),
    (-5.0, ("vdd", "set", "m_set", "udu"), ("vss", "set", "q_b", "duu")),
    (-2.5, ("m_set", "q", "q_b", "udd"), ("q_b", "q", "vss", "uud")),
    (0.0, ("vdd", "q_b", "dec", "udd"), ("vss", "q_b", "dec", "duu")),
    (2.5, ("q", "q_b", "m_rst", "ddu"), ("vss", "q_b", "q", "duu")),
    (5.0, ("m_rst", "rst", "vdd", "udu"), ("q", "rst", "vss", "uud")),
    (7.5, ("rst", "rst_b", "vdd", "ddu"), ("rst", "rst_b", "vss", "uud")),
]
inner = {}
for x, p, n in LOGIC:
    for pin in mos("small_p", x, -112.3, *p):
        if pin.net.startswith("m_"):
            inner.setdefault(pin.net, []).append(pin)
        else:
            route([pin], ch_lp, ch_l1)
    route(mos("small_n", x, -118.0, *n), ch_l1, ch_ln)
for net, (first, second) in inner.items():
    box(METAL[1], first.x, first.y - 0.16, second.x, second.y + 0.16, net)

# Long vertical joints in met4

trunk("c2", C2_DROP, [ch_s1, ch_q0], top_y=C2_BUS)
trunk("cs", CS_DROP, [ch_s1, ch_q0], top_y=CS_BUS)
for net, x, bus in (("c2", GATE_DROP, C2_BUS), ("cs", -GATE_DROP, CS_BUS)):
    via(4, x, bus, net)
    trunk(net, x, [ch_q2], top_y=bus)
trunk("cd", CD_DROP, [ch_s1], top_y=-12.0)
trunk("pre_p", -7.0, [ch_q0, ch_q2, ch_rb, ch_sa2])
trunk("pre_n", 7.0, [ch_q0, ch_q2, ch_rb, ch_sa2])
trunk("ptail", 0.0, [ch_q1, ch_q2])

# Both ptail tracks run over the tail pair's unused gate pads, which are ib, so that ib is shielded
# from pre_p and pre_n alike.
for x in (-3.6, 3.6):
    ch_q2.land("ptail", x)
    ch_q2.land("ptail.upper", x)
via(3, 0.0, ch_q2.tracks["ptail.upper"], "ptail")

# An output's pin and its trunk's via are 0.75 um apart on the load channel's track, and the notch
# between them would break the met3 spacing rule, so it is filled.
output_y = ch_rb.tracks["pre_p"]
for side, net in ((-1, "pre_p"), (1, "pre_n")):
    box(METAL[3], side * 7.25, output_y - 0.25, side * 6.0, output_y + 0.25, net)
# latch comes down both sides, off the axis where set_b and rst_b cross
trunk("latch", -12.0, [ch_rb, ch_sa2])
trunk("latch", 12.0, [ch_rb, ch_sa2])
trunk("set_b", -9.0, [ch_sa1, ch_l1])
trunk("rst_b", 9.0, [ch_sa1, ch_l1])

# Power trunks at the sides

for net, x in (("vss", VSS_X), ("vdd", VDD_X)):
    ys = power_taps[net]
    box(METAL[4], x - 0.5, min(ys) - 0.25, x + 0.5, max(ys) + 0.25, net)
    label(4, x, (min(ys) + max(ys)) / 2, net)

# Tracks and port labels

PORTS = {"vamp", "vpre", "ib", "sthr", "sthr_b", "ssig", "ssig_b", "sdum", "sdum_b",
         "pre2", "pre2_b", "pres", "pres_b", "latch", "dec"}
for channel in (ch_s0, ch_s1, ch_s2, ch_q0, ch_q1, ch_q2, ch_t, ch_rb, ch_sa1, ch_sa2, ch_l1):
    channel.draw(PORTS if channel is not ch_rb else ())

# latch_b reaches nothing inside the core, it only needs a pin of its own
latch_b_y = ch_sa2.tracks["latch"]
box(METAL[3], -16.0, latch_b_y - 0.2, -14.0, latch_b_y + 0.2, "latch_b")
label(3, -15.0, latch_b_y, "latch_b")


# Own check: metal of two nets closer than the spacing rule is a short or a DRC error

def check():
    faults = []
    for level in METAL:
        half = int(SPACE[level] / 2 / layout.dbu)
        grown = [(net, region.merged().sized(half)) for (lvl, net), region in nets.items() if lvl == level]
        for i, (net, region) in enumerate(grown):
            for other, region2 in grown[i + 1:]:
                touch = region & region2
                if not touch.is_empty():
                    where = touch.bbox().to_dtype(layout.dbu)
                    faults.append(f"met{level}: {net} and {other} at {where.center()}")
    return faults


faults = check()
if faults:
    print("\n".join(faults))
    sys.exit(f"core.py: {len(faults)} places where two nets come too close")

bounds = top.dbbox()
box(BOUNDARY, bounds.left, bounds.bottom, bounds.right, bounds.top)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"core.py: {OUT}, {bounds.width():.2f} x {bounds.height():.2f} um")
