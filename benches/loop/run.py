#!/usr/bin/env python3
"""Loop bench of RINFT: every analog block on transistors, rinft_ctrl in d_cosim, the start written through the register port."""

import argparse
import concurrent.futures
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

ROOT = loop_deck.ROOT
N = 16
REFERENCE_PS = 5000.0
CORNER_TEMP_C = {"tt": 27, "slow": 125, "fast": -40}
CORNER_PROCESS = {"tt": "tt", "slow": "ss", "fast": "ff"}

# INTEGRATION
# Every run whose figures set another run's start uses this one setting, because the ring
# period moves with the method and the step (5.5 ps at 12.5 ps with Gear at the typical corner).
# The slow corner's first select pulse stops the trapezoidal rule, damped or not, so that corner
# integrates with second-order Gear at about 1.5 times the CPU.
STEP_PS = 12.5
INTEGRATION = {"tt": [".options method=trap xmu=0.45"], "fast": [".options method=trap xmu=0.45"],
               "slow": [".options method=gear maxord=2"]}

# REGISTERS
ADDR_CTRL, ADDR_BAND, ADDR_FINE, ADDR_STARTCFG = 0x0, 0x2, 0x3, 0x6
CTRL_ENABLE, CTRL_START, CTRL_MANUAL = 1 << 0, 1 << 6, 1 << 7
CTRL_DCDL_MANUAL, CTRL_FREE_RUN = 1 << 11, 1 << 12
GEAR_HOLD, GEAR_FREEZE, GEAR_SINGLE = 1, 2, 3   # gear override: no tracking gear, every decision ignored,
                                                # or single fine steps from the first decision
FIRST_WRITE = 3                        # the logic's reset synchroniser holds the registers two cycles
START_CYCLE = FIRST_WRITE + 4

# SEQUENCE COUNTS, IN LOGIC CYCLES
BIAS_CYCLES = 3
ALIGN_CYCLES = 4                       # rinft_ctrl's parameter
PULL_IN_CYCLES = {"whole": 12, "two-run": 8}
SEARCH_CYCLES = 10
CALIBRATION_CYCLES = 8                 # open-loop cycles after the search: four code updates

RAMP_NS = 2.0
RESET_NS = 25.0                        # power-on reset, released once the reference receiver and halver run
POWER_WINDOW_NS = 80.0

# WHOLE LOOP
# The start lies this far from the open-loop balance. T1 - T0 answers a code step over 30 to
# 40 ns of injection, longer than the 20 ns between decisions, so the halving steps overshoot
# and reach single steps only after about twenty decisions (run tt2).
START_T1T0_PS = 20.0
DITHER_CYCLES = 10                     # logic cycles kept after the first single-step reversal
WHOLE_CYCLE_LIMIT = 95                 # logic cycles after reset by which the dither must start
MEDIUM_WALK = 4
WINDOW = 8                             # compared reference cycles judged in the dither, at least

# Open-loop codes: the typical corner brackets its balance with two medium codes, so the medium
# step and the DCDL slope are the deck's own. The slow and fast corners take theirs from the
# settling model, which their single open-loop run fits.
OPEN_CODES = {"tt": [(3, 60, 32), (3, 62, 32)], "slow": [(0, 45, 32)], "fast": [(7, 71, 16)]}

# TWO-RUN FORM
TRACK_CYCLES = 10                      # reference cycles of single-step tracking after the pull-in
STEP_UNITS = 16                        # fine step toward mid-range after them
AFTER_STEP_CYCLES = 8                  # reference cycles compared with the model after the step


class BenchError(Exception):
    pass


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# RUN FOLDER

def start_writes(band, medium, fine, dcdl=None, gear=GEAR_HOLD, free_run=False, bias=BIAS_CYCLES,
                 pull_in=PULL_IN_CYCLES["whole"]):
    """Register writes of a manual start, as bring-up code would make them; ctrl with manual comes first,
    so that the code registers take their writes."""
    ctrl = CTRL_ENABLE | (N << 1) | CTRL_MANUAL | (gear << 8)
    if dcdl is not None:
        ctrl |= CTRL_DCDL_MANUAL
    if free_run:
        ctrl |= CTRL_FREE_RUN
    fine_word = fine | ((dcdl or 0) << 6)
    return [(FIRST_WRITE, ADDR_CTRL, ctrl),
            (FIRST_WRITE + 1, ADDR_BAND, band | (medium << 8)),
            (FIRST_WRITE + 2, ADDR_FINE, fine_word),
            (FIRST_WRITE + 3, ADDR_STARTCFG, bias | (pull_in << 8)),
            (START_CYCLE, ADDR_CTRL, ctrl | CTRL_START)]


def acquisition_cycle(bias, pull_in, search=0):
    """Wrapper cycle of the first acquisition cycle: the start write and its pulse, bias settle,
    alignment, pull-in, then the DCDL search or the two cycles of its load (run fast2)."""
    return START_CYCLE + 3 + bias + ALIGN_CYCLES + pull_in + (search or 2)


def write_spiceinit(folder):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1",
             f"setcs sourcepath = ( $sourcepath {models / 'models'} )"]
    lines += [f"osdi {models / 'osdi' / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def cell_files(args):
    if args.netlist:
        return [args.netlist, ROOT / "circuits" / "ring.sp", ROOT / "circuits" / "rinft.sp"]
    return ([ROOT / "circuits" / f"{cell}.sp" for cell in loop_deck.CELLS]
            + [ROOT / "circuits" / "ring.sp", ROOT / "circuits" / "rinft.sp"])


def write_run(args, folder, writes, stop_ns, monitor):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "writes.txt").write_text("".join(f"{cycle} {address:x} {data:04x}\n" for cycle, address, data in writes))
    (folder / "monitor.txt").write_text("".join(f"{key} {value}\n" for key, value in monitor.items()))
    shutil.copy(args.build / "logic" / "loop_ctrl.vvp", folder / "loop_ctrl.vvp")
    options = argparse.Namespace(
        corner=args.corner, header=args.header, netlist=args.netlist,
        logic=str(args.build / "logic" / "loop_ctrl.inc"), stop_ns=stop_ns, step_ps=STEP_PS,
        ramp_ns=RAMP_NS, reset_ns=RESET_NS, power_window_ns=POWER_WINDOW_NS, solver="sparse",
        options=INTEGRATION[args.corner], npn=args.npn)
    (folder / "loop.cir").write_text(loop_deck.deck(options))
    write_spiceinit(folder)


def stop_ns_of(cycles):
    """Simulated time that holds this many logic cycles after reset."""
    return RESET_NS + 10.0 * (cycles + 2)


# NGSPICE

def run_ngspice(folder, stop_ns, name):
    """Runs one deck in its folder and relays the wrapper's progress lines."""
    lines = []
    with open(folder / "ngspice.log", "w") as logfile:
        process = subprocess.Popen(["ngspice", "-b", "loop.cir"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            logfile.write(line)
            if "co-simulator" in line or "Unable to open" in line:
                process.kill()
                process.wait()
                raise BenchError(f"the logic did not load in {folder}: {line.strip()}")
            if "loop_ctrl:" in line:
                text = line[line.index("loop_ctrl:") + len("loop_ctrl:"):].strip()
                lines.append(text)
                match = re.match(r"progress (\d+) ns (.*)", text)
                if match:
                    log(f"{name}: {match.group(1)} of {stop_ns:.0f} ns simulated, {match.group(2)}")
                elif "write" not in text:
                    log(f"{name}: {text}")
        # wait4 gives this ngspice's own CPU; the other workers' children end at other times
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        status = process.returncode
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "ngspice.log").read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {status})")
    if "FATAL" in text:
        raise BenchError(f"the logic stopped in {folder}: " + text[text.index("FATAL"):][:200])
    stopped = re.search(r"^.*(Timestep too small|received NaN|singular matrix).*$", text, re.M | re.I)
    if stopped:
        raise BenchError(f"ngspice stopped the run in {folder}: {stopped.group(0).strip()}")
    if not (folder / "loop_wave.txt").exists():
        raise BenchError(f"ngspice wrote no waveform in {folder}")
    end_ns = logged_figure(text, "end_ns") * 1e9
    return {"cpu": cpu, "text": text, "lines": lines, "end_ns": end_ns}


def earlier_run(folder):
    """A closed run already in the folder, for --measure-only; its CPU is ngspice's own analysis time."""
    text = (folder / "ngspice.log").read_text(errors="replace")
    lines = [line[line.index("loop_ctrl:") + len("loop_ctrl:"):].strip()
             for line in text.splitlines() if "loop_ctrl:" in line]
    match = re.search(r"^Total analysis time \(seconds\) = (\S+)", text, re.M)
    if not match:
        raise BenchError(f"{folder} holds no finished run")
    return {"cpu": float(match.group(1)), "text": text, "lines": lines, "end_ns": logged_figure(text, "end_ns") * 1e9}


def logged_figure(text, name):
    match = re.search(rf"^{name} = (\S+)", text, re.M)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    return float(match.group(1))


def run_meas(args, *words):
    result = subprocess.run([str(args.meas)] + list(words), capture_output=True, text=True)
    if result.returncode == 2:
        raise BenchError("rinft_meas: " + result.stderr.strip())
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stderr.strip(), result.stdout


def read_wave(path):
    rows = path.read_text().splitlines()
    names = rows[0].split()
    data = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
    if not data or any(len(row) != len(names) for row in data):
        raise BenchError(f"{path} is garbled")
    return names, data


def read_listing(text):
    """T1 - T0 listing of rinft_meas t1t0 as a list of dicts; nan stays nan."""
    rows, columns = [], None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("#"):
            columns = words[1:]
            continue
        if columns is None or len(words) != len(columns):
            raise BenchError("the T1 - T0 listing has no header or a short line")
        rows.append({name: float(word) for name, word in zip(columns, words)})
    if columns is None:
        raise BenchError("the T1 - T0 listing is empty")
    return rows


def write_times(lines):
    """Times of the register writes in ns, from the wrapper's lines."""
    times = []
    for line in lines:
        match = re.match(r"(\d+) ps write (\w+) (\w+)", line)
        if match:
            times.append((float(match.group(1)) / 1000, int(match.group(2), 16), int(match.group(3), 16)))
    return times


def print_run(name, run):
    print(f"{name}_sim_ns = {run['end_ns']:.1f}")
    print(f"{name}_cpu_s = {run['cpu']:.1f}")
    print(f"{name}_cpu_s_per_ns = {run['cpu'] / max(run['end_ns'], 1e-9):.2f}")


# OPEN-LOOP RUNS
# The same deck with injection held off and the codes frozen. The ring runs free, the DCDL search
# stores its period, and the calibration then dithers the stored code around it.

def open_loop(args, codes, index):
    band, medium, fine = codes
    folder = args.dir / f"open{index}"
    writes = start_writes(band, medium, fine, gear=GEAR_FREEZE, free_run=True, pull_in=1)
    finish = acquisition_cycle(BIAS_CYCLES, 1, SEARCH_CYCLES) + CALIBRATION_CYCLES
    stop_ns = stop_ns_of(finish + 2)
    if args.reuse_open:
        # A hand run may measure again the open-loop runs of an earlier run of the same deck
        folder = pathlib.Path(args.reuse_open).resolve() / f"open{index}"
        if (folder / "writes.txt").read_text() != "".join(f"{c} {a:x} {d:04x}\n" for c, a, d in writes):
            raise BenchError(f"{folder} holds another open-loop start")
        text = (folder / "ngspice.log").read_text(errors="replace")
        cpu = float(re.search(r"^Total analysis time \(seconds\) = (\S+)", text, re.M).group(1))
        run = {"cpu": cpu, "text": text, "lines": [], "end_ns": logged_figure(text, "end_ns") * 1e9}
    else:
        write_run(args, folder, writes, stop_ns, {"dither_cycles": 1, "cycle_limit": 100000, "medium_walk": 127,
                                                  "finish_cycle": finish})
        log(f"open loop {index}: band {band} medium {medium} fine {fine}, about {stop_ns:.0f} ns")
        run = run_ngspice(folder, stop_ns, f"open loop {index}")
    names, data = read_wave(folder / "loop_wave.txt")
    end = data[-1][0]
    window_s = CALIBRATION_CYCLES * 10e-9
    figures, message, _ = run_meas(args, "period", "--wave", str(folder / "loop_wave.txt"), "--signal", "out",
                                   "--from", f"{(end - window_s) * 1e9:.3f}n")
    if "period_ps" not in figures:
        raise BenchError(f"open loop {index}: no period: {message}")
    # Stored codes over the calibration cycles
    column = names.index("dcdl")
    stored = sorted({round(row[column]) for row in data if row[0] >= end - window_s})
    if not stored or stored[-1] - stored[0] > 2:
        raise BenchError(f"open loop {index}: the calibration did not settle (codes {stored})")
    return {"codes": codes, "t0_ps": figures["period_ps"], "dcdl": sum(stored) / len(stored), "run": run,
            "folder": folder}


def describe_open(result, index):
    band, medium, fine = result["codes"]
    print(f"open{index}_codes = {band * 10000 + medium * 100 + fine}")
    print(f"open{index}_t0_ps = {result['t0_ps']:.3f}")
    print(f"open{index}_dcdl = {result['dcdl']:.2f}")
    print_run(f"open{index}", result["run"])


# MODEL

def start_parameters(args, pool):
    """The model bench's parameter extraction from its own block runs, as a worker of the pool."""
    if args.params:
        return None
    folder = args.dir / "model"
    folder.mkdir(parents=True, exist_ok=True)
    if not args.header:
        # A hand run gives the block runs the corner as signoff would
        options = argparse.Namespace(corner=args.corner, header=None, netlist=None)
        header, netlist = folder / "header.sp", folder / "netlist.sp"
        header.write_text("\n".join(loop_deck.header_lines(options)) + "\n")
        netlist.write_text("\n".join(loop_deck.cell_lines(options)) + "\n")
        for key, value in (("SIGNOFF_CORNER", args.corner), ("SIGNOFF_PROCESS", CORNER_PROCESS[args.corner]),
                           ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(netlist)),
                           ("SIGNOFF_TEMP", str(CORNER_TEMP_C[args.corner]))):
            os.environ[key] = value

    def extract():
        with open(folder / "params.out", "w") as out, open(folder / "params.err", "w") as err:
            process = subprocess.Popen([sys.executable, str(ROOT / "benches" / "model" / "run.py"), "--only-params",
                                        "--jobs", "1", "--dir", str(folder)], stdout=out, stderr=err)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = status = os.waitstatus_to_exitcode(status)
        if status != 0:
            message = (folder / "params.err").read_text(errors="replace").strip().splitlines()
            raise BenchError("the model bench's parameter extraction failed: " + (message[-1] if message else f"exit {status}"))
        return folder / "rinft_params.txt", usage.ru_utime + usage.ru_stime

    return pool.submit(extract)


def parameters_of(args, future):
    if future is None:
        return pathlib.Path(args.params).resolve(), 0.0
    params, cpu = future.result()
    if not params.is_file():
        raise BenchError(f"{params} was not written")
    return params, cpu


def build_model(args):
    binary = args.build / "model" / "rinft_model"
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "model"), f"BUILD={binary.parent}", str(binary)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError("the loop model does not build:\n" + result.stdout[-1000:])
    return binary


def model_figures(binary, params, *words):
    result = subprocess.run([str(binary), str(params)] + list(words), capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("rinft_model " + " ".join(words) + ": " + result.stderr.strip()[-300:])
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            figures[key.strip()] = value.split()
    return figures, result.stdout


def read_params(path):
    """Parameter file as lists of numbers, with corner as its one word; anything else fails."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        key, equals, value = line.partition("=")
        key, words = key.strip(), value.split()
        if not equals or not key or not words:
            raise BenchError(f"{path}:{number}: not 'key = value'")
        if key != "corner":
            try:
                [float(word) for word in words]
            except ValueError:
                raise BenchError(f"{path}:{number}: {key} is not a number") from None
        values[key] = words
    return values


def fitted_params(params, folder, corner, open_result):
    """The model's parameter file with its ring and DCDL moved onto the open-loop run of the deck:
    every band period by the ring's error at the open-loop codes, and the DCDL offset at every
    temperature by the same amount, so that the stored code's delay plus half a step is the
    open-loop period at the corner's temperature."""
    values = read_params(params)
    lines = pathlib.Path(params).read_text().splitlines()
    band, medium, fine = open_result["codes"]
    temp = CORNER_TEMP_C[corner]
    model_t0 = model_period(values, temp, band, medium, fine)
    ring_offset = open_result["t0_ps"] - model_t0
    dcdl = open_result["dcdl"]
    coarse_ps, fine_ps, offset_ps = (model_value(values, key, temp)
                                     for key in ("dcdl_coarse_ps", "dcdl_fine_ps", "dcdl_offset_ps"))
    delay = (math.floor(dcdl) // 32) * coarse_ps + (dcdl % 32) * fine_ps
    dcdl_offset = open_result["t0_ps"] - delay - fine_ps / 2
    out = ["# Fitted by the loop bench to its open-loop run; generated, not a measurement of the blocks."]
    for line in lines:
        key = line.split("=")[0].strip()
        if key.startswith("period_ps."):
            words = line.split("=", 1)[1].split()
            line = f"{key} = " + " ".join(f"{float(word) + ring_offset:.4f}" for word in words)
        elif key.startswith("dcdl_offset_ps."):
            line = f"{key} = {float(line.split('=', 1)[1]) + dcdl_offset - offset_ps:.4f}"
        out.append(line)
    path = folder / "fitted_params.txt"
    path.write_text("\n".join(out) + "\n")
    return path, ring_offset, dcdl_offset


def model_value(values, key, temp, index=0):
    """A temperature key of the model's parameter file, linear in temperature between the points."""
    temps = [float(word) for word in values["temps_c"]]
    points = [float(values[f"{key}.{point:g}"][index]) for point in temps]
    for (low, low_value), (high, high_value) in zip(zip(temps, points), list(zip(temps, points))[1:]):
        if temp <= high or high == temps[-1]:
            return low_value + (high_value - low_value) * (temp - low) / (high - low)
    return points[0]


def model_period(values, temp, band, medium, fine):
    """The model ring's free period: the band's period at medium 64 and fine 32, lengthened by the DAC
    steps above them, linear in temperature between the points."""
    return (model_value(values, "period_ps", temp, band) + (medium - 64) * model_value(values, "medium_step_ps", temp)
            + (fine - 32) * model_value(values, "fine_step_ps", temp))


def replay_writes(args, binary, params, folder, writes, codes, start_t1t0_ps, cycles):
    band, medium, fine = codes
    lines = [f"n = {N}", f"band = {band}", f"medium = {medium}", f"fine = {fine}", f"t1t0_ps = {start_t1t0_ps:.3f}",
             f"temperature_c = {os.environ.get('SIGNOFF_TEMP', CORNER_TEMP_C[args.corner])}",
             f"reference_cycles = {cycles}", f"writes = {len(writes)}"]
    lines += [f"write.{index} = {cycle} {address} {data}" for index, (cycle, address, data) in enumerate(writes)]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model_writes.txt"
    path.write_text("\n".join(lines) + "\n")
    figures, text = model_figures(binary, params, "writes", str(path))
    (folder / "model_replay.txt").write_text(text)
    listing = []
    for key, words in figures.items():
        if key.startswith("t1t0."):
            listing.append((int(key.split(".")[1]), float(words[0]), float(words[1]), int(words[3]), int(words[4])))
    listing.sort()
    return [{"time_ns": row[1], "t1t0_ps": row[2], "medium": row[3], "fine": row[4]} for row in listing]


def paired(transistor, model, start_ns):
    """T1 - T0 of the transistor rows and of the model rows at the same time after the start write, each
    transistor row with the model row within half a reference cycle of it."""
    pairs = []
    for row in transistor:
        time_ns = row["time_ns"] - start_ns
        match = min(model, key=lambda other: abs(other["time_ns"] - time_ns), default=None)
        if match and abs(match["time_ns"] - time_ns) < REFERENCE_PS / 2000:
            pairs.append((row["t1t0_ps"], match["t1t0_ps"]))
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


def rms_difference(transistor, model, scale_ps):
    """rms of the cycle-by-cycle difference of T1 - T0 over the size of the start error or step, in %."""
    pairs = [(a, b) for a, b in zip(transistor, model) if not (math.isnan(a) or math.isnan(b))]
    if len(pairs) < 4:
        raise BenchError(f"only {len(pairs)} cycles to compare with the model")
    rms = math.sqrt(sum((a - b) ** 2 for a, b in pairs) / len(pairs))
    return 100.0 * rms / abs(scale_ps), rms, len(pairs)


# FIGURES OF A CLOSED RUN

def listing_of(args, folder):
    _, _, text = run_meas(args, "t1t0", "--wave", str(folder / "loop_wave.txt"), "--n", str(N),
                          "--columns", "medium,fine,state,gear,dcdl,inject")
    (folder / "t1t0.txt").write_text(text)
    return read_listing(text)


def print_common(args, folder, run):
    for name in ("power_mw", "vce_max_v", "vbc_max_v"):
        print(f"{name} = {logged_figure(run['text'], name):.3f}")
    over = sorted(set(re.findall(r"^vce_over (\S+)", run["text"], re.M)))
    if over:
        log(f"VCE above 1.6 V at some time in the run: {', '.join(over)}")


def loop_figures(args, wave, window, own_lock=False):
    figures, message, _ = run_meas(args, "loop", "--wave", str(wave), "--n", str(N), "--window", str(window),
                                   "--gate", "dither")
    if message:
        log(message)
    if own_lock:
        # The bench judges lock and counts over the ten cycles itself; the measurement's own
        # count runs from the start of the wave
        if "locked" in figures:
            print(f"tracking_locked = {figures.pop('locked'):.4f}")
        figures.pop("count_errors", None)
    for name in ["locked", "t1t0_ps", "t1t0_mean_ps", "t1t0_pp_ps", "select_width_periods", "select_margin_ps",
                 "select_end_margin_ps", "setup_ns", "hold_ns", "quiet_ns", "spur_dbc", "period_ps", "count_errors",
                 "compared", "judged"]:
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    return figures


# TYPICAL CORNER: THE WHOLE LOOP

def start_from_open(results):
    """Codes and DCDL code of the start, from two open-loop runs a few medium codes apart: the balance
    where the free period is Tref/N, then the start START_T1T0_PS of T1 - T0 above it (period short)."""
    low, high = sorted(results, key=lambda result: result["codes"][1])
    band = low["codes"][0]
    medium_span = high["codes"][1] - low["codes"][1]
    medium_ps = (high["t0_ps"] - low["t0_ps"]) / medium_span
    if medium_ps <= 0:
        raise BenchError(f"the period does not rise with the medium code ({low['t0_ps']:.2f}, {high['t0_ps']:.2f} ps)")
    fine_ps = medium_ps / 30.0
    target_ps = REFERENCE_PS / N
    start_t0 = target_ps - START_T1T0_PS / N
    medium_exact = low["codes"][1] + (start_t0 - low["t0_ps"]) / medium_ps
    medium = math.floor(medium_exact)
    fine = 32 + round((medium_exact - medium) * medium_ps / fine_ps)
    if fine > 63:
        medium, fine = medium + 1, fine - 30
    dcdl_ps = (high["dcdl"] - low["dcdl"]) / (high["t0_ps"] - low["t0_ps"])
    dcdl = round(low["dcdl"] + (start_t0 - low["t0_ps"]) * dcdl_ps)
    return (band, medium, fine), dcdl, medium_ps


def whole_loop(args, pool, parameters):
    opens = list(pool.map(lambda item: open_loop(args, item[1], item[0]), enumerate(OPEN_CODES[args.corner])))
    for index, result in enumerate(opens):
        describe_open(result, index)
    codes, dcdl, medium_ps = start_from_open(opens)
    band, medium, fine = codes
    print(f"open_medium_step_ps = {medium_ps:.3f}")
    print(f"start_band = {band}")
    print(f"start_medium = {medium}")
    print(f"start_fine = {fine}")
    print(f"start_dcdl = {dcdl}")

    pull_in = PULL_IN_CYCLES["whole"]
    writes = start_writes(band, medium, fine, dcdl=dcdl, pull_in=pull_in)
    stop_ns = stop_ns_of(WHOLE_CYCLE_LIMIT + DITHER_CYCLES + 2)
    folder = args.dir / "closed"
    if args.measure_only:
        run = earlier_run(folder)
    else:
        write_run(args, folder, writes, stop_ns, {"dither_cycles": DITHER_CYCLES, "cycle_limit": WHOLE_CYCLE_LIMIT,
                                                  "medium_walk": MEDIUM_WALK, "finish_cycle": 0})
        log(f"closed loop: band {band} medium {medium} fine {fine} dcdl {dcdl}, at most {stop_ns:.0f} ns")
        run = run_ngspice(folder, stop_ns, "closed loop")
    print_run("closed", run)
    print_common(args, folder, run)
    aborted = next((line for line in run["lines"] if "abort:" in line), None)
    if aborted:
        log(f"the run was ended early: {aborted}")
    figures = loop_figures(args, folder / "loop_wave.txt", WINDOW)

    # Start error: cycles after the pull-in while the codes are still the start's
    rows = listing_of(args, folder)
    acquire = [row for row in rows if row["state"] >= 6.5]
    if not acquire:
        raise BenchError("the closed run never reached the acquisition")
    first_change = next((row["time_ns"] for row in acquire
                         if round(row["medium"]) != medium or round(row["fine"]) != fine), None)
    before = [row["t1t0_ps"] for row in acquire if (first_change is None or row["time_ns"] < first_change)
              and not math.isnan(row["t1t0_ps"])]
    if len(before) < 2:
        raise BenchError("fewer than two counted cycles before the first code change")
    start_t1t0 = sum(before) / len(before)
    print(f"start_t1t0_ps = {start_t1t0:.2f}")

    # Model's replay of the same writes, compared over the acquisition
    model_cpu = 0.0
    try:
        before_cpu = children_cpu()
        params, params_cpu = parameters_of(args, parameters)
        binary = build_model(args)
        start_ns = next(time_ns for time_ns, address, data in write_times(run["lines"])
                        if address == ADDR_CTRL and data & CTRL_START)
        model = replay_writes(args, binary, params, args.dir / "model", writes, codes, start_t1t0,
                              len([row for row in rows if row["time_ns"] >= start_ns]) + 4)
        transistor, model_rows = paired([row for row in rows if row["time_ns"] >= acquire[0]["time_ns"]], model,
                                        start_ns)
        percent, rms, count = rms_difference(transistor, model_rows, start_t1t0)
        print(f"model_rms_diff_ps = {rms:.3f}")
        print(f"model_compared = {count}")
        print(f"model_error_pct = {percent:.2f}")
        model_cpu = children_cpu() - before_cpu + params_cpu
    except BenchError as error:
        log(f"no model comparison: {error}")
    return figures, run, model_cpu


# SLOW AND FAST CORNERS: TWO RUNS

def two_runs(args, pool, parameters):
    opens = list(pool.map(lambda item: open_loop(args, item[1], item[0]), enumerate(OPEN_CODES[args.corner])))
    open_result = opens[0]
    describe_open(open_result, 0)
    params, params_cpu = parameters_of(args, parameters)
    binary = build_model(args)
    folder = args.dir / "model"
    folder.mkdir(parents=True, exist_ok=True)

    # Settling run: the model, its ring and DCDL fitted to the deck's open-loop run
    fitted, ring_offset, dcdl_offset = fitted_params(params, folder, args.corner, open_result)
    print(f"fit_ring_offset_ps = {ring_offset:.3f}")
    print(f"fit_dcdl_offset_ps = {dcdl_offset:.3f}")
    figures, _ = model_figures(binary, fitted, "cold", str(N))
    tag = f"{CORNER_TEMP_C[args.corner]:g}"
    if f"codes.{tag}" not in figures or f"dcdl.{tag}" not in figures:
        raise BenchError(f"the settling run printed no codes.{tag} or dcdl.{tag}")
    band, medium, fine = (int(word) for word in figures[f"codes.{tag}"])
    coarse, dcdl_fine = (int(word) for word in figures[f"dcdl.{tag}"])
    dcdl = coarse * 32 + dcdl_fine
    print(f"settle_lock_us = {float(figures[f'lock_us.{tag}'][0]):.3f}")
    print(f"start_band = {band}")
    print(f"start_medium = {medium}")
    print(f"start_fine = {fine}")
    print(f"start_dcdl = {dcdl}")

    # Transistor run from the settled codes, then a fine step toward mid-range
    pull_in = PULL_IN_CYCLES["two-run"]
    acquire = acquisition_cycle(BIAS_CYCLES, pull_in)
    step_cycle = acquire + TRACK_CYCLES // 2 + 1
    step_fine = fine + STEP_UNITS if fine < 32 else fine - STEP_UNITS
    finish = step_cycle + AFTER_STEP_CYCLES // 2 + 4
    writes = start_writes(band, medium, fine, dcdl=dcdl, gear=GEAR_SINGLE, pull_in=pull_in)
    writes.append((step_cycle, ADDR_FINE, step_fine))
    stop_ns = stop_ns_of(finish + 2)
    run_folder = args.dir / "closed"
    if args.measure_only:
        run = earlier_run(run_folder)
    else:
        write_run(args, run_folder, writes, stop_ns, {"dither_cycles": 100000, "cycle_limit": 100000,
                                                      "medium_walk": MEDIUM_WALK, "finish_cycle": finish})
        log(f"transistor run: band {band} medium {medium} fine {fine} dcdl {dcdl}, step to fine {step_fine} "
            f"at cycle {step_cycle}, {stop_ns:.0f} ns")
        run = run_ngspice(run_folder, stop_ns, "transistor run")
    print_run("closed", run)
    print_common(args, run_folder, run)

    rows = listing_of(args, run_folder)
    times = write_times(run["lines"])
    step_ns = next(time_ns for time_ns, address, data in times if address == ADDR_FINE and data == step_fine)
    tracking = [row for row in rows if row["state"] >= 6.5 and row["time_ns"] < step_ns]
    if len(tracking) < TRACK_CYCLES:
        raise BenchError(f"only {len(tracking)} reference cycles of tracking before the step")
    tracking = tracking[-TRACK_CYCLES:]

    # The step as made: the tracker may have moved the code since the start, and the write
    # reaches the tracker two logic cycles after the write edge
    fine_before = round(tracking[-1]["fine"])
    landed = next((row for row in rows if row["time_ns"] > step_ns
                   and abs(round(row["fine"]) - fine_before) >= STEP_UNITS // 2), None)
    if landed is None:
        raise BenchError("the fine step never reached the fine code")
    step_units = round(landed["fine"]) - fine_before
    print(f"step_units = {step_units}")
    after = [row for row in rows if row["time_ns"] >= landed["time_ns"]][:AFTER_STEP_CYCLES]
    if len(after) < AFTER_STEP_CYCLES:
        raise BenchError(f"only {len(after)} reference cycles after the step")
    count_errors = sum(1 for row in tracking + after if round(row["count"]) != N)
    print(f"count_errors = {count_errors}")
    dcdl_settled = [round(row["dcdl"]) for row in tracking]
    print(f"dcdl_calibrated_min = {min(dcdl_settled)}")
    print(f"dcdl_calibrated_max = {max(dcdl_settled)}")

    # The ten cycles: the dither measurement on the wave up to the step
    names, data = read_wave(run_folder / "loop_wave.txt")
    cut = run_folder / "tracking_wave.txt"
    gate = names.index("dither")
    begin_s = tracking[0]["time_ns"] * 1e-9 - 2.5e-9
    cut.write_text(" ".join(names) + "\n" + "\n".join(
        " ".join(f"{value:.9g}" for value in row[:gate] + [1.2 if row[0] >= begin_s else 0.0] + row[gate + 1:])
        for row in data if row[0] <= step_ns * 1e-9) + "\n")
    # Ten reference cycles hold four or five compared ones, as the gate falls
    loop = loop_figures(args, cut, TRACK_CYCLES // 2 - 1, own_lock=True)
    t1t0 = [row["t1t0_ps"] for row in tracking if not math.isnan(row["t1t0_ps"])]
    if t1t0:
        print(f"start_t1t0_ps = {sum(t1t0) / len(t1t0):.2f}")

    # Decisions after the step must oppose it
    codes_after = [round(row["fine"]) for row in rows if row["time_ns"] >= landed["time_ns"]]
    moves = [b - a for a, b in zip(codes_after, codes_after[1:]) if b != a and abs(b - a) < 8]
    toward = 1 if step_units > 0 else -1
    opposed = bool(moves) and all(move * toward < 0 for move in moves)
    print(f"step_moves = {len(moves)}")
    print(f"step_opposed = {1 if opposed else 0}")
    locked = int(count_errors == 0 and opposed)
    print(f"locked = {locked}")

    # The model's replay of the same writes over the cycles after the step, less the pre-step mean
    model_cpu = params_cpu
    try:
        before_cpu = children_cpu()
        start_ns = next(time_ns for time_ns, address, data in times if address == ADDR_CTRL and data & CTRL_START)
        start_t1t0 = sum(t1t0) / len(t1t0)
        model = replay_writes(args, binary, fitted, folder, writes, (band, medium, fine), start_t1t0,
                              len([row for row in rows if row["time_ns"] >= start_ns]) + 4)
        model_step = step_ns - start_ns
        model_before = [row["t1t0_ps"] for row in model if model_step - TRACK_CYCLES * 5 <= row["time_ns"] < model_step]
        transistor_after, model_after = paired(after, model, start_ns)
        transistor_mean = sum(t1t0) / len(t1t0)
        model_mean = sum(model_before) / len(model_before)
        step_ps = abs(step_units) * N * float(read_params(fitted)[f"fine_step_ps.{CORNER_TEMP_C[args.corner]:g}"][0])
        percent, rms, count = rms_difference([value - transistor_mean for value in transistor_after],
                                             [value - model_mean for value in model_after], step_ps)
        print(f"model_step_ps = {step_ps:.2f}")
        print(f"model_rms_diff_ps = {rms:.3f}")
        print(f"model_compared = {count}")
        print(f"model_error_pct = {percent:.2f}")
        model_cpu += children_cpu() - before_cpu
    except (BenchError, KeyError, StopIteration, ZeroDivisionError) as error:
        log(f"no model comparison: {error}")
    return loop, run, model_cpu


# KNOWN ANSWERS
# The bench's own arithmetic, on hand-written inputs in tests/cases/loop.

def self_test():
    cases = ROOT / "tests" / "cases" / "loop"
    values = read_params(cases / "model.params")
    # Band 3 at 27 C is 317.3 ps at medium 64 and fine 32; 1.08 and 0.04 ps a code.
    checks = [("model period", round(model_period(values, 27, 3, 60, 16), 4), 312.34),
              ("model period between points", round(model_period(values, 76, 3, 64, 32), 4), 321.6)]
    low = {"codes": (3, 60, 32), "t0_ps": 309.5, "dcdl": 179.0}
    high = {"codes": (3, 62, 32), "t0_ps": 311.5, "dcdl": 180.0}
    # 1 ps a medium code; the start period is 312.5 - 1.25 = 311.25 ps, medium 61.75, 22.5 fine units over 61.
    checks.append(("start codes", start_from_open([high, low]), ((3, 61, 54), 180, 1.0)))
    open_result = {"codes": (3, 60, 16), "t0_ps": 320.0, "dcdl": 7 * 32 + 16.0}
    folder = pathlib.Path(os.environ.get("TMPDIR", "/tmp")) / f"loop_self_test_{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        path, ring, dcdl = fitted_params(cases / "model.params", folder, "tt", open_result)
        fitted = read_params(path)
        checks += [("ring offset", round(ring, 4), 7.66),
                   ("fitted period", round(float(fitted["period_ps.27"][3]), 4), 324.96),
                   ("DCDL offset", round(dcdl, 4), 27.15)]
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    transistor = [{"time_ns": 100.0, "t1t0_ps": 1.0}, {"time_ns": 105.0, "t1t0_ps": 2.0},
                  {"time_ns": 130.0, "t1t0_ps": 3.0}]
    model = [{"time_ns": 49.0, "t1t0_ps": 4.0}, {"time_ns": 55.4, "t1t0_ps": 5.0}, {"time_ns": 60.0, "t1t0_ps": 6.0}]
    checks.append(("pairs by time", paired(transistor, model, 50.0), ([1.0, 2.0], [4.0, 5.0])))
    percent, rms, count = rms_difference([1.0, 2.0, float("nan"), 4.0, 5.0], [1.0, 2.0, 3.0, 4.0, 7.0], 10.0)
    checks.append(("rms difference", (round(percent, 4), count), (10.0, 4)))
    failed = [f"{name}: {got} where {want} is right" for name, got, want in checks if got != want]
    for garbled, reader in (("model_garbled.params", read_params), ("listing_garbled.txt", None)):
        try:
            if reader:
                reader(cases / garbled)
            else:
                read_listing((cases / garbled).read_text())
            failed.append(f"{garbled} was read")
        except BenchError:
            pass
    try:
        rms_difference([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 1.0)
        failed.append("three cycles were compared")
    except BenchError:
        pass
    if failed:
        raise BenchError("the bench's own checks fail: " + "; ".join(failed))


# BENCH

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--form", choices=("whole", "two-run"), help="the corner's own form unless given")
    parser.add_argument("--params", help="model parameter file of a named model bench run at this corner, "
                        "in place of the block runs beside the loop (hand runs)")
    parser.add_argument("--reuse-open", help="run folder of an earlier run whose open-loop runs are measured again "
                        "in place of new ones (hand runs)")
    parser.add_argument("--measure-only", action="store_true",
                        help="take the figures again from the closed run already in the folder (hand runs)")
    parser.add_argument("--self-test", action="store_true", help="run the known-answer checks alone")
    args = parser.parse_args()
    if args.self_test:
        self_test()
        print("loop: known answers pass", file=sys.stderr)
        return 0
    if not args.dir:
        raise BenchError("give --dir or run under signoff")
    if args.corner not in CORNER_TEMP_C:
        raise BenchError(f"no corner {args.corner}")
    args.form = args.form or ("whole" if args.corner == "tt" else "two-run")
    args.dir = pathlib.Path(args.dir).resolve()
    args.dir.mkdir(parents=True, exist_ok=True)
    args.header = os.environ.get("SIGNOFF_HEADER")
    args.netlist = os.environ.get("SIGNOFF_NETLIST")
    args.npn = loop_deck.npn_devices(cell_files(args))
    wall = time.time()

    # BUILD
    args.build = args.dir / "build"
    subprocess.run([str(ROOT / "benches" / "loop" / "build_ctrl.sh"), str(args.build / "logic")],
                   check=True, stdout=subprocess.DEVNULL)
    subprocess.run(["make", "-s", "-C", str(ROOT / "meas"), f"BUILD={args.build / 'meas'}"],
                   check=True, stdout=subprocess.DEVNULL)
    args.meas = args.build / "meas" / "rinft_meas"

    # RUNS
    # Open-loop runs and the model bench's block runs are parallel workers, one ngspice each.
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        parameters = start_parameters(args, pool)
        if args.form == "whole":
            figures, run, model_cpu = whole_loop(args, pool, parameters)
        else:
            figures, run, model_cpu = two_runs(args, pool, parameters)

    print(f"sim_ns = {run['end_ns']:.1f}")
    print(f"cpu_s = {run['cpu']:.1f}")
    print(f"cpu_s_per_ns = {run['cpu'] / max(run['end_ns'], 1e-9):.2f}")
    print(f"cpu_model_s = {model_cpu:.1f}")
    print(f"cpu_total_s = {children_cpu():.1f}")
    print(f"wall_s = {time.time() - wall:.0f}")
    return 0 if "locked" in figures or args.form == "two-run" else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
