# First integrator layout

import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}

# Device rows
WIDEST_FINGER = 14.0
CONTACT_PITCH = 0.29
DEVICE_GAP = 0.6
TRACK_PITCH = 0.6
SPINE_PITCH = 0.9
ROW_GAP = 1.5

# Taps, within reach of every diffusion under the 15 um of LU.2 and LU.3
TAP_REACH = 14.5
TAP_MIDDLE = 0.95
STRIPE_GAP = 1.9

# Capacitor array
UNIT_GAP = 5.0
MIM_VIA_SPACE = 0.8
PATTERN = ["ABBBA", "APBNA", "ANBPA", "ABBBA"]
PLATES = {"A": ("vgn", "outp"), "B": ("vgp", "outn"), "P": ("topp", "botp"), "N": ("topn", "botn"), "D": ("vss", "vss")}


def grid(value):
    return round(value / GRID) * GRID


def floor(value):
    return math.floor(value / GRID + 1e-6) * GRID


class Sheet:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, kind = LAYER[layer]
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty {layer} box at ({x0}, {y0})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def cuts(self, layer, x0, y0, x1, y1, space=None):
        """Fill a box with centred cuts and return the box that they cover."""
        size, least = CUT[layer]
        space = space or least
        pitch = size + space
        nx = max(1, int((x1 - x0 + space) / pitch + 1e-6))
        ny = max(1, int((y1 - y0 + space) / pitch + 1e-6))
        left = grid(x0) + floor((x1 - x0 - nx * pitch + space) / 2)
        bottom = grid(y0) + floor((y1 - y0 - ny * pitch + space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
        return left, bottom, left + nx * pitch - space, bottom + ny * pitch - space

    def via1(self, x, y):
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def via3(self, x, y):
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def label(self, metal, text, x, y):
        number, kind = LABEL[metal]
        self.cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=number, texttype=kind))


# Netlist sizes

def read_devices(path, cell):
    """Instances of one subcircuit by name, each as its nets, model and sizes."""
    lines, inside, devices = [], False, {}
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            sizes = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    sizes[key.lower()] = float(value)
            devices[head] = (plain[:-1], plain[-1], sizes)
    if not devices:
        raise ValueError(f"{path} holds no instances of {cell}")
    return devices


class Fet:
    """One diffusion with the gate net of each finger and the net of each contact column."""

    def __init__(self, model, wf, length, gates, strips):
        if len(strips) != len(gates) + 1:
            raise ValueError("a diffusion needs one more contact column than fingers")
        self.kind = "p" if "pfet" in model else "n"
        self.lvt = model.endswith("_lvt")
        self.wf, self.l, self.gates, self.strips = grid(wf), length, gates, strips
        self.pitch = length + CONTACT_PITCH
        self.width = len(gates) * self.pitch + CONTACT_PITCH

    def mirrored(self):
        return Fet(("pfet" if self.kind == "p" else "nfet") + "_lvt" * self.lvt, self.wf, self.l,
                   self.gates[::-1], self.strips[::-1])


def fet(devices, name, fingers=None):
    """A device of the netlist in the given number of fingers, or folded into fingers no wider than WIDEST_FINGER."""
    (drain, gate, source, body), model, sizes = devices[name][0][:4], devices[name][1], devices[name][2]
    width, length, units = sizes["w"], sizes["l"], int(sizes.get("nf", 1))
    if fingers is not None and units > 1 and fingers != units:
        raise ValueError(f"{name} is a mirror of {units} units and keeps one unit a finger")
    count = fingers or max(units, math.ceil(width / WIDEST_FINGER - 1e-9))
    strips = [source if i % 2 == 0 else drain for i in range(count + 1)]
    return Fet(model, width / count, length, [gate] * count, strips)


def body_of(devices, name):
    return devices[name][0][3]


def interleaved(devices, first, second, count):
    """Two devices of one diffusion in drain-sharing pairs, ABBA ABBA."""
    (drain_a, gate_a, source, _), model, sizes = devices[first][0], devices[first][1], devices[first][2]
    drain_b, gate_b = devices[second][0][:2]
    if devices[second][2]["w"] != sizes["w"] or devices[second][0][2] != source:
        raise ValueError(f"{first} and {second} are not a matched pair")
    gates, strips = [], [source]
    for unit in range(2 * count):
        mine = (gate_a, drain_a) if unit % 4 in (0, 3) else (gate_b, drain_b)
        gates += [mine[0], mine[0]]
        strips += [mine[1], source]
    return Fet(model, sizes["w"] / (2 * count), sizes["l"], gates, strips)


# Track groups

def symmetric(nets):
    """Order nets so that the two nets of each differential pair lie mirror-wise about the middle."""
    chosen = list(dict.fromkeys(nets))

    def partner(net):
        other = net[:-1] + {"p": "n", "n": "p"}.get(net[-1], net[-1])
        return other if other != net and other in chosen else None

    first, middle = [], []
    for net in chosen:
        mate = partner(net)
        if mate is None:
            middle.append(net)
        elif mate not in first:
            first.append(net)
    return first + middle + [partner(net) for net in reversed(first)]


class Group:
    """Horizontal met2 tracks, one a net, reached by met1 from below or above and met3 from above."""

    def __init__(self, nets, top, ordered=False):
        self.nets = list(dict.fromkeys(nets)) if ordered else symmetric(nets)
        self.y = {net: top - i * TRACK_PITCH for i, net in enumerate(self.nets)}
        self.bottom = top - (len(self.nets) - 1) * TRACK_PITCH
        self.top = top
        self.reach = {net: [] for net in self.nets}

    def add(self, net, x, kind):
        self.reach[net].append((x, kind))


def draw_fet(sheet, one, x0, y0):
    """Draw one diffusion with its contacts and return its contact columns and gate pads."""
    sheet.box("diff", x0, y0, x0 + one.width, y0 + one.wf)
    columns, pads = [], []
    for i, net in enumerate(one.strips):
        cx = x0 + 0.145 + i * one.pitch
        sheet.cuts("licon", cx - 0.085, y0 + 0.06, cx + 0.085, y0 + one.wf - 0.06)
        sheet.box("li", cx - 0.085, y0 - 0.02, cx + 0.085, y0 + one.wf + 0.02)
        _, low, _, _ = sheet.cuts("mcon", cx - 0.085, y0, cx + 0.085, y0 + one.wf)
        columns.append((cx, net, low - 0.06))
    for i in range(len(one.gates)):
        gx = x0 + CONTACT_PITCH + i * one.pitch
        sheet.box("poly", gx, y0 - 0.2, gx + one.l, y0 + one.wf + 0.13)
    start = 0
    for i in range(1, len(one.gates) + 1):
        if i < len(one.gates) and one.gates[i] == one.gates[start]:
            continue
        left = x0 + CONTACT_PITCH + start * one.pitch
        right = x0 + CONTACT_PITCH + (i - 1) * one.pitch + one.l
        if right - left < 0.27:
            middle = (left + right) / 2
            left, right = middle - 0.135, middle + 0.135
        sheet.box("poly", left, y0 - 0.55, right, y0 - 0.2)
        a, _, b, _ = sheet.cuts("licon", left + 0.05, y0 - 0.46, right - 0.05, y0 - 0.29)
        sheet.box("li", a - 0.09, y0 - 0.46, b + 0.09, y0 - 0.29)
        a, _, b, _ = sheet.cuts("mcon", a - 0.03, y0 - 0.46, b + 0.03, y0 - 0.29)
        sheet.box("met1", a - 0.06, y0 - 0.49, b + 0.06, y0 - 0.26)
        pads.append(((a + b) / 2, one.gates[start], (left, right)))
        start = i
    return columns, pads


def draw_row(sheet, fets, body, top, groups, local=()):
    """A row of diffusions of one kind centred on x = 0, with its tap, well and both track groups.

    Contact columns of a local net get no track. Neighbouring columns of such a net are joined by a
    met1 bar at mid-height, and the row returns the bar's centre for the caller's own wiring."""
    kind, lvt = fets[0].kind, fets[0].lvt
    if any(one.kind != kind or one.lvt != lvt for one in fets):
        raise ValueError("a row holds one kind of device")
    sd_nets = [net for one in fets for net in one.strips if net not in local] + [body]
    sd = Group(sd_nets, top)
    height = max(one.wf for one in fets)
    y0 = sd.bottom - 0.7 - height

    # Stand each diffusion between tap stripes where the strip below is out of reach
    striped = height + TAP_MIDDLE > TAP_REACH
    gap = STRIPE_GAP if striped else DEVICE_GAP
    span = sum(one.width for one in fets) + gap * (len(fets) - 1)
    x = grid(-span / 2)
    left = x
    columns, pads, blocks = [], [], []
    for one in fets:
        found = draw_fet(sheet, one, x, y0)
        columns += found[0]
        pads += found[1]
        blocks.append((x, x + one.width))
        x += one.width + gap
    right = x - gap
    gate = Group([net for _, net, _ in pads], y0 - 1.6)
    if not striped:
        blocks = [(left, right)]

    # implants, threshold and npc
    implant, other = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    for a, b in blocks:
        sheet.box(implant, a - 0.125, y0 - 0.125, b + 0.125, y0 + height + 0.125)
        if lvt:
            sheet.box("lvtn", a - 0.18, y0 - 0.18, b + 0.18, y0 + height + 0.18)
        sheet.box("npc", a, y0 - 0.56, b, y0 - 0.19)

    # tap strip and its lead
    tap_left, tap_right = (left - 1.1, right + 1.1) if striped else (left - 0.3, right + 1.0)
    sheet.box("tap", tap_left, y0 - 1.1, tap_right, y0 - 0.8)
    sheet.box(other, tap_left - 0.125, y0 - 1.225, tap_right + 0.125, y0 - 0.675)
    sheet.cuts("licon", tap_left + 0.12, y0 - 1.035, tap_right - 0.12, y0 - 0.865)
    sheet.box("li", tap_left + 0.04, y0 - 1.035, tap_right - 0.04, y0 - 0.865)
    lead = right + 0.6
    sheet.cuts("mcon", lead - 0.085, y0 - 1.035, lead + 0.085, y0 - 0.865)
    sheet.box("met1", lead - 0.115, y0 - 1.095, lead + 0.115, sd.y[body])
    sd.add(body, lead, "via1")
    if kind == "p":
        sheet.box("nwell", min(left - 0.5, tap_left - 0.18), y0 - 1.28, tap_right + 0.18, y0 + height + 0.18)

    # tap stripes, rising from the strip
    if striped:
        for a, b in blocks:
            if (b - a) / 2 + TAP_MIDDLE > TAP_REACH:
                raise ValueError(f"a diffusion {b - a:.2f} um wide is out of reach of its tap stripes")
        for middle in [left - TAP_MIDDLE] + [b + TAP_MIDDLE for _, b in blocks]:
            sheet.box("tap", middle - 0.15, y0 - 1.1, middle + 0.15, y0 + height)
            sheet.box(other, middle - 0.275, y0 - 1.225, middle + 0.275, y0 + height + 0.125)
            sheet.cuts("licon", middle - 0.085, y0 - 0.6, middle + 0.085, y0 + height - 0.12)
            sheet.box("li", middle - 0.085, y0 - 1.035, middle + 0.085, y0 + height)

    # leads to the tracks
    for cx, net, low in columns:
        if net not in local:
            sheet.box("met1", cx - 0.115, low, cx + 0.115, sd.y[net])
            sd.add(net, cx, "via1")
    for cx, net, _ in pads:
        sheet.box("met1", cx - 0.115, y0 - 0.26, cx + 0.115, gate.y[net])
        gate.add(net, cx, "via1")
    groups += [sd, gate]

    # bars of the local nets
    joints = {}
    middle = y0 + min(one.wf for one in fets) / 2
    for net in local:
        places = [i for i, (_, name, _) in enumerate(columns) if name == net]
        if not places:
            continue
        if any(columns[i][1] != net for i in range(places[0], places[-1] + 1)):
            raise ValueError(f"the columns of {net} are not neighbours")
        a, b = columns[places[0]][0], columns[places[-1]][0]
        sheet.box("met1", a - 0.16, middle - 0.16, b + 0.16, middle + 0.16)
        joints[net] = (grid((a + b) / 2), grid(middle))
    return gate.bottom - ROW_GAP, (left, right), joints


def finish(sheet, groups, ports, start, order=None):
    """Draw the tracks, spines at x >= start for nets in more than one group and the port labels, and return the ports left unlabelled."""
    count = {}
    for group in groups:
        for net in group.nets:
            count[net] = count.get(net, 0) + 1
    shared = symmetric([net for group in groups for net in group.nets if count[net] > 1])
    if order is not None:
        if sorted(order) != sorted(shared):
            raise ValueError(f"spine order {order} does not hold the shared nets {shared}")
        shared = list(order)
    spine = {net: grid(start + i * SPINE_PITCH) for i, net in enumerate(shared)}
    reach = {}
    for group in groups:
        # Give every track of a group the same extent, so that both nets of a pair see the same neighbours
        xs = [x for net in group.nets for x, _ in group.reach[net]] + [spine[net] for net in group.nets if net in spine]
        for net in group.nets:
            y = group.y[net]
            sheet.box("met2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
            for x, kind in group.reach[net]:
                (sheet.via1 if kind == "via1" else sheet.via2)(x, y)
            if net in spine:
                sheet.via2(spine[net], y)
                reach.setdefault(net, []).append(y)
            elif net in ports and net not in reach:
                sheet.label("met2", net, group.reach[net][0][0], y)
                reach[net] = []
    for net, x in spine.items():
        low, high = min(reach[net]), max(reach[net])
        sheet.box("met3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        if net in ports:
            sheet.label("met3", net, x, (low + high) / 2)
    return [net for net in ports if net not in reach]


def mim(sheet, x, y, w, l):
    """One cap_mim_m3_1 with its capm corner at (x, y), the bottom plate on met3 and the top plate on met4."""
    sheet.box("capm", x, y, x + w, y + l)
    sheet.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    sheet.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, space=MIM_VIA_SPACE)
    sheet.box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)


def port_names(path, cell):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"{path} has no subcircuit {cell}")


# Switched-capacitor network

def int1_sc():
    path = ROOT / "spice" / "int1_sc.spice"
    devices = read_devices(path, "int1_sc")
    ports = port_names(path, "int1_sc")
    sheet = Sheet("int1_sc")
    size = devices["xcsp1"][2]["w"]
    if any(sizes["w"] != size or sizes["l"] != size for _, model, sizes in devices.values() if "cap_mim" in model):
        raise ValueError("the array needs equal square units")
    pitch = size + UNIT_GAP
    rows, columns = len(PATTERN) + 2, len(PATTERN[0]) + 2
    width = columns * pitch - UNIT_GAP
    x_left = grid(-width / 2)

    def corner(row, column):
        return grid(x_left + column * pitch), grid((rows - 1 - row) * pitch)

    def kind(row, column):
        if 0 < row < rows - 1 and 0 < column < columns - 1:
            return PATTERN[row - 1][column - 1]
        return "D"

    # units, each dummy with its plates tied
    for row in range(rows):
        for column in range(columns):
            x, y = corner(row, column)
            mim(sheet, x, y, size, size)
            if kind(row, column) == "D":
                middle = x + size / 2
                sheet.box("met3", middle - 0.5, y - 0.6, middle + 0.5, y)
                sheet.box("met4", middle - 0.5, y - 0.5, middle + 0.5, y + 0.5)
                sheet.box("via3", middle - 0.1, y - 0.4, middle + 0.1, y - 0.2)

    # bridges between like units, none across a channel that a trunk leaves by
    blocked = {1, 2, 3, columns - 2}

    def bridge(a, b):
        (ra, ca), (rb, cb) = a, b
        xa, ya = corner(ra, ca)
        xb, yb = corner(rb, cb)
        if ra == rb:
            left, right = min(xa, xb) + size, max(xa, xb)
            sheet.box("met3", left, ya + 3.0, right, ya + 5.0)
            sheet.box("met4", left - 0.4, ya + size - 5.0, right + 0.4, ya + size - 3.0)
        else:
            low, high = min(ya, yb) + size, max(ya, yb)
            sheet.box("met3", xa + 3.0, low, xa + 5.0, high)
            sheet.box("met4", xa + size - 5.0, low - 0.4, xa + size - 3.0, high + 0.4)

    for row in range(rows):
        for column in range(columns):
            here = kind(row, column)
            if column + 1 < columns and here == kind(row, column + 1) and here in "ABD":
                if not (here == "D" and row == rows - 1 and column + 1 in blocked):
                    bridge((row, column), (row, column + 1))
            if row + 1 < rows and here == kind(row + 1, column) and here in "ABD":
                bridge((row, column), (row + 1, column))

    leave = -2.0
    trunks = []

    # sampling-capacitor trunks, the lower unit's pair nearer its column
    for column, side in ((2, 1), (columns - 3, -1)):
        edge = corner(0, column - 1)[0] + size if side == 1 else corner(0, column + 1)[0]
        for order, row in enumerate((2, 3)):
            top_net, bottom_net = PLATES[kind(row, column)]
            unit_x, unit_y = corner(row, column)
            near = unit_x if side == 1 else unit_x + size
            m4 = (0.4, 0.9) if order == 0 else (1.3, 1.8)
            m3 = (2.2, 2.7) if order == 0 else (3.1, 3.6)
            a, b = sorted((edge + side * m4[0], edge + side * m4[1]))
            sheet.box("met4", a if side == 1 else b, unit_y + size - 3.0, near + side * 0.6, unit_y + size - 1.0)
            sheet.box("met4", a, leave - 0.25, b, unit_y + size - 1.0)
            trunks.append((top_net, (a + b) / 2, "met4"))
            a, b = sorted((edge + side * m3[0], edge + side * m3[1]))
            sheet.box("met3", a if side == 1 else b, unit_y + 1.0, near, unit_y + 3.0)
            trunks.append((bottom_net, (a + b) / 2, "met3", a, b, unit_y + 3.0))

    # integrating-capacitor exits
    ax, ay = corner(len(PATTERN), 1)
    channel = ax - UNIT_GAP
    sheet.box("met4", channel + 0.4, ay + size - 3.0, ax + 0.6, ay + size - 1.0)
    sheet.box("met4", channel + 0.4, leave - 0.25, channel + 0.9, ay + size - 1.0)
    trunks.append(("vgn", channel + 0.65, "met4"))
    sheet.box("met3", channel + 2.2, ay + 1.0, ax, ay + 3.0)
    trunks.append(("outp", channel + 2.45, "met3", channel + 2.2, channel + 2.7, ay + 3.0))
    bx, by = corner(len(PATTERN), 2)
    channel = bx + size
    sheet.box("met4", channel + 0.8, leave - 0.25, channel + 1.3, by + size - 3.0)
    trunks.append(("vgp", channel + 1.05, "met4"))
    trunks.append(("outn", channel + 2.5, "met3", channel + 2.2, channel + 2.8, by + 5.0))

    # integrating capacitors of the two edge columns meet above the array
    lx, ly = corner(1, 1)
    rx, _ = corner(1, len(PATTERN[0]))
    edge = ly + size
    sheet.box("met4", lx + 2.0, edge - 0.5, lx + 4.0, edge + 1.2)
    sheet.box("met4", rx + size - 4.0, edge - 0.5, rx + size - 2.0, edge + 1.2)
    sheet.box("met4", lx + 2.0, edge + 0.6, rx + size - 2.0, edge + 1.2)
    sheet.box("met3", lx + 6.0, edge, lx + 8.0, edge + 2.6)
    sheet.box("met3", rx + size - 8.0, edge, rx + size - 6.0, edge + 2.6)
    sheet.box("met3", lx + 6.0, edge + 2.0, rx + size - 6.0, edge + 2.6)

    # bus under the array
    # Keep each top-plate track away from its own bottom plate, where coupling would add to Cs
    nets = ["botp", "outp", "vgn", "topp", "vss", "topn", "vgp", "outn", "botn"]
    bus = Group(nets, leave - 2.0, ordered=True)
    groups = [bus]
    for trunk in trunks:
        net, x = trunk[0], trunk[1]
        if trunk[2] == "met4":
            sheet.via3(x, leave)
            sheet.box("met3", x - 0.25, bus.y[net] - 0.2, x + 0.25, leave)
        else:
            a, b, top = trunk[3], trunk[4], trunk[5]
            sheet.box("met3", a, bus.y[net] - 0.2, b, top)
        bus.add(net, x, "via2")
    for column in range(columns):
        x, y = corner(rows - 1, column)
        sheet.box("met3", x + size / 2 - 1.0, bus.y["vss"] - 0.2, x + size / 2 + 1.0, y)
        bus.add("vss", x + size / 2, "via2")

    # switches and DAC gates
    left_n = ["xtpa", "xtpb", "xinpn", "xrppn", "xrnpn"]
    right_n = ["xrnnn", "xrpnn", "xinnn", "xtnb", "xtna"]
    left_p = ["xinpp", "xrppp", "xrnpp"]
    right_p = ["xrnnp", "xrpnp", "xinnp"]
    logic_p = ["xsonep1", "xsonep2", "xsonep3", "xszerop3", "xszerop2", "xszerop1"]
    logic_n = ["xsonen3", "xsonen1", "xsonen2", "xszeron2", "xszeron1", "xszeron3"]
    top = bus.bottom - ROW_GAP
    extent = []
    for names in ([*left_n, *right_n], [*left_p, *right_p], logic_p, logic_n):
        fets = [fet(devices, name) for name in names]
        half = len(names) // 2
        fets = fets[:half] + [one.mirrored() for one in fets[half:]] if names[0] in ("xtpa", "xinpp") else fets
        top, span, _ = draw_row(sheet, fets, body_of(devices, names[0]), top, groups)
        extent.append(span[1])

    # ports that no device here uses
    unused = [net for net in ports if not any(net in nets for nets, _, _ in devices.values())]
    if unused:
        spare = Group(unused, top)
        for net in unused:
            spare.add(net, x_left, "via1")
        groups.append(spare)
    start = max(width / 2, *extent) + 3.0
    missing = finish(sheet, groups, ports, start)
    if missing:
        raise ValueError(f"int1_sc ports not drawn: {missing}")
    return sheet


# Operational amplifier

# Spines from left to right, a supply or a bias between each output and each fold node
# Keep the common-mode sense beside quiet nets only. It is driven through Cc alone.
OTA_SPINES = ["srcp", "outp", "vdd", "foldp", "vbn", "tail", "cmsense", "vcm", "foldn", "vss", "outn", "srcn"]

# Fingers of the large devices
# Keep the mirrors of a unit (nf in the netlist) at one unit a finger. A pfet_01v8 finger of two
# 13.5 um units carries 2 to 4% less than the two apart (kit models, ngspice operating point at
# tt, ss, ff and fs, -40 and 105 C).
# The NMOS cascodes keep the 11 um finger of their replica in the bias generator.
OTA_FINGERS = {"xmcaspp": 74, "xmcaspn": 74, "xmcasnp": 13, "xmcasnn": 13}

# Input pair in drain-sharing units of two fingers a side, ABBA ABBA
PAIR_UNITS = 38

# Switches in facing pairs, the pair's shared plate between them, mirrored about the middle
SWITCH_PAIRS = [("xmr0", "xms0"), ("xmr1", "xms1"), ("xms3", "xmr3"), ("xms2", "xmr2")]

# Put a top plate's via3 this far above the plate, so that its met3 clears the 1.34 um that capm.11 keeps from other met3
PLATE_RISE = 1.8
LEAD_INSET = 0.6


def facing(devices, first, second):
    """Two one-finger devices side by side, turned so that the strips of their shared net face each other."""
    a, b = fet(devices, first), fet(devices, second)
    shared = set(a.strips) & set(b.strips)
    if len(shared) != 1 or len(a.gates) != 1 or len(b.gates) != 1:
        raise ValueError(f"{first} and {second} are not one-finger devices with one shared net")
    net = shared.pop()
    a = a if a.strips[-1] == net else a.mirrored()
    b = b if b.strips[0] == net else b.mirrored()
    return [a, b], net


def ota1():
    path = ROOT / "spice" / "ota1.spice"
    devices = read_devices(path, "ota1")
    ports = port_names(path, "ota1")
    sheet = Sheet("ota1")
    groups = []
    plan = [
        (["xmsrcp", "xmtail", "xmsrcn"], "xmtail"),
        (["xmcaspp", "xmcaspn"], "xmcaspp"),
        ("pair", "xmin1"),
        (["xmcasnp", "xmcasnn"], "xmcasnp"),
        (["xmcmp", "xmsinkp", "xmsinkn", "xmcmn"], "xmsinkp"),
    ]
    top, extent = 0.0, []
    for names, owner in plan:
        if names == "pair":
            fets = [interleaved(devices, "xmin1", "xmin2", PAIR_UNITS)]
        else:
            fets = [fet(devices, name, OTA_FINGERS.get(name)) for name in names]
            half = len(fets) // 2
            fets = fets[:half] + [one.mirrored() for one in fets[half:]]
        top, span, _ = draw_row(sheet, fets, body_of(devices, owner), top, groups)
        extent.append(span)

    # common-mode switches, p row over n row
    # Keep the Cs plates off the tracks and spines. Each femtofarad on a top plate is switched
    # between vcm and the output every cycle and loads the output as Cs itself does.
    joints = {}
    for kind in ("p", "n"):
        fets, local = [], []
        for first, second in SWITCH_PAIRS:
            pair, net = facing(devices, first + kind, second + kind)
            fets += pair
            local.append(net)
        top, span, joints[kind] = draw_row(sheet, fets, body_of(devices, "xmr0" + kind), top, groups, local)
        extent.append(span)
    tracks = groups[-2]
    for found in joints.values():
        for x, y in found.values():
            sheet.via1(x, y)
            sheet.via2(x, y)

    # loop capacitors, Cs under its switches
    cap_top = grid(top - 1.0)
    rise = cap_top + PLATE_RISE
    right = 0.0
    for side, cc, cs, load in ((-1, "xccp", "xcsp", "xclp"), (1, "xccn", "xcsn", "xcln")):
        (plate, base), sizes = devices[cs][0][:2], devices[cs][2]
        w, l = sizes["w"], sizes["l"]
        xs, xb = joints["n"][plate][0], joints["n"][base][0]
        x = grid(xs - LEAD_INSET if side < 0 else xs + LEAD_INSET - w)
        if not x <= xb <= x + w:
            raise ValueError(f"{cs} is too narrow for the leads of its switches")
        mim(sheet, x, cap_top - l, w, l)

        # Run both plates straight up through the switch bars
        sheet.box("met4", xs - 0.3, cap_top - 0.5, xs + 0.3, rise + 0.25)
        sheet.via3(xs, rise)
        for net, low in ((plate, rise), (base, cap_top)):
            xn, _ = joints["n"][net]
            xp, yp = joints["p"][net]
            sheet.box("met3", xn - 0.2, low, xn + 0.2, yp + 0.2)
            sheet.box("met3", min(xn, xp) - 0.2, yp - 0.2, max(xn, xp) + 0.2, yp + 0.2)

        # Cc and the load capacitor beyond, leads to the switch tracks
        edge = x if side < 0 else x + w
        for name in (cc, load):
            (top_net, bottom_net), sizes = devices[name][0][:2], devices[name][2]
            w_c, l_c = sizes["w"], sizes["l"]
            if w_c < 2.6:
                raise ValueError(f"{name} is too narrow for its two leads")
            x_c = grid(edge - 3.0 - w_c if side < 0 else edge + 3.0)
            mim(sheet, x_c, cap_top - l_c, w_c, l_c)
            outer, inner = (x_c + 0.8, x_c + w_c - 0.8) if side < 0 else (x_c + w_c - 0.8, x_c + 0.8)
            sheet.box("met4", outer - 0.3, cap_top - 0.5, outer + 0.3, rise + 0.25)
            sheet.via3(outer, rise)
            sheet.box("met3", outer - 0.2, rise, outer + 0.2, tracks.y[top_net])
            tracks.add(top_net, outer, "via2")
            sheet.box("met3", inner - 0.3, cap_top, inner + 0.3, tracks.y[bottom_net])
            tracks.add(bottom_net, inner, "via2")
            edge = x_c if side < 0 else x_c + w_c
            right = max(right, x_c + w_c)

    start = max(max(edge for _, edge in extent), right) + 3.0
    missing = finish(sheet, groups, ports, start, OTA_SPINES)
    if missing:
        raise ValueError(f"ota1 ports not drawn: {missing}")
    return sheet


def main():
    folder = ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    for make in (int1_sc, ota1):
        sheet = make()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(sheet.cell)
        target = folder / f"{sheet.cell.name}.gds"
        library.write_gds(target)
        (x0, y0), (x1, y1) = sheet.cell.bounding_box()
        print(f"{target.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
