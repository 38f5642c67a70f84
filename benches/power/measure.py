"""Supply currents by block from the power deck's wrdata file, and the table against the plan."""

import math
import pathlib

# PLAN'S POWER TABLE
# Rows of the power budget in the architecture note (Budgets), in mW, with the blocks each covers.
# The note puts no DAC and no converter supply on vcc in a row of its own; the DACs are counted
# with the bias they feed, and every supply of a converter with the converters.
PLAN = [
    ("ring, four stages at 1.5 mA", 15.0, ["ring cores"]),
    ("phase taps", 3.0, ["phase taps"]),
    ("prescaler", 8.8, ["presc45"]),
    ("edge_sel", 6.0, ["edge_sel"]),
    ("outbuf", 6.3, ["outbuf"]),
    ("refrx and bias", 3.0, ["refrx", "bias", "dac_medium", "dac_fine"]),
    ("converters, counters, DCDL, logic (vdd)", 3.6,
     ["cml2cmos", "cmos2cml", "counter", "div2", "dcdl", "bbpd", "cap_bank"]),
]
PLAN_TOTAL_MW = 45.7
SUPPLIES = ("vcc", "vdd")
KCL_TOLERANCE = 1e-4          # relative, between a supply and the ammeters that share it


class MeasureError(Exception):
    pass


# WAVEFORM

def read_wave(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"no waveform {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two time points")
    names = lines[0].split()
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the first line is not a header of distinct names from time")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def average(time, values, start, stop):
    """Mean of a piecewise-linear signal over [start, stop]."""
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data "
                           f"({time[0]:g} to {time[-1]:g} s)")

    def at(moment):
        for index in range(1, len(time)):
            if time[index] >= moment:
                span = time[index] - time[index - 1]
                if span == 0:
                    return values[index]
                share = (moment - time[index - 1]) / span
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, at(stop)))
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2
               for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def mean_period(time, values, start, stop):
    """Mean period between the first and last rising zero crossings inside [start, stop]."""
    crossings = []
    for index in range(1, len(time)):
        if not start <= time[index] <= stop:
            continue
        before, after = values[index - 1], values[index]
        if before < 0 <= after:
            share = -before / (after - before)
            crossings.append(time[index - 1] + share * (time[index] - time[index - 1]))
    if len(crossings) < 3:
        raise MeasureError(f"{len(crossings)} rising crossings from {start:g} to {stop:g} s")
    return (crossings[-1] - crossings[0]) / (len(crossings) - 1)


# BREAKDOWN

def block_of(cell, ring_level):
    if ring_level and cell in ("ring_stage", "ring_mux"):
        return "ring cores"
    return cell


def breakdown(columns, top_meters, ring_meters, taps, start, stop):
    """Current (A) and power (W) per (block, supply), with the checks that tie them together.

    top_meters and ring_meters are (instance, cell, supply, source) from deck.instrument;
    taps lists the wave's tap follower columns.
    """
    time = columns.get("time")
    if time is None:
        raise MeasureError("the waveform has no time")

    def column(name):
        if name not in columns:
            raise MeasureError(f"the waveform has no column {name}")
        return columns[name]

    rails = {supply: column(f"rail_{supply}") for supply in SUPPLIES}

    def figures(name, supply):
        current = column(name)
        power = [volts * amps for volts, amps in zip(rails[supply], current)]
        return average(time, current, start, stop), average(time, power, start, stop)

    rows, counts = {}, {}

    def add(block, supply, amps, watts):
        old = rows.get((block, supply), (0.0, 0.0))
        rows[(block, supply)] = (old[0] + amps, old[1] + watts)

    # top level: every block but the ring level, which its own ammeters split
    totals = {supply: [0.0, 0.0] for supply in SUPPLIES}
    ring_top = {}
    for instance, cell, supply, _ in top_meters:
        short = supply.replace("_rail", "")
        amps, watts = figures(f"cur_{supply}_{instance}", short)
        totals[short][0] += amps
        totals[short][1] += watts
        if cell == "ring":
            ring_top[short] = amps
            continue
        add(block_of(cell, False), short, amps, watts)
        counts[cell] = counts.get(cell, set()) | {instance}

    # ring level
    ring_sum = {supply: 0.0 for supply in SUPPLIES}
    for instance, cell, supply, _ in ring_meters:
        amps, watts = figures(f"cur_{supply}_xring_{instance}", supply)
        ring_sum[supply] += amps
        add(block_of(cell, True), supply, amps, watts)
        counts[cell] = counts.get(cell, set()) | {instance}
    tap_amps = tap_watts = 0.0
    for name in taps:
        amps, watts = figures(name, "vcc")
        tap_amps += amps
        tap_watts += watts
    if taps:
        core = rows.get(("ring cores", "vcc"))
        if core is None or not 0 < tap_amps < core[0]:
            raise MeasureError(f"tap current {tap_amps * 1e3:.3f} mA does not fit in the ring's vcc current")
        rows[("ring cores", "vcc")] = (core[0] - tap_amps, core[1] - tap_watts)
        rows[("phase taps", "vcc")] = (tap_amps, tap_watts)

    # checks: each supply against its ammeters, the ring level against its stages
    supply_figures = {}
    for supply in SUPPLIES:
        amps, watts = figures(f"supply_{supply}", supply)
        supply_figures[supply] = (amps, watts)
        if abs(totals[supply][0] - amps) > KCL_TOLERANCE * max(abs(amps), 1e-6):
            raise MeasureError(f"{supply}: the blocks draw {totals[supply][0] * 1e3:.4f} mA, "
                               f"the supply gives {amps * 1e3:.4f} mA")
        if ring_top and abs(ring_top.get(supply, 0.0) - ring_sum[supply]) > \
                KCL_TOLERANCE * max(abs(ring_top.get(supply, 0.0)), 1e-6):
            raise MeasureError(f"{supply}: the ring's stages draw {ring_sum[supply] * 1e3:.4f} mA, "
                               f"the ring level {ring_top.get(supply, 0.0) * 1e3:.4f} mA")
    return rows, {cell: len(names) for cell, names in counts.items()}, supply_figures


def plan_rows(rows):
    """(plan row, budget mW, [(block, supply, mA, mW)], total mW) in the plan's order."""
    blocks = {block for block, _ in rows}
    covered = {block for _, _, members in PLAN for block in members}
    unplanned = sorted(blocks - covered)
    if unplanned:
        raise MeasureError(f"no row of the plan covers {', '.join(unplanned)}")
    result = []
    for title, budget, members in PLAN:
        lines = [(block, supply, rows[(block, supply)][0] * 1e3, rows[(block, supply)][1] * 1e3)
                 for block in members for supply in SUPPLIES if (block, supply) in rows]
        result.append((title, budget, lines, sum(line[3] for line in lines)))
    return result


# TABLE

def label(block, counts):
    count = counts.get(block, 1)
    if block == "ring cores":
        return f"`ring_stage` ({counts.get('ring_stage', 0)}) and `ring_mux`, less taps"
    if block == "phase taps":
        return "phase taps (emitter followers)"
    return f"`{block}` ({count})" if count > 1 else f"`{block}`"


def table(rows, counts, supply_figures):
    lines = ["| block | supply | current, mA | power, mW | plan's budget, mW | excess, mW |",
             "|---|---|---:|---:|---:|---:|"]
    for title, budget, members, total in plan_rows(rows):
        single = len(members) == 1 and len(next(row[2] for row in PLAN if row[0] == title)) == 1
        for block, supply, milliamps, milliwatts in members:
            lines.append(f"| {label(block, counts)} | {supply} | {milliamps:.3f} | {milliwatts:.2f} | "
                         + (f"{budget:.1f} | {milliwatts - budget:+.2f} |" if single else " | |"))
        if not single:
            lines.append(f"| *{title}* | both | | *{total:.2f}* | {budget:.1f} | {total - budget:+.2f} |")
    watts = 0.0
    for supply in SUPPLIES:
        amps, supply_watts = supply_figures[supply]
        watts += supply_watts
        lines.append(f"| all blocks | {supply} | {amps * 1e3:.3f} | {supply_watts * 1e3:.2f} | | |")
    lines.append(f"| **total** | both | | **{watts * 1e3:.2f}** | {PLAN_TOTAL_MW:.1f} | "
                 f"{watts * 1e3 - PLAN_TOTAL_MW:+.2f} |")
    return "\n".join(lines)
