#!/usr/bin/env python3
"""Two-run form of the loop bench at one corner: a settling run in the loop model, then a short transistor run started near lock."""

import argparse
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop_deck  # noqa: E402
import run as closed_loop  # noqa: E402

ROOT = loop_deck.ROOT
N = 16
START_T1T0_PS = 8.0
CORNER_TEMP_C = closed_loop.CORNER_TEMP_C
CORNER_PROCESS = {"tt": "tt", "slow": "ss", "fast": "ff"}
CASES = ROOT / "tests" / "cases" / "loop"

# The settling run is the C++ model: behavioural ring, dividers, comparator and DACs, each fitted
# to the block benches at the corner, around the Verilated rinft_ctrl. Only the transistor run
# below is transistors, and every figure of the loop rows except settle_* comes from it.

# Sequence of the transistor run, in logic cycles. The counter is held through bias settle and
# alignment while the ring starts and its tails settle, and is then released on a ring edge after
# a reference edge as in the product. Ten reference cycles of injection then pull the first select
# pulse onto the reference edge from anywhere within one ring period after it.
# The tails of the present bias still slew 70 ns after en (the ring period rose by 1.4 ps a ns at
# both slow and fast) and come within 0.3 ps of their settled period about 120 ns after en, so
# bias settle lasts 120 ns. With 30 ns the first select pulse met a ring some 20 ps a period
# short of its settled period.
BIAS_CYCLES = 12
ALIGN_CYCLES = 4
PULL_IN_CYCLES = 6

# The walk from +8 ps starts in the gear and step (single steps, or halving steps from 2, 4 or 8
# units) with which the settling model reaches its first single-step reversal soonest. With the
# DCDL's own dither as a dead zone this is not always the largest step. Without a model walk the
# halving gear at a step of 4 is taken, which needs about six decisions where single steps need
# 10 to 14.
WALK_CHOICES = [(1, 1), (3, 2), (3, 4), (3, 8)]
DEFAULT_WALK = (3, 4)

# Single steps are held through the dither (gear override 1), so the dither is the fine DAC's own
# and not the F = 5 fraction, which would stand still for 16 decisions. The short lock window lets
# the lock pin judge within the run.
GEAR_OVERRIDE = 1
CTRL_ENABLE, CTRL_MANUAL, CTRL_SHORT_WINDOW = 1 << 0, 1 << 7, 1 << 10

RAMP_NS = 2.0
RESET_NS = 25.0
STOP_NS = 800.0            # limit only; the wrapper ends the run ten logic cycles into the dither
WINDOW = 8                 # compared reference cycles judged in the dither, at least
POWER_WINDOW_NS = 80.0
ARM_HIGH_V = 0.6


class BenchError(Exception):
    pass


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# PARAMETER FILE

def read_params(path):
    values = {}
    for number, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        key, equals, rest = line.partition("=")
        if not equals or not rest.split():
            raise BenchError(f"{path}:{number}: not 'key = value'")
        key = key.strip()
        if key == "corner":
            values[key] = rest.strip()
            continue
        try:
            values[key] = [float(word) for word in rest.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: {key} is not a number")
    return values


def param(values, key):
    if key not in values:
        raise BenchError(f"the parameter file has no {key}")
    return values[key][0]


def at_temperature(values, key, temp):
    """A per-temperature key at temp, linear between the points and along the end segments."""
    temps = values.get("temps_c")
    if not temps:
        raise BenchError("the parameter file has no temps_c")
    points = [(point, param(values, f"{key}.{point:g}")) for point in temps]
    if len(points) == 1:
        return points[0][1]
    for (low, low_value), (high, high_value) in zip(points, points[1:]):
        if temp <= high or high == points[-1][0]:
            return low_value + (high_value - low_value) * (temp - low) / (high - low)
    raise BenchError(f"{key} cannot be taken at {temp} C")


# DCDL CODE
# The model's own code near T0, where the model prints none and for starts given by hand:
# tic_ctrl's search replayed on the fitted DCDL, then its bang-bang calibration.

def dcdl_delay_ps(values, code):
    coarse, fine = divmod(code, 32)
    return (param(values, "dcdl_offset_ps") + coarse * param(values, "dcdl_coarse_ps")
            + fine * param(values, "dcdl_fine_ps"))


def dcdl_code(values, t0_ps):
    """Lower of the two codes that the calibrated DCDL dithers between around t0_ps."""
    code = 0b1000_10000
    for bit in range(8, -1, -1):
        trial = code
        if not t0_ps > dcdl_delay_ps(values, code):
            trial &= ~(1 << bit)
        if bit:
            trial |= 1 << (bit - 1)
        code = trial
    previous = None
    for _ in range(64):
        fine = code % 32
        if t0_ps > dcdl_delay_ps(values, code):
            following = code + 1 if fine != 31 else code
        else:
            following = code - 1 if fine != 0 else code
        if following in (code, previous):
            break
        previous, code = code, following
    return code if previous is None or abs(code - previous) != 1 else min(code, previous)


def block_dcdl_code(params):
    """The DCDL code that the model bench's comparator run stores for T0 at the corner, from that
    bench's printout beside the parameter file. The model's linear DCDL can miss the transistor
    DCDL's code near 312 ps by several codes, so the transistor run starts from this one."""
    printout = pathlib.Path(params).parent / "params.out"
    if not printout.is_file():
        return None
    match = re.search(r"^stored_code = (\d+)$", printout.read_text(), re.M)
    return int(match.group(1)) if match else None


# START CODES

def model_trip_ps(values):
    """T1 - T0 at which the model's T1 decisions balance. The DCDL holds T0 from the forced edge, one
    free period plus the injection's lengthening, while T1 - T0 counts from the free period, so both
    the comparator's residual offset and that lengthening lie between the settled codes and zero."""
    return param(values, "comparator_offset_ps") + param(values, "injection_extra_ps")


def model_t0_ps(values, t1t0_ps):
    """Interval that the DCDL stores for T0 when T1 - T0 is t1t0_ps."""
    extra = param(values, "injection_extra_ps")
    return (param(values, "reference_ps") - extra - t1t0_ps) / N + extra


def start_codes(values, temp, settled):
    """Settled codes moved down by the fine units that make T1 - T0 = +8 ps from the model's trip point."""
    band, medium, fine = settled
    fine_ps = at_temperature(values, "fine_step_ps", temp)
    medium_ps = at_temperature(values, "medium_step_ps", temp)
    trip_ps = model_trip_ps(values)
    units = round((START_T1T0_PS - trip_ps) / (N * fine_ps))
    if units < 1:
        raise BenchError(f"the model's trip point ({trip_ps:.2f} ps) leaves no room for a start at +8 ps")
    per_medium = round(medium_ps / fine_ps)
    start = fine - units
    # A carry in the walk would switch the tracker to single steps, so the walk stays inside the fine DAC.
    while start < 2:
        medium -= 1
        start += per_medium
    while start + units + 16 > 63:
        medium += 1
        start -= per_medium
    if not (0 <= medium <= 127 and 0 <= start <= 63):
        raise BenchError(f"no start codes for band {band} medium {medium} fine {fine}")
    return (band, medium, start), units


# SETTLING RUN

def build_model(folder):
    build = folder / "build" / "model"
    binary = build / "rinft_model"
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "model"), f"BUILD={build}", str(binary)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError("the loop model does not build:\n" + result.stdout[-1000:])
    return binary


def model_lines(binary, params, *words):
    result = subprocess.run([str(binary), str(params)] + list(words), capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"rinft_model {' '.join(words)} failed: " + result.stderr.strip()[-400:])
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\S+) = (.+)$", line.strip())
        if match:
            figures[match.group(1)] = match.group(2).split()
    return figures, result.stdout


class NoLock(Exception):
    pass


def settling_run(binary, params, values, corner):
    temp = CORNER_TEMP_C[corner]
    try:
        figures, text = model_lines(binary, params, "cold", str(N))
    except BenchError as error:
        if "calibration failed" in str(error) or "no lock" in str(error):
            raise NoLock(str(error))
        raise
    tag = f"{temp:g}"
    if f"codes.{tag}" not in figures or f"lock_us.{tag}" not in figures:
        raise BenchError(f"rinft_model cold {N} printed no codes.{tag} (temperature points {values.get('temps_c')})")
    settled = tuple(int(word) for word in figures[f"codes.{tag}"])
    result = {"lock_us": float(figures[f"lock_us.{tag}"][0]), "band": settled[0], "medium": settled[1],
              "fine": settled[2]}
    if f"dcdl.{tag}" in figures:
        coarse, fine = (int(word) for word in figures[f"dcdl.{tag}"])
        result["dcdl"], result["dcdl_computed"] = coarse * 32 + fine, 0
    else:
        result["dcdl"], result["dcdl_computed"] = dcdl_code(values, model_t0_ps(values, model_trip_ps(values))), 1
    return result, text


# PARAMETERS FROM THE BLOCK RUNS

def hand_corner(folder, corner):
    """Header and cell netlist for a hand run, as signoff would give them."""
    options = argparse.Namespace(corner=corner, header=None, netlist=None)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    netlist = folder / "netlist.sp"
    header.write_text("\n".join(loop_deck.header_lines(options)) + "\n")
    netlist.write_text("\n".join(loop_deck.cell_lines(options)) + "\n")
    return header, netlist


def block_parameters(folder, corner, header, netlist):
    """The model bench's parameter extraction at the corner, run as that bench runs it."""
    for key, value in (("SIGNOFF_CORNER", corner), ("SIGNOFF_PROCESS", CORNER_PROCESS[corner]),
                       ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(netlist)),
                       ("SIGNOFF_TEMP", str(CORNER_TEMP_C[corner]))):
        os.environ.setdefault(key, value)
    process, reason = closed_loop.start_parameters(argparse.Namespace(dir=folder))
    if process is None:
        raise BenchError(f"no parameter file: {reason}")
    if process.wait() != 0:
        message = (folder / "model" / "params.err").read_text(errors="replace").strip().splitlines()
        raise BenchError("the model bench's parameter extraction failed: "
                         + (message[-1] if message else f"exit {process.returncode}"))
    params = folder / "model" / "rinft_params.txt"
    if not params.is_file():
        raise BenchError(f"{params} was not written")
    return params


# TRANSISTOR RUN

def write_run_folder(folder, logic, start, dcdl, walk):
    band, medium, fine = start
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(logic / "loop_ctrl.vvp", folder / "loop_ctrl.vvp")
    ctrl = CTRL_ENABLE | (N << 1) | CTRL_MANUAL | (GEAR_OVERRIDE << 8) | CTRL_SHORT_WINDOW
    # The wrapper needs one write at least; this one repeats the ctrl value that the preload deposits.
    (folder / "writes.txt").write_text(f"3 0 {ctrl:04x}\n")
    settings = [("bias_cycles", BIAS_CYCLES), ("align_cycles", ALIGN_CYCLES), ("pull_in_cycles", PULL_IN_CYCLES),
                ("n", N), ("band", band), ("medium", medium), ("fine", fine), ("coarse", dcdl // 32),
                ("dcdl_fine", dcdl % 32), ("gear", walk[0]), ("step", walk[1]),
                ("gear_override", GEAR_OVERRIDE), ("short_window", 1)]
    (folder / "preload.txt").write_text("".join(f"{key} {value}\n" for key, value in settings))


def solver_header(folder, corner, header, solver="klu", method="gear"):
    """The corner's header, with KLU unless the default solver is asked for, and the integration
    method. KLU runs the whole deck about 1.8 times faster. With trapezoidal integration the
    slow corner's transient stops at the first select pulse, with either solver, as a Newton
    step turns to NaN; second-order Gear runs through it."""
    options = argparse.Namespace(corner=corner, header=header, netlist=None)
    path = folder / f"header_{solver}.sp"
    lines = loop_deck.header_lines(options) + ([".option klu"] if solver == "klu" else [])
    if method == "gear":
        lines.append(".option method=gear maxord=2")
    path.write_text("\n".join(lines) + "\n")
    return path


def solver_failure(path):
    """The solver's own reason when a run stopped early, which the message that ended it can hide."""
    return solver_reason(path.read_text(errors="replace") if path.is_file() else "")


def solver_reason(text):
    match = re.search(r"Timestep too small; time = (\S+), timestep = \S+: (.*)", text)
    if not match:
        return ""
    cause = f"; the transient stopped at {float(match.group(1)) * 1e9:.2f} ns, timestep too small: {match.group(2).strip()}"
    if "received NaN" in text:
        cause += " (after 'The temperature limiting function received NaN')"
    return cause


def with_divider_columns(text):
    """The deck with div_half, load and inject added to its waveform listing, for a run that stops
    in the sequence before the loop's own figures exist. The deck is left as it is when its
    listing lines are not found."""
    let_line, listing = "let e1 = v(xtop.e1_cmos)", "wrdata loop_wave.txt out "
    if text.count(let_line) != text.count(listing) or not text.count(listing):
        return text
    text = text.replace(let_line, let_line + "\nlet divh = v(div_half)\nlet loadv = v(load)\nlet injv = v(inject)")
    return text.replace(listing, listing + "divh loadv injv ")


def preload_time_ns(lines):
    for line in lines:
        match = re.match(r"(\d+) ps preload acquisition", line)
        if match:
            return int(match.group(1)) / 1000
    raise BenchError("the logic never reached the preloaded acquisition")


# WALK

def read_listing(text):
    rows, names = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if names is None:
            if words[0] != "#":
                raise BenchError(f"listing line {number}: no header")
            names = words[1:]
            for name in ("time_ns", "count", "t1t0_ps", "compared", "medium", "fine", "arm"):
                if name not in names:
                    raise BenchError(f"the listing has no column {name}")
            continue
        if len(words) != len(names):
            raise BenchError(f"listing line {number}: {len(words)} fields, {len(names)} expected")
        try:
            rows.append({name: float(word) for name, word in zip(names, words)})
        except ValueError:
            raise BenchError(f"listing line {number}: not a number")
    if names is None:
        raise BenchError("the listing is empty")
    return rows


def walk_figures(rows, start_ns, trip_ps, dead_ps):
    """Checks every T1 decision from start_ns: each one clearly off the trip point must move the
    codes towards it. Returns the start error, the decisions to the first single-step reversal,
    the wrong-signed ones and whether the dither then held."""
    t1_rows = [row for row in rows if row["time_ns"] >= start_ns and row["compared"] > 0.5
               and row["arm"] > ARM_HIGH_V]
    if len(t1_rows) < 3:
        raise BenchError(f"only {len(t1_rows)} T1 comparisons after {start_ns:.1f} ns")
    before = [row["t1t0_ps"] for row in rows if start_ns - 10 <= row["time_ns"] < t1_rows[1]["time_ns"]
              and not math.isnan(row["t1t0_ps"])]
    if not before:
        raise BenchError("no counted cycle at the start codes")

    figures = {"start_t1t0_ps": sum(before) / len(before), "decisions": len(t1_rows) - 1,
               "wrong_corrections": 0, "count_errors": 0, "carries": 0}
    moves = []
    for row, after in zip(t1_rows, t1_rows[1:]):
        medium = round(after["medium"] - row["medium"])
        fine = round(after["fine"] - row["fine"])
        if medium:
            figures["carries"] += 1
        move = medium if medium else fine
        moves.append(fine if not medium else 0)
        if math.isnan(row["t1t0_ps"]):
            figures["count_errors"] += 1
            continue
        error = row["t1t0_ps"] - trip_ps
        if abs(error) > dead_ps and (move == 0 or (move > 0) != (error > 0)):
            figures["wrong_corrections"] += 1

    reversal = None
    last = 0
    for index, move in enumerate(moves):
        if move == 0:
            continue
        if abs(move) == 1 and last == -move:
            reversal = index
            break
        last = move
    figures["dithered"] = int(reversal is not None)
    figures["walk_decisions"] = reversal + 1 if reversal is not None else len(moves)
    held = reversal is not None and len(moves) - reversal >= 3
    if held:
        codes = [round(row["fine"]) for row in t1_rows[reversal + 1:]]
        held = all(abs(move) == 1 for move in moves[reversal:]) and max(codes) - min(codes) <= 2
    figures["dither_held"] = int(held)
    figures["first_move"] = next((move for move in moves if move), 0)
    return figures


# MODEL COMPARISON

def model_walk(binary, params, folder, start, dcdl, walk, start_t1t0_ps, temp, cycles, name="walk"):
    band, medium, fine = start
    path = folder / f"{name}_start.txt"
    path.write_text(f"n = {N}\nband = {band}\nmedium = {medium}\nfine = {fine}\nt1t0_ps = {start_t1t0_ps:.3f}\n"
                    f"temperature_c = {temp}\nreference_cycles = {cycles}\ncoarse = {dcdl // 32}\n"
                    f"dcdl_fine = {dcdl % 32}\ngear = {walk[0]}\nstep = {walk[1]}\n"
                    f"pull_in_cycles = {PULL_IN_CYCLES}\ngear_override = {GEAR_OVERRIDE}\n")
    result = subprocess.run([str(binary), str(params), "walk", str(path)], capture_output=True, text=True)
    (folder / f"{name}.txt").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError("rinft_model walk failed: " + result.stderr.strip()[-300:])
    return folder / f"{name}.txt"


def first_reversal_ns(path):
    """Time from the deposit to the first single-step reversal in a model walk, as rinft_meas agree takes it."""
    fines, times = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("t1t0."):
            times.append(float(words[2]))
            fines.append(int(words[6]))
    last = 0
    for index in range(1, len(fines)):
        change = fines[index] - fines[index - 1]
        if change == 0:
            continue
        if abs(change) == 1 and last == -change:
            return times[index]
        last = change
    return None


def choose_walk(binary, params, folder, start, dcdl, temp):
    """Gear and step with which the model reaches its first single-step reversal soonest."""
    best = None
    for walk in WALK_CHOICES:
        try:
            path = model_walk(binary, params, folder, start, dcdl, walk, START_T1T0_PS, temp, 120,
                              name=f"choice_{walk[0]}_{walk[1]}")
        except BenchError as error:
            log(f"{error}; the walk starts in gear {DEFAULT_WALK[0]} at a step of {DEFAULT_WALK[1]}")
            return DEFAULT_WALK, None
        reversal = first_reversal_ns(path)
        if reversal is not None and (best is None or reversal < best[1]):
            best = (walk, reversal)
    if best is None:
        log(f"the model never dithers from this start; the walk starts in gear {DEFAULT_WALK[0]} "
            f"at a step of {DEFAULT_WALK[1]}")
        return DEFAULT_WALK, None
    return best


# BENCH

def main(corner, folder, header=None, netlist=None, params=None, stop_ns=STOP_NS, start=None, solver="klu",
         method="gear"):
    """Runs both runs at the corner and prints the figures. Returns 0 once the transistor run has
    been measured, locked or not, and 1 when a run or a measurement could not be made."""
    try:
        return two_runs(corner, folder, header, netlist, params, stop_ns, start, (solver, method))
    except (BenchError, closed_loop.BenchError, subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr, flush=True)
        return 1


def two_runs(corner, folder, header, netlist, params, stop_ns, given_start, solver):
    if corner not in CORNER_TEMP_C:
        raise BenchError(f"unknown corner {corner}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    temp = CORNER_TEMP_C[corner]
    self_test()
    cpu_start = children_cpu()
    print("two_run = 1")

    # BUILD
    build = folder / "build"
    subprocess.run([str(ROOT / "benches" / "loop" / "build_ctrl.sh"), str(build / "logic")],
                   check=True, stdout=subprocess.DEVNULL)
    subprocess.run(["make", "-s", "-C", str(ROOT / "meas"), f"BUILD={build / 'meas'}"],
                   check=True, stdout=subprocess.DEVNULL)
    meas = argparse.Namespace(meas=build / "meas" / "rinft_meas")
    binary = build_model(folder)

    # PARAMETERS
    deck_header, deck_netlist = header, netlist
    if params:
        params = pathlib.Path(params).resolve()
        from_blocks = (params.parent / "params.out").is_file()
        log(f"parameter file {params} given, " + ("written by the model bench's block runs" if from_blocks
                                                   else "not from the block runs at the corner"))
        print(f"params_from_blocks = {int(from_blocks)}")
    else:
        if not header or not netlist:
            header, netlist = hand_corner(folder / "corner", corner)
        params = block_parameters(folder, corner, header, netlist)
        print("params_from_blocks = 1")
    values = read_params(params)
    if values.get("corner") != corner:
        log(f"the parameter file is for corner {values.get('corner')}, the run for {corner}")
    cpu_params = children_cpu() - cpu_start

    # SETTLING RUN
    before = children_cpu()
    if given_start:
        start, dcdl = given_start[:3], given_start[3]
        walk_start = DEFAULT_WALK
        log(f"start codes given by hand, no settling run: band {start[0]} medium {start[1]} fine {start[2]} "
            f"dcdl {dcdl}")
        print("settled_by_hand = 1")
        model_dcdl = dcdl_code(values, model_t0_ps(values, START_T1T0_PS))
        return transistor_run(corner, folder, build, meas, binary, params, values, deck_header, deck_netlist,
                              stop_ns, start, dcdl, model_dcdl, walk_start, cpu_start, cpu_params,
                              children_cpu() - before, solver)
    try:
        settled, text = settling_run(binary, params, values, corner)
    except NoLock as error:
        log(f"the settling run does not lock, so the transistor run has no start: {error}")
        print("settle_locked = 0")
        print("locked = 0")
        print(f"cpu_total_s = {children_cpu() - cpu_start:.1f}")
        return 0
    print("settle_locked = 1")
    (folder / "model").mkdir(exist_ok=True)
    (folder / "model" / "settle.txt").write_text(text)
    print(f"settle_temp_c = {temp}")
    print(f"settle_lock_us = {settled['lock_us']:.3f}")
    for name in ("band", "medium", "fine", "dcdl", "dcdl_computed"):
        print(f"settle_{name} = {settled[name]}")
    start, units = start_codes(values, temp, (settled["band"], settled["medium"], settled["fine"]))
    model_dcdl = settled["dcdl"] if not settled["dcdl_computed"] else dcdl_code(values, model_t0_ps(values, START_T1T0_PS))
    dcdl = block_dcdl_code(params)
    print(f"start_dcdl_from_blocks = {int(dcdl is not None)}")
    if dcdl is None:
        dcdl = model_dcdl
    print(f"start_band = {start[0]}")
    print(f"start_medium = {start[1]}")
    print(f"start_fine = {start[2]}")
    print(f"start_dcdl = {dcdl}")
    print(f"start_offset_units = {units}")
    walk_start, model_reversal_ns = choose_walk(binary, params, folder / "model", start, model_dcdl, temp)
    print(f"start_gear = {walk_start[0]}")
    print(f"start_step = {walk_start[1]}")
    if model_reversal_ns is not None:
        print(f"settle_walk_ns = {model_reversal_ns:.1f}")
    cpu_model = children_cpu() - before
    return transistor_run(corner, folder, build, meas, binary, params, values, deck_header, deck_netlist,
                          stop_ns, start, dcdl, model_dcdl, walk_start, cpu_start, cpu_params, cpu_model, solver)


def transistor_run(corner, folder, build, meas, binary, params, values, deck_header, deck_netlist, stop_ns,
                   start, dcdl, model_dcdl, walk_start, cpu_start, cpu_params, cpu_model, solver=("klu", "gear")):
    temp = CORNER_TEMP_C[corner]

    # TRANSISTOR RUN
    run_folder = folder / "transistor"
    write_run_folder(run_folder, build / "logic", start, dcdl, walk_start)
    options = argparse.Namespace(
        corner=corner, header=solver_header(run_folder, corner, deck_header, *solver), netlist=deck_netlist, solver=solver[0], logic=str(build / "logic" / "loop_ctrl.inc"), stop_ns=stop_ns, step_ps=12.5, ramp_ns=RAMP_NS,
        reset_ns=RESET_NS, power_window_ns=POWER_WINDOW_NS)
    options.npn = loop_deck.npn_devices(closed_loop.cell_files(options))
    deck_text = with_divider_columns(loop_deck.deck(options))
    if "divh" not in deck_text:
        log("the deck's listing lines were not found; div_half, load and inject are not listed")
    (run_folder / "loop.cir").write_text(deck_text)
    log(f"transistor run at {corner}: band {start[0]} medium {start[1]} fine {start[2]} dcdl {dcdl}, "
        f"at most {stop_ns:.0f} ns")
    wall = time.time()
    try:
        cpu_loop, text, lines = closed_loop.run_ngspice(run_folder, stop_ns)
    except closed_loop.BenchError as error:
        raise BenchError(f"{error}" + solver_failure(run_folder / "ngspice.log"))
    end_ns = closed_loop.logged_figure(text, "end_ns") * 1e9
    log(f"transistor run: {end_ns:.1f} ns simulated in {time.time() - wall:.0f} s")
    aborted = next((line for line in lines if "abort:" in line), None)
    if aborted:
        log(f"the run was ended early: {aborted}")
    finished = any(line.endswith("finish") for line in lines)
    # ngspice can stop a transient that has failed and still exit 0
    stopped = solver_failure(run_folder / "ngspice.log")
    if stopped and not finished:
        print(f"sim_time_ns = {end_ns:.1f}")
        print(f"cpu_loop_s = {cpu_loop:.1f}")
        raise BenchError("the transistor run ended early" + stopped)
    acquisition_ns = preload_time_ns(lines)
    print(f"acquisition_ns = {acquisition_ns:.1f}")

    # FIGURES
    for name in ("power_mw", "vce_max_v"):
        print(f"{name} = {closed_loop.logged_figure(text, name):.3f}")
    wave = str(run_folder / "loop_wave.txt")
    figures, message, _ = closed_loop.run_meas(meas, "loop", "--wave", wave, "--n", str(N), "--window", str(WINDOW),
                                               "--gate", "dither", "--from", f"{acquisition_ns - 10:.3f}n")
    if message:
        log(message)
    _, _, listing = closed_loop.run_meas(meas, "t1t0", "--wave", wave, "--n", str(N),
                                         "--columns", "medium,fine,state,gear,dcdl,arm,locked")
    (run_folder / "t1t0.txt").write_text(listing)

    walk = None
    if "t1t0_mean_ps" in figures:
        dead_ps = param(values, "dcdl_fine_ps") + N * at_temperature(values, "fine_step_ps", temp)
        try:
            walk = walk_figures(read_listing(listing), acquisition_ns, figures["t1t0_mean_ps"], dead_ps)
        except BenchError as error:
            log(str(error))
    locked = (figures.get("locked") == 1 and figures.get("count_errors") == 0 and finished and walk is not None
              and walk["wrong_corrections"] == 0 and walk["count_errors"] == 0 and walk["carries"] == 0
              and walk["first_move"] > 0 and walk["dithered"] and walk["dither_held"])
    print(f"locked = {int(locked)}")
    if walk:
        for name in ("start_t1t0_ps", "walk_decisions", "decisions", "wrong_corrections", "carries", "dither_held"):
            value = walk[name]
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    dither = [line for line in lines if "dither starts" in line]
    if dither:
        print(f"walk_ns = {int(dither[0].split()[0]) / 1000 - acquisition_ns:.1f}")
    for name in ["measured_locked", "t1t0_ps", "t1t0_mean_ps", "t1t0_pp_ps", "t1t0_last_ps", "select_width_periods",
                 "select_margin_ps", "select_end_margin_ps", "setup_ns", "hold_ns", "quiet_ns", "spur_dbc",
                 "period_ps", "count_errors", "compared", "judged"]:
        key = "locked" if name == "measured_locked" else name
        if key in figures:
            print(f"{name} = {figures[key]:.4f}")
    lock_pin = [row for row in read_listing(listing) if row["time_ns"] > acquisition_ns] if listing else []
    if lock_pin:
        print(f"lock_pin = {int(lock_pin[-1]['locked'] > ARM_HIGH_V)}")

    # MODEL COMPARISON
    before = children_cpu()
    try:
        if walk is None:
            raise BenchError("the transistor run has no walk")
        cycles = sum(1 for row in read_listing(listing) if row["time_ns"] >= acquisition_ns)
        replay = model_walk(binary, params, folder / "model", start, model_dcdl, walk_start, walk["start_t1t0_ps"], temp,
                            2 * cycles + 40)
        agreement, message, _ = closed_loop.run_meas(meas, "agree", "--transistor", str(run_folder / "t1t0.txt"),
                                                     "--model", str(replay), "--start", f"{acquisition_ns}n")
        if message:
            log(message)
        for name in ("model_error_pct", "transistor_dither_ns", "model_dither_ns", "model_rms_diff_ps"):
            if name in agreement:
                print(f"{name} = {agreement[name]:.3f}")
    except BenchError as error:
        log(f"no model comparison: {error}")
    cpu_model += children_cpu() - before

    print(f"sim_time_ns = {end_ns:.1f}")
    print(f"cpu_params_s = {cpu_params:.1f}")
    print(f"cpu_loop_s = {cpu_loop:.1f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"cpu_total_s = {children_cpu() - cpu_start:.1f}")
    return 0 if "locked" in figures else 1


# KNOWN ANSWERS

def self_test():
    values = read_params(CASES / "two_run.params")
    # 311.92 ps lies between codes 7.16 (311.4 ps) and 7.17 (314.3 ps) of this DCDL.
    checks = [("dcdl_code", dcdl_code(values, 311.92), 7 * 32 + 16),
              ("dcdl_code low end", dcdl_code(values, 10.0), 0),
              ("fine step at 76 C", round(at_temperature(values, "fine_step_ps", 76), 4), 0.05),
              ("model trip point", round(model_trip_ps(values), 3), 2.8),
              ("T0 at +8 ps", round(model_t0_ps(values, 8.0), 4), 313.2188),
              ("start codes", start_codes(values, 27, (3, 60, 14)), ((3, 60, 6), 8)),
              ("start codes with a borrow", start_codes(values, 27, (3, 60, 5)), ((3, 59, 24), 8))]
    walk = walk_figures(read_listing((CASES / "two_run_walk.txt").read_text()), 100.0, 0.5, 3.0)
    checks += [("walk start", round(walk["start_t1t0_ps"], 3), 8.0),
               ("walk decisions", walk["walk_decisions"], 6),
               ("walk wrong", walk["wrong_corrections"], 0),
               ("walk held", walk["dither_held"], 1)]
    # 3, 5, 9, 7, 8, 7: the single-step reversal is the move from 8 to 7.
    checks.append(("model reversal", first_reversal_ns(CASES / "two_run_model_walk.txt"), 59.8))
    wrong = walk_figures(read_listing((CASES / "two_run_wrong.txt").read_text()), 100.0, 0.5, 3.0)
    checks += [("wrong-signed walk", wrong["wrong_corrections"], 1),
               ("wrong-signed first move", wrong["first_move"], -4)]
    log_text = ("The temperature limiting function received NaN.\n"
                "doAnalyses: TRAN:  Timestep too small; time = 1.33736e-07, timestep = 1.5625e-23: trouble with q.x1\n")
    checks += [("solver reason", solver_reason(log_text), "; the transient stopped at 133.74 ns, timestep too small: "
                "trouble with q.x1 (after 'The temperature limiting function received NaN')"),
               ("no solver reason", solver_reason("No. of Data Rows : 11963\n"), "")]
    deck_text = "  let e1 = v(xtop.e1_cmos)\n  wrdata loop_wave.txt out ref\nlet e1 = v(xtop.e1_cmos)\nwrdata loop_wave.txt out ref\n"
    listed = with_divider_columns(deck_text)
    checks += [("divider columns", (listed.count("let divh = v(div_half)"), listed.count("loop_wave.txt out divh loadv injv ref")),
                (2, 2)),
               ("divider columns left out", with_divider_columns("wrdata loop_wave.txt out\n"), "wrdata loop_wave.txt out\n")]
    failed = [f"{name}: {got} where {want} is right" for name, got, want in checks if got != want]
    for bad in ("two_run_garbled.txt",):
        try:
            read_listing((CASES / bad).read_text())
            failed.append(f"{bad} was read")
        except BenchError:
            pass
    try:
        read_params(CASES / "two_run_garbled.params")
        failed.append("two_run_garbled.params was read")
    except BenchError:
        pass
    if failed:
        raise BenchError("the bench's own checks fail: " + "; ".join(failed))


def command_line():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--params", help="a parameter file in place of the block runs (development only)")
    parser.add_argument("--stop-ns", type=float, default=STOP_NS)
    parser.add_argument("--start", help="band,medium,fine,dcdl given by hand in place of the settling run")
    parser.add_argument("--solver", choices=("klu", "sparse"), default="klu",
                        help="matrix solver of the transistor run; sparse is ngspice's default")
    parser.add_argument("--method", choices=("gear", "trap"), default="gear",
                        help="integration method of the transistor run")
    parser.add_argument("--self-test", action="store_true", help="run the known-answer checks alone")
    args = parser.parse_args()
    if args.self_test:
        self_test()
        print("two_run: known answers pass", file=sys.stderr)
        return 0
    if not args.dir:
        raise BenchError("give --dir or run under signoff")
    return main(args.corner, args.dir, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"),
                args.params, args.stop_ns, tuple(int(word) for word in args.start.split(",")) if args.start else None,
                args.solver, args.method)


if __name__ == "__main__":
    try:
        sys.exit(command_line())
    except BenchError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
