"""Draw the cascodes and current switches of jundac as build/gds/cascode_switches.gds."""
import itertools
import pathlib

import gdstk

from layers import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL2_PIN, METAL3, METAL3_PIN, NWELL, PSD,
                    THICK_OXIDE, VIA1, VIA2)

OUT = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / "cascode_switches.gds"

# groups left to right, in the order of the unit array's S ports
ORDER = [0, 1, 2, 3, 4, 5, 7, 6, 8, 9, 11, 10]
WEIGHTS = [32] * 7 + [1, 2, 4, 8, 16]

# devices of one unit, one finger each
CASCODE = (4.5, 0.5)
SWITCH = (2.0, 0.4)

# finger rows
SD = 0.38                 # contact 0.16 and 0.11 to the gate on either side
STRIP = 0.26
RAIL = 0.40
SOURCE_GAP = 2.1          # two rows on one source bus with an AVDD tap under it
CASCODE_GAP = 1.4         # cascode drain to switch source, one C bus between
SWITCH_GAP = 2.4          # two switch rows on one drain strap, gate vias beside it
SHARED_BUS = (0.3, 1.8)   # source bus over a tap, from the active edge
NARROW_BUS = (0.3, 1.1)
CASCODE_DRAIN = (0.3, 1.1)
SWITCH_DRAIN = (0.8, 1.6)
GATE_PAD = (0.1, 0.56)    # via pad beside a row's gate line, from the active edge

# block outline, the unit array's width
LEFT, RIGHT = -5.5, 189.4
LINE = 0.5                # vertical Metal3 lines
STACK_OFFSET = 0.4        # gate via stacks beside a row's end


def snap(value, grid=0.005):
    return round(value / grid) * grid


def rectangle(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin, array_space=None):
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


def contacts(cell, x0, y0, x1, y1):
    cuts(cell, CONT, x0, y0, x1, y1, 0.16, 0.2, 0.0)


def via(cell, layer, x0, y0, x1, y1):
    cuts(cell, layer, x0, y0, x1, y1, 0.19, 0.22, 0.06, array_space=0.29)


def stack(cell, x0, y0, x1, y1):
    """Metal1 to Metal3 over one rectangle."""
    for metal in (METAL1, METAL2, METAL3):
        rectangle(cell, metal, x0, y0, x1, y1)
    via(cell, VIA1, x0, y0, x1, y1)
    via(cell, VIA2, x0, y0, x1, y1)


def pin(cell, layer, name, x0, y0, x1, y1):
    rectangle(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=layer[1]))


class Row:
    """A row of hv PMOS fingers, sources on even strips and drains on odd ones.

    The source edge of the active lies at y = edge, and the row grows in the
    given direction (1 up, -1 down) towards its gate line and drain bus.
    """

    def __init__(self, cell, x, edge, direction, fingers, size, source_bus, drain_bus, ends=False):
        finger, length = size
        self.cell, self.x, self.edge, self.direction, self.finger = cell, x, edge, direction, finger
        self.pitch = length + SD
        self.width = fingers * self.pitch + SD
        w = finger

        self.box(ACTIV, 0, 0, self.width, w)
        self.box(PSD, -0.18, -0.4, self.width + 0.18, w + 0.4)
        for i in range(fingers + 1):
            centre = i * self.pitch + SD / 2
            # Metal2 reaches each strip at its bus end only, and a switch row
            # takes its contacts there too. Source and drain strips side by
            # side over the whole finger coupled 0.42 fF a unit from C to
            # CORE, and the C nodes' rise at wake-up reached the pad.
            source = i % 2 == 0
            low, high = (0.07, 0.45) if source else (w - 0.45, w - 0.07)
            if ends:
                contacts(cell, *self.place(centre - 0.08, low, centre + 0.08, high))
                self.box(METAL1, centre - STRIP / 2, low - 0.05, centre + STRIP / 2, high + 0.05)
            else:
                contacts(cell, *self.place(centre - 0.08, 0.07, centre + 0.08, w - 0.07))
                self.box(METAL1, centre - STRIP / 2, 0.02, centre + STRIP / 2, w - 0.02)
            cuts(cell, VIA1, *self.place(centre - 0.095, low, centre + 0.095, high), 0.19, 0.22, 0.0)
            if source:
                self.box(METAL2, centre - RAIL / 2, -source_bus[1], centre + RAIL / 2, 0.5)
            else:
                self.box(METAL2, centre - RAIL / 2, w - 0.5, centre + RAIL / 2, w + drain_bus[1])

        # gates and their bar
        for g in range(fingers):
            left = SD + g * self.pitch
            self.box(GATPOLY, left, -0.18, left + length, w + 0.48)
            contacts(cell, *self.place(left + 0.07, w + 0.25, left + length - 0.07, w + 0.41))
        self.box(GATPOLY, SD, w + 0.18, self.width - SD, w + 0.48)
        self.gate_line = self.place(SD, w + 0.2, self.width - SD, w + 0.46)
        self.gate_pad = self.place(0, w + GATE_PAD[0], self.width, w + GATE_PAD[1])
        self.source_bus = self.place(0, -source_bus[1], self.width, -source_bus[0])
        self.drain_bus = self.place(0, w + drain_bus[0], self.width, w + drain_bus[1])
        self.tap = self.place(0, -1.65, self.width, -0.45)

    def y(self, local):
        return self.edge + self.direction * local

    def place(self, x0, y0, x1, y1):
        low, high = sorted((self.y(y0), self.y(y1)))
        return (self.x + x0, low, self.x + x1, high)

    def box(self, layer, x0, y0, x1, y1):
        rectangle(self.cell, layer, *self.place(x0, y0, x1, y1))


def split(units):
    first = (units + 1) // 2
    return [first, units - first]


def draw():
    library = gdstk.Library("jundac", unit=1e-6, precision=1e-9)
    top = library.new_cell("cascode_switches")

    # row edges from the bottom: OFF pair on AVSS, ON pair on CORE, cascode pair on S
    bottom_tap = 3.0 + 2.3
    edges = {"off2": (bottom_tap, 1)}
    edges["off1"] = (bottom_tap + 2 * SWITCH[0] + SWITCH_GAP, -1)
    edges["on2"] = (edges["off1"][0] + SOURCE_GAP, 1)
    edges["on1"] = (edges["on2"][0] + 2 * SWITCH[0] + SWITCH_GAP, -1)
    edges["cascode2"] = (edges["on1"][0] + CASCODE_GAP + CASCODE[0], -1)
    edges["cascode1"] = (edges["cascode2"][0] + SOURCE_GAP, 1)
    buses = {"off2": SHARED_BUS, "off1": SHARED_BUS, "on2": SHARED_BUS, "on1": NARROW_BUS,
             "cascode2": SHARED_BUS, "cascode1": SHARED_BUS}

    # columns spread evenly over the outline, each as wide as its cascode rows
    widths = [max(split(WEIGHTS[g])) * (CASCODE[1] + SD) + SD for g in ORDER]
    inner_left, inner_right = LEFT + 5.5, RIGHT - 3.5
    gap = (inner_right - inner_left - sum(widths)) / len(ORDER)
    x = inner_left + gap / 2
    columns = []
    for group, width in zip(ORDER, widths):
        columns.append((group, snap(x, 0.01), snap(x, 0.01) + width))
        x += width + gap

    top_edge = edges["cascode1"][0] + CASCODE[0] + CASCODE_DRAIN[1] + 0.5
    pins = []
    first_rows = {}
    for group, left, right in columns:
        cascodes, switches = split(WEIGHTS[group]), split(WEIGHTS[group])
        if WEIGHTS[group] == 1:
            cascodes = [0, 1]
        rows = {}
        for name, count, size, drain in (("cascode1", cascodes[0], CASCODE, CASCODE_DRAIN),
                                         ("cascode2", cascodes[1], CASCODE, CASCODE_DRAIN),
                                         ("on1", switches[0], SWITCH, SWITCH_DRAIN),
                                         ("on2", switches[1], SWITCH, SWITCH_DRAIN),
                                         ("off1", switches[0], SWITCH, SWITCH_DRAIN),
                                         ("off2", switches[1], SWITCH, SWITCH_DRAIN)):
            if count == 0:
                continue
            row_width = count * (size[1] + SD) + SD
            offset = snap((right - left - row_width) / 2, 0.01)
            edge, direction = edges[name]
            rows[name] = Row(top, left + offset, edge, direction, count, size, buses[name], drain,
                             ends=size == SWITCH)
            first_rows.setdefault(name, rows[name])

        # buses across the column: S between the cascode rows, C everywhere else
        s_bus = rows["cascode2"].source_bus
        rectangle(top, METAL2, left, s_bus[1], right, s_bus[3])
        c_buses = [rows["cascode2"].drain_bus, rows["on2"].source_bus if "on2" in rows else rows["off1"].source_bus]
        if "cascode1" in rows:
            c_buses.append(rows["cascode1"].drain_bus)
        if "off2" in rows:
            c_buses.append(rows["off2"].source_bus)
        for bus in c_buses:
            rectangle(top, METAL2, left, bus[1], right, bus[3])

        # S from the top edge, C over the whole column
        half = (right - left) / 2
        line_width = min(1.0, half - 0.25)
        s_line = (left + 0.1, left + 0.1 + line_width)
        c_line = (right - 0.1 - line_width, right - 0.1)
        rectangle(top, METAL3, s_line[0], s_bus[1], s_line[1], top_edge)
        via(top, VIA2, s_line[0], s_bus[1], s_line[1], s_bus[3])
        pin(top, METAL3_PIN, f"S{group}", s_line[0], top_edge - 0.5, s_line[1], top_edge)
        pins.append((f"S{group}", s_line))
        low = min(bus[1] for bus in c_buses)
        high = max(bus[3] for bus in c_buses)
        rectangle(top, METAL3, c_line[0], low, c_line[1], high)
        for bus in c_buses:
            via(top, VIA2, c_line[0], bus[1], c_line[1], bus[3])

        # SW on the left, SWB on the right, both down to the bottom edge
        for gate, pair, x0 in ((f"SW{group}", ("on1", "on2"), left - STACK_OFFSET - LINE),
                               (f"SWB{group}", ("off1", "off2"), right + STACK_OFFSET)):
            x1 = x0 + LINE
            high = 0.0
            for name in pair:
                if name not in rows:
                    continue
                row = rows[name]
                line = row.gate_line
                rectangle(top, METAL1, min(x0, line[0]), line[1], max(x1, line[2]), line[3])
                pad = row.gate_pad
                stack(top, x0, pad[1], x1, pad[3])
                high = max(high, pad[3])
            rectangle(top, METAL3, x0, 0.0, x1, high)
            pin(top, METAL3_PIN, gate, x0, 0.0, x1, 0.5)
            pins.append((gate, (x0, x1)))

    # every column has its rows at the same heights
    core_strap = first_rows["on1"].drain_bus
    avss_strap = first_rows["off1"].drain_bus
    tap_rows = [first_rows[name].tap for name in ("cascode2", "off1", "off2")]
    gate_rows = {name: (first_rows[name].gate_line, first_rows[name].gate_pad) for name in ("cascode1", "cascode2")}

    # supply and bias lines at the ends: AVDD and AVSS on the left, VBC on the right
    avdd_line = (LEFT + 1.2, LEFT + 2.2)
    avss_line = (LEFT + 2.7, LEFT + 3.7)
    vbc_line = (RIGHT - 2.2, RIGHT - 1.2)
    first_left = columns[0][1]

    # n-well taps, one Metal1 line each over the whole width. They lie under
    # the S and C buses without a via, and reach AVDD only at the left end.
    for tap in tap_rows:
        y0, y1 = tap[1], tap[3]
        rectangle(top, ACTIV, avdd_line[0], y0, vbc_line[1], y1)
        rectangle(top, METAL1, avdd_line[0], y0 + 0.1, vbc_line[1], y1 - 0.1)
        contacts(top, avdd_line[0] + 0.07, y0 + 0.52, vbc_line[1] - 0.07, y0 + 0.68)
        stack(top, avdd_line[0], y0 + 0.1, avdd_line[1], y1 - 0.1)
    rectangle(top, METAL3, avdd_line[0], tap_rows[-1][1] + 0.1, avdd_line[1], top_edge)
    pin(top, METAL3_PIN, "AVDD", avdd_line[0], top_edge - 1.0, avdd_line[1], top_edge)

    # VBC: both cascode gate lines over the whole width, joined at the right
    for name, (line, pad) in gate_rows.items():
        rectangle(top, METAL1, first_left, line[1], vbc_line[1], line[3])
        stack(top, vbc_line[0], pad[1], vbc_line[1], pad[3])
    pads = [pad for line, pad in gate_rows.values()]
    rectangle(top, METAL3, vbc_line[0], min(p[1] for p in pads), vbc_line[1], max(p[3] for p in pads))
    pin(top, METAL3_PIN, "VBC", vbc_line[0], max(p[3] for p in pads) - 1.0, vbc_line[1], max(p[3] for p in pads))

    # CORE and AVSS straps on Metal2 over the whole width
    rectangle(top, METAL2, avss_line[1] + 0.5, core_strap[1], vbc_line[1], core_strap[3])
    pin(top, METAL2_PIN, "CORE", avss_line[1] + 0.5, core_strap[1], avss_line[1] + 2.5, core_strap[3])
    rectangle(top, METAL2, avss_line[0], avss_strap[1], vbc_line[1], avss_strap[3])

    # substrate tap under the well, AVSS
    well_bottom = bottom_tap - 2.3
    ptap = (well_bottom - 1.8, well_bottom - 1.2)
    rectangle(top, ACTIV, avdd_line[0], ptap[0], vbc_line[1], ptap[1])
    rectangle(top, PSD, avdd_line[0] - 0.03, ptap[0] - 0.03, vbc_line[1] + 0.03, ptap[1] + 0.03)
    contacts(top, avdd_line[0] + 0.07, ptap[0] + 0.22, vbc_line[1] - 0.07, ptap[0] + 0.38)
    rectangle(top, METAL1, avdd_line[0], ptap[0] - 0.1, vbc_line[1], ptap[1] + 0.1)
    stack(top, avss_line[0], ptap[0] - 0.1, avss_line[1], ptap[1] + 0.1)
    via(top, VIA2, avss_line[0], avss_strap[1], avss_line[1], avss_strap[3])
    rectangle(top, METAL3, avss_line[0], ptap[0] - 0.1, avss_line[1], avss_strap[3])
    pin(top, METAL3_PIN, "AVSS", avss_line[0], ptap[0] - 0.1, avss_line[1], ptap[0] + 0.9)

    # one n-well with thick oxide over every device and tap
    well = (avdd_line[0] - 0.7, well_bottom, vbc_line[1] + 0.7, top_edge - 0.4)
    rectangle(top, NWELL, *well)
    rectangle(top, THICK_OXIDE, *well)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"outline {x1 - x0:.2f} um x {y1 - y0:.2f} um, ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
    for name, (x0, x1) in pins:
        print(f"{name:<6s} x {x0:7.2f} to {x1:7.2f}")


if __name__ == "__main__":
    draw()
