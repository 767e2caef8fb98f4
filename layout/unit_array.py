"""Draw the current-source unit array of jundac as build/gds/unit_array.gds."""
import itertools
import pathlib

import gdstk

from layers import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL3_PIN, METAL4, NWELL, PSD,
                    THICK_OXIDE, VIA1, VIA2, VIA3)

OUT = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / "unit_array.gds"

# unit device, sg13_hv_pmos W 5.8 um, L 4.7 um, one finger
WIDTH = 5.8
LENGTH = 4.7
DIFFUSION = 0.34
ACTIVE_X = 2 * DIFFUSION + LENGTH

# grid
SIZE = 18
PITCH_X = 10.5
PITCH_Y = 10.0
TRACK_PITCH = 0.75
TRACK_WIDTH = 0.3
FIRST_TRACK = -1.5
BUS_PITCH = 0.9
BUS_WIDTH = 0.4
BUS_TOP = -3.0

UNARY = 7
WEIGHTS = [32] * UNARY + [1, 2, 4, 8, 16]
LSB_GROUP, PAIR_GROUP = 7, 8
SPARE = "spare"
DUMMY = "dummy"

# top-right quadrant as drawn, the array centre at its lower left corner.
# A to G are the unary slots, each once in every row and column.
# X, Y and Z are the 16-, 8- and 4-unit groups, + the centre position.
QUADRANT = [
    "E F G X A B C D",
    "B C D E F G Y A",
    "G X A B C D E F",
    "D E F G Z A B C",
    "A B C D E F G X",
    "F G Y A B C D E",
    "C D E F G X A B",
    "+ A B C D E F G",
]
BINARY = {"X": 11, "Y": 10, "Z": 9}


def quadrant():
    """Return {(a, b): symbol}, with (0, 0) next to the centre."""
    cells = {}
    for b, line in enumerate(reversed(QUADRANT)):
        for a, symbol in enumerate(line.split()):
            cells[(a, b)] = symbol
    for symbol in "ABCDEFG":
        places = [place for place, value in cells.items() if value == symbol]
        assert sorted(a for a, b in places) == sorted(b for a, b in places) == list(range(8)), symbol
    return cells


def core_positions(a, b):
    """The four images of quadrant position (a, b), as core (column, row)."""
    return [(8 + a, 8 + b), (7 - a, 8 + b), (7 - a, 7 - b), (8 + a, 7 - b)]


def centre_um(column, row):
    return ((column - 7.5) * PITCH_X, (row - 7.5) * PITCH_Y)


def slot_errors(profile):
    errors = {}
    for (a, b), symbol in quadrant().items():
        if symbol in "ABCDEFG":
            errors.setdefault(symbol, 0.0)
            errors[symbol] += sum(profile(*centre_um(c, r)) for c, r in core_positions(a, b))
    return errors


def unary_order():
    """Order of the unary slots on S0..S6 that keeps the running sum of
    gradient errors small.

    The quadrant symmetry cancels every odd term of a gradient, and one unit
    per row and column makes the x^2 and y^2 terms equal for all slots, so the
    order is chosen on the first term that differs, x^2 y^2.
    """
    half = 7.5 * max(PITCH_X, PITCH_Y)
    errors = slot_errors(lambda x, y: (x * y / half ** 2) ** 2)
    mean = sum(errors.values()) / len(errors)
    best = None
    for order in itertools.permutations(sorted(errors)):
        running, worst = 0.0, 0.0
        for slot in order:
            running += errors[slot] - mean
            worst = max(worst, abs(running))
        if best is None or worst < best[0] - 1e-12:
            best = (worst, order)
    return "".join(best[1])


def placement():
    """Return {(column, row): group number, SPARE or DUMMY} on the 18 x 18 grid."""
    group_of_symbol = dict(BINARY)
    group_of_symbol.update({slot: group for group, slot in enumerate(unary_order())})
    table = {}
    for (a, b), symbol in quadrant().items():
        if symbol == "+":
            continue
        for column, row in core_positions(a, b):
            table[(column + 1, row + 1)] = group_of_symbol[symbol]

    # centre: the pair on one diagonal, LSB and spare on the other
    table[(8 + 1, 8 + 1)] = PAIR_GROUP
    table[(7 + 1, 7 + 1)] = PAIR_GROUP
    table[(7 + 1, 8 + 1)] = LSB_GROUP
    table[(8 + 1, 7 + 1)] = SPARE

    for column, row in itertools.product(range(SIZE), repeat=2):
        table.setdefault((column, row), DUMMY)
    return table


def report(table):
    centre_x = (SIZE - 1) / 2 * PITCH_X
    centre_y = (SIZE - 1) / 2 * PITCH_Y
    units = {group: [] for group in range(len(WEIGHTS))}
    for (column, row), group in table.items():
        if isinstance(group, int):
            units[group].append((column * PITCH_X - centre_x, row * PITCH_Y - centre_y))

    print(f"unary slots on S0..S6: {' '.join(unary_order())}")
    print("group  units  centroid x (um)  centroid y (um)")
    for group, positions in units.items():
        assert len(positions) == WEIGHTS[group], (group, len(positions))
        x = sum(p[0] for p in positions) / len(positions)
        y = sum(p[1] for p in positions) / len(positions)
        print(f"S{group:<5d} {len(positions):5d}  {x:15.3f}  {y:15.3f}")

    for axis in (0, 1):
        current = [sum(1 + 1e-4 * p[axis] for p in units[group]) for group in range(len(WEIGHTS))]
        outputs = []
        for code in range(256):
            msbs, lsbs = code >> 5, code & 31
            total = sum(current[group] for group in range(msbs))
            total += sum(current[UNARY + bit] for bit in range(5) if lsbs >> bit & 1)
            outputs.append(total)
        lsb = outputs[-1] / 255
        inl = max(abs(outputs[code] / lsb - code) for code in range(256))
        print(f"largest |INL| for 1 % per 100 um in {'xy'[axis]}: {inl:.5f} LSB")


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin):
    """Fill a rectangle with square cuts, centred, at least margin inside."""
    pitch = size + space
    count_x = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-9))
    count_y = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-9))
    start_x = snap((x0 + x1 - count_x * pitch + space) / 2)
    start_y = snap((y0 + y1 - count_y * pitch + space) / 2)
    for i, j in itertools.product(range(count_x), range(count_y)):
        x, y = start_x + i * pitch, start_y + j * pitch
        rectangle(cell, layer, x, y, x + size, y + size)


def snap(value, grid=0.005):
    return round(value / grid) * grid


def contacts(cell, x0, y0, x1, y1):
    cuts(cell, CONT, x0, y0, x1, y1, 0.16, 0.18, 0.0)


def via(cell, layer, x0, y0, x1, y1):
    cuts(cell, layer, x0, y0, x1, y1, 0.19, 0.22, 0.05)


def unit_cell(name, tied):
    """One sg13_hv_pmos with its gate pad above. A tied unit has gate and drain at AVDD."""
    cell = gdstk.Cell(name)
    rectangle(cell, ACTIV, 0, 0, ACTIVE_X, WIDTH)
    rectangle(cell, PSD, -0.18, -0.4, ACTIVE_X + 0.18, WIDTH + 0.4)
    rectangle(cell, GATPOLY, DIFFUSION, -0.18, DIFFUSION + LENGTH, WIDTH + 1.1)

    # source and drain strips
    for x in (0.07, ACTIVE_X - 0.23):
        contacts(cell, x, 0.07, x + 0.16, WIDTH - 0.07)
    pad_top = WIDTH + 1.05
    rectangle(cell, METAL1, -0.07, -1.55, 0.23, pad_top if tied else WIDTH)
    rectangle(cell, METAL1, ACTIVE_X - 0.25, -1.55 if tied else 0, ACTIVE_X + 0.05, pad_top if tied else WIDTH)

    # gate contacts
    contacts(cell, DIFFUSION + 0.15, WIDTH + 0.65, DIFFUSION + LENGTH - 0.15, WIDTH + 0.81)
    if tied:
        rectangle(cell, METAL1, -0.07, WIDTH + 0.55, ACTIVE_X + 0.05, pad_top)
    else:
        rectangle(cell, METAL1, DIFFUSION + 0.1, WIDTH + 0.55, DIFFUSION + LENGTH - 0.1, pad_top)
        via(cell, VIA1, DIFFUSION + 0.1, WIDTH + 0.55, DIFFUSION + LENGTH - 0.1, pad_top)
        via(cell, VIA1, ACTIVE_X - 0.25, WIDTH / 2 - 0.15, ACTIVE_X + 0.05, WIDTH / 2 + 0.15)
    return cell


def track_x(column, group):
    return column * PITCH_X + FIRST_TRACK + group * TRACK_PITCH


def bus_y(group):
    return BUS_TOP - group * BUS_PITCH


def draw(table):
    library = gdstk.Library("jundac", unit=1e-6, precision=1e-9)
    top = library.new_cell("unit_array")
    source = unit_cell("unit", tied=False)
    dummy = unit_cell("unit_dummy", tied=True)
    library.add(source, dummy)

    left = -5.5
    right = (SIZE - 1) * PITCH_X + ACTIVE_X + 5.5
    array_left = -2.3
    array_right = (SIZE - 1) * PITCH_X + ACTIVE_X + 2.3
    top_y = (SIZE - 1) * PITCH_Y + WIDTH + 1.2
    line_tops = {}

    for (column, row), group in sorted(table.items()):
        x, y = column * PITCH_X, row * PITCH_Y
        drawn = source if isinstance(group, int) else dummy
        top.add(gdstk.Reference(drawn, (x, y)))
        if not isinstance(group, int):
            continue

        # drain stub to the group line
        line = track_x(column, group)
        stub_y = y + WIDTH / 2
        # a stub right under its line is kept 0.6 um long for the minimum area (M2.d)
        stub_left = min(x + ACTIVE_X - 0.25, line)
        stub_right = max(x + ACTIVE_X + 0.05, line + TRACK_WIDTH, stub_left + 0.6)
        rectangle(top, METAL2, stub_left, stub_y - 0.15, stub_right, stub_y + 0.15)
        via(top, VIA2, line, stub_y - 0.15, line + TRACK_WIDTH, stub_y + 0.15)
        line_tops[(column, group)] = max(stub_y, line_tops.get((column, group), stub_y))

    # rows: n-well taps, AVDD and VBP rails
    for row in range(SIZE):
        y = row * PITCH_Y
        rectangle(top, ACTIV, array_left, y - 1.5, array_right, y - 0.9)
        contacts(top, array_left + 0.1, y - 1.43, array_right - 0.1, y - 0.97)
        rectangle(top, METAL1, array_left, y - 1.55, array_right, y - 0.85)
        rectangle(top, METAL2, left + 2.0, y - 1.6, right - 2.0, y - 0.8)
        via(top, VIA1, array_left, y - 1.55, array_right, y - 0.85)
        rectangle(top, METAL2, left, y + WIDTH + 0.4, right, y + WIDTH + 1.2)

    # spines on both sides
    bottom_y = -1.6
    for x0 in (left + 2.0, right - 3.0):
        rectangle(top, METAL3, x0, bottom_y, x0 + 1.0, top_y)
        for row in range(SIZE):
            via(top, VIA2, x0, row * PITCH_Y - 1.6, x0 + 1.0, row * PITCH_Y - 0.8)
    for x0 in (left, right - 1.0):
        rectangle(top, METAL3, x0, bottom_y, x0 + 1.0, top_y)
        for row in range(SIZE):
            via(top, VIA2, x0, row * PITCH_Y + WIDTH + 0.4, x0 + 1.0, row * PITCH_Y + WIDTH + 1.2)

    # group lines down to their buses, one port per group at the bottom edge
    edge_y = bus_y(len(WEIGHTS) - 1) - 1.5
    port_columns = {}
    for column, group in line_tops:
        best = port_columns.get(group, column)
        if abs(column - 3 - group) <= abs(best - 3 - group):
            port_columns[group] = column
    reach = {}
    for (column, group), line_top in line_tops.items():
        bottom = edge_y if port_columns[group] == column else bus_y(group) - BUS_WIDTH / 2
        line = track_x(column, group)
        rectangle(top, METAL3, line, bottom, line + TRACK_WIDTH, line_top + 0.15)
        via(top, VIA3, line, bus_y(group) - BUS_WIDTH / 2, line + TRACK_WIDTH, bus_y(group) + BUS_WIDTH / 2)
        reach.setdefault(group, []).append(line)
    for group, lines in reach.items():
        rectangle(top, METAL4, min(lines), bus_y(group) - BUS_WIDTH / 2,
                  max(max(lines) + TRACK_WIDTH, min(lines) + 0.6), bus_y(group) + BUS_WIDTH / 2)

    # one n-well and thick oxide over everything
    rectangle(top, NWELL, array_left - 1.0, -2.6, array_right + 1.0, top_y + 0.5)
    rectangle(top, THICK_OXIDE, array_left - 1.0, -2.6, array_right + 1.0, top_y + 0.5)

    # ports
    def port(name, x0, y0, x1, y1):
        rectangle(top, METAL3_PIN, x0, y0, x1, y1)
        top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=METAL3_PIN[0], texttype=METAL3_PIN[1]))

    for group in range(len(WEIGHTS)):
        line = track_x(port_columns[group], group)
        port(f"S{group}", line, edge_y, line + TRACK_WIDTH, edge_y + 0.5)
    port("AVDD", left + 2.0, bottom_y, left + 3.0, bottom_y + 1.0)
    port("VBP", left, bottom_y, left + 1.0, bottom_y + 1.0)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"outline {x1 - x0:.1f} um x {y1 - y0:.1f} um")


def main():
    table = placement()
    report(table)
    draw(table)


if __name__ == "__main__":
    main()
