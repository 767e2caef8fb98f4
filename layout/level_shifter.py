"""Draw the level shifter and the DVDD-absent detector of jundac as build/gds/level_shifter.gds
and build/gds/dvdd_detector.gds."""
import itertools
import pathlib

import gdstk

from layers import (ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL2, METAL2_PIN, METAL3, NWELL, PSD,
                    THICK_OXIDE, VIA1, VIA2)

BUILD = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds"

# Magic's noport text datatype, which names a net without making it a port
METAL2_TEXT = (10, 25)

# source and drain: contact 0.16 with 0.07 to the active edge and 0.11 to the gate
DIFFUSION = 0.34
STRIP = 0.26
LINE = 0.30

# shifter pitch, so that thirteen fit side by side under the 195 um switch block
PITCH = 14.0

# shifter devices, (width, length) as in cells/level_shifter.spice
INPUT_PMOS = (1.0, 0.13)
INPUT_NMOS = (0.5, 0.13)
PULLDOWN = (8.0, 0.45)
PULLUP = (0.5, 1.0)
HOLD = (1.0, 0.45)
DRIVER_PMOS = (1.0, 0.8)
DRIVER_NMOS = (3.0, 0.45)

# detector devices, as in cells/dvdd_detector.spice
DETECTOR_PULLUP = (0.3, 100.0)
DETECTOR_PULLDOWN = (2.0, 0.45)


def snap(value, grid=0.005):
    return round(value / grid) * grid


def rectangle(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin):
    """Fill a rectangle with square cuts, centred, at least margin inside."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    count_x = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-9))
    count_y = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-9))
    start_x = snap((x0 + x1 - count_x * pitch + space) / 2)
    start_y = snap((y0 + y1 - count_y * pitch + space) / 2)
    for i, j in itertools.product(range(count_x), range(count_y)):
        x, y = start_x + i * pitch, start_y + j * pitch
        cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=layer[0], datatype=layer[1]))


def contacts(cell, x0, y0, x1, y1):
    cuts(cell, CONT, x0, y0, x1, y1, 0.16, 0.18, 0.0)


def via1(cell, x0, y0, x1, y1):
    cuts(cell, VIA1, x0, y0, x1, y1, 0.19, 0.22, 0.0)


def via2(cell, x0, y0, x1, y1):
    cuts(cell, VIA2, x0, y0, x1, y1, 0.19, 0.22, 0.0)


def label(cell, layer, name, x0, y0, x1, y1):
    rectangle(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=layer[1]))


def text(cell, name, x, y):
    cell.add(gdstk.Label(name, (x, y), layer=METAL2_TEXT[0], texttype=METAL2_TEXT[1]))


def line(cell, x, y0, y1):
    """Metal2 line of the standard width centred on x."""
    rectangle(cell, METAL2, x - LINE / 2, y0, x + LINE / 2, y1)


class Device:
    """One MOS finger with its gate vertical. The drain is on the left unless
    drain_left is false. The gate reaches its contact head through a poly bar
    over the source side, above the active (head "top") or below it, so that
    the head stays clear of the drain line."""

    def __init__(self, cell, x, y, size, head="top", drain_left=True, pmos=False, head_offset=0.45):
        width, length = size
        self.cell = cell
        self.left, self.right = x, x + 2 * DIFFUSION + length
        self.bottom, self.top = y, y + width
        gate_left, gate_right = x + DIFFUSION, x + DIFFUSION + length
        rectangle(cell, ACTIV, self.left, self.bottom, self.right, self.top)

        # source and drain strips
        left_x, right_x = self.left + 0.15, self.right - 0.15
        self.drain, self.source = (left_x, right_x) if drain_left else (right_x, left_x)
        for centre in (left_x, right_x):
            contacts(cell, centre - 0.08, self.bottom + 0.07, centre + 0.08, self.top - 0.07)
            rectangle(cell, METAL1, centre - STRIP / 2, self.bottom + 0.02, centre + STRIP / 2, self.top - 0.02)

        # gate, bar and head
        self.head_x = self.right + head_offset if drain_left else self.left - head_offset
        if head == "top":
            bar = (self.top + 0.10, self.top + 0.46)
            rectangle(cell, GATPOLY, gate_left, self.bottom - 0.18, gate_right, bar[1])
        else:
            bar = (self.bottom - 0.46, self.bottom - 0.10)
            rectangle(cell, GATPOLY, gate_left, bar[0], gate_right, self.top + 0.18)
        rectangle(cell, GATPOLY, min(gate_left, self.head_x - 0.17), bar[0], max(gate_right, self.head_x + 0.17), bar[1])
        self.head_y = (bar[0] + bar[1]) / 2
        contacts(cell, self.head_x - 0.08, self.head_y - 0.08, self.head_x + 0.08, self.head_y + 0.08)
        self.head = (self.head_x - 0.15, bar[0], self.head_x + 0.15, bar[1])
        rectangle(cell, METAL1, *self.head)
        via1(cell, self.head_x - 0.095, self.head_y - 0.095, self.head_x + 0.095, self.head_y + 0.095)
        # the gate meets the active edge along its width, so pSD reaches 0.40 past it there (pSD.i1)
        if pmos:
            rectangle(cell, PSD, self.left - 0.18, self.bottom - 0.40, self.right + 0.18, self.top + 0.40)

    def strip(self, centre, y0, y1):
        """Metal1 from a source or drain strip out to y0 .. y1."""
        rectangle(self.cell, METAL1, centre - STRIP / 2, y0, centre + STRIP / 2, y1)

    def drain_line(self, y0, y1):
        """Via1 along the drain and a Metal2 line over it, from y0 to y1."""
        via1(self.cell, self.drain - 0.095, self.bottom + 0.07, self.drain + 0.095, self.top - 0.07)
        line(self.cell, self.drain, min(y0, self.bottom), max(y1, self.top))


def tap_row(cell, x0, x1, y0, y1, ptap):
    rectangle(cell, ACTIV, x0, y0, x1, y1)
    contacts(cell, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    if ptap:
        rectangle(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def rail(cell, name, y0, y1, x1=PITCH):
    rectangle(cell, METAL1, 0, y0, x1, y1)
    label(cell, METAL1_PIN, name, 0, y0, x1, y1)


def level_shifter():
    library = gdstk.Library("jundac", unit=1e-6, precision=1e-9)
    top = library.new_cell("level_shifter")
    pins = {}

    # columns: drivers, latch, hold
    sw_x, swb_x, a_x, b_right, hold_x = 0.8, 3.4, 6.0, 11.0, 11.6

    # DVDD rail and the input PMOS in its own well
    rail(top, "DVDD", 0.3, 1.0)
    pins["DVDD"] = "Metal1 rail, y 0.30 to 1.00"
    tap_row(top, 0.3, PITCH - 0.3, 0.4, 0.9, ptap=False)
    rectangle(top, NWELL, 0, 0, PITCH, 3.0)

    # input inverter on one gate, head on IN's line to the left
    in_x = a_x + 2 * DIFFUSION + PULLDOWN[1] + 0.45
    inb_x = b_right - 2 * DIFFUSION - PULLDOWN[1] - 0.45
    inverter_x = inb_x - 2 * DIFFUSION - INPUT_PMOS[1] + 0.15
    gate_left = inverter_x + DIFFUSION
    gate_right = gate_left + INPUT_PMOS[1]
    pmos_y, nmos_y = 1.6, 3.5
    for y, (width, _) in ((pmos_y, INPUT_PMOS), (nmos_y, INPUT_NMOS)):
        rectangle(top, ACTIV, inverter_x, y, inverter_x + 2 * DIFFUSION + INPUT_PMOS[1], y + width)
        for centre in (inverter_x + 0.15, inb_x):
            contacts(top, centre - 0.08, y + 0.07, centre + 0.08, y + width - 0.07)
            rectangle(top, METAL1, centre - STRIP / 2, y + 0.02, centre + STRIP / 2, y + width - 0.02)
    rectangle(top, PSD, inverter_x - 0.18, pmos_y - 0.30, inverter_x + 2 * DIFFUSION + INPUT_PMOS[1] + 0.18,
              pmos_y + INPUT_PMOS[0] + 0.30)
    rectangle(top, GATPOLY, gate_left, pmos_y - 0.18, gate_right, nmos_y + INPUT_NMOS[0] + 0.18)
    middle = (pmos_y + INPUT_PMOS[0] + nmos_y) / 2
    rectangle(top, GATPOLY, in_x - 0.17, middle - 0.18, gate_right, middle + 0.18)
    contacts(top, in_x - 0.08, middle - 0.08, in_x + 0.08, middle + 0.08)
    rectangle(top, METAL1, in_x - 0.15, middle - 0.18, in_x + 0.15, middle + 0.18)
    via1(top, in_x - 0.095, middle - 0.095, in_x + 0.095, middle + 0.095)

    # input sources to DVDD and DVSS, drains joined as INB
    source_x = inverter_x + 0.15
    rectangle(top, METAL1, source_x - STRIP / 2, 1.0, source_x + STRIP / 2, pmos_y + INPUT_PMOS[0] - 0.02)
    rectangle(top, METAL1, source_x - STRIP / 2, nmos_y + 0.02, source_x + STRIP / 2, 4.4)
    rectangle(top, METAL1, inb_x - STRIP / 2, pmos_y + 0.02, inb_x + STRIP / 2, nmos_y + INPUT_NMOS[0] - 0.02)
    via1(top, inb_x - 0.095, middle - 0.095, inb_x + 0.095, middle + 0.095)

    # DVSS, NOFF and AVSS rails, the substrate tapped under AVSS
    rail(top, "DVSS", 4.4, 5.0)
    rail(top, "NOFF", 5.3, 5.8)
    rail(top, "AVSS", 6.1, 6.9)
    tap_row(top, 0.3, PITCH - 0.3, 6.2, 6.8, ptap=True)
    pins.update(DVSS="Metal1 rail, y 4.40 to 5.00", NOFF="Metal1 rail, y 5.30 to 5.80",
                AVSS="Metal1 rail, y 6.10 to 6.90")

    # hv NMOS row, sources down to AVSS
    row = 7.5
    n_sw = Device(top, sw_x, row, DRIVER_NMOS)
    n_swb = Device(top, swb_x, row, DRIVER_NMOS)
    n_a = Device(top, a_x, row, PULLDOWN)
    n_b = Device(top, b_right - 2 * DIFFUSION - PULLDOWN[1], row, PULLDOWN, drain_left=False)
    hold = Device(top, hold_x, row, HOLD)
    for device in (n_sw, n_swb, n_a, n_b, hold):
        device.strip(device.source, 6.9, device.bottom + 0.02)

    # hold drain onto B
    rectangle(top, METAL1, n_b.drain - STRIP / 2, row + 0.2, hold.drain + STRIP / 2, row + 0.8)

    # hv PMOS row, sources up to AVDD
    p_row = 18.0
    p_sw = Device(top, sw_x, p_row, DRIVER_PMOS, head="bottom", pmos=True)
    p_swb = Device(top, swb_x, p_row, DRIVER_PMOS, head="bottom", pmos=True)
    p_a = Device(top, a_x, p_row, PULLUP, head="bottom", pmos=True)
    p_b = Device(top, b_right - 2 * DIFFUSION - PULLUP[1], p_row, PULLUP, head="bottom", drain_left=False,
                 pmos=True)
    for device in (p_sw, p_swb, p_a, p_b):
        device.strip(device.source, device.top - 0.02, 19.5)

    # AVDD rail on its well tap
    rail(top, "AVDD", 19.5, 20.3)
    tap_row(top, 0.7, PITCH - 0.7, 19.6, 20.2, ptap=False)
    rectangle(top, NWELL, 0, 17.3, PITCH, 21.0)
    pins["AVDD"] = "Metal1 rail, y 19.50 to 20.30"

    # IN up from the bottom edge, INB and NOFF up to their gates
    line(top, in_x, 0, n_a.head[3] - 0.03)
    label(top, METAL2_PIN, "IN", in_x - LINE / 2, 0, in_x + LINE / 2, 0.5)
    pins["IN"] = f"Metal2, x {in_x - LINE / 2:.2f} to {in_x + LINE / 2:.2f} on the bottom edge"
    line(top, inb_x, middle - 0.15, n_b.head[3] - 0.03)
    text(top, "INB", inb_x, 5.55)
    via1(top, hold.head_x - 0.095, 5.455, hold.head_x + 0.095, 5.645)
    line(top, hold.head_x, 5.35, hold.head[3] - 0.03)

    # latch and driver drains: A, B, SW and SWB
    n_a.drain_line(row, p_row + PULLUP[0])
    p_a.drain_line(row, p_row + PULLUP[0])
    n_b.drain_line(row, p_row + PULLUP[0])
    p_b.drain_line(row, p_row + PULLUP[0])
    text(top, "A", n_a.drain, 16.0)
    text(top, "B", n_b.drain, 16.0)
    for n_device, p_device, name in ((n_sw, p_sw, "SW"), (n_swb, p_swb, "SWB")):
        n_device.drain_line(row, 21.0)
        p_device.drain_line(row, 21.0)
        label(top, METAL2_PIN, name, n_device.drain - LINE / 2, 20.5, n_device.drain + LINE / 2, 21.0)
        pins[name] = f"Metal2, x {n_device.drain - LINE / 2:.2f} to {n_device.drain + LINE / 2:.2f} on the top edge"

    # A and B buses on Metal3 between the rows
    buses = {"B": (16.3, 16.6), "A": (16.9, 17.2)}
    taps = {"B": [n_b.drain], "A": [n_a.drain]}
    for n_device, p_device, net in ((n_sw, p_sw, "B"), (n_swb, p_swb, "A")):
        low, high = buses[net]
        line(top, n_device.head_x, n_device.head[1] + 0.03, high)
        line(top, p_device.head_x, low, p_device.head[3] - 0.03)
        rectangle(top, METAL2, n_device.head_x - LINE / 2, low, p_device.head_x + LINE / 2, high)
        taps[net].append(n_device.head_x)
    for p_device, net in ((p_a, "B"), (p_b, "A")):
        line(top, p_device.head_x, buses[net][0] - 0.05, p_device.head[3] - 0.03)
        taps[net].append(p_device.head_x)
    for net, (low, high) in buses.items():
        rectangle(top, METAL3, min(taps[net]) - 0.2, low, max(taps[net]) + 0.2, high)
        for x in taps[net]:
            via2(top, x - 0.095, low + 0.055, x + 0.095, high - 0.055)

    # thick oxide over the hv rows, from above the AVSS tap
    rectangle(top, THICK_OXIDE, 0, 7.1, PITCH, 21.0)

    library.write_gds(BUILD / "level_shifter.gds")
    return top, pins


def dvdd_detector():
    library = gdstk.Library("jundac", unit=1e-6, precision=1e-9)
    top = library.new_cell("dvdd_detector")
    pins = {}
    left = 1.0
    width, length = DETECTOR_PULLUP
    right = left + 2 * DIFFUSION + length

    # AVSS rail on the substrate tap
    rectangle(top, METAL1, left - 0.3, -0.6, right + 0.3, 0.1)
    label(top, METAL1_PIN, "AVSS", left - 0.3, -0.6, left + 2.0, 0.1)
    tap_row(top, left, right, -0.5, 0.0, ptap=True)
    pins["AVSS"] = "Metal1 rail along the bottom edge, y -0.60 to 0.10"

    # pull-down under the pull-up's drain, gate head to the left
    pulldown = Device(top, right - 2 * DIFFUSION - DETECTOR_PULLDOWN[1], 0.68, DETECTOR_PULLDOWN, drain_left=False)
    pulldown.strip(pulldown.source, 0.1, pulldown.bottom + 0.02)

    # pull-up, one straight finger, its gate tied to AVSS along the poly below the channel
    y = 4.0
    rectangle(top, ACTIV, left, y, right, y + width)
    for centre in (left + 0.15, right - 0.15):
        contacts(top, centre - 0.08, y + 0.07, centre + 0.08, y + width - 0.07)
    rectangle(top, GATPOLY, left + DIFFUSION, 3.45, left + DIFFUSION + length, y + width + 0.18)
    contacts(top, left + 0.8, 3.56, right - 1.6, 3.72)
    rectangle(top, METAL1, left + 0.6, 3.51, right - 1.4, 3.77)
    rectangle(top, METAL1, left + 0.6, 0.1, left + 1.0, 3.77)
    rectangle(top, PSD, left - 0.18, y - 0.40, right + 0.18, y + width + 0.40)

    # AVDD rail on the well tap, source up to it
    source = left + 0.15
    rectangle(top, METAL1, source - STRIP / 2, y + 0.02, source + STRIP / 2, 5.3)
    rectangle(top, METAL1, left - 0.3, 5.3, right + 0.3, 6.0)
    label(top, METAL1_PIN, "AVDD", left - 0.3, 5.3, left + 2.0, 6.0)
    tap_row(top, left, right, 5.4, 5.9, ptap=False)
    rectangle(top, NWELL, left - 0.7, y - 0.65, right + 0.7, 6.6)
    pins["AVDD"] = "Metal1 rail along the top edge, y 5.30 to 6.00"

    # NOFF: both drains, out on Metal2 at the right edge
    drain = right - 0.15
    rectangle(top, METAL1, drain - STRIP / 2, pulldown.bottom + 0.02, drain + STRIP / 2, y + width - 0.02)
    via1(top, drain - 0.095, 2.2, drain + 0.095, 2.4)
    rectangle(top, METAL2, drain - LINE / 2, 2.0, right + 1.0, 2.6)
    label(top, METAL2_PIN, "NOFF", right + 0.4, 2.0, right + 1.0, 2.6)
    pins["NOFF"] = f"Metal2 at the right edge, x {right + 0.4:.2f} to {right + 1.0:.2f}, y 2.00 to 2.60"

    # DVDD down to the bottom edge
    line(top, pulldown.head_x, -1.0, pulldown.head[3] - 0.03)
    label(top, METAL2_PIN, "DVDD", pulldown.head_x - LINE / 2, -1.0, pulldown.head_x + LINE / 2, -0.5)
    pins["DVDD"] = f"Metal2 on the bottom edge, x {pulldown.head_x - LINE / 2:.2f} to {pulldown.head_x + LINE / 2:.2f}"

    rectangle(top, THICK_OXIDE, left - 1.0, -1.0, right + 1.0, 7.0)

    library.write_gds(BUILD / "dvdd_detector.gds")
    return top, pins


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    for draw in (level_shifter, dvdd_detector):
        cell, pins = draw()
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{cell.name}: outline {x1 - x0:.2f} um x {y1 - y0:.2f} um, ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
        for name, place in pins.items():
            print(f"  {name:5s} {place}")


if __name__ == "__main__":
    main()
