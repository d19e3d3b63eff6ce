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

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Centred array of square cuts inside a box."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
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


# FLOOR PLAN

def params(device, *names):
    return [device["params"][name] for name in names]


def nfet_cell(name, device):
    w, l, nf = params(device, "w", "l", "nf")
    return Nfet(name, w, l, int(nf), lvt=device["model"].endswith("_lvt"))


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def square(x, y, half=0.4):
    return (x - half, y - half, x + half, y + half)


def build(subckts):
    core = subckts["lna_core"]["devices"]
    bank = subckts["cap_bank"]["devices"]
    top = Drawing("lna_core")
    cells = []

    def device(cell):
        cells.append(cell)
        return cell

    def mim(name):
        w, l = params(core[name], "w", "l")
        return device(Mim("lna_core_" + name, w, l))

    # TRANSISTORS
    m1 = device(nfet_cell("lna_core_m1", core["xm1"]))
    m3 = device(nfet_cell("lna_core_m3", core["xm3"]))
    w2, l2, nf2 = params(core["xm2"], "w", "l", "nf")
    m2 = device(Nfet("lna_core_m2", w2, l2, int(nf2), lvt=core["xm2"]["model"].endswith("_lvt"), far="drain"))
    f1 = snap(core["xm1"]["params"]["w"] / core["xm1"]["params"]["nf"])
    f2 = snap(w2 / nf2)
    x1, y1 = 0.0, 0.0
    pm1 = Placed(m1, x1, y1)
    pm3 = Placed(m3, x1 - 2.5 - m3.pins["low"][2], y1)
    pm2 = Placed(m2, x1, y1 + f1 + f2 + 1.5, mirror=True)
    for placed in (pm1, pm2, pm3):
        top.place(placed.device, placed.x, placed.y, placed.mirror)
    x3 = pm3.x
    right = max(pm1.box("low")[2], pm2.box("low")[2])

    # SUBSTRATE TAPS
    low = pm1.box("low")[1]
    tap_bottom = (x3 - 0.3, low - 1.2, right + 1.6, low - 0.6)
    tank_bar = pm2.box("low")
    tap_top = (x1 - 2.0, tank_bar[3] + 0.6, right + 1.6, tank_bar[3] + 1.2)
    tap_right = (right + 1.0, tap_bottom[3], right + 1.6, tap_top[1])
    for box in (tap_bottom, tap_top, tap_right):
        tap(top, *box)
    m3_low = pm3.box("low")
    top.rect(MET1, m3_low[0], tap_bottom[3], m3_low[2], m3_low[3])

    # BIAS MIRROR AND RG
    ibias_x = pm3.box("gate")
    m3_high = pm3.box("high")
    wg, lg = params(core["xrg"], "w", "l")
    rg = device(Resistor("lna_core_rg", wg, lg))
    gate_y = tap_bottom[1] - 1.5
    prg = Placed(rg, ibias_x[0] - 2.0 - rg.pins["extent"][2], gate_y + HEAD / 2)
    top.place(rg, prg.x, prg.y)
    rg_top = prg.box("b")
    ibias_top = max(rg_top[3], m3_high[3])
    top.rect(MET1, ibias_x[0], ibias_x[1], ibias_x[2], ibias_top)
    top.rect(MET1, ibias_x[0], m3_high[1], m3_high[0] + 0.3, m3_high[3])
    top.rect(MET1, rg_top[0], rg_top[1], ibias_x[2], rg_top[3])
    top.label(MET1, "ibias", *centre(m3_high), m3_high)

    # GATE
    gate_pad = pm1.box("gate")
    gx = centre(gate_pad)[0]
    top.via(MET1, MET2, *gate_pad)
    top.wire(MET2, [(gx, centre(gate_pad)[1]), (gx, gate_y)], 0.6)
    top.via(MET2, MET4, *square(gx, gate_y))
    rg_bottom = prg.box("a")
    rg_land = (rg_bottom[0], gate_y - 0.4, rg_bottom[2] + 1.2, gate_y + 0.4)
    top.rect(MET1, *rg_land)
    top.via(MET1, MET4, rg_bottom[2] + 0.4, gate_y - 0.4, rg_bottom[2] + 1.2, gate_y + 0.4)

    # INPUT CAPACITORS
    cin = mim("xcin")
    ce = mim("xce")
    cin_side = cin.pins["bottom"][2] - MIM_RIM
    ce_side = ce.pins["bottom"][2] - MIM_RIM
    capm_top = gate_y - 0.4 - MIM_KEEP - 0.1
    ce_x = max(pm1.box("low")[0] + 3.0, gx + 3.0)
    pce = Placed(ce, ce_x, capm_top - ce_side)
    pcin = Placed(cin, ce_x - 2.5 - cin_side, capm_top - cin_side)
    for placed in (pcin, pce):
        top.place(placed.device, placed.x, placed.y)
    plate = capm_top - 1.0
    rg_x = rg_bottom[2] + 0.8
    top.rect(MET4, rg_x - 0.4, plate, rg_x + 0.4, gate_y + 0.4)
    top.rect(MET4, gx - 0.4, plate, gx + 0.4, gate_y + 0.4)
    top.rect(MET4, pcin.box("top")[2] - 1.0, plate, pce.box("top")[0] + 1.0, plate + 0.8)
    rim = pcin.box("bottom")
    top.label(MET3, "rf_in", rim[0] + 0.3, (rim[1] + rim[3]) / 2, (rim[0], rim[1] + 1, rim[0] + MIM_RIM, rim[3] - 1))

    # SOURCE
    src_bar = pm1.box("low")
    sx = centre(pce.box("top"))[0]
    top.via(MET1, MET2, sx - 0.4, src_bar[1], sx + 0.4, src_bar[3])
    rim = pce.box("bottom")
    via_y = capm_top + 0.35
    top.wire(MET2, [(sx, src_bar[1]), (sx, via_y)], 0.8)
    top.via(MET2, MET3, sx - 0.4, via_y - 0.2, sx + 0.4, via_y + 0.2)
    top.rect(MET3, sx - 0.4, capm_top, sx + 0.4, via_y + 0.25)
    top.label(MET1, "src", *centre(src_bar), src_bar)

    # CASCODE GATE AND BIAS CAPACITORS
    cb = mim("xcb")
    cf = mim("xcf")
    column = max(cb.pins["bottom"][2], cf.pins["bottom"][2]) - MIM_RIM
    channel_x = min(pcin.box("extent")[0], prg.box("extent")[0]) - MIM_KEEP - 0.4
    column_x = channel_x - 0.4 - MIM_KEEP - column
    pcb = Placed(cb, column_x, pcin.y)
    pcf = Placed(cf, column_x, pcb.box("bottom")[3] + 1.5 + MIM_RIM)
    for placed in (pcb, pcf):
        top.place(placed.device, placed.x, placed.y)
    top.rect(MET3, column_x - MIM_RIM, pcb.box("bottom")[3], column_x + column + MIM_RIM, pcf.box("bottom")[1])

    cas_pad = pm2.box("gate")
    cas_y = centre(cas_pad)[1]
    cas_low = pcb.y + (pcb.box("top")[3] - pcb.y) / 2
    top.via(MET1, MET2, *cas_pad)
    top.wire(MET2, [(centre(cas_pad)[0], cas_y), (channel_x, cas_y), (channel_x, cas_low)], 0.6)
    top.via(MET2, MET4, *square(channel_x, cas_low))
    top.rect(MET4, pcb.box("top")[2] - 1.0, cas_low - 0.4, channel_x + 0.4, cas_low + 0.4)
    top.label(MET2, "vcas", channel_x, cas_y, square(channel_x, cas_y, 0.3))

    bias_y = min(centre(rg_top)[1], pcf.box("top")[3] - 1.0)
    if bias_y < cas_y + 1.5:
        sys.exit("layout: the ibias and vcas taps to Cf and Cb collide; move Cf up")
    top.wire(MET1, [(ibias_x[0], rg_top[3] - 0.4), (ibias_x[0], bias_y), (channel_x, bias_y)], 0.8)
    top.via(MET1, MET4, *square(channel_x, bias_y))
    top.rect(MET4, pcf.box("top")[2] - 1.0, bias_y - 0.4, channel_x + 0.4, bias_y + 0.4)

    # TANK
    band = (x1, tank_bar[1], 0.0, tank_bar[1] + 3.0)
    for k in range(int((tank_bar[2] - tank_bar[0] - 0.8) / 4.0) + 1):
        top.via(MET1, MET4, tank_bar[0] + 4.0 * k, tank_bar[1], tank_bar[0] + 4.0 * k + 0.8, tank_bar[3])
    rd_names = sorted(name for name in core if name.startswith("xrd"))
    wd, ld = params(core[rd_names[0]], "w", "l")
    rd = device(Resistor("lna_core_rd", wd, ld, count=len(rd_names)))
    prd = Placed(rd, tap_right[2] + 2.0 - rd.pins["extent"][0], band[1] + 0.4, mirror=True)
    top.place(rd, prd.x, prd.y, mirror=True)
    heads = [prd.box(f"b{i}") for i in range(len(rd_names))]
    for i in range(len(rd_names)):
        top.via(MET1, MET4, *prd.box(f"a{i}"))
    vdd_join = (heads[0][0], heads[0][1], heads[-1][2], heads[0][3])
    top.rect(MET1, *vdd_join)
    top.label(MET1, "vdd", *centre(vdd_join), vdd_join)

    cfix = mim("xcfix")
    c1 = mim("xc1")
    c2 = mim("xc2")
    tank_capm = band[1] - 1.5
    side = lambda cell: cell.pins["bottom"][2] - MIM_RIM
    pcfix = Placed(cfix, prd.box("extent")[2] + 3.0, tank_capm - side(cfix))
    pc1 = Placed(c1, pcfix.x + side(cfix) + 2.5, tank_capm - side(c1))
    pc2 = Placed(c2, pc1.x + side(c1) + 3.3, tank_capm - side(c2))
    for placed in (pcfix, pc1, pc2):
        top.place(placed.device, placed.x, placed.y)
    for placed in (pcfix, pc1):
        plate = placed.box("top")
        top.rect(MET4, plate[0], plate[3] - 0.5, plate[2], band[3])

    c1_right = pc1.x + side(c1)
    tab = (c1_right + MIM_RIM, pc1.y + 1.0, c1_right + MIM_RIM + 1.2, pc1.y + 3.0)
    top.rect(MET3, tab[0] - 0.1, tab[1], tab[2], tab[3])
    top.via(MET3, MET4, c1_right + 0.8, tab[1] + 0.2, c1_right + 1.6, tab[3] - 0.2)
    top.rect(MET4, c1_right + 0.8, tab[1] + 0.2, pc2.box("top")[0] + 0.5, tab[3] - 0.2)
    top.label(MET3, "rf_out", *centre(tab), tab)

    # CAP BANK
    xb = pc2.box("extent")[2] + 5.0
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
    yb = band[1] - 1.0 - a - (grid - 1) * pitch
    capm = lambda r, c: (xb + c * pitch, yb + r * pitch)
    track = lambda c, j: xb + c * pitch + 0.85 + j * 1.3
    reach = {}
    for r in range(grid):
        for c in range(grid):
            x, y = capm(r, c)
            top.place(unit, x, y)
            ring = r in (0, grid - 1) or c in (0, grid - 1)
            slot = None if ring else pattern[r - 1][c - 1]
            if slot is None or slot < 0:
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
    spine_x = capm(0, grid // 2)[0] - 1.2
    top.rect(MET4, spine_x - 0.7, sheet[3] - 0.5, spine_x + 0.7, band[3])
    band = (band[0], band[1], spine_x + 0.7, band[3])
    top.rect(MET4, *band)
    top.label(MET4, "tank", band[0] + 2.0, centre(band)[1], (band[0] + 1.0, band[1], band[0] + 3.0, band[3]))

    line = lambda i: (yb - MIM_RIM - 1.4 - i * 1.6, yb - MIM_RIM - 0.6 - i * 1.6)
    lines_right = xb + grid * pitch
    for (c, j), y_top in reach.items():
        tx = track(c, j)
        y0, y1 = line(j)
        top.rect(MET2, tx - 0.25, y0, tx + 0.25, y_top)
        top.via(MET1, MET2, tx - 0.25, y0, tx + 0.25, y1)

    # SWITCHES
    switches = [name for name in sorted(bank) if bank[name]["model"].startswith("sky130_fd_pr__nfet")]
    by_drain = {bank[name]["nets"][0]: name for name in switches}
    gaps = [capm(0, c)[0] + a + 1.2 for c in range(grid - 1)]
    row_top = line(len(bits))[0] - 0.8
    placed_switches = []
    left = xb + 1.5
    for k, net in enumerate(bits):
        name = by_drain[net]
        cell = device(nfet_cell("lna_core_" + name, bank[name]))
        finger = snap(bank[name]["params"]["w"] / bank[name]["params"]["nf"])
        stub_x = next((g for g in gaps if g - 0.5 >= left), left + 0.5)
        gaps = [g for g in gaps if g > stub_x]
        ps = Placed(cell, stub_x - 0.5, row_top - finger - BAR_GAP - BAR)
        top.place(cell, ps.x, ps.y)
        placed_switches.append((name, net, ps, stub_x))
        left = ps.box("low")[2] + 4.5
        y0, y1 = line(1 + k)
        bar = ps.box("high")
        top.rect(MET2, stub_x - 0.25, bar[1], stub_x + 0.25, y1)
        top.via(MET1, MET2, stub_x - 0.25, bar[1], stub_x + 0.25, bar[3])
        top.via(MET1, MET2, stub_x - 0.25, y0, stub_x + 0.25, y1)
    row_right = max(ps.box("low")[2] for _, _, ps, _ in placed_switches)
    switch_low = min(ps.box("low")[1] for _, _, ps, _ in placed_switches)
    switch_tap = (xb - 2.0, switch_low - 1.2, row_right + 1.0, switch_low - 0.6)
    tap(top, *switch_tap)
    for _, _, ps, _ in placed_switches:
        bar = ps.box("low")
        top.rect(MET1, bar[0], switch_tap[3], bar[2], bar[1])
    lines_right = max(lines_right, row_right + 1.0)

    # RESISTOR FIELD
    # The field stands right of the array with every end at the bottom. Chains
    # with an end on a bit bus come first, and the buses run on over their bodies
    # to the risers, so those bodies must reach above the buses.
    resistors = [name for name in sorted(bank) if bank[name]["model"].endswith("res_high_po")]
    gates = {bank[name]["nets"][1]: net for name, net, _, _ in placed_switches}
    ends = lambda name: bank[name]["nets"][:2]
    nets = sorted({net for name in resistors for net in ends(name)} | set(gates))
    channel_nets = ["vdd"] + [net for net in nets if net not in bits and net not in ("vdd", "vss") and not net.startswith("code")]
    channel = lambda net: (switch_tap[1] - 2.0 - channel_nets.index(net) * 1.6,
                           switch_tap[1] - 1.2 - channel_nets.index(net) * 1.6)
    order = [name for name in resistors if set(bits) & set(ends(name))]
    order += [name for name in resistors if not set(bits) & set(ends(name))]
    base = switch_tap[1] + HEAD
    chains = []
    x = max(xb + grid * pitch, row_right + 1.0) + 2.0
    for name in order:
        w, l = params(bank[name], "w", "l")
        segments = 2 * max(1, math.ceil(l / (2 * SEGMENT)))
        cell = device(Resistor("lna_core_" + name, w, l, segments=segments))
        pr = Placed(cell, x - cell.pins["extent"][0], base)
        top.place(cell, pr.x, pr.y)
        chains.append((name, pr))
        x = pr.box("extent")[2] + 2.0
    field_right = x

    rail_y = switch_tap[1] - 1.2 - len(channel_nets) * 1.6 - 2.0
    taps = {net: [] for net in channel_nets}
    for name, pr in chains:
        for head, net in ((pr.box("a"), ends(name)[0]), (pr.box("b"), ends(name)[1])):
            hx = centre(head)[0]
            if net.startswith("code"):
                top.label(MET1, net, *centre(head), head)
            elif net in bits or net == "vss":
                y0, y1 = line(1 + bits.index(net)) if net in bits else (rail_y - 2.0, rail_y)
                top.via(MET1, MET2, hx - 0.175, head[3] - 0.8, hx + 0.175, head[3])
                top.rect(MET2, hx - 0.25, min(y0, head[1]), hx + 0.25, max(y1, head[3]))
                top.via(MET1, MET2, hx - 0.25, y0, hx + 0.25, y1)
                if net in bits:
                    lines_right = max(lines_right, hx + 1.0)
            else:
                y0, y1 = channel(net)
                top.via(MET1, MET3, hx - 0.4, head[1], hx + 0.4, head[1] + 0.8)
                top.rect(MET3, hx - 0.4, y0, hx + 0.4, head[1] + 0.8)
                top.via(MET1, MET3, hx - 0.4, y0, hx + 0.4, y1)
                taps[net].append(hx)
    for name, pr in chains:
        cut = pr.box("extent")
        if cut[0] < lines_right and cut[3] - HEAD - 0.5 < line(0)[1]:
            sys.exit(f"layout: {name} is too short for the bit buses to cross it; give it fewer segments")
    for i in range(len(bits) + 1):
        y0, y1 = line(i)
        top.rect(MET1, xb - 1.0, y0, lines_right, y1)

    for name, net, ps, _ in placed_switches:
        pad = ps.box("gate")
        gate = bank[name]["nets"][1]
        y0, y1 = channel(gate)
        px = centre(pad)[0]
        top.via(MET1, MET2, *pad)
        top.rect(MET2, px - 0.3, y0, px + 0.3, pad[3])
        top.via(MET1, MET2, px - 0.3, y0, px + 0.3, y1)
        taps[gate].append(px)

    # BIAS DECOUPLING
    # A bank MIM off the tank stands right of the resistor field, its top plate
    # brought down to its net's channel and its bottom plate to the vss rail.
    decoupling = []
    cap_x = field_right + MIM_RIM + MIM_KEEP + 2.5
    for name in sorted(bank):
        unit = bank[name]
        if not unit["model"].endswith("cap_mim_m3_1") or unit["nets"][0] == "tank":
            continue
        w, l = params(unit, "w", "l")
        cell = device(Mim("lna_core_" + name, w, l))
        pm = Placed(cell, cap_x, base)
        top.place(cell, pm.x, pm.y)
        plate = pm.box("top")
        stack_x = pm.x - MIM_RIM - MIM_KEEP - 0.6
        top.rect(MET4, stack_x - 0.4, plate[1], plate[0] + 1.0, plate[1] + 0.8)
        top.via(MET2, MET4, stack_x - 0.4, plate[1], stack_x + 0.4, plate[1] + 0.8)
        y0, y1 = channel(unit["nets"][0])
        top.rect(MET2, stack_x - 0.4, y0, stack_x + 0.4, plate[1] + 0.8)
        top.via(MET1, MET2, stack_x - 0.4, y0, stack_x + 0.4, y1)
        taps[unit["nets"][0]].append(stack_x)
        decoupling.append(pm)
        cap_x = pm.box("extent")[2] + MIM_KEEP + 3.0
    field_right = max([field_right] + [pm.box("extent")[2] + 1.0 for pm in decoupling])

    vdd_x = xb - 3.5
    taps["vdd"].append(vdd_x)
    for net, xs in taps.items():
        if xs:
            y0, y1 = channel(net)
            top.rect(MET1, min(xs) - 0.4, y0, max(xs) + 0.4, y1)

    # SUPPLY AND GROUND
    vdd_line = channel("vdd")
    top.wire(MET1, [(centre(vdd_join)[0], vdd_join[1] + 0.4), (centre(vdd_join)[0], vdd_join[1] - 1.5), (vdd_x, vdd_join[1] - 1.5)], 0.8)
    top.via(MET1, MET2, *square(vdd_x, vdd_join[1] - 1.5))
    top.rect(MET2, vdd_x - 0.4, vdd_line[0], vdd_x + 0.4, vdd_join[1] - 1.1)
    top.via(MET1, MET2, vdd_x - 0.4, vdd_line[0], vdd_x + 0.4, vdd_line[1])

    rail = (column_x - 2.0, rail_y - 2.0, max(field_right, lines_right), rail_y)
    vss_line = line(0)
    top.via(MET1, MET2, xb - 1.8, vss_line[0], xb - 1.0, vss_line[1])
    top.rect(MET1, xb - 1.8, vss_line[0], xb - 1.0, vss_line[1])
    top.rect(MET2, xb - 1.8, rail[1], xb - 1.0, vss_line[1])
    top.via(MET1, MET2, xb - 1.8, switch_tap[1], xb - 1.0, switch_tap[3])
    top.via(MET1, MET2, xb - 1.8, rail[1], xb - 1.0, rail[3])
    top.rect(MET1, *rail)
    top.label(MET1, "vss", rail[0] + 1.0, centre(rail)[1], (rail[0], rail[1], rail[0] + 2.0, rail[3]))
    drop_x = x3 + m3.pins["low"][2] / 2
    top.rect(MET1, drop_x - 0.4, rail[1], drop_x + 0.4, tap_bottom[3])
    for placed in (pcb, pcfix, pc2, *decoupling):
        capm_x, capm_y = placed.x, placed.y
        dx = capm_x + 2.0
        top.rect(VIA2, dx - 0.1, capm_y - 0.45, dx + 0.1, capm_y - 0.25)
        top.rect(MET2, dx - 0.4, rail[1], dx + 0.4, capm_y - 0.2)
        top.via(MET1, MET2, dx - 0.4, rail[1], dx + 0.4, rail[3])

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
