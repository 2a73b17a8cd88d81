import pya

# LAYERS
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "via1": (19, 0), "metal3": (30, 0), "via2": (29, 0), "nwell": (31, 0), "psd": (14, 0),
    "metal3_pin": (30, 2), "metal3_text": (30, 25),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ota")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


pcells = {}


def place(kind, x, y, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", {k: v for k, v in params.items()})
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(snap(x), snap(y))))


# DEVICES
# name: kind, finger width, length, drain, gate, source, bulk, fingers
DEVICES = {
    "xtail": ("pmos", 4, 12, "ps", "vbp", "vdd", "vdd", 48),
    "xinp": ("pmos", 5, 2, "fn", "xp", "ps", "ps", 80),
    "xinn": ("pmos", 5, 2, "fp", "xn", "ps", "ps", 80),
    "xsinkn": ("nmos", 4, 20, "fn", "vbs", "vss", "vss", 33),
    "xsinkp": ("nmos", 4, 20, "fp", "vbs", "vss", "vss", 33),
    "xsfeed": ("pmos", 4, 12, "sf", "vbp", "vdd", "vdd", 6),
    "xsfeedcas": ("pmos", 4, 1, "vbs", "vcp", "sf", "vdd", 2),
    "xsrefcas": ("nmos", 5, 4, "vbs", "vcs", "sref", "vss", 8),
    "xsref": ("nmos", 4, 20, "sref", "vbs", "vss", "vss", 6),
    "xcfeed": ("pmos", 4, 12, "cf", "vbp", "vdd", "vdd", 3),
    "xcfeedcas": ("pmos", 4, 1, "vcs", "vcp", "cf", "vdd", 1),
    "xcdiode": ("nmos", 1.5, 8, "vcs", "vcs", "vss", "vss", 1),
    "xcasn": ("nmos", 5, 4, "outn", "vcs", "fn", "vss", 12),
    "xcasp": ("nmos", 5, 4, "outp", "vcs", "fp", "vss", 12),
    "xcapn": ("pmos", 4, 2, "outn", "vcp", "tn", "vdd", 3),
    "xcapp": ("pmos", 4, 2, "outp", "vcp", "tp", "vdd", 3),
    "xfixn": ("pmos", 4, 12, "tn", "vbp", "vdd", "vdd", 3),
    "xfixp": ("pmos", 4, 12, "tp", "vbp", "vdd", "vdd", 3),
    "xctln": ("pmos", 2, 12, "tn", "cmc", "vdd", "vdd", 6),
    "xctlp": ("pmos", 2, 12, "tp", "cmc", "vdd", "vdd", 6),
    # shorted dummies at the ends of the pair's rows, dropped by LVS
    "dummy": ("pmos", 5, 2, "ps", "ps", "ps", "ps", 0),
}

# Nets reached from the left channel; the rest from the right one, so the
# inputs (left, pair rows only) never run beside the outputs (right).
LEFT_NETS = ["xp", "xn", "ps", "vbp", "cmc", "vcp", "vdd", "vss", "vbs", "vcs", "sref", "sf", "cf"]
RIGHT_NETS = ["fn", "fp", "outn", "outp", "tn", "tp"]
PORTS = ["xp", "xn", "outp", "outn", "cmc", "vbp", "vcp", "vdd", "vss"]

CHANNEL = 3.0      # row edge to the first trunk
TRUNK_PITCH = 1.4
TRUNK_WIDTH = 0.6
TRACK_WIDTH = 0.3
UNIT_GAP = 0.5
ROW_GAP = 0.9      # upper edge of a row's poly to the next row's origin
STRIP = 0.3        # source or drain strip of a PCell

left_edge = -CHANNEL
trunk_x = {}
for index, net in enumerate(LEFT_NETS):
    trunk_x[net] = left_edge - index * TRUNK_PITCH
m2_runs = []       # (net, y, x1, x2) horizontal Metal2 pieces
trunk_reach = {}   # net: [lowest y, highest y]
placed_fingers = {name: 0 for name in DEVICES}


def reach(net, y):
    low, high = trunk_reach.get(net, (y, y))
    trunk_reach[net] = (min(low, y), max(high, y))


def via1(x, y):
    rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect("metal2", x - 0.145, y - TRACK_WIDTH / 2, x + 0.145, y + TRACK_WIDTH / 2)


def run_to_trunk(net, y, x_from, x_to):
    m2_runs.append((net, y, x_from, x_to))
    reach(net, y)


def draw_run(net, y, x_from, x_to):
    """Metal2 at y from the row to the net's trunk, with Via2 there."""
    x = trunk_x[net]
    if x < x_from:
        x1, x2 = x - TRUNK_WIDTH / 2, x_to
    else:
        x1, x2 = x_from, x + TRUNK_WIDTH / 2
    rect("metal2", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
    rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return x1, x2


def unit_width(length, fingers):
    return fingers * (length + 0.38) + STRIP


def draw_row(y, units, tracks, gate_side, abut=False):
    """Place a row of PCell units from x = 0 at y and wire it.

    units: list of (device, fingers). tracks: net -> Metal2 height over the
    row's bottom. gate_side: gate net -> "bottom" or "top". Abutted units
    share their end strips, which must then be on one net.
    Returns the row's right end and the top of its poly.
    """
    height = max(DEVICES[name][1] for name, _ in units)
    strips = {}                     # x of a strip's left edge: (net, finger width)
    contacts = {"bottom": [], "top": []}
    x0 = x = 0.0
    for name, fingers in units:
        kind, width, length, drain, gate, source, _, _ = DEVICES[name]
        count = max(fingers, 1)
        place(kind, x, y, w=f"{width * count:g}u", l=f"{length:g}u", ng=count)
        placed_fingers[name] += fingers
        pitch = length + 0.38
        for strip in range(count + 1):
            strips.setdefault(round(x + strip * pitch, 3), (source if strip % 2 == 0 else drain, width))
        side = gate_side[gate] if name != "dummy" else "bottom"
        for finger in range(count):
            left = x + 0.34 + finger * pitch
            centre = left + length / 2
            # each finger reaches its own contact under the bus; narrower
            # units reach the row's top bus
            if side == "top":
                rect("poly", left, y + width, left + length, y + height + 0.58)
            else:
                rect("poly", left, y - 0.58, left + length, y)
            if name == "dummy":
                # gate tied to the dummy's outer strip under the row
                outer = x if x < x0 + 0.01 else x + pitch
                rect("cont", centre - 0.08, y - 0.46, centre + 0.08, y - 0.30)
                rect("metal1", min(outer + 0.07, centre - 0.13), y - 0.51,
                     max(outer + 0.23, centre + 0.13), y - 0.25)
                rect("metal1", outer + 0.07, y - 0.51, outer + 0.23, y + 0.3)
            else:
                contacts[side].append((centre, gate))
        x += unit_width(length, count) - (STRIP if abut else -UNIT_GAP)
    right = x - (0 if abut else UNIT_GAP) + (STRIP if abut else 0)
    if DEVICES[units[0][0]][0] == "pmos":
        # one pSD over the row, so the units' own pSD leaves no narrow gaps
        rect("psd", x0 - 0.18, y - 0.3, right + 0.18, y + height + 0.3)

    # gate contacts and buses
    for side, points in contacts.items():
        if not points:
            continue
        nets = {net for _, net in points}
        assert len(nets) == 1, (y, side, nets)
        net = nets.pop()
        bus_y = y - 0.38 if side == "bottom" else y + height + 0.38
        for centre, _ in points:
            rect("cont", centre - 0.08, bus_y - 0.08, centre + 0.08, bus_y + 0.08)
        first = min(c for c, _ in points)
        last = max(c for c, _ in points)
        rect("metal1", first - 0.13, bus_y - 0.13, max(last, first + 0.4) + 0.145, bus_y + 0.13)
        via1(first + 0.4, bus_y)
        run_to_trunk(net, bus_y, first + 0.4, first + 0.4)

    # strips down to their Metal2 tracks
    ends = {}
    for strip_x, (net, width) in sorted(strips.items()):
        track = tracks[net]
        assert 0.2 <= track <= width - 0.2, (net, track, width)
        centre = strip_x + 0.15
        via1(centre, y + track)
        low, high = ends.get(net, (centre, centre))
        ends[net] = (min(low, centre), max(high, centre))
    for net, (low, high) in ends.items():
        run_to_trunk(net, y + tracks[net], low - 0.145, high + 0.145)
    return right, y + height + (0.58 if contacts["top"] else 0.18)


def ring(kind, x1, y1, x2, y2, net):
    """Tap ring of four PCell bars whose outer edges are x1, y1, x2, y2."""
    cell = "ptap1" if kind == "p" else "ntap1"
    gap = 0.3
    place(cell, x1, y1, w=f"{x2 - x1:.3f}u", l="1u")
    place(cell, x1, y2 - 1, w=f"{x2 - x1:.3f}u", l="1u")
    side = y2 - y1 - 2 - 2 * gap
    place(cell, x1, y1 + 1 + gap, w="1u", l=f"{side:.3f}u")
    place(cell, x2 - 1, y1 + 1 + gap, w="1u", l=f"{side:.3f}u")
    # Metal1 strap over the whole ring, corners included
    rect("metal1", x1 + 0.2, y1 + 0.2, x2 - 0.2, y1 + 0.8)
    rect("metal1", x1 + 0.2, y2 - 0.8, x2 - 0.2, y2 - 0.2)
    rect("metal1", x1 + 0.2, y1 + 0.2, x1 + 0.8, y2 - 0.2)
    rect("metal1", x2 - 0.8, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    if kind == "p":
        # pSD across the corner gaps, which are narrower than pSD.b
        rect("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y1 + 1.03)
        rect("psd", x1 - 0.03, y2 - 1.03, x2 + 0.03, y2 + 0.03)
        rect("psd", x1 - 0.03, y1 - 0.03, x1 + 1.03, y2 + 0.03)
        rect("psd", x2 - 1.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    via1(x1 + 0.5, y1 + 0.5)
    run_to_trunk(net, y1 + 0.5, x1 + 0.5, x1 + 0.5)


def tap_strip(kind, x1, x2, y):
    """Tap bar across a ring, from its left to its right outer edge."""
    cell = "ptap1" if kind == "p" else "ntap1"
    place(cell, x1 + 1.3, y, w=f"{x2 - x1 - 2.6:.3f}u", l="1u")
    rect("metal1", x1 + 0.2, y + 0.2, x2 - 0.2, y + 0.8)
    if kind == "p":
        rect("psd", x1 - 0.03, y - 0.03, x2 + 0.03, y + 1.03)


def pattern(text, names):
    return [(names[letter], 1) for letter in text.split()]


# NMOS SINKS
# xsinkn (n), xsinkp (p) and xsref (r) in single 4 x 20 um fingers. Each row
# is symmetric about its middle, so the three share a centroid along the
# rows, and across them the sinks' centroids lie 0.03 of a row pitch apart.
# xcdiode ends row 4.
sinks = {"n": "xsinkn", "p": "xsinkp", "r": "xsref", "d": "xcdiode"}
sink_rows = [
    "n p p n r n p p n",
    "p n n p r p n n p",
    "n p p n r n p p n",
    "n p n p n p n p n",
    "p n p n p n p n p d",
    "p n n p r p n n p",
    "n p p n r n p p n",
    "p n n p r p n n p",
]
sink_tracks = {"vss": 0.4, "vcs": 1.2, "fn": 2.0, "fp": 2.8, "sref": 3.6}

y = 0.0
nmos_bottom = y - 0.9
right_ends = []
# Tap bars across the array keep every device within the 20 um of a tie
# that latch-up asks for (LU.a, LU.b).
strips = []
for row, text in enumerate(sink_rows):
    right, top_edge = draw_row(y, pattern(text, sinks), sink_tracks, {"vbs": "bottom", "vcs": "top"})
    right_ends.append(right)
    if row in (2, 5):
        strips.append(("p", top_edge + 0.3))
        y = top_edge + 1.3 + ROW_GAP
    else:
        y = top_edge + ROW_GAP

# NMOS CASCODES
# xsrefcas beside the sink reference's nets; xcasn and xcasp interdigitated
cascodes = {"n": "xcasn", "p": "xcasp", "r": "xsrefcas"}
cascode_text = "r r r r r r r r " + " ".join(["n p p n"] * 6)
right, top_edge = draw_row(y, pattern(cascode_text, cascodes),
                           {"sref": 0.4, "vbs": 1.2, "fn": 2.0, "fp": 2.8, "outn": 3.6, "outp": 4.4},
                           {"vcs": "bottom"})
right_ends.append(right)
nmos_top = top_edge + 0.6
nmos_right = max(right_ends) + 1.5
ring("p", -2.5, nmos_bottom - 1.0, nmos_right + 1.0, nmos_top + 1.0, "vss")
for kind, y_strip in strips:
    tap_strip(kind, -2.5, nmos_right + 1.0, y_strip)
strips = []

# PMOS IN THE VDD WELL
well_bottom = nmos_top + 2.0
y = well_bottom + 1.0 + ROW_GAP
right_ends = []

# Controlled top sources in 2 x 12 um fingers, in the order n p p n.
controls = {"n": "xctln", "p": "xctlp"}
right, top_edge = draw_row(y, pattern(" ".join(["n p p n"] * 3), controls),
                           {"vdd": 0.35, "tn": 1.0, "tp": 1.65}, {"cmc": "top"})
right_ends.append(right)
y = top_edge + ROW_GAP

# Fixed top sources n p n p p n (three each cannot share a centroid exactly),
# with the sink and cascode feeds on the same 4 x 12 um unit at the left.
fixed = {"n": "xfixn", "p": "xfixp", "s": "xsfeed", "c": "xcfeed"}
right, top_edge = draw_row(y, pattern("s s s c c c s s s n p n p p n", fixed),
                           {"vdd": 0.4, "sf": 1.2, "cf": 2.0, "tn": 2.8, "tp": 3.6}, {"vbp": "bottom"})
right_ends.append(right)
y = top_edge + ROW_GAP

# Tail: 48 units of 4 x 12 um, the vbp unit, in four rows below the pair.
# The first row also holds the PMOS cascodes, whose gates (vcp) take the
# row's top side: the local bias cascodes at its left end, and xcapn and
# xcapp interdigitated at its right end, next to the output trunks.
caps = {"n": "xcapn", "p": "xcapp"}
first_tail_row = ([("xsfeedcas", 1), ("xcfeedcas", 1), ("xsfeedcas", 1)] + [("xtail", 1)] * 12
                  + pattern("n p n p p n", caps))
tail_tracks = {"vdd": 0.3, "vbs": 0.98, "ps": 1.66, "sf": 2.34, "vcs": 3.02, "cf": 3.7,
               "tn": 0.3, "tp": 0.98, "outn": 1.66, "outp": 2.34}
for row in range(4):
    units = first_tail_row if row == 0 else [("xtail", 1)] * 12
    right, top_edge = draw_row(y, units, tail_tracks, {"vbp": "bottom", "vcp": "top"})
    right_ends.append(right)
    if row == 0:
        strips.append(("n", top_edge + 0.3))
        y = top_edge + 1.3 + ROW_GAP
    else:
        y = top_edge + ROW_GAP
well_top = top_edge + 0.6 + 1.0
well_right = max(right_ends) + 1.5
ring("n", -2.5, well_bottom, well_right + 1.0, well_top, "vdd")
for kind, y_strip in strips:
    tap_strip(kind, -2.5, well_right + 1.0, y_strip)
rect("nwell", -2.74, well_bottom - 0.24, well_right + 1.24, well_top + 0.24)

# INPUT PAIR IN ITS OWN WELL ON PS
# Common centroid: units of ten 5 x 2 um fingers, A B B A A B B A over
# B A A B B A A B, so xinp (A) and xinn (B) share a centroid in both
# directions. The units abut on their source strips and each row ends in a
# shorted dummy finger, so every active finger sees the same neighbours.
pair_bottom = well_top + 2.4
y = pair_bottom + 1.0 + ROW_GAP
pair = {"A": "xinp", "B": "xinn"}
right_ends = []
for text in ["A B B A A B B A", "B A A B B A A B"]:
    units = [("dummy", 1)] + [(pair[letter], 10) for letter in text.split()] + [("dummy", 1)]
    right, top_edge = draw_row(y, units, {"fn": 1.2, "ps": 2.5, "fp": 3.8},
                               {"xp": "bottom", "xn": "top"}, abut=True)
    right_ends.append(right)
    y = top_edge + ROW_GAP
pair_top = top_edge + 0.6 + 1.0
pair_right = max(right_ends) + 1.5
ring("n", -2.5, pair_bottom, pair_right + 1.0, pair_top, "ps")
rect("nwell", -2.74, pair_bottom - 0.24, pair_right + 1.24, pair_top + 0.24)

# TRUNKS
right_edge = max(nmos_right, well_right, pair_right) + 1.0 + CHANNEL
for index, net in enumerate(RIGHT_NETS):
    trunk_x[net] = right_edge + index * TRUNK_PITCH
# Metal2 runs, checked against each other before they are drawn
drawn = []
for net, y_run, x_from, x_to in m2_runs:
    x1, x2 = draw_run(net, y_run, x_from, x_to)
    for other, y_other, o1, o2 in drawn:
        if other != net and abs(y_other - y_run) < TRACK_WIDTH + 0.21 and x1 < o2 + 0.21 and o1 < x2 + 0.21:
            raise AssertionError(f"Metal2 of {net} and {other} at y {y_run:.2f}")
    drawn.append((net, y_run, x1, x2))

for net, (low, high) in trunk_reach.items():
    x = trunk_x[net]
    low = min(low, high - 1.2)
    rect("metal3", x - TRUNK_WIDTH / 2, low - 0.3, x + TRUNK_WIDTH / 2, high + 0.3)

# PORTS
for net in PORTS:
    x = trunk_x[net]
    low, high = trunk_reach[net]
    rect("metal3_pin", x - TRUNK_WIDTH / 2, high - 0.7, x + TRUNK_WIDTH / 2, high + 0.3)
    top.shapes(layer["metal3_text"]).insert(pya.DText(net, pya.DTrans(snap(x), snap(high - 0.2))))

for name, (_, _, _, _, _, _, _, fingers) in DEVICES.items():
    assert name == "dummy" or placed_fingers[name] == fingers, (name, placed_fingers[name], fingers)

layout.write(output)
