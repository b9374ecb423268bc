# Drawn cells of the IWADS output stage, from the kit's PCells (klayout -zz -r layout/draw_drivers.py)
import os
import pya

OUT = globals().get("out", "build/gds")

# layers (GDS layer, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
PSD = (14, 0)
LABEL = (63, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), TOPMETAL1: (126, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), TOPMETAL1: (126, 25)}
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]

# rules used by the straps (um)
CONT_SIZE = 0.16
CONT_SPACE = 0.18
VIA_SIZE = 0.19
VIA_SPACE = 0.29       # V1.b1 and V2.b1, arrays of 4 x 4 and more
VIA_MARGIN = 0.06

# device straps (um)
GATE_GAP = 0.30        # active to poly gate bar
GATE_BAR = 0.36        # poly gate bar height
GATE_EXT = 1.00        # gate bar beyond the first finger, room for the gate strap
SOURCE_GAP = 0.40      # active to source bar
SOURCE_BAR = 0.60
DRAIN_PAD = 0.26       # Metal1 under the drain vias
DRAIN_BAR_MAX = 1.6    # Metal2 drain bar height, kept low against its overlap on the sources
STRAP = 0.60           # Metal2 gate strap width
NARROW = 1.0           # fingers below this get their drain via beside the finger

# rings and floorplan (um)
TAP = 1.0              # ntap1 and ptap1 width
TAP_JOINT = 0.12       # the side taps stop short of the corners, Cnt.b
RING_GAP = 0.80        # device to ring
DEVICE_GAP = 1.60      # device to device in a row
WELL_GAP = 2.60        # ring to ring of two n-wells on different nets
CHANNEL = 5.0          # between the PMOS and NMOS rings
TRACK = 0.60           # Metal2 channel track width
RAIL = 2.0             # Metal2 over the rail sides of the rings

# ls_driver sizes: W, L, fingers, exactly as the schematic
LS_TAPER = [
    # (PMOS, NMOS) of each stage
    (("M11", 4.0, 0.13, 1), ("M12", 2.0, 0.13, 1)),
    (("M13", 16.0, 0.13, 2), ("M14", 8.0, 0.13, 1)),
    (("M15", 80.0, 0.13, 8), ("M16", 40.0, 0.13, 4)),
]
LS_M8 = ("M8", 800.0, 0.13, 80)
LS_M9 = ("M9", 250.0, 0.13, 25)
LS_M10 = ("M10", 200.0, 0.13, 20)
LS_M10_SHIFT = 2.0     # M10 sits left of M9, so that its gate strap clears M9's

# hs_startup sizes
HS_MS = ("MS", 7.5, 0.5, 1)

# hs_driver sizes
HS_TAPER = [
    (("M11", 4.0, 0.13, 1), ("M12", 2.0, 0.13, 1)),
    (("M13", 16.0, 0.13, 2), ("M14", 8.0, 0.13, 1)),
    (("M15", 60.0, 0.13, 6), ("M16", 30.0, 0.13, 3)),
    (("M17", 220.0, 0.13, 22), ("M18", 110.0, 0.13, 11)),
]
HS_M5 = ("M5", 600.0, 0.13, 60)
HS_M6 = ("M6", 600.0, 0.5, 60)
HS_M7 = ("M7", 200.0, 0.13, 20)
HS_MF = ("MF", 200.0, 0.13, 20)
HS_MR = ("MR", 2.0, 0.13, 1)
HS_KEEPER = (("MKP", 0.3, 1.0, 1), ("MKN", 0.3, 1.0, 1))
HS_TRIP = (("M23", 120.0, 0.13, 12), ("M24", 4.0, 0.13, 1))
HS_C3 = ("C3", 26.0, 26.0)
HS_D1 = ("D1", 70.0, 14.0)   # isolbox, x by y; the schematic's l and w give the same area and perimeter
HS_D2 = ("D2", 26.0, 14.0)

# hs_driver floorplan (um)
ISO_RING = 1.05        # the isolbox's n-well ring, from its outer edge to the p-well
ISO_DEVICE = 0.85      # p-well edge to the device's active, so that its source bar clears the ring's Metal1
ISO_TAP = 0.60         # p-well edge to the body tap strips
HS_CHANNEL = 7.0
WIDE_SPACE = 0.60      # Metal3 plates more than 10 um wide and long
HS_M5_SHIFT = 1.5      # M5 sits this far left of M6, so that its gate strap clears M6's


# shapes

def box(cell, layer, x0, y0, x1, y1):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    return pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def cut_array(cell, layer, area, size, space, margin):
    nx = max(1, int((area.width() - 2 * margin + space) / (size + space) + 1e-6))
    ny = max(1, int((area.height() - 2 * margin + space) / (size + space) + 1e-6))
    x0 = area.center().x - (nx * size + (nx - 1) * space) / 2
    y0 = area.center().y - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def via(cell, lower, upper, area):
    """Vias between two metals over area, which both metals cover."""
    cut = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}[lower]
    box(cell, lower, area.left, area.bottom, area.right, area.top)
    box(cell, upper, area.left, area.bottom, area.right, area.top)
    cut_array(cell, cut, area, VIA_SIZE, VIA_SPACE, VIA_MARGIN)


def stack(cell, lower, upper, area):
    """Vias through every metal from lower to upper over area."""
    metals = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for bottom, top in zip(metals, metals[1:]):
        via(cell, bottom, top, area)


def port(cell, layer, area, name):
    box(cell, layer, area.left, area.bottom, area.right, area.top)
    box(cell, PIN[layer], area.left, area.bottom, area.right, area.top)
    # Magic reads the label on the pin layer, the kit's KLayout LVS on the text layer
    text = pya.DText(name, pya.DTrans(area.center().x, area.center().y))
    for purpose in (PIN, TEXT):
        cell.shapes(cell.layout().layer(*purpose[layer])).insert(text)


def label(cell, layer, area, net):
    """A label on the text layer only: an inner net keeps the schematic's name in every extraction."""
    text = pya.DText(net, pya.DTrans(area.center().x, area.center().y))
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(text)


# structures

class Device:
    """Where a placed device's straps lie in the top cell."""

    def __init__(self, trans, gate, source, drain, body):
        self.gate = trans * gate          # Metal1 gate bar
        self.source = trans * source      # Metal1 source bar
        self.drain = trans * drain        # Metal2 drain bar
        self.body = trans * body          # everything drawn


def mos(top, kind, size, x, y, flip=False):
    """Draws a multi-finger device with its gate bar up (down when flipped) and its left end at x."""
    name, width, length, fingers = size
    layout = top.layout()
    finger = width / fingers
    # the PCell leaves a finger under 0.3 um or off the 10 nm grid without contacts
    assert finger >= 0.3 and abs(finger * 100 - round(finger * 100)) < 1e-6, name
    pcell = layout.create_cell(kind, "SG13_dev", {
        "w": "%gu" % width, "l": "%gu" % length, "ng": str(fingers)})
    cell = layout.create_cell("%s_%s" % (top.name, name))
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(GATE_EXT, 0)))

    # the PCell draws each pin shape a second time on the drawing layer
    def shapes(layer):
        found = {(b.left, b.bottom, b.right, b.top) for b in
                 (s.dbox for s in pcell.shapes(layout.layer(*layer)).each() if s.is_box())}
        return [pya.DBox(x0 + GATE_EXT, y0, x1 + GATE_EXT, y1) for x0, y0, x1, y1 in sorted(found)]

    strips = shapes(METAL1)
    gates = shapes(POLY)
    assert len(strips) == fingers + 1 and len(gates) == fingers, name

    # gate bar
    bar_bottom = finger + GATE_GAP
    for poly in gates:
        box(cell, POLY, poly.left, poly.top - 0.01, poly.right, bar_bottom + 0.01)
    poly_bar = box(cell, POLY, 0, bar_bottom, gates[-1].right, bar_bottom + GATE_BAR)
    contacts = pya.DBox(poly_bar.left, poly_bar.bottom + 0.03, poly_bar.right, poly_bar.top - 0.03)
    cut_array(cell, CONT, contacts, CONT_SIZE, CONT_SPACE, 0.10)
    gate = box(cell, METAL1, 0, bar_bottom + 0.03, gates[-1].right, bar_bottom + GATE_BAR - 0.03)

    # source bar
    source = box(cell, METAL1, 0, -SOURCE_GAP - SOURCE_BAR, strips[-1].right, -SOURCE_GAP)
    for strip in strips[0::2]:
        box(cell, METAL1, strip.left, source.top, strip.right, strip.bottom)

    # drain bar
    drains = strips[1::2]
    if finger < NARROW:
        # no room for a via on the finger: the drain pad sits beside it, off the active
        assert fingers == 1, name
        strip = drains[0]
        middle = finger / 2
        box(cell, METAL1, strip.left, middle - 0.25, strip.right + 0.50, middle + 0.25)
        pad = pya.DBox(strip.right + 0.05, middle - 0.25, strip.right + 0.50, middle + 0.25)
        cut_array(cell, VIA1, pad, VIA_SIZE, VIA_SPACE, 0.035)
        drain = box(cell, METAL2, pad.left, pad.bottom, pad.right, pad.top)
        right = pad.right
    else:
        height = min(DRAIN_BAR_MAX, finger - 0.4)
        bottom = (finger - height) / 2
        for strip in drains:
            middle = strip.center().x
            pad = box(cell, METAL1, middle - DRAIN_PAD / 2, bottom, middle + DRAIN_PAD / 2, bottom + height)
            cut_array(cell, VIA1, pad, VIA_SIZE, VIA_SPACE, 0.035)
        drain = box(cell, METAL2, drains[0].center().x - 0.15, bottom, drains[-1].center().x + 0.15, bottom + height)
        right = strips[-1].right

    body = pya.DBox(0, source.bottom, right, poly_bar.top)
    trans = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return Device(trans, gate, source, drain, body)


def ring(top, kind, outer):
    """A tap ring of four ntap1 or ptap1 PCells inside outer; returns its four Metal1 sides."""
    layout = top.layout()
    sides = [
        pya.DBox(outer.left, outer.bottom, outer.right, outer.bottom + TAP),
        pya.DBox(outer.left, outer.top - TAP, outer.right, outer.top),
        pya.DBox(outer.left, outer.bottom + TAP, outer.left + TAP, outer.top - TAP),
        pya.DBox(outer.right - TAP, outer.bottom + TAP, outer.right, outer.top - TAP),
    ]
    for side in sides:
        piece = side if side.width() > side.height() else side.enlarged(0, -TAP_JOINT)
        tap = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % piece.width(), "l": "%gu" % piece.height()})
        top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(piece.left, piece.bottom)))
        box(top, ACTIV, side.left, side.bottom, side.right, side.top)
        if kind == "ptap1":
            box(top, PSD, side.left - 0.03, side.bottom - 0.03, side.right + 0.03, side.top + 0.03)
        box(top, METAL1, side.left, side.bottom, side.right, side.top)
    if kind == "ntap1":
        box(top, NWELL, outer.left - 0.24, outer.bottom - 0.24, outer.right + 0.24, outer.top + 0.24)
    return dict(zip(("bottom", "top", "left", "right"), sides))


def isolated(top, size, left, bottom):
    """An isolbox (ring contacts on) whose p-well has its lower left corner at (left, bottom); returns the p-well."""
    name, width, height = size
    layout = top.layout()
    pcell = layout.create_cell("isolbox", "SG13_dev", {
        "l": "%gu" % width, "w": "%gu" % height, "cont_ring": "O"})
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(left, bottom)))
    return pya.DBox(left, bottom, left + width - 2 * ISO_RING, bottom + height - 2 * ISO_RING)


def iso_ring(well, side):
    """Middle line of an isolbox's Metal1 ring on one side of its p-well."""
    offset = ISO_RING / 2 + 0.015
    return {"top": well.top + offset, "bottom": well.bottom - offset,
            "left": well.left - offset, "right": well.right + offset}[side]


def body_taps(top, well, device):
    """ptap1 strips at both ends of an isolated p-well, tied to the source bar of the device inside."""
    layout = top.layout()
    source = device.source
    for x in (well.left + ISO_TAP, well.right - ISO_TAP - TAP):
        strip = pya.DBox(x, well.bottom + ISO_TAP, x + TAP, well.top - ISO_TAP)
        tap = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % TAP, "l": "%gu" % strip.height()})
        top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(strip.left, strip.bottom)))
        box(top, METAL1, strip.left, source.bottom, strip.right, strip.top)
    box(top, METAL1, well.left + ISO_TAP, source.bottom, well.right - ISO_TAP, source.top)


def plain_taps(top):
    """Drops the 'well' and 'sub!' labels of the tap PCells, so that the kit's KLayout LVS sees the
    taps as the plain ties that the schematic assumes rather than as tap devices."""
    layout = top.layout()
    label = layout.layer(*LABEL)
    for inst in list(top.each_inst()):
        cell = inst.cell
        if not cell.is_pcell_variant() or cell.pcell_declaration().name() not in ("ntap1", "ptap1"):
            continue
        static = layout.cell(layout.convert_cell_to_static(cell.cell_index()))
        for shape in list(static.shapes(label).each()):
            if shape.is_text() and shape.text_string.lower() in ("well", "sub!"):
                static.shapes(label).erase(shape)
        inst.cell_index = static.cell_index()


def around(bodies, gap):
    total = bodies[0].dup()
    for body in bodies[1:]:
        total += body
    return total.enlarged(gap + TAP, gap + TAP)


def source_to_rail(top, device, side):
    """Joins a source bar to the ring side beside it."""
    source = device.source
    if side.center().y > source.center().y:
        box(top, METAL1, source.left, source.bottom, source.right, side.bottom + 0.1)
    else:
        box(top, METAL1, source.left, side.top - 0.1, source.right, source.top)


def rail(top, side, name):
    area = side.enlarged(0, (RAIL - TAP) / 2)
    via(top, METAL1, METAL2, side)
    port(top, METAL2, area, name)


def gate_strap(top, device, y):
    """Metal2 from the device's gate bar at its left end to y."""
    gate = device.gate
    landing = pya.DBox(gate.left + 0.1, gate.bottom, gate.left + 0.1 + STRAP, gate.top)
    via(top, METAL1, METAL2, landing)
    return box(top, METAL2, landing.left, landing.center().y, landing.right, y)


def drain_strap(top, upper, lower, x0, x1):
    """Metal3 from one drain bar down to another, between x0 and x1."""
    for device in (upper, lower):
        via(top, METAL2, METAL3, pya.DBox(x0, device.drain.bottom, x1, device.drain.top))
    return box(top, METAL3, x0, lower.drain.center().y, x1, upper.drain.center().y)


def track(top, x0, x1, y):
    return box(top, METAL2, x0, y - TRACK / 2, x1, y + TRACK / 2)


# cells

def reach(size):
    """Finger width and the gate bar beyond it."""
    name, width, length, fingers = size
    return width / fingers + GATE_GAP + GATE_BAR


def gate_pair(top, p, n):
    """One Metal2 strap from a PMOS gate bar down to the NMOS gate bar below it."""
    strap = gate_strap(top, p, n.gate.center().y)
    via(top, METAL1, METAL2, pya.DBox(strap.left, n.gate.bottom, strap.right, n.gate.top))
    return strap


def output(top, p, n):
    """Metal3 from the PMOS drain bar to the NMOS drain bar, at their right end."""
    x1 = min(p.drain.right, n.drain.right)
    x0 = max(x1 - 1.0, p.drain.left, n.drain.left)
    return drain_strap(top, p, n, x0, x1)


def link(top, strap, x1, y):
    """Channel track from an output strap to the gate strap at x1."""
    via(top, METAL2, METAL3, pya.DBox(strap.left, y - TRACK / 2, strap.right, y + TRACK / 2))
    return track(top, strap.left, x1, y)


def rows(p_reach, n_reach, channel):
    """Channel edges and the NMOS row's origin, for PMOS sources up at y = 0."""
    channel_top = -p_reach - RING_GAP - TAP
    channel_bottom = channel_top - channel
    return channel_top, channel_bottom, channel_bottom - TAP - RING_GAP - n_reach


def chain(top, stages, y, nets):
    """The taper's chain on one channel track, from the cmd port: each stage's output strap to the
    next stage's gate strap, the inner nets named; returns the output straps."""
    straps = [gate_pair(top, p, n) for p, n in stages]
    port(top, METAL2, pya.DBox(straps[0].left, y - TRACK / 2, straps[0].right, y + TRACK / 2), "cmd")
    outputs = [output(top, p, n) for p, n in stages]
    for strap, following in zip(outputs, straps[1:]):
        link(top, strap, following.right, y)
    for strap, net in zip(outputs, nets):
        label(top, METAL3, strap, net)
    return outputs


def taper(top, sizes, n_row):
    """Inverter stages side by side from x = 0, each PMOS flipped over its NMOS."""
    stages = []
    x = 0.0
    for p_size, n_size in sizes:
        p = mos(top, "pmos", p_size, x, 0.0, flip=True)
        n = mos(top, "nmos", n_size, x, n_row)
        stages.append((p, n))
        x = max(p.body.right, n.body.right) + DEVICE_GAP
    return stages, x


def draw_ls_driver(layout):
    top = layout.create_cell("ls_driver")

    # rows: PMOS sources up at y = 0, NMOS sources down at n_row
    p_reach = max(reach(size) for size in [p for p, n in LS_TAPER] + [LS_M8, LS_M9])
    n_reach = max(reach(size) for size in [n for p, n in LS_TAPER] + [LS_M10])
    channel_top, channel_bottom, n_row = rows(p_reach, n_reach, CHANNEL)

    # taper
    stages, x = taper(top, LS_TAPER, n_row)

    # latch pair in two n-wells, then M10 under M9
    m8 = mos(top, "pmos", LS_M8, x, 0.0, flip=True)
    p_ring = ring(top, "ntap1", around([p.body for p, n in stages] + [m8.body], RING_GAP))
    m9_left = p_ring["right"].right + WELL_GAP + TAP + RING_GAP
    m9 = mos(top, "pmos", LS_M9, m9_left, 0.0, flip=True)
    m9_ring = ring(top, "ntap1", around([m9.body], RING_GAP))
    m10 = mos(top, "nmos", LS_M10, m9_left - LS_M10_SHIFT, n_row)
    n_ring = ring(top, "ptap1", around([n.body for p, n in stages] + [m10.body], RING_GAP))

    # rails
    for p, n in stages:
        source_to_rail(top, p, p_ring["top"])
        source_to_rail(top, n, n_ring["bottom"])
    source_to_rail(top, m8, p_ring["top"])
    source_to_rail(top, m10, n_ring["bottom"])
    rail(top, p_ring["top"], "vddn")
    rail(top, n_ring["bottom"], "vss")

    # taper chain through the channel: cmd, b1, b2, then g to M8 and M10
    y_track = channel_bottom + 1.5
    outputs = chain(top, stages, y_track, ["b1", "b2", "g"])
    gate_strap(top, m8, y_track)
    m10_strap = gate_strap(top, m10, y_track)
    link(top, outputs[-1], m10_strap.right, y_track)

    # n1: M8 drain bar across to M9's ring, which ties M9's source and well
    drain = m8.drain
    n1 = box(top, METAL2, drain.right, drain.bottom, m9_ring["left"].right, drain.top)
    label(top, METAL2, n1, "n1")
    via(top, METAL1, METAL2, pya.DBox(m9_ring["left"].left, drain.bottom, m9_ring["left"].right, drain.top))
    source_to_rail(top, m9, m9_ring["top"])

    # nfb to M9's gate, ndr from M9 to M10
    nfb = gate_strap(top, m9, channel_top - 1.2)
    port(top, METAL2, pya.DBox(nfb.left, nfb.bottom, nfb.right, nfb.bottom + 0.6), "nfb")
    x0 = max(m9.drain.left, m10.drain.left)
    x1 = min(m9.drain.right, m10.drain.right)
    ndr = drain_strap(top, m9, m10, x0, x1)
    port(top, METAL3, pya.DBox(ndr.left, channel_bottom + 2.5, ndr.right, channel_top - 0.5), "ndr")
    return top


def draw_hs_startup(layout):
    top = layout.create_cell("hs_startup")
    ms = mos(top, "nmos", HS_MS, 0.0, 0.0)
    taps = ring(top, "ptap1", around([ms.body], RING_GAP))
    rail(top, taps["right"], "vss")

    # vb on the gate, pds on the source, pdr on the drain
    above = taps["top"].top + 1.0
    below = taps["bottom"].bottom - 1.0
    vb = gate_strap(top, ms, above)
    port(top, METAL2, pya.DBox(vb.left, above - 0.8, vb.right, above), "vb")
    source = ms.source
    landing = pya.DBox(source.left + 0.1, source.bottom, source.left + 0.1 + STRAP, source.top)
    via(top, METAL1, METAL2, landing)
    box(top, METAL2, landing.left, landing.top, landing.right, below)
    port(top, METAL2, pya.DBox(landing.left, below, landing.right, below + 0.8), "pds")
    drain = ms.drain
    via(top, METAL2, METAL3, drain)
    box(top, METAL3, drain.left, drain.bottom, drain.right, above)
    port(top, METAL3, pya.DBox(drain.left, above - 0.8, drain.right, above), "pdr")
    return top


def draw_hs_driver(layout):
    top = layout.create_cell("hs_driver")

    # rows: PMOS sources up at y = 0, NMOS sources down at n_row; the isolboxes sit in the NMOS row
    p_sizes = [p for p, n in HS_TAPER] + [HS_M5, HS_MR, HS_KEEPER[0], HS_TRIP[0]]
    n_sizes = [n for p, n in HS_TAPER] + [HS_M6, HS_M7, HS_MF, HS_KEEPER[1], HS_TRIP[1]]
    p_reach = max(reach(size) for size in p_sizes)
    n_reach = max([reach(size) for size in n_sizes] + [HS_D1[2] - ISO_RING - ISO_DEVICE])
    channel_top, channel_bottom, n_row = rows(p_reach, n_reach, HS_CHANNEL)

    # taper and M7
    stages, x = taper(top, HS_TAPER, n_row)
    m7 = mos(top, "nmos", HS_M7, x, n_row)

    # M6 and MF side by side in their own isolated p-wells, M5 above M6
    well1 = isolated(top, HS_D1, m7.body.right + DEVICE_GAP + ISO_RING, n_row - ISO_DEVICE)
    m6 = mos(top, "nmos", HS_M6, well1.left + ISO_TAP + TAP + RING_GAP, n_row)
    body_taps(top, well1, m6)
    well2 = isolated(top, HS_D2, well1.right + 2 * ISO_RING + WELL_GAP, n_row - ISO_DEVICE)
    mf = mos(top, "nmos", HS_MF, well2.left + ISO_TAP + TAP + RING_GAP, n_row)
    body_taps(top, well2, mf)
    m5 = mos(top, "pmos", HS_M5, m6.body.left - HS_M5_SHIFT, 0.0, flip=True)

    # MR alone in the PMOS row, then the keeper and the trip inverter
    x = well2.right + ISO_RING + DEVICE_GAP
    mr = mos(top, "pmos", HS_MR, x, 0.0, flip=True)
    x = mr.body.right + DEVICE_GAP
    kp = mos(top, "pmos", HS_KEEPER[0], x, 0.0, flip=True)
    kn = mos(top, "nmos", HS_KEEPER[1], x, n_row)
    x = max(kp.body.right, kn.body.right) + DEVICE_GAP
    tp = mos(top, "pmos", HS_TRIP[0], x, 0.0, flip=True)
    tn = mos(top, "nmos", HS_TRIP[1], x, n_row)

    # one n-well ring on VB, one substrate ring on VSS around the NMOS and both isolboxes
    pmos = [p for p, n in stages] + [m5, mr, kp, tp]
    wells = [well.enlarged(ISO_RING, ISO_RING) for well in (well1, well2)]
    p_ring = ring(top, "ntap1", around([p.body for p in pmos], RING_GAP))
    n_ring = ring(top, "ptap1", around([n.body for p, n in stages] + [m7.body, kn.body, tn.body] + wells, RING_GAP))

    # rails: VB and VSS on the rings, VSSP over the NMOS sources
    for p in pmos:
        source_to_rail(top, p, p_ring["top"])
    rail(top, p_ring["top"], "vb")
    rail(top, n_ring["bottom"], "vss")
    # M7 sinks the whole pull-down of PDR, so VSSP gets wide Metal2 under the sources and a Metal3
    # drop at M7 itself as well as at the end of each group
    rail_top = n_ring["bottom"].top + (RAIL - TAP) / 2
    vssp_bottom = rail_top + 0.3
    groups = [[n for p, n in stages] + [m7], [kn, tn]]
    for group in groups:
        for n in group:
            via(top, METAL1, METAL2, n.source)
        box(top, METAL2, group[0].source.left, vssp_bottom, group[-1].source.right, group[-1].source.top)

    # the two VSSP groups meet on Metal3 below the substrate ring
    rail_bottom = n_ring["bottom"].bottom - (RAIL - TAP) / 2
    vssp = pya.DBox(0, rail_bottom - 2.6, 0, rail_bottom - 0.6)
    drops = []
    for source in (stages[-1][1].source, m7.source, tn.source):
        drop = pya.DBox(source.left, vssp_bottom, source.right - 0.5, vssp_bottom + 0.6)
        via(top, METAL2, METAL3, drop)
        drops.append(box(top, METAL3, drop.left, vssp.bottom, drop.right, drop.top))
    port(top, METAL3, pya.DBox(drops[0].left, vssp.bottom, drops[-1].right, vssp.top), "vssp")

    # isolbox rings to VB: Metal3 from the n-well ring of the PMOS, and Metal1 between the two isolboxes
    side = p_ring["bottom"]
    x1 = well1.right - 3.0
    x0 = x1 - 2.0
    stack(top, METAL1, METAL3, pya.DBox(x0, side.bottom, x1, side.top))
    ring_y = iso_ring(well1, "top")
    stack(top, METAL1, METAL3, pya.DBox(x0, ring_y - 0.25, x1, ring_y + 0.25))
    box(top, METAL3, x0, ring_y, x1, side.center().y)
    middle = well1.center().y
    box(top, METAL1, iso_ring(well1, "right"), middle - 0.5, iso_ring(well2, "left"), middle + 0.5)

    # channel tracks, from the bottom: pfb stub, lsoff, taper and arm, k (Metal2, then Metal3), lsoff (Metal4)
    y_lsoff = channel_bottom + 2.0
    y_arm = channel_bottom + 3.0
    y_k = channel_bottom + 4.0
    y_k3 = channel_bottom + 5.0
    y_lsoff4 = channel_bottom + 6.0

    # taper chain: cmd, a1, a2, a3, then arm to M7, M5 and MR
    outputs = chain(top, stages, y_arm, ["a1", "a2", "a3"])
    m7_gate = gate_strap(top, m7, y_arm)
    gate_strap(top, m5, y_arm)
    mr_gate = gate_strap(top, mr, y_arm)
    link(top, outputs[-1], mr_gate.right, y_arm)
    x0 = outputs[-1].right + 0.3
    port(top, METAL2, pya.DBox(x0, y_arm - TRACK / 2, m7_gate.left - 0.3, y_arm + TRACK / 2), "arm")

    # pfb on M6's gate
    pfb = gate_strap(top, m6, channel_bottom + 1.2)
    port(top, METAL2, pya.DBox(pfb.left, channel_bottom + 0.4, pfb.right, channel_bottom + 1.2), "pfb")

    # pdr: M5's drain bar down to M6's, then a Metal3 plate over the drain halves of M6 and MF
    x0 = max(m5.drain.left, m6.drain.left)
    x1 = min(m5.drain.right, m6.drain.right)
    via(top, METAL2, METAL3, pya.DBox(x0, m5.drain.bottom, x1, m5.drain.top))
    for device in (m6, mf):
        via(top, METAL2, METAL3, device.drain)
    box(top, METAL3, x0, m6.drain.bottom, x1, m5.drain.top)
    box(top, METAL3, m6.drain.left, m6.drain.bottom, mf.drain.right, n_row + reach(HS_M6) - GATE_BAR - GATE_GAP)
    port(top, METAL3, pya.DBox(x0, channel_bottom + 0.5, x1, channel_top - 0.5), "pdr")

    # pds: a Metal3 plate from M7's drain bar over the source halves of M6 and MF
    for device in (m6, mf):
        stack(top, METAL1, METAL3, device.source)
    via(top, METAL2, METAL3, m7.drain)
    plate = pya.DBox(m7.drain.left, n_row - 0.5, mf.source.right, m6.drain.bottom - WIDE_SPACE)
    box(top, METAL3, plate.left, plate.bottom, plate.right, plate.top)
    box(top, METAL3, m7.drain.left, plate.bottom, m7.drain.right, m7.drain.top)
    port(top, METAL3, plate, "pds")

    # lsoff: MF's gate to the keeper's gate on Metal2, and back from the trip inverter on Metal4
    mf_gate = gate_strap(top, mf, y_lsoff)
    keeper_gate = gate_pair(top, kp, kn)
    label(top, METAL2, track(top, mf_gate.left, keeper_gate.right, y_lsoff), "lsoff")
    keeper_out = output(top, kp, kn)
    trip_gate = gate_pair(top, tp, tn)
    trip_out = output(top, tp, tn)
    via(top, METAL3, METAL4, pya.DBox(trip_out.left, y_lsoff4 - TRACK / 2, trip_out.right, y_lsoff4 + TRACK / 2))
    stack(top, METAL2, METAL4, pya.DBox(keeper_gate.left, y_lsoff4 - TRACK / 2, keeper_gate.right, y_lsoff4 + TRACK / 2))
    box(top, METAL4, keeper_gate.left, y_lsoff4 - TRACK / 2, trip_out.right, y_lsoff4 + TRACK / 2)

    # k: MR's drain on Metal3 to the keeper's output, then on Metal2 to the trip inverter and C3
    via(top, METAL2, METAL3, mr.drain)
    box(top, METAL3, mr.drain.left, y_k3 - TRACK / 2, mr.drain.right, mr.drain.top)
    label(top, METAL3, box(top, METAL3, mr.drain.left, y_k3 - TRACK / 2, keeper_out.right, y_k3 + TRACK / 2), "k")
    link(top, keeper_out, trip_gate.right, y_k)

    # C3 right of the rings: bottom plate (Metal5) on k through a tab, top plate on ndr
    name, width, length = HS_C3
    cap = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % width, "l": "%gu" % length})
    left = max(p_ring["right"].right, n_ring["right"].right) + 4.0
    bottom = y_k - length / 2
    top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(left, bottom)))
    tab = pya.DBox(left - 3.0, y_k - TRACK / 2, left - 2.0, y_k + TRACK / 2)
    stack(top, METAL2, METAL5, tab)
    box(top, METAL5, tab.left, tab.bottom, left, tab.top)
    track(top, trip_gate.left, tab.right, y_k)
    port(top, TOPMETAL1, pya.DBox(left + width / 2 - 2, bottom + length / 2 - 2, left + width / 2 + 2, bottom + length / 2 + 2), "ndr")

    plain_taps(top)
    return top


CELLS = {
    "ls_driver": draw_ls_driver,
    "hs_startup": draw_hs_startup,
    "hs_driver": draw_hs_driver,
}


def main():
    os.makedirs(OUT, exist_ok=True)
    for name, draw in CELLS.items():
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        draw(layout)
        layout.write(os.path.join(OUT, name + ".gds"))


main()
