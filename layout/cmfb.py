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
BUS = {"vss": 0.4, "vdd": 1.3, "vprp": 2.2, "vprc": 3.1, "vprn": 4.0}
CELL_WIDTH = 38.6
CELL_HEIGHT = 16.8


def sense_cell():
    cell = layout.create_cell("cmfb_cell")
    for y in BUS.values():
        rect(cell, "metal2", 0, y - 0.2, CELL_WIDTH, y + 0.2)

    # NMOS sink and cascode beside their substrate tie
    ptap = tap(cell, "ptap1", 0.4, 5.0)
    sink = Device(cell, "nmos", 0.15, 8, 1, 2.0, 5.35)
    cascode = Device(cell, "nmos", 0.6, 2, 1, 11.2, 5.2)
    rect(cell, "metal1", 0.48, BUS["vss"], 1.32, ptap[3])
    stack(cell, 0.9, BUS["vss"], "metal1", "metal2")
    rect(cell, "metal1", ptap[2], 5.4, sink.strips[0][1], 5.6)
    rect(cell, "metal1", sink.strips[1][0], 5.4, cascode.strips[0][1], 5.6)
    line = sink.gate_bar("bottom")
    wire(cell, "metal1", 3.0, line, 3.0, BUS["vprn"], 0.2)
    stack(cell, 3.0, BUS["vprn"], "metal1", "metal2")
    line = cascode.gate_bar("bottom")
    wire(cell, "metal1", 12.5, line, 12.5, BUS["vprc"], 0.2)
    stack(cell, 12.5, BUS["vprc"], "metal1", "metal2")

    # gate node g rises on Metal3 at x = 12.3
    g_x = 12.3
    cascode.extend(1, 6.4)
    rect(cell, "metal1", g_x - 0.2, 6.2, cascode.strips[1][1], 6.4)
    stack(cell, g_x, 6.3, "metal1", "metal3")

    # 2 nA source in the vdd well
    vdd_tap = tap(cell, "ntap1", 0.4, 6.8)
    source = Device(cell, "pmos", 0.3, 8, 1, 2.2, 7.15)
    well(cell, twell_of(0.4, 6.8), pwell_of(source))
    rect(cell, "metal1", vdd_tap[2], 7.2, source.strips[0][1], 7.4)
    stack(cell, 0.9, 7.3, "metal1", "metal3")
    wire(cell, "metal3", 0.9, 7.3, 0.9, BUS["vdd"], 0.3)
    stack(cell, 0.9, BUS["vdd"], "metal2", "metal3")
    line = source.gate_bar("bottom")
    rect(cell, "metal1", source.gate_line[1], line - 0.115, 15.1, line + 0.115)
    wire(cell, "metal1", 15.0, line, 15.0, BUS["vprp"], 0.2)
    stack(cell, 15.0, BUS["vprp"], "metal1", "metal2")

    # s1 rises on Metal3 at x = 13.0
    s1_x = 13.0
    rect(cell, "metal1", source.strips[1][0], 7.2, s1_x + 0.2, 7.4)
    rect(cell, "metal1", s1_x - 0.2, 7.2, s1_x + 0.2, 7.8)
    stack(cell, s1_x, 7.6, "metal1", "metal3")

    # halves xha and xhb as one two-finger PCell in the m well: strips a, m, b
    m_tap = tap(cell, "ntap1", 0.4, 10.3)
    halves = Device(cell, "pmos", 1.2, 4, 2, 2.0, 10.5)
    well(cell, twell_of(0.4, 10.3), pwell_of(halves))
    g_line = halves.gate_bar("top")
    rect(cell, "metal1", halves.gate_line[1], g_line - 0.115, g_x + 0.2, g_line + 0.115)
    stack(cell, g_x, g_line, "metal1", "metal3")
    halves.extend(1, 9.8)
    rect(cell, "metal1", m_tap[0], 9.8, m_tap[2], m_tap[3])

    # follower p1 and diode p2 in the s1 well
    follower = Device(cell, "pmos", 4, 1, 2, 13.6, 10.3)
    diode = Device(cell, "pmos", 4, 1, 2, 17.5, 10.3)
    s1_tap = tap(cell, "ntap1", 21.2, 10.8)
    well(cell, pwell_of(follower), pwell_of(diode), twell_of(21.2, 10.8))
    m_line = follower.gate_bar("bottom")
    rect(cell, "metal1", m_tap[0], 9.8, follower.gate_line[1], 10.0)
    n2_line = diode.gate_bar("bottom")
    diode.extend(1, n2_line)
    for device in (follower, diode):
        device.extend(0, 12.9)
        device.extend(2, 12.9)
    rect(cell, "metal1", s1_x - 0.2, 12.7, s1_tap[2], 12.9)
    rect(cell, "metal1", s1_tap[0], s1_tap[1], s1_tap[2], 12.9)
    stack(cell, s1_x, 12.8, "metal1", "metal3")
    wire(cell, "metal3", s1_x, 7.6, s1_x, 12.8, 0.3)

    # d1 on Metal2 from p1 to the gate follower pc
    d1_y = 11.3
    follower.via(1, d1_y)
    d1_tap = tap(cell, "ntap1", 24.3, 10.8)
    copier = Device(cell, "pmos", 4.2, 1, 7, 25.9, 11.0)
    well(cell, twell_of(24.3, 10.8), pwell_of(copier))
    stack(cell, 24.8, d1_y, "metal1", "metal2")
    for index in range(0, 8, 2):
        copier.via(index, d1_y)
    rect(cell, "metal2", follower.strip(1) - 0.15, d1_y - 0.15, copier.strip(6) + 0.15, d1_y + 0.15)

    # pc drains to vss on Metal3 at the cell's right edge
    vss_x = 36.6
    for index in range(1, 8, 2):
        copier.extend(index, 10.5)
    rect(cell, "metal1", copier.strip(1) - 0.08, 10.3, vss_x + 0.2, 10.5)
    stack(cell, vss_x, 10.4, "metal1", "metal3")
    wire(cell, "metal3", vss_x, 10.4, vss_x, BUS["vss"], 0.3)
    stack(cell, vss_x, BUS["vss"], "metal2", "metal3")

    # g from the halves to pc's gate on Metal2
    pc_line = copier.gate_bar("top")
    rect(cell, "metal2", g_x - 0.2, g_line, g_x + 0.2, 12.1)
    rect(cell, "metal2", g_x - 0.2, 11.8, 26.6, 12.1)
    rect(cell, "via1", 26.305, pc_line - 0.095, 26.495, pc_line + 0.095)
    rect(cell, "metal2", 26.2, pc_line - 0.2, 26.6, pc_line + 0.2)

    # diode p3 in the n2 well, with a tie at each end (LU.a)
    n2_tap = tap(cell, "ntap1", 0.4, 14.9)
    reference = Device(cell, "pmos", 4.2, 4, 7, 2.0, 15.1)
    n2_end = tap(cell, "ntap1", reference.x1 + 0.6, 14.9)
    well(cell, twell_of(0.4, 14.9), pwell_of(reference), twell_of(reference.x1 + 0.6, 14.9))
    top_line = reference.gate_bar("top")
    for index in range(8):
        reference.extend(index, 14.4 if index % 2 == 0 else top_line)
    rect(cell, "metal1", reference.gate_line[1], top_line - 0.115, reference.strips[7][1], top_line + 0.115)
    rect(cell, "metal1", n2_tap[0], 14.4, n2_end[2], 14.6)
    rect(cell, "metal1", n2_tap[0], 14.4, n2_tap[2], n2_tap[3])
    rect(cell, "metal1", n2_end[0], 14.4, n2_end[2], n2_end[3])
    stack(cell, g_x, top_line, "metal1", "metal3")
    wire(cell, "metal3", g_x, 6.3, g_x, top_line, 0.3)

    # n2 from the diode p2 up to the p3 sources on Metal3
    n2_x = diode.strip(1)
    diode.via(1, 10.7, top="metal3")
    stack(cell, n2_x, 14.5, "metal1", "metal3")
    wire(cell, "metal3", n2_x, 10.7, n2_x, 14.5, 0.3)

    # string ends a and b on Metal4
    halves.via(0, 10.8, top="metal4")
    halves.via(2, 10.8, top="metal4")
    ends = {"a": (halves.strip(0), 10.8), "b": (halves.strip(2), 10.8)}
    return cell, ends
