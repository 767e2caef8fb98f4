"""Draw the RC-triggered AVDD clamp of jundac as build/gds/esd_clamp.gds."""
import itertools
import math
import pathlib

import gdstk

from layers import (ACTIV, CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, METAL5_PIN, MIM,
                    NSD, NWELL, POLYRES, PSD, SALBLOCK, THICK_OXIDE, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4,
                    VMIM)

OUT = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / "esd_clamp.gds"

# transistor rows
SD = 0.38                 # contact 0.16 and 0.11 to the gate on either side
STRIP = 0.26              # Metal1 over a source or drain
RAIL = 0.40               # Metal2 over a source or drain
SOURCE_BUS = 1.5
DRAIN_BUS = 2.0
SOURCE_GAP = 0.6 + SOURCE_BUS   # active to active across a shared source bus and tap
DRAIN_GAP = 0.6 + DRAIN_BUS

# clamp, 1600 fingers of 5 um at L 0.5 um as in the schematic's 400 copies of ng=4
CLAMP_ROWS = 8
CLAMP_FINGERS = 200
FINGER_WIDTH = 5.0
CLAMP_LENGTH = 0.5

# Metal3 and Metal4 stripes over the clamp, AVDD and AVSS in turn
STRIPE_WIDTH = 3.0
STRIPE_PITCH = 4.5
STRAP_MAX = 29.5
STRAP_GAP = 2.0

# rhigh, sheet and head values of the kit's model, for segments of equal total resistance
RHIGH_SHEET = 1360.0
RHIGH_HEAD = 80.0
RHIGH_NARROWING = 0.04
SEGMENT_MAX = 38.0
SEGMENT_PITCH = 2.0

# Every cross-section that carries the 4 kV current (2.67 A) stays under
# 0.1 A/um2, and every via level of AVDD and AVSS under 3 mA a cut.
DISCHARGE = 2.67
METAL_THICKNESS = 0.49    # Metal2 to Metal5

# MIM
CMIM_ENCLOSURE = 0.6
VMIM_SIZE = 0.42
VMIM_SPACE = 0.84
VMIM_MARGIN = 0.36

cut_counts = {}


def snap(value, grid=0.005):
    return round(value / grid) * grid


def rectangle(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin, array_space=None, net=None):
    """Fill a rectangle with square cuts, centred, at least margin inside."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))

    def count(span, gap):
        return max(1, int((span - 2 * margin + gap) / (size + gap) + 1e-9))

    count_x, count_y = count(x1 - x0, space), count(y1 - y0, space)
    if array_space and count_x > 3 and count_y > 3:
        space = array_space
        count_x, count_y = count(x1 - x0, space), count(y1 - y0, space)
    pitch = size + space
    start_x = snap((x0 + x1 - count_x * pitch + space) / 2)
    start_y = snap((y0 + y1 - count_y * pitch + space) / 2)
    for i, j in itertools.product(range(count_x), range(count_y)):
        x, y = start_x + i * pitch, start_y + j * pitch
        cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=layer[0], datatype=layer[1]))
        if net:
            cut_counts.setdefault((net, layer), set()).add((round(x, 3), round(y, 3)))
    return count_x * count_y


def contacts(cell, x0, y0, x1, y1, net=None):
    return cuts(cell, CONT, x0, y0, x1, y1, 0.16, 0.2, 0.0, net=net)


VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}


def via(cell, level, x0, y0, x1, y1, net=None):
    """Via array from Metal(level) to Metal(level + 1) inside the rectangle."""
    return cuts(cell, VIAS[level], x0, y0, x1, y1, 0.19, 0.22, 0.06, array_space=0.29, net=net)


def stack(cell, low, high, x0, y0, x1, y1, net=None):
    """Metal pads and via arrays from Metal(low) up to Metal(high)."""
    for level in range(low, high + 1):
        rectangle(cell, METALS[level], x0, y0, x1, y1)
    for level in range(low, high):
        via(cell, level, x0, y0, x1, y1, net=net)


class Row:
    """A row of hv MOS fingers with its source bus and tap below and its gate
    line and drain bus above. A flipped row has them the other way up. The
    active area spans x .. x + width and base .. base + finger."""

    def __init__(self, cell, x, base, fingers, finger, length, pmos=False, flip=False, net_source=None,
                 net_drain=None):
        self.cell, self.x, self.base, self.finger, self.flip = cell, x, base, finger, flip
        self.pitch = length + SD
        self.width = fingers * self.pitch + SD
        w = finger

        self.box(ACTIV, 0, 0, self.width, w)
        for i in range(fingers + 1):
            centre = i * self.pitch + SD / 2
            source = i % 2 == 0
            net = net_source if source else net_drain
            contacts(cell, *self.place(centre - 0.08, 0.07, centre + 0.08, w - 0.07))
            self.box(METAL1, centre - STRIP / 2, 0.02, centre + STRIP / 2, w - 0.02)
            cuts(cell, VIA1, *self.place(centre - 0.095, 0.07, centre + 0.095, w - 0.07), 0.19, 0.22, 0.0, net=net)
            if source:
                self.box(METAL2, centre - RAIL / 2, -0.3 - SOURCE_BUS, centre + RAIL / 2, w)
            else:
                self.box(METAL2, centre - RAIL / 2, 0, centre + RAIL / 2, w + 0.3 + DRAIN_BUS)

        # gates and their bar
        for g in range(fingers):
            left = SD + g * self.pitch
            self.box(GATPOLY, left, -0.18, left + length, w + 0.48)
            contacts(cell, *self.place(left + 0.07, w + 0.25, left + length - 0.07, w + 0.41))
        self.box(GATPOLY, SD, w + 0.18, self.width - SD, w + 0.48)
        self.gate_line = self.place(SD, w + 0.2, self.width - SD, w + 0.46)

        # buses
        self.source_bus = self.place(0, -0.3 - SOURCE_BUS, self.width, -0.3)
        self.drain_bus = self.place(0, w + 0.3, self.width, w + 0.3 + DRAIN_BUS)
        rectangle(cell, METAL2, *self.source_bus)
        rectangle(cell, METAL2, *self.drain_bus)

        # tap under the source bus, tied to it
        self.box(ACTIV, 0, -1.65, self.width, -0.45)
        self.box(METAL1, 0, -1.55, self.width, -0.55)
        contacts(cell, *self.place(0.07, -1.43, self.width - 0.07, -1.27))
        via(cell, 1, *self.place(0, -1.0, self.width, -0.6), net=net_source)
        if pmos:
            self.box(PSD, -0.18, -0.4, self.width + 0.18, w + 0.4)
            self.well = self.place(-0.7, -2.3, self.width + 0.7, w + 0.7)
            rectangle(cell, NWELL, *self.well)
        else:
            self.box(PSD, -0.03, -1.68, self.width + 0.03, -0.42)

    def y(self, local):
        return self.base + (self.finger - local if self.flip else local)

    def place(self, x0, y0, x1, y1):
        low, high = sorted((self.y(y0), self.y(y1)))
        return (self.x + x0, low, self.x + x1, high)

    def box(self, layer, x0, y0, x1, y1):
        rectangle(self.cell, layer, *self.place(x0, y0, x1, y1))

    def extend_gate(self, left, right):
        """Gate line on Metal1 from x = left to x = right."""
        x0, y0, x1, y1 = self.gate_line
        rectangle(self.cell, METAL1, min(left, x0), y0, max(right, x1), y1)
        return (y0, y1)


def rhigh_segment(cell, x, y, length):
    """Straight rhigh, 1 um wide, body from x to x + length at y .. y + 1.
    Returns the two head pads on Metal1."""
    w = 1.0
    rectangle(cell, POLYRES, x, y, x + length, y + w)
    rectangle(cell, GATPOLY, x - 0.43, y, x, y + w)
    rectangle(cell, GATPOLY, x + length, y, x + length + 0.43, y + w)
    rectangle(cell, SALBLOCK, x, y - 0.2, x + length, y + w + 0.2)
    for layer in (PSD, NSD, EXTBLOCK):
        rectangle(cell, layer, x - 0.61, y - 0.18, x + length + 0.61, y + w + 0.18)
    rectangle(cell, CONT, x - 0.36, y + 0.07, x - 0.2, y + w - 0.07)
    rectangle(cell, CONT, x + length + 0.2, y + 0.07, x + length + 0.36, y + w - 0.07)
    heads = [(x - 0.41, y + 0.02, x - 0.15, y + w - 0.02), (x + length + 0.15, y + 0.02, x + length + 0.41, y + w - 0.02)]
    for head in heads:
        rectangle(cell, METAL1, *head)
    return heads


def segment_lengths(length):
    """An even number of straight segments whose resistance, heads included,
    equals one rhigh of the given body length, so that both ends face the pads."""
    count = math.ceil(length / SEGMENT_MAX)
    count += count % 2
    head_length = 2 * RHIGH_HEAD * (1.0 - RHIGH_NARROWING) / RHIGH_SHEET
    return [snap((length - (count - 1) * head_length) / count)] * count


def cmim(cell, x, y, side):
    """cap_cmim of side um with its lower left MIM corner at (x, y). Returns the Metal5 plate."""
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
    rectangle(cell, TOPMETAL1, x + start - 0.42, y + start - 0.42, x + start + used + 0.42, y + start + used + 0.42)
    return plate


def draw():
    library = gdstk.Library("jundac", unit=1e-6, precision=1e-9)
    top = library.new_cell("esd_clamp")

    # clamp rows, pairs back to back on a shared drain bus
    left = 3.0
    rows = []
    base = 0.0
    for index in range(CLAMP_ROWS):
        flip = index % 2 == 1
        rows.append(Row(top, left, base, CLAMP_FINGERS, FINGER_WIDTH, CLAMP_LENGTH, flip=flip,
                        net_source="AVSS", net_drain="AVDD"))
        base += FINGER_WIDTH + (SOURCE_GAP if flip else DRAIN_GAP)
    right = left + rows[0].width
    clamp_top = rows[-1].base + FINGER_WIDTH

    # gate spine on Metal1 at the left
    spine = (0.4, 1.2)
    gate_spans = [row.extend_gate(spine[0], right) for row in rows]

    # AVDD and AVSS stripes on Metal3 and Metal4 over the rows
    source_buses = sorted({tuple(round(v, 3) for v in row.source_bus) for row in rows})
    drain_buses = sorted({tuple(round(v, 3) for v in row.drain_bus) for row in rows})
    stripes = {"AVSS": [], "AVDD": []}
    bottom = rows[0].source_bus[1]
    roof = rows[-1].source_bus[3]
    split = (bottom + roof) / 2
    stripe_count = int((right - left - STRIPE_WIDTH) / STRIPE_PITCH) + 1
    first = left + (right - left - (stripe_count - 1) * STRIPE_PITCH - STRIPE_WIDTH) / 2
    for k in range(stripe_count):
        x0 = first + k * STRIPE_PITCH
        x1 = x0 + STRIPE_WIDTH
        net = "AVSS" if k % 2 == 0 else "AVDD"
        stripes[net].append((x0, x1))
        rectangle(top, METAL3, x0, bottom, x1, roof)
        rectangle(top, METAL4, x0, bottom, x1, roof)
        via(top, 3, x0, bottom, x1, roof, net=net)
        for bus in source_buses if net == "AVSS" else drain_buses:
            via(top, 2, x0, bus[1], x1, bus[3], net=net)

    # Metal5 straps for the macro's TopVia1 arrays, AVSS over the lower half
    # and AVDD over the upper, each split to stay under the 30 um slit limit
    halves = {"AVSS": (bottom - 2.0, split - 0.3), "AVDD": (split + 0.3, roof + 2.0)}
    straps = {}
    for net, (low, high) in halves.items():
        count = math.ceil((high - low + STRAP_GAP) / (STRAP_MAX + STRAP_GAP))
        tall = (high - low - (count - 1) * STRAP_GAP) / count
        straps[net] = []
        for k in range(count):
            y0 = low + k * (tall + STRAP_GAP)
            strap = (left - 2.0, y0, right + 2.0, y0 + tall)
            straps[net].append(strap)
            rectangle(top, METAL5, *strap)
            rectangle(top, METAL5_PIN, *strap)
            top.add(gdstk.Label(net, ((strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2),
                                layer=METAL5_PIN[0], texttype=METAL5_PIN[1]))
            for x0, x1 in stripes[net]:
                via(top, 4, x0, max(strap[1], bottom), x1, min(strap[3], roof), net=net)

    # inverters above the clamp, each NMOS under its PMOS on a shared output bus
    nmos_base = clamp_top + SOURCE_GAP
    inverters = {}
    for name, x, n_row, p_row in [
            ("third", 8.0, (20, 5.0, 0.5, 115.2), (160, 5.0, 0.4)),
            ("second", 136.5, (4, 5.0, 0.5, 136.5), (4, 5.0, 0.5)),
            ("first", 144.0, (1, 2.0, 6.0, 144.0), (4, 15.0, 0.5))]:
        fingers, finger, length, n_x = n_row
        nmos = Row(top, n_x, nmos_base, fingers, finger, length, net_source="AVSS")
        pmos = Row(top, x, nmos_base + finger + DRAIN_GAP, *p_row, pmos=True, flip=True, net_source="AVDD")
        inverters[name] = (nmos, pmos)
    third_n, third_p = inverters["third"]
    second_n, second_p = inverters["second"]
    first_n, first_p = inverters["first"]
    output_low, output_high = third_n.drain_bus[1], third_n.drain_bus[3]

    # inputs: both gate lines joined at the right end
    inputs = {}
    for name, width in (("third", 0.6), ("second", 0.6), ("first", 1.0)):
        nmos, pmos = inverters[name]
        edge = max(nmos.x + nmos.width, pmos.x + pmos.width) + 0.6
        low = nmos.extend_gate(nmos.x, edge + width)[0]
        high = pmos.extend_gate(pmos.x, edge + width)[1]
        rectangle(top, METAL1, edge, low, edge + width, high)
        inputs[name] = (edge, low, edge + width, high)

    # n2: second output to third input
    x0, y0, x1, y1 = inputs["third"]
    rectangle(top, METAL2, x0, output_low, second_n.x, output_high)
    via(top, 1, x0, output_low, x1, output_high)
    n2_line = (x1 + 0.2, x1 + 1.2)
    via(top, 2, n2_line[0], output_low, n2_line[1], output_high)

    # n1: first output to second input
    x0, y0, x1, y1 = inputs["second"]
    low, high = first_n.drain_bus[1], first_n.drain_bus[3]
    rectangle(top, METAL2, x0, low, first_n.x, high)
    rectangle(top, METAL2, x0, low, x1, y1)
    via(top, 1, x0, max(y0, output_low), x1, y1)
    n1_line = (142.0, 143.0)
    via(top, 2, n1_line[0], low, n1_line[1], high)

    # det: first input up on Metal3
    x0, y0, x1, y1 = inputs["first"]
    det_line = (x0, x1)
    stack(top, 1, 3, x0, y0, x1, y1)

    # gate: third output to the spine and up on Metal3
    rectangle(top, METAL1, spine[0], gate_spans[0][0], spine[1], output_high)
    rectangle(top, METAL2, spine[0], output_low, third_p.x, output_high)
    via(top, 1, spine[0], output_low, spine[1], output_high)
    gate_line = (2.0, 3.5)
    via(top, 2, gate_line[0], output_low, gate_line[1], output_high)

    # thick oxide over every transistor
    oxide_top = first_p.well[3] + 0.7
    rectangle(top, THICK_OXIDE, left - 3.0, bottom - 1.0, right + 1.0, oxide_top)

    # AVDD and AVSS rails on Metal4 under the capacitors
    avdd_rail = (0.0, oxide_top + 0.5, right + 2.0, oxide_top + 3.5)
    avss_rail = (0.0, avdd_rail[3] + 1.0, right + 2.0, avdd_rail[3] + 4.0)
    rectangle(top, METAL4, *avdd_rail)
    rectangle(top, METAL4, *avss_rail)

    # stripes carried up to the rails, AVDD feeding the third inverter's PMOS
    pmos_bus = third_p.source_bus
    for net, rail in (("AVDD", avdd_rail), ("AVSS", avss_rail)):
        for x0, x1 in stripes[net]:
            if x0 < third_p.x or x1 > third_p.x + third_p.width - 3.0:
                continue
            rectangle(top, METAL3, x0, roof, x1, rail[3])
            via(top, 3, x0, rail[1], x1, rail[3], net=net)
            if net == "AVDD":
                via(top, 2, x0, pmos_bus[1], x1, pmos_bus[3], net=net)

    # AVDD down to the second and first inverters' PMOS
    avdd_line = (138.4, 139.2)
    bus = second_p.source_bus
    via(top, 2, avdd_line[0], bus[1], avdd_line[1], bus[3])
    bus = first_p.source_bus
    feeder = (bus[0] + 0.5, bus[2] - 0.5)
    rectangle(top, METAL3, feeder[0], bus[1], feeder[1], avdd_rail[3])
    via(top, 2, feeder[0], bus[1], feeder[1], bus[3])
    via(top, 3, feeder[0], avdd_rail[1], feeder[1], avdd_rail[3])

    # capacitors: 3 pF AVDD to gate, 5 pF det, 1 pF n2
    cap_y = avss_rail[3] + 2.0
    c3 = cmim(top, 2.0, cap_y, 44.7)
    c1 = cmim(top, 49.0, cap_y, 57.7)
    c2 = cmim(top, 110.0, cap_y, 25.8)

    # bottom plates of c1 and c2 down to AVSS
    for plate in (c1, c2):
        rectangle(top, METAL5, plate[0] + 1.0, avss_rail[1], plate[2] - 1.0, plate[1])
        via(top, 4, plate[0] + 1.0, avss_rail[1], plate[2] - 1.0, avss_rail[3])

    # top plates: c3 down to the AVDD rail, c1 and c2 up to islands
    def top_plate(plate, low, high):
        x0, x1 = plate[0] + 0.5, plate[2] - 0.5
        rectangle(top, TOPMETAL1, x0, min(low, plate[1] + 1.0), x1, max(high, plate[3] - 1.0))
        rectangle(top, METAL5, x0, low, x1, high)
        cuts(top, TOPVIA1, x0, low, x1, high, 0.42, 0.42, 0.52)

    top_plate(c3, avdd_rail[1], avdd_rail[3])
    via(top, 4, c3[0] + 0.5, avdd_rail[1], c3[2] - 0.5, avdd_rail[3])
    island = (c1[3] + 1.2, c1[3] + 4.2)
    top_plate(c1, *island)
    rectangle(top, METAL4, c1[2] - 12.0, island[0], det_line[1], island[1])
    via(top, 4, c1[2] - 12.0, island[0], c1[2] - 0.5, island[1])
    via(top, 3, det_line[0], island[0], det_line[1], island[1])
    island = (c2[3] + 1.2, c2[3] + 4.2)
    top_plate(c2, *island)
    rectangle(top, METAL4, n2_line[0], island[0], n2_line[1], island[1])
    via(top, 4, n2_line[0], island[0], n2_line[1], island[1])
    via(top, 3, n2_line[0], island[0], n2_line[1], island[1])

    # gate on Metal4 under the capacitors: c3 bottom plate and r3
    gate_wire = (cap_y, cap_y + 1.0)
    resistor_x = 142.6
    rectangle(top, METAL4, gate_line[0], gate_wire[0], resistor_x - 1.4, gate_wire[1] + 1.0)
    via(top, 3, gate_line[0], gate_wire[0], gate_line[1], gate_wire[1] + 1.0)
    via(top, 4, gate_line[0], gate_wire[0], gate_line[1], gate_wire[1] + 1.0)

    # resistors, straight segments in series, heads joined on Metal1
    segments = []
    for name, length in (("r3", 75.65), ("r4", 366.09), ("r1", 179.65)):
        for piece in segment_lengths(length):
            segments.append((name, piece))
    terminals = {}
    previous, order = None, 0
    for index, (name, piece) in enumerate(segments):
        order = order + 1 if name == previous else 0
        previous = name
        heads = rhigh_segment(top, resistor_x, cap_y + index * SEGMENT_PITCH, piece)
        last = index == len(segments) - 1 or segments[index + 1][0] != name
        if order == 0 or last:
            terminals.setdefault(name, []).append(heads[0])
        if not last:
            x0, y0, x1, y1 = heads[1 if order % 2 == 0 else 0]
            rectangle(top, METAL1, x0, y0, x1, y1 + SEGMENT_PITCH)

    # terminal pads left of the heads
    pad = (resistor_x - 2.6, resistor_x - 1.4)

    def terminal(head, level):
        x0, y0, x1, y1 = head
        rectangle(top, METAL1, pad[0], y0, x1, y1)
        stack(top, 1, level, pad[0], y0, pad[1], y1)
        return y0, y1

    # r3 to the gate wire, the AVSS ends of r3 and r4 down to the rail
    terminal(terminals["r3"][0], 4)
    avss_line = (137.0, 137.8)
    for head in (terminals["r3"][1], terminals["r4"][1]):
        low, high = terminal(head, 2)
        rectangle(top, METAL2, avss_line[0], low, pad[0], high)
        via(top, 2, avss_line[0], low, avss_line[1], high)
        avss_top = high
    rectangle(top, METAL3, avss_line[0], avss_rail[1], avss_line[1], avss_top)
    via(top, 3, avss_line[0], avss_rail[1], avss_line[1], avss_rail[3])

    # r4 to n1, r1 between AVDD and det
    low, high = terminal(terminals["r4"][0], 2)
    rectangle(top, METAL2, pad[1], low, n1_line[1], high)
    via(top, 2, n1_line[0], low, n1_line[1], high)
    rectangle(top, METAL3, n1_line[0], first_n.drain_bus[1], n1_line[1], high)

    low, high = terminal(terminals["r1"][0], 2)
    rectangle(top, METAL2, avdd_line[0], low, pad[0], high)
    via(top, 2, avdd_line[0], low, avdd_line[1], high)
    rectangle(top, METAL3, avdd_line[0], second_p.source_bus[1], avdd_line[1], high)
    via(top, 3, avdd_line[0], avdd_rail[1], avdd_line[1], avdd_rail[3])

    low, high = terminal(terminals["r1"][1], 2)
    rectangle(top, METAL2, pad[1], low, det_line[1], high)
    via(top, 2, det_line[0], low, det_line[1], high)

    # long Metal3 lines: gate, n2, det
    rectangle(top, METAL3, gate_line[0], output_low, gate_line[1], gate_wire[1] + 1.0)
    rectangle(top, METAL3, n2_line[0], output_low, n2_line[1], c2[3] + 4.2)
    rectangle(top, METAL3, det_line[0], inputs["first"][1], det_line[1], c1[3] + 4.2)

    library.write_gds(OUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"outline {x1 - x0:.1f} um x {y1 - y0:.1f} um, ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
    for net in ("AVDD", "AVSS"):
        for strap in straps[net]:
            print(f"{net} strap on Metal5: x {strap[0]:.2f} to {strap[2]:.2f}, y {strap[1]:.2f} to {strap[3]:.2f}")
    print(f"TopMetal1 of the capacitors from y {avdd_rail[1]:.2f} up")
    for net in ("AVDD", "AVSS"):
        counts = [len(cut_counts.get((net, VIAS[level]), ())) for level in range(1, 5)]
        levels = ", ".join(f"Via{level} {count}" for level, count in enumerate(counts, 1))
        section = len(stripes[net]) * STRIPE_WIDTH * 2 * METAL_THICKNESS
        print(f"{net} cuts: {levels}; at {DISCHARGE} A {1e3 * DISCHARGE / min(counts):.1f} mA a cut at most, "
              f"{DISCHARGE / section:.3f} A/um2 in the stripes")
        assert DISCHARGE / min(counts) < 3e-3 and DISCHARGE / section < 0.1, net


if __name__ == "__main__":
    OUT.parent.mkdir(parents=True, exist_ok=True)
    draw()
