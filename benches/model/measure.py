"""Figures from the waveforms that the model bench's decks write."""

import math
import pathlib


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not names or not rows:
        raise MeasureError(f"{path} holds no data")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number}: {len(row)} fields for {len(names)} names")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def crossings(time, values, level=0.0, rising=True):
    """Interpolated times at which values pass level upwards (or downwards)."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        passed = before < 0 <= after if rising else before > 0 >= after
        if passed:
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def mean_period(edges, start, stop, least=4):
    """Mean spacing of the edges inside [start, stop], and the number of periods."""
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < least + 1:
        raise MeasureError(f"{len(inside)} edges between {start:.4g} and {stop:.4g} s, "
                           f"at least {least + 1} needed")
    periods = len(inside) - 1
    return (inside[-1] - inside[0]) / periods, periods


def settle_time(time, values, step_time, settled_from, settled_to, fraction=math.exp(-1)):
    """Time from step_time until values last leave the band of +-fraction of their change around
    the final value (the mean over [settled_from, settled_to]). For a first-order response and
    the default fraction this is the time constant; overshoot and slow tails lengthen it."""
    before = [value for moment, value in zip(time, values) if moment <= step_time]
    after = [value for moment, value in zip(time, values) if settled_from <= moment <= settled_to]
    if not before or not after:
        raise MeasureError("no samples before the step or in the settled window")
    start, final = before[-1], sum(after) / len(after)
    change = final - start
    if change == 0:
        raise MeasureError("the signal does not move at the step")
    band = fraction * abs(change)
    last = None
    for index in range(1, len(time)):
        if time[index] <= step_time or time[index] > settled_to:
            continue
        if abs(values[index] - final) > band:
            last = index
    if last is None:
        return 0.0
    if last + 1 >= len(time) or time[last + 1] > settled_to:
        raise MeasureError("the signal does not settle before the end of the window")
    a = abs(values[last] - final) - band
    b = abs(values[last + 1] - final) - band
    share = a / (a - b) if a != b else 1.0
    return time[last] + share * (time[last + 1] - time[last]) - step_time


def exp_clipped(value):
    return math.exp(min(max(value, -700.0), 700.0))


def level_at(time, values, moment, supply):
    """1 or 0 for a logic level at the given time, None between 10% and 90% of the supply."""
    if not time or moment < time[0] or moment > time[-1]:
        return None
    index = next(index for index, point in enumerate(time) if point >= moment)
    if index == 0:
        value = values[0]
    else:
        fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
        value = values[index - 1] + fraction * (values[index] - values[index - 1])
    if value > 0.9 * supply:
        return 1
    if value < 0.1 * supply:
        return 0
    return None


def read_ascii_raw(path):
    """Vectors of the first plot in an ngspice raw file written with filetype=ascii."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ngspice ascii raw file")
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"{path}: not a number in '{line.strip()}'")
    if len(numbers) != count * points:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    vectors = {name: numbers[index::count] for index, name in enumerate(names)}
    if any(not math.isfinite(value) for value in numbers):
        raise MeasureError(f"{path} holds a value that is not finite")
    return vectors


def device_totals(names, prefix="onoise_"):
    """Names of per-device noise totals, leaving out each device's named components."""
    present = set(names)
    totals = []
    for name in names:
        if not name.startswith(prefix) or name == prefix + "spectrum":
            continue
        parts = name.split("_")
        if any("_".join(parts[:cut]) in present for cut in range(2, len(parts))):
            continue
        totals.append(name)
    return totals


def phase_steps(edges, falling, kicks, settle):
    """Time shift that each kick leaves on the edges, from a least-squares fit of every edge
    outside the settling time after a kick: t = offset of its segment + T n / 2 + D n^2 / 4,
    plus a constant for falling edges. Edge n is the edge's place in time order (half periods);
    D takes up a slow drift of the period. Returns the shifts and the fitted period."""
    import numpy

    order = sorted(range(len(edges)), key=lambda index: edges[index])
    rows, times = [], []
    for count, index in enumerate(order):
        time = edges[index]
        segment = sum(1 for kick in kicks if kick <= time)
        if segment and time - kicks[segment - 1] < settle:
            continue
        rows.append((count, falling[index], segment))
        times.append(time)
    segments = len(kicks) + 1
    if {segment for _, _, segment in rows} != set(range(segments)):
        raise MeasureError("a stretch between two kicks holds no settled edge")
    matrix = numpy.zeros((len(rows), 3 + segments))
    for row, (count, is_falling, segment) in enumerate(rows):
        matrix[row, 0] = count / 2
        matrix[row, 1] = (count / 2) ** 2
        matrix[row, 2] = 1.0 if is_falling else 0.0
        matrix[row, 3 + segment] = 1.0
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.array(times), rcond=None)
    offsets = solution[3:]
    return [float(offsets[index + 1] - offsets[index]) for index in range(len(kicks))], float(solution[0])


def value_at(time, values, moment):
    """Linear interpolation of values at one moment inside the time range."""
    if not time or moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment:.4g} lies outside the data")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            fraction = (moment - time[index - 1]) / span if span else 1.0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def periodic_value(phases, values, phase):
    """Linear interpolation on one cycle (phases sorted in [0, 1))."""
    if not phases:
        raise MeasureError("no points to interpolate")
    extended = [phases[-1] - 1.0] + list(phases) + [phases[0] + 1.0]
    data = [values[-1]] + list(values) + [values[0]]
    return value_at(extended, data, phase % 1.0)


def slope_at_crossing(time, values, after, level=0.0):
    """Slope of the first upward crossing of level after the given time, from the samples on
    either side of it."""
    for index in range(1, len(time)):
        if time[index] > after and values[index - 1] < level <= values[index]:
            low, high = max(index - 2, 0), min(index + 1, len(time) - 1)
            if time[high] == time[low]:
                break
            return (values[high] - values[low]) / (time[high] - time[low])
    raise MeasureError(f"no upward crossing of {level} after {after:.4g} s")
