#!/usr/bin/env python3
"""Writes the results tables of README.md from the last signoff runs of signoff/rinft.toml and
signoff/tic.toml.

Usage: doc/results.py [BUILD/signoff], by default this clone's build folder.
"""

import argparse
import csv
import datetime
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
CONFIGURATIONS = [("rinft", "Whole IP, `signoff/rinft.toml`"), ("tic", "Drawn comparator, `signoff/tic.toml`")]
NETLISTS = {"layout": "extracted layout"}
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
SOURCES = {"model": "model", "logic": "logic in the model", "reset": "logic in Icarus"}


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) if parts else "printed"


def worst(spec, values):
    """The value that sits nearest its limit, with its corner."""
    if not values:
        return None
    if "max" in spec:
        return max(values, key=lambda item: item[1])
    if "min" in spec:
        return min(values, key=lambda item: item[1])
    return values[0]


def pending_rows():
    rows = {}
    path = ROOT / "signoff" / "pending"
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def configuration(name):
    """The rows and the cells with an extracted netlist of a configuration, from every file that it
    includes: the locked limits and the project's own parts."""
    top = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    specs, extracted, benches = [], {}, {}
    for path in includes:
        part = tomllib.loads((ROOT / path).read_text())
        specs += part.get("spec", [])
        for cell in part.get("cell", []):
            if "extracted" in cell:
                extracted[cell["name"]] = cell.get("bench")
        for bench in part.get("bench", []):
            cells = bench.get("cell", [])
            benches[bench["name"]] = [cells] if isinstance(cells, str) else cells
    return specs, extracted, benches


def source_text(bench, netlist, extracted, benches):
    """Where a transistor figure comes from. signoff names a bench's netlist schematic unless every
    cell in it is extracted, so the cells that are extracted in a bench that holds them are named."""
    text = "transistors, " + NETLISTS.get(netlist, netlist)
    held = sorted(cell for cell, judged_by in extracted.items()
                  if judged_by == bench or cell in benches.get(bench, []))
    if netlist == "schematic" and held:
        text += ", " + " and ".join(held) + " extracted"
    return text


def table(run, name, heading, pending):
    report = run / "report.json"
    values_path = run / "spec" / "values.csv"
    if not report.exists() or not values_path.exists():
        sys.exit(f"results: run 'signoff run signoff/{name}.toml' first; {run} holds no report")
    verdict = json.loads(report.read_text()).get("verdict", "unknown")
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    run_name = f"signoff run {stamp:%Y-%m-%d %H:%M} UTC"

    specs, extracted, benches = configuration(name)
    measured = {}
    with values_path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                measured.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["netlist"]))
            except ValueError:
                continue

    lines = [f"{heading}, from the {run_name} (verdict: {verdict}).", "",
             "| Row | Figure | Limit | Worst | Unit | Where | Source | Run | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        row = spec["name"]
        bench = spec["figure"].split(".")[0]
        found = worst(spec, measured.get(row, []))
        key = f"{name}:spec:{row}"
        if found is None:
            value, where, source = "", "", ""
        else:
            where, number, netlist = found
            value = f"{number:.4g}"
            source = SOURCES.get(bench) or source_text(bench, netlist, extracted, benches)
        if key in pending:
            status = "pending: " + re.sub(r"\s+", " ", pending[key])
        elif spec.get("stretch"):
            status = "stretch, printed"
        elif found is None:
            status = "not measured"
        elif ("max" in spec and found[1] > spec["max"]) or ("min" in spec and found[1] < spec["min"]):
            status = "not met"
        else:
            status = "met"
        lines.append(f"| {row} | `{spec['figure']}` | {limit_text(spec)} | {value} | {spec.get('unit', '')} | "
                     f"{where} | {source} | {run_name + ', bench ' + bench if found else ''} | {status} |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="?", default=str(RUNS), help="another clone's build/signoff")
    parser.add_argument("--made-by", default="", help="the run that made them, such as .ci/run on a clean clone")
    args = parser.parse_args()
    runs = pathlib.Path(args.runs)
    pending = pending_rows()
    lines = [BEGIN, "",
             "Generated by `doc/results.py` from the signoff runs of both configurations"
             + (f", {args.made_by}" if args.made_by else "") + ". Worst is the "
             "figure nearest its limit over the corners and samples that were run, a row that has no "
             "figure at some corner is not measured, and the source says whether the figure comes from "
             "the model, the schematic or the extracted layout of the blocks that its bench holds.", ""]
    for name, heading in CONFIGURATIONS:
        lines += table(runs / name, name, heading, pending) + [""]
    lines += [END]

    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("results: README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + "\n".join(lines) + tail)
    print(f"results: README.md tables written from the runs in {runs}")


if __name__ == "__main__":
    main()
