"""Join the fingers of each transistor in Magic's flat extraction of the switch core.

Magic writes every gate finger as its own device. This writes the same netlist with the parallel fingers of each
transistor as one device (W summed, nf the finger count, junction areas and perimeters summed on their own
terminals), which simulates in about half the time. Every other line, the capacitors included, is kept as it is.

    python3 layout/merge_fingers.py build/extracted/switch_core.spice build/switch_core.extracted.spice
"""
import argparse
import re
import sys
from collections import OrderedDict

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.IGNORECASE)
SIZES = ("w", "l", "ad", "as", "pd", "ps")


def parse(params):
    values = {}
    for item in params.split():
        key, _, value = item.partition("=")
        values[key.lower()] = value
    missing = [key for key in SIZES if key not in values]
    if missing:
        raise ValueError(f"device without {', '.join(missing)}: {params}")
    unknown = set(values) - set(SIZES)
    if unknown:
        raise ValueError(f"device with parameters this script does not merge: {', '.join(sorted(unknown))}")
    return {key: float(values[key]) for key in SIZES}


def merge(lines):
    out = []
    groups = OrderedDict()
    for line in lines:
        match = DEVICE.match(line.strip())
        if not match:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, body, model, params = match.groups()
        sizes = parse(params)

        # drain and source in a fixed order, with their areas and perimeters
        if drain > source:
            drain, source = source, drain
            sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
            sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
        key = (drain, gate, source, body, model, sizes["w"], sizes["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for term in ("ad", "as", "pd", "ps"):
            group[term] += sizes[term]

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        drain, gate, source, body, model, width, length = item
        group = groups[item]
        text.append(
            f"{group['name']} {drain} {gate} {source} {body} {model} w={width * group['count']:.6g} l={length:.6g} "
            f"nf={group['count']} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}"
        )
    return text, sum(group["count"] for group in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args()
    with open(args.extracted) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{args.extracted}: no .subckt")
    text, fingers, devices = merge(lines)
    if devices == 0:
        sys.exit(f"{args.extracted}: no transistor found")
    with open(args.merged, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"{fingers} fingers joined into {devices} transistors")


if __name__ == "__main__":
    main()
