import math
import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "lna_core.gds")

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

METALS = [LI, MET1, MET2, MET3, MET4]
CUTS = {  # cut between METALS[i] and METALS[i + 1]: size, space, lower and upper enclosure
    LI: (MCON, 0.17, 0.19, 0.0, 0.06),
    MET1: (VIA1, 0.15, 0.17, 0.085, 0.085),
    MET2: (VIA2, 0.2, 0.2, 0.085, 0.065),
    MET3: (VIA3, 0.2, 0.2, 0.09, 0.065),
}

GROUP = 3  # cuts per block side
SD = 0.33  # source and drain stripe between gates
STRAP_GAP = 0.4  # diffusion edge to gate strap
STRAP = 0.37
BAR = 0.8  # source and drain bars
BAR_GAP = 0.35
HEAD = 2.16  # res_high_po contact head beyond the body
RES_GAP = 0.9
SEGMENT = 50.0  # longest resistor segment
MIM_RIM = 0.6  # metal 3 beyond the MIM top plate
MIM_KEEP = 1.5  # unrelated metal 3 from a top plate


def snap(value):
    return round(value / 0.005) * 0.005


# NETLIST

def read_subckts(*paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = subckts.setdefault(words[1], {"ports": words[2:], "devices": {}})
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                params = dict(w.split("=") for w in words[1:] if "=" in w)
                plain = [w for w in words[1:] if "=" not in w]
                current["devices"][words[0].lower()] = {
                    "nets": plain[:-1], "model": plain[-1],
                    "params": {k: float(v) for k, v in params.items()}}
            elif current is not None and not head.startswith("."):
                sys.exit(f"{path}: cannot draw this line: {line}")
    return subckts


# DRAWING PRIMITIVES

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 > 0 and y1 - y0 > 0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def cuts(self, layer, x0, y0, x1, y1, size, space, blocks=True):
        """Centred array of square cuts inside a box, in blocks of GROUP by GROUP.
        Magic reads touching cuts as one contact and its resistance extraction
        joins the layers at a single point of it, so a long unbroken row would
        extract as a feed from its middle. The missing cut between blocks keeps
        each block a contact of its own."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                if blocks and ((nx > GROUP + 1 and i % (GROUP + 1) == GROUP) or (ny > GROUP + 1 and j % (GROUP + 1) == GROUP)):
                    continue
                self.rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def via(self, bottom, top, x0, y0, x1, y1):
        """Cuts and landings from one metal up to another over a box."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            cut, size, space, below, above = CUTS[METALS[level]]
            margin = max(below, above)
            self.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)
        for level in range(low, high + 1):
            self.rect(METALS[level], x0, y0, x1, y1)

    def wire(self, layer, points, width):
        """Manhattan path of rectangles, squared at every corner."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def label(self, layer, text, x, y, box):
        self.rect(PIN[layer], *box)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def place(self, other, x, y, mirror=False):
        self.cell.add(gdstk.Reference(other.cell, (snap(x), snap(y)), x_reflection=mirror))


class Placed:
    """A device drawn in its own cell, with pins in the parent's frame."""

    def __init__(self, device, x, y, mirror=False):
        self.device, self.x, self.y, self.mirror = device, snap(x), snap(y), mirror

    def box(self, name):
        x0, y0, x1, y1 = self.device.pins[name]
        if self.mirror:
            y0, y1 = -y1, -y0
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)


# DEVICES

LINK = 1.2  # metal ring links at the ends of an RF row
LINK_GAP = 0.45
FIELD_SEGMENT = 45.0  # longest segment under C2
RUN_PITCH = 0.7  # metal 2 runs above the field


class Nfet(Drawing):
    """Fingers in a row. Stripes on even places are sources. The gate strap lies
    below the diffusion and the stripes named in far cross it to the lower bar."""

    def __init__(self, name, w, l, nf, lvt=False, far="source"):
        super().__init__(name)
        finger = snap(w / nf)
        pitch = SD + l
        length = nf * pitch + SD
        self.rect(DIFF, 0, 0, length, finger)
        self.rect(NSDM, -0.125, -0.125, length + 0.125, finger + 0.125)
        if lvt:
            self.rect(LVTN, -0.18, -0.18 - STRAP_GAP - STRAP, length + 0.18, finger + 0.18)

        strap_top = -STRAP_GAP
        strap_bottom = strap_top - STRAP
        strap_mid = (strap_top + strap_bottom) / 2
        for i in range(nf):
            x = SD + i * pitch
            self.rect(POLY, x, strap_bottom, x + l, finger + 0.13)
            self.rect(LICON, x + l / 2 - 0.085, strap_mid - 0.085, x + l / 2 + 0.085, strap_mid + 0.085)
        self.rect(POLY, SD - 0.1, strap_bottom, length - SD + 0.1, strap_top)
        self.rect(NPC, SD - 0.2, strap_bottom - 0.1, length - SD + 0.2, strap_top + 0.1)
        pad = -1.0
        self.rect(LI, pad - 0.2, strap_mid - 0.085, length - SD + 0.1, strap_mid + 0.085)
        self.rect(MCON, pad - 0.085, strap_mid - 0.085, pad + 0.085, strap_mid + 0.085)
        self.rect(MET1, pad - 0.3, strap_bottom - 0.1, pad + 0.3, strap_top + 0.1)

        low_bar = strap_bottom - BAR_GAP
        high_bar = finger + BAR_GAP
        for i in range(nf + 1):
            x = i * pitch + SD / 2
            self.cuts(LICON, x - 0.085, 0.06, x + 0.085, finger - 0.06, 0.17, 0.17)
            self.rect(LI, x - 0.085, 0.0, x + 0.085, finger)
            self.cuts(MCON, x - 0.085, 0.06, x + 0.085, finger - 0.06, 0.17, 0.19)
            crosses = (i % 2 == 0) == (far == "source")
            if crosses:
                self.rect(MET1, x - 0.115, low_bar - BAR, x + 0.115, finger)
            else:
                self.rect(MET1, x - 0.115, 0.0, x + 0.115, high_bar + BAR)
        self.rect(MET1, 0, low_bar - BAR, length, low_bar)
        self.rect(MET1, 0, high_bar, length, high_bar + BAR)
        self.pins = {
            "low": (0, low_bar - BAR, length, low_bar),
            "high": (0, high_bar, length, high_bar + BAR),
            "gate": (pad - 0.3, strap_bottom - 0.1, pad + 0.3, strap_top + 0.1),
            "extent": (pad - 0.3, low_bar - BAR, length, high_bar + BAR),
        }



class RfNfet(Drawing):
    """Fingers in a row, each gate contacted at both ends of the diffusion by a
    poly strap with rows of contacts, li and metal 1 over it. The stripes rise
    to two metal 2 bars over the diffusion, sources on the low bar and drains on
    the high bar. A dummy finger at each end has its gate and both sides on the
    outer source stripe, and the links join both straps into a ring."""

    def __init__(self, name, w, l, nf, lvt=False, straps=("low", "high"), rows=3, dummies=False, links=True):
        super().__init__(name)
        finger = snap(w / nf)
        pitch = SD + l
        ends = 1 if dummies else 0
        count = nf + 2 * ends
        length = count * pitch + SD
        height = 0.16 + rows * 0.17 + (rows - 1) * 0.17
        self.rect(DIFF, 0, 0, length, finger)
        self.rect(NSDM, -0.125, -0.125, length + 0.125, finger + 0.125)

        first = SD + ends * pitch
        last = first + (nf - 1) * pitch + l
        low = (-STRAP_GAP - height, -STRAP_GAP)
        high = (finger + STRAP_GAP, finger + STRAP_GAP + height)
        bottom = low[0] if "low" in straps else -0.13
        top = high[1] if "high" in straps else finger + 0.13
        if lvt:
            self.rect(LVTN, -0.18, bottom - 0.18, length + 0.18, top + 0.18)

        # FINGERS
        for j in range(count):
            x = SD + j * pitch
            dummy = j < ends or j >= ends + nf
            if dummy:
                self.rect(POLY, x, low[0], x + l, finger + 0.13)
            else:
                self.rect(POLY, x, bottom, x + l, top)

        # GATE STRAPS
        link_left = -LINK_GAP - LINK
        link_right = length + LINK_GAP + LINK
        self.pins = {}
        for side in straps:
            y0, y1 = low if side == "low" else high
            self.rect(POLY, first, y0, last, y1)
            self.rect(NPC, first - 0.1, y0 - 0.1, last + 0.1, y1 + 0.1)
            self.cuts(LICON, first + 0.05, y0 + 0.08, last - 0.05, y1 - 0.08, 0.17, 0.17)
            self.rect(LI, first, y0, last, y1)
            self.cuts(MCON, first + 0.06, y0 + 0.06, last - 0.06, y1 - 0.06, 0.17, 0.19)
            if links:
                self.rect(MET1, link_left, y0, link_right, y1)
            else:
                self.rect(MET1, first - 1.6, y0, last, y1)
            self.pins[side + "_strap"] = (link_left if links else first - 1.6, y0, link_right if links else last, y1)

        # DUMMY GATES
        # Each dummy's poly runs down beside the strap and is tied there to the
        # outer stripe, so the dummy has all three terminals on one net.
        for j in ([0, count - 1] if dummies else []):
            x = SD + j * pitch
            stripe = SD / 2 + (0 if j == 0 else count) * pitch
            cy = (low[0] + low[1]) / 2
            self.rect(LICON, x + l / 2 - 0.085, cy - 0.085, x + l / 2 + 0.085, cy + 0.085)
            self.rect(NPC, x + l / 2 - 0.2, cy - 0.2, x + l / 2 + 0.2, cy + 0.2)
            self.rect(LI, min(stripe - 0.085, x + l / 2 - 0.085), cy - 0.165,
                      max(stripe + 0.085, x + l / 2 + 0.085), cy + 0.165)
            self.rect(LI, stripe - 0.085, cy, stripe + 0.085, finger)

        # STRIPES
        split = finger / 2
        self.pins["low_bar"] = (0, 0, length, split - 0.16)
        self.pins["high_bar"] = (0, split + 0.16, length, finger)
        for k in range(count + 1):
            x = SD / 2 + k * pitch
            source = k < ends or k > ends + nf or (k - ends) % 2 == 0
            # A stripe is one terminal in the extraction, so its cuts stay unbroken
            self.cuts(LICON, x - 0.085, 0.06, x + 0.085, finger - 0.06, 0.17, 0.17, blocks=False)
            self.rect(LI, x - 0.085, 0.0, x + 0.085, finger)
            self.cuts(MCON, x - 0.085, 0.06, x + 0.085, finger - 0.06, 0.17, 0.19, blocks=False)
            self.rect(MET1, x - 0.13, 0.0, x + 0.13, finger)
            bar = self.pins["low_bar" if source else "high_bar"]
            self.cuts(VIA1, x - 0.075, bar[1] + 0.085, x + 0.075, bar[3] - 0.085, 0.15, 0.17, blocks=False)
        self.rect(MET2, *self.pins["low_bar"])
        self.rect(MET2, *self.pins["high_bar"])

        # RING LINKS
        if links:
            y0 = low[0] if "low" in straps else 0.0
            y1 = high[1] if "high" in straps else finger
            for x0 in (link_left, length + LINK_GAP):
                self.rect(MET1, x0, y0, x0 + LINK, y1)
                self.rect(MET2, x0, y0, x0 + LINK, y1)
                self.cuts(VIA1, x0 + 0.085, y0 + 0.085, x0 + LINK - 0.085, y1 - 0.085, 0.15, 0.17)
            self.pins["left_link"] = (link_left, y0, link_left + LINK, y1)
            self.pins["right_link"] = (length + LINK_GAP, y0, link_right, y1)
        self.pins["extent"] = (link_left if links else first - 1.6, low[0] if "low" in straps else -0.13,
                               link_right if links else length, high[1] if "high" in straps else finger)
        self.length, self.finger = length, finger


class Mim(Drawing):
    """Top plate on metal 4, bottom plate on metal 3 with a rim all round."""

    def __init__(self, name, w, l):
        super().__init__(name)
        self.rect(CAPM, 0, 0, w, l)
        self.rect(MET3, -MIM_RIM, -MIM_RIM, w + MIM_RIM, l + MIM_RIM)
        self.cuts(VIA3, 0.3, 0.3, w - 0.3, l - 0.3, 0.2, 0.6)
        self.rect(MET4, 0.1, 0.1, w - 0.1, l - 0.1)
        self.pins = {
            "top": (0.1, 0.1, w - 0.1, l - 0.1),
            "bottom": (-MIM_RIM, -MIM_RIM, w + MIM_RIM, l + MIM_RIM),
            "extent": (-MIM_RIM, -MIM_RIM, w + MIM_RIM, l + MIM_RIM),
        }


class Resistor(Drawing):
    """res_high_po segments side by side, joined head to head on metal 1. An
    even count brings both ends of a resistor out at the bottom. Resistors of
    one cell share their implants."""

    def __init__(self, name, w, l, segments=1, count=1):
        super().__init__(name)
        body = l / segments
        pitch = w + RES_GAP
        slots = max(1, int((w - 0.16 + 0.51) / 0.7))
        self.pins = {}
        for k in range(segments * count):
            x = k * pitch
            self.rect(POLYRES, x, 0, x + w, body)
            self.rect(POLY, x, -HEAD, x + w, body + HEAD)
            for y0, y1 in ((-HEAD, 0), (body, body + HEAD)):
                start = x + (w - (slots * 0.19 + (slots - 1) * 0.51)) / 2
                for s in range(slots):
                    sx = start + s * 0.7
                    self.rect(LICON, sx, y0 + 0.08, sx + 0.19, y1 - 0.08)
                self.rect(LI, x, y0, x + w, y1)
                self.cuts(MCON, x + 0.05, y0 + 0.06, x + w - 0.05, y1 - 0.06, 0.17, 0.19)
                self.rect(MET1, x, y0, x + w, y1)
        for i in range(count):
            first = i * segments
            for k in range(segments - 1):
                x = (first + k) * pitch
                y0, y1 = ((body, body + HEAD) if k % 2 == 0 else (-HEAD, 0))
                self.rect(MET1, x, y0, x + pitch + w, y1)
            last = (first + segments - 1) * pitch
            end = (-HEAD, 0) if segments % 2 == 0 else (body, body + HEAD)
            self.pins[f"a{i}"] = (first * pitch, -HEAD, first * pitch + w, 0)
            self.pins[f"b{i}"] = (last, end[0], last + w, end[1])
        right = (segments * count - 1) * pitch + w
        across = max(0.2, (1.27 - w) / 2)
        self.rect(PSDM, -0.11, -HEAD - 0.11, right + 0.11, body + HEAD + 0.11)
        self.rect(NPC, -0.095, -HEAD - 0.095, right + 0.095, body + HEAD + 0.095)
        self.rect(RPM, -across, -HEAD - 0.2, right + across, body + HEAD + 0.2)
        self.pins["a"], self.pins["b"] = self.pins["a0"], self.pins["b0"]
        self.pins["extent"] = (-across, -HEAD - 0.2, right + across, body + HEAD + 0.2)


def tap(drawing, x0, y0, x1, y1):
    """Substrate tap contacted up to metal 1 over a box at least 0.6 um wide."""
    drawing.rect(TAP, x0, y0, x1, y1)
    drawing.rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    drawing.cuts(LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    drawing.rect(LI, x0, y0, x1, y1)
    drawing.cuts(MCON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
    drawing.rect(MET1, x0, y0, x1, y1)

def nfet_cell(name, device):
    w, l, nf = [device["params"][key] for key in ("w", "l", "nf")]
    return Nfet(name, w, l, int(nf), lvt=device["model"].endswith("_lvt"))


# FLOOR PLAN
# The left column holds the input capacitor and the bias decoupling, with rf_in,
# ibias and vcas on the left edge. The middle column holds the transistors above
# the gate bus, the bank switches and the bank. The right column holds the output
# tap with the bank's resistors under C2, so rf_out and tank leave on the right
# edge and the codes on the bottom edge.

EDGE = 2.0  # cell edge to the first drawn device
GAP_COLUMN = 3.0
GAP_MIM = 2.0


def params(device, *names):
    return [device["params"][name] for name in names]


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def square(x, y, half=0.4):
    return (x - half, y - half, x + half, y + half)


def mim_outer(cell):
    return cell.pins["extent"][2] - cell.pins["extent"][0]


def place_mim(top, cell, x, y):
    """Places a MIM by the lower left corner of its metal 3 rim."""
    placed = Placed(cell, x + MIM_RIM, y + MIM_RIM)
    top.place(cell, placed.x, placed.y)
    return placed


def rim_vias(top, placed, sides="nsew"):
    """A row of metal 2 to metal 3 cuts along the rim of a bottom plate."""
    x0, y0, x1, y1 = placed.box("bottom")
    if "s" in sides:
        top.cuts(VIA2, x0 + 0.6, y0 + 0.2, x1 - 0.6, y0 + 0.4, 0.2, 0.2)
    if "n" in sides:
        top.cuts(VIA2, x0 + 0.6, y1 - 0.4, x1 - 0.6, y1 - 0.2, 0.2, 0.2)
    if "w" in sides:
        top.cuts(VIA2, x0 + 0.2, y0 + 0.6, x0 + 0.4, y1 - 0.6, 0.2, 0.2)
    if "e" in sides:
        top.cuts(VIA2, x1 - 0.4, y0 + 0.6, x1 - 0.2, y1 - 0.6, 0.2, 0.2)


def build(subckts):
    core = subckts["lna_core"]["devices"]
    bank = subckts["cap_bank"]["devices"]
    top = Drawing("lna_core")
    cells = []

    def device(cell):
        cells.append(cell)
        return cell

    def mim(name, devices=core):
        w, l = params(devices[name], "w", "l")
        return device(Mim("lna_core_" + name, w, l))

    def rf_nfet(name, devices, **options):
        w, l, nf = params(devices[name], "w", "l", "nf")
        return device(RfNfet("lna_core_" + name, w, l, int(nf), lvt=devices[name]["model"].endswith("_lvt"), **options))

    # LEFT COLUMN
    cin, cf, cb = mim("xcin"), mim("xcf"), mim("xcb")
    pcin = place_mim(top, cin, EDGE, EDGE)
    pcf = place_mim(top, cf, EDGE, pcin.box("extent")[3] + GAP_MIM)
    pcb = place_mim(top, cb, EDGE, pcf.box("extent")[3] + GAP_MIM)
    # The gap beside Cf holds the ibias stack, and vcas rises past it.
    left_right = max(pcin.box("extent")[2], pcf.box("extent")[2] + 3.0)

    # TRANSISTORS
    m1 = rf_nfet("xm1", core, straps=("low",), rows=2, dummies=True, links=False)
    m3 = rf_nfet("xm3", core, straps=("low",), rows=2, dummies=True, links=False)
    m2 = rf_nfet("xm2", core, rows=2)
    x_middle = left_right + GAP_COLUMN
    row_y = EDGE + 2.4 - m1.pins["extent"][1]
    pm3 = Placed(m3, x_middle + 3.0 - m3.pins["extent"][0], row_y)
    tap_x = pm3.box("extent")[2] + 0.6
    pm1 = Placed(m1, tap_x + 0.6 + 0.6 - m1.pins["extent"][0], row_y)
    m1_top = pm1.box("extent")[3]
    tap_y = m1_top + 0.5
    pm2 = Placed(m2, pm1.x + (m1.length - m2.length) / 2, tap_y + 0.6 + 0.5 - m2.pins["extent"][1])
    for placed in (pm1, pm2, pm3):
        top.place(placed.device, placed.x, placed.y)
    middle_right = pm1.box("extent")[2] + 10.5

    # LOCAL TAPS
    tap(top, tap_x, 0.7, tap_x + 0.6, tap_y)
    tap(top, tap_x, tap_y, pm1.box("extent")[2] + 1.0, tap_y + 0.6)
    m3_low = pm3.box("low_bar")
    top.rect(MET2, m3_low[0], m3_low[1], tap_x + 0.6, m3_low[3])
    top.cuts(VIA1, tap_x + 0.1, m3_low[1] + 0.1, tap_x + 0.5, m3_low[3] - 0.1, 0.15, 0.17)

    # GATE BUS
    # M1's strap climbs to metal 4 along its whole length, and a wide metal 4
    # bus below it runs to Cin's top plate. Metal 2 and 3 stay on the strap's
    # own footprint to keep the gate's capacitance to the substrate and to
    # the source bar low.
    strap = pm1.box("low_strap")
    bus = (left_right + 1.0, EDGE - 0.4, strap[2], strap[3])
    inner = (strap[0] + 1.8, strap[2] - 0.2)
    for layer in (MET2, MET3):
        top.rect(layer, inner[0] - 0.2, strap[1], strap[2], strap[3])
    top.cuts(VIA1, inner[0], strap[1] + 0.1, inner[1], strap[3] - 0.1, 0.15, 0.17)
    top.cuts(VIA2, inner[0], strap[1] + 0.1, inner[1], strap[3] - 0.1, 0.2, 0.2)
    top.cuts(VIA3, inner[0], strap[1] + 0.1, inner[1], strap[3] - 0.1, 0.2, 0.2)
    plate = pcin.box("top")
    top.rect(MET4, plate[2] - 2.0, plate[1], bus[2], bus[3])
    top.rect(MET4, plate[2] - 2.0, bus[1], bus[2], bus[3])

    # SOURCE
    # Metal 3 and 4 cover the whole row, so the fingers far from the drop are
    # returned through a sheet and not through the source bar alone.
    low_bar = pm1.box("low_bar")
    source = (low_bar[0] + 0.2, low_bar[1], low_bar[2] - 0.2, low_bar[3])
    top.cuts(VIA2, source[0] + 0.1, source[1] + 0.1, source[2] - 0.1, source[3] - 0.1, 0.2, 0.2)
    drop_x = strap[2] + 0.6
    sheet_top = pm1.box("high_bar")[3]
    top.rect(MET3, source[0], source[1], drop_x + 3.0, sheet_top)
    top.rect(MET4, source[0], source[1] + 0.5, drop_x + 3.0, sheet_top)
    top.cuts(VIA3, source[0] + 0.1, source[1] + 0.6, drop_x + 2.9, sheet_top - 0.1, 0.2, 0.2)
    top.rect(MET3, drop_x, 0.0, drop_x + 3.0, source[3])
    top.label(MET3, "src", drop_x + 1.5, 1.0, (drop_x, 0.0, drop_x + 3.0, 1.5))

    ce = mim("xce")
    pce = place_mim(top, ce, drop_x + 3.0, EDGE)
    rim = pce.box("bottom")
    top.rect(MET3, drop_x + 2.0, rim[1], rim[0] + 0.6, rim[3])
    top.rect(MET4, bus[2] - 1.0, bus[1], pce.box("top")[0] + 1.0, bus[3])
    top.rect(MET4, pce.box("top")[0], bus[1], pce.box("top")[2], pce.box("top")[3])

    # MIRROR AND RG
    # Rg folds once above M3's drain join. Its gate end drops past the join to
    # the gate bus on metal 3.
    wg, lg = params(core["xrg"], "w", "l")
    rg = device(Resistor("lna_core_rg", wg, lg, segments=2))
    m3_high = pm3.box("high_bar")
    m3_strap = pm3.box("low_strap")
    riser = (x_middle, m3_strap[1], x_middle + 0.6, pcf.box("extent")[1] - 0.6)
    rg_x = riser[2] + 0.8 - rg.pins["extent"][0]
    prg = Placed(rg, rg_x, m3_high[3] + 1.0 + HEAD)
    top.place(rg, prg.x, prg.y)
    rg_gate = prg.box("b")
    top.via(MET1, MET3, *rg_gate)
    top.rect(MET3, rg_gate[0] - 0.15, bus[1], rg_gate[2] + 0.15, rg_gate[3])
    top.via(MET3, MET4, rg_gate[0] - 0.15, bus[1], rg_gate[2] + 0.15, bus[1] + 0.8)
    rg_bias = prg.box("a")

    top.cuts(VIA1, m3_strap[0] + 0.1, m3_strap[1] + 0.05, m3_strap[0] + 1.2, m3_strap[3] - 0.05, 0.15, 0.17)
    top.rect(MET2, riser[0], m3_strap[1], m3_strap[0] + 1.3, m3_strap[3])
    top.rect(MET2, riser[0], m3_high[1], m3_high[0] + 0.5, m3_high[3])
    top.rect(MET2, *riser)
    top.rect(MET1, riser[0], rg_bias[1], rg_bias[2], rg_bias[3])
    top.cuts(VIA1, riser[0] + 0.1, rg_bias[1] + 0.2, riser[2] - 0.1, rg_bias[3] - 0.2, 0.15, 0.17)
    bias_y = riser[3]
    top.rect(MET2, 0.0, bias_y - 0.6, riser[2], bias_y)
    top.label(MET2, "ibias", 0.5, bias_y - 0.3, (0.0, bias_y - 0.6, 1.0, bias_y))
    cf_plate = pcf.box("top")
    stack_x = cf_plate[2] + MIM_RIM + MIM_KEEP + 0.6
    top.via(MET2, MET4, stack_x - 0.4, bias_y - 0.4, stack_x + 0.4, bias_y + 0.4)
    top.rect(MET4, cf_plate[2] - 1.0, cf_plate[1], stack_x + 0.4, cf_plate[1] + 1.0)
    top.rect(MET4, stack_x - 0.4, bias_y - 0.4, stack_x + 0.4, cf_plate[1] + 1.0)

    # CASCODE GATE
    # vcas rises on metal 3 in the gap beside Cin, clear of its bottom plate,
    # and crosses to M2 on metal 4 over Rg's drop.
    link = pm2.box("left_link")
    cas_y = centre(link)[1]
    cas_x = left_right + 1.5
    top.via(MET2, MET4, link[0], cas_y - 0.8, link[2], cas_y + 0.8)
    top.rect(MET4, cas_x - 0.5, cas_y - 0.8, link[2], cas_y + 0.8)
    top.via(MET3, MET4, cas_x - 0.5, cas_y - 0.8, cas_x + 0.5, cas_y + 0.8)
    cb_plate = pcb.box("top")
    cas_top = cb_plate[1] + 1.0
    top.rect(MET3, cas_x - 0.5, cas_y - 0.8, cas_x + 0.5, cas_top)
    top.via(MET3, MET4, cas_x - 0.5, cas_top - 1.0, cas_x + 0.5, cas_top)
    top.rect(MET4, cb_plate[2] - 1.0, cas_top - 1.0, cas_x + 0.5, cas_top)
    vcas_y = pcf.box("extent")[3] + GAP_MIM / 2
    top.via(MET2, MET3, cas_x - 0.5, vcas_y - 0.4, cas_x + 0.5, vcas_y + 0.4)
    top.rect(MET2, 0.0, vcas_y - 0.3, cas_x + 0.5, vcas_y + 0.3)
    top.label(MET2, "vcas", 0.5, vcas_y, (0.0, vcas_y - 0.3, 1.0, vcas_y + 0.3))

    # CASCADE JOIN
    m1_high = pm1.box("high_bar")
    m2_low = pm2.box("low_bar")
    top.rect(MET2, m2_low[0], m1_high[1], m2_low[2], m2_low[3])

    # TANK BUS
    m2_high = pm2.box("high_bar")
    drain = (m2_high[0] + 0.2, m2_high[1], m2_high[2] - 0.2, m2_high[3])
    top.cuts(VIA2, drain[0] + 0.1, drain[1] + 0.1, drain[2] - 0.1, drain[3] - 0.1, 0.2, 0.2)
    tank_y0 = pm2.box("extent")[3] + 0.6
    tank_bus = (pm2.box("extent")[0], tank_y0, middle_right, tank_y0 + 3.0)
    top.rect(MET3, drain[0], drain[1], drain[2], tank_bus[3])
    top.rect(MET3, *tank_bus)
    top.cuts(VIA3, tank_bus[0] + 0.1, tank_bus[1] + 0.1, tank_bus[2] - 0.1, tank_bus[3] - 0.1, 0.2, 0.2)
    top.rect(MET4, *tank_bus)

    # CAP BANK
    # The bank stands above the switch row, whose sources drop to a metal 3
    # strap that runs straight into C2's bottom plate, doubled on metal 4 past
    # the tank's rise.
    units = {}
    for name, unit in bank.items():
        if unit["model"].endswith("cap_mim_m3_1") and unit["nets"][0] == "tank":
            units.setdefault(unit["nets"][1], []).append(name)
    bits = sorted(units, key=lambda net: len(units[net]))
    a = max(bank[name]["params"]["w"] for names in units.values() for name in names)
    unit = device(Mim("lna_core_unit", a, a))
    count = sum(len(names) for names in units.values())
    inner = math.ceil(math.sqrt(count))
    pattern = bank_pattern(inner, [len(units[net]) for net in bits])
    grid = inner + 2
    pitch = a + 2 * MIM_RIM + 1.2
    xb = x_middle + 2.6
    strap_vss = (xb - 1.0, tank_bus[3] + 0.7, middle_right + 6.0, tank_bus[3] + 4.7)
    switch_floor = strap_vss[3] + 0.4
    row_height = 2 * BAR + 2 * BAR_GAP + STRAP + STRAP_GAP + 5.0
    line = lambda i: (yb - MIM_RIM - 1.4 - i * 1.6, yb - MIM_RIM - 0.6 - i * 1.6)
    yb = switch_floor + row_height + 0.8 + MIM_RIM + 1.4 + len(bits) * 1.6
    capm = lambda r, c: (xb + c * pitch, yb + r * pitch)
    track = lambda c, j: xb + c * pitch + 0.85 + j * 1.3
    # The tank's circulating current runs between the bank and Ld's pin beside
    # C1, so the bridge to C1 is a unit tall. It passes where one dummy of the
    # ring's right column is left out, and a bare metal 3 plate keeps the ring
    # closed there.
    c1_low = EDGE + params(core["xc2"], "w")[0] + 2 * MIM_RIM + 3.0 + MIM_RIM
    c1_high = c1_low + params(core["xc1"], "w")[0]
    last = grid - 1
    rows = [r for r in range(1, last) if capm(r, last)[1] - 1.0 >= c1_low + 0.5
            and capm(r, last)[1] + a + 1.0 <= c1_high - 0.5]
    if not rows:
        sys.exit("layout: no row of the bank faces C1 for the tank bridge")
    bridge_row = max(rows)
    reach = {}
    for r in range(grid):
        for c in range(grid):
            x, y = capm(r, c)
            if (r, c) == (bridge_row, last):
                top.rect(MET3, x - MIM_RIM, y - MIM_RIM, x + a + MIM_RIM, y + a + MIM_RIM)
            else:
                top.place(unit, x, y)
            ring = r in (0, grid - 1) or c in (0, grid - 1)
            slot = None if ring else pattern[r - 1][c - 1]
            if slot is None or slot < 0:
                if (r, c) != (bridge_row, last):
                    top.rect(VIA3, x + 0.3, y - 0.45, x + 0.5, y - 0.25)
                    if ring:
                        top.rect(MET4, x + 0.1, y - 0.55, x + 1.0, y + 1.0)
                j = 0 if ring else None
            else:
                j = 1 + slot
            if j is not None:
                tx = track(c, j)
                top.rect(VIA2, tx - 0.1, y - 0.45, tx + 0.1, y - 0.25)
                reach[(c, j)] = max(reach.get((c, j), -1e9), y - 0.2)
    sheet_low = capm(1, 1)
    sheet_high = capm(grid - 2, grid - 2)
    sheet = (sheet_low[0] - MIM_RIM, sheet_low[1] - MIM_RIM, sheet_high[0] + a + MIM_RIM, sheet_high[1] + a + MIM_RIM)
    top.rect(MET4, *sheet)
    array_right = capm(0, grid - 1)[0] + a + MIM_RIM
    array_top = capm(grid - 1, 0)[1] + a + MIM_RIM
    lines_right = middle_right + 1.0
    for (c, j), y_top in reach.items():
        tx = track(c, j)
        y0, y1 = line(j)
        top.rect(MET2, tx - 0.25, y0, tx + 0.25, y_top)
        top.via(MET1, MET2, tx - 0.25, y0, tx + 0.25, y1)
    for i in range(len(bits) + 1):
        y0, y1 = line(i)
        top.rect(MET1, xb - 1.0, y0, lines_right, y1)

    # TANK RISE
    # The tank bus climbs to the bank's sheet on metal 4 past the switch row.
    spine = (xb - 0.6, tank_bus[1], xb + 2.4, yb - MIM_RIM - 1.1)
    top.rect(MET4, *spine)
    top.rect(MET4, spine[0], tank_bus[1], tank_bus[2], tank_bus[3])
    entry_x = capm(0, 0)[0] + a + 2 * MIM_RIM
    top.rect(MET4, spine[0], spine[3] - 1.0, entry_x + 0.3, spine[3])
    top.rect(MET4, entry_x - 0.3, spine[3] - 1.0, entry_x + 0.3, sheet[1] + 1.0)
    top.rect(MET4, entry_x - 0.3, sheet[1], sheet[0] + 1.0, sheet[1] + 1.0)

    # SWITCHES
    switches = [name for name in sorted(bank) if bank[name]["model"].startswith("sky130_fd_pr__nfet")]
    by_drain = {bank[name]["nets"][0]: name for name in switches}
    gaps = [capm(0, c)[0] + a + 1.2 for c in range(grid - 1)]
    row_top = line(len(bits))[0] - 0.8
    placed_switches = []
    left = spine[2] + 2.0
    for k, net in enumerate(bits):
        name = by_drain[net]
        cell = device(nfet_cell("lna_core_" + name, bank[name]))
        finger = snap(bank[name]["params"]["w"] / bank[name]["params"]["nf"])
        stub_x = next((g for g in gaps if g - 0.5 >= left), left + 0.5)
        gaps = [g for g in gaps if g > stub_x]
        ps = Placed(cell, stub_x - 0.5, row_top - finger - BAR_GAP - BAR)
        top.place(cell, ps.x, ps.y)
        placed_switches.append((name, net, ps, stub_x))
        left = ps.box("low")[2] + 1.5
        y0, y1 = line(1 + k)
        bar = ps.box("high")
        top.rect(MET2, stub_x - 0.25, bar[1], stub_x + 0.25, y1)
        top.via(MET1, MET2, stub_x - 0.25, bar[1], stub_x + 0.25, bar[3])
        top.via(MET1, MET2, stub_x - 0.25, y0, stub_x + 0.25, y1)
    row_right = max(ps.box("low")[2] for _, _, ps, _ in placed_switches)
    if row_right > middle_right:
        sys.exit(f"layout: the switch row runs past the middle column ({row_right:.1f} > {middle_right:.1f})")
    top.rect(MET3, *strap_vss)
    for _, _, ps, _ in placed_switches:
        bar = ps.box("low")
        top.via(MET1, MET3, bar[0] + 0.3, bar[1], bar[2] - 0.3, bar[3])
        top.rect(MET3, bar[0] + 0.3, strap_vss[1], bar[2] - 0.3, bar[3])
    switch_tap = (spine[2] + 0.6, strap_vss[1] + 0.2, row_right, strap_vss[1] + 0.8)
    tap(top, *switch_tap)
    for k in range(int((switch_tap[2] - switch_tap[0] - 0.6) / 6.0) + 1):
        top.via(MET1, MET3, switch_tap[0] + 6.0 * k, switch_tap[1], switch_tap[0] + 6.0 * k + 0.6, switch_tap[3])

    # SWITCH GATES
    # Each gate line crosses the switches to its right on metal 2 over the
    # diffusion, the line of the rightmost switch lowest, so no drop crosses a line.
    channel_x = middle_right + 0.9
    channel = lambda i: (channel_x + i * 0.9, channel_x + i * 0.9 + 0.5)
    gate_lines = {}
    for k, (name, net, ps, _) in enumerate(placed_switches):
        pad = ps.box("gate")
        gate = bank[name]["nets"][1]
        y = ps.box("low")[3] + BAR_GAP + STRAP + STRAP_GAP + 0.6 + (len(placed_switches) - 1 - k) * 0.9
        px = centre(pad)[0]
        top.via(MET1, MET2, *pad)
        top.rect(MET2, px - 0.3, pad[1], px + 0.3, y + 0.5)
        gate_lines[gate] = (px - 0.3, y, y + 0.5)

    # OUTPUT TAP
    c2, c1, bias_cap, cfix = mim("xc2"), mim("xc1"), mim("xbias_cap", bank), mim("xcfix")
    tracks = 10
    c2_x = channel(tracks - 1)[1] + 1.0
    pc2 = place_mim(top, c2, c2_x, EDGE)
    width = pc2.box("extent")[2] + EDGE
    pc1 = place_mim(top, c1, width - EDGE - mim_outer(c1), pc2.box("extent")[3] + 3.0)
    c1_rim = pc1.box("bottom")
    # C1 carries the tank's circulating current into C2, so its tab to C2's top
    # plate is wide and holds an array of cuts.
    tab = (c1_rim[0] + 2.0, c1_rim[1] - 1.9, c1_rim[0] + 16.0, c1_rim[1] + 0.1)
    top.rect(MET3, *tab)
    top.cuts(VIA3, tab[0] + 0.2, tab[1] + 0.2, tab[2] - 0.2, c1_rim[1] + 0.2, 0.2, 0.2)
    c2_plate = pc2.box("top")
    top.rect(MET4, tab[0], c2_plate[3] - 1.0, tab[2], c1_rim[1] + 0.3)
    top.rect(MET4, c2_plate[2] - 1.0, c2_plate[1] + 10.0, width, c2_plate[1] + 14.0)
    top.label(MET4, "rf_out", width - 0.5, c2_plate[1] + 12.0, (width - 1.0, c2_plate[1] + 10.0, width, c2_plate[1] + 14.0))
    c2_rim = pc2.box("bottom")
    top.rect(MET3, c2_rim[2] - 1.0, c2_rim[1] + 20.0, width, c2_rim[1] + 24.0)
    top.label(MET3, "vss", width - 0.5, c2_rim[1] + 22.0, (width - 1.0, c2_rim[1] + 20.0, width, c2_rim[1] + 24.0))
    top.rect(MET3, c2_rim[2] - 8.0, 0.0, c2_rim[2] - 2.0, c2_rim[1] + 1.0)
    top.label(MET3, "vss", c2_rim[2] - 5.0, 0.5, (c2_rim[2] - 8.0, 0.0, c2_rim[2] - 2.0, 1.0))
    top.rect(MET3, strap_vss[0], strap_vss[1], c2_rim[0] + 1.0, strap_vss[3])
    doubled = (spine[2] + 0.6, strap_vss[1], c2_rim[0] - 0.6, strap_vss[3])
    top.rect(MET4, *doubled)
    top.cuts(VIA3, doubled[0] + 0.1, doubled[1] + 0.1, doubled[2] - 0.1, doubled[3] - 0.1, 0.2, 0.2)

    # TANK
    c1_plate = pc1.box("top")
    top.rect(MET4, c1_plate[2] - 1.0, c1_plate[3] - 4.0, width, c1_plate[3] - 1.0)
    top.label(MET4, "tank", width - 0.5, c1_plate[3] - 2.5, (width - 1.0, c1_plate[3] - 4.0, width, c1_plate[3] - 1.0))
    gap_x, gap_y = capm(bridge_row, last)
    bridge = (sheet[2] - 1.0, gap_y - 1.0, c1_plate[0] + 1.0, gap_y + a + 1.0)
    top.rect(MET4, *bridge)
    lower = (gap_x + a + MIM_RIM + 0.5, bridge[1], channel_x - 0.5, bridge[3])
    top.rect(MET3, *lower)
    top.cuts(VIA3, lower[0] + 0.1, lower[1] + 0.1, lower[2] - 0.1, lower[3] - 0.1, 0.2, 0.2)

    # The off-bias capacitor stands under the bridge, or over it where C2 leaves
    # no room below.
    bias_y = min(pc1.box("extent")[1], bridge[1] - 1.0 - mim_outer(bias_cap))
    bias_below = bias_y >= pc2.box("extent")[3] + 1.2
    if not bias_below:
        bias_y = bridge[3] + 2.0
    pbias = place_mim(top, bias_cap, pc1.box("extent")[0] - GAP_MIM - mim_outer(bias_cap), bias_y)
    pcfix = place_mim(top, cfix, channel_x, strap_vss[1] - 1.5 - mim_outer(cfix))
    fix_rim = pcfix.box("bottom")
    top.rect(MET3, fix_rim[0], fix_rim[3] - 0.1, fix_rim[0] + 2.0, strap_vss[1] + 0.1)
    top.rect(MET4, tank_bus[2] - 1.0, tank_bus[1], pcfix.box("top")[0] + 1.0, tank_bus[3])
    top.rect(MET4, pcfix.box("top")[0], tank_bus[1], pcfix.box("top")[2], pcfix.box("top")[3])

    # RESISTOR FIELD
    # The bank's resistors lie under C2, whose bottom plate shields them. The
    # gate resistors run up from their code pins on the bottom edge; every other
    # end is at the top, where the off-bias ends share a metal 1 strip and the
    # rest leave on metal 2 runs, stacked in the order of their ends, to the
    # channel beside C2.
    resistors = [name for name in sorted(bank) if bank[name]["model"].endswith("res_high_po")]
    ends = lambda name: bank[name]["nets"][:2]
    gate_resistors = sorted((name for name in resistors if ends(name)[0].startswith("code")), key=lambda n: ends(n)[0])
    supply = [name for name in resistors if "vdd" in ends(name)]
    others = [name for name in resistors if name not in gate_resistors and name not in supply]
    capm_c2 = pc2.box("bottom")[0] + MIM_RIM
    head_top = pc2.box("top")[3] - 0.2 - HEAD - 1.5 - 11 * RUN_PITCH
    field = []
    x = capm_c2 + 0.8
    for name in gate_resistors + others + supply:
        w, l = params(bank[name], "w", "l")
        segments = max(1, math.ceil(l / FIELD_SEGMENT))
        odd = name in gate_resistors
        if (segments % 2 == 1) != odd:
            segments += 1
        cell = device(Resistor("lna_core_" + name, w, l, segments=segments))
        body = l / segments
        pr = Placed(cell, x, head_top - body if odd else head_top, mirror=not odd)
        top.place(cell, pr.x, pr.y, mirror=not odd)
        field.append((name, pr))
        x += segments * (w + RES_GAP)
    if x > pc2.box("top")[2] - 0.5:
        sys.exit("layout: the resistor field is wider than C2")

    heads = []
    for name, pr in field:
        for pin, net in zip(("a", "b"), ends(name)):
            heads.append((pr.box(pin), net))
    strip_y = (head_top + HEAD + 0.3, head_top + HEAD + 0.8)
    offbias = [box for box, net in heads if net == "off_bias"]
    for box in offbias:
        top.rect(MET1, box[0], box[3] - 0.5, box[2], strip_y[1])
    top.rect(MET1, min(b[0] for b in offbias), strip_y[0], max(b[2] for b in offbias), strip_y[1])

    runs = []
    for box, net in heads:
        hx = centre(box)[0]
        if net.startswith("code"):
            top.rect(MET1, box[0], 1.2, box[2], box[1] + 0.5)
            top.via(MET1, MET2, hx - 0.3, 1.2, hx + 0.3, 2.0)
            top.rect(MET2, hx - 0.3, 0.0, hx + 0.3, 2.0)
            top.label(MET2, net, hx, 0.5, (hx - 0.3, 0.0, hx + 0.3, 1.0))
        elif net != "off_bias":
            runs.append((hx, net, box))
    runs.append((min(b[0] for b in offbias) + 0.2, "off_bias", None))
    runs.sort()
    run_y = lambda i: (strip_y[1] + 0.35 + i * RUN_PITCH, strip_y[1] + 0.7 + i * RUN_PITCH)
    vdd_run = next(i for i, run in enumerate(runs) if run[1] == "vdd")
    if vdd_run != len(runs) - 1:
        sys.exit("layout: the supply resistor must stand rightmost in the field")
    if run_y(len(runs) - 1)[1] > pc2.box("top")[3] - 0.2:
        sys.exit("layout: the field's runs do not fit under C2")
    order = ["vss", "off_bias"] + sorted(gate_lines) + sorted(net for net in bits)
    track_of = {net: channel(i) for i, net in enumerate(order)}
    for i, (hx, net, box) in enumerate(runs):
        y0, y1 = run_y(i)
        if box is not None:
            top.via(MET1, MET2, hx - 0.2, box[3] - 0.6, hx + 0.2, box[3])
        else:
            top.via(MET1, MET2, hx - 0.2, strip_y[0], hx + 0.2, strip_y[1])
        top.rect(MET2, hx - 0.2, min(box[3] - 0.6, y0) if box else strip_y[0], hx + 0.2, y1)
        if net == "vdd":
            top.rect(MET2, hx - 0.2, y0, width, y1)
            top.label(MET2, "vdd", width - 0.5, (y0 + y1) / 2, (width - 1.0, y0, width, y1))
            runs[i] = (hx, net, (hx, y0, width, y1))
            continue
        t0, t1 = track_of[net]
        top.rect(MET2, t0, y0, hx + 0.2, y1)
        top.via(MET2, MET3, t0, y0 - 0.05, t1, y1 + 0.05)
        runs[i] = (hx, net, (t0, y0, t1, y1))

    # CHANNEL
    for hx, net, box in runs:
        if net == "vdd":
            continue
        t0, y0, t1, y1 = box
        if net == "vss":
            top.rect(MET3, t0, strap_vss[1], t1, y1)
            y0, y1 = line(0)
            top.rect(MET3, t0, y0, t1, box[3])
            top.via(MET1, MET3, t0, y0, t1, y1)
        elif net == "off_bias":
            plate = pbias.box("top")
            below = pbias.box("bottom")[1] - 0.5
            top.rect(MET3, t0, y0, t1, below)
            top.via(MET3, MET4, t0, below - 0.8, t1, below)
            top.rect(MET4, t0, below - 0.8, t1, plate[1] + 1.0)
            top.rect(MET4, t0, plate[1], plate[0] + 1.0, plate[1] + 1.0)
        elif net in gate_lines:
            gx, g0, g1 = gate_lines[net]
            top.rect(MET3, t0, g0, t1, y1)
            top.via(MET2, MET3, t0, g0, t1, g1)
            top.rect(MET2, gx, g0, t1, g1)
        else:
            k = bits.index(net)
            b0, b1 = line(1 + k)
            top.rect(MET3, t0, b0, t1, y1)
            top.via(MET1, MET3, t0, b0, t1, b1)
            top.rect(MET1, lines_right - 1.0, b0, t1, b1)
    top.rect(MET1, lines_right - 1.0, line(0)[0], track_of["vss"][1], line(0)[1])

    # LOAD RESISTOR
    # Rd stands above the bank, its tank ends dropping to the sheet on metal 4
    # between two dummy units and its supply ends on the top edge.
    rd_names = sorted(name for name in core if name.startswith("xrd"))
    wd, ld = params(core[rd_names[0]], "w", "l")
    rd = device(Resistor("lna_core_rd", wd, ld, count=len(rd_names)))
    column = grid // 2 - 1
    gap_x = capm(0, column)[0] + a + MIM_RIM + 0.6
    prd = Placed(rd, gap_x - (rd.pins["extent"][2] - rd.pins["extent"][0]) / 2 - rd.pins["extent"][0],
                 array_top + 0.8 + HEAD + ld, mirror=True)
    top.place(rd, prd.x, prd.y, mirror=True)
    tank_heads = [prd.box(f"b{i}") for i in range(len(rd_names))]
    for box in tank_heads:
        top.via(MET1, MET4, *box)
    top.rect(MET4, tank_heads[0][0], tank_heads[0][1], tank_heads[-1][2], tank_heads[0][3])
    top.rect(MET4, gap_x - 0.3, sheet[3] - 1.0, gap_x + 0.3, tank_heads[0][3])
    supply_heads = [prd.box(f"a{i}") for i in range(len(rd_names))]
    height = max(supply_heads[0][3] + 0.6 + EDGE, pcb.box("extent")[3] + EDGE, pc1.box("extent")[3] + EDGE,
                 pbias.box("extent")[3] + EDGE)
    vdd_bar = (supply_heads[0][0], supply_heads[0][1], supply_heads[-1][2], supply_heads[0][3])
    top.rect(MET1, *vdd_bar)
    top.via(MET1, MET2, *vdd_bar)
    top.rect(MET2, vdd_bar[0], vdd_bar[1], vdd_bar[2], height)
    top.label(MET2, "vdd", centre(vdd_bar)[0], height - 0.5, (vdd_bar[0], height - 1.0, vdd_bar[2], height))
    supply_run = next(box for hx, net, box in runs if net == "vdd")
    top.rect(MET2, vdd_bar[0], height - 2.2, width - 1.0, height - 1.4)
    top.rect(MET2, width - 1.8, supply_run[1], width - 1.0, height - 1.4)

    # LEFT EDGE
    cin_rim = pcin.box("bottom")
    top.rect(MET3, 0.0, cin_rim[1] + 16.0, cin_rim[0] + 0.6, cin_rim[1] + 24.0)
    top.label(MET3, "rf_in", 0.5, cin_rim[1] + 20.0, (0.0, cin_rim[1] + 16.0, 1.0, cin_rim[1] + 24.0))
    for placed in (pcf, pcb):
        rim = placed.box("bottom")
        top.rect(MET3, 0.0, rim[1] + 10.0, rim[0] + 0.6, rim[1] + 14.0)
        top.label(MET3, "vss", 0.5, rim[1] + 12.0, (0.0, rim[1] + 10.0, 1.0, rim[1] + 14.0))

    # LEFT COLUMN RETURN
    # Cf and Cb share their bottom plates, and Cb's joins the top row of the
    # bank's dummy ring. The ring's rims are bridged into one metal 3 frame
    # whose top right corner reaches the off-bias capacitor's plate, which a
    # wide strap joins to C2's.
    cf_rim, cb_rim = pcf.box("bottom"), pcb.box("bottom")
    top.rect(MET3, cf_rim[0] + 3.0, cf_rim[3] - 0.6, cf_rim[2] - 3.0, cb_rim[1] + 0.6)
    ring_box = lambda r, c: (capm(r, c)[0] - MIM_RIM, capm(r, c)[1] - MIM_RIM,
                             capm(r, c)[0] + a + MIM_RIM, capm(r, c)[1] + a + MIM_RIM)
    top_row = ring_box(grid - 1, 0)
    join = (max(cb_rim[1], top_row[1]), min(cb_rim[3], top_row[3]))
    if join[1] - join[0] < 4.0:
        sys.exit("layout: Cb's plate does not reach the top row of the dummy ring")
    top.rect(MET3, cb_rim[2] - 0.6, join[0], top_row[0] + 0.6, join[1])
    last = grid - 1
    for k in range(last):
        for r, c, right in ((0, k, True), (last, k, True), (k, 0, False), (k, last, False)):
            here = ring_box(r, c)
            there = ring_box(r, c + 1) if right else ring_box(r + 1, c)
            if right:
                top.rect(MET3, here[2] - 0.1, here[1], there[0] + 0.1, here[3])
            else:
                top.rect(MET3, here[0], here[3] - 0.1, here[2], there[1] + 0.1)

    # BIAS CAPACITOR RETURN
    bias_rim = pbias.box("bottom")
    side = ring_box(bridge_row - 1 if bias_below else bridge_row + 1, last)
    level = (max(side[1], bias_rim[1] + 0.6), min(side[3], bias_rim[3] - 0.6))
    if level[1] - level[0] < 4.0:
        sys.exit("layout: the dummy ring does not face the off-bias capacitor")
    top.rect(MET3, side[2] - 0.6, level[0], bias_rim[0] + 0.6, level[1])
    c2_bottom = pc2.box("bottom")
    top.rect(MET3, c2_bottom[0] + 1.0, c2_bottom[3] - 0.6,
             min(bias_rim[2], pc1.box("bottom")[0] - 1.5), bias_rim[1] + 0.6)

    # SUBSTRATE RING
    # A closed ring of substrate taps round the cell, returned to C2's bottom
    # plate on its own via stack.
    ring = 0.6
    inside = (0.1 + ring, height - 0.1 - ring)
    for box in ((0.1, 0.1, width - 0.1, 0.1 + ring), (0.1, height - 0.1 - ring, width - 0.1, height - 0.1),
                (0.1, inside[0], 0.1 + ring, inside[1]), (width - 0.1 - ring, inside[0], width - 0.1, inside[1])):
        tap(top, *box)
    top.via(MET1, MET3, c2_rim[2] - 7.0, 0.1, c2_rim[2] - 3.0, 0.1 + ring)
    return top, cells


def bank_pattern(size, counts):
    """Places the bits of the bank on a square, smallest bit in the middle and
    each bit spread evenly about the centre; -1 marks a dummy."""
    if size == 4 and counts == [1, 2, 4, 8]:
        return [[2, 3, 3, 2],
                [3, 0, 1, 3],
                [3, 1, -1, 3],
                [2, 3, 3, 2]]
    cells = sorted(((r, c) for r in range(size) for c in range(size)),
                   key=lambda rc: ((rc[0] - (size - 1) / 2) ** 2 + (rc[1] - (size - 1) / 2) ** 2, rc))
    pattern = [[-1] * size for _ in range(size)]
    position = 0
    for bit, count in enumerate(counts):
        for _ in range(count):
            r, c = cells[position]
            pattern[r][c] = bit
            position += 1
    return pattern


def main():
    subckts = read_subckts(os.path.join(ROOT, "circuits", "lna_core.spice"),
                           os.path.join(ROOT, "circuits", "cap_bank.spice"))
    top, cells = build(subckts)
    library = gdstk.Library("lna_core", unit=1e-6, precision=5e-9)
    library.add(top.cell, *[cell.cell for cell in cells])
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    library.write_gds(GDS)


if __name__ == "__main__":
    main()
