#!/usr/bin/env python3
"""Closed loop of RINFT on transistors at one corner, started from a supply ramp with rinft_ctrl in manual mode."""

import argparse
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

# Start codes (band, medium, fine) for manual mode, far enough from the lock code of their corner
# that the start error is at least 20 ps of T1 - T0. One medium code moves T1 - T0 by about 20 ps.
# At tt, medium 60 started only 8.2 ps from balance (run t2), so the typical start is one code
# lower. The slow codes ran at 315.5 ps in run s1, and the fast codes are not checked yet; a change
# to the bias or the DACs moves them all.
PRESETS = {"tt": (3, 59, 32), "slow": (0, 45, 32), "fast": (5, 64, 32)}

# Register writes, in logic cycles after the power-on reset. The logic's own reset synchroniser
# holds the registers two cycles longer, so the first write comes at cycle 3.
FIRST_WRITE = 3
CTRL_ENABLE, CTRL_START, CTRL_MANUAL = 1 << 0, 1 << 6, 1 << 7

RAMP_NS = 2.0
RESET_NS = 25.0            # power-on reset, released once the reference receiver and halver run
WINDOW = 8                 # compared reference cycles at least, judged over the dither
POWER_WINDOW_NS = 80.0     # supply currents averaged over the end of the run
DCDL_STATE = 6             # sequencer state whose cycles give the start error (codes still preset)
CORNER_TEMP_C = {"tt": 27, "slow": 125, "fast": -40}

# Simulated time at most. About 4.4 s of CPU a simulated ns before en and 9 s after, so the
# slow and fast corners end well inside the bench's time-out even when their loops never dither.
# The model replay of the typical start puts the first single-step reversal at about 1.05 us, and
# the dither then runs for 100 ns more.
STOP_NS = {"tt": 1250.0, "slow": 600.0, "fast": 600.0}


class BenchError(Exception):
    pass


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


# RUN FOLDER

def write_writes(folder, band, medium, fine):
    ctrl = CTRL_ENABLE | (N << 1) | CTRL_MANUAL
    writes = [(FIRST_WRITE, 0x0, ctrl),
              (FIRST_WRITE + 1, 0x2, band | (medium << 8)),
              (FIRST_WRITE + 2, 0x3, fine),
              (FIRST_WRITE + 3, 0x0, ctrl | CTRL_START)]
    (folder / "writes.txt").write_text("".join(f"{cycle} {address:x} {data:04x}\n"
                                               for cycle, address, data in writes))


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


# NGSPICE

def run_ngspice(folder, stop_ns):
    """Runs the deck and relays the wrapper's progress lines while it runs."""
    write_spiceinit(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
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
                    log(f"{match.group(1)} of {stop_ns:.0f} ns simulated, {match.group(2)}")
                else:
                    log(text)
        status = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {status})")
    if "FATAL" in text:
        raise BenchError(f"the logic stopped in {folder}: " + text[text.index("FATAL"):][:200])
    if not (folder / "loop_wave.txt").exists():
        raise BenchError(f"ngspice wrote no waveform in {folder}")
    return cpu, text, lines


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


# START ERROR

def start_error(listing):
    """Mean T1 - T0 over the cycles of the DCDL search, when injection has pulled the phase in and
    the codes are still the presets."""
    values, columns = [], None
    for row in listing.splitlines():
        words = row.split()
        if row.startswith("#"):
            columns = words[1:]
            continue
        if columns is None or "state" not in columns or "t1t0_ps" not in columns:
            raise BenchError("the T1 - T0 listing has no state or t1t0_ps column")
        if len(words) != len(columns) or words[columns.index("t1t0_ps")] == "nan":
            continue
        if round(float(words[columns.index("state")])) == DCDL_STATE:
            values.append(float(words[columns.index("t1t0_ps")]))
    if len(values) < 2:
        raise BenchError("fewer than two counted reference cycles in the DCDL search")
    return sum(values) / len(values)


# MODEL REPLAY
# The model bench's own block runs give the parameter file; they run beside the closed loop,
# one ngspice at a time, because benches share no results.

def start_parameters(args):
    """Starts the model bench's parameter extraction, or says why it cannot run."""
    script = ROOT / "benches" / "model" / "run.py"
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_TEMP") if not os.environ.get(name)]
    if not script.is_file():
        return None, f"{script} is missing"
    if missing:
        return None, "the model bench's block runs need " + ", ".join(missing) + " (run under signoff)"
    folder = args.dir / "model"
    folder.mkdir(parents=True, exist_ok=True)
    out = open(folder / "params.out", "w")
    err = open(folder / "params.err", "w")
    process = subprocess.Popen([sys.executable, str(script), "--only-params", "--jobs", "1", "--dir", str(folder)],
                               stdout=out, stderr=err)
    return process, None


def model_agreement(args, parameters, band, medium, fine, start_t1t0_ps, start_ns, listing_path):
    """Replays the start in the model and compares its acquisition with the transistors'."""
    process, reason = parameters
    if getattr(args, "params", None):
        params = pathlib.Path(args.params).resolve()
    elif process is None:
        raise BenchError(f"no model comparison: {reason}")
    elif process.wait() != 0:
        message = (args.dir / "model" / "params.err").read_text(errors="replace").strip().splitlines()
        raise BenchError("no model comparison: the model bench's parameter extraction failed: "
                         + (message[-1] if message else f"exit {process.returncode}"))
    else:
        params = args.dir / "model" / "rinft_params.txt"
    if not params.is_file():
        raise BenchError(f"no model comparison: {params} was not written")

    model_dir = ROOT / "model"
    build = args.dir / "build" / "model"
    binary = build / "rinft_model"
    result = subprocess.run(["make", "-s", "-C", str(model_dir), f"BUILD={build}", str(binary)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError("no model comparison: the loop model does not build:\n" + result.stdout[-1000:])

    folder = args.dir / "model"
    start = folder / "replay_start.txt"
    cycles = 0
    for row in listing_path.read_text().splitlines():
        words = row.split()
        if not row.startswith("#") and words and float(words[0]) >= start_ns:
            cycles += 1
    start.write_text(f"n = {N}\nband = {band}\nmedium = {medium}\nfine = {fine}\n"
                     f"t1t0_ps = {start_t1t0_ps:.3f}\ntemperature_c = {os.environ.get('SIGNOFF_TEMP', CORNER_TEMP_C[args.corner])}\n"
                     f"reference_cycles = {2 * cycles + 40}\n")
    result = subprocess.run([str(binary), str(params), "replay", str(start)], capture_output=True, text=True)
    (folder / "replay.txt").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError("no model comparison: rinft_model replay failed: " + result.stderr.strip()[-300:])
    figures, message, _ = run_meas(args, "agree", "--transistor", str(listing_path), "--model",
                                   str(folder / "replay.txt"), "--start", f"{start_ns}n")
    if message:
        log(message)
    return figures


# CLOSED LOOP

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--step-ps", type=float, default=12.5)
    parser.add_argument("--stop-ns", type=float, help="limit in place of the corner's own; the wrapper ends the run sooner")
    parser.add_argument("--presets", help="band,medium,fine in place of the corner's own")
    parser.add_argument("--solver", choices=("klu", "sparse"), default="sparse",
                        help="matrix solver; KLU stops at the first select pulse (loop-closing notes)")
    parser.add_argument("--no-model", action="store_true", help="skip the model comparison")
    parser.add_argument("--params", help="model parameter file of a named run of the model bench at this corner, "
                        "in place of the block runs beside the loop (hand runs)")
    parser.add_argument("--measure-only", action="store_true",
                        help="take the figures again from the run folder's last closed loop")
    args = parser.parse_args()
    if not args.dir:
        raise BenchError("give --dir or run under signoff")
    args.dir = pathlib.Path(args.dir).resolve()
    args.dir.mkdir(parents=True, exist_ok=True)
    args.header = os.environ.get("SIGNOFF_HEADER")
    args.netlist = os.environ.get("SIGNOFF_NETLIST")
    if args.stop_ns is None:
        args.stop_ns = STOP_NS[args.corner]

    # BUILD
    build = args.dir / "build"
    subprocess.run([str(ROOT / "benches" / "loop" / "build_ctrl.sh"), str(build / "logic")],
                   check=True, stdout=subprocess.DEVNULL)
    subprocess.run(["make", "-s", "-C", str(ROOT / "meas"), f"BUILD={build / 'meas'}"],
                   check=True, stdout=subprocess.DEVNULL)
    args.meas = build / "meas" / "rinft_meas"

    # DECK
    folder = args.dir / "closed"
    if args.measure_only:
        return measure_again(args, folder)
    if args.presets:
        band, medium, fine = (int(word) for word in args.presets.split(","))
    else:
        band, medium, fine = PRESETS[args.corner]
    folder.mkdir(parents=True, exist_ok=True)
    write_writes(folder, band, medium, fine)
    shutil.copy(build / "logic" / "loop_ctrl.vvp", folder / "loop_ctrl.vvp")
    options = argparse.Namespace(
        corner=args.corner, header=args.header, netlist=args.netlist,
        logic=str(build / "logic" / "loop_ctrl.inc"), stop_ns=args.stop_ns, step_ps=args.step_ps,
        ramp_ns=RAMP_NS, reset_ns=RESET_NS, power_window_ns=POWER_WINDOW_NS, solver=args.solver,
        npn=loop_deck.npn_devices(cell_files(args)))
    (folder / "loop.cir").write_text(loop_deck.deck(options))
    log(f"presets band {band} medium {medium} fine {fine}, N = {N}, at most {args.stop_ns:.0f} ns")

    # LOOP
    if args.no_model:
        parameters = (None, "--no-model was given")
    elif args.params:
        parameters = (None, f"parameters from {args.params}")
    else:
        parameters = start_parameters(args)
    try:
        return closed_loop(args, folder, parameters, band, medium, fine)
    finally:
        if parameters[0] is not None and parameters[0].poll() is None:
            parameters[0].kill()
            parameters[0].wait()


def measure_again(args, folder):
    text = (folder / "ngspice.log").read_text(errors="replace")
    lines = [line[line.index("loop_ctrl:") + len("loop_ctrl:"):].strip()
             for line in text.replace("\r", "\n").splitlines() if "loop_ctrl:" in line]
    writes = (folder / "writes.txt").read_text().split("\n")
    band_write = next(line.split() for line in writes if line.split()[1:2] == ["2"])
    fine_write = next(line.split() for line in writes if line.split()[1:2] == ["3"])
    band, medium, fine = int(band_write[2], 16) & 7, int(band_write[2], 16) >> 8, int(fine_write[2], 16)
    reason = f"parameters from {args.params}" if args.params else "--measure-only was given"
    return figures_of(args, folder, (None, reason), band, medium, fine, 0.0, text, lines)


def closed_loop(args, folder, parameters, band, medium, fine):
    wall = time.time()
    cpu, text, lines = run_ngspice(folder, args.stop_ns)
    log(f"closed loop: {time.time() - wall:.0f} s")
    return figures_of(args, folder, parameters, band, medium, fine, cpu, text, lines)


def figures_of(args, folder, parameters, band, medium, fine, cpu, text, lines):
    end_ns = logged_figure(text, "end_ns") * 1e9
    stopped = re.search(r"^.*(Timestep too small|received NaN).*$", text, re.M)
    if stopped:
        log(f"ngspice stopped the run: {stopped.group(0).strip()}")
    aborted = next((line for line in lines if "abort:" in line), None)
    if aborted:
        log(f"the run was ended early: {aborted}")
    elif not any(line.endswith("finish") for line in lines):
        log(f"the fine gear did not dither within {args.stop_ns:.0f} ns")

    # FIGURES
    for name in ("power_mw", "vce_max_v", "vce_start_max_v"):
        print(f"{name} = {logged_figure(text, name):.3f}")
    over = sorted(set(re.findall(r"^vce_over (\S+)", text, re.M)))
    if over:
        log(f"VCE above 1.6 V at some time in the run: {', '.join(over)}")
    wave = str(folder / "loop_wave.txt")
    figures, message, _ = run_meas(args, "loop", "--wave", wave, "--n", str(N), "--window", str(WINDOW),
                                   "--gate", "dither")
    if message:
        log(message)
    _, _, listing = run_meas(args, "t1t0", "--wave", wave, "--n", str(N),
                             "--columns", "medium,fine,state,gear,dcdl")
    (folder / "t1t0.txt").write_text(listing)
    start_t1t0_ps = None
    try:
        start_t1t0_ps = start_error(listing)
        print(f"start_t1t0_ps = {start_t1t0_ps:.2f}")
    except BenchError as error:
        log(str(error))
    for name in ["locked", "t1t0_ps", "t1t0_mean_ps", "t1t0_pp_ps", "t1t0_last_ps", "select_width_periods",
                 "select_margin_ps", "select_end_margin_ps", "setup_ns", "hold_ns", "quiet_ns", "spur_dbc",
                 "period_ps", "count_errors", "compared", "judged"]:
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")

    # MODEL
    start_write = [float(match.group(1)) / 1000 for line in lines
                   for match in [re.match(r"(\d+) ps write 0 (\w+)", line)] if match and int(match.group(2), 16) & CTRL_START]
    model_cpu = 0.0
    try:
        if start_t1t0_ps is None or not start_write:
            raise BenchError("no model comparison: the run has no start error or no start write")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        agreement = model_agreement(args, parameters, band, medium, fine, start_t1t0_ps, start_write[0],
                                    folder / "t1t0.txt")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        model_cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        for name in ("model_error_pct", "transistor_dither_ns", "model_dither_ns", "model_rms_diff_ps"):
            if name in agreement:
                print(f"{name} = {agreement[name]:.3f}")
    except BenchError as error:
        log(str(error))

    print(f"sim_time_ns = {end_ns:.1f}")
    print(f"cpu_loop_s = {cpu:.1f}")
    print(f"cpu_model_s = {model_cpu:.1f}")
    print(f"cpu_total_s = {cpu + model_cpu:.1f}")
    return 0 if "locked" in figures else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
