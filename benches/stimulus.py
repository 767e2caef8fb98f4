"""Print the PWL sources that drive D[7:0] through a code sequence, or the STEP staircase.

Each bit gets its own PWL with 0.2 ns edges, so the solver sees every edge as a
breakpoint.  Usage: python3 benches/stimulus.py TIME_NS:CODE ...
The staircase of benches/model_lines.spice: python3 benches/stimulus.py --staircase 256 1000 2 0.5,0.75
The last argument lists the ramp's inner vertices as shares of the edge.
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


def staircase(steps, hold_ns, edge_ns, inner):
    # every vertex is a breakpoint that restarts the time step small
    shares = [0.0, *inner, 1.0]
    points = ["0 0"]
    for step in range(steps - 1):
        start = (step + 1) * hold_ns
        for share in shares:
            moment = start + edge_ns * share
            text = f"{moment:.0f}" if moment == round(moment) else f"{moment:.2f}"
            points.append(f"{text}n {step + share:g}")
    rows = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return "vstep STEP 0 dc 0 pwl(" + "\n+ ".join(rows) + ")"


def main(argv):
    if argv[:1] == ["--staircase"]:
        steps, hold_ns, edge_ns = int(argv[1]), float(argv[2]), float(argv[3])
        inner = [float(share) for share in argv[4].split(",")] if len(argv) > 4 else []
        print(staircase(steps, hold_ns, edge_ns, inner))
        return 0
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
