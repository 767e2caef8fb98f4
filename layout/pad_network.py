"""Draw the pad protection of jundac as build/gds/pad_network.gds."""
import collections
import math
import pathlib

import gdstk

from layers import (ACTIV, CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, METAL3_PIN, METAL4, METAL5,
                    METAL5_PIN, NWELL, POLYRES, PSD, SALBLOCK, THICK_OXIDE, VIA1, VIA2, VIA3, VIA4)

OUT = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / "pad_network.gds"

# Each gate finger extracts as its own device, and the junction model limits
# a device's exponential current at IMAX, so a finger keeps the schematic's
# slice width and the finger counts stay at the schematic's copy counts.
LENGTH = 1.0
STRIP = 0.5
PITCH = LENGTH + STRIP
PRIMARY_FINGERS = 125
PMOS_WIDTH, PMOS_ROWS = 2.0, 16
NMOS_WIDTH, NMOS_ROWS = 1.0, 12
SECONDARY_WIDTH = 1.0
SECONDARY_N_FINGERS, SECONDARY_N_ROWS = 50, 8
SECONDARY_P_FINGERS, SECONDARY_P_ROWS = 25, 4

# row cross-section, from the supply axis of a row pair
TAP_HALF = 0.2
BUS_HALF = 0.4
ACTIVE_GAP = 0.9
BAR_FAR, BAR_NEAR = 0.43, 0.10
DRAIN_GAP = 0.4
DRAIN_BUS = 1.0
RING_GAP = 1.0
RING_TAP = 0.6
RING_METAL = 0.2
WELL_MARGIN = 0.8

# rppd, 150 ohm
RESISTOR_WIDTH = 20.0
RESISTOR_LENGTH = 11.3

# discharge wiring, for 2.67 A (4 kV) from PAD to either supply
COLUMN_WIDTH = 7.0
COLUMN_GAP = 1.5
COLUMNS = 22
CORE_RAIL = 2.0
SIDE_RAIL = 2.4
STRAP_WIDTH = 29.5
STRAP_GAP = 2.0

cut_count = collections.Counter()


def snap(value, grid=0.005):
    return round(value / grid) * grid


def rectangle(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin, net=None, wide_space=None, wide_count=None):
    """Fill a rectangle with square cuts, centred, at least margin inside.

    An array of more than wide_count cuts both ways takes the wider space.
    """
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))

    def counts(space):
        pitch = size + space
        return (int((x1 - x0 - 2 * margin + space) / pitch + 1e-9),
                int((y1 - y0 - 2 * margin + space) / pitch + 1e-9))

    count_x, count_y = counts(space)
    if wide_count and count_x > wide_count and count_y > wide_count:
        space = wide_space
        count_x, count_y = counts(space)
    pitch = size + space
    assert count_x > 0 and count_y > 0, (layer, x0, y0, x1, y1)
    start_x = snap((x0 + x1 - count_x * pitch + space) / 2)
    start_y = snap((y0 + y1 - count_y * pitch + space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + i * pitch, start_y + j * pitch
            cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=layer[0], datatype=layer[1]))
    if net:
        cut_count[net, layer] += count_x * count_y


def contacts(cell, x0, y0, x1, y1, margin=0.07):
    cuts(cell, CONT, x0, y0, x1, y1, 0.16, 0.18, margin, wide_space=0.2, wide_count=4)


def via(cell, layer, x0, y0, x1, y1, net):
    cuts(cell, layer, x0, y0, x1, y1, 0.19, 0.22, 0.05, net, wide_space=0.29, wide_count=3)


def strap(cell, net, x0, y0, x1, y1, top=METAL2):
    """Metal1 up to the given level over one rectangle, with a full via array at each step."""
    levels = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for index, metal in enumerate(levels[:levels.index(top) + 1]):
        rectangle(cell, metal, x0, y0, x1, y1)
        if index:
            via(cell, vias[index - 1], x0, y0, x1, y1, net)


class Array:
    """Gate-off diodes in mirrored row pairs inside a tap ring.

    Rows run along x. A pair is: supply bus over a tap, row with its gate bar
    next to the tap, drain bus, mirrored row, and the next pair's supply bus.
    """

    def __init__(self, cell, x, y, pmos, width, fingers, rows, drain, supply):
        self.cell, self.x, self.y = cell, x, y
        self.pmos, self.width, self.fingers, self.rows = pmos, width, fingers, rows
        self.drain, self.supply = drain, supply
        self.length = fingers * PITCH + STRIP
        self.pair = 2 * (ACTIVE_GAP + width + DRAIN_GAP + DRAIN_BUS / 2)
        self.supply_axes = [y + k * self.pair for k in range(rows // 2 + 1)]
        self.drain_axes = [axis + self.pair / 2 for axis in self.supply_axes[:-1]]
        self.ring_left = x - RING_GAP - RING_TAP - RING_METAL
        self.ring_right = x + self.length + RING_GAP + RING_TAP + RING_METAL
        self.bottom = self.supply_axes[0] - BUS_HALF
        self.top = self.supply_axes[-1] + BUS_HALF

    def draw(self):
        for axis in self.supply_axes[:-1]:
            self.row(axis, 1)
            self.row(axis + self.pair, -1)
        for axis in self.supply_axes:
            self.tap(self.ring_left + RING_METAL, axis - TAP_HALF, self.ring_right - RING_METAL, axis + TAP_HALF)
            strap(self.cell, self.supply, self.ring_left, axis - BUS_HALF, self.ring_right, axis + BUS_HALF)
        for axis in self.drain_axes:
            strap(self.cell, self.drain, self.x, axis - DRAIN_BUS / 2, self.x + self.length, axis + DRAIN_BUS / 2)

        # ring sides, cut between the buses so that no two arrays of cuts overlap
        for outer in (self.ring_left, self.ring_right - RING_TAP - 2 * RING_METAL):
            x0, x1 = outer + RING_METAL, outer + RING_METAL + RING_TAP
            rectangle(self.cell, ACTIV, x0, self.bottom, x1, self.top)
            if not self.pmos:
                rectangle(self.cell, PSD, x0 - 0.03, self.bottom - 0.03, x1 + 0.03, self.top + 0.03)
            for metal in (METAL1, METAL2):
                rectangle(self.cell, metal, outer, self.bottom, x1 + RING_METAL, self.top)
            for low, high in zip(self.supply_axes, self.supply_axes[1:]):
                contacts(self.cell, x0, low + TAP_HALF + 0.2, x1, high - TAP_HALF - 0.2)
                via(self.cell, VIA1, outer, low + BUS_HALF + 0.2, x1 + RING_METAL, high - BUS_HALF - 0.2, self.supply)

        # wells and thick oxide
        left, right = self.ring_left - WELL_MARGIN, self.ring_right + WELL_MARGIN
        if self.pmos:
            rectangle(self.cell, NWELL, left, self.bottom - WELL_MARGIN, right, self.top + WELL_MARGIN)
        rectangle(self.cell, THICK_OXIDE, left, self.bottom - WELL_MARGIN, right, self.top + WELL_MARGIN)

    def tap(self, x0, y0, x1, y1):
        rectangle(self.cell, ACTIV, x0, y0, x1, y1)
        contacts(self.cell, x0, y0, x1, y1)
        if not self.pmos:
            rectangle(self.cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)

    def row(self, axis, direction):
        """One row of fingers; direction 1 puts it above its supply axis, -1 below."""
        cell, width = self.cell, self.width

        def box(layer, x0, y0, x1, y1):
            rectangle(cell, layer, self.x + x0, axis + direction * y0, self.x + x1, axis + direction * y1)

        bottom, top = ACTIVE_GAP, ACTIVE_GAP + width
        box(ACTIV, 0, bottom, self.length, top)
        if self.pmos:
            box(PSD, -0.4, bottom - 0.4, self.length + 0.4, top + 0.4)

        # gates, tied to the supply through a bar next to the tap
        box(GATPOLY, 0, bottom - BAR_FAR, self.length, bottom - BAR_NEAR)
        for finger in range(self.fingers):
            x0 = finger * PITCH + STRIP
            box(GATPOLY, x0, bottom - BAR_FAR, x0 + LENGTH, top + 0.18)

        # diffusion strips, sources even, drains odd
        count = int((width - 0.14 + 0.18) / 0.34 + 1e-9)
        first = (width - count * 0.34 + 0.18) / 2
        for strip in range(self.fingers + 1):
            x0 = strip * PITCH
            for k in range(count):
                y0 = bottom + first + k * 0.34
                box(CONT, x0 + 0.17, y0, x0 + 0.33, y0 + 0.16)
            if strip % 2 == 0:
                box(CONT, x0 + 0.17, bottom - 0.36, x0 + 0.33, bottom - 0.20)
                box(METAL1, x0 + 0.12, BUS_HALF - 0.05, x0 + 0.38, top - 0.02)
            else:
                box(METAL1, x0 + 0.12, bottom + 0.02, x0 + 0.38, top + DRAIN_GAP + 0.05)

    def columns(self, xs):
        """M3 and M4 over the array: Via2 and Via3 onto every bus of the column's net."""
        for x0, net in xs:
            x1 = x0 + COLUMN_WIDTH
            axes = self.drain_axes if net == self.drain else self.supply_axes if net == self.supply else None
            if axes is None:
                continue
            half = DRAIN_BUS / 2 if net == self.drain else BUS_HALF
            for axis in axes:
                via(self.cell, VIA2, x0, axis - half, x1, axis + half, net)
                via(self.cell, VIA3, x0, axis - half, x1, axis + half, net)


def resistor(cell, x, y):
    """rppd drawn as the kit's cell draws it, square contacts in place of a bar."""
    right, top = x + RESISTOR_WIDTH, y + RESISTOR_LENGTH
    rectangle(cell, POLYRES, x, y, right, top)
    rectangle(cell, SALBLOCK, x - 0.2, y, right + 0.2, top)
    rectangle(cell, PSD, x - 0.18, y - 0.61, right + 0.18, top + 0.61)
    # Magic's own rppd carries no EXTBlock, so the GDS has it
    rectangle(cell, EXTBLOCK, x - 0.2, y - 0.61, right + 0.2, top + 0.61)
    heads = []
    for edge, direction in ((y, -1), (top, 1)):
        rectangle(cell, GATPOLY, x, edge, right, edge + direction * 0.43)
        y0, y1 = edge + direction * 0.2, edge + direction * 0.36
        contacts(cell, x + 0.07, y0, right - 0.07, y1, margin=0.0)
        heads.append((edge + direction * 0.13, edge + direction * 0.43))
    return heads


def label(cell, layer, name, x0, y0, x1, y1):
    rectangle(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=layer[1]))


def draw():
    library = gdstk.Library("jundac", unit=1e-6, precision=1e-9)
    top = library.new_cell("pad_network")

    # primaries, NMOS below PMOS, on the same fingers
    nmos = Array(top, 0, 0, False, NMOS_WIDTH, PRIMARY_FINGERS, NMOS_ROWS, "PAD", "AVSS")
    pmos_y = nmos.top + 4.0 + BUS_HALF
    pmos = Array(top, 0, pmos_y, True, PMOS_WIDTH, PRIMARY_FINGERS, PMOS_ROWS, "PAD", "AVDD")
    nmos.draw()
    pmos.draw()

    # columns, supply and PAD in turn
    span = COLUMNS * (COLUMN_WIDTH + COLUMN_GAP) - COLUMN_GAP
    first = (nmos.length - span) / 2
    xs = [(first + k * (COLUMN_WIDTH + COLUMN_GAP), "PAD" if k % 2 else "SUPPLY") for k in range(COLUMNS)]
    for array, name in ((nmos, "AVSS"), (pmos, "AVDD")):
        placed = [(x0, name if net == "SUPPLY" else net) for x0, net in xs]
        array.columns(placed)
        for x0, net in xs:
            if net == "SUPPLY":
                for metal in (METAL3, METAL4):
                    rectangle(top, metal, x0, array.bottom, x0 + COLUMN_WIDTH, array.top)
    pad_columns = [x0 for x0, net in xs if net == "PAD"]

    # secondaries and rppd above the PMOS ring, CORE along the top edge
    strip_y = pmos.top + 4.0 + BUS_HALF
    secondary_n = Array(top, 0, strip_y, False, SECONDARY_WIDTH, SECONDARY_N_FINGERS, SECONDARY_N_ROWS,
                        "CORE", "AVSS")
    secondary_p = Array(top, pmos.length - (SECONDARY_P_FINGERS * PITCH + STRIP), strip_y, True, SECONDARY_WIDTH,
                        SECONDARY_P_FINGERS, SECONDARY_P_ROWS, "CORE", "AVDD")
    secondary_n.draw()
    secondary_p.draw()
    resistor_x = min(pad_columns, key=lambda x0: abs(x0 + COLUMN_WIDTH / 2 - pmos.length / 2))
    resistor_x += COLUMN_WIDTH / 2 - RESISTOR_WIDTH / 2
    resistor_y = strip_y + 1.6
    (pad_head, core_head) = resistor(top, resistor_x, resistor_y)
    rail_y = max(secondary_n.top, resistor_y + RESISTOR_LENGTH + 0.43) + 1.0

    # PAD columns from the NMOS array to the rppd
    for x0 in pad_columns:
        column_top = pmos.top
        if resistor_x <= x0 and x0 + COLUMN_WIDTH <= resistor_x + RESISTOR_WIDTH:
            column_top = resistor_y - 0.13
        for metal in (METAL3, METAL4):
            rectangle(top, metal, x0, nmos.bottom, x0 + COLUMN_WIDTH, column_top)

    # rppd heads
    pad_low = resistor_y - 1.6
    strap(top, "PAD", resistor_x + 0.02, pad_low, resistor_x + RESISTOR_WIDTH - 0.02, pad_head[0], top=METAL3)
    rectangle(top, METAL1, resistor_x + 0.02, pad_head[0], resistor_x + RESISTOR_WIDTH - 0.02, pad_head[1])
    rectangle(top, METAL1, resistor_x + 0.02, core_head[0], resistor_x + RESISTOR_WIDTH - 0.02, rail_y + CORE_RAIL)
    strap(top, "CORE", resistor_x + 0.02, core_head[1], resistor_x + RESISTOR_WIDTH - 0.02, rail_y + CORE_RAIL,
          top=METAL3)

    # CORE rail and the secondaries' drain buses
    left, right = secondary_n.ring_left, secondary_p.ring_right
    rectangle(top, METAL3, left, rail_y, right, rail_y + CORE_RAIL)
    for array in (secondary_n, secondary_p):
        x0 = array.x + array.length / 2 - COLUMN_WIDTH / 2
        rectangle(top, METAL3, x0, array.drain_axes[0] - DRAIN_BUS / 2, x0 + COLUMN_WIDTH, rail_y)
        for axis in array.drain_axes:
            via(top, VIA2, x0, axis - DRAIN_BUS / 2, x0 + COLUMN_WIDTH, axis + DRAIN_BUS / 2, "CORE")
    label(top, METAL3_PIN, "CORE", resistor_x, rail_y, resistor_x + RESISTOR_WIDTH, rail_y + CORE_RAIL)

    # secondary PMOS ring onto the primary's
    for offset in (0.0, secondary_p.ring_right - secondary_p.ring_left - 3.0):
        x0 = secondary_p.ring_left + offset
        for metal in (METAL1, METAL2):
            rectangle(top, metal, x0, pmos.top - BUS_HALF, x0 + 3.0, secondary_p.bottom + BUS_HALF)

    # AVSS side rail from the NMOS ring to the secondary NMOS, on a substrate tap
    rail_right = nmos.ring_left - 3.0
    rail_left = rail_right - SIDE_RAIL
    rail_bottom, rail_top = nmos.top - 2 * BUS_HALF, secondary_n.bottom + 2 * BUS_HALF
    rectangle(top, ACTIV, rail_left + 0.2, rail_bottom + 0.2, rail_right - 0.2, rail_top - 0.2)
    contacts(top, rail_left + 0.2, rail_bottom + 0.2, rail_right - 0.2, rail_top - 0.2)
    rectangle(top, PSD, rail_left + 0.17, rail_bottom + 0.17, rail_right - 0.17, rail_top - 0.17)
    strap(top, "AVSS", rail_left, rail_bottom, rail_right, rail_top)
    for metal in (METAL1, METAL2):
        rectangle(top, metal, rail_right, rail_bottom, nmos.ring_left + 0.1, nmos.top)
        rectangle(top, metal, rail_right, secondary_n.bottom, secondary_n.ring_left + 0.1, rail_top)

    # Metal5 straps for the macro's TopVia1, each on the columns of its net
    block_left, block_right = rail_left, max(pmos.ring_right, secondary_p.ring_right)
    block_bottom, block_top = nmos.bottom - 0.6, rail_y + CORE_RAIL
    # Metal5 wider than 30 um needs slits (Slt.c), so the straps stay narrower
    bands = [("AVSS", block_bottom, block_bottom + STRAP_WIDTH)]
    bands.append(("PAD", bands[-1][2] + STRAP_GAP, bands[-1][2] + STRAP_GAP + STRAP_WIDTH))
    # AVDD straps end at the PMOS ring, since the secondaries above it take no Via4
    rest = min(block_top, pmos.top + BUS_HALF) - bands[-1][2]
    pieces = math.ceil(rest / (STRAP_WIDTH + STRAP_GAP))
    height = rest / pieces - STRAP_GAP
    for piece in range(pieces):
        y0 = bands[1][2] + STRAP_GAP + piece * (height + STRAP_GAP)
        bands.append(("AVDD", y0, y0 + height))
    for net, y0, y1 in bands:
        rectangle(top, METAL5, block_left, y0, block_right, y1)
        label(top, METAL5_PIN, net, block_left, y0, block_left + 10.0, y1)
        for x0, column in xs:
            if column == "PAD" and net == "PAD":
                low, high = y0, y1
            elif column == "SUPPLY" and net == "AVSS":
                low, high = y0, min(y1, nmos.top)
            elif column == "SUPPLY" and net == "AVDD":
                low, high = max(y0, pmos.bottom), min(y1, pmos.top)
            else:
                continue
            via(top, VIA4, x0, max(low, nmos.bottom), x0 + COLUMN_WIDTH, high, net)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"outline {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    print("net   via1  via2  via3  via4")
    for net in ("PAD", "AVDD", "AVSS"):
        print(f"{net:<5s} " + " ".join(f"{cut_count[net, layer]:5d}" for layer in (VIA1, VIA2, VIA3, VIA4)))


if __name__ == "__main__":
    draw()
