#!/usr/bin/env python3
"""Draws the lock transient of the closed loop: T1 - T0 per reference cycle and the tuning codes."""

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_PS = 8.0


def read_listing(path):
    """Rows of `rinft_meas t1t0 --columns medium,fine,...` as dictionaries."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        sys.exit(f"plot_lock: {path} has no header line")
    names = lines[0][1:].split()
    for needed in ("time_ns", "t1t0_ps", "medium", "fine"):
        if needed not in names:
            sys.exit(f"plot_lock: {path} has no column {needed}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            sys.exit(f"plot_lock: {path}:{number}: expected {len(names)} fields")
        try:
            rows.append({name: float(word) for name, word in zip(names, words)})
        except ValueError:
            sys.exit(f"plot_lock: {path}:{number}: not a number")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("listing", help="closed/t1t0.txt of a loop run")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", default="Closed loop on transistors")
    args = parser.parse_args()

    rows = read_listing(args.listing)
    counted = [row for row in rows if not math.isnan(row["t1t0_ps"])]
    if len(counted) < 2:
        sys.exit("plot_lock: fewer than two reference cycles with a right count")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})

    # T1 - T0
    span = max(20.0, min(100.0, max(abs(row["t1t0_ps"]) for row in counted)))
    upper.plot([row["time_ns"] for row in counted], [row["t1t0_ps"] for row in counted],
               marker=".", markersize=4, linewidth=0.8, color="tab:blue")
    for limit in (LIMIT_PS, -LIMIT_PS):
        upper.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylim(-span * 1.05, span * 1.05)
    upper.set_ylabel("T1 - T0 (ps)")
    upper.set_title(args.title, fontsize=10)
    upper.grid(True, linewidth=0.3)

    # CODES
    times = [row["time_ns"] for row in rows]
    lower.step(times, [row["medium"] for row in rows], where="post", color="tab:green", label="medium")
    lower.set_ylabel("medium code", color="tab:green")
    lower.set_xlabel("time (ns)")
    lower.grid(True, linewidth=0.3)
    fine_axis = lower.twinx()
    fine_axis.step(times, [row["fine"] for row in rows], where="post", color="tab:orange", label="fine")
    fine_axis.set_ylabel("fine code", color="tab:orange")

    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
