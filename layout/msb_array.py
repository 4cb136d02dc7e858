import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

CELLS = 16
PITCH = 18.0
SEGMENT = 36.0
ROW = 4.8
X0 = 13.0
RIGHT = X0 + CELLS * PITCH
BAR = RIGHT + 12.0

shapes = {name: db.Region() for name in LAYERS}
labels = []


def rect(layer, x1, y1, x2, y2):
    to = lambda value: int(round(value * 1000))
    shapes[layer].insert(db.Box(to(min(x1, x2)), to(min(y1, y2)), to(max(x1, x2)), to(max(y1, y2))))


def text(layer, name, x, y):
    labels.append((layer, name, x, y))


def snap(value):
    return round(value * 200) / 200


def cuts(layer, x1, y1, x2, y2, size, space):
    nx = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
    left = snap((x1 + x2 - nx * size - (nx - 1) * space) / 2)
    bottom = snap((y1 + y2 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(layer, x, y, x + size, y + size)


def wire(layer, x1, y1, x2, y2, width):
    half = width / 2
    rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# via stacks

STACK = ["li", "m1", "m2", "m3", "m4"]
CUT = {"li": ("mcon", 0.17), "m1": ("via", 0.15), "m2": ("via2", 0.2), "m3": ("via3", 0.2)}
PAD = {("mcon", "li"): (0.17, 0.35), ("mcon", "m1"): (0.29, 0.29), ("via", "m1"): (0.32, 0.32),
       ("via", "m2"): (0.32, 0.32), ("via2", "m2"): (0.4, 0.4), ("via2", "m3"): (0.5, 0.5),
       ("via3", "m3"): (0.5, 0.5), ("via3", "m4"): (0.5, 0.5)}


def via(x, y, low, high):
    for lower in STACK[STACK.index(low):STACK.index(high)]:
        upper = STACK[STACK.index(lower) + 1]
        cut, size = CUT[lower]
        rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for layer in (lower, upper):
            width, height = PAD[cut, layer]
            rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# devices

def mos(x, y, w, lengths, heads, kind="n", sd=0.45, metal=None):
    """Fingers side by side from (x, y), the diffusion's lower left corner. heads holds 'top',
    'bottom' or None for each gate. Returns the source/drain centres and the gate spans."""
    spans, centres, edge = [], [], x
    for length in lengths:
        centres.append(edge + sd / 2)
        spans.append((edge + sd, edge + sd + length))
        edge += sd + length
    centres.append(edge + sd / 2)
    right = edge + sd
    rect("diff", x, y, right, y + w)
    rect("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    if kind == "p":
        rect("nwell", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
    if kind == "lvt":
        rect("lvtn", spans[0][0] - 0.18, y - 0.18, spans[-1][1] + 0.18, y + w + 0.18)

    for (left, gate_right), head in zip(spans, heads):
        rect("poly", left, y - 0.13, gate_right, y + w + 0.13)
        if head:
            gate(left, gate_right, y if head == "bottom" else y + w, -1 if head == "bottom" else 1, 0.05 if kind == "p" else 0.0)

    count = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
    bottom = snap(y + (w - count * 0.34 + 0.17) / 2)
    for n, centre in enumerate(centres):
        for k in range(count):
            rect("licon", centre - 0.085, bottom + k * 0.34, centre + 0.085, bottom + k * 0.34 + 0.17)
        top = bottom + count * 0.34 - 0.17
        low, high = min(bottom - 0.08, y + w / 2 - 0.175), max(top + 0.08, y + w / 2 + 0.175)
        rect("li", centre - 0.085, low, centre + 0.085, high)
        if metal is None or metal[n]:
            floor, ceiling = min(y, y + w / 2 - 0.2), max(y + w, y + w / 2 + 0.2)
            cuts("mcon", centre - 0.085, max(low, floor + 0.06), centre + 0.085, min(high, ceiling - 0.06), 0.17, 0.19)
            rect("m1", centre - 0.115, floor, centre + 0.115, ceiling)
    return centres, spans


def gate(left, right, edge, direction, clear=0.0):
    """Poly head beyond the diffusion edge, contacted to local interconnect. clear moves it further
    out, as a poly contact must keep 0.235 um from p diffusion."""
    middle = (left + right) / 2
    pad = max(right - left, 0.33)
    edge += direction * clear
    near, far = edge + direction * 0.11, edge + direction * 0.44
    rect("poly", middle - pad / 2, near, middle + pad / 2, far)
    rect("poly", left, edge - direction * clear, right, near)
    low, high = sorted((edge + direction * 0.19, edge + direction * 0.36))
    cuts("licon", middle - pad / 2 + 0.08, low, middle + pad / 2 - 0.08, high, 0.17, 0.17)
    rect("npc", middle - pad / 2 - 0.02, edge + direction * 0.09, middle + pad / 2 + 0.02, far + direction * 0.02)
    rect("li", middle - pad / 2, low, middle + pad / 2, high)


def head_metal(left, right, edge, direction, clear=0.0):
    """mcons and first metal over a gate head; returns the head's centre line."""
    middle = (left + right) / 2
    pad = max(right - left, 0.33)
    edge += direction * clear
    low, high = sorted((edge + direction * 0.19, edge + direction * 0.36))
    half = pad / 2 if pad > 0.33 else 0.145
    cuts("mcon", middle - half + 0.06, low, middle + half - 0.06, high, 0.17, 0.19)
    rect("m1", middle - half, low - 0.03, middle + half, high + 0.03)
    return (low + high) / 2


def tap(x1, y1, x2, y2, kind="p"):
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        rect("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    cuts("licon", x1 + 0.12, y1 + 0.06, x2 - 0.12, y2 - 0.06, 0.17, 0.17)
    rect("li", x1, y1, x2, y2)


def tap_rail(y):
    """Substrate tie strip with its VSS rail on metal 2."""
    tap(3.3, y, BAR - 2.0, y + 0.4)
    cuts("mcon", 3.4, y + 0.115, BAR - 2.1, y + 0.285, 0.17, 0.19)
    rect("m1", 3.3, y + 0.05, BAR - 2.0, y + 0.35)
    cuts("via", 3.4, y + 0.125, BAR - 2.1, y + 0.275, 0.15, 0.25)
    rect("m2", 3.3, y - 0.05, BAR + 2.0, y + 0.45)


def resistor(x, y, length):
    """res_high_po of 0.35 um along x from x, centred on y, with 2.08 um heads."""
    total = length + 4.16
    rect("poly", x, y - 0.175, x + total, y + 0.175)
    rect("polyres", x + 2.08, y - 0.175, x + 2.08 + length, y + 0.175)
    rect("psdm", x - 0.11, y - 0.285, x + total + 0.11, y + 0.285)
    rect("npc", x - 0.095, y - 0.27, x + total + 0.095, y + 0.27)
    rect("rpm", x - 0.2, y - 0.635, x + total + 0.2, y + 0.635)
    for start in (x + 0.08, x + total - 2.08):
        rect("licon", start, y - 0.095, start + 2.0, y + 0.095)
    for left in (x, x + total - 2.16):
        rect("li", left, y - 0.175, left + 2.16, y + 0.175)
        cuts("mcon", left + 0.08, y - 0.085, left + 2.08, y + 0.085, 0.17, 0.19)
        rect("m1", left, y - 0.125, left + 2.16, y + 0.125)


# common-centroid coarse sources
# each cell's 14 units are split into segments A and B of four units and C and D of three units and a
# dummy finger. Cell (i, j) takes A at column i, row j, C at column 7 - i, row j, D at column i,
# row 7 - j and B at column 7 - i, row 7 - j. The pairs A, B and C, D are point-symmetric about the
# centre of the grid, so a linear gradient of threshold or oxide moves every cell's coarse current alike
# and the trim range is left for random mismatch. The ring of dummies gives the outer segments the same
# neighbours as the inner ones.

def cell_of(column):
    """(i, j) of the cell placed in this column above the array."""
    if column < 8:
        return column // 2, column % 2
    return (15 - column) // 2, 3 - column % 2


SLOT = {cell_of(k): k for k in range(CELLS)}
OFFSET = [4.0, 12.0, 20.0, 28.0]


def row_y(r):
    return 2.6 + r * ROW + (1.6 if r >= 5 else 0.0)


def segment_x(c):
    return X0 + c * SEGMENT + 0.875


def finger_row(x, y, sd_nets, gate_nets):
    """One row of 2/8 fingers. A VSS gate is a dummy, tied at its upper head to its own VSS diffusion."""
    heads = ["bottom" if net == "VBN" else "top" for net in gate_nets]
    centres, spans = mos(x, y, 2.0, [8.0] * len(gate_nets), heads)
    for n, net in enumerate(gate_nets):
        if net == "VBN":
            head_metal(*spans[n], y, -1)
        else:
            rect("li", centres[n] - 0.085, y + 1.9, centres[n + 1] + 0.085, y + 2.36)
    for centre, net in zip(centres, sd_nets):
        if net == "VSS":
            wire("m1", centre, y + 1.0, centre, y + 2.95, 0.23)
            via(centre, y + 2.95, "m1", "m2")
        else:
            wire("m1", centre, y + 1.0, centre, y + 3.7, 0.23)
            via(centre, y + 3.7, "m1", "m2")
    return centres


def coarse_array():
    rises = {}
    for r in range(10):
        y = row_y(r)
        wire("m2", 3.3, y + 2.95, BAR + 2.0, y + 2.95, 0.5)
        for side in (3.5, segment_x(7) + 35.725):
            finger_row(side, y, ["VSS", "VSS"], ["VSS"])
        if r in (0, 9):
            for c in range(8):
                finger_row(segment_x(c), y, ["VSS"] * 5, ["VSS"] * 4)
            continue
        wire("m1", 0.75, y - 0.275, segment_x(7) + 34.25, y - 0.275, 0.23)
        j = r - 1
        for c in range(8):
            i = c if c < 4 else 7 - c
            cell = (i, j if j < 4 else 7 - j)
            if (c < 4) == (j < 4):
                nets = ["VSS", "nc", "VSS", "nc", "VSS"]
                gates = ["VBN"] * 4
            else:
                nets = ["nc", "VSS", "nc", "VSS", "VSS"]
                gates = ["VBN"] * 3 + ["VSS"]
            centres = finger_row(segment_x(c), y, nets, gates)
            x = X0 + c * SEGMENT + OFFSET[cell[1]]
            drains = [centre for centre, net in zip(centres, nets) if net == "nc"]
            wire("m2", min(drains + [x]), y + 3.7, max(drains + [x]), y + 3.7, 0.4)
            via(x, y + 3.7, "m2", "m3")
            rises.setdefault((cell, x), y + 3.7)

    wire("m1", 0.75, row_y(1) - 0.275, 0.75, COLUMN + 0.725, 0.5)
    tap_rail(1.0)
    tap_rail(row_y(4) + 4.5)
    tap_rail(row_y(9) + 3.6)

    # each cell's drains meet on its own track of the channel and rise in its column
    for k in range(CELLS):
        track = CHANNEL + 0.8 * k
        column = X0 + k * PITCH + 9.0
        xs = [column]
        for (cell, x), bottom in rises.items():
            if SLOT[cell] == k:
                wire("m3", x, bottom, x, track, 0.3)
                via(x, track, "m2", "m3")
                xs.append(x)
        wire("m2", min(xs), track, max(xs), track, 0.3)
        via(column, track, "m2", "m3")
        wire("m3", column, track, column, R3 - 1.0, 0.3)


# one calibrated cell above the array

CHANNEL = row_y(9) + 6.6
COLUMN = CHANNEL + 13.0
R1 = COLUMN + 1.0
R2 = COLUMN + 5.5
SMALL = R2 + 12.5
LINES = {"SMPB": SMALL + 1.0, "SMP": SMALL + 1.8, "PD": SMALL + 2.6, "PRE": SMALL + 3.4, "VPRE": SMALL + 4.2, "DVDD": SMALL + 5.0}
R3 = SMALL + 6.8
R4 = R3 + 3.4
BUS = {"CAL": R4 + 4.3, "OUTN": R4 + 6.7, "OUTP": R4 + 8.3}
SHIELD = R4 + 5.5
TOP = R4 + 10.1


def column(k):
    x0 = X0 + k * PITCH
    nc = x0 + 9.0

    # half unit, two lsb units in series
    centres, spans = mos(x0 + 0.325, R1, 2.0, [8.0, 8.0], ["bottom", "bottom"], metal=[True, False, True])
    for span in spans:
        head_metal(*span, R1, -1)
    wire("m1", centres[0], R1 + 1.0, centres[0], R1 + 1.75, 0.23)
    via(centres[0], R1 + 1.75, "m1", "m2")
    wire("m1", centres[2], R1 + 1.0, centres[2], R1 + 2.5, 0.23)
    via(centres[2], R1 + 2.5, "m1", "m2")
    wire("m2", nc, R1 + 2.5, centres[2], R1 + 2.5, 0.4)
    via(nc, R1 + 2.5, "m2", "m3")

    # hold capacitor over the half unit, bottom plate on the VSS rail
    rect("m3", x0 + 0.6, R1 - 0.4, x0 + 4.4, R1 + 3.0)
    rect("capm", x0 + 1.2, R1 - 0.2, x0 + 4.2, R1 + 2.8)
    via(x0 + 0.85, R1 + 1.75, "m2", "m3")
    cuts("via3", x0 + 1.6, R1 + 0.2, x0 + 3.8, R1 + 2.4, 0.2, 0.2)
    rect("m4", x0 + 0.85, R1 + 0.0, x0 + 4.0, R1 + 2.6)
    wire("m4", x0 + 1.1, R1 + 1.0, x0 + 1.1, SMALL - 2.6, 0.5)
    via(x0 + 1.1, SMALL - 2.6, "m2", "m4")

    # degeneration resistor, VSS at its left head
    resistor(x0 + 0.92, R2 + 0.635, 12.0)
    wire("m1", x0 + 1.5, R2 + 0.635, x0 + 1.5, R1 + 1.75, 0.3)
    via(x0 + 1.5, R1 + 1.75, "m1", "m2")
    wire("m1", x0 + 16.0, R2 + 0.635, x0 + 16.0, SMALL - 4.2, 0.3)
    via(x0 + 16.0, SMALL - 4.2, "m1", "m2")

    # memory transistor, gate heads below, drains and sources up to their straps
    ym = R2 + 2.4
    centres, spans = mos(x0 + 0.6, ym, 5.0, [1.0] * 4, ["bottom"] * 4, kind="lvt")
    for span in spans:
        head_metal(*span, ym, -1)
    rect("m1", x0 + 0.235, ym - 0.39, spans[-1][1], ym - 0.16)
    wire("m1", x0 + 0.35, ym - 0.275, x0 + 0.35, SMALL - 2.6, 0.23)
    via(x0 + 0.35, SMALL - 2.6, "m1", "m2")
    for n, centre in enumerate(centres):
        strap = SMALL - 4.2 if n % 2 == 0 else SMALL - 3.4
        wire("m1", centre, ym + 2.5, centre, strap, 0.23)
        via(centre, strap, "m1", "m2")
    wire("m2", centres[0], SMALL - 4.2, x0 + 16.0, SMALL - 4.2, 0.4)
    wire("m2", centres[1], SMALL - 3.4, centres[3], SMALL - 3.4, 0.4)
    wire("m1", centres[1], SMALL - 3.4, centres[1], R3 + 1.0, 0.23)

    # sample switch, dummy, preset, clamps and the SMP inverter, tops aligned
    top = SMALL
    devices = [
        (2.5, 0.5, [0.15], "lvt", ["HOLD", "HOLD"], ["SMPB"]),
        (4.6, 0.42, [0.15], "lvt", ["HOLD", "VPRE"], ["PRE"]),
        (6.7, 1.2, [0.15], "lvt", ["HOLD", "CAL"], ["SMP"]),
        (9.3, 0.42, [1.0], "n", ["HOLD", "VSS"], ["PD"]),
        (12.2, 0.42, [0.15, 0.15], "n", ["SMP", "VSS", "SMPB"], ["PD", "SMP"]),
        (15.4, 0.84, [0.15], "p", ["SMPB", "DVDD"], ["SMP"]),
    ]
    ends = {}
    for offset, w, lengths, kind, sd_nets, gate_nets in devices:
        y = top - w
        centres, spans = mos(x0 + offset, y, w, lengths, ["top"] * len(lengths), kind=kind, sd=0.7)
        for span, net in zip(spans, gate_nets):
            middle = (span[0] + span[1]) / 2
            head = head_metal(*span, top, 1, 0.05 if kind == "p" else 0.0)
            wire("m1", middle, head, middle, LINES[net], 0.23)
            via(middle, LINES[net], "m1", "m2")
            ends.setdefault(net, []).append(middle)
        for centre, net in zip(centres, sd_nets):
            if net in ("HOLD", "VSS"):
                line = SMALL - 2.6 if net == "HOLD" else SMALL - 1.8
                wire("m1", centre, y + w / 2, centre, line, 0.23)
                via(centre, line, "m1", "m2")
                ends.setdefault(net, []).append(centre)
            elif net == "CAL":
                via(centre, y + w / 2, "m1", "m3")
                wire("m3", centre, y + w / 2, centre, BUS["CAL"], 0.4)
            else:
                wire("m1", centre, y + w / 2, centre, LINES[net], 0.23)
                via(centre, LINES[net], "m1", "m2")
                ends.setdefault(net, []).append(centre)
    # substrate tie under the small devices, and the inverter's well tie
    tap(x0 + 0.7, SMALL - 2.0, x0 + 14.9, SMALL - 1.6)
    cuts("mcon", x0 + 11.265, SMALL - 1.885, x0 + 11.435, SMALL - 1.715, 0.17, 0.19)
    tap(x0 + 16.3, top - 0.84 - 0.75, x0 + 16.9, top - 0.84 - 0.4, kind="n")
    rect("li", x0 + 16.515, top - 1.5, x0 + 16.685, top - 0.6)
    wire("m2", x0 + 0.35, SMALL - 2.6, max(ends["HOLD"]), SMALL - 2.6, 0.4)
    for net in ("SMP", "SMPB"):
        wire("m2", min(ends[net]), LINES[net], max(ends[net] + [x0 + 11.0]), LINES[net], 0.4)

    # SMP arrives from the lower edge on metal 4, clear of the CAL bus and the outputs
    wire("m4", x0 + 11.0, 0.2, x0 + 11.0, LINES["SMP"], 0.4)
    via(x0 + 11.0, LINES["SMP"], "m2", "m4")
    text("m4", f"SMP{k}", x0 + 11.0, 0.3)

    # cascodes: memory cascode (two fingers) then the unit cascode (fifteen)
    centres, spans = mos(x0 + 1.1, R3, 2.0, [0.5] * 17, ["bottom"] * 17)
    for n, centre in enumerate(centres):
        if n == 1:
            continue
        if n % 2 == 0:
            wire("m1", centre, R3 + 1.0, centre, R3 + 2.6, 0.23)
            via(centre, R3 + 2.6, "m1", "m2")
        else:
            wire("m1", centre, R3 + 1.0, centre, R3 - 1.0, 0.23)
            via(centre, R3 - 1.0, "m1", "m2")
    wire("m2", centres[3], R3 - 1.0, centres[17], R3 - 1.0, 0.4)
    via(nc, R3 - 1.0, "m2", "m3")

    # current switches, gates up to the upper edge, drains to the buses
    xs = [centres[0], centres[16]]
    left, spans = mos(x0 + 1.575, R4, 2.0, [0.15, 0.15], ["top", "top"], sd=1.0)
    right, more = mos(x0 + 10.325, R4, 2.0, [0.15], ["top"], sd=1.0)
    for centre in (left[1], right[0]):
        wire("m1", centre, R4 + 1.0, centre, R3 + 2.6, 0.23)
        via(centre, R3 + 2.6, "m1", "m2")
        xs.append(centre)
    wire("m2", min(xs), R3 + 2.6, max(xs), R3 + 2.6, 0.4)
    for centre, net in ((left[0], "OUTP"), (left[2], "OUTN"), (right[1], "CAL")):
        wire("m1", centre, R4 + 1.0, centre, BUS[net], 0.23)
        via(centre, BUS[net], "m1", "m3")
    for span, net in zip(spans + more, ("GP", "GN", "GC")):
        middle = (span[0] + span[1]) / 2
        head = head_metal(*span, R4 + 2.0, 1)
        via(middle, head, "m1", "m2")
        wire("m2", middle, head, middle, TOP, 0.3)
        text("m2", f"{net}{k}", middle, TOP - 0.3)


def rails():
    for net, y in BUS.items():
        wire("m3", 0.5, y, RIGHT + 1.0, y, 1.0)
        text("m3", net, 1.0, y)

    # the shield keeps output swings off the CAL bus while a cell samples
    wire("m3", 0.5, SHIELD, BAR + 2.0, SHIELD, 0.5)
    via(BAR + 1.0, SHIELD, "m2", "m3")
    for net in ("PD", "PRE", "VPRE", "DVDD"):
        wire("m2", 0.5, LINES[net], RIGHT + 1.0, LINES[net], 0.4)
        text("m2", net, 1.0, LINES[net])
    for y in (R1 + 1.75, SMALL - 1.8):
        wire("m2", 3.3, y, BAR + 2.0, y, 0.5 if y < SMALL - 2 else 0.4)
    wire("m1", 0.75, R1 - 0.275, RIGHT, R1 - 0.275, 0.23)
    tap_rail(COLUMN - 0.5)
    rect("li", 0.5, R3 - 0.36, RIGHT + 0.5, R3 - 0.19)
    via(1.0, R3 - 0.275, "li", "m1")
    text("m1", "VBC", 1.0, R3 - 0.275)
    text("m1", "VBN", 0.75, R1 - 2.0)
    wire("m2", BAR + 1.0, 1.0, BAR + 1.0, SHIELD, 2.0)
    text("m2", "VSS", BAR + 1.0, 10.0)


def write(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("msb_array")
    # close the small gaps between implants, wells and npc, whose spacing rules are wider than the gaps
    closing = {"nsdm": 0.2, "psdm": 0.2, "lvtn": 0.2, "nwell": 0.65, "npc": 0.14}
    for name, region in shapes.items():
        merged = region.merged()
        if name in closing:
            grow = int(closing[name] * 1000)
            merged = merged.sized(grow).sized(-grow)
        if name == "nsdm":
            merged -= shapes["psdm"].merged()
        top.shapes(layout.layer(*LAYERS[name])).insert(merged)
    for layer, name, x, y in labels:
        top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(db.Point(int(round(x * 1000)), int(round(y * 1000))))))
    layout.write(path)


coarse_array()
for k in range(CELLS):
    column(k)
rails()
write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/msb_array.gds")
