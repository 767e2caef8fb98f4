"""Draw the bias mirror of jundac as build/gds/bias_mirror.gds."""
import itertools
import pathlib

import gdstk

from layers import (ACTIV, CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL4_PIN, METAL5, MIM,
                    NWELL, POLYRES, PSD, SALBLOCK, THICK_OXIDE, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, VMIM)

OUT = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / "bias_mirror.gds"

# Metal4 text, which Magic reads as a net name and not as a port
METAL4_TEXT = (50, 25)

# array unit, as in layout/unit_array.py
WIDTH = 5.8
LENGTH = 4.7
DIFFUSION = 0.34
ACTIVE_X = 2 * DIFFUSION + LENGTH
PITCH_X = 10.5
PITCH_Y = 10.0

# unit rows: R reference, B bias branch, D dummy. Both rows put the branch
# in the middle column, so the two groups share one centroid.
UNIT_ROWS = ["D R R B R R D", "D R R B R R D"]
UNITS_LEFT = 14.0
UNITS_BASE = 64.0

# other transistors
SD = 0.38
STRIP = 0.26
RAIL = 0.40

# buses on Metal4 below the unit rows, lowest first
BUSES = ["PD", "IREF", "PDB", "AVSS", "VBC", "AVDD", "VBP", "GATE", "NB", "SREF"]
BUS_BOTTOM = 48.6
BUS_PITCH = 1.2
BUS_WIDTH = 0.6
LEFT_PINS = ["IREF", "PD", "PDB", "AVSS", "AVDD"]
RIGHT_PINS = ["VBP", "VBC"]
INTERNAL = ["GATE", "SREF", "NB"]

# rppd, 10 squares of 1 um
RESISTOR_WIDTH = 1.0
RESISTOR_LENGTH = 10.0

# cap_cmim, 36 um square
CMIM_SIDE = 36.0
CMIM_ENCLOSURE = 0.6
VMIM_SIZE = 0.42
VMIM_SPACE = 0.84
VMIM_MARGIN = 0.36

RIGHT_EDGE = 90.0


def snap(value, grid=0.005):
    return round(value / grid) * grid


def rectangle(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin, wide_space=None, wide_count=None):
    """Fill a rectangle with square cuts, centred, at least margin inside.

    An array of more than wide_count cuts both ways takes the wider space.
    """
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))

    def counts(gap):
        pitch = size + gap
        return (max(1, int((x1 - x0 - 2 * margin + gap) / pitch + 1e-9)),
                max(1, int((y1 - y0 - 2 * margin + gap) / pitch + 1e-9)))

    count_x, count_y = counts(space)
    if wide_count and count_x > wide_count and count_y > wide_count:
        space = wide_space
        count_x, count_y = counts(space)
    pitch = size + space
    start_x = snap((x0 + x1 - count_x * pitch + space) / 2)
    start_y = snap((y0 + y1 - count_y * pitch + space) / 2)
    for i, j in itertools.product(range(count_x), range(count_y)):
        x, y = start_x + i * pitch, start_y + j * pitch
        cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=layer[0], datatype=layer[1]))


def contacts(cell, x0, y0, x1, y1, margin=0.0):
    cuts(cell, CONT, x0, y0, x1, y1, 0.16, 0.18, margin, wide_space=0.2, wide_count=4)


VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}


def via(cell, level, x0, y0, x1, y1):
    """Via array from Metal(level) to Metal(level + 1) inside the rectangle."""
    cuts(cell, VIAS[level], x0, y0, x1, y1, 0.19, 0.22, 0.05, wide_space=0.29, wide_count=3)


def stack(cell, low, high, x0, y0, x1, y1):
    """Metal pads and via arrays from Metal(low) up to Metal(high)."""
    for level in range(low, high + 1):
        rectangle(cell, METALS[level], x0, y0, x1, y1)
    for level in range(low, high):
        via(cell, level, x0, y0, x1, y1)


def unit_cell(name, tied):
    """One sg13_hv_pmos with its gate pad above, drawn as the array's unit. A tied unit has gate and drain at AVDD."""
    cell = gdstk.Cell(name)
    rectangle(cell, ACTIV, 0, 0, ACTIVE_X, WIDTH)
    rectangle(cell, PSD, -0.18, -0.4, ACTIVE_X + 0.18, WIDTH + 0.4)
    rectangle(cell, GATPOLY, DIFFUSION, -0.18, DIFFUSION + LENGTH, WIDTH + 1.1)

    # source and drain strips
    for x in (0.07, ACTIVE_X - 0.23):
        cuts(cell, CONT, x, 0.07, x + 0.16, WIDTH - 0.07, 0.16, 0.18, 0.0)
    pad_top = WIDTH + 1.05
    rectangle(cell, METAL1, -0.07, -1.55, 0.23, pad_top if tied else WIDTH)
    rectangle(cell, METAL1, ACTIVE_X - 0.25, -1.55 if tied else 0, ACTIVE_X + 0.05, pad_top if tied else WIDTH)

    # gate contacts
    cuts(cell, CONT, DIFFUSION + 0.15, WIDTH + 0.65, DIFFUSION + LENGTH - 0.15, WIDTH + 0.81, 0.16, 0.18, 0.0)
    if tied:
        rectangle(cell, METAL1, -0.07, WIDTH + 0.55, ACTIVE_X + 0.05, pad_top)
    else:
        rectangle(cell, METAL1, DIFFUSION + 0.1, WIDTH + 0.55, DIFFUSION + LENGTH - 0.1, pad_top)
        cuts(cell, VIA1, DIFFUSION + 0.1, WIDTH + 0.55, DIFFUSION + LENGTH - 0.1, pad_top, 0.19, 0.22, 0.05)
        cuts(cell, VIA1, ACTIVE_X - 0.25, WIDTH / 2 - 0.15, ACTIVE_X + 0.05, WIDTH / 2 + 0.15, 0.19, 0.22, 0.05)
    return cell


class Buses:
    """Metal4 buses below the unit rows, each terminal reaching its bus on a Metal3 line."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.taps = {name: [] for name in BUSES}

    def bus_y(self, net):
        low = BUS_BOTTOM + BUSES.index(net) * BUS_PITCH
        return low, low + (BUS_WIDTH + 0.2 if net == "AVDD" else BUS_WIDTH)

    def line(self, net, x0, x1, y0, y1=None):
        """Metal3 from y0 to y1, or to the bus of net, with Via3 onto the bus."""
        low, high = self.bus_y(net)
        if y1 is None:
            y1 = high
        y0, y1 = sorted((y0, y1))
        y0, y1 = min(y0, low), max(y1, high)
        rectangle(self.cell, METAL3, x0, y0, x1, y1)
        via(self.cell, 3, x0, low, x1, high)
        for other, ox0, ox1, oy0, oy1 in self.lines:
            apart = x1 + 0.3 <= ox0 or ox1 + 0.3 <= x0 or y1 + 0.3 <= oy0 or oy1 + 0.3 <= y0
            assert apart or other == net, (net, other, x0, y0)
        self.lines.append((net, x0, x1, y0, y1))
        self.taps[net].append((x0, x1))

    def draw(self):
        for net in BUSES:
            low, high = self.bus_y(net)
            spans = self.taps[net]
            left = 0.0 if net in LEFT_PINS else min(x0 for x0, x1 in spans)
            right = RIGHT_EDGE if net in RIGHT_PINS else max(x1 for x0, x1 in spans)
            rectangle(self.cell, METAL4, left, low, right, high)
            if net in LEFT_PINS or net in RIGHT_PINS:
                edge = left if net in LEFT_PINS else right - 1.0
                rectangle(self.cell, METAL4_PIN, edge, low, edge + 1.0, high)
                self.cell.add(gdstk.Label(net, (edge + 0.5, (low + high) / 2), layer=METAL4_PIN[0],
                                          texttype=METAL4_PIN[1]))
            if net in INTERNAL:
                self.cell.add(gdstk.Label(net, ((left + right) / 2, (low + high) / 2), layer=METAL4_TEXT[0],
                                          texttype=METAL4_TEXT[1]))


class Row:
    """One row of hv MOS fingers, source bus and tap below, gate line and drain bus above.

    Even strips are sources, odd strips drains. The active area spans x .. x +
    width and base .. base + finger.
    """

    def __init__(self, cell, x, base, fingers, finger, length, pmos, tied=True):
        self.cell, self.x, self.base, self.finger = cell, x, base, finger
        pitch = length + SD
        self.width = width = fingers * pitch + SD
        w = finger

        self.box(ACTIV, 0, 0, width, w)
        for i in range(fingers + 1):
            centre = i * pitch + SD / 2
            contacts(cell, *self.place(centre - 0.08, 0.07, centre + 0.08, w - 0.07))
            self.box(METAL1, centre - STRIP / 2, 0.02, centre + STRIP / 2, w - 0.02)
            cuts(cell, VIA1, *self.place(centre - 0.095, 0.07, centre + 0.095, w - 0.07), 0.19, 0.22, 0.0)
            if i % 2 == 0:
                self.box(METAL2, centre - RAIL / 2, -1.8, centre + RAIL / 2, w)
            else:
                self.box(METAL2, centre - RAIL / 2, 0, centre + RAIL / 2, w + 2.3)

        # gates and their bar
        for g in range(fingers):
            left = SD + g * pitch
            self.box(GATPOLY, left, -0.18, left + length, w + 0.48)
            contacts(cell, *self.place(left + 0.07, w + 0.25, left + length - 0.07, w + 0.41))
        self.box(GATPOLY, SD, w + 0.18, width - SD, w + 0.48)
        self.box(METAL1, SD, w + 0.2, width - SD, w + 0.46)

        # buses
        self.box(METAL2, 0, -1.8, width, -0.3)
        self.box(METAL2, 0, w + 0.3, width, w + 2.3)

        # tap under the source bus
        self.box(ACTIV, 0, -1.65, width, -0.45)
        self.box(METAL1, 0, -1.55, width, -0.55)
        contacts(cell, *self.place(0.07, -1.43, width - 0.07, -1.27))
        if tied:
            via(cell, 1, *self.place(0, -1.0, width, -0.6))
        if pmos:
            self.box(PSD, -0.18, -0.4, width + 0.18, w + 0.4)
            self.well = self.place(-0.7, -2.3, width + 0.7, w + 0.7)
            rectangle(cell, NWELL, *self.well)
        else:
            self.box(PSD, -0.03, -1.68, width + 0.03, -0.42)

    def place(self, x0, y0, x1, y1):
        return (self.x + x0, self.base + y0, self.x + x1, self.base + y1)

    def box(self, layer, x0, y0, x1, y1):
        rectangle(self.cell, layer, *self.place(x0, y0, x1, y1))

    @property
    def top(self):
        return self.base + self.finger + 2.3

    def source(self, buses, net, x0, x1):
        """Source bus, widened to x0 .. x1 if needed, up to the net's bus."""
        self.box(METAL2, min(x0 - self.x, 0), -1.8, max(x1 - self.x, self.width), -0.3)
        via(self.cell, 2, x0, self.base - 1.8, x1, self.base - 0.3)
        buses.line(net, x0, x1, self.base - 1.8)

    def drain(self, buses, net, x0, x1):
        via(self.cell, 2, x0, self.base + self.finger + 0.3, x1, self.top)
        buses.line(net, x0, x1, self.base + self.finger + 0.3)

    def gate(self, buses, net, x0, x1):
        """Gate line on Metal1 out to a stack at x0 .. x1, up to the net's bus."""
        w = self.finger
        self.box(METAL1, min(x0 - self.x, SD), w + 0.2, max(x1 - self.x, self.width - SD), w + 0.46)
        stack(self.cell, 1, 3, x0, self.base + w - 0.1, x1, self.base + w + 0.76)
        buses.line(net, x0, x1, self.base + w - 0.1)

    def diode(self):
        """Gate tied to the drain bus."""
        w = self.finger
        self.box(METAL1, 0, w + 0.2, self.width, w + 2.3)
        via(self.cell, 1, *self.place(0.1, w + 0.9, self.width - 0.1, w + 2.3))


def rppd(cell, x, y):
    """rppd along x, body from x to x + length. Returns the two Metal1 head pads."""
    right, top = x + RESISTOR_LENGTH, y + RESISTOR_WIDTH
    rectangle(cell, POLYRES, x, y, right, top)
    rectangle(cell, SALBLOCK, x, y - 0.2, right, top + 0.2)
    rectangle(cell, PSD, x - 0.61, y - 0.18, right + 0.61, top + 0.18)
    # Magic's own rppd carries no EXTBlock, so the GDS has it
    rectangle(cell, EXTBLOCK, x - 0.61, y - 0.2, right + 0.61, top + 0.2)
    heads = []
    for edge, direction in ((x, -1), (right, 1)):
        rectangle(cell, GATPOLY, edge, y, edge + direction * 0.43, top)
        contacts(cell, edge + direction * 0.2, y + 0.07, edge + direction * 0.36, top - 0.07)
        heads.append(sorted((edge + direction * 0.13, edge + direction * 0.43)))
    return heads


def cmim(cell, x, y, side):
    """cap_cmim of side um with its lower left MIM corner at (x, y). Returns the Metal5 plate and the TopMetal1."""
    rectangle(cell, MIM, x, y, x + side, y + side)
    plate = (x - CMIM_ENCLOSURE, y - CMIM_ENCLOSURE, x + side + CMIM_ENCLOSURE, y + side + CMIM_ENCLOSURE)
    rectangle(cell, METAL5, *plate)
    count = int((side - 2 * VMIM_MARGIN + VMIM_SPACE) / (VMIM_SIZE + VMIM_SPACE) + 1e-9)
    used = count * (VMIM_SIZE + VMIM_SPACE) - VMIM_SPACE
    start = snap((side - used) / 2)
    for i, j in itertools.product(range(count), repeat=2):
        vx = x + start + i * (VMIM_SIZE + VMIM_SPACE)
        vy = y + start + j * (VMIM_SIZE + VMIM_SPACE)
        rectangle(cell, VMIM, vx, vy, vx + VMIM_SIZE, vy + VMIM_SIZE)
    metal = (x + start - 0.42, y + start - 0.42, x + start + used + 0.42, y + start + used + 0.42)
    rectangle(cell, TOPMETAL1, *metal)
    return plate, metal


def unit_x(column):
    return UNITS_LEFT + column * PITCH_X


def unit_y(row):
    return UNITS_BASE + row * PITCH_Y


def report():
    places = {"R": [], "B": []}
    for row, line in enumerate(UNIT_ROWS):
        for column, symbol in enumerate(line.split()):
            if symbol in places:
                places[symbol].append((unit_x(column) + ACTIVE_X / 2, unit_y(row) + WIDTH / 2))
    assert len(places["R"]) == 8 and len(places["B"]) == 2
    print("group      units  centroid x (um)  centroid y (um)")
    for name, symbol in (("reference", "R"), ("branch", "B")):
        x = sum(p[0] for p in places[symbol]) / len(places[symbol])
        y = sum(p[1] for p in places[symbol]) / len(places[symbol])
        print(f"{name:<10s} {len(places[symbol]):5d}  {x:15.3f}  {y:15.3f}")


def draw():
    library = gdstk.Library("jundac", unit=1e-6, precision=1e-9)
    top = library.new_cell("bias_mirror")
    source = unit_cell("unit", tied=False)
    dummy = unit_cell("unit_dummy", tied=True)
    library.add(source, dummy)
    buses = Buses(top)

    # unit rows
    columns = len(UNIT_ROWS[0].split())
    left = unit_x(0) - 5.5
    right = unit_x(columns - 1) + ACTIVE_X + 5.5
    row_left = unit_x(0) - 2.3
    row_right = unit_x(columns - 1) + ACTIVE_X + 2.3
    rail_top = unit_y(len(UNIT_ROWS) - 1) + WIDTH + 1.2
    drains = {"R": "SREF", "B": "NB"}
    gates = {"R": "GATE", "B": "VBP"}
    tracks = {}
    for row, line in enumerate(UNIT_ROWS):
        y = unit_y(row)
        symbols = line.split()
        for column, symbol in enumerate(symbols):
            x = unit_x(column)
            top.add(gdstk.Reference(dummy if symbol == "D" else source, (x, y)))
            if symbol == "D":
                continue

            # drain stub to the track in the gap on the right
            track = x + ACTIVE_X + 1.4
            rectangle(top, METAL2, x + ACTIVE_X - 0.25, y + WIDTH / 2 - 0.15, track + 0.3, y + WIDTH / 2 + 0.15)
            via(top, 2, track, y + WIDTH / 2 - 0.15, track + 0.3, y + WIDTH / 2 + 0.15)
            tracks.setdefault((column, drains[symbol]), []).append(y + WIDTH / 2 + 0.15)

        # gate rail pieces, one for each run of a group
        for symbol, run in itertools.groupby(enumerate(symbols), key=lambda item: item[1]):
            run = [column for column, _ in run]
            if symbol == "D":
                continue
            rectangle(top, METAL2, unit_x(run[0]) + 0.2, y + WIDTH + 0.4, unit_x(run[-1]) + ACTIVE_X - 0.2,
                      y + WIDTH + 1.2)
            gate_x = unit_x(run[0]) + ACTIVE_X / 2
            via(top, 2, gate_x - 0.3, y + WIDTH + 0.4, gate_x + 0.3, y + WIDTH + 1.2)
            tracks.setdefault((run[0], gates[symbol], "gate"), []).append(y + WIDTH + 1.2)

        # n-well taps and AVDD rails
        rectangle(top, ACTIV, row_left, y - 1.5, row_right, y - 0.9)
        contacts(top, row_left + 0.1, y - 1.43, row_right - 0.1, y - 0.97)
        rectangle(top, METAL1, row_left, y - 1.55, row_right, y - 0.85)
        rectangle(top, METAL2, left + 2.0, y - 1.6, right - 2.0, y - 0.8)
        via(top, 1, row_left, y - 1.55, row_right, y - 0.85)

    # drain tracks and gate lines down to their buses; the gate lines of the
    # top row go on up to the rppd and the capacitor
    rppd_y = rail_top + 4.5
    cap_y = rppd_y + 5.0
    reach = {1: rppd_y + 1.0, 3: cap_y + 14.0}
    for key, tops in tracks.items():
        column, net = key[:2]
        if len(key) == 2:
            x0 = unit_x(column) + ACTIVE_X + 1.4
            buses.line(net, x0, x0 + 0.3, max(tops))
        else:
            x0 = unit_x(column) + ACTIVE_X / 2 - 0.3
            buses.line(net, x0, x0 + 0.6, reach.get(column, max(tops)))

    # AVDD spines on both sides
    spine_top = rppd_y - 2.0
    for x0 in (left + 2.0, right - 3.0):
        buses.line("AVDD", x0, x0 + 1.0, spine_top)
        for row in range(len(UNIT_ROWS)):
            via(top, 2, x0, unit_y(row) - 1.6, x0 + 1.0, unit_y(row) - 0.8)

    # n-well over the rows and the rppd, thick oxide over the rows only
    well_left, well_right = row_left - 1.0, row_right + 1.0
    rectangle(top, NWELL, well_left, unit_y(0) - 2.6, well_right, rppd_y + 3.0)
    rectangle(top, THICK_OXIDE, well_left, unit_y(0) - 2.6, well_right, rail_top + 0.5)

    # rppd between the reference's gate line and the branch's, over the rows' n-well
    gate_line = unit_x(1) + ACTIVE_X / 2
    branch_line = unit_x(3) + ACTIVE_X / 2
    rppd_x = (gate_line + branch_line - RESISTOR_LENGTH) / 2
    heads = rppd(top, rppd_x, rppd_y)
    for (x0, x1), line in zip(heads, (gate_line, branch_line)):
        pad = (min(x0, line - 0.3), max(x1, line + 0.3))
        rectangle(top, METAL1, x0, rppd_y, x1, rppd_y + RESISTOR_WIDTH)
        rectangle(top, METAL1, pad[0], rppd_y, pad[1], rppd_y + RESISTOR_WIDTH)
        rectangle(top, METAL2, pad[0], rppd_y, pad[1], rppd_y + RESISTOR_WIDTH)
        via(top, 1, x0 - 0.05, rppd_y, x1 + 0.05, rppd_y + RESISTOR_WIDTH)
        via(top, 2, line - 0.3, rppd_y, line + 0.3, rppd_y + RESISTOR_WIDTH)

    # capacitor right of the VBP line: bottom plate (AVDD) down to the right
    # spine, top plate (VBP) out to an island on the line
    plate, metal = cmim(top, branch_line + 3.5, cap_y, CMIM_SIDE)
    spine = (right - 3.0, right - 2.0)
    rectangle(top, METAL5, spine[0], spine_top - 3.0, spine[1], plate[1])
    rectangle(top, METAL4, spine[0], spine_top - 3.0, spine[1], spine_top)
    via(top, 3, spine[0], spine_top - 3.0, spine[1], spine_top)
    via(top, 4, spine[0], spine_top - 3.0, spine[1], spine_top)
    island = (branch_line - 1.5, cap_y + 8.0, plate[0] - 1.2, cap_y + 14.0)
    rectangle(top, TOPMETAL1, island[0], island[1], metal[0] + 1.0, island[3])
    rectangle(top, METAL5, *island)
    rectangle(top, METAL4, *island)
    cuts(top, TOPVIA1, *island, 0.42, 0.42, 0.52)
    via(top, 4, *island)
    via(top, 3, branch_line - 0.3, island[1], branch_line + 0.3, island[3])

    # transistors below the buses, drain buses level at band_top
    band_top = BUS_BOTTOM - 2.6
    shunt = Row(top, 4.0, band_top - 2.3 - 2.0, 1, 2.0, 0.45, pmos=False)
    switch = Row(top, 10.0, band_top - 2.3 - 4.0, 1, 4.0, 0.45, pmos=True)
    pull_gate = Row(top, 17.0, band_top - 2.3 - 1.0, 1, 1.0, 0.5, pmos=True)
    pull_bias = Row(top, 22.0, band_top - 2.3 - 2.0, 1, 2.0, 0.5, pmos=True)
    rectangle(top, NWELL, pull_gate.well[0], pull_bias.well[1], pull_bias.well[2], pull_gate.well[3])
    diode = Row(top, 42.0, band_top - 2.3 - 3.6, 1, 3.6, 4.0, pmos=True)
    cascode = Row(top, 49.0, band_top - 2.3 - 4.5, 8, 4.5, 0.5, pmos=True, tied=False)
    rectangle(top, NWELL, diode.well[0], diode.well[1], cascode.well[2], diode.well[3])

    for row, net_source, net_drain, net_gate in ((shunt, "AVSS", "IREF", "PD"), (switch, "GATE", "IREF", "PD"),
                                                 (pull_gate, "AVDD", "GATE", "PDB"),
                                                 (pull_bias, "AVDD", "VBP", "PDB")):
        row.source(buses, net_source, row.x - 1.6, row.x - 0.8)
        row.drain(buses, net_drain, row.x, row.x + row.width)
        row.gate(buses, net_gate, row.x + row.width + 0.4, row.x + row.width + 1.2)

    diode.diode()
    diode.source(buses, "AVDD", diode.x - 1.6, diode.x - 0.8)
    diode.drain(buses, "VBC", diode.x + 1.0, diode.x + 3.0)

    cascode.gate(buses, "VBC", cascode.x - 1.2, cascode.x - 0.4)
    cascode.source(buses, "SREF", cascode.x + 0.4, cascode.x + 1.2)
    cascode.drain(buses, "GATE", cascode.x + 4.5, cascode.x + 7.0)
    tap_x = cascode.x + cascode.width + 0.6
    cascode.box(METAL1, 0, -1.55, cascode.width + 1.4, -0.55)
    stack(top, 1, 3, tap_x, cascode.base - 1.55, tap_x + 0.8, cascode.base - 0.55)
    buses.line("AVDD", tap_x, tap_x + 0.8, cascode.base - 1.55)

    # matched NMOS pair side by side in its own p-tap ring
    pair_base = band_top - 2.3 - 11.7
    first = Row(top, 30.5, pair_base, 1, 11.7, 2.0, pmos=False)
    second = Row(top, 30.5 + first.width + 1.5, pair_base, 1, 11.7, 2.0, pmos=False)
    first.diode()
    rectangle(top, METAL1, first.x + first.width, pair_base + 11.9, second.x + SD, pair_base + 12.16)
    first.drain(buses, "NB", first.x, first.x + first.width)
    second.drain(buses, "VBC", second.x, second.x + second.width)
    ring = (first.x - 2.0, pair_base - 3.4, second.x + second.width + 2.0, band_top + 1.0)
    inner = (ring[0] + 0.6, ring[1] + 0.6, ring[2] - 0.6, ring[3] - 0.6)
    for x0, y0, x1, y1 in ((ring[0], ring[1], ring[2], inner[1]), (ring[0], inner[3], ring[2], ring[3]),
                           (ring[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], ring[2], inner[3])):
        rectangle(top, ACTIV, x0, y0, x1, y1)
        rectangle(top, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        rectangle(top, METAL1, x0, y0, x1, y1)
        contacts(top, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    rectangle(top, METAL2, ring[0], pair_base - 1.8, ring[2], pair_base - 0.3)
    for x0, x1 in ((ring[0], inner[0]), (inner[2], ring[2])):
        via(top, 1, x0, pair_base - 1.8, x1, pair_base - 0.3)
    stack(top, 1, 3, ring[0], inner[3], ring[0] + 1.0, ring[3])
    buses.line("AVSS", ring[0], ring[0] + 1.0, inner[3])

    # thick oxide over every transistor of the band
    rectangle(top, THICK_OXIDE, 0.8, ring[1] - 0.7, cascode.well[2] + 2.2, band_top + 2.0)

    buses.draw()

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"outline {x1 - x0:.1f} um x {y1 - y0:.1f} um, ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")


if __name__ == "__main__":
    report()
    draw()
