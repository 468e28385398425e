# Layout of the follower core

import math
import os
import sys
import tempfile

import gdstk

# Device sizes, in um, as in the schematic
# Each transistor is (kind, w, l, ng, drain, gate, source, bulk), each resistor (w, l, plus, minus),
# and each capacitor (w, l, top plate, bottom plate).
MOS = {
    "Mbias": ("pmosHV", 20, 4, 1, "bd", "bd", "sdeg_bias", "avdd"),
    "Mbr": ("pmosHV", 300, 10, 10, "bd", "ib_fe", "br", "bd"),
    "Mbf": ("pmosHV", 0.3, 10, 1, "pbias", "br", "bd", "bd"),
    "Mbfs": ("nmosHV", 1, 0.45, 1, "pbias", "preset_h", "bd", "vss"),
    "Msf": ("pmosHV", 1600, 0.75, 80, "vss", "mm", "sub", "sub"),
    "Msrc": ("pmosHV", 600, 4, 30, "csrc", "pbias", "sdeg", "avdd"),
    "Mcas": ("pmosHV", 300, 1, 15, "sub", "bd", "csrc", "csrc"),
    "Msfd": ("pmosHV", 1600, 0.75, 80, "vss", "mm_d", "sf_d", "sf_d"),
    "Mcf1": ("pmosHV", 288, 20, 8, "avdd", "pbias", "avdd", "avdd"),
    "Mcf2": ("pmosHV", 288, 20, 8, "avdd", "pbias", "avdd", "avdd"),
    "Msrcd": ("pmosHV", 300, 4, 15, "csrcd", "pbias", "sdegd", "avdd"),
    "Mcasd": ("pmosHV", 150, 1, 8, "sf_d", "bd", "csrcd", "csrcd"),
    "Mpra": ("pmosHV", 0.3, 10, 1, "prm", "prm", "mm", "mm"),
    "Mprb": ("pmosHV", 0.3, 10, 1, "prm", "prm", "vbf", "vbf"),
    "Mprda": ("pmosHV", 0.3, 10, 1, "prd", "prd", "mm_d", "mm_d"),
    "Mprdb": ("pmosHV", 0.3, 10, 1, "prd", "prd", "vbf", "vbf"),
    "Mvfa": ("pmosHV", 2, 1, 1, "pvf", "pvf", "vb_in", "vb_in"),
    "Mvfb": ("pmosHV", 2, 1, 1, "pvf", "pvf", "vbf", "vbf"),
    "Mpga": ("pmosHV", 0.3, 10, 1, "prg", "prg", "sub", "sub"),
    "Mpgb": ("pmosHV", 0.3, 10, 1, "prg", "prg", "guard", "guard"),
    "Mpsm": ("nmosHV", 0.3, 0.45, 1, "mm", "preset_h", "vbf", "vss"),
    "Mpsd": ("nmosHV", 0.3, 0.45, 1, "mm_d", "preset_h", "vbf", "vss"),
    "Mvfs": ("nmosHV", 0.3, 0.45, 1, "vbf", "preset_h", "vb_in", "vss"),
    "Mpsg": ("nmosHV", 1, 0.45, 1, "guard", "preset_h", "sub", "vss"),
    "Minv": ("nmosHV", 0.4, 2, 1, "inj_n", "inj_h", "vss", "vss"),
    "Minvp": ("pmosHV", 0.8, 2, 1, "inj_n", "inj_h", "avdd", "avdd"),
    "Minjh": ("nmosHV", 1, 0.45, 1, "inj_bot", "inj_h", "inj_hi", "vss"),
    "Minjl": ("nmosHV", 1, 0.45, 1, "inj_bot", "inj_n", "inj_lo", "vss"),
    "Minjdh": ("nmosHV", 1, 0.45, 1, "injd_bot", "vss", "inj_hi", "vss"),
    "Minjdl": ("nmosHV", 1, 0.45, 1, "injd_bot", "avdd", "inj_lo", "vss"),
}
BIAS_STRING = 15
RES = {"Rdeg": (4, 180, "avdd", "sdeg"), "Rdegd": (2, 180, "avdd", "sdegd")}

# Filter bias resistor, 390 um drawn as four series segments that LVS merges
FILTER_SEGMENTS = 4
FILTER_NODES = ["br"] + [f"rbr{index}" for index in range(1, FILTER_SEGMENTS)] + ["ib_fe"]
for index in range(1, FILTER_SEGMENTS + 1):
    RES[f"Rf{index}"] = (0.5, 390 / FILTER_SEGMENTS, FILTER_NODES[index - 1], FILTER_NODES[index])
for index in range(1, BIAS_STRING + 1):
    RES[f"Rb{index}"] = (1, 90, "avdd" if index == 1 else f"rb{index - 1}",
                         "sdeg_bias" if index == BIAS_STRING else f"rb{index}")
CAP = {
    "Cmd1": (57.7, 57.7, "vss", "mm_d"),
    "Cmd2": (57.7, 57.7, "vss", "mm_d"),
    "Cinj": (7.07, 7.07, "inj_bot", "mm"),
    "Cinjd": (7.07, 7.07, "injd_bot", "mm_d"),
    "Cvbf": (36.5, 36.5, "vss", "vbf"),
}
# Gate capacitors, drawn as transistors with drain and source on one net
GATE_CAPACITORS = {"Mcf1", "Mcf2"}

# Nets of the two halves of the floorplan, and the ports that leave on the right
RIGHT_PORTS = {"avdd", "vb_in", "inj_lo", "inj_hi", "inj_h", "ib_fe"}
QUIET = {"mm", "mm_d", "guard", "prm", "prd", "prg", "vbf"}
BUSY = {"avdd", "pbias", "bd", "br", "ib_fe", "sdeg", "sdeg_bias", "sdegd", "csrc", "csrcd",
        "inj_n", "inj_hi"}
PORTS = ["avdd", "vss", "mm", "sub", "guard", "sf_d", "vb_in", "inj_lo", "inj_hi",
         "preset_h", "inj_h", "ib_fe"]

# Order of the channel tracks, bottom to top
# mm runs between sub and guard, which follow it at the signal frequency.
TRACKS = ["avdd", "pbias", "sdeg", "sdeg_bias", "sdegd", "csrc", "csrcd", "bd", "br", "ib_fe", "sf_d",
          "sub", "mm", "guard", "prg", "prm", "vbf", "prd", "mm_d", "vss", "preset_h", "pvf", "vb_in",
          "inj_lo", "inj_hi", "inj_n", "inj_h", "inj_bot", "injd_bot"]

# Layers
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN_METAL2 = (10, 2)

GRID = 0.005
DRAWN = set()
VIA_SIZE = 0.19
PAD_W, PAD_H = 0.32, 0.52
DROP_W = 0.32
TRACK_W, TRACK_PITCH = 0.5, 1.0
WELL_MARGIN = 0.62
WELL_GAP = 2.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via_stack(cell, x, y, low, high):
    """Pads on every metal from low to high, with one via between each pair."""
    for level in range(low, high + 1):
        rect(cell, METAL[level], x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)
    for level in range(low, high):
        rect(cell, VIA[level], x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def tap_strip(cell, x0, x1, y0, ptype):
    """A 0.5 um high tie with a row of contacts and Metal1 over it."""
    rect(cell, ACTIV, x0, y0, x1, y0 + 0.5)
    rect(cell, METAL[1], x0, y0 + 0.05, x1, y0 + 0.45)
    count = int((x1 - x0 - 0.3) / 0.36) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
    for index in range(count):
        cx = start + index * 0.36
        rect(cell, CONT, cx - 0.08, y0 + 0.17, cx + 0.08, y0 + 0.33)
    if ptype:
        rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + 0.6)


# Kit devices
class Kit:
    def __init__(self):
        klayout = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
        os.environ.setdefault("KLAYOUT_PATH", klayout)
        sys.path.insert(0, os.path.join(klayout, "python"))
        sys.path.insert(0, os.path.join(klayout, "python/pycell4klayout-api/source/python"))
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
        self.db = klayout.db
        self.cells = {}
        self.folder = tempfile.TemporaryDirectory(prefix="fe_core_pcells.")

    def cell(self, name, **params):
        """One PCell drawn by KLayout alone, read back as a gdstk cell without its labels."""
        values = {k: f"{v:g}u" if k in ("w", "l") else str(v) for k, v in params.items()}
        key = name + "_" + "_".join(f"{k}{v.rstrip('u')}" for k, v in sorted(values.items()))
        key = key.replace(".", "p")
        if key in self.cells:
            return self.cells[key]
        print(f"layout: pcell {key}", flush=True)
        layout = self.db.Layout()
        layout.dbu = 0.001
        layout.create_cell(name, "SG13_dev", values)
        path = os.path.join(self.folder.name, key + ".gds")
        options = self.db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(path, options)
        top = gdstk.read_gds(path).top_level()
        if len(top) != 1:
            raise SystemExit(f"layout: {key} has {len(top)} top cells")
        drawn = gdstk.Cell(key)
        for polygon in top[0].get_polygons():
            drawn.add(polygon)
        self.cells[key] = drawn
        return drawn


def shapes(cell, layer):
    """Bounding boxes of a cell's shapes on one layer, left to right."""
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return sorted(((b[0][0], b[0][1], b[1][0], b[1][1]) for b in boxes), key=lambda b: (b[0], b[1]))


class Group:
    """Devices drawn in a local frame whose edge y = 0 faces the channel.

    Every connection leaves as a Metal3 drop that reaches y = 0, listed in pins as (net, x).
    """

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []

    def drop(self, net, x, y):
        rect(self.cell, METAL[3], x - DROP_W / 2, 0, x + DROP_W / 2, y + PAD_H / 2)
        self.pins.append((net, snap(x)))

    def bbox(self):
        return self.cell.bounding_box()


# Transistor rows
def transistor_group(kit, name, parts, well_net=None, dummies=False):
    """parts: (label, pcell, w, l, ng, drain, gate, source, bulk) left to right; no well_net for NMOS."""
    group = Group(name)
    cell = group.cell
    pmos = well_net is not None
    finger_w = max(part[2] / part[4] for part in parts)
    ya = 3.2
    link = 0.9
    x = 2.4
    right = None
    single_tied = pmos and len(parts) == 1 and parts[0][7] == well_net
    for label, pcell, w, l, ng, drain, gate, source, bulk in parts:
        DRAWN.add(label)
        if drain == source and label not in GATE_CAPACITORS:
            raise SystemExit(f"layout: {label} has its drain on its source")
        if bulk != (well_net if pmos else "vss"):
            raise SystemExit(f"layout: {label} has its bulk on {bulk}, not on the well or substrate it is drawn in")
        wf = w / ng
        pitch = l + 0.38
        if dummies:
            x += pitch
        device = kit.cell(pcell, w=w, l=l, ng=ng)
        cell.add(gdstk.Reference(device, (x, ya)))
        strips = [snap(x + (b[0] + b[2]) / 2) for b in shapes(device, METAL[1])]
        polys = [(snap(x + b[0]), snap(x + b[2])) for b in shapes(device, GATPOLY)]
        if len(strips) != ng + 1 or len(polys) != ng:
            raise SystemExit(f"layout: {label} drew {len(strips)} strips and {len(polys)} fingers")
        nets = [source if index % 2 == 0 else drain for index in range(len(strips))]
        members = {drain: list(strips[1::2]), source: list(strips[0::2])}
        if drain == source:
            members = {drain: list(strips)}

        # Add a dummy finger at each end, all of its terminals on the net of the strip it shares
        if dummies:
            dummy = kit.cell(pcell, w=wf, l=l, ng=1)
            ends = ((strips[0], snap(strips[0] - pitch), nets[0]),
                    (strips[-1], snap(strips[-1] + pitch), nets[-1]))
            for shared, outer, net in ends:
                cell.add(gdstk.Reference(dummy, (min(shared, outer) - 0.15, ya)))
                poly = (snap(min(shared, outer) + 0.19), snap(max(shared, outer) - 0.19))
                centre = snap((poly[0] + poly[1]) / 2)
                top = ya + wf
                rect(cell, GATPOLY, poly[0], top, poly[1], top + 0.73)
                rect(cell, CONT, centre - 0.08, top + 0.40, centre + 0.08, top + 0.56)
                rect(cell, METAL[1], min(outer, centre) - 0.13, top + 0.33,
                     max(outer, centre) + 0.13, top + 0.63)
                rect(cell, METAL[1], outer - 0.08, top - 0.1, outer + 0.08, top + 0.63)
                members[net].append(outer)
            first, last = ends[0][1], ends[1][1]
        else:
            first, last = strips[0], strips[-1]

        # Strap the poly fingers below the device and take the gate out
        gate_y = ya - 0.55
        gate_x = snap(first - 0.75)
        rect(cell, GATPOLY, polys[0][0], ya - 0.85, polys[-1][1], ya - 0.18)
        for p0, p1 in polys:
            centre = snap((p0 + p1) / 2)
            rect(cell, CONT, centre - 0.08, gate_y - 0.08, centre + 0.08, gate_y + 0.08)
        rect(cell, METAL[1], gate_x - PAD_W / 2, ya - 0.70, polys[-1][1], ya - 0.40)
        if pmos:
            rect(cell, PSD, polys[0][0] - 0.1, ya - 0.95, polys[-1][1] + 0.1, ya)
        via_stack(cell, gate_x, gate_y, 1, 3)
        group.drop(gate, gate_x, gate_y)

        # Join drains and sources with buses across the fingers
        for net, fraction in ((drain, 0.3), (source, 0.7)):
            y = snap(ya + fraction * wf)
            xs = sorted(members[net])
            for strip in xs:
                rect(cell, METAL[1], strip - PAD_W / 2, y - PAD_H / 2, strip + PAD_W / 2, y + PAD_H / 2)
                rect(cell, VIA[1], strip - VIA_SIZE / 2, y - VIA_SIZE / 2,
                     strip + VIA_SIZE / 2, y + VIA_SIZE / 2)
            start = link if (single_tied and net == source) else xs[0]
            rect(cell, METAL[2], start - PAD_W / 2, y - 0.25, xs[-1] + PAD_W / 2, y + 0.25)
            pick = xs[len(xs) // 2]
            via_stack(cell, pick, y, 2, 3)
            group.drop(net, pick, y)
        right = last
        x = last + 3.0

    # Tie the well or substrate above and below, joined at the left end
    top_y = ya + finger_w + 1.3
    bottom_y = ya - 2.0
    for y in (bottom_y, top_y):
        tap_strip(cell, link - 0.4, right + 0.3, y, not pmos)
        rect(cell, VIA[1], link - VIA_SIZE / 2, y + 0.25 - VIA_SIZE / 2,
             link + VIA_SIZE / 2, y + 0.25 + VIA_SIZE / 2)
    rect(cell, METAL[2], link - PAD_W / 2, bottom_y, link + PAD_W / 2, top_y + 0.5)
    if not single_tied:
        via_stack(cell, link, bottom_y + 0.25, 2, 3)
        group.drop(well_net if pmos else "vss", link, bottom_y + 0.25)

    # Cover the group with thick oxide and its well
    box = (link - 0.4 - WELL_MARGIN, bottom_y - WELL_MARGIN, right + 0.3 + WELL_MARGIN, top_y + 0.5 + WELL_MARGIN)
    rect(cell, TGO, *box)
    if pmos:
        rect(cell, NWELL, *box)
    return group


def part(label, w=None, ng=None):
    pcell, w0, l, ng0, drain, gate, source, bulk = MOS[label]
    return (label, pcell, w0 if w is None else w, l, ng0 if ng is None else ng, drain, gate, source, bulk)


def half(label):
    _, w, _, ng, *_ = MOS[label]
    if ng % 2:
        raise SystemExit(f"layout: {label} has an odd finger count and can't be split in halves")
    return part(label, w / 2, ng // 2)


# Resistor string
def resistor_group(kit, name, order):
    """order: resistor labels left to right; a dummy takes the size of its neighbour, both ends on avdd."""
    group = Group(name)
    cell = group.cell
    y0 = 2.0
    bar_x = 0.6
    x = 1.6
    tops, bottoms = [], []
    for index, label in enumerate(order):
        if label in RES:
            w, l, plus, minus = RES[label]
        else:
            neighbour = order[index + 1] if index == 0 else order[index - 1]
            w, l, plus, minus = RES[neighbour][:2] + ("avdd", "avdd")
        DRAWN.add(label)
        device = kit.cell("rppd", w=w, l=l, b=0)
        cell.add(gdstk.Reference(device, (x, y0)))
        pads = shapes(device, METAL[1])
        low, high = pads[0], pads[-1]
        flip = label[:2] in ("Rb", "Rf") and int(label[2:]) % 2 == 0
        top_net, bottom_net = (minus, plus) if flip else (plus, minus)
        tops.append((x + (high[0] + high[2]) / 2, y0 + (high[1] + high[3]) / 2, top_net, x + high[0], x + high[2]))
        bottoms.append((x + (low[0] + low[2]) / 2, y0 + (low[1] + low[3]) / 2, bottom_net, x + low[0], x + low[2]))
        x += w + 1.5

    # Join neighbours of one length on an inner node
    for ends in (tops, bottoms):
        for a, b in zip(ends, ends[1:]):
            if a[2] == b[2] and a[2] != "avdd":
                if a[1] != b[1]:
                    raise SystemExit(f"layout: the resistors on {a[2]} differ in length")
                rect(cell, METAL[1], a[3], a[1] - 0.15, b[4], a[1] + 0.15)

    # Check that every inner node of the string is one jumper
    for ends in (tops, bottoms):
        for index, (_, _, net, *_) in enumerate(ends):
            if not net.startswith("rb"):
                continue
            neighbours = [other[2] for other in ends[max(0, index - 1):index] + ends[index + 1:index + 2]]
            count = sum(1 for side in (tops, bottoms) for end in side if end[2] == net)
            if count != 2 or net not in neighbours:
                raise SystemExit(f"layout: {net} is not a jumper between neighbours")

    # Put the supply ends on a bar above the longest body, and take the rest to the channel
    bar_y = max(t[1] for t in tops) + 0.8
    supply = [t for t in tops if t[2] == "avdd"]
    rect(cell, METAL[2], bar_x - PAD_W / 2, bar_y - 0.25, supply[-1][0] + PAD_W / 2, bar_y + 0.25)
    for x, y, *_ in supply:
        via_stack(cell, x, y, 1, 2)
        rect(cell, METAL[2], x - PAD_W / 2, y, x + PAD_W / 2, bar_y)
    via_stack(cell, bar_x, bar_y, 2, 3)
    group.drop("avdd", bar_x, bar_y)
    for (x, y, net, *_), (_, top_y, top_net, *_) in zip(bottoms, tops):
        if not net.startswith("rb"):
            via_stack(cell, x, y, 1, 3)
            group.drop(net, x, y)
        if top_net != "avdd" and not top_net.startswith("rb"):
            if not net.startswith("rb"):
                raise SystemExit(f"layout: {top_net} and {net} can't both leave one resistor")
            via_stack(cell, x, top_y, 1, 3)
            group.drop(top_net, x, top_y)

    # Put a well tied to avdd under the bodies, which is their bn terminal in the schematic
    tie_y = bar_y + 1.0
    right = bottoms[-1][4]
    tap_strip(cell, bar_x - 0.4, right, tie_y, False)
    rect(cell, VIA[1], bar_x - VIA_SIZE / 2, tie_y + 0.25 - VIA_SIZE / 2,
         bar_x + VIA_SIZE / 2, tie_y + 0.25 + VIA_SIZE / 2)
    rect(cell, METAL[2], bar_x - PAD_W / 2, bar_y, bar_x + PAD_W / 2, tie_y + 0.5)
    rect(cell, NWELL, bar_x - 0.4 - WELL_MARGIN, bottoms[0][1] - 1.0, right + 1.0, tie_y + 0.5 + WELL_MARGIN)
    return group


# MIM capacitors
def capacitor_group(kit, name, label):
    w, l, top, bottom = CAP[label]
    DRAWN.add(label)
    group = Group(name)
    cell = group.cell
    cx, cy = 1.0, 5.0
    device = kit.cell("cmim", w=w, l=l)
    cell.add(gdstk.Reference(device, (cx, cy)))
    tab_x = cx + 0.4
    rect(cell, METAL[5], cx - 0.4, cy - 3.6, cx + 1.2, cy)
    via_stack(cell, tab_x, cy - 2.6, 3, 5)
    group.drop(bottom, tab_x, cy - 2.6)
    strap_x = cx + w - 1.4
    rect(cell, TOPMETAL1, strap_x - 1.0, cy - 4.2, strap_x + 1.0, cy + 2.0)
    rect(cell, METAL[5], strap_x - 1.0, cy - 4.2, strap_x + 1.0, cy - 2.2)
    rect(cell, TOPVIA1, strap_x - 0.21, cy - 2.91, strap_x + 0.21, cy - 2.49)
    via_stack(cell, strap_x, cy - 3.7, 3, 5)
    group.drop(top, strap_x, cy - 3.7)
    return group


# Floorplan
def place(top, group, x, base, below, mirror=False):
    """Put a group's channel edge on y = base, facing up if below the channel. Returns the right edge."""
    (bx0, _), (bx1, _) = group.bbox()
    if mirror:
        dx = x + bx1
        reference = gdstk.Reference(group.cell, (dx, base), rotation=math.pi,
                                    x_reflection=not below)
        pins = [(net, snap(dx - px)) for net, px in group.pins]
    else:
        dx = x - bx0
        reference = gdstk.Reference(group.cell, (dx, base), x_reflection=below)
        pins = [(net, snap(dx + px)) for net, px in group.pins]
    top.add(reference)
    return x + (bx1 - bx0), pins


def build(kit):
    top = gdstk.Cell("fe_core")
    track_y = {net: snap(index * TRACK_PITCH) for index, net in enumerate(TRACKS)}
    top_base = snap((len(TRACKS) - 1) * TRACK_PITCH + 1.5)
    bottom_base = -2.0

    # Split both followers in halves, ABBA, each half in its own well
    followers = [(half("Msf"), False), (half("Msfd"), False), (half("Msfd"), True), (half("Msf"), True)]

    # Keep everything that follows avdd apart from the sensing nodes
    # The quiet half on the left holds mm, mm_d and guard with everything that touches them. The
    # other half holds the bias, the injector's switches and every net that moves with avdd, over a
    # well on avdd, and its ports leave on the right. No track of one half then passes the other's
    # drops. In band, 0.1 fF from avdd to mm moves the output by about 1 mV a volt.
    quiet_upper = []
    for index, (device, mirror) in enumerate(followers):
        quiet_upper.append((transistor_group(kit, f"follower_{index}", [device], device[8], dummies=True), mirror))
    quiet_upper.append((transistor_group(kit, "presets", [part(label) for label in ("Mpsm", "Mpsg", "Mpsd")]), False))
    quiet_upper.append((transistor_group(kit, "mvfb", [part("Mvfb")], "vbf"), False))
    quiet_upper.append((transistor_group(kit, "mvfs", [part("Mvfs")]), False))
    quiet_lower = [(capacitor_group(kit, label.lower(), label), False)
                   for label in ("Cmd1", "Cmd2", "Cvbf")]
    for label in ("Mpra", "Mprb", "Mprda", "Mprdb", "Mpga", "Mpgb"):
        quiet_lower.append((transistor_group(kit, label.lower(), [part(label)], MOS[label][7]), False))

    # Put the injector capacitors next to their switches, so inj_bot stays short
    # A track of inj_bot along the quiet half put 10 fF on mm_d.
    quiet_lower += [(capacitor_group(kit, label.lower(), label), False) for label in ("Cinj", "Cinjd")]

    # Keep the injector's inverter beside its switches, so inj_h and inj_n stay short
    busy_upper = [(transistor_group(kit, "mvfa", [part("Mvfa")], "vb_in"), False),
                  (transistor_group(kit, "switches", [part(label) for label in
                                                      ("Minjdh", "Minjdl", "Minjh", "Minjl", "Minv",
                                                       "Mbfs")]), False),
                  (transistor_group(kit, "minvp", [part("Minvp")], "avdd"), False),
                  (transistor_group(kit, "filter", [part("Mbr"), part("Mbf")], "bd"), False)]
    busy_upper += [(transistor_group(kit, label.lower(), [part(label)], "avdd"), False) for label in ("Mcf1", "Mcf2")]
    order = (["dummy", "Rdeg"] + [f"Rb{index}" for index in range(1, BIAS_STRING + 1)] + ["Rdegd"]
             + [f"Rf{index}" for index in range(1, FILTER_SEGMENTS + 1)] + ["dummy"])
    busy_lower = [(resistor_group(kit, "resistors", order), False)]
    sources = [part("Msrc"), part("Mbias"), part("Msrcd")]
    busy_lower.append((transistor_group(kit, "sources", sources, sources[0][8]), False))
    for label in ("Mcas", "Mcasd"):
        busy_lower.append((transistor_group(kit, label.lower(), [part(label)], MOS[label][7]), False))

    # Place the quiet half of both rows, then start the busy half of both at one x
    connections = {}
    spans = {"upper": [], "lower": []}

    def place_row(side, base, groups, x):
        for group, mirror in groups:
            start = x
            x, pins = place(top, group, x, base, side == "lower", mirror)
            (_, y0), (_, y1) = group.bbox()
            spans[side].append((start, x, y1 - y0))
            x += WELL_GAP
            for net, px in pins:
                connections.setdefault(net, []).append((px, side))
        return x

    ends = {side: place_row(side, base, quiet, 0.0)
            for side, base, quiet in (("upper", top_base, quiet_upper), ("lower", bottom_base, quiet_lower))}
    busy_x = snap(max(ends.values()) + 2 * WELL_GAP)
    for side, base, busy in (("upper", top_base, busy_upper), ("lower", bottom_base, busy_lower)):
        place_row(side, base, busy, busy_x)

    for side, base in (("upper", top_base), ("lower", bottom_base)):
        row = spans[side]

        # Tie the substrate along the far side of the row, with a drop in every gap
        depth = max(span[2] for span in row) + 1.0
        tie_y = base + depth if side == "upper" else base - depth - 0.5
        tap_strip(top, row[0][0], row[-1][1], tie_y, True)
        for (_, end, _), (start, _, _) in zip(row, row[1:]):
            gap_x = snap((end + start) / 2)
            via_stack(top, gap_x, tie_y + 0.25, 1, 3)
            rect(top, METAL[3], gap_x - DROP_W / 2, min(base, tie_y), gap_x + DROP_W / 2, max(base, tie_y + 0.25))
            connections.setdefault("vss", []).append((gap_x, side))

    # Run the drops into the channel, Metal3 from above and Metal5 from below
    for net, points in connections.items():
        if net not in track_y:
            raise SystemExit(f"layout: {net} has no track")
        y = track_y[net]
        for px, side in points:
            if side == "upper":
                rect(top, METAL[3], px - DROP_W / 2, y, px + DROP_W / 2, top_base)
                via_stack(top, px, y, 3, 4)
            else:
                step_y = bottom_base + 0.3
                rect(top, METAL[3], px - DROP_W / 2, bottom_base, px + DROP_W / 2, step_y + PAD_H / 2)
                via_stack(top, px, step_y, 3, 5)
                rect(top, METAL[5], px - DROP_W / 2, step_y, px + DROP_W / 2, y)
                via_stack(top, px, y, 4, 5)

    # Draw the tracks, with the ports of the busy half at their right ends
    port_x = -3.0
    right_x = snap(max(max(px for px, _ in points) for points in connections.values()) + 3.0)
    for net, points in connections.items():
        xs = [px for px, _ in points]
        if len(xs) < 2 and net not in PORTS:
            raise SystemExit(f"layout: {net} reaches one device only")
        pin_x = (right_x if net in RIGHT_PORTS else port_x) if net in PORTS else None
        x0 = min(xs + ([pin_x] if pin_x is not None else []))
        x1 = max(xs + ([pin_x] if pin_x is not None else []))
        if net in QUIET and x1 >= busy_x:
            raise SystemExit(f"layout: {net} reaches the busy half")
        if net in BUSY and x0 < busy_x:
            raise SystemExit(f"layout: {net} reaches the quiet half")
        y = track_y[net]
        rect(top, METAL[4], x0 - PAD_W / 2, y - TRACK_W / 2, x1 + PAD_W / 2, y + TRACK_W / 2)
        if pin_x is not None:
            via_stack(top, pin_x, y, 2, 4)
            rect(top, PIN_METAL2, pin_x - PAD_W / 2, y - PAD_H / 2, pin_x + PAD_W / 2, y + PAD_H / 2)
            top.add(gdstk.Label(net, (pin_x, y), layer=PIN_METAL2[0], texttype=PIN_METAL2[1]))

    # Put a well on avdd under the busy half of the channel, tied beside the avdd port
    # Over the substrate, pbias's wires took it 0.15 percent off avdd in band.
    tie_x0, tie_x1 = right_x + 1.5, right_x + 3.5
    tap_strip(top, tie_x0, tie_x1, track_y["avdd"] - 0.25, False)
    rect(top, VIA[1], tie_x0 + 0.3 - VIA_SIZE / 2, track_y["avdd"] - VIA_SIZE / 2,
         tie_x0 + 0.3 + VIA_SIZE / 2, track_y["avdd"] + VIA_SIZE / 2)
    rect(top, METAL[2], right_x, track_y["avdd"] - 0.15, tie_x0 + 0.6, track_y["avdd"] + 0.15)
    rect(top, NWELL, busy_x, bottom_base + 1.25, tie_x1 + 0.6, top_base - 1.25)

    missing = [net for net in PORTS if net not in connections]
    if missing:
        raise SystemExit(f"layout: ports {missing} reach no device")
    undrawn = (set(MOS) | set(RES) | set(CAP)) - DRAWN
    if undrawn:
        raise SystemExit(f"layout: {sorted(undrawn)} are not placed")
    return top


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fe_core.gds"
    kit = Kit()
    top = build(kit)
    library = gdstk.Library("fe_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: wrote {output}, {x1 - x0:.1f} by {y1 - y0:.1f} um", flush=True)


if __name__ == "__main__":
    main()
