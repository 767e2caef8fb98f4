"""Place the drawn blocks of jundac, outline the others and draw the discharge buses."""
import math
import pathlib
import sys

import gdstk

from layers import METAL5, METAL5_PIN, TOPMETAL1, TOPMETAL2, TOPMETAL2_PIN, TOPVIA1, TOPVIA2

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
OUT = GDS / "jundac.gds"
BOUNDARY = (189, 0)
MACRO = (438.0, 445.0)

# lower left corner of each drawn block's bounding box (um). The clamp sits
# higher than the pad network, so that its AVDD strap lies under the AVDD bar
# and its TopMetal1 capacitor plates stay clear of the AVSS riser.
DRAWN = {
    "pad_network": (230.0, 40.0),
    "esd_clamp": (10.0, 70.0),
    "unit_array": (230.0, 240.0),
}

# blocks not drawn yet: x, y, width, height (um)
OUTLINES = {
    "cascode_switches": (230.0, 175.0, 195.0, 55.0),
    "bias_mirror": (120.0, 240.0, 100.0, 192.0),
    "jundac_logic": (10.0, 240.0, 100.0, 100.0),
}

# Bus bars on TopMetal2, each over its net's straps in the pad network: from,
# to, and how far the bar reaches beyond those straps below and above (um).
# AVSS runs down to the macro's edge.
BARS = {
    "AVSS": (0.0, "pad_network", 50.0, -1.5),
    "PAD": ("pad_network", MACRO[0], -1.5, -1.5),
    "AVDD": (0.0, "pad_network", -1.5, 10.0),
}
PINS = {"AVDD": "left", "AVSS": "left", "PAD": "right"}
PIN_LENGTH = 10.0

# TopMetal1 from every block strap to its bar: (block, net, x window as
# fractions, highest TopMetal1 in the block's own coordinates). The clamp's
# capacitor plates take TopMetal1 from 81.9 um up.
TAPS = [
    ("esd_clamp", "AVSS", (0.0, 0.5), 80.2),
    ("esd_clamp", "AVDD", (0.5, 1.0), 80.2),
    ("pad_network", "AVSS", (0.0, 1.0), None),
    ("pad_network", "PAD", (0.0, 1.0), None),
    ("pad_network", "AVDD", (0.0, 1.0), None),
]

# Metal wider than 30 um needs slits, so every bar and tap is a set of strips
STRIP = 29.0
STRIP_SPACE = 5.0
INSET = 1.0
GRID = 0.005

# kit rules for the top vias (um)
TV1_SIZE, TV1_SPACE, TV1_ENCLOSURE = 0.42, 0.42, 0.42
TV2_SIZE, TV2_SPACE, TV2_ENCLOSURE = 0.9, 1.06, 0.5

# sheet (ohm/sq) and cut (ohm) resistances of the kit's Magic extraction rules
TYPICAL = {"TopMetal1": 0.018, "TopMetal2": 0.011, "TopVia1": 2.2, "TopVia2": 1.1}
HIGH = {"TopMetal1": 0.021, "TopMetal2": 0.015, "TopVia1": 4.0, "TopVia2": 2.2}

# bus segments of cells/jundac.spice with their budgets (ohm)
SEGMENTS = [
    ("xbusvdd", "AVDD pin to AVDD_CL", [("pin", "AVDD"), ("tap", "esd_clamp", "AVDD")], None),
    ("xbusvpd", "AVDD_CL to AVDD_PD", [("tap", "esd_clamp", "AVDD"), ("tap", "pad_network", "AVDD")], 0.10),
    ("xbusscl", "AVSS_CL to AVSS pin", [("tap", "esd_clamp", "AVSS"), ("pin", "AVSS")], 0.10),
    ("xbusspd", "AVSS_PD to AVSS pin", [("tap", "pad_network", "AVSS"), ("pin", "AVSS")], 0.10),
    ("xbuspad", "PAD pin to PAD_D", [("pin", "PAD"), ("tap", "pad_network", "PAD")], 0.05),
]


def grid(value):
    return round(value / GRID) * GRID


def rectangle(cell, layer, box):
    box = [grid(value) for value in box]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))


def strips(low, high):
    """Split low..high into the fewest equal strips of at most STRIP um."""
    count = math.ceil((high - low + STRIP_SPACE) / (STRIP + STRIP_SPACE))
    width = (high - low - (count - 1) * STRIP_SPACE) / count
    edges = [(low + index * (width + STRIP_SPACE), low + index * (width + STRIP_SPACE) + width) for index in range(count)]
    return [(math.ceil(a / GRID) * GRID, math.floor(b / GRID) * GRID) for a, b in edges]


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[2] > box[0] and box[3] > box[1] else None


CUTS = {}
BLOCK_BOTTOM = {}


def via_array(cell, layer, box, size, space, enclosure):
    """Fill box, less the enclosure, with cuts at the minimum pitch; return the count."""
    x0, y0, x1, y1 = box[0] + enclosure, box[1] + enclosure, box[2] - enclosure, box[3] - enclosure
    if x1 - x0 < size or y1 - y0 < size:
        return 0
    pitch = size + space
    columns = int((x1 - x0 - size) // pitch) + 1
    rows = int((y1 - y0 - size) // pitch) + 1
    left = grid(x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2)
    bottom = grid(y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2)
    if left + (columns - 1) * pitch + size > x1 + GRID / 2:
        columns -= 1
    if bottom + (rows - 1) * pitch + size > y1 + GRID / 2:
        rows -= 1
    if layer not in CUTS:
        CUTS[layer] = gdstk.Cell(f"jundac_cut_{layer[0]}")
        CUTS[layer].add(gdstk.rectangle((0, 0), (size, size), layer=layer[0], datatype=layer[1]))
    cell.add(gdstk.Reference(CUTS[layer], (left, bottom), columns=columns, rows=rows, spacing=(pitch, pitch)))
    return columns * rows


def place(library, macro, name, origin):
    """Place a drawn block; return its box and its labelled Metal5 straps by net."""
    path = GDS / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"jundac: {path} is missing, run make layout first")
    block = gdstk.read_gds(str(path))
    top = block.top_level()[0]
    (left, bottom), (right, upper) = top.bounding_box()
    dx, dy = origin[0] - left, origin[1] - bottom
    BLOCK_BOTTOM[name] = bottom
    for cell in block.cells:
        library.add(cell)
    macro.add(gdstk.Reference(top, (dx, dy)))

    straps = {}
    metal5 = [polygon for polygon in top.get_polygons() if (polygon.layer, polygon.datatype) == METAL5]
    for label in top.labels:
        if (label.layer, label.texttype) != METAL5_PIN:
            continue
        hits = [polygon for polygon in metal5 if polygon.contain(label.origin)]
        if len(hits) != 1:
            raise SystemExit(f"jundac: label {label.text} of {name} lies on {len(hits)} Metal5 shapes")
        (x0, y0), (x1, y1) = hits[0].bounding_box()
        straps.setdefault(label.text, []).append((x0 + dx, y0 + dy, x1 + dx, y1 + dy))
    return (origin[0], origin[1], origin[0] + right - left, origin[1] + upper - bottom), straps


def check_overlaps(boxes):
    names = list(boxes)
    for index, first in enumerate(names):
        a = boxes[first]
        if a[0] < 0 or a[1] < 0 or a[2] > MACRO[0] or a[3] > MACRO[1]:
            raise SystemExit(f"jundac: {first} {a} leaves the macro")
        for second in names[index + 1:]:
            if overlap(a, boxes[second]):
                raise SystemExit(f"jundac: {first} {a} overlaps {second} {boxes[second]}")


def draw_bars(macro, boxes, straps):
    bars = {}
    for net, (start, end, below, above) in BARS.items():
        low = min(strap[1] for strap in straps["pad_network"][net]) - below
        high = max(strap[3] for strap in straps["pad_network"][net]) + above
        x0 = boxes[start][0] if isinstance(start, str) else start
        x1 = boxes[end][2] if isinstance(end, str) else end
        bars[net] = [(x0, y0, x1, y1) for y0, y1 in strips(max(0.0, low), high)]
        for box in bars[net]:
            rectangle(macro, TOPMETAL2, box)
    names = list(bars)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            for a in bars[first]:
                for b in bars[second]:
                    if overlap((a[0] - STRIP_SPACE, a[1] - STRIP_SPACE, a[2] + STRIP_SPACE, a[3] + STRIP_SPACE), b):
                        raise SystemExit(f"jundac: bars {first} and {second} are closer than {STRIP_SPACE} um")
    return bars


def draw_pins(macro, bars):
    # a TopMetal2 end cap joins the strips of a bar under its pin
    pins = {}
    for net, side in PINS.items():
        x0 = bars[net][0][0] if side == "left" else bars[net][0][2] - PIN_LENGTH
        pin = (x0, bars[net][0][1], x0 + PIN_LENGTH, bars[net][-1][3])
        rectangle(macro, TOPMETAL2, pin)
        rectangle(macro, TOPMETAL2_PIN, pin)
        macro.add(gdstk.Label(net, ((pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2),
                              layer=TOPMETAL2_PIN[0], texttype=TOPMETAL2_PIN[1]))
        pins[net] = pin
    return pins


def draw_taps(macro, boxes, straps, bars):
    taps = {}
    for block, net, (low, high), ceiling in TAPS:
        landing = straps[block][net]
        left = min(strap[0] for strap in landing)
        right = max(strap[2] for strap in landing)
        x0, x1 = left + low * (right - left) + INSET, left + high * (right - left) - INSET
        bottom = min([strap[1] + INSET for strap in landing] + [bar[1] for bar in bars[net]])
        top = max([strap[3] - INSET for strap in landing] + [bar[3] for bar in bars[net]])
        if ceiling is not None:
            top = min(top, boxes[block][1] - BLOCK_BOTTOM[block] + ceiling)
        tap = {"strips": [], "topvia1": 0, "topvia2": 0, "x": (x0, x1)}
        for left_edge, right_edge in strips(x0, x1):
            metal = (left_edge, bottom, right_edge, top)
            rectangle(macro, TOPMETAL1, metal)
            tap["strips"].append(metal)
            for strap in landing:
                tap["topvia1"] += via_array(macro, TOPVIA1, overlap(metal, strap), TV1_SIZE, TV1_SPACE, TV1_ENCLOSURE)
            for bar in bars[net]:
                tap["topvia2"] += via_array(macro, TOPVIA2, overlap(metal, bar), TV2_SIZE, TV2_SPACE, TV2_ENCLOSURE)
        if not tap["topvia1"] or not tap["topvia2"]:
            raise SystemExit(f"jundac: the {net} tap of {block} has no room for its vias")
        strap_middle = sum((strap[1] + strap[3]) / 2 for strap in landing) / len(landing)
        reached = [bar for bar in bars[net] if overlap(bar, (x0, bottom, x1, top))]
        bar_middle = sum((bar[1] + bar[3]) / 2 for bar in reached) / len(reached)
        tap["rise"] = abs(bar_middle - strap_middle)
        taps[(block, net)] = tap
    return taps


def width(boxes, axis):
    return sum(box[axis + 2] - box[axis] for box in boxes)


def resistance(path, bars, pins, taps, sheet):
    """Series resistance of one segment along its bar, with each tap's vias and riser.

    A tap draws its current evenly along its length, which counts as a third
    of that length on the bar; a pin is a point at its centre. The riser runs
    from the middle of the straps to the middle of the bar.
    """
    total = 0.0
    spans = []
    net = None
    for step in path:
        if step[0] == "pin":
            net = step[1]
            middle = (pins[net][0] + pins[net][2]) / 2
            spans.append((middle, middle))
            continue
        tap = taps[(step[1], step[2])]
        net = step[2]
        total += sheet["TopVia1"] / tap["topvia1"] + sheet["TopVia2"] / tap["topvia2"]
        total += sheet["TopMetal1"] * tap["rise"] / width(tap["strips"], 0)
        spans.append(tap["x"])
    (a0, a1), (b0, b1) = sorted(spans)
    length = max(0.0, b0 - a1) + (a1 - a0) / 3 + (b1 - b0) / 3
    return total + sheet["TopMetal2"] * length / width(bars[net], 1)


def report(bars, pins, taps):
    print("| Tap | TopMetal1 strips | Width (um) | TopVia1 cuts | TopVia2 cuts |")
    print("|---|---|---|---|---|")
    for (block, net), tap in taps.items():
        print(f"| {block} {net} | {len(tap['strips'])} | {width(tap['strips'], 0):.1f} "
              f"| {tap['topvia1']} | {tap['topvia2']} |")
    print()
    print("| Bar | TopMetal2 strips | Width (um) | Length (um) |")
    print("|---|---|---|---|")
    for net, boxes in bars.items():
        print(f"| {net} | {len(boxes)} | {width(boxes, 1):.1f} | {boxes[0][2] - boxes[0][0]:.1f} |")
    print()
    print("| Segment | Netlist | Typical (ohm) | High (ohm) | Budget (ohm) |")
    print("|---|---|---|---|---|")
    missed = []
    for instance, name, path, budget in SEGMENTS:
        typical = resistance(path, bars, pins, taps, TYPICAL)
        high = resistance(path, bars, pins, taps, HIGH)
        limit = "none" if budget is None else f"{budget:.2f}"
        print(f"| {name} | {instance} r={typical:.4f} | {typical:.4f} | {high:.4f} | {limit} |")
        if budget is not None and high > budget:
            missed.append(name)
    if missed:
        print(f"jundac: over budget at the high corner: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


def main():
    library = gdstk.Library("jundac")
    macro = gdstk.Cell("jundac")
    library.add(macro)

    boxes = {}
    straps = {}
    for name, origin in DRAWN.items():
        boxes[name], straps[name] = place(library, macro, name, origin)

    # outlines of the blocks not drawn yet
    for name, (x, y, wide, tall) in OUTLINES.items():
        rectangle(macro, BOUNDARY, (x, y, x + wide, y + tall))
        macro.add(gdstk.Label(name, (x + wide / 2, y + tall / 2), layer=BOUNDARY[0], texttype=1))
        boxes[name] = (x, y, x + wide, y + tall)
    check_overlaps(boxes)
    rectangle(macro, BOUNDARY, (0, 0, *MACRO))

    bars = draw_bars(macro, boxes, straps)
    pins = draw_pins(macro, bars)
    taps = draw_taps(macro, boxes, straps, bars)
    for cell in CUTS.values():
        library.add(cell)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    print(f"{OUT.relative_to(ROOT)}: macro {MACRO[0]:.1f} um by {MACRO[1]:.1f} um")
    print()
    return report(bars, pins, taps)


if __name__ == "__main__":
    sys.exit(main())
