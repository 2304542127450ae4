import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
tracks = {}


def snap(value):
    return int(round(value / 5.0)) * 5


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*LAYER[layer])).insert(db.Box(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def wire(layer, x1, y1, x2, y2, width=300):
    """A straight wire between two points, extended by half its width at both ends."""
    half = width // 2
    if x1 == x2:
        return rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    if y1 == y2:
        return rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    raise ValueError("wires are horizontal or vertical")


def via(x, y, low, high, pad=290):
    """Via stack from metal low to metal high. Pads in between are long enough for the minimum area."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        if metal in (low, high):
            rect(metal, x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)
        else:
            rect(metal, x - 150, y - 260, x + 150, y + 260)
    for metal in levels[:-1]:
        rect(VIAS[metal], x - 95, y - 95, x + 95, y + 95)


def stack(x, y, low, high, height):
    """Via stacks in a column over a strap of the given height, one each 800 nm."""
    rows = max(1, (height - 200) // 800)
    for row in range(rows):
        via(x, snap(y + (row - (rows - 1) / 2) * 800), low, high)


def label(name, layer, x, y, size=400):
    """Port label: a pin shape and a text on the metal."""
    top.shapes(layout.layer(*PIN[layer])).insert(db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(db.Point(x, y))))


def contacts_row(x1, x2, y):
    """Contacts 160 nm wide at a 360 nm pitch, centred on y, spread over x1..x2."""
    x1, x2 = sorted((x1, x2))
    count = max(1, (x2 - x1 - 160) // 360 + 1)
    start = (x1 + x2) // 2 - ((count - 1) * 360) // 2
    for index in range(count):
        x = start + index * 360
        rect("cont", x - 80, y - 80, x + 80, y + 80)


# TAPS
def ptap(x1, x2, y, height=500):
    """Substrate tie along x, centred on y, with Metal1 over it."""
    x1, x2 = sorted((x1, x2))
    rect("activ", x1, y - height // 2, x2, y + height // 2)
    rect("psd", x1 - 30, y - height // 2 - 30, x2 + 30, y + height // 2 + 30)
    contacts_row(x1 + 70, x2 - 70, y)
    rect("m1", x1, y - height // 2, x2, y + height // 2)


def ntap(x1, x2, y, height=500):
    """Well tie along x, centred on y. The well around it is drawn by the caller."""
    x1, x2 = sorted((x1, x2))
    rect("activ", x1, y - height // 2, x2, y + height // 2)
    contacts_row(x1 + 70, x2 - 70, y)
    rect("m1", x1, y - height // 2, x2, y + height // 2)


# DEVICES
class Mos:
    """One kit PCell, sg13_hv, fingers vertical. Stripe 0 is the PCell's S, then D, S, D and so on."""

    def __init__(self, kind, w, l, ng, x, y, flip=False):
        """x is the left edge of the active. With flip set, the device is mirrored about x = 0."""
        self.kind, self.ng, self.sign = kind, ng, -1 if flip else 1
        self.l = snap(l * 1000)
        self.wf = snap(w * 1000 / ng)
        self.pitch = self.l + 380
        width = ng * self.pitch + 300
        self.x, self.y = snap(x), snap(y)
        name = {"n": "nmosHV", "p": "pmosHV"}[kind]
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}
        cell = layout.create_cell(name, "SG13_dev", params)
        place = -self.x - width if flip else self.x
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(place, self.y))))
        self.bottom, self.top = self.y, self.y + self.wf
        self.left, self.right = sorted((self.sign * self.x, self.sign * (self.x + width)))

    def stripe(self, index):
        """x centre of a source/drain stripe."""
        return self.sign * (self.x + 150 + index * self.pitch)

    def stripes(self, which):
        every = range(self.ng + 1)
        return {"s": [i for i in every if i % 2 == 0], "d": [i for i in every if i % 2 == 1], "all": list(every)}[which]

    def finger(self, index):
        """x range of a gate finger."""
        left = self.x + 340 + index * self.pitch
        return tuple(sorted((self.sign * left, self.sign * (left + self.l))))

    def gate(self, side):
        """Poly bar joining the fingers on one side, contacts on it and a Metal1 strap. Returns the strap's y."""
        ends = self.finger(0) + self.finger(self.ng - 1)
        x1, x2 = min(ends), max(ends)
        if side == "top":
            y1, y2 = self.top + 180, self.top + 500
        else:
            y1, y2 = self.bottom - 500, self.bottom - 180
        rect("gatpoly", x1, y1, x2, y2)
        yc = (y1 + y2) // 2
        for index in range(self.ng):
            a, b = self.finger(index)
            rect("cont", (a + b) // 2 - 80, yc - 80, (a + b) // 2 + 80, yc + 80)
        rect("m1", x1, yc - 130, x2, yc + 130)
        return yc

    def strap(self, which, y, height=300):
        """Metal2 strap across the active at y, with Via1 on each stripe of one kind, a row for each 450 nm of height."""
        indices = self.stripes(which) if isinstance(which, str) else which
        xs = [self.stripe(i) for i in indices]
        rows = max(1, (height - 100) // 450)
        reach = (rows - 1) * 225
        for x in xs:
            rect("m1", x - 105, y - reach - 145, x + 105, y + reach + 145)
            for row in range(rows):
                yv = snap(y + (row - (rows - 1) / 2) * 450)
                rect("v1", x - 95, yv - 95, x + 95, yv + 95)
        rect("m2", min(xs) - 145, y - height // 2, max(xs) + 145, y + height // 2)
        return y

    def poly_pad(self, index, side):
        """Contact at the end of one finger, for fingers with their own gate nets. Returns its centre."""
        a, b = self.finger(index)
        xc = (a + b) // 2
        if side == "top":
            rect("gatpoly", a, self.top, b, self.top + 560)
            yc = self.top + 410
        else:
            rect("gatpoly", a, self.bottom - 560, b, self.bottom)
            yc = self.bottom - 410
        rect("cont", xc - 80, yc - 80, xc + 80, yc + 80)
        rect("m1", xc - 100, yc - 130, xc + 100, yc + 130)
        return xc, yc


def cmim(size, x, y):
    """MIM capacitor with its lower left corner of MIM at x, y. Metal5 is the bottom plate, TopMetal1 the top."""
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{size:g}u", "l": f"{size:g}u"})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(snap(x), snap(y)))))
    return snap(x), snap(y), snap(x + size * 1000), snap(y + size * 1000)


def drop(x, y1, y2, width=160):
    """Metal1 from y1 to a Via1 at y2."""
    rect("m1", x - width // 2, min(y1, y2), x + width // 2, max(y1, y2))
    rect("m1", x - 105, y2 - 145, x + 105, y2 + 145)
    rect("v1", x - 95, y2 - 95, x + 95, y2 + 95)


def on_track(key, x):
    """Record a point that the Metal2 track `key` must reach."""
    tracks.setdefault(key, []).append(x)


def draw_tracks(ys):
    for key, y in ys.items():
        xs = tracks.pop(key, [])
        if xs:
            rect("m2", min(xs) - 145, y - 150, max(xs) + 145, y + 150)


class Channel:
    """Metal2 tracks between a PMOS row above and an NMOS row below, reached by Metal1 pins."""

    def __init__(self, levels):
        self.levels, self.points = levels, {key: [] for key in levels}

    def stripe(self, device, index, key):
        edge = device.bottom if device.kind == "p" else device.top
        drop(device.stripe(index), edge, self.levels[key])
        self.points[key].append(device.stripe(index))

    def gate(self, device, index, key):
        x, y = device.poly_pad(index, "bottom" if device.kind == "p" else "top")
        drop(x, y, self.levels[key], 200)
        self.points[key].append(x)

    def tap(self, key, x):
        """Via1 onto a stripe that crosses the channel."""
        drop(x, self.levels[key], self.levels[key])
        self.points[key].append(x)

    def reach(self, key, x):
        self.points[key].append(x)

    def draw(self):
        for key, xs in self.points.items():
            if xs:
                y = self.levels[key]
                rect("m2", min(xs) - 145, y - 150, max(xs) + 145, y + 150)


def supply_stripes(devices, y_to):
    """Source stripes of each device extended to a tie at y_to (below an NMOS, above a PMOS)."""
    for device, indices in devices:
        for index in indices:
            x = device.stripe(index)
            if device.kind == "n":
                rect("m1", x - 80, y_to, x + 80, device.bottom + 10)
            else:
                rect("m1", x - 80, device.top - 10, x + 80, y_to)


# DAC
DAC_PITCH = 9000
DAC_ORDER = [None, 8, 6, 4, 2, 0, 1, 3, 5, 7, 9, None]  # thermometer bit of each column, dummies at the ends
DAC_LEFT = -len(DAC_ORDER) * DAC_PITCH // 2


def dac(y0):
    """The unit row, columns centred on x = 0, between y0 and y0 + 23.5 um."""
    y_pcas, y_pdhb, y_cg, y_th = y0 + 1200, y0 + 4300, y0 + 4900, y0 + 5600
    y_vdac, y_iout, y_tie = y0 + 19490, y0 + 16240, y0 + 21040
    reach = {"iout": [], "th": {}}
    for column, bit in enumerate(DAC_ORDER):
        xl = DAC_LEFT + column * DAC_PITCH
        unit = Mos("p", 6, 2, 3, xl + 780, y0 + 18040)
        cascode = Mos("p", 10, 1, 1, xl + 3160, y0 + 7240)
        wire("m1", unit.stripe(1), unit.bottom, unit.stripe(1), cascode.top, 160)
        y_gate = unit.gate("top")
        y_cascode = cascode.gate("bottom")
        wire("m2", unit.stripe(0), y_vdac, unit.stripe(0), y_tie, 300)
        rect("v1", unit.stripe(0) - 95, y_tie - 95, unit.stripe(0) + 95, y_tie + 95)
        if bit is None:
            # dummy unit and cascode, every terminal on VDAC
            rect("m1", unit.stripe(0) - 80, unit.top - 10, unit.stripe(0) + 80, y_gate)
            rect("m1", unit.stripe(0) - 80, y_gate - 130, unit.finger(0)[0] + 10, y_gate + 130)
            unit.strap("all", y_vdac)
            for index in (0, 1):
                rect("m1", cascode.stripe(index) - 80, y_cascode - 130, cascode.stripe(index) + 80, cascode.bottom + 10)
            rect("m1", cascode.stripe(0) - 80, y_cascode - 130, cascode.stripe(1) + 80, y_cascode + 130)
            continue
        unit.strap("s", y_vdac)
        unit.strap("d", unit.bottom + 550)
        cascode.strap("d", y_iout)
        reach["iout"].append(cascode.stripe(1))
        reach["pbias"] = reach.get("pbias", []) + [unit.finger(0)[0], unit.finger(2)[1]]

        # SWITCHES
        # The PMOS pair shares its CG drain, the NMOS pair its middle node.
        pair = Mos("p", 1, 0.45, 1, xl + 5540, y0 + 6400)
        Mos("p", 1, 0.45, 1, xl + 6370, y0 + 6400)
        stack = Mos("n", 1, 0.45, 1, xl + 5540, y0 + 2000)
        Mos("n", 1, 0.45, 1, xl + 6370, y0 + 2000)
        x_left, x_middle, x_right = xl + 5690, xl + 6520, xl + 7350
        x_pdhb, x_th = xl + 6105, xl + 6935
        for x in (x_pdhb, x_th):
            rect("gatpoly", x - 225, pair.bottom - 560, x + 225, pair.bottom)
            rect("gatpoly", x - 225, stack.top, x + 225, stack.top + 560)
            for y in (pair.bottom - 410, stack.top + 410):
                rect("cont", x - 80, y - 80, x + 80, y + 80)
            rect("m1", x - 100, stack.top + 280, x + 100, pair.bottom - 280)

        # VDAC to the unit's middle stripe
        for x in (x_left, x_right):
            rect("m1", x - 80, pair.top - 10, x + 80, pair.top + 600)
        rect("m1", x_left - 80, pair.top + 300, x_right + 80, pair.top + 600)
        rect("m1", x_left - 80, pair.top + 300, x_left + 80, unit.bottom + 10)

        # CG to the cascode gate and the NMOS drain
        drop(x_middle, y_cascode, y_cascode)
        drop(cascode.finger(0)[0] + 500, y_cascode, y_cascode)
        wire("m2", cascode.finger(0)[0] + 500, y_cascode, x_middle, y_cascode, 300)
        drop(x_middle, pair.bottom, y_cg)
        drop(x_right, stack.top, y_cg)
        wire("m2", x_middle, y_cg, x_right, y_cg, 300)

        # PDHB, TH and PCAS
        drop(x_pdhb, y_pdhb, y_pdhb, 200)
        on_track("dac_pdhb", x_pdhb)
        via(x_th, y_th, "m1", "m3")
        wire("m3", x_th, y_th, x_th, y0 + 23300, 300)
        reach["th"][bit] = (x_th, y0 + 23300)
        drop(x_left, stack.bottom, y_pcas)
        on_track("dac_pcas", x_left)

    # ROW-WIDE STRAPS, TIES AND WELL
    right = -DAC_LEFT
    wire("m2", DAC_LEFT + 930, y_vdac, right - DAC_PITCH + 930, y_vdac, 300)
    wire("m2", min(reach["iout"]), y_iout, max(reach["iout"]), y_iout, 300)
    wire("m1", min(reach["pbias"]), y0 + 20380, max(reach["pbias"]), y0 + 20380, 260)
    ntap(DAC_LEFT + 700, right - 700, y_tie)
    rect("nwell", DAC_LEFT, y0 + 5780, right, y_tie + 870)
    reach.update(y_pcas=y_pcas, y_pdhb=y_pdhb, y_iout=y_iout, y_pbias=y0 + 20380, y_vdac=y_vdac, y_tie=y_tie)
    return reach


# SINK
SINK_PITCH = 18000
SINK_ORDER = [None, 1, 2, 3, 3, 2, "in", 0, 1, 1, 3, 2, None]  # segment of each column, input at the centre
SINK_LEFT = -len(SINK_ORDER) * SINK_PITCH // 2


def sink(y0):
    """Cascode row from y0, the two mirror rows above it, ties between and on top. Returns the reach points."""
    y_b, y_a = y0 + 11300, y0 + 22500
    y_gate, y_tie1, y_tie2 = y_b + 10600, y0 + 10650, y0 + 33150
    reach = {"out": [], "gate": {}, "iin": None}
    fingers = []
    for column, segment in enumerate(SINK_ORDER):
        xc = SINK_LEFT + column * SINK_PITCH + SINK_PITCH // 2
        cascode = Mos("n", 120, 0.7, 12, xc - 6630, y0)
        lower = Mos("n", 120, 1, 12, xc - 8430, y_b)
        upper = Mos("n", 120, 1, 12, xc - 8430, y_a)
        rect("gatpoly", lower.finger(0)[0], lower.top + 170, lower.finger(11)[1], upper.bottom - 170)
        for index in range(12):
            a, b = lower.finger(index)
            rect("cont", (a + b) // 2 - 80, y_gate - 80, (a + b) // 2 + 80, y_gate + 80)
        rect("m1", lower.finger(0)[0], y_gate - 250, lower.finger(11)[1], y_gate + 250)
        y_cascode = cascode.gate("bottom")
        if segment is None:
            # dummy column, every terminal on VSS through the ties
            for index in range(13):
                rect("m1", lower.stripe(index) - 80, y_tie1, lower.stripe(index) + 80, lower.bottom + 10)
                rect("m1", upper.stripe(index) - 80, upper.top - 10, upper.stripe(index) + 80, y_tie2)
                rect("m1", cascode.stripe(index) - 80, cascode.top - 10, cascode.stripe(index) + 80, y_tie1)
            outer = lower.left - 400 if column == 0 else lower.right + 400
            wire("m1", outer, y_cascode, outer, y_tie2, 300)
            rect("m1", min(outer, cascode.left), y_cascode - 130, max(outer, cascode.right), y_cascode + 130)
            rect("m1", min(outer, lower.left), y_gate - 250, max(outer, lower.right), y_gate + 250)
            continue
        fingers += [lower.finger(0)[0], lower.finger(11)[1]]
        for index in lower.stripes("s"):
            rect("m1", lower.stripe(index) - 80, y_tie1, lower.stripe(index) + 80, lower.bottom + 10)
            rect("m1", upper.stripe(index) - 80, upper.top - 10, upper.stripe(index) + 80, y_tie2)
        lower.strap("d", y_b + 5000)
        upper.strap("d", y_a + 5000)
        cascode.strap("s", y0 + 7500)
        cascode.strap("d", y0 + 2500)

        # X: mirror drains to the cascode source
        for y in (y0 + 7500, y_b + 5000, y_a + 5000):
            via(xc, y, "m2", "m3")
        wire("m3", xc, y0 + 7500, xc, y_a + 5000, 300)

        via(xc, y_cascode, "m1", "m3")
        reach["gate"].setdefault(segment, []).append(xc)
        if segment == "in":
            via(xc + 3000, y0 + 2500, "m2", "m3")
            wire("m3", xc + 3000, y0 + 2500, xc + 3000, y_gate, 300)
            reach["iin"] = (xc + 3000, y_gate)
        else:
            for x in (xc - 3000, xc + 3000):
                via(x, y0 + 2500, "m2", "m3")
                reach["out"].append(x)

    # ROW-WIDE GATE, TIES
    right = -SINK_LEFT
    wire("m1", min(fingers), y_gate, max(fingers), y_gate, 500)
    ptap(SINK_LEFT + 200, right - 200, y_tie1, 440)
    ptap(SINK_LEFT + 200, right - 200, y_tie2, 440)
    reach.update(y_cascode=y0 - 340, y_gate=y_gate, y_tie1=y_tie1, y_tie2=y_tie2, top=y_tie2 + 250)
    return reach


# BRIDGE
BRIDGE_N, BRIDGE_P, BRIDGE_ROW = 2000, 13600, 22200  # bottoms of the NMOS drivers, PMOS drivers and switches
BRIDGE_TRACKS = {"nbias": 4400, "high": 5000, "gp": 5600, "lowb": 6200, "gn": 6800, "low": 7400, "ramp": 8000,
                 "pdhb": 8600, "pdh": 9200, "pbias": 9800}  # above the NMOS drivers
BRIDGE_RISERS = {"pbias": -1500, "pdh": 1500}


def bridge_half(sign, y0, net):
    """One leg of the bridge, drawn for the left side and mirrored when sign is -1. y0 is the bottom of the band."""
    def at(x):
        return sign * x

    flip = sign < 0
    y_row, y_p, y_n = y0 + BRIDGE_ROW, y0 + BRIDGE_P, y0 + BRIDGE_N
    y_gn, y_gp = y_row - 1200, y_row - 1800
    track = {key: y_n + value for key, value in BRIDGE_TRACKS.items()}

    # SWITCHES
    low = Mos("n", 80, 0.45, 8, -8940, y_row, flip)
    high = Mos("p", 200, 0.45, 20, -29400, y_row, flip)
    for device in (low, high):
        device.strap("d", y_row + 2500, 1500)
        for index in device.stripes("d"):
            stack(device.stripe(index), y_row + 2500, "m2", "m3", 1500)
    low.strap("s", y_row + 7500, 1500)
    for index in low.stripes("s"):
        stack(low.stripe(index), y_row + 7500, "m2", "m3", 1500)
    rect("m3", at(-2000), y_row + 6750, at(-9100), y_row + 8250)
    for index in high.stripes("s"):
        rect("m1", high.stripe(index) - 80, high.top - 10, high.stripe(index) + 80, y_row + 10500)
    ntap(at(-29400), at(-12500), y_row + 10700)
    rect("m1", at(-31300), y_row + 10450, at(-29400), y_row + 10950)
    rect("nwell", at(-30020), y_row - 620, at(-11880), y_row + 11570)
    ptap(at(-11000), at(0), y_row + 10700)
    y = low.gate("bottom")
    drop(at(-5000), y, y_gn, 200)
    y = high.gate("bottom")
    drop(at(-20000), y, y_gp, 200)

    # ELECTRODE
    rect("m3", at(-2000), y_row + 1750, at(-48900), y_row + 3250)
    rect("m5", at(-49600), y_row + 1750, at(-47900), y_row + 3250)
    stack(at(-48500), y_row + 2500, "m3", "m5", 1500)

    # MILLER CAPACITOR
    cmim(12, at(-50000) - (12000 if not flip else 0), y_row - 8000)
    rect("tm1", at(-51600), y_gp - 820, at(-46100), y_gp + 820)
    rect("tv1", at(-46800) - 210, y_gp - 210, at(-46800) + 210, y_gp + 210)
    rect("m5", at(-46800) - 500, y_gp - 500, at(-46800) + 500, y_gp + 500)
    via(at(-46800), y_gp, "m2", "m5")
    wire("m2", at(-46800), y_gp, at(-20000), y_gp, 300)
    wire("m2", at(-23000), y_gn, at(-5000), y_gn, 300)

    # DRIVERS
    inverter_n = Mos("n", 1, 0.45, 1, -24500, y_n, flip)
    driver_n = Mos("n", 4, 0.45, 1, -22000, y_n, flip)
    ramp = Mos("n", 1, 2, 1, -19500, y_n, flip)
    switch = Mos("n", 1, 0.45, 1, -16000, y_n, flip)
    inverter_p = Mos("p", 2, 0.45, 1, -38500, y_p, flip)
    driver_p = Mos("p", 8, 0.45, 2, -36000, y_p, flip)
    pullup = Mos("p", 10, 0.45, 2, -33000, y_p, flip)
    ramp_p = Mos("p", 2, 2, 1, -44310, y_p, flip)
    switch_p = Mos("p", 1, 0.45, 1, -40630, y_p, flip)
    pdh_p = Mos("p", 1, 0.45, 1, -46440, y_p, flip)
    pdh_n = Mos("n", 0.5, 0.45, 1, -46440, y_n, flip)

    # PUP jumper over the row
    rect("m1", ramp_p.stripe(1) - 80, ramp_p.top - 10, ramp_p.stripe(1) + 80, y_p + 2630)
    rect("m1", switch_p.stripe(0) - 80, switch_p.top - 10, switch_p.stripe(0) + 80, y_p + 2630)
    rect("m1", ramp_p.stripe(1) - 80, y_p + 2370, switch_p.stripe(0) + 80, y_p + 2630)

    channel = Channel(track)
    for device in (pdh_p, pdh_n):
        channel.gate(device, 0, "pdh")
        channel.stripe(device, 1, "pdhb")
    channel.gate(ramp_p, 0, "pbias")
    channel.gate(switch_p, 0, "high")
    channel.stripe(switch_p, 1, "gp")
    channel.gate(inverter_p, 0, "low")
    channel.stripe(inverter_p, 1, "lowb")
    for index in (0, 1):
        channel.gate(driver_p, index, "lowb")
        channel.gate(pullup, index, "pdhb")
    channel.stripe(driver_p, 1, "gn")
    channel.stripe(pullup, 1, "gp")
    channel.gate(inverter_n, 0, "low")
    channel.stripe(inverter_n, 1, "lowb")
    channel.gate(driver_n, 0, "lowb")
    channel.stripe(driver_n, 1, "gn")
    channel.gate(ramp, 0, "nbias")
    channel.stripe(ramp, 1, "ramp")
    channel.stripe(switch, 0, "ramp")
    channel.gate(switch, 0, "high")
    channel.stripe(switch, 1, "gp")
    for device in (inverter_n, driver_n, ramp, pdh_n):
        rect("m1", device.stripe(0) - 80, y_n - 600, device.stripe(0) + 80, y_n + 10)
    for device in (inverter_p, driver_p, pullup, ramp_p, pdh_p):
        for index in device.stripes("s"):
            rect("m1", device.stripe(index) - 80, device.top - 10, device.stripe(index) + 80, y_p + 5500)
    ntap(at(-46440), at(-30640), y_p + 5700)
    rect("nwell", at(-47140), y_p - 620, at(-30000), y_p + 6570)
    ptap(at(-25000), at(-14000), y_n - 800)
    # The PDH inverter's NMOS is over 20 um from the driver tie (LU.b), so it has its own.
    ptap(at(-47200), at(-45000), y_n - 800)
    rect("m1", at(-14000), y_n - 1050, at(-10200), y_n - 550)

    # SUPPLY LINKS
    for y in (y_p + 5700, y_row + 10700):
        via(at(-31000), y, "m1", "m4")
    wire("m4", at(-31000), y_p + 5700, at(-31000), y_row + 10700, 1000)
    for y in (y_n - 800, y_row + 10700):
        via(at(-10500), y, "m1", "m4")
    wire("m4", at(-10500), y_n - 800, at(-10500), y_row + 10700, 1000)

    # DRIVER TRACKS AND RISERS
    channel.reach("nbias", 0)
    for key, x in BRIDGE_RISERS.items():
        channel.reach(key, x)
    channel.draw()
    for x, key, y in ((-21000, "gp", y_gp), (-23000, "gn", y_gn)):
        via(at(x), track[key], "m2", "m3")
        via(at(x), y, "m2", "m3")
        wire("m3", at(x), track[key], at(x), y, 300)
    ports = {}
    for x, key in ((-25500, "low"), (-27000, "high")):
        via(at(x), track[key], "m2", "m3")
        wire("m3", at(x), track[key], at(x), y0 + 300, 300)
        ports[net[key]] = (at(x), y0 + 300)
    ports[net["e"]] = (at(-40000), y_row + 2500)
    return ports


# BIAS CLUSTER, LEFT OF THE DAC
def bias_cluster(y0):
    """DAC cascode bias and the PDH inverter, the NCAS bias, and their capacitors over them."""
    levels = {"pdh": 3700, "pdhb": 4300, "nb": 4300, "pcas": 4900, "ncas": 4900, "pbsw": 5500, "pbsw2": 5500,
              "pbias": 6100}
    channel = Channel({key: y0 + value for key, value in levels.items()})
    y_n, y_p, y_pcas = y0 + 2000, y0 + 7400, y0 + 1200

    # DAC CASCODE BIAS
    cascode = Mos("n", 20, 1, 1, -58680, y_n)
    x, y = cascode.poly_pad(0, "bottom")
    drop(x, y, y_pcas, 200)
    drop(cascode.stripe(1), y_n, y_pcas)
    on_track("dac_pcas", x)
    rect("m1", cascode.stripe(0) - 80, cascode.top - 10, cascode.stripe(0) + 80, y0 + 22700)
    ptap(-59000, -56800, y0 + 22700)
    inverter_n = Mos("n", 0.5, 0.45, 1, -61100, y_n)
    pulldown = Mos("n", 0.5, 0.45, 1, -63000, y_n)
    inverter_p = Mos("p", 1, 0.45, 1, -61100, y_p)
    switch = Mos("p", 1, 0.45, 1, -63000, y_p)
    source = Mos("p", 2, 2, 1, -66650, y_p)
    for device in (inverter_n, inverter_p):
        channel.gate(device, 0, "pdh")
        channel.stripe(device, 1, "pdhb")
    channel.gate(pulldown, 0, "pdh")
    channel.stripe(pulldown, 1, "pcas")
    channel.stripe(switch, 0, "pbsw")
    channel.gate(switch, 0, "pdh")
    channel.stripe(switch, 1, "pcas")
    channel.gate(source, 0, "pbias")
    channel.stripe(source, 1, "pbsw")
    channel.reach("pdhb", DAC_LEFT + DAC_PITCH + 6105)
    via(-59900, y0 + 4900, "m2", "m3")
    via(-59900, y_pcas, "m2", "m3")
    wire("m3", -59900, y0 + 4900, -59900, y_pcas, 300)
    channel.reach("pcas", -59900)
    on_track("dac_pcas", -59900)

    # NCAS BIAS
    replica = Mos("n", 8, 0.7, 1, -76000, y_n)
    triode = Mos("n", 1, 2, 1, -80000, y_n)
    pulldown2 = Mos("n", 0.5, 0.45, 1, -82500, y_n)
    switch2 = Mos("p", 1, 0.45, 1, -82500, y_p)
    source2 = Mos("p", 2, 2, 1, -86000, y_p)
    x, y = replica.poly_pad(0, "bottom")
    rect("m1", x - 100, y - 130, replica.stripe(1) + 80, y + 130)
    rect("m1", replica.stripe(1) - 80, y - 130, replica.stripe(1) + 80, y_n + 10)
    channel.tap("nb", replica.stripe(0))
    channel.tap("ncas", replica.stripe(1))
    channel.gate(triode, 0, "ncas")
    channel.stripe(triode, 1, "nb")
    channel.gate(pulldown2, 0, "pdh")
    channel.stripe(pulldown2, 1, "ncas")
    channel.stripe(switch2, 0, "pbsw2")
    channel.gate(switch2, 0, "pdh")
    channel.stripe(switch2, 1, "ncas")
    channel.gate(source2, 0, "pbias")
    channel.stripe(source2, 1, "pbsw2")

    # SUPPLIES
    supply_stripes([(d, [0]) for d in (inverter_n, pulldown, triode, pulldown2)], y0 + 500)
    rect("m1", cascode.stripe(0) - 80, y0 + 500, cascode.stripe(0) + 80, y_n + 10)
    supply_stripes([(d, [0]) for d in (inverter_p, source, source2)], y0 + 9850)
    for x1, x2 in ((-66650, -59970), (-86000, -81370)):
        ntap(x1, x2, y0 + 10100)
        rect("nwell", x1 - 620, y0 + 6780, x2 + 620, y0 + 10970)
        via((x1 + x2) // 2, y0 + 10100, "m1", "m2")
    wire("m2", -123500, y0 + 10100, -63185, y0 + 10100, 500)
    via(-123500, y0 + 10100, "m2", "m4")

    # RISERS AND NCAS TO THE SINK
    for x, key, y in ((-67200, "pdh", y0 + 24200), (-67800, "pbias", y0 + 23400)):
        channel.reach(key, x)
        via(x, y0 + levels[key], "m2", "m3")
        wire("m3", x, y0 + levels[key], x, y, 300)
        via(x, y, "m3", "m4")
    channel.reach("ncas", -118000)
    via(-118000, y0 + 4900, "m2", "m3")
    channel.draw()

    # CAPACITORS
    # Their Metal5 bottom plates are VSS and screen the bias devices below from the wiring above.
    for size, x_cap, x_tab, y_tab in ((35, -116000, -79000, y0 + 4900), (18, -76000, -56000, y0 + 3000)):
        cmim(size, x_cap, y0 + 600)
        right = x_cap + size * 1000
        rect("tm1", right - 1000, y_tab - 820, x_tab + 700, y_tab + 820)
        rect("tv1", x_tab - 210, y_tab - 210, x_tab + 210, y_tab + 210)
        rect("m5", x_tab - 500, y_tab - 500, x_tab + 500, y_tab + 500)
    via(-79000, y0 + 4900, "m2", "m5")
    via(-56000, y0 + 3000, "m3", "m5")
    via(-56000, y_pcas, "m2", "m3")
    wire("m3", -56000, y0 + 3000, -56000, y_pcas, 300)
    on_track("dac_pcas", -56000)
    rect("m5", -120500, y0 + 20000, -115000, y0 + 22000)
    rect("m5", -81000, y0 + 14000, -75000, y0 + 16000)
    via(-120000, y0 + 21000, "m4", "m5")
    return {"ncas_x": -118000}


# SEGMENT SWITCHES, RIGHT OF THE DAC
def segment_cluster(y0):
    """Four segment switches side by side: inverter, switch to NCAS and switch to VSS for each cascode gate."""
    levels = {"seg": 3600, "segb": 4200, "cg": 4800, "ncas": 5400}
    reach = {"seg": {}, "cg": {}}
    y_n, y_p = y0 + 2000, y0 + 6600
    ncas = []
    for segment in range(4):
        x = 58000 + segment * 13500
        channel = Channel({key: y0 + value for key, value in levels.items()})
        inverter_n = Mos("n", 0.5, 0.45, 1, x, y_n)
        inverter_p = Mos("p", 1, 0.45, 1, x, y_p)
        off = Mos("n", 1, 0.45, 1, x + 2000, y_n)
        on = Mos("n", 0.5, 8, 1, x + 4000, y_n)
        rect("gatpoly", x + 340, inverter_n.top, x + 790, inverter_n.top + 560)
        rect("gatpoly", x + 340, y_p - 560, x + 790, y_p)
        for y in (inverter_n.top + 410, y_p - 410):
            rect("cont", x + 485, y - 80, x + 645, y + 80)
        rect("m1", x + 465, inverter_n.top + 280, x + 665, y_p - 280)
        rect("m1", x + 900, inverter_n.top - 10, x + 1060, y_p + 10)
        channel.tap("seg", x + 565)
        channel.tap("segb", x + 980)
        channel.gate(off, 0, "segb")
        channel.stripe(off, 1, "cg")
        channel.stripe(on, 0, "ncas")
        channel.gate(on, 0, "seg")
        channel.stripe(on, 1, "cg")
        supply_stripes([(inverter_n, [0]), (off, [0])], y0 + 500)
        supply_stripes([(inverter_p, [0])], y0 + 8050)
        x_seg, x_cg = x + 1600, x + 13200
        channel.reach("seg", x_seg)
        channel.reach("cg", x_cg)
        via(x_seg, y0 + levels["seg"], "m2", "m3")
        wire("m3", x_seg, y0 + levels["seg"], x_seg, y0 + 23300, 300)
        via(x_cg, y0 + levels["cg"], "m2", "m3")
        reach["seg"][segment] = (x_seg, y0 + 23300)
        reach["cg"][segment] = x_cg
        ncas += channel.points["ncas"]
        channel.points["ncas"] = []
        channel.draw()
    x_ncas = 113500
    rect("m2", min(ncas) - 145, y0 + levels["ncas"] - 150, x_ncas + 145, y0 + levels["ncas"] + 150)
    via(x_ncas, y0 + levels["ncas"], "m2", "m3")
    reach["ncas"] = x_ncas
    ntap(57700, 113000, y0 + 8300)
    rect("nwell", 57080, y0 + 5980, 113620, y0 + 9170)
    via(112700, y0 + 8300, "m1", "m2")
    wire("m2", 112700, y0 + 8300, 123500, y0 + 8300, 500)
    via(123500, y0 + 8300, "m2", "m4")
    return reach


# CORE
def main(path):
    y_bridge = 0
    y_n, y_p, y_row = y_bridge + BRIDGE_N, y_bridge + BRIDGE_P, y_bridge + BRIDGE_ROW
    y_sink = y_row + 20200
    y_dac = y_sink + 36400
    y_snk = y_sink - 5000
    levels = {0: y_sink - 1200, 1: y_sink - 1800, 2: y_sink - 2400, 3: y_sink - 3000, "in": y_sink - 3600}
    ports = {}

    # BLOCKS
    dac_reach = dac(y_dac)
    sink_reach = sink(y_sink)
    ports.update(bridge_half(1, y_bridge, {"low": "LOWC", "high": "HIGHA", "e": "E1"}))
    ports.update(bridge_half(-1, y_bridge, {"low": "LOWA", "high": "HIGHC", "e": "E2"}))
    bias_reach = bias_cluster(y_dac)
    segment_reach = segment_cluster(y_dac)
    draw_tracks({"dac_pdhb": dac_reach["y_pdhb"], "dac_pcas": dac_reach["y_pcas"]})

    # SINK CHANNEL
    spans = {key: [] for key in levels}
    for segment, xs in sink_reach["gate"].items():
        for x in xs:
            wire("m3", x, sink_reach["y_cascode"], x, levels[segment], 300)
            via(x, levels[segment], "m2", "m3")
            spans[segment].append(x)
    for segment, x in segment_reach["cg"].items():
        wire("m3", x, y_dac + 4800, x, levels[segment], 300)
        via(x, levels[segment], "m2", "m3")
        spans[segment].append(x)
    for x in (bias_reach["ncas_x"], segment_reach["ncas"]):
        wire("m3", x, y_dac + (4900 if x < 0 else 5400), x, levels["in"], 300)
        via(x, levels["in"], "m2", "m3")
        spans["in"].append(x)
    for key, xs in spans.items():
        wire("m2", min(xs), levels[key], max(xs), levels[key], 300)
    for x in sink_reach["out"]:
        wire("m3", x, y_sink + 2500, x, y_snk - 600, 300)
        for dy in (-600, 0, 600):
            via(x, y_snk + dy, "m2", "m3")
    xs = sink_reach["out"]
    wire("m2", min(xs), y_snk, max(xs), y_snk, 2000)

    # SINK OUTPUT TO THE LOW-SIDE SWITCHES
    y_strap = y_row + 7500
    rect("m3", -2000, y_strap - 750, 2000, y_strap + 750)
    for x in (-8000, -5500, -3000, 3000, 5500, 8000):
        rect("m3", x - 500, y_strap, x + 500, y_snk + 1000)
        for dy in (-600, 0, 600):
            for dx in (-250, 250):
                rect("v2", x + dx - 95, y_snk + dy - 95, x + dx + 95, y_snk + dy + 95)

    # VDD ACROSS THE AXIS
    for x in (-31000, 31000):
        via(x, y_row + 10700, "m4", "m5")
    wire("m5", -31000, y_row + 10700, 31000, y_row + 10700, 1000)

    # DAC OUTPUT TO THE SINK INPUT
    x_iin, y_iin = sink_reach["iin"]
    via(x_iin, dac_reach["y_iout"], "m2", "m4")
    via(x_iin, y_iin, "m1", "m4")
    wire("m4", x_iin, dac_reach["y_iout"], x_iin, y_iin, 500)
    pulldown = Mos("n", 0.5, 0.45, 1, x_iin - 980, y_sink + 34400)
    rect("m1", pulldown.stripe(0) - 80, y_sink + 33200, pulldown.stripe(0) + 80, pulldown.bottom + 10)
    via(x_iin, pulldown.bottom + 250, "m1", "m4")
    x, y = pulldown.poly_pad(0, "top")
    rect("m1", 1350, y - 130, x + 100, y + 130)
    via(1500, y, "m1", "m4")

    # BIAS BUSES
    wire("m4", -67200, y_dac + 24200, 1500, y_dac + 24200, 500)
    wire("m4", -67800, y_dac + 23400, -1500, y_dac + 23400, 500)
    via(-43000, dac_reach["y_pbias"], "m1", "m4")
    wire("m4", -43000, dac_reach["y_pbias"], -43000, y_dac + 23400, 500)

    # PBIAS AND PDH DOWN THE AXIS TO THE BRIDGE
    for key, y in (("pbias", y_dac + 23400), ("pdh", y_dac + 24200)):
        x, y_track = BRIDGE_RISERS[key], y_n + BRIDGE_TRACKS[key]
        wire("m4", x, y, x, y_track, 300)
        via(x, y_track, "m2", "m4")

    # SUPPLY RAILS
    y_top = y_dac + 36200
    for side in (-1, 1):
        wire("m4", side * 120000, y_bridge, side * 120000, y_top, 2000)
        wire("m4", side * 123500, y_bridge, side * 123500, y_top, 2000)
        for y in (y_n - 800, y_sink + 10650, y_sink + 33150, y_dac + 250):
            rect("m1", side * 119000, y - 250, side * 121000, y + 250)
            via(side * 120000, y, "m1", "m4")
        rect("m1", side * 25000, y_n - 1050, side * 119000, y_n - 550)
        rect("m1", side * 46440, y_p + 5450, side * 124000, y_p + 5950)
        via(side * 123500, y_p + 5700, "m1", "m4")
        rect("m1", side * 116800, y_sink + 10430, side * 119000, y_sink + 10870)
        rect("m1", side * 116800, y_sink + 32930, side * 119000, y_sink + 33370)
    ptap(-119000, 119000, y_dac + 250)

    # PORTS
    for bit, (x, y) in dac_reach["th"].items():
        label(f"TH{bit}", "m3", x, y, 300)
    for segment, (x, y) in segment_reach["seg"].items():
        label(f"SEG{segment}", "m3", x, y, 300)
    for name, (x, y) in ports.items():
        label(name, "m3", x, y, 300)
    via(0, y_n + BRIDGE_TRACKS["nbias"], "m2", "m3")
    wire("m3", 0, y_n + BRIDGE_TRACKS["nbias"], 0, y_bridge + 300, 300)
    label("NBIAS", "m3", 0, y_bridge + 300, 300)
    label("PBIAS", "m4", -67800, y_dac + 23400, 400)
    label("PDH", "m4", -67200, y_dac + 24200, 400)
    label("VDAC", "m1", 0, dac_reach["y_tie"], 400)
    label("VSS", "m4", -120000, y_bridge + 1000, 1000)
    label("VDD", "m4", -123500, y_bridge + 1000, 1000)

    rect("tgo", -125000, y_bridge - 1000, 125000, y_top + 500)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
