"""Merge identical parallel MOS fingers of a Magic extraction into one instance each.

Every drawn gate finger is one device in Magic's netlist. Fingers with the same
model, terminals and size become one instance with m equal to their count and
the mean of their drawn AD, AS, PD and PS, so that the totals stay as drawn.
Every device instance is named after its model and nets (a MOS after its gate
and channel nets), so that benches can probe it whatever order Magic wrote the
devices in. Capacitor and resistor lines of the extraction pass unchanged.

usage: merge_fingers.py EXTRACTED OUT
"""
import argparse
import pathlib
import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_device(line):
    """Split an X line into (name, nets, model, params) with params in order."""
    words = line.split()
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, assignments = words[:count], words[count:]
    if len(positional) < 3 or any("=" not in word for word in assignments):
        raise NetlistError(f"cannot read device line: {line!r}")
    params = {}
    for word in assignments:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"cannot read parameter {word!r} in: {line!r}")
        params[key.lower()] = value
    return positional[0], positional[1:-1], positional[-1], params


def merge(lines):
    """Return the netlist lines with identical parallel MOS fingers merged."""
    out = []
    groups = {}
    order = []
    inside = False
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            out.append(raw.rstrip("\n"))
            continue
        lower = line.lower()
        if lower.startswith("+"):
            raise NetlistError(f"continuation lines are not expected in Magic's netlist: {line!r}")
        if lower.startswith(".subckt"):
            inside = True
            names = set()
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            for key in order:
                out.append(merged_line(groups[key], names))
            groups.clear()
            order.clear()
            inside = False
            out.append(line)
            continue
        if lower[0] in "cr":
            out.append(line)
            continue
        if lower[0] != "x":
            raise NetlistError(f"unexpected line: {line!r}")
        if not inside:
            raise NetlistError(f"device outside a subcircuit: {line!r}")
        name, nets, model, params = parse_device(line)
        if model.lower() not in MOS_MODELS:
            renamed = unique_name([model] + sorted(nets), names)
            out.append(" ".join([renamed] + line.split()[1:]))
            continue
        if len(nets) != 4:
            raise NetlistError(f"a MOS device needs four terminals: {line!r}")
        for key in JUNCTION + ("w", "l"):
            if key not in params:
                raise NetlistError(f"{name} has no {key}")
        drain, gate, source, bulk = nets
        size = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION + ("m",)))
        key = (model, gate, bulk, frozenset((drain, source)), size)
        copies = int(round(spice_number(params.get("m", "1"))))
        junction = {k: spice_number(params[k]) for k in JUNCTION}
        if key not in groups:
            groups[key] = {"nets": nets, "model": model, "params": params,
                           "copies": 0, "sums": dict.fromkeys(JUNCTION, 0.0)}
            order.append(key)
        group = groups[key]
        if drain != group["nets"][0] and drain != source:
            junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
        group["copies"] += copies
        for k in JUNCTION:
            group["sums"][k] += junction[k] * copies
    if inside:
        raise NetlistError("netlist ends inside a subcircuit")
    return out


def unique_name(words, taken):
    name = "x" + "_".join(re.sub(r"\W", "_", word) for word in words).lower()
    unique, count = name, 1
    while unique in taken:
        count += 1
        unique = f"{name}_{count}"
    taken.add(unique)
    return unique


def merged_line(group, taken):
    params = dict(group["params"])
    for k in JUNCTION:
        params[k] = f"{group['sums'][k] / group['copies']:.6g}"
    params["m"] = str(group["copies"])
    text = " ".join(f"{k}={v}" for k, v in params.items())
    drain, gate, source, _ = group["nets"]
    name = unique_name([group["model"], gate] + sorted((drain, source)), taken)
    return f"{name} {' '.join(group['nets'])} {group['model']} {text}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        lines = args.extracted.read_text().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if line[:1] in "xX")
    after = sum(1 for line in merged if line[:1] in "xX")
    header = f"* generated by tools/merge_fingers.py from {args.extracted}: {before} devices merged into {after}"
    args.out.write_text("\n".join([header] + merged) + "\n")
    print(f"{args.out}: {before} devices merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
