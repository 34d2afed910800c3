import pathlib
import sys

import gdstk

# DEVICE SIZES (circuits/csa.spice)
# name: model, drain, gate, source, w, l
DEVICES = {
    "M1": ("nfet", "X", "IN", "VSS", 12, 0.15),
    "M2": ("nfet_lvt", "Y", "CG", "X", 3, 0.35),
    "M4": ("pfet_lvt", "Y", "VB_LOAD", "VDD", 3.2, 2),
    "M3": ("nfet_lvt", "CB", "X", "VSS", 2, 0.5),
    "M3P": ("pfet_lvt", "CB", "VB_BOOST", "VDD", 1, 2),
    "MCC": ("nfet", "VSS", "CB", "VSS", 2, 1),
    "M5": ("nfet_lvt", "VDD", "Y", "OUT", 4, 0.15),
    "M6": ("nfet", "OUT", "VB_SF", "VSS", 3, 2),
    "MNA": ("nfet_lvt", "IN", "VREF", "TN", 1.4, 0.5),
    "MNB": ("nfet_lvt", "VDD", "KG", "TN", 1.4, 0.5),
    "MNT": ("nfet", "TN", "VB_KN", "VSS", 1, 4),
    "MPA": ("pfet_lvt", "IN", "VREF", "TP", 1, 0.5),
    "MPB": ("pfet_lvt", "VSS", "KG", "TP", 1, 0.5),
    "MPT": ("pfet_lvt", "TP", "VB_KP", "VDD", 1, 4),
    "MSA": ("pfet", "DS", "VREF", "TS", 25, 2.4),
    "MSB": ("pfet", "SO", "SF", "TS", 25, 2.4),
    "MSD": ("nfet", "DS", "DS", "VSS", 1, 16),
    "MSM": ("nfet", "SO", "DS", "VSS", 1, 16),
    "MST": ("pfet_lvt", "TS", "VB_SLOW", "VDD", 4, 4),
    "MRT": ("pfet_lvt", "RB", "VB_SLOW", "VDD", 10, 1),
    "MRS": ("pfet", "TR", "RST_N", "RB", 1, 0.15),
    "MRA": ("pfet", "DR", "VREF", "TR", 50, 1.2),
    "MRB": ("pfet", "SR", "SF1", "TR", 50, 1.2),
    "MRD": ("nfet", "DR", "DR", "VSS", 2, 16),
    "MRM": ("nfet", "SR", "DR", "VSS", 2, 16),
    "MIP": ("pfet", "RST", "RST_N", "VDD", 0.42, 0.15),
    "MIN": ("nfet", "RST", "RST_N", "VSS", 0.42, 0.15),
    "MRE": ("nfet", "SR", "EN", "SE", 0.42, 0.5),
    "MRW": ("nfet", "SE", "RST", "SG", 0.84, 0.15),
    "MRX": ("nfet", "SG", "RST_N", "SG", 0.42, 0.15),
    "MSX": ("nfet", "DS", "RST", "SO", 0.42, 0.15),
    "MER": ("nfet", "SO", "RST_N", "SN", 0.42, 0.5),
    "MEN": ("nfet", "SN", "EN", "SG", 0.42, 0.5),
    "MK": ("nfet", "IN", "SG", "VSS", 1, 4),
    "MST2": ("pfet_lvt", "IN", "VB_STAND", "VDD", 1, 16),
}

# name: top plate, bottom plate, w, l
CAPS = {
    "CI": ("SG", "VSS", 17.3, 17.3),
    "CY": ("Y", "VSS", 1.5, 1.5),
    "CF": ("IN", "CFB", 1.5, 1.5),
}

# SL FILTER (circuits/csa.spice): terminals of each res_high_po segment, w, l
RESISTORS = [("SL", "SF1"), ("SF1", "SF2"), ("SF2", "SF3"), ("SF3", "SF4"), ("SF4", "SF5"),
             ("SF5", "SF")]
RES_W, RES_L = 0.35, 59
RES_HEAD = 2.16         # slot contact 2.0 long with 0.08 of poly around it
RES_PITCH = 1.0         # slot contacts at least 0.51 apart

# FLOORPLAN
# Each island is one diffusion: (fingers left to right, net of its leftmost source/drain).
# "D" is a dummy with every terminal on the rail, sized as its neighbours.
N_ROW = [
    (["M5", "M5"], "VDD"),
    (["M2"], "Y"),
    (["M1", "M1", "M1", "M1"], "VSS"),
    (["D"], "MNA"),
    (["MNB", "MNA", "MNA", "MNB"], "VDD"),
    (["D"], "MNA"),
    (["MK"], "IN"),
    (["M3"], "VSS"),
    (["MCC"], "VSS"),
    (["M6"], "OUT"),
    (["MNT"], "TN"),
    (["MER", "MEN"], "SO"),
    # Each gate pad stands right of its island, so the switch's RST pad and its dummy's
    # RST_N pad each sit beside one SG contact, and their couplings into SG cancel.
    (["MRW"], "SG"),
    (["MRX"], "SG"),
    (["MRE"], "SE"),
    (["MIN"], "RST"),
    (["MSX"], "DS"),
    (["D"], "MSD"),
    (["MSD", "MSM", "MSM", "MSD"], "DS"),
    (["D"], "MSD"),
    (["D"], "MRD"),
    (["MRD", "MRM", "MRM", "MRD"], "DR"),
    (["D"], "MRD"),
]
P_ROW = [
    (["M4", "M4"], "VDD"),
    (["M3P"], "CB"),
    (["D"], "MPA"),
    (["MPB", "MPA", "MPA", "MPB"], "VSS"),
    (["D"], "MPA"),
    (["MST2"], "IN"),
    (["MPT"], "TP"),
    (["D"], "MSA"),
    (["MSA", "MSB", "MSB", "MSA"] * 5, "DS"),
    (["D"], "MSA"),
    (["MST", "MST"], "TS"),
    (["D"], "MRA"),
    (["MRA", "MRB", "MRB", "MRA"] * 10, "DR"),
    (["D"], "MRA"),
    (["MRS"], "TR"),
    (["MRT", "MRT", "MRT", "MRT"], "VDD"),
    (["MIP"], "RST"),
]

# TRACKS
# Lower half from the n row up, upper half from the channel up to the p row. The packing
# below takes the nets in this order and gives each the track nearest its row that is free
# along its span, so IN lies next to its own row in each half and its stubs stay short.
LOWER = ["IN", None, "VREF", "KG", None, "Y", None, "OUT", "X", "SG", "CG", "CB", "VB_SF", "VB_KN",
         "TN", "SE", "EN", "DR", "SR", "DS", "SO", "SN", None, "VDD", "RST_N", "RST"]
UPPER = ["VSS", "RST_N", "RST", None, "VB_KP", "VB_LOAD", "VB_BOOST", "TP", "CB", "DS", "SO", "TS",
         "VB_SLOW", "DR", "SR", "TR", "RB", "VB_STAND", "SF1", "SF", None, "Y", None, "KG", "VREF", None, "IN"]

# Shared nets whose two tracks meet left of the rows, beside the capacitors, and those that
# meet past the rows beside the supplies. RST and RST_N stay off the settling nodes there.
# IN and Y meet at their own pins instead, because a jog in the left zone doubles their wiring.
LEFT_JOGS = ("VREF", "KG", "CB")
END_JOGS = ("RST", "RST_N", "VDD", "VSS")
HIGH_JOGS = ("IN",)     # on met3, further from the substrate than met1

PORTS = ("IN OUT CFB KG SL CB CG VREF RST_N EN VB_LOAD VB_BOOST VB_SF VB_KN VB_KP "
         "VB_STAND VB_SLOW VDD VSS").split()

# LAYERS
DIFF, TAP, NWELL, POLY, LICON, NPC = (65, 20), (65, 44), (64, 20), (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
RPM, POLY_RES = (86, 20), (66, 13)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# RULES
CUT = 0.17              # licon and mcon
GATE_GAP = 0.10         # licon to gate, over the 0.055 minimum to clear the gate stubs
DIFF_END = 0.06
SD_INNER = 2 * GATE_GAP + CUT
SD_OUTER = GATE_GAP + CUT + DIFF_END
STUB = 0.26
TRACK = 0.28
PITCH = 0.60
RAIL_GAP = 0.50         # widest diffusion to tap
TAP_H = 0.41
IMPLANT_OVER = 0.125    # nsdm/psdm past diffusion or tap
ISLAND_GAP = 0.60
DUMMY_GAP = 0.35
PAD_LOW, PAD_HIGH = 0.17, 0.50   # gate contact poly, from the diffusion edge


def snap(v):
    return round(v / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


def via1(d, x, y):
    d.square(VIA1, x, y, 0.15)


def via_stack_2_3(d, x, y):
    d.square(MET3, x, y, 0.6)
    d.square(VIA2, x, y, 0.2)
    d.square(VIA3, x, y, 0.2)


class Row:
    """One row of islands; local y grows from the diffusion edge toward the channel."""

    def __init__(self, d, kind, base, sign, width):
        self.d, self.kind, self.base, self.sign, self.width = d, kind, base, sign, width
        self.rail = "VSS" if kind == "n" else "VDD"
        self.rail_y = self.y(-(width + RAIL_GAP + TAP_H / 2))
        self.pins = []          # (x, y where the stub starts, net)
        self.lvt = []

    def y(self, local):
        return self.base + self.sign * local

    def rect(self, layer, x0, l0, x1, l1):
        self.d.rect(layer, x0, self.y(l0), x1, self.y(l1))

    def to_rail(self, x, local):
        self.d.rect(MET1, x - STUB / 2, self.y(local), x + STUB / 2, self.rail_y)

    def gate_contact(self, x, local_licon, pin_net=None):
        self.rect(LICON, x - CUT / 2, local_licon, x + CUT / 2, local_licon + CUT)
        self.rect(MCON, x - CUT / 2, local_licon, x + CUT / 2, local_licon + CUT)
        self.rect(LI, x - CUT / 2, local_licon - 0.10, x + CUT / 2, local_licon + CUT + 0.10)
        self.rect(NPC, x - 0.185, local_licon - 0.10, x + 0.185, local_licon + CUT + 0.10)
        if pin_net is None:
            self.to_rail(x, local_licon + CUT + 0.06)
            self.rect(MET1, x - STUB / 2, local_licon - 0.06, x + STUB / 2, local_licon + CUT + 0.06)
        else:
            self.pins.append((x, self.y(local_licon - 0.06), pin_net))

    def island(self, x0, fingers, start, dummy_of=None):
        d = self.d
        if dummy_of:
            model, _, _, _, w_total, length = DEVICES[dummy_of]
            w = w_total / fingers_of(dummy_of)
            terminals = [(self.rail, self.rail, self.rail)]
            sd = [self.rail, self.rail]
        else:
            model, length = DEVICES[fingers[0]][0], DEVICES[fingers[0]][5]
            w = DEVICES[fingers[0]][4] / fingers_of(fingers[0])
            terminals, sd = [], [start]
            for name in fingers:
                kind, drain, gate, source, w_total, l_dev = DEVICES[name]
                assert l_dev == length and kind == model, name
                assert abs(w_total / fingers_of(name) - w) < 1e-9, name
                if sd[-1] == source:
                    sd.append(drain)
                elif sd[-1] == drain:
                    sd.append(source)
                else:
                    raise ValueError(f"{name} does not continue {sd[-1]}")
                terminals.append((drain, gate, source))
        assert w <= self.width + 1e-9

        gates = [x0 + SD_OUTER + k * (length + SD_INNER) for k in range(len(terminals))]
        right = gates[-1] + length + SD_OUTER
        self.rect(DIFF, x0, -w, right, 0)
        if model.endswith("lvt"):
            self.lvt.append((x0 - 0.18, right + 0.18, w))

        # SOURCE AND DRAIN CONTACTS
        centres = [x0 + DIFF_END + CUT / 2] + [g + length + GATE_GAP + CUT / 2 for g in gates]
        count = int((w - 2 * DIFF_END - CUT) / 0.34 + 1e-6) + 1
        tops = [-DIFF_END - CUT - k * 0.34 for k in range(count)]
        for x, net in zip(centres, sd):
            for t in tops:
                self.rect(LICON, x - CUT / 2, t, x + CUT / 2, t + CUT)
            self.rect(LI, x - CUT / 2, tops[-1] - 0.10, x + CUT / 2, tops[0] + CUT + 0.10)
            if net == self.rail:
                t = tops[-1]
                self.rect(MCON, x - CUT / 2, t, x + CUT / 2, t + CUT)
                self.to_rail(x, t + CUT + 0.06)
            else:
                t = tops[0]
                self.rect(MCON, x - CUT / 2, t, x + CUT / 2, t + CUT)
                self.pins.append((x, self.y(t - 0.06), net))

        # GATES
        extent = right
        if dummy_of:
            g = gates[0]
            pad = max(length, 0.27)
            c = g + length / 2
            self.rect(POLY, g, 0.13, g + length, -w - 0.25 - CUT - 0.08)
            self.rect(POLY, c - pad / 2, -w - 0.17, c + pad / 2, -w - 0.25 - CUT - 0.08)
            self.gate_contact(c, -w - 0.25 - CUT)
            return extent
        nets = [t[1] for t in terminals]
        for g in gates:
            self.rect(POLY, g, -w - 0.13, g + length, PAD_LOW)
        if len(set(nets)) > 1:
            assert length >= 0.5
            for g, net in zip(gates, nets):
                self.rect(POLY, g, PAD_LOW, g + length, PAD_HIGH)
                self.gate_contact(g + length / 2, 0.25, net)
        elif length >= 0.5:
            self.rect(POLY, gates[0], PAD_LOW, gates[-1] + length, PAD_HIGH)
            self.gate_contact(gates[0] + length / 2, 0.25, nets[0])
        else:
            c = right + 0.35
            self.rect(POLY, gates[0], PAD_LOW, c + 0.135, PAD_HIGH)
            self.gate_contact(c, 0.25, nets[0])
            extent = c + 0.135
        return extent

    def place(self, x, islands):
        previous_dummy = False
        for k, (fingers, start) in enumerate(islands):
            dummy = fingers == ["D"]
            nearby = dummy or previous_dummy
            if k:
                x += DUMMY_GAP if nearby else ISLAND_GAP
            x = self.island(x, fingers, start, dummy_of=start if dummy else None)
            previous_dummy = dummy
        return x

    def finish(self, x0, x1):
        wells = (NSDM, PSDM) if self.kind == "n" else (PSDM, NSDM)
        edge = -(self.width + RAIL_GAP / 2)
        self.rect(wells[0], x0, edge, x1, 0.25)
        tap_top = -(self.width + RAIL_GAP)
        # tap ends inside the implants
        self.rect(TAP, x0 + IMPLANT_OVER, tap_top, x1 - IMPLANT_OVER, tap_top - TAP_H)
        self.rect(wells[1], x0, edge, x1, tap_top - TAP_H - 0.25)
        centre = tap_top - TAP_H / 2
        self.rect(LI, x0, centre - 0.165, x1, centre + 0.165)
        self.rect(MET1, x0, centre - 0.30, x1, centre + 0.30)
        x = x0 + 0.3
        while x < x1 - 0.3:
            self.rect(LICON, x - CUT / 2, centre - CUT / 2, x + CUT / 2, centre + CUT / 2)
            self.rect(MCON, x - CUT / 2, centre - CUT / 2, x + CUT / 2, centre + CUT / 2)
            x += 0.5
        # Neighbouring lvt islands closer than the lvtn spacing share one box.
        merged = []
        for left, right, w in self.lvt:
            if merged and left - merged[-1][1] < 0.38:
                merged[-1] = (merged[-1][0], right, max(w, merged[-1][2]))
            else:
                merged.append((left, right, w))
        for left, right, w in merged:
            self.rect(LVTN, left, -w - 0.18, right, 0.18)
        if self.kind == "p":
            self.rect(NWELL, x0 - 0.3, 0.6, x1 + 0.3, tap_top - TAP_H - 0.4)


def fingers_of(name):
    return sum(fingers.count(name) for fingers, _ in N_ROW + P_ROW)


def finger_width(row):
    # A dummy's gate contact stands between its diffusion and the tap, so the row leaves
    # room for it beside the widest dummy.
    active = max(DEVICES[f][4] / fingers_of(f) for fingers, _ in row for f in fingers if f != "D")
    dummies = [DEVICES[start][4] / fingers_of(start) + 0.5 for fingers, start in row
               if fingers == ["D"]]
    return max([active] + dummies)


def capacitor(d, x0, y0, w, l, strap_down=None):
    """Bottom plate from (x0, y0); returns the capm box."""
    cx0, cy0 = x0 + 0.14, y0 + 0.14
    cx1, cy1 = cx0 + w, cy0 + l
    d.rect(CAPM, cx0, cy0, cx1, cy1)
    d.rect(MET3, x0, y0 if strap_down is None else strap_down, cx1 + 0.14, cy1 + 0.14)
    d.rect(MET4, cx0 + 0.05, cy0 + 0.05, cx1 - 0.05, cy1 - 0.05)
    pitch = 0.4 if w < 5 else 0.8
    nx = int((w - 0.28 - 0.2) / pitch + 1e-6) + 1
    ny = int((l - 0.28 - 0.2) / pitch + 1e-6) + 1
    sx = cx0 + (w - (nx - 1) * pitch) / 2
    sy = cy0 + (l - (ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            d.square(VIA3, sx + i * pitch, sy + j * pitch, 0.2)
    return cx0, cy0, cx1, cy1


def resistor_bank(d, x0, y0):
    """Segments stacked upward from (x0, y0), joined end to end on li; returns the y of each."""
    ys = [y0 + k * RES_PITCH for k in range(len(RESISTORS))]
    x1 = x0 + 2 * RES_HEAD + RES_L
    half = RES_W / 2
    for y in ys:
        d.rect(POLY, x0, y - half, x1, y + half)
        d.rect(POLY_RES, x0 + RES_HEAD, y - half, x1 - RES_HEAD, y + half)
        for head in (x0, x1 - RES_HEAD):
            d.rect(LICON, head + 0.08, y - 0.095, head + RES_HEAD - 0.08, y + 0.095)
            d.rect(LI, head, y - half, head + RES_HEAD, y + half)
    for k in range(len(ys) - 1):
        head = x1 - RES_HEAD if k % 2 == 0 else x0
        d.rect(LI, head + 0.3, ys[k], head + RES_HEAD - 0.3, ys[k + 1])
    margin = 0.2 + half
    for layer in (RPM, PSDM, NPC):
        d.rect(layer, x0 - 0.2, ys[0] - margin, x1 + 0.2, ys[-1] + margin)
    return ys


def free_columns(pins, x0, x1):
    """Jog positions between x0 and x1 that keep met1 spacing from every stub."""
    columns, x = [], x0
    while x <= x1:
        if all(abs(x - pin_x) >= 0.45 for pin_x, _, _ in pins):
            columns.append(x)
        x += 0.05
    return columns


def plate_to_rail(d, x0, x1, rail_y):
    x = x0 + 0.3
    while x < x1 - 0.3:
        d.square(VIA2, x, rail_y, 0.2)
        via1(d, x, rail_y)
        x += 0.5
    d.rect(MET2, x0 + 0.1, rail_y - 0.2, x1 - 0.1, rail_y + 0.2)


# TRACK PACKING
# Nets whose spans do not overlap share a track, which shortens every jog across the channel.
# IN keeps the lower track next to the n row. Y and SG keep tracks that lie within the
# height of their capacitor plates, 3 tracks apart so that the plates clear each other.
# Only bias and supply nets may lie beside IN.
# RST_N and RST take the top two lower tracks, above the VDD track, which shields the slow
# loop's tracks from them: they swing 1.8 V at the release, and charge coupled into SO or SG
# lands on C_I and moves the baseline for microseconds (5 mV on SG with RST beside SO).
FIXED_LOWER = {"IN": 0, "Y": 3, "SG": 6, "RST_N": 10, "RST": 11}
QUIET = {"VDD", "VSS", "VB_LOAD", "VB_BOOST", "VB_SF", "VB_KN", "VB_KP", "VB_STAND",
         "VB_SLOW"}
SPAN_GAP = 0.6


def pack(spans, order, fixed):
    index = dict(fixed)

    def overlaps(a, b):
        return a[0] < b[1] + SPAN_GAP and b[0] < a[1] + SPAN_GAP

    def fits(net, k):
        for other, j in index.items():
            if j == k and overlaps(spans[net], spans[other]):
                return False
            near = "IN" in (net, other) and abs(j - k) == 1
            if near and not {net, other} - {"IN"} <= QUIET and overlaps(spans[net], spans[other]):
                return False
        return True

    for net in order:
        if net is None or net in index:
            continue
        k = 0
        while not fits(net, k):
            k += 1
        index[net] = k
    return index


def build(tracks=None):
    d = Drawing("csa")

    # VERTICAL PLAN
    n_width, p_width = finger_width(N_ROW), finger_width(P_ROW)
    tap_bottom = 0.2
    n_base = tap_bottom + TAP_H + RAIL_GAP + n_width

    # CAPACITOR COLUMNS AND LEFT ZONE
    ci_w, cy_w, cf_w = CAPS["CI"][2], CAPS["CY"][2], CAPS["CF"][2]
    cy_l, cf_l = CAPS["CY"][3], CAPS["CF"][3]
    ci_x = 0.0
    zone = ci_x + ci_w + 0.28 + 1.5
    island_x = zone + 0.3
    jog_left = {net: zone + 1.2 + 2.0 * k for k, net in enumerate(LEFT_JOGS)}
    rows_x = zone + 2.0 * len(LEFT_JOGS) + 0.6

    # TRACKS
    # Without a packing the listed order is drawn, which gives the spans to pack.
    if tracks is None:
        lower = {net: k for k, net in enumerate(LOWER) if net}
        upper = {net: len(UPPER) - 1 - k for k, net in enumerate(UPPER) if net}
    else:
        lower, upper = tracks
    lower_count = max(lower.values()) + 1
    upper_count = max(upper.values()) + 1
    track_y = {("n", net): n_base + 0.9 + PITCH * k for net, k in lower.items()}
    first_upper = n_base + 0.9 + PITCH * (lower_count + 1)
    track_y.update({("p", net): first_upper + PITCH * (upper_count - 1 - k)
                    for net, k in upper.items()})
    p_base = first_upper + PITCH * (upper_count - 1) + 0.9

    # DEVICES
    n_row = Row(d, "n", n_base, +1, n_width)
    n_end = n_row.place(rows_x, N_ROW)
    p_row = Row(d, "p", p_base, -1, p_width)
    p_end = p_row.place(rows_x, P_ROW)
    lower_nets = {net for _, _, net in n_row.pins}
    upper_nets = {net for _, _, net in p_row.pins}
    assert set(LOWER) - {None} == lower_nets, lower_nets ^ set(LOWER)
    assert set(lower) == lower_nets and set(upper) == upper_nets
    assert set(UPPER) - {None} == upper_nets, upper_nets ^ set(UPPER)
    shared = (lower_nets & upper_nets) - {"VDD", "VSS"}

    # The other jogs stand where neither row sends a stub into the channel, nearest their
    # pins. The supplies stand past the rows because their jogs cross a row.
    end = max(n_end, p_end) + 1.0
    jog_right = {net: end + 0.7 * k for k, net in enumerate(END_JOGS)}
    slots = free_columns(n_row.pins + p_row.pins, rows_x, end - 0.5)
    for net in sorted(shared - set(LEFT_JOGS) - set(END_JOGS)):
        xs = [x for x, _, pin in n_row.pins + p_row.pins if pin == net]
        centre = sum(xs) / len(xs)
        best = min(slots, key=lambda x: abs(x - centre))
        jog_right[net] = best
        slots = [x for x in slots if abs(x - best) >= 0.7]
    right_edge = end + 0.7 * len(END_JOGS) + 0.5

    n_row.finish(0.0, right_edge)
    p_row.finish(zone - 0.2, right_edge)

    # CAPACITORS
    ci = capacitor(d, ci_x, 0.85, ci_w, CAPS["CI"][3], strap_down=n_row.rail_y - 0.3)
    plate_to_rail(d, ci_x, ci_x + ci_w + 0.28, n_row.rail_y)

    # C_Y and C_F stand over the n row, each just left of its own pins, so that Y and IN
    # need no track out to the capacitor columns. The C_F plate must not cover IN wiring,
    # which would add to C_F, so its via lands at the end of the IN track.
    pins = {net: [x for x, _, pin in n_row.pins if pin == net] for net in ("Y", "IN")}
    via_x = {"Y": min(pins["Y"]) - 0.45, "IN": min(pins["IN"]) - 0.45}
    cy_x = via_x["Y"] - 1.65 - (cy_w + 0.28)
    cf_x = via_x["IN"] - 1.65 - (cf_w + 0.28)
    assert cf_x > via_x["Y"] + 1.65
    y_cap = track_y[("n", "Y")] - cy_l / 2 - 0.14
    cy = capacitor(d, cy_x, y_cap, cy_w, cy_l, strap_down=n_row.rail_y - 0.3)
    plate_to_rail(d, cy_x, cy_x + cy_w + 0.28, n_row.rail_y)
    y_cap = track_y[("n", "IN")] - cf_l / 2 - 0.14
    cf = capacitor(d, cf_x, y_cap, cf_w, cf_l)
    d.label(MET3, "CFB", cf_x + 0.07, (cf[1] + cf[3]) / 2)
    via_x["SG"] = island_x
    for box, net in ((ci, "SG"), (cy, "Y"), (cf, "IN")):
        y = track_y[("n", net)]
        assert box[1] + 0.25 < y < box[3] - 0.25, net
        d.rect(MET4, (box[0] + box[2]) / 2, y - 0.2, via_x[net] + 0.2, y + 0.2)
        via_stack_2_3(d, via_x[net], y)

    # TRACKS, STUBS AND JOGS
    reach = {}
    for side, row in (("n", n_row), ("p", p_row)):
        for x, y0, net in row.pins:
            y = track_y[(side, net)]
            top = y + row.sign * 0.16
            d.rect(MET1, x - STUB / 2, y0, x + STUB / 2, top)
            via1(d, x, y)
            reach.setdefault((side, net), []).append(x)
    for net in ("SG", "Y", "IN"):
        reach[("n", net)].append(via_x[net] - 0.1)

    # Each net of both rows joins its two tracks by a vertical jog, and the supplies
    # reach the far rail the same way.
    for net in sorted(shared) + ["VDD", "VSS"]:
        x = jog_left.get(net, jog_right.get(net))
        sides = {"VDD": ["n"], "VSS": ["p"]}.get(net, ["n", "p"])
        for side in sides:
            if net not in HIGH_JOGS:
                via1(d, x, track_y[(side, net)])
            reach[(side, net)].append(x)
        ends = [track_y[(side, net)] for side in sides]
        ends += {"VDD": [p_row.rail_y], "VSS": [n_row.rail_y]}.get(net, [])
        if net in HIGH_JOGS:
            d.rect(MET3, x - 0.2, min(ends) - 0.2, x + 0.2, max(ends) + 0.2)
            for y in ends:
                d.square(VIA2, x, y, 0.2)
            continue
        d.rect(MET1, x - STUB / 2, min(ends) - 0.16, x + STUB / 2, max(ends) + 0.16)

    # SL FILTER
    # The segments lie above the p row. SL is the port on the first segment. SF leaves the
    # last segment and SF1 the joint after the first, each on met3 down to its own track.
    sf_pins = [x for x, _, pin in p_row.pins if pin == "SF"]
    x_sf = sum(sf_pins) / len(sf_pins)
    x_sl = x_sf + 1.6
    assert abs(x_sf - jog_right["IN"]) > 1.5 and abs(x_sl - jog_right["IN"]) > 1.5
    top = p_row.y(-(p_width + RAIL_GAP + TAP_H)) + 0.4
    ys = resistor_bank(d, x_sl - 1.0, top + 1.4)
    x_sf1 = x_sl - 1.0 + 2 * RES_HEAD + RES_L - 1.0
    assert abs(x_sf1 - jog_right["IN"]) > 1.5
    for x, y in ((x_sl, ys[0]), (x_sl, ys[-1]), (x_sf1, ys[0])):
        d.square(MCON, x, y, CUT)
        d.square(MET1, x, y, 0.35)
        via1(d, x, y)
    d.rect(MET2, x_sl - 0.2, ys[0] - 0.65, x_sl + 0.2, ys[0] + 0.2)
    sl_label = (x_sl, ys[0] - 0.45)
    d.rect(MET2, x_sf1 - 0.2, ys[0] - 0.65, x_sf1 + 0.2, ys[0] + 0.2)
    d.square(VIA2, x_sf1, ys[0] - 0.45, 0.2)
    d.rect(MET2, x_sf - 0.2, ys[-1] - 0.2, x_sl + 0.2, ys[-1] + 0.2)
    d.square(VIA2, x_sf, ys[-1], 0.2)

    y_sf1, y_sf = track_y[("p", "SF1")], track_y[("p", "SF")]
    d.rect(MET3, x_sf1 - 0.2, y_sf1 - 0.3, x_sf1 + 0.2, ys[0] - 0.15)
    d.rect(MET3, x_sf - 0.2, y_sf - 0.3, x_sf + 0.2, ys[-1] + 0.3)
    d.square(VIA2, x_sf1, y_sf1, 0.2)
    d.square(VIA2, x_sf, y_sf, 0.2)
    reach[("p", "SF1")].append(x_sf1)
    reach[("p", "SF")].append(x_sf)

    for (side, net), xs in reach.items():
        y = track_y[(side, net)]
        d.rect(MET2, min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)

    # PORTS
    for net in PORTS:
        if net == "CFB":
            continue
        if net == "VDD":
            d.label(MET1, net, zone + 0.2, p_row.rail_y)
        elif net == "VSS":
            d.label(MET1, net, 0.2, n_row.rail_y)
        elif net == "SL":
            d.label(MET2, net, *sl_label)
        else:
            side = "n" if ("n", net) in reach else "p"
            d.label(MET2, net, min(reach[(side, net)]) - 0.1, track_y[(side, net)])

    top = ys[-1] + RES_W / 2 + 0.2
    spans = {key: (min(xs) - 0.2, max(xs) + 0.2) for key, xs in reach.items()}
    return d, right_edge, top, spans


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/csa.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    _, _, _, spans = build()
    lower = pack({net: spans[("n", net)] for net in LOWER if net}, LOWER, FIXED_LOWER)
    assert lower["VDD"] == FIXED_LOWER["RST_N"] - 1, lower["VDD"]
    upper = pack({net: spans[("p", net)] for net in UPPER if net}, UPPER[::-1], {"IN": 0})
    d, width, height, _ = build((lower, upper))
    d.lib.write_gds(str(out))
    print(f"{out}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
