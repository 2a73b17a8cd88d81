import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0),
    "metal3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
PIN = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67, "topmetal1": 126}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def wire(cell, name, x1, y1, x2, y2, width):
    # straight run of metal between two points, either horizontal or vertical
    half = width / 2
    rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def stack(cell, x, y, bottom, top):
    # via stack with 0.4 um pads, which meet the minimum area of Metal2 to Metal5
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        rect(cell, METALS[index], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for index in range(low, high):
        rect(cell, VIAS[index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, name, text, x1, y1, x2, y2):
    number = PIN[name]
    cell.shapes(layout.layer(number, 2)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
    cell.shapes(layout.layer(number, 25)).insert(pya.Text(text, pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


# PCELL PLACEMENT
pcells = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def boxes(cell, name):
    found = set()
    iterator = cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        found.add(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    return sorted(found, key=lambda box: (box.left, box.bottom))


class Device:
    # a MOS PCell placed with its Activ corner at (x, y); strips and gates in um
    def __init__(self, cell, kind, w, l, ng, x, y):
        master = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        cell.insert(pya.CellInstArray(master.cell_index(), pya.Trans(um(x), um(y))))
        self.cell = cell
        active = boxes(master, "activ")
        self.y0 = y + min(box.bottom for box in active) / 1000
        self.y1 = y + max(box.top for box in active) / 1000
        self.strips = [(x + box.left / 1000, x + box.right / 1000)
                       for box in boxes(master, "metal1") if box.width() == 160]
        self.gates = [(x + box.left / 1000, x + box.right / 1000, y + box.bottom / 1000, y + box.top / 1000)
                      for box in boxes(master, "gatpoly")]
        self.x0 = x
        self.x1 = x + max(box.right for box in active) / 1000

    def strip(self, index):
        left, right = self.strips[index]
        return (left + right) / 2

    def gate_bar(self, side):
        # poly bar across every finger with a contact per finger under a Metal1 line; returns the line's centre y
        if side == "top":
            bar = (self.y1 + 0.15, self.y1 + 0.45)
        else:
            bar = (self.y0 - 0.45, self.y0 - 0.15)
        left, right = self.gates[0][0], self.gates[-1][1]
        rect(self.cell, "gatpoly", left, bar[0], right, bar[1])
        for x1, x2, g0, g1 in self.gates:
            if side == "top":
                rect(self.cell, "gatpoly", x1, g1 - 0.01, x2, bar[0])
            else:
                rect(self.cell, "gatpoly", x1, bar[1], x2, g0 + 0.01)
            centre = (x1 + x2) / 2
            rect(self.cell, "cont", centre - 0.08, bar[0] + 0.07, centre + 0.08, bar[0] + 0.23)
        # the Metal1 line keeps 0.2 um from the strips on the Activ side
        low = bar[0] + (0.05 if side == "top" else 0.02)
        rect(self.cell, "metal1", left, low, right, low + 0.23)
        self.gate_line = (left, right)
        return low + 0.115

    def extend(self, index, y):
        # carry a source or drain strip's Metal1 to height y
        left, right = self.strips[index]
        rect(self.cell, "metal1", left, min(y, self.y0), right, max(y, self.y1))

    def via(self, index, y, top="metal2"):
        x = self.strip(index)
        rect(self.cell, "metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        rect(self.cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if top == "metal2":
            rect(self.cell, "metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        else:
            rect(self.cell, "metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            rect(self.cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            stack(self.cell, x, y, "metal2", top)


def ntie():
    # the ntap1 PCell's Activ, contacts and Metal1 without its nBuLay, whose
    # spacing rules to other nets (NBL.c, NBL.d) would push the wells 3.2 um apart
    if "ntie" not in pcells:
        master = pcell("ntap1", {"w": "1u", "l": "1u"})
        tie = layout.create_cell("ntie")
        for name in ("activ", "cont", "metal1", "nwell"):
            for box in boxes(master, name):
                tie.shapes(layer[name]).insert(box)
        pcells["ntie"] = tie
    return pcells["ntie"]


def tap(cell, kind, x, y):
    # 1 x 1 um tie; returns its Metal1 box
    master = ntie() if kind == "ntap1" else pcell(kind, {"w": "1u", "l": "1u"})
    cell.insert(pya.CellInstArray(master.cell_index(), pya.Trans(um(x), um(y))))
    return (x + 0.08, y + 0.03, x + 0.92, y + 0.97)


def substrate_tie(cell, x1, y1, x2, y2):
    # ptap1 strip on vss; returns its Metal1 box
    master = pcell("ptap1", {"w": f"{round(x2 - x1, 3)}u", "l": f"{round(y2 - y1, 3)}u"})
    cell.insert(pya.CellInstArray(master.cell_index(), pya.Trans(um(x1), um(y1))))
    return (x1 + 0.23, y1 + 0.08, x2 - 0.23, y2 - 0.08)


def well(cell, *items):
    # one NWell box over the PCells' own wells
    x1 = min(item[0] for item in items)
    y1 = min(item[1] for item in items)
    x2 = max(item[2] for item in items)
    y2 = max(item[3] for item in items)
    rect(cell, "nwell", x1, y1, x2, y2)


def pwell_of(device):
    return (device.x0 - 0.31, device.y0 - 0.31, device.x1 + 0.31, device.y1 + 0.31)


def twell_of(x, y):
    return (x - 0.24, y - 0.24, x + 1.24, y + 1.24)


# SENSE CELL
# Bus rows at the cell's bottom, Metal2, shared along an array row
BUS = {"vss": 0.4, "vdd": 1.3, "vprp": 2.2}
CELL_WIDTH = 45.2
CELL_HEIGHT = 15.6


def sense_cell():
    cell = layout.create_cell("cmfb_cell")
    for y in BUS.values():
        rect(cell, "metal2", 0, y - 0.2, CELL_WIDTH, y + 0.2)

    # mirror xnd and xsnk, each beside a substrate tie
    left_tie = tap(cell, "ptap1", 0.4, 2.8)
    sink = Device(cell, "nmos", 0.15, 16, 1, 2.0, 3.6)
    middle_tie = tap(cell, "ptap1", 19.3, 2.8)
    diode_n = Device(cell, "nmos", 0.15, 8, 1, 20.9, 3.6)
    rect(cell, "metal1", 0.48, BUS["vss"], 1.32, left_tie[3])
    stack(cell, 0.9, BUS["vss"], "metal1", "metal2")
    rect(cell, "metal1", middle_tie[0], BUS["vss"] - 0.2, middle_tie[2], middle_tie[3])
    stack(cell, 19.8, BUS["vss"], "metal1", "metal2")
    sink.extend(1, 3.55)
    diode_n.extend(0, 3.55)
    rect(cell, "metal1", sink.strips[1][0], 3.55, diode_n.strips[0][1], 3.75)

    # d1x joins both gates and the diode's drain
    d1x_line = sink.gate_bar("top")
    diode_n.gate_bar("top")
    rect(cell, "metal1", sink.gate_line[1], d1x_line - 0.115, diode_n.strips[1][1], d1x_line + 0.115)
    diode_n.extend(1, d1x_line)

    # gate node g rises on Metal3 at x = 12.3
    g_x = 12.3
    sink.extend(0, 3.3)
    rect(cell, "metal1", sink.strips[0][0], 3.2, g_x + 0.2, 3.4)
    stack(cell, g_x, 3.3, "metal1", "metal3")

    # 4 nA source in the vdd well: strips s1, vdd, s1
    vdd_tap = tap(cell, "ntap1", 0.4, 5.0)
    source = Device(cell, "pmos", 0.6, 8, 2, 2.2, 5.3)
    well(cell, twell_of(0.4, 5.0), pwell_of(source))
    stack(cell, 0.9, 5.5, "metal1", "metal3")
    wire(cell, "metal3", 0.9, 5.5, 0.9, BUS["vdd"], 0.3)
    stack(cell, 0.9, BUS["vdd"], "metal2", "metal3")
    # the strip alone is under M1.d's area, so its pad spreads over the gates
    vdd_x = source.strip(1)
    rect(cell, "metal1", vdd_x - 0.15, 5.3, vdd_x + 0.15, 5.64)
    source.via(1, 5.47, top="metal3")
    wire(cell, "metal3", vdd_x, 5.47, vdd_x, BUS["vdd"], 0.3)
    stack(cell, vdd_x, BUS["vdd"], "metal2", "metal3")
    vprp_x = 15.0
    line = source.gate_bar("bottom")
    stack(cell, vprp_x, line, "metal1", "metal2")
    wire(cell, "metal2", vprp_x, line, vprp_x, BUS["vprp"], 0.3)

    # s1 rises on Metal3 at x = 13.0
    s1_x = 13.0
    for index in (0, 2):
        source.extend(index, 6.05)
    rect(cell, "metal1", source.strips[0][0], 5.85, source.strips[2][1], 6.05)
    stack(cell, s1_x, 5.95, "metal1", "metal3")

    # halves xha and xhb as one two-finger PCell in the m well: strips a, m, b
    m_tap = tap(cell, "ntap1", 0.4, 8.4)
    halves = Device(cell, "pmos", 1.2, 4, 2, 2.0, 8.6)
    well(cell, twell_of(0.4, 8.4), pwell_of(halves))
    g_line = halves.gate_bar("top")
    rect(cell, "metal1", halves.gate_line[1], g_line - 0.115, g_x + 0.2, g_line + 0.115)
    stack(cell, g_x, g_line, "metal1", "metal3")

    # follower p1 and diode p2 in the s1 well
    follower = Device(cell, "pmos", 4, 1, 2, 13.6, 8.4)
    diode = Device(cell, "pmos", 4, 1, 2, 17.5, 8.4)
    s1_tap = tap(cell, "ntap1", 21.2, 8.9)
    well(cell, pwell_of(follower), pwell_of(diode), twell_of(21.2, 8.9))
    m_line = follower.gate_bar("bottom")
    halves.extend(1, m_line)
    rect(cell, "metal1", m_tap[0], m_line - 0.115, follower.gate_line[1], m_line + 0.115)
    rect(cell, "metal1", m_tap[0], m_line, m_tap[2], m_tap[3])
    n2_line = diode.gate_bar("bottom")
    diode.extend(1, n2_line)
    for device in (follower, diode):
        device.extend(0, 10.9)
        device.extend(2, 10.9)
    rect(cell, "metal1", s1_x - 0.2, 10.7, s1_tap[2], 10.9)
    rect(cell, "metal1", s1_tap[0], s1_tap[1], s1_tap[2], 10.9)
    stack(cell, s1_x, 10.8, "metal1", "metal3")
    wire(cell, "metal3", s1_x, 5.95, s1_x, 10.8, 0.3)

    # gate follower pc in the d1 well, d1 on Metal2 from p1
    d1_y = 9.4
    follower.via(1, d1_y)
    d1_tap = tap(cell, "ntap1", 24.5, 8.9)
    copier = Device(cell, "pmos", 14.4, 1, 12, 26.1, 9.1)
    well(cell, twell_of(24.5, 8.9), pwell_of(copier))
    stack(cell, 25.0, d1_y, "metal1", "metal2")
    for index in range(0, 13, 2):
        copier.via(index, d1_y)
    rect(cell, "metal2", follower.strip(1) - 0.15, d1_y - 0.15, copier.strip(12) + 0.15, d1_y + 0.15)

    # pc drains into d1x, straight down to the NMOS diode on Metal1
    for index in range(1, 13, 2):
        copier.extend(index, 8.4)
    rect(cell, "metal1", copier.strip(1) - 0.08, 8.4, copier.strip(11) + 0.08, 8.6)
    wire(cell, "metal1", diode_n.strip(1), d1x_line, diode_n.strip(1), 8.5, 0.2)

    # g from the halves to pc's gate on Metal2
    pc_line = copier.gate_bar("top")
    pc_x = (copier.gates[0][0] + copier.gates[0][1]) / 2
    rect(cell, "metal2", g_x - 0.2, 11.3, pc_x + 0.2, 11.6)
    stack(cell, g_x, 11.45, "metal2", "metal3")
    rect(cell, "via1", pc_x - 0.095, pc_line - 0.095, pc_x + 0.095, pc_line + 0.095)
    rect(cell, "metal2", pc_x - 0.2, pc_line - 0.2, pc_x + 0.2, 11.6)

    # p3 as two rows of six of the halves' fingers in the n2 well, sources on
    # a middle bar, gates and drains on the outer lines, a tie at each end (LU.a)
    n2_y = 13.8
    lower = Device(cell, "pmos", 3.6, 4, 6, 2.0, 12.9)
    upper = Device(cell, "pmos", 3.6, 4, 6, 2.0, 14.1)
    n2_tap = tap(cell, "ntap1", 0.4, 13.3)
    n2_end = tap(cell, "ntap1", lower.x1 + 0.6, 13.3)
    well(cell, twell_of(0.4, 13.3), pwell_of(lower), pwell_of(upper), twell_of(lower.x1 + 0.6, 13.3))
    rect(cell, "psd", lower.x0 - 0.18, lower.y0 - 0.3, lower.x1 + 0.18, upper.y1 + 0.3)
    lower_line = lower.gate_bar("bottom")
    upper_line = upper.gate_bar("top")
    for index in range(7):
        if index % 2:
            lower.extend(index, lower_line)
            upper.extend(index, upper_line)
        else:
            lower.extend(index, n2_y)
            upper.extend(index, n2_y)
    rect(cell, "metal1", n2_tap[0], n2_y - 0.1, n2_end[2], n2_y + 0.1)
    for line in (lower_line, upper_line):
        stack(cell, g_x, line, "metal1", "metal3")
    wire(cell, "metal3", g_x, 3.3, g_x, upper_line, 0.3)

    # n2 from the diode p2 up to the p3 sources on Metal3
    n2_x = diode.strip(1)
    diode.via(1, 8.8, top="metal3")
    stack(cell, n2_x, n2_y, "metal1", "metal3")
    wire(cell, "metal3", n2_x, 8.8, n2_x, n2_y, 0.3)

    # string ends a and b on Metal4
    halves.via(0, 8.9, top="metal4")
    halves.via(2, 8.9, top="metal4")
    ends = {"a": (halves.strip(0), 8.9), "b": (halves.strip(2), 8.9)}
    return cell, ends


# TOP CELL
top = layout.create_cell("cmfb")
sense, ends = sense_cell()

# SENSE ARRAY
# Two rows of eight cells, xrp (P) and xrn (N) interleaved as ABBA / BAAB, so
# both strings share one centroid and a gradient reaches them alike.
PATTERN = ["PNNPPNNP", "NPPNNPPN"]
for row in range(2):
    for column in range(8):
        top.insert(pya.CellInstArray(sense.cell_index(), pya.Trans(um(column * CELL_WIDTH), um(row * CELL_HEIGHT))))


def pin(row, column, end):
    x, y = ends[end]
    return (column * CELL_WIDTH + x, row * CELL_HEIGHT + y)


def jumper(start, end, track):
    # Metal5 up or down from each string end to a Metal4 track between them
    (x1, y1), (x2, y2) = start, end
    for x, y in ((x1, y1), (x2, y2)):
        stack(top, x, y, "metal4", "metal5")
        stack(top, x, track, "metal4", "metal5")
        wire(top, "metal5", x, y, x, track, 0.4)
    wire(top, "metal4", x1, track, x2, track, 0.4)


# each string from its output end to vs; a cell may be passed from b to a,
# because the cell is symmetric, which keeps every Metal5 riser apart
TRACK = {"P0": 10.3, "N0": 11.3, "P1": CELL_HEIGHT + 10.3, "N1": CELL_HEIGHT + 11.3}
LINKS = [
    ((0, 0, "b"), (0, 3, "a"), "P0"), ((0, 3, "b"), (0, 4, "a"), "P0"), ((0, 4, "b"), (0, 7, "a"), "P0"),
    ((0, 7, "b"), (1, 6, "a"), 12.7),
    ((1, 6, "b"), (1, 5, "b"), "P1"), ((1, 5, "a"), (1, 2, "b"), "P1"), ((1, 2, "a"), (1, 1, "b"), "P1"),
    ((1, 0, "b"), (1, 3, "a"), "N1"), ((1, 3, "b"), (1, 4, "a"), "N1"), ((1, 4, "b"), (1, 7, "a"), "N1"),
    ((1, 7, "b"), (0, 6, "b"), 13.7),
    ((0, 6, "a"), (0, 5, "b"), "N0"), ((0, 5, "a"), (0, 2, "b"), "N0"), ((0, 2, "a"), (0, 1, "b"), "N0"),
]
for start, end, track in LINKS:
    jumper(pin(*start), pin(*end), TRACK.get(track, track))

# bias and supply rows joined at the array's right end on Metal3
RISER = {name: 8 * CELL_WIDTH + 1.4 + index for index, name in enumerate(BUS)}
for name, y in BUS.items():
    x = RISER[name]
    for row in range(2):
        rect(top, "metal2", 8 * CELL_WIDTH - 0.1, y + row * CELL_HEIGHT - 0.2, x + 0.2, y + row * CELL_HEIGHT + 0.2)
        stack(top, x, y + row * CELL_HEIGHT, "metal2", "metal3")
    wire(top, "metal3", x, y, x, y + CELL_HEIGHT, 0.4)
    label(top, "metal3", name, x - 0.2, y + 5.0, x + 0.2, y + 6.0)

# SENSE CAPACITORS
# xccp (A) and xccn (B) as four 18.25 um units each in one row, ABBABAAB, so
# the two share one centroid; the merged Metal5 under them is vs.
UNIT = 18.25
UNIT_PITCH = UNIT + 2.0
CAP_X = 2.0
CAP_Y = 37.6
OUTN_BUS = (32.8, 34.8)
OUTP_BUS = (58.6, 60.6)
cmim = pcell("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
for index, side in enumerate("ABBABAAB"):
    x = CAP_X + index * UNIT_PITCH
    top.insert(pya.CellInstArray(cmim.cell_index(), pya.Trans(um(x), um(CAP_Y))))
    if side == "A":
        rect(top, "topmetal1", x + 3.0, CAP_Y + UNIT - 1.0, x + UNIT - 3.0, OUTP_BUS[0])
    else:
        rect(top, "topmetal1", x + 3.0, OUTN_BUS[1], x + UNIT - 3.0, CAP_Y + 1.0)
cap_right = CAP_X + 7 * UNIT_PITCH + UNIT
rect(top, "metal5", CAP_X - 0.6, CAP_Y - 0.6, cap_right + 0.6, CAP_Y + UNIT + 0.6)
rect(top, "topmetal1", -4.0, OUTN_BUS[0], cap_right, OUTN_BUS[1])
rect(top, "topmetal1", -7.0, OUTP_BUS[0], cap_right, OUTP_BUS[1])
label(top, "topmetal1", "outp", 150.0, OUTP_BUS[0], 152.0, OUTP_BUS[1])
label(top, "topmetal1", "outn", 150.0, OUTN_BUS[0], 152.0, OUTN_BUS[1])


def topvia(x, y):
    rect(top, "metal5", x - 0.7, y - 0.7, x + 0.7, y + 0.7)
    rect(top, "topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


# output ends of the strings, and vs from their other ends up to the plate
outp_x, outn_x = -6.0, -3.0
start_p, start_n = pin(0, 0, "a"), pin(1, 0, "a")
wire(top, "metal4", outp_x, start_p[1], start_p[0], start_p[1], 0.4)
stack(top, outp_x, start_p[1], "metal4", "metal5")
wire(top, "metal5", outp_x, start_p[1], outp_x, sum(OUTP_BUS) / 2, 1.0)
topvia(outp_x, sum(OUTP_BUS) / 2)
wire(top, "metal4", outn_x, start_n[1], start_n[0], start_n[1], 0.4)
stack(top, outn_x, start_n[1], "metal4", "metal5")
wire(top, "metal5", outn_x, start_n[1], outn_x, sum(OUTN_BUS) / 2, 1.0)
topvia(outn_x, sum(OUTN_BUS) / 2)
vs_x = pin(0, 1, "a")[0]
for row in range(2):
    stack(top, vs_x, pin(row, 1, "a")[1], "metal4", "metal5")
wire(top, "metal5", vs_x, pin(0, 1, "a")[1], vs_x, CAP_Y, 1.0)

# SETTLE GATES
# xgpn and xgnn beside the output risers; vs reaches them on Metal4
gate_p = Device(top, "nmos", 0.3, 1, 1, -24.0, 28.6)
gate_n = Device(top, "nmos", 0.3, 1, 1, -19.0, 28.6)
early_line = gate_p.gate_bar("top")
gate_n.gate_bar("top")
rect(top, "metal1", gate_p.gate_line[0], early_line - 0.115, gate_n.gate_line[1], early_line + 0.115)
stack(top, -20.5, early_line, "metal1", "metal2")
label(top, "metal2", "early", -20.7, early_line - 0.2, -20.3, early_line + 0.2)
gate_p.extend(0, 27.6)
stack(top, gate_p.strip(0), 27.6, "metal1", "metal3")
stack(top, outp_x, 27.6, "metal3", "metal5")
wire(top, "metal3", gate_p.strip(0), 27.6, outp_x, 27.6, 0.4)
gate_n.extend(1, 26.6)
stack(top, gate_n.strip(1), 26.6, "metal1", "metal3")
stack(top, outn_x, 26.6, "metal3", "metal5")
wire(top, "metal3", gate_n.strip(1), 26.6, outn_x, 26.6, 0.4)
vs_y = 32.1
for device, index in ((gate_p, 1), (gate_n, 0)):
    device.extend(index, 25.6)
    stack(top, device.strip(index), 25.6, "metal1", "metal4")
wire(top, "metal4", gate_p.strip(1), 25.6, gate_n.strip(0), 25.6, 0.4)
wire(top, "metal4", gate_p.strip(1), 25.6, gate_p.strip(1), vs_y, 0.4)
wire(top, "metal4", gate_p.strip(1), vs_y, vs_x, vs_y, 0.4)
stack(top, vs_x, vs_y, "metal4", "metal5")

# ERROR AMPLIFIER
ex, ey = 172.0, 35.6

# error pair as two units a side, ABBA: A is xerrs (vs), B is xerrr (vref)
pair = [Device(top, "nmos", 2, 1, 1, ex + 3.0 * index, ey + 2.0) for index in range(4)]
ct_y, da_y, cmc_y = ey + 2.4, ey + 3.0, ey + 3.6
for device, nets in zip(pair, (("da", "ct"), ("ct", "cmc"), ("cmc", "ct"), ("ct", "da"))):
    for index, net in enumerate(nets):
        device.via(index, {"ct": ct_y, "da": da_y, "cmc": cmc_y}[net])
vs_line = pair[0].gate_bar("top")
pair[3].gate_bar("top")
for index in (0, 3):
    x = (pair[index].gates[0][0] + pair[index].gates[0][1]) / 2
    rect(top, "via1", x - 0.095, vs_line - 0.095, x + 0.095, vs_line + 0.095)
wire(top, "metal2", ex + 0.5, vs_line, ex + 10.2, vs_line, 0.4)
stack(top, ex + 5.0, vs_line, "metal2", "metal5")
rect(top, "metal5", cap_right, CAP_Y - 0.6, ex + 6.0, ey + 6.0)
vref_line = pair[1].gate_bar("bottom")
pair[2].gate_bar("bottom")
rect(top, "metal1", pair[1].gate_line[0], vref_line - 0.115, pair[2].gate_line[1], vref_line + 0.115)
stack(top, ex + 5.0, vref_line, "metal1", "metal2")
label(top, "metal2", "vref", ex + 4.8, vref_line - 0.2, ex + 5.2, vref_line + 0.2)

# tail as two PCells of four 0.6 x 8 um units
tail = [Device(top, "nmos", 2.4, 8, 4, ex + 13.0, ey + 2.1)]
tail.append(Device(top, "nmos", 2.4, 8, 4, tail[0].x1 + 0.6, ey + 2.1))
for device in tail:
    for index in range(5):
        if index % 2:
            device.via(index, ct_y)
        else:
            device.extend(index, ey + 1.2)
    vbn_line = device.gate_bar("top")
rect(top, "metal1", tail[0].strip(0) - 0.08, ey + 1.2, tail[1].strip(4) + 0.08, ey + 1.4)
rect(top, "metal1", tail[0].gate_line[0], vbn_line - 0.115, tail[1].x1 + 1.0, vbn_line + 0.115)
stack(top, tail[1].x1 + 0.8, vbn_line, "metal1", "metal2")
label(top, "metal2", "vbn", tail[1].x1 + 0.6, vbn_line - 0.2, tail[1].x1 + 1.0, vbn_line + 0.2)
wire(top, "metal2", ex - 0.2, ct_y, tail[1].strip(3) + 0.2, ct_y, 0.3)
wire(top, "metal2", ex - 0.2, da_y, ex + 10.8, da_y, 0.3)

# local substrate tie under the pair and the tail
tie = substrate_tie(top, ex - 2.0, ey - 0.5, tail[1].x1 + 2.0, ey + 0.5)
for x in (tail[0].strip(0), tail[1].strip(0), tail[1].strip(4)):
    rect(top, "metal1", x - 0.08, tie[3] - 0.1, x + 0.08, ey + 1.3)

# PMOS loads as two PCells of three 2 x 12 um units a side, cross-coupled
# in two rows (A B over B A): A is xloads (da), B is xloadr (cmc)
load_column = (ex, ex + 39.5)
loads = {}
for row, names in enumerate((("A", "B"), ("B", "A"))):
    for column, name in enumerate(names):
        device = Device(top, "pmos", 6, 12, 3, load_column[column], ey + 8.0 + 5.0 * row)
        line = device.gate_bar("top")
        for index in range(4):
            device.extend(index, line if index % 2 else device.y0 - 0.4)
        rect(top, "metal1", device.gate_line[1], line - 0.115, device.strips[3][1], line + 0.115)
        rect(top, "metal1", device.strip(0) - 0.08, device.y0 - 0.6, device.strip(2) + 0.08, device.y0 - 0.4)
        loads[(row, column)] = (device, line)
load_right = loads[(0, 1)][0].x1
rect(top, "nwell", ex - 0.31, ey + 7.69, load_right + 0.31, ey + 15.31)

# n-well ties in the gap between the rows, strapped to the upper vdd comb
for x in (ex + 5.0, ex + 20.0, ex + 30.0, ex + 45.0, ex + 60.0, ex + 72.0):
    tie_box = tap(top, "ntap1", x, ey + 11.0)
    rect(top, "metal1", tie_box[0], tie_box[1], tie_box[2], ey + 12.5)
for row in range(2):
    y = ey + 7.5 + 5.0 * row
    rect(top, "metal1", loads[(row, 0)][0].strip(0) - 0.08, y - 0.1, loads[(row, 1)][0].strip(0) + 0.08, y + 0.1)
    rect(top, "metal1", loads[(row, 1)][0].strip(2), y - 0.1, RISER["vdd"] + 0.2, y + 0.1)
    stack(top, RISER["vdd"], y, "metal1", "metal3")
wire(top, "metal3", RISER["vdd"], BUS["vdd"] + CELL_HEIGHT, RISER["vdd"], ey + 12.5, 0.4)

# da from the pair to both A loads
(load_a0, line_a0), (load_a1, line_a1) = loads[(0, 0)], loads[(1, 1)]
stack(top, ex + 1.0, da_y, "metal2", "metal3")
stack(top, ex + 1.0, line_a0, "metal1", "metal3")
wire(top, "metal3", ex + 1.0, da_y, ex + 1.0, line_a0, 0.4)
rect(top, "metal1", load_a0.x1 - 0.3, line_a0 - 0.115, ex + 38.0, line_a0 + 0.115)
rect(top, "metal1", ex + 37.6, line_a1 - 0.115, load_a1.x0 + 0.4, line_a1 + 0.115)
stack(top, ex + 37.8, line_a0, "metal1", "metal3")
stack(top, ex + 37.8, line_a1, "metal1", "metal3")
wire(top, "metal3", ex + 37.8, line_a0, ex + 37.8, line_a1, 0.4)

# cmc from the pair to both B loads, the diode xloadr
(load_b0, line_b0), (load_b1, line_b1) = loads[(0, 1)], loads[(1, 0)]
cmc_right = load_b0.x1 + 0.6
wire(top, "metal2", ex - 1.2, cmc_y, cmc_right + 0.2, cmc_y, 0.3)
rect(top, "metal1", load_b0.x1 - 0.3, line_b0 - 0.115, cmc_right + 0.2, line_b0 + 0.115)
stack(top, cmc_right, line_b0, "metal1", "metal3")
stack(top, cmc_right, cmc_y, "metal2", "metal3")
wire(top, "metal3", cmc_right, cmc_y, cmc_right, line_b0, 0.4)
rect(top, "metal1", ex - 1.2, line_b1 - 0.115, load_b1.x0 + 0.4, line_b1 + 0.115)
stack(top, ex - 1.0, line_b1, "metal1", "metal3")
stack(top, ex - 1.0, cmc_y, "metal2", "metal3")
wire(top, "metal3", ex - 1.0, cmc_y, ex - 1.0, line_b1, 0.4)
label(top, "metal3", "cmc", cmc_right - 0.2, cmc_y + 1.0, cmc_right + 0.2, cmc_y + 2.0)

# SUBSTRATE RING
ring = (-28.0, -3.0, RISER["vprp"] + 3.0, OUTP_BUS[1] + 3.0)
x1, y1, x2, y2 = ring
pieces = [
    substrate_tie(top, x1, y1, x2, y1 + 1.0),
    substrate_tie(top, x1, y2 - 1.0, x2, y2),
    substrate_tie(top, x1, y1 + 1.7, x1 + 1.0, y2 - 1.7),
    substrate_tie(top, x2 - 1.0, y1 + 1.7, x2, y2 - 1.7),
]
rect(top, "metal1", x1 + 0.23, y1 + 0.5, x1 + 0.77, y2 - 0.5)
rect(top, "metal1", x2 - 0.77, y1 + 0.5, x2 - 0.23, y2 - 0.5)
rect(top, "metal1", tie[2] - 0.5, tie[1], x2 - 0.5, tie[3])
stack(top, RISER["vss"], y1 + 0.5, "metal1", "metal3")
wire(top, "metal3", RISER["vss"], y1 + 0.5, RISER["vss"], BUS["vss"], 0.4)

layout.write(output)
