#!/usr/bin/env python3
"""Layout of the channel core on SKY130: the OTA and the switch cells."""

import argparse
import pathlib

import gdstk

# layers (sky130A.lyp)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut, enclosure below, enclosure above and smallest pad for each step of a via stack
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    "li": ("mcon", 0.17, 0.08, 0.075),
    "met1": ("via", 0.15, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.085, 0.085),
    "met3": ("via3", 0.20, 0.09, 0.15),
}
MIN_PAD = {"li": 0.33, "met1": 0.32, "met2": 0.32, "met3": 0.5, "met4": 0.5}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fill a box with square cuts, centred, as many as fit."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def label(cell, text, layer, x, y, size=0.5):
    """Port label with its pin shape on metal."""
    number, datatype = PIN[layer]
    half = size / 2
    rect(cell, layer, x - half, y - half, x + half, y + half)
    cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                             layer=number, datatype=datatype))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def via_stack(cell, x, y, bottom, top, width=0.0, height=0.0):
    """Single cuts from one metal up to another, centred at (x, y), pads at least width by height."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for i, metal in enumerate(levels):
        half_x, half_y = MIN_PAD[metal] / 2, MIN_PAD[metal] / 2
        if i < len(levels) - 1:
            cut, size, below, _ = CUTS[metal]
            half_x = max(half_x, size / 2 + below)
            half_y = max(half_y, size / 2 + below)
            rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if i > 0:
            _, size, _, above = CUTS[levels[i - 1]]
            half_x = max(half_x, size / 2 + above)
            half_y = max(half_y, size / 2 + above)
        half_x, half_y = max(half_x, width / 2), max(half_y, height / 2)
        rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


# transistors

CONTACT_SPACE = 0.29     # diffusion between gates, licon 0.17 with 0.06 either side
GATE_CONTACT = (-0.45, -0.28)


def implants(cell, model, x0, y0, x1, y1, well=True):
    """Select, threshold and well layers around the diffusion box of a row of fingers."""
    rect(cell, "psdm" if model.startswith("pfet") else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if model.endswith("lvt"):
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    if well and model.startswith("pfet"):
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def sd_column(cell, x, y0, y1):
    """Source or drain contacts: licon, li and mcon under a met1 strip as long as the diffusion."""
    rows = max(1, int((y1 - y0 - 0.13 - 0.17) / 0.34 + 1e-6) + 1)
    span = (rows - 1) * 0.34 + 0.17
    bottom = snap((y0 + y1 - span) / 2)
    cuts(cell, "licon", x - 0.085, bottom, x + 0.085, bottom + span, 0.17, 0.17)
    rect(cell, "li", x - 0.085, bottom - 0.085, x + 0.085, bottom + span + 0.085)
    cuts(cell, "mcon", x - 0.085, bottom - 0.085, x + 0.085, bottom + span + 0.085, 0.17, 0.19)
    middle = (y0 + y1) / 2
    half = max((y1 - y0) / 2, (span + 0.17) / 2 + 0.06, 0.2)
    rect(cell, "met1", x - 0.115, middle - half, x + 0.115, middle + half)


def gate_contact(cell, x, y):
    """Poly contact below the diffusion at the centre of one gate, up to a met1 pad."""
    low, high = y + GATE_CONTACT[0], y + GATE_CONTACT[1]
    rect(cell, "licon", x - 0.085, low, x + 0.085, high)
    rect(cell, "li", x - 0.165, low - 0.08, x + 0.165, high + 0.08)
    rect(cell, "mcon", x - 0.085, low, x + 0.085, high)
    rect(cell, "met1", x - 0.16, low - 0.075, x + 0.16, high + 0.075)


def mos(cell, x, y, model, w, l, nf=1, dummies=False, well=True):
    """Fingers of one width and length side by side, sharing every diffusion between two gates.

    The diffusion's lower left corner sits at (x, y). Each gate has its poly contact below the
    diffusion and each diffusion a met1 strip over it. Dummies (True for both ends, or "left" or
    "right") have their gates tied in li to the outer diffusion. Returns the x of every diffusion
    strip and of every real gate.
    """
    left = dummies in (True, "left")
    right_dummy = dummies in (True, "right")
    count = nf + left + right_dummy
    pitch = l + CONTACT_SPACE
    right = x + count * pitch + CONTACT_SPACE
    rect(cell, "diff", x, y, right, y + w)
    columns = [x + CONTACT_SPACE / 2 + i * pitch for i in range(count + 1)]
    gates = [x + CONTACT_SPACE + l / 2 + i * pitch for i in range(count)]
    for gate in gates:
        rect(cell, "poly", gate - l / 2, y + GATE_CONTACT[0] - 0.08, gate + l / 2, y + w + 0.13)
    for column in columns:
        sd_column(cell, column, y, y + w)
    low, high = GATE_CONTACT
    rect(cell, "npc", x, y + low - 0.1, right, y + high + 0.1)
    for gate in gates:
        gate_contact(cell, gate, y)
    ends = [(gates[0], columns[0])] * left + [(gates[-1], columns[-1])] * right_dummy
    for gate, column in ends:
        rect(cell, "li", column - 0.085, y + low - 0.08, column + 0.085, y + w / 2)
        rect(cell, "li", min(gate, column) - 0.165, y + low - 0.08, max(gate, column) + 0.165, y + high + 0.08)
    gates = gates[left:len(gates) - right_dummy]
    implants(cell, model, x, y, right, y + w, well)
    return columns, gates


# guard rings

def frame(cell, layer, x0, y0, x1, y1, width):
    """Hollow rectangle of the given width, its outer edge the box."""
    rect(cell, layer, x0, y0, x1, y0 + width)
    rect(cell, layer, x0, y1 - width, x1, y1)
    rect(cell, layer, x0, y0 + width, x0 + width, y1 - width)
    rect(cell, layer, x1 - width, y0 + width, x1, y1 - width)


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def tap_frame(cell, x0, y0, x1, y1, implant):
    """Tap ring of 0.17 um with licons and li, its outer edge the box, with no well."""
    sides = [(x0, y0, x1, y0 + 0.17), (x0, y1 - 0.17, x1, y1),
             (x0, y0 + 0.17, x0 + 0.17, y1 - 0.17), (x1 - 0.17, y0 + 0.17, x1, y1 - 0.17)]
    for left, bottom, right, top in sides:
        rect(cell, "tap", left, bottom, right, top)
        rect(cell, "li", left, bottom, right, top)
    for left, bottom, right, top in sides[:2]:
        cuts(cell, "licon", left + 0.34, bottom, right - 0.34, top, 0.17, 0.17)
    for left, bottom, right, top in sides[2:]:
        cuts(cell, "licon", left, bottom + 0.17, right, top - 0.17, 0.17, 0.17)
    frame(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125, 0.42)


def ring(cell, x0, y0, x1, y1, kind):
    """Tap ring of 0.17 um with licons and li; its inner edge is the box given."""
    outer = grow((x0, y0, x1, y1), 0.17)
    tap_frame(cell, *outer, "psdm" if kind == "p" else "nsdm")
    if kind == "n":
        rect(cell, "nwell", *grow(outer, 0.18))
    return outer


def substrate_ring(cell, x0, y0, x1, y1):
    return ring(cell, x0, y0, x1, y1, "p")


def well_ring(cell, x0, y0, x1, y1):
    return ring(cell, x0, y0, x1, y1, "n")


# passives

def mim(cell, x, y, w, l):
    """One sky130_fd_pr__cap_mim_m3_1 unit with its lower left capm corner at (x, y).

    The bottom plate is met3 0.2 um around capm; the top plate is met4 over a via3 array.
    """
    rect(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    rect(cell, "capm", x, y, x + w, y + l)
    cuts(cell, "via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 0.8)
    rect(cell, "met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)


RES_HEAD = 2.0       # licon length in each end of a high-resistance strip


def res_strip(cell, x, y, l):
    """Vertical sky130_fd_pr__res_high_po strip of w = 0.35 centred on x, body from y to y + l.

    Each head holds a 0.19 by 2.0 um licon under li, mcon and a met1 strip.
    Returns the y of the lower and the upper met1 head.
    """
    top = y + l
    rect(cell, "polyres", x - 0.175, y, x + 0.175, top)
    rect(cell, "poly", x - 0.175, y - RES_HEAD - 0.08, x + 0.175, top + RES_HEAD + 0.08)
    rect(cell, "rpm", x - 0.635, y - RES_HEAD - 0.28, x + 0.635, top + RES_HEAD + 0.28)
    rect(cell, "psdm", x - 0.95, y - RES_HEAD - 0.855, x + 0.95, top + RES_HEAD + 0.855)
    rect(cell, "npc", x - 0.27, y - RES_HEAD - 0.175, x + 0.27, top + RES_HEAD + 0.175)
    for low, high in ((y - RES_HEAD, y), (top, top + RES_HEAD)):
        rect(cell, "licon", x - 0.095, low, x + 0.095, high)
        rect(cell, "li", x - 0.175, low - 0.08, x + 0.175, high + 0.08)
        cuts(cell, "mcon", x - 0.085, low, x + 0.085, high, 0.17, 0.19)
        rect(cell, "met1", x - 0.125, low - 0.06, x + 0.125, high + 0.06)
    return y - RES_HEAD / 2, top + RES_HEAD / 2


def poly_resistor(cell, x, y, l, segments, pitch=1.0):
    """Straight strips in series, joined in li at alternate ends; returns both met1 ends."""
    ends = []
    for i in range(segments):
        low, high = res_strip(cell, x + i * pitch, y, l)
        ends.append((low, high))
        if i:
            join = y - RES_HEAD - 0.08 if i % 2 else y + l + RES_HEAD - 0.09
            rect(cell, "li", x + (i - 1) * pitch - 0.175, join, x + i * pitch + 0.175, join + 0.17)
    first = (x, ends[0][1])
    last = (x + (segments - 1) * pitch, ends[-1][0] if segments % 2 else ends[-1][1])
    return first, last


# rows of devices with their routing

TRACK = 0.8          # pitch of the met2 tracks beside a row
SPINE = 1.0          # pitch of the met3 spines in the routing channel


def fingers(pattern, devices):
    """Fingers for a row pattern such as "AABBAABB": each letter names a (drain, gate, source).

    Runs of one device share drains in pairs; a lone finger turns its drain towards the middle.
    """
    result = []
    runs, start = [], 0
    for i in range(1, len(pattern) + 1):
        if i == len(pattern) or pattern[i] != pattern[start]:
            runs.append((pattern[start], start, i - start))
            start = i
    for letter, first, length in runs:
        drain, gate, source = devices[letter]
        for _ in range(length // 2):
            result += [(source, gate, drain), (drain, gate, source)]
        if length % 2:
            centre = first + length / 2 < len(pattern) / 2
            result.append((source, gate, drain) if centre else (drain, gate, source))
    return result


def islands(w, l, row_fingers, dummies=True):
    """Split fingers into islands of shared diffusion, with dummies at the two ends of the row."""
    groups = [[row_fingers[0]]]
    for finger in row_fingers[1:]:
        if finger[0] == groups[-1][-1][2]:
            groups[-1].append(finger)
        else:
            groups.append([finger])
    result = [[w, l, group, False] for group in groups]
    if dummies:
        result[0][3] = "left"
        result[-1][3] = "right" if len(result) > 1 else True
    return result


class Router:
    """Rows of devices, each with met2 tracks beside it, joined by met3 spines on the left."""

    def __init__(self, cell, x, nets):
        self.cell = cell
        self.x = x
        self.spines = {net: x - (len(nets) - i) * SPINE for i, net in enumerate(nets)}
        self.taps = {net: [] for net in nets}

    def track(self, net, y, right):
        spine = self.spines[net]
        rect(self.cell, "met2", spine - 0.25, y - 0.2, right, y + 0.2)
        self.taps[net].append(y)

    def row(self, bottom, model, row_islands, body, gap=0.4):
        """Draw a row above bottom; body is one net for a ring round the row or one for each island."""
        cell = self.cell
        gate_nets = list(dict.fromkeys(finger[1] for island in row_islands for finger in island[2]))
        wmax = max(island[0] for island in row_islands)
        y = bottom + 0.2 + (len(gate_nets) - 1) * TRACK + 0.6 + 0.17 + 0.9
        kind = "n" if model.startswith("pfet") else "p"
        columns, gates, boxes = [], [], []
        x = self.x
        for w, l, island, dummies in row_islands:
            nets = [island[0][0]] + [finger[2] for finger in island]
            for finger, after in zip(island, island[1:]):
                assert finger[2] == after[0]
            left = dummies in (True, "left")
            right = dummies in (True, "right")
            nets = [nets[0]] * left + nets + [nets[-1]] * right
            xs, gxs = mos(cell, x, y, model, w, l, len(island), dummies, well=False)
            columns += [(cx, net, y + w) for cx, net in zip(xs, nets)]
            gates += [(gx, finger[1]) for gx, finger in zip(gxs, island)]
            boxes.append((x, xs[-1] + CONTACT_SPACE / 2))
            x = xs[-1] + CONTACT_SPACE / 2 + gap
        rings = [(boxes[0][0], boxes[-1][1], body)] if isinstance(body, str) else \
            [(x0, x1, net) for (x0, x1), net in zip(boxes, body)]
        if isinstance(body, str):
            implants(cell, model, boxes[0][0], y, boxes[-1][1], y + wmax, well=False)
        top = y + wmax + 0.35 + 0.17
        for x0, x1, net in rings:
            ring(cell, x0 - 0.5, y - 0.9, x1 + 0.5, y + wmax + 0.35, kind)
            corner = x0 - 0.5 - 0.085
            via_stack(cell, corner, top - 0.085, "li", "met1")
            columns.append((corner, net, top - 0.085))

        # drains and sources up to the tracks above
        nets = list(dict.fromkeys(net for _, net, _ in sorted(columns)))
        level = {net: top + 0.6 + i * TRACK for i, net in enumerate(nets)}
        for net in nets:
            xs = [cx for cx, n, _ in columns if n == net]
            self.track(net, level[net], max(xs) + 0.16)
        for cx, net, start in columns:
            rect(cell, "met1", cx - 0.115, start - 0.1, cx + 0.115, level[net])
            via_stack(cell, cx, level[net], "met1", "met2")

        # gates down to the tracks below
        level = {net: y - 0.9 - 0.17 - 0.6 - i * TRACK for i, net in enumerate(gate_nets)}
        for net in gate_nets:
            self.track(net, level[net], max(gx for gx, n in gates if n == net) + 0.16)
        for gx, net in gates:
            rect(cell, "met1", gx - 0.115, level[net], gx + 0.115, y + GATE_CONTACT[0])
            via_stack(cell, gx, level[net], "met1", "met2")
        return top + 0.6 + (len(nets) - 1) * TRACK + 0.2

    def resistors(self, bottom, groups, body):
        """Poly strips at one pitch; groups of (first net, last net, segments, length)."""
        cell = self.cell
        heads = RES_HEAD + 0.28
        down = list(dict.fromkeys(last for _, last, segments, _ in groups if segments % 2))
        y = bottom + 0.2 + (len(down) - 1) * TRACK + 0.6 + 0.17 + 0.8 + heads
        x = self.x + 0.635 + 0.8 + 0.17 + 1.0
        ends = []
        for first, last, segments, l in groups:
            start, end = poly_resistor(cell, x, y, l, segments)
            ends += [(start, first), (end, last)]
            x += segments * 1.0
        longest = max(group[3] for group in groups)
        x0, x1 = self.x + 1.0, x - 1.0 + 0.635 + 0.8
        ring(cell, x0 + 0.17, y - heads - 0.8, x1, y + longest + heads + 0.8, "p")
        rect(cell, "psdm", x0 + 0.17, y - heads - 0.8, x1, y + longest + heads + 0.8)
        top = y + longest + heads + 0.8 + 0.17
        via_stack(cell, x0 + 0.085, top - 0.085, "li", "met1")
        ends.append(((x0 + 0.085, top - 0.085), body))

        upper = [(pos, net) for pos, net in ends if pos[1] > y]
        lower = [(pos, net) for pos, net in ends if pos[1] < y]
        nets = list(dict.fromkeys(net for _, net in sorted(upper)))
        level = {net: top + 0.6 + i * TRACK for i, net in enumerate(nets)}
        for (px, py), net in upper:
            rect(cell, "met1", px - 0.125, py, px + 0.125, level[net])
            via_stack(cell, px, level[net], "met1", "met2")
        for net in nets:
            self.track(net, level[net], max(p[0] for p, n in upper if n == net) + 0.16)
        low = {net: bottom + 0.2 + (len(down) - 1 - i) * TRACK for i, net in enumerate(down)}
        for (px, py), net in lower:
            rect(cell, "met1", px - 0.125, low[net], px + 0.125, py)
            via_stack(cell, px, low[net], "met1", "met2")
        for net in down:
            self.track(net, low[net], max(p[0] for p, n in lower if n == net) + 0.16)
        return top + 0.6 + (len(nets) - 1) * TRACK + 0.2

    def spine(self, net, low=None, high=None):
        x = self.spines[net]
        taps = self.taps[net] + [v for v in (low, high) if v is not None]
        rect(self.cell, "met3", x - 0.25, min(taps) - 0.25, x + 0.25, max(taps) + 0.25)
        for y in self.taps[net]:
            via_stack(self.cell, x, y, "met2", "met3")
        return x, max(taps)

# isolated p-wells

LAYERS["dnwell"] = (64, 18)

WELL_GAP = 0.45      # p-tap ring to the n-well ring around it
WELL_INSIDE = 1.03   # n-well ring inside the deep n-well's edge
WELL_OUTSIDE = 0.4   # and outside it


def mim_strapped(cell, x, y, w, l, strap=1.0):
    """Unit like mim(), with its top plate reached by one met4 strap down the middle; returns the strap's x.

    Magic counts met4 over met3 inside the capm area as wiring beside the device (84 aF/um2), which
    on a full top plate adds about 4 % to the unit.
    """
    rect(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    rect(cell, "capm", x, y, x + w, y + l)
    middle = x + w / 2
    cuts(cell, "via3", middle - 0.1, y + 0.4, middle + 0.1, y + l - 0.4, 0.2, 0.8)
    rect(cell, "met4", middle - strap / 2, y + 0.2, middle + strap / 2, y + l - 0.2)
    return middle


def gate_pad(cell, x, y):
    """Poly landing under the gate contact that mos() puts below a row at y, as licon.8 and 8a ask."""
    low, high = y + GATE_CONTACT[0], y + GATE_CONTACT[1]
    rect(cell, "poly", x - 0.135, low - 0.08, x + 0.135, high + 0.08)


def isolated_well(cell, x0, y0, x1, y1):
    """Isolated p-well over the box with its p-tap ring, in a deep n-well edged by an n-well ring.

    The n-taps run along the middle of the n-well ring. Returns the boxes of the p-tap ring,
    of the n-tap ring, of the deep n-well and of the n-well's outer edge.
    """
    inner = ring(cell, x0, y0, x1, y1, "p")
    deep = grow(inner, WELL_GAP + WELL_INSIDE)
    outer = grow(deep, WELL_OUTSIDE)
    rect(cell, "dnwell", *deep)
    frame(cell, "nwell", *outer, WELL_INSIDE + WELL_OUTSIDE)
    taps = grow(deep, (WELL_OUTSIDE - WELL_INSIDE) / 2 + 0.085)
    tap_frame(cell, *taps, "nsdm")
    return inner, taps, deep, outer


# cells

NETS = ["ib", "inp", "inn", "azp", "azn", "bias_p", "cascode_p", "cascode_n", "mirror",
        "tail", "aux_p", "aux_n", "fold_p", "fold_n", "sink_p", "sink_n", "bias_n",
        "bias_p_source", "cascode_p_source", "load_p", "load_n", "vdd", "out", "vss"]
PORTS = ["vdd", "vss", "inp", "inn", "azp", "azn", "out", "ib"]


def ota():
    cell = gdstk.Cell("ota")
    router = Router(cell, len(NETS) * SPINE + 2.0, NETS)
    pfet, lvt, nfet = "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8"

    # output capacitor, ten units under one bottom plate
    unit, pitch = 22.2, 23.4
    x0 = router.x + 2.5
    rect(cell, "met3", x0 - 0.2, -0.2, x0 + 4 * pitch + unit + 0.2, pitch + unit + 0.2)
    rect(cell, "met3", x0 - 1.7, -0.2, x0, pitch + unit + 0.2)
    for i in range(5):
        for j in range(2):
            mim(cell, x0 + i * pitch, j * pitch, unit, unit)
    rect(cell, "met4", x0 + 0.2, unit / 2 - 1.0, x0 + 4 * pitch + unit - 0.2, unit / 2 + 1.0)
    rect(cell, "met4", x0 + 0.2, pitch + unit / 2 - 1.0, x0 + 4 * pitch + unit - 0.2, pitch + unit / 2 + 1.0)
    rect(cell, "met4", x0 + unit / 2 - 1.0, 0.2, x0 + unit / 2 + 1.0, pitch + unit - 0.2)
    cap_top = pitch + unit + 0.2

    # folding sinks in two rows, each row the other turned and swapped, around a lone middle finger
    sinks = {"A": ("fold_p", "ib", "sink_p"), "B": ("fold_n", "ib", "sink_n")}
    top = router.row(cap_top + 4.0, nfet, islands(2, 4, fingers("AABBAABBABABBAABBAA", sinks)), "vss")
    top = router.row(top + 1.0, nfet, islands(2, 4, fingers("BBAABBAABABAABBAABB", sinks)), "vss")

    # reference nfets on ib and the cascode diode
    reference = [("ib", "ib", "bias_n"), ("bias_p", "ib", "bias_p_source"), ("cascode_p", "ib", "cascode_p_source")]
    row = []
    for drain, gate, source in reference:
        row += islands(2, 4, [(source, gate, drain), (drain, gate, source)], dummies=False)
    row[0][3], row[-1][3] = "left", "right"
    row.append([0.42, 17, [("vss", "cascode_n", "cascode_n")], False])
    top = router.row(top + 1.0, nfet, row, "vss")

    # folding cascodes
    cascodes = {"A": ("mirror", "cascode_n", "fold_p"), "B": ("out", "cascode_n", "fold_n")}
    top = router.row(top + 1.0, nfet, islands(3, 3, fingers("AABBBBAA", cascodes)), "vss")

    # degeneration resistors, the two sink resistors side by side in the middle
    top = router.resistors(top + 1.0, [
        ("bias_n", "vss", 10, 10.115), ("aux_p", "aux_n", 12, 10.36),
        ("sink_p", "vss", 1, 10.72), ("sink_n", "vss", 1, 10.72),
        ("bias_p_source", "vss", 10, 10.115), ("cascode_p_source", "vss", 10, 10.115)], "vss")

    # tail and bias pfets on bias_p, the cascode_n source and the cascode_p diode
    tails = {"A": ("tail", "bias_p", "vdd"), "B": ("aux_p", "bias_p", "vdd"), "C": ("aux_n", "bias_p", "vdd")}
    row = islands(12, 4, [("bias_p", "bias_p", "vdd")] + fingers("AAAAAAAABBCC", tails), dummies=False)
    row[0][3] = "left"
    row += [[6, 4, [("vdd", "bias_p", "cascode_n")], False], [2, 3, [("cascode_p", "cascode_p", "vdd")], "right"]]
    top = router.row(top + 1.5, pfet, row, "vdd")

    # mirror load and its cascodes
    loads = {"A": ("load_p", "mirror", "vdd"), "B": ("load_n", "mirror", "vdd")}
    top = router.row(top + 1.0, pfet, islands(7.5, 1, fingers("AABBBBAA", loads)), "vdd")
    cascodes = {"A": ("mirror", "cascode_p", "load_p"), "B": ("out", "cascode_p", "load_n")}
    top = router.row(top + 1.0, pfet, islands(12.5, 1, fingers("AABBBBAA", cascodes)), "vdd")

    # nulling pair, each half in its own well on its own source
    nulling = {"A": ("fold_p", "azp", "aux_p"), "B": ("fold_n", "azn", "aux_n")}
    row = islands(15, 0.5, fingers("ABBA", nulling))
    top = router.row(top + 1.5, lvt, row, ["aux_p", "aux_n", "aux_p"], gap=3.5)

    # main pair in its own well on tail, inside its tap ring
    main = {"A": ("fold_p", "inp", "tail"), "B": ("fold_n", "inn", "tail")}
    top = router.row(top + 1.5, lvt, islands(25, 1, fingers("AABBBBAAAABBBBAAAABBBBAA", main)), "tail")

    # spines, the capacitor's plates and the ports
    for net in NETS:
        low = {"out": unit / 2, "vss": pitch + unit / 2}.get(net)
        x, _ = router.spine(net, low=low, high=top + 1.0 if net in PORTS else None)
        if net in PORTS:
            label(cell, net, "met3", x, top + 1.0)
        if net == "out":
            via_stack(cell, x, low, "met3", "met4")
            rect(cell, "met4", x - 0.25, low - 1.0, x0 + unit / 2, low + 1.0)
        if net == "vss":
            via_stack(cell, x, low, "met2", "met3")
            via_stack(cell, x0 - 0.95, low, "met2", "met3")
            rect(cell, "met2", x, low - 0.185, x0 - 0.95, low + 0.185)
    return cell


CELLS = {"ota": ota}


# switches

NFET, PFET = "nfet_01v8", "pfet_01v8"

# model, width, diffusion nets from left to right, gate nets
# s1, s2 and s3 are parallel fingers of 0.5 um: at 1 or 2 um, the contact row that mos() draws comes
# 0.135 or 0.125 um from its gate pad, under the 0.14 um that met1 needs
T_SWITCH = [
    (NFET, 0.5, ["out", "m"], ["g1"]), (NFET, 0.5, ["m", "out"], ["g1"]),
    (NFET, 0.5, ["out", "m"], ["g1"]), (NFET, 0.5, ["m", "out"], ["g1"]),
    (NFET, 0.5, ["pd", "m"], ["g2"]), (NFET, 0.5, ["m", "pd"], ["g2"]),
    (NFET, 0.5, ["pd", "m"], ["g2"]), (NFET, 0.5, ["m", "pd"], ["g2"]),
    (NFET, 0.5, ["m", "vref"], ["g3"]), (NFET, 0.5, ["vref", "m"], ["g3"]),
]
PEDESTAL_SWITCH = [(NFET, 0.42, ["tap", "vp"], ["gp"])]
NFETS = [
    *[(NFET, 0.5, nets, ["ga"]) for nets in (["out", "ma"], ["ma", "out"]) * 2],
    *[(NFET, 0.5, nets, ["ga"]) for nets in (["ma", "h"], ["h", "ma"]) * 2],
    *[(NFET, 0.5, nets, ["ga"]) for nets in (["vref", "mr"], ["mr", "vref"]) * 2],
    *[(NFET, 0.5, nets, ["ga"]) for nets in (["mr", "vr"], ["vr", "mr"]) * 2],
    (NFET, 0.42, ["vss", "n2"], ["hold"]), (NFET, 0.42, ["vss", "n2"], ["rst"]),
    (NFET, 0.42, ["vss", "g2"], ["n2"]), (NFET, 0.42, ["vss", "rb"], ["rst"]),
    (NFET, 0.42, ["vss", "x1"], ["rb"]), (NFET, 0.42, ["vss", "x1"], ["g3"]),
    (NFET, 0.42, ["vss", "y1"], ["rst"]), (NFET, 0.42, ["vss", "y1"], ["g1"]),
    (NFET, 0.42, ["vss", "x2"], ["x1"]), (NFET, 0.42, ["vss", "g1"], ["x2"]),
    (NFET, 0.42, ["vss", "y2"], ["y1"]), (NFET, 0.42, ["vss", "g3"], ["y2"]),
    (NFET, 0.42, ["vss", "gab"], ["az"]), (NFET, 0.42, ["vss", "ga"], ["gab"]),
    (NFET, 0.42, ["vss", "trackb"], ["track"]), (NFET, 0.42, ["vss", "gp"], ["trackb"]),
]
PFETS = [
    *[(PFET, 0.5, nets, ["gab"]) for nets in (["out", "ma"], ["ma", "out"]) * 2],
    *[(PFET, 0.5, nets, ["gab"]) for nets in (["ma", "h"], ["h", "ma"]) * 2],
    (PFET, 0.42, ["ma", "vref"], ["ga"]), (PFET, 0.42, ["mr", "vref"], ["ga"]),
    *[(PFET, 0.5, nets, ["gab"]) for nets in (["vref", "mr"], ["mr", "vref"]) * 2],
    *[(PFET, 0.5, nets, ["gab"]) for nets in (["mr", "vr"], ["vr", "mr"]) * 2],
    (PFET, 0.84, ["vdd", "p2"], ["hold"]), (PFET, 0.84, ["p2", "n2"], ["rst"]),
    (PFET, 0.84, ["vdd", "g2"], ["n2"]), (PFET, 0.84, ["vdd", "rb"], ["rst"]),
    (PFET, 0.84, ["vdd", "px1"], ["rb"]), (PFET, 0.84, ["px1", "x1"], ["g3"]),
    (PFET, 0.84, ["vdd", "py1"], ["rst"]), (PFET, 0.84, ["py1", "y1"], ["g1"]),
    (PFET, 0.84, ["vdd", "x2"], ["x1"]), (PFET, 0.84, ["vdd", "g1"], ["x2"]),
    (PFET, 0.84, ["vdd", "y2"], ["y1"]), (PFET, 0.84, ["vdd", "g3"], ["y2"]),
    (PFET, 0.84, ["vdd", "gab"], ["az"]), (PFET, 0.84, ["vdd", "ga"], ["gab"]),
    (PFET, 0.84, ["vdd", "trackb"], ["track"]), (PFET, 0.84, ["vdd", "gp"], ["trackb"]),
]

# met2 tracks above the transistors (diffusions, taps, capacitor plates) and below them (gates)
UPPER = ["n2", "p2", "g2", "rb", "x1", "px1", "y1", "py1", "x2", "g1", "y2", "g3", "gab", "ga", "trackb", "gp",
         "out", "vss", "vdd", "tap", "vref", "vp", "h", "vr", "m", "ma", "mr", "pd"]
LOWER = ["g1", "g2", "g3", "ga", "gab", "gp", "n2", "rb", "x1", "x2", "y1", "y2", "trackb", "hold", "rst", "az", "track"]
TRACK_PITCH = 0.6
DEVICE_GAP = 0.7     # diffusion to diffusion, for the implants' 0.38 um spacing

MIM_SIDE = 22.2
MIM_PITCH = MIM_SIDE + 2.0


def switches():
    cell = gdstk.Cell("switches")
    tracks = {"upper": {net: 6.5 + TRACK_PITCH * i for i, net in enumerate(UPPER)},
              "lower": {net: -5.0 - TRACK_PITCH * i for i, net in enumerate(LOWER)}}
    pins = {"upper": {}, "lower": {}}
    upper, lower = tracks["upper"], tracks["lower"]
    left = 16.0

    def connect(x, y, net, side):
        track = tracks[side][net]
        rect(cell, "met1", x - 0.1, y, x + 0.1, track)
        via_stack(cell, x, track, "met1", "met2")
        pins[side].setdefault(net, []).append(x)

    def row(x, devices):
        for model, w, nets, gates in devices:
            columns, gate_xs = mos(cell, x, 0, model, w, 0.15, len(gates))
            for column, net in zip(columns, nets):
                connect(column, w / 2, net, "upper")
            for gate, net in zip(gate_xs, gates):
                gate_pad(cell, gate, 0)
                connect(gate, GATE_CONTACT[0], net, "lower")
            x = columns[-1] + CONTACT_SPACE / 2 + DEVICE_GAP
        return x - DEVICE_GAP

    def tie(x, y, net):
        via_stack(cell, x, y, "li", "met1")
        connect(x, y, net, "upper")

    # switches in isolated p-wells, each in a guard ring of its own
    margin = 0.6
    guard_margin = 0.17 + WELL_GAP + WELL_INSIDE + WELL_OUTSIDE + 0.5 + 0.17
    edge = left + MIM_PITCH + 20
    for devices, well in ((T_SWITCH, "m"), (PEDESTAL_SWITCH, "tap")):
        x = edge + 4.5 + guard_margin + margin
        right = row(x, devices)
        box = (x - margin, -1.2, right + margin, 2.7)
        taps, n_taps, deep, outer = isolated_well(cell, *box)
        guard = substrate_ring(cell, *grow(outer, 0.5))
        tie(box[0] + 0.15, taps[3] - 0.085, well)
        tie(box[0] - 0.9, n_taps[3] - 0.085, "vdd")
        tie(box[0] - 1.75, guard[3] - 0.085, "vss")
        edge = guard[2]

    # gate drivers and the auto-zero switches
    x = edge + 1.0 + 0.17 + margin
    right = row(x, NFETS)
    box = (x - margin, -1.2, right + margin, 2.7)
    guard = substrate_ring(cell, *box)
    tie(box[0] + 0.15, guard[3] - 0.085, "vss")
    x = guard[2] + 1.0 + 0.35 + margin
    right = row(x, PFETS)
    box = (x - margin, -1.2, right + margin, 2.7)
    guard = well_ring(cell, *box)
    tie(box[0] + 0.15, guard[3] - 0.085, "vdd")

    # nets that reach both tracks
    x = guard[2] + 1.5
    for net in LOWER:
        if net in upper:
            rect(cell, "met1", x - 0.1, lower[net], x + 0.1, upper[net])
            via_stack(cell, x, lower[net], "met1", "met2")
            via_stack(cell, x, upper[net], "met1", "met2")
            pins["upper"][net].append(x)
            pins["lower"][net].append(x)
            x += TRACK_PITCH

    # capacitors: cf at the lower left, cp beside it, ch and cr in the rows above
    bottom = max(upper.values()) + 5.0

    def unit(column, line):
        return left + column * MIM_PITCH, bottom + line * MIM_PITCH

    feedback = mim_strapped(cell, *unit(0, 0), MIM_SIDE, MIM_SIDE)
    for line, columns in ((0, range(1, 5)), (1, range(6)), (2, range(6))):
        for column in columns:
            mim(cell, *unit(column, line), MIM_SIDE, MIM_SIDE)
    for line, first, last in ((0, 1, 4), (1, 0, 5), (2, 0, 5)):
        x0, y0 = unit(first, line)
        x1, _ = unit(last, line)
        rect(cell, "met4", x0 + 0.2, y0 + 8, x1 + MIM_SIDE - 0.2, y0 + 14)
    x0, y0 = unit(0, 1)
    x1, y1 = unit(5, 2)
    rect(cell, "met3", x0 - 0.2, y0 - 0.2, x1 + MIM_SIDE + 0.2, y1 + MIM_SIDE + 0.2)
    x0, y0 = unit(1, 0)
    x1, _ = unit(4, 0)
    rect(cell, "met3", x0 - 0.2, y0 - 0.2, x1 + MIM_SIDE + 0.2, y0 + MIM_PITCH)

    # plates down to the tracks
    drop = bottom - 3.0

    def plate(x, net, metal):
        via_stack(cell, x, drop, "met1", metal)
        connect(x, drop, net, "upper")

    rect(cell, "met4", feedback - 0.5, drop - 0.3, feedback + 0.5, bottom + 0.5)
    plate(feedback, "pd", "met4")
    rect(cell, "met3", left + 15, drop - 0.3, left + 17, bottom)
    plate(left + 16, "out", "met3")
    rect(cell, "met4", left + MIM_PITCH + 5, drop - 0.3, left + MIM_PITCH + 7, bottom + 0.5)
    plate(left + MIM_PITCH + 6, "vp", "met4")
    rect(cell, "met3", left + MIM_PITCH + 15, drop - 0.3, left + MIM_PITCH + 17, bottom)
    plate(left + MIM_PITCH + 16, "vss", "met3")
    for net, line, x in (("h", 1, left - 3), ("vr", 2, left - 5)):
        y = unit(0, line)[1]
        rect(cell, "met4", x - 0.5, y + 8, left + 0.5, y + 14)
        rect(cell, "met4", x - 0.5, drop - 0.3, x + 0.5, y + 14)
        plate(x, net, "met4")

    # tracks and port labels
    ports = {"vdd", "vss", "out", "pd", "h", "vr", "vref", "tap", "vp", "az", "hold", "rst", "track"}
    lowest = min(min(xs) for xs in pins["lower"].values())
    for side, start in (("upper", left - 7), ("lower", lowest - 1.5)):
        for net, xs in pins[side].items():
            y = tracks[side][net]
            low = min(xs + [start]) if net in ports else min(xs)
            rect(cell, "met2", low, y - 0.1, max(xs), y + 0.1)
            if net in ports:
                label(cell, net, "met2", start, y, 0.4)
    return cell


CELLS["switches"] = switches


# core: the switches above the ota, their shared nets joined from the ota's met3 spines to the switches' met2 tracks

SHARED = {"inn": "pd", "inp": "vp", "azp": "vr", "azn": "h", "out": "out", "vdd": "vdd", "vss": "vss"}
CORE_PORTS = ["vdd", "vss", "pd", "out", "tap", "vref", "h", "az", "hold", "rst", "track", "ib"]


def core():
    cell = gdstk.Cell("core")
    amplifier, switch = ota(), switches()
    pins = {name: {label.text: label.origin for label in part.labels} for name, part in
            (("ota", amplifier), ("switches", switch))}
    top = amplifier.bounding_box()[1][1]
    spines = max(x for x, _ in pins["ota"].values())
    (left, bottom), _ = switch.bounding_box()
    shift = (snap(spines + 4.0 - left), snap(top + 12.0 - bottom))
    cell.add(gdstk.Reference(amplifier), gdstk.Reference(switch, shift))

    for port, net in SHARED.items():
        x, y = pins["ota"][port]
        track_x, track_y = pins["switches"][net]
        track_x, track_y = track_x + shift[0], track_y + shift[1]
        rect(cell, "met3", x - 0.25, y, x + 0.25, track_y + 0.25)
        rect(cell, "met2", x - 0.1, track_y - 0.1, track_x, track_y + 0.1)
        via_stack(cell, x, track_y, "met2", "met3")

    for port in CORE_PORTS:
        if port in pins["switches"]:
            x, y = pins["switches"][port]
            label(cell, port, "met2", x + shift[0], y + shift[1], 0.2)
        else:
            label(cell, port, "met3", *pins["ota"][port])
    return cell


CELLS["core"] = core


def main():
    parser = argparse.ArgumentParser(description="Write the core's cells as GDS.")
    parser.add_argument("cells", nargs="*", help="cells to write, all by default")
    parser.add_argument("--out", default="build/layout", help="output folder")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        library = gdstk.Library()
        cell = CELLS[name]()
        library.add(cell, *cell.dependencies(True))
        library.write_gds(out / f"{name}.gds")


if __name__ == "__main__":
    main()
