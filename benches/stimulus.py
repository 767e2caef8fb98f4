"""Print the PWL sources that drive D[7:0] through a code sequence.

Each bit gets its own PWL with 0.2 ns edges, so the solver sees every edge as a
breakpoint.  Usage: python3 benches/stimulus.py TIME_NS:CODE ...
"""
import sys

EDGE_NS = 0.2


def bit_sources(events):
    lines = []
    for bit in range(8):
        level = (events[0][1] >> bit) & 1
        points = [f"0 {{{level}*dvdd}}"]
        for time_ns, code in events[1:]:
            new = (code >> bit) & 1
            if new != level:
                points.append(f"{time_ns:g}n {{{level}*dvdd}}")
                points.append(f"{time_ns + EDGE_NS:g}n {{{new}*dvdd}}")
                level = new
        rows = [" ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
        lines.append(f"vd{bit} DS{bit} 0 pwl(" + "\n+ ".join(rows) + ")")
        lines.append(f"rd{bit} DS{bit} D{bit} 200")
        lines.append(f"cd{bit} D{bit} 0 500f")
    return "\n".join(lines)


def main(argv):
    events = []
    for item in argv:
        time_ns, code = item.split(":")
        events.append((float(time_ns), int(code)))
    if not events or events[0][0] != 0:
        raise SystemExit("the first event must be at time 0")
    print(bit_sources(events))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
