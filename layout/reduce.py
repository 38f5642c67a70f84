#!/usr/bin/env python3
"""Merges parallel MOS devices of an extracted netlist into one device each with m."""

import collections
import re
import sys


JUNCTION = ("ad", "as", "pd", "ps")


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"reduce: cannot read the number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def main():
    source, target = sys.argv[1], sys.argv[2]
    lines = open(source).read().splitlines()
    groups = collections.OrderedDict()
    kept = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "sg13_lv_" not in line:
            kept.append(line)
            continue
        drain, gate, source_net, bulk, model = fields[1:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if "m" in params:
            raise SystemExit(f"reduce: device already multiplied: {line}")
        ends = tuple(sorted((drain, source_net)))
        others = tuple(sorted((name, text) for name, text in params.items() if name not in JUNCTION))
        key = (ends, gate, bulk, model, others)
        groups.setdefault(key, []).append((drain, source_net, params))
        kept.append(key)

    written = set()
    out = []
    for entry in kept:
        if isinstance(entry, str):
            out.append(entry)
            continue
        if entry in written:
            continue
        written.add(entry)
        devices = groups[entry]
        (end_a, end_b), gate, bulk, model, others = entry
        count = len(devices)

        # Junction sums are kept, each end's sum to its own net.
        area = {end_a: 0.0, end_b: 0.0}
        perimeter = {end_a: 0.0, end_b: 0.0}
        for drain, source_net, params in devices:
            area[drain] += value(params["ad"])
            perimeter[drain] += value(params["pd"])
            area[source_net] += value(params["as"])
            perimeter[source_net] += value(params["ps"])
        if end_a == end_b:
            half_area, half_perimeter = area[end_a] / 2, perimeter[end_a] / 2
            ad = as_ = half_area
            pd = ps = half_perimeter
        else:
            ad, pd, as_, ps = area[end_a], perimeter[end_a], area[end_b], perimeter[end_b]
        name = f"Xm{len(written) - 1}"
        fixed = " ".join(f"{name}={text}" for name, text in others)
        out.append(f"{name} {end_a} {gate} {end_b} {bulk} {model} {fixed} "
                   f"ad={ad / count:.6g} pd={pd / count:.6g} as={as_ / count:.6g} ps={ps / count:.6g} m={count}")
    open(target, "w").write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
