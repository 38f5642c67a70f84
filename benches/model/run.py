#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's parameter file, then the loop model."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402

ROOT = decks.ROOT
TEMPS = (-40, 27, 125)
REFERENCE_PS = 5000.0
TARGET_PS = REFERENCE_PS / 16           # 3.2 GHz
MEDIUM_CODES = (60, 68)
FINE_CODES = (16, 48)
RAMP_SHIFTS = (0.0, 0.2, 0.4, 0.6, 0.8)  # DCDL offset moves, in DCDL steps

# Ring period at medium 64, fine 32 by process, 10% above the typical figures, only to size
# the transients: a guess that is too long costs time, one that is too short fails the window.
PROCESS_SCALE = {"tt": 1.0, "ss": 1.27, "ff": 0.8, "sf": 1.1, "fs": 0.9}


def period_guess(process, band):
    return PROCESS_SCALE.get(process, 1.0) * 1.1 * (276.0 + 14.4 * band)


def tag(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


class BenchError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# NGSPICE RUNS

class Runner:
    def __init__(self, folder, jobs):
        self.folder = folder
        self.jobs = jobs
        self.cpu_s = {}
        self.lock = threading.Lock()
        models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        lines = ["set num_threads=1", f"setcs sourcepath = ( $sourcepath {models / 'models'} )"]
        lines += [f"osdi {models / 'osdi' / name}"
                  for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        self.spiceinit = "\n".join(lines) + "\n"

    def run(self, name, text, group, outputs=("ring.txt",)):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        (folder / ".spiceinit").write_text(self.spiceinit)
        (folder / "deck.cir").write_text(text)
        with open(folder / "ngspice.log", "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu_s[group] = self.cpu_s.get(group, 0.0) + usage.ru_utime + usage.ru_stime
        result = process
        text = (folder / "ngspice.log").read_text(errors="replace")
        # A singular matrix met and left behind during the operating point is a warning only;
        # a run that stops early is caught by its waveform's end time.
        problems = [line for line in text.splitlines()
                    if re.search(r"\berror\b|too small|aborted|fatal", line, re.I)
                    and "Reference value" not in line]
        if result.returncode != 0 or problems:
            detail = problems[0] if problems else f"exit {result.returncode}"
            raise BenchError(f"ngspice failed in {folder}: {detail.strip()}")
        for output in outputs:
            if not (folder / output).exists():
                raise BenchError(f"ngspice wrote no {output} in {folder}")
        return folder

    def map(self, function, items):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(function, items))


def check_temperature(columns, temp, where):
    values = columns.get("v(temperature)")
    if not values or any(abs(value - temp) > 1e-6 for value in values):
        raise BenchError(f"{where} did not run at {temp} C")


def check_end(columns, stop_ps, where):
    if columns["time"][-1] < stop_ps * 1e-12 * 0.999:
        raise BenchError(f"{where} stopped at {columns['time'][-1]:.4g} s, before {stop_ps * 1e-12:.4g} s")


# RING PERIODS

def ring_bands(bench, temp, guesses, window, settle):
    """Periods of bands 0 to 7 at medium 64, fine 32, in one transient. Each band holds for
    window guessed periods and is measured after settle of them."""
    starts = [0.0]
    for band in range(8):
        starts.append(starts[-1] + (window + 2 if band == 0 else window) * guesses[band])
    step = min(guesses) / 50
    text = decks.ring_bands(bench.header, bench.netlist, temp, 64, 32, starts[:8], step, starts[8])
    folder = bench.runner.run(f"ring_bands_{temp}", text, "ring")
    columns = measure.read_table(folder / "ring.txt")
    check_temperature(columns, temp, folder.name)
    check_end(columns, starts[8], folder.name)
    edges = measure.crossings(columns["time"], columns["diff"])
    periods = []
    for band in range(8):
        begin = starts[band] + (settle + 2 if band == 0 else settle) * guesses[band]
        try:
            period, count = measure.mean_period(edges, begin * 1e-12, starts[band + 1] * 1e-12 - 1e-12,
                                                least=3)
        except measure.MeasureError as error:
            raise BenchError(f"band {band} at {temp} C: {error}")
        periods.append(period * 1e12)
    log(f"bands at {temp} C: " + " ".join(f"{period:.2f}" for period in periods) + " ps")
    return periods


def ring_codes(bench, temp, band, medium, fine, period_ps):
    step = period_ps / 50
    stop = 8.5 * period_ps
    text = decks.ring_codes(bench.header, bench.netlist, temp, band, medium, fine, step, stop)
    folder = bench.runner.run(f"ring_b{band}_m{medium}_f{fine}_{temp}", text, "ring")
    columns = measure.read_table(folder / "ring.txt")
    check_temperature(columns, temp, folder.name)
    check_end(columns, stop, folder.name)
    edges = measure.crossings(columns["time"], columns["diff"])
    if len(edges) < 8:
        raise BenchError(f"{folder.name}: {len(edges)} rising edges, 8 needed")
    # Both runs of a pair start alike, so the start-up and the npn self-heating cancel.
    return (edges[7] - edges[4]) / 3 * 1e12


def ring_figures(bench):
    # The typical temperature first, with guessed periods; the others from its periods
    guesses = [period_guess(bench.process, band) for band in range(8)]
    bands = {27: ring_bands(bench, 27, guesses, 7, 2.5)}
    others = [temp for temp in TEMPS if temp != 27]
    results = bench.runner.map(
        lambda temp: ring_bands(bench, temp, [1.04 * period for period in bands[27]], 6.5, 2), others)
    bands.update(zip(others, results))
    middle = bands[27]
    band = min(range(8), key=lambda code: abs(middle[code] - TARGET_PS))
    jobs = [(temp, medium, 32) for temp in TEMPS for medium in MEDIUM_CODES]
    jobs += [(temp, 64, fine) for temp in TEMPS for fine in FINE_CODES]
    results = bench.runner.map(
        lambda job: ring_codes(bench, job[0], band, job[1], job[2], bands[job[0]][band]), jobs)
    period = dict(zip(jobs, results))
    medium_step, fine_step = {}, {}
    for temp in TEMPS:
        medium_step[temp] = (period[(temp, MEDIUM_CODES[1], 32)] - period[(temp, MEDIUM_CODES[0], 32)]) \
            / (MEDIUM_CODES[1] - MEDIUM_CODES[0])
        fine_step[temp] = (period[(temp, 64, FINE_CODES[1])] - period[(temp, 64, FINE_CODES[0])]) \
            / (FINE_CODES[1] - FINE_CODES[0])
        if medium_step[temp] <= 0 or fine_step[temp] <= 0:
            raise BenchError(f"the period does not grow with the DAC codes at {temp} C")
    return bands, band, medium_step, fine_step


# TUNING SETTLING

BOLTZMANN_OVER_Q = 8.617333e-5


def cross_share(columns, temp):
    """Share of the stage's tail current in its cross-coupled pair, read from the VBE of the two
    equal diode npn under the pairs, which carry the two tail currents."""
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    shares = []
    for t1, s1, t2, s2 in zip(columns["v(xstage1.t1)"], columns["v(xstage1.s1)"],
                              columns["v(xstage1.t2)"], columns["v(xstage1.s2)"]):
        shares.append(1.0 / (1.0 + measure.exp_clipped(((t1 - s1) - (t2 - s2)) / thermal)))
    return shares


def settle_figures(bench, temp):
    fine_at, medium_at, window = 2.0, 42.0, 40.0
    text = decks.tuning_settle(bench.header, bench.netlist, temp, 64, 32, fine_at, medium_at,
                               medium_at + window)
    folder = bench.runner.run(f"settle_{temp}", text, "settle", outputs=("settle.txt",))
    columns = measure.read_table(folder / "settle.txt")
    check_temperature(columns, temp, folder.name)
    check_end(columns, (medium_at + window) * 1e3, folder.name)
    share = cross_share(columns, temp)
    time = columns["time"]
    figures = {}
    for name, start in (("fine", fine_at), ("medium", medium_at)):
        try:
            tau = measure.settle_time(time, share, start * 1e-9, (start + window - 5) * 1e-9,
                                      (start + window - 0.5) * 1e-9)
        except measure.MeasureError as error:
            raise BenchError(f"{name} step at {temp} C: {error}")
        figures[name] = tau * 1e9
    return figures


# COMPARATOR

def comparison(bench, temp, interval_ps, coarse, fine, delay_only=False):
    kind = "delay" if delay_only else "compare"
    name = f"{kind}_{coarse}_{fine}_{interval_ps:.3f}_{temp}"
    text = decks.comparison(bench.header, bench.netlist, temp, interval_ps, coarse, fine, delay_only)
    folder = bench.runner.run(name, text, "comparator", outputs=("edges.txt",))
    columns = measure.read_table(folder / "edges.txt")
    check_temperature(columns, temp, folder.name)
    check_end(columns, (4400.0 if not delay_only else 3000.0), folder.name)
    half = columns["v(vdd)"][-1] / 2
    line = measure.crossings(columns["time"], columns["v(line_out)"], half)
    fixed = measure.crossings(columns["time"], columns["v(fixed_out)"], half)
    if not line or not fixed:
        raise BenchError(f"{name}: no edge at the DCDL or matched path output")
    delay = (line[0] - fixed[0]) * 1e12 + interval_ps          # DCDL less matched path
    if delay_only:
        return delay
    decision = measure.level_at(columns["time"], columns["v(early)"], decks.T_SAMPLE_NS * 1e-9,
                                2 * half)
    if decision is None:
        raise BenchError(f"{name}: the held decision is not at a logic level")
    return decision


def trip_point(bench, temp, coarse, fine, low, high, resolution=0.1):
    """Interval at which the decision turns early, by bisection from a bracket that is widened
    until it holds the trip point."""
    width = high - low
    for _ in range(6):
        if comparison(bench, temp, low, coarse, fine) == 0:
            break
        low -= width
        width *= 2
    else:
        raise BenchError(f"no late decision at code {coarse}.{fine}")
    for _ in range(6):
        if comparison(bench, temp, high, coarse, fine) == 1:
            break
        high += width
        width *= 2
    else:
        raise BenchError(f"no early decision at code {coarse}.{fine}")
    while high - low > resolution:
        middle = (low + high) / 2
        if comparison(bench, temp, middle, coarse, fine):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def comparator_figures(bench, temp, interval_ps=TARGET_PS):
    delay = {}

    def run_delays(codes):
        codes = [code for code in codes if code not in delay]
        results = bench.runner.map(
            lambda code: comparison(bench, temp, interval_ps, code[0], code[1], True), codes)
        delay.update(zip(codes, results))

    run_delays([(0, 0), (15, 0)])
    coarse_step = (delay[(15, 0)] - delay[(0, 0)]) / 15
    if coarse_step <= 0:
        raise BenchError("the DCDL delay does not grow with the coarse code")
    def line(code):
        return delay[(coarse, 0)] + code * fine_step

    # Coarse code whose fine range holds the interval less the detector's offset near its
    # middle. The offset, from one trip point found coarsely, moves the choice by a coarse
    # code or two on the extracted detector, so the code is chosen again once it is known.
    offset, fine_step, middle = 0.0, 2.3, 15
    for _ in range(3):
        coarse = max(0, min(15, round((interval_ps - offset - delay[(0, 0)] - middle * fine_step) / coarse_step)))
        run_delays([(coarse, 0), (coarse, 31)])
        fine_step = (delay[(coarse, 31)] - delay[(coarse, 0)]) / 31
        if fine_step <= 0:
            raise BenchError("the DCDL delay does not grow with the fine code")
        offset = trip_point(bench, temp, coarse, middle, line(middle) - 10, line(middle) + 40, 1.0) - line(middle)
        if 0 <= (interval_ps - offset - delay[(coarse, 0)]) // fine_step < 31:
            break

    # The stored T0 dithers between the two fine codes whose trip points bracket the interval;
    # both trip points are found finely.
    trips = {}
    for _ in range(3):
        low = int((interval_ps - offset - delay[(coarse, 0)]) // fine_step)
        if not 0 <= low < 31:
            raise BenchError(f"{interval_ps} ps lies outside the fine range of coarse code {coarse}")
        for code in (low, low + 1):
            if code not in trips:
                guess = line(code) + offset
                trips[code] = trip_point(bench, temp, coarse, code, guess - 1.5, guess + 1.5)
        offset = sum(trips[code] - line(code) for code in (low, low + 1)) / 2
        if trips[low] <= interval_ps < trips[low + 1]:
            break
    else:
        raise BenchError("no pair of fine codes brackets the interval")
    return {
        "dcdl_delays": dict(delay),
        "dcdl_coarse_code": coarse,
        "detector_offset_ps": offset,
        "comparator_offset_ps": (trips[low] + trips[low + 1]) / 2 - interval_ps,
        "trip_low_ps": trips[low] - interval_ps,
        "trip_high_ps": trips[low + 1] - interval_ps,
        "stored_code": coarse * 32 + low,
    }


def dcdl_line(delay, coarse, detector_offset_ps):
    """The model's DCDL from the delays of codes 0.0, 15.0, C.0 and C.31 at one temperature: the
    coarse step across the whole range, the fine step of code C, and an offset that puts the line
    through C.0 and adds the detector's offset, so that the model stores T0 at the code that the
    transistors store."""
    coarse_step = (delay[(15, 0)] - delay[(0, 0)]) / 15
    fine_step = (delay[(coarse, 31)] - delay[(coarse, 0)]) / 31
    if coarse_step <= 0 or fine_step <= 0:
        raise BenchError("the DCDL delay does not grow with its code")
    return {"dcdl_offset_ps": delay[(coarse, 0)] - coarse * coarse_step + detector_offset_ps,
            "dcdl_coarse_ps": coarse_step, "dcdl_fine_ps": fine_step}


def dcdl_figures(bench, comparator, corner_temp, interval_ps=TARGET_PS):
    """The DCDL's delay at each temperature point, at the codes that the comparator figures used;
    the detector's offset is held at its value at the corner's own temperature."""
    coarse = comparator["dcdl_coarse_code"]
    codes = [(0, 0), (15, 0), (coarse, 0), (coarse, 31)]
    jobs = [(temp, code) for temp in TEMPS if temp != corner_temp for code in codes]
    results = bench.runner.map(
        lambda job: comparison(bench, job[0], interval_ps, job[1][0], job[1][1], True), jobs)
    delays = {temp: {} for temp in TEMPS}
    delays[corner_temp] = comparator["dcdl_delays"]
    for (temp, code), value in zip(jobs, results):
        delays[temp][code] = value
    return {temp: dcdl_line(delays[temp], coarse, comparator["detector_offset_ps"]) for temp in TEMPS}


# JITTER
# The ring's impulse sensitivity comes from differential charge kicks into the first stage's
# outputs, spaced 2.5 periods apart in one transient so that each kick lands at a new phase.
# The stage's noise comes from .noise with its inputs at the cycle's common mode, where its
# input pair switches; at points of the cycle where the pair is switched the operating point
# does not converge (see the model notes), so this noise stands for the whole cycle. Noise of
# the bias core and DACs reaches every stage at once, so it is summed over the four stages as
# fully correlated; the rest is summed as independent. The slow noise is weighted with |h|,
# because .noise gives no sign for the way a source's share of the output swaps with the
# cycle; this bounds its upconversion from above.

KICKS = 20
KICK_START = 15                  # periods; the period settles over about 5 ns after start-up
KICK_SPACING = 2.5               # periods
KICK_FC = 2.0
STAGES = 4
SHARED = (".xbias.", ".xmedium.", ".xfine.")
# Bias outputs that feed one stage alone: its tuning mirrors and its tap sinks (ib2 to ib5)
DEDICATED = re.compile(r"\.xbias\.x[a-z]*(idp|icc)[1-4]\.|\.xbias\.x[a-z]*ib[2-5]\.")
WHITE_FROM_HZ, WHITE_TO_HZ = 1e9, 1e10
SLOW_HZ = 1e6                    # where the slow noise is fitted as 1/f


def shared_device(name):
    return any(tag in name for tag in SHARED) and not DEDICATED.search(name)


def sensitivity(bench, temp, band, period_ps):
    start = KICK_START * period_ps
    kicks = [start + index * KICK_SPACING * period_ps + index * period_ps / KICKS for index in range(KICKS)]
    stop = kicks[-1] + 3 * period_ps
    text = decks.ring_kicks(bench.header, bench.netlist, temp, band, 64, 32, kicks, KICK_FC,
                            period_ps / bench.jitter_steps, stop)
    folder = bench.runner.run(f"kicks_{temp}", text, "jitter")
    columns = measure.read_table(folder / "ring.txt")
    check_temperature(columns, temp, folder.name)
    check_end(columns, stop, folder.name)
    time = columns["time"]
    rising = measure.crossings(time, columns["diff"])
    falling = measure.crossings(time, columns["diff"], rising=False)
    begin = (KICK_START - 4) * period_ps * 1e-12
    before = [edge for edge in rising if begin < edge < kicks[0] * 1e-12]
    period, _ = measure.mean_period(before, 0, kicks[0] * 1e-12, least=2)
    edges = sorted([(edge, False) for edge in rising if edge > begin]
                   + [(edge, True) for edge in falling if edge > begin])
    centres = [(kick + 2) * 1e-12 for kick in kicks]
    steps, fitted = measure.phase_steps([edge for edge, _ in edges], [flag for _, flag in edges],
                                        centres, 0.75 * period)
    phases = []
    for centre in centres:
        last = max(edge for edge in rising if edge <= centre)
        phases.append(((centre - last) / fitted) % 1.0)
    charge = KICK_FC * 1e-15
    isf = sorted((phase, step / charge) for phase, step in zip(phases, steps))

    # Common mode of the first stage's inputs (the multiplexer output) over the last free cycle
    cycle = [edge for edge in rising if edge < kicks[0] * 1e-12][-2:]
    inputs = [value for moment, value in zip(time, columns["v(out_p)"]) if cycle[0] <= moment <= cycle[1]]
    common_mode = (max(inputs) + min(inputs)) / 2
    return isf, fitted, common_mode


def stage_noise(bench, temp, band, common_mode):
    text = decks.stage_noise(bench.header, bench.netlist, temp, band, 64, 32, common_mode)
    folder = bench.runner.run(f"noise_{temp}", text, "jitter", outputs=("noise.raw",))
    vectors = measure.read_ascii_raw(folder / "noise.raw")
    (folder / "noise.raw").unlink()             # megabytes of per-device spectra
    frequency = vectors["frequency"]
    total = [value ** 2 for value in vectors["inoise_spectrum"]]
    impedance = [output / current for output, current in
                 zip(vectors["onoise_spectrum"], vectors["inoise_spectrum"])]
    shared = [0.0] * len(frequency)
    for name in measure.device_totals(list(vectors)):
        if shared_device(name):
            shared = [sum_ + (value / z) ** 2 for sum_, value, z in zip(shared, vectors[name], impedance)]
    local = [whole - part for whole, part in zip(total, shared)]

    figures = {}
    for name, spectrum in (("local", local), ("shared", shared)):
        band_values = [value for f, value in zip(frequency, spectrum) if WHITE_FROM_HZ <= f <= WHITE_TO_HZ]
        if not band_values:
            raise BenchError("no noise points in the white band")
        white = sum(band_values) / len(band_values)
        slow = max(measure.value_at(frequency, spectrum, SLOW_HZ) - white, 0.0)
        figures[name] = (white, slow)
    return figures


def jitter_figures(bench, temp, band, period_ps):
    isf, period, common_mode = sensitivity(bench, temp, band, period_ps)
    noise = stage_noise(bench, temp, band, common_mode)
    weight = {"local": STAGES, "shared": STAGES ** 2}
    mean_square = sum(h * h for _, h in isf) / len(isf)
    mean_size = sum(abs(h) for _, h in isf) / len(isf)
    white = sum(weight[name] * mean_square * noise[name][0] for name in weight)
    slow = sum(weight[name] * mean_size ** 2 * noise[name][1] for name in weight)
    figures = {
        "ring_jitter_fs_per_cycle": (period * white / 2) ** 0.5 * 1e15,
        "ring_flicker_corner_hz": SLOW_HZ * slow / white,
        "isf_peak_ps_per_fc": max(abs(h) for _, h in isf) * 1e-3,
        "isf_mean_ps_per_fc": sum(h for _, h in isf) / len(isf) * 1e-3,
        "isf_rms_ps_per_fc": mean_square ** 0.5 * 1e-3,
        "kick_period_ps": period * 1e12,
        "noise_common_mode_v": common_mode,
        "noise_white_local_pa_rthz": noise["local"][0] ** 0.5 * 1e12,
        "noise_white_shared_pa_rthz": noise["shared"][0] ** 0.5 * 1e12,
        "noise_slow_local_pa_rthz": noise["local"][1] ** 0.5 * 1e12,
        "noise_slow_shared_pa_rthz": noise["shared"][1] ** 0.5 * 1e12,
    }
    return figures, isf, noise


# INJECTION

def injection_figures(bench, temp, band, period_ps):
    """Lengthening of the period after a forced edge placed with no phase error."""
    step = period_ps / 100
    stop = 10.5 * period_ps
    free = decks.ring_injection(bench.header, bench.netlist, temp, band, 64, 32, 1e6, period_ps, step, stop)
    folder = bench.runner.run(f"injection_free_{temp}", free, "injection")
    columns = measure.read_table(folder / "ring.txt")
    check_temperature(columns, temp, folder.name)
    check_end(columns, stop, folder.name)
    time = columns["time"]
    out = measure.crossings(time, columns["diff"])
    ring_input = measure.crossings(time, [p - n for p, n in zip(columns["v(xring.n3_p)"],
                                                                columns["v(xring.n3_n)"])])
    if len(out) < 10:
        raise BenchError(f"{folder.name}: {len(out)} ring edges, 10 needed")
    free_period = (out[9] - out[5]) / 4
    # The eighth edge is forced; the ring input crossing before it is where the reference goes
    crossing = max(edge for edge in ring_input if edge < out[7])

    forced = decks.ring_injection(bench.header, bench.netlist, temp, band, 64, 32, crossing * 1e12,
                                  period_ps, step, stop)
    folder = bench.runner.run(f"injection_forced_{temp}", forced, "injection")
    columns = measure.read_table(folder / "ring.txt")
    check_temperature(columns, temp, folder.name)
    check_end(columns, stop, folder.name)
    injected = measure.crossings(columns["time"], columns["diff"])
    if len(injected) < 10:
        raise BenchError(f"{folder.name}: {len(injected)} ring edges, 10 needed")
    extra = (injected[8] - injected[7] - free_period) * 1e12
    return {
        "value": extra,
        "forced_edge_shift_ps": (injected[7] - out[7]) * 1e12,
        "next_period_change_ps": (injected[9] - injected[8] - free_period) * 1e12,
        "lines": [f"injection_extra_ps = {extra:.3f}"],
    }


# REFERENCE RECEIVER

def reference_floor(bench, temp, carrier_hz=3.2e9, reference_hz=200e6):
    """Phase-noise floor that the receiver adds to the reference edge, referred to the ring
    output's frequency: the edge carries the receiver's rms noise over its output slew, once a
    reference period."""
    folder = bench.runner.run(f"refrx_edge_{temp}", decks.refrx(bench.header, bench.netlist, temp, "edge"),
                              "reference", outputs=("refrx.txt",))
    columns = measure.read_table(folder / "refrx.txt")
    check_temperature(columns, temp, folder.name)
    check_end(columns, 1200.0, folder.name)
    slope = measure.slope_at_crossing(columns["time"], columns["diff"], 0.8e-9)
    folder = bench.runner.run(f"refrx_noise_{temp}", decks.refrx(bench.header, bench.netlist, temp, "noise"),
                              "reference", outputs=())
    match = re.search(r"^receiver_noise_v = (\S+)", (folder / "ngspice.log").read_text(), re.M)
    if not match:
        raise BenchError("the receiver's noise run printed no total")
    noise_v = float(match.group(1))
    if not noise_v > 0:
        raise BenchError(f"the receiver's noise total is {noise_v}")
    jitter_s = noise_v / slope
    value = 10 * math.log10((2 * math.pi * carrier_hz * jitter_s) ** 2 / reference_hz)
    return {"value": value, "slope_v_per_ps": slope * 1e-12, "noise_mv": noise_v * 1e3,
            "lines": [f"reference_floor_dbc = {value:.2f}"]}


# PARAMETER FILE

def parameter_text(corner, bands, medium_step, fine_step, settle, dcdl, comparator, injection, jitter, floor):
    lines = [f"corner = {corner}", f"reference_ps = {REFERENCE_PS:g}",
             "temps_c = " + " ".join(str(temp) for temp in TEMPS)]
    for temp in TEMPS:
        lines.append(f"period_ps.{temp} = " + " ".join(f"{period:.3f}" for period in bands[temp]))
    for temp in TEMPS:
        lines.append(f"medium_step_ps.{temp} = {medium_step[temp]:.4f}")
    for temp in TEMPS:
        lines.append(f"fine_step_ps.{temp} = {fine_step[temp]:.5f}")
    lines += [f"medium_settle_ns = {settle['medium']:.3f}",
              f"fine_settle_ns = {settle['fine']:.3f}"]
    for key in ("dcdl_offset_ps", "dcdl_coarse_ps", "dcdl_fine_ps"):
        for temp in TEMPS:
            lines.append(f"{key}.{temp} = {dcdl[temp][key]:.3f}")
    lines.append(f"comparator_offset_ps = {comparator['comparator_offset_ps']:.3f}")
    lines += injection["lines"]
    if jitter:
        lines += [f"ring_jitter_fs_per_cycle = {jitter['ring_jitter_fs_per_cycle']:.2f}",
                  f"ring_flicker_corner_hz = {jitter['ring_flicker_corner_hz']:.4g}"]
    else:
        lines += ["# The ring's random jitter is not estimated at this corner. Zero leaves the detector",
                  "# with the DCDL step alone as noise, which gives the largest bang-bang gain and so",
                  "# bounds the tracking bandwidth from above; the jitter scenario is not run here.",
                  "ring_jitter_fs_per_cycle = 0", "ring_flicker_corner_hz = 0"]
    lines += floor["lines"]
    return "\n".join(lines) + "\n"


# LOOP MODEL

def model_figures(bench, params, folder):
    model_dir = ROOT / "model"
    if not (model_dir / "Makefile").is_file():
        raise BenchError(f"the loop model is not there to run ({model_dir / 'Makefile'} is missing); "
                         f"the parameter file is {params}")
    build = folder / "build" / "model"
    binary = build / "rinft_model"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["make", "-s", "-C", str(model_dir), f"BUILD={build}", str(binary)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError("the loop model does not build:\n" + result.stdout[-2000:])

    def scenario(words):
        result = subprocess.run([str(binary), str(params)] + list(words), capture_output=True, text=True)
        figures = {}
        for line in result.stdout.splitlines():
            match = re.match(r"^(\w+) = (\S+(?: \S+)?)$", line.strip())
            if match:
                figures[match.group(1)] = match.group(2)
        if result.returncode != 0:
            raise BenchError(f"rinft_model {' '.join(words)} failed (exit {result.returncode}): "
                             + result.stderr.strip()[-500:])
        return figures

    printed = []
    locks = {}
    for n in range(14, 19):
        figures = scenario(["cold", str(n)])
        locks[n] = number(figures, "lock_us", f"cold {n}")
        printed.append((f"lock_us_n{n}", locks[n]))
    worst = max(locks, key=locks.get)
    printed.insert(0, ("lock_us", locks[worst]))
    printed.append(("lock_worst_n", worst))
    figures = scenario(["bandwidth"])
    printed.append(("track_bw_mhz", number(figures, "track_bw_mhz", "bandwidth")))

    # Both ramps at every N, with the DCDL offset moved across one of its steps, which moves
    # where the stored T0 falls within a step. The unmoved runs give the ramp rows.
    ramps = {}
    for kind in ("ramp", "ramp_hot"):
        for n in range(14, 19):
            for shift in RAMP_SHIFTS:
                ramps[kind, n, shift] = scenario([kind, str(n), f"{shift:g}"])
    figures = ramps["ramp", 16, 0.0]
    for name in ("ramp_t1t0_ps", "ramp_lock_losses", "ramp_carries"):
        printed.append((name, number(figures, name, "ramp")))

    # Lock at 125 C, then to -40 C and back, at every N
    hot = {}
    for n in range(14, 19):
        figures = ramps["ramp_hot", n, 0.0]
        hot[n] = number(figures, "ramp_hot_t1t0_ps", f"ramp_hot {n}")
        printed.append((f"ramp_hot_t1t0_ps_n{n}", hot[n]))
        for name in ("lock_losses", "dcdl_carries"):
            printed.append((f"ramp_hot_{name}_n{n}", number(figures, f"ramp_hot_{name}", f"ramp_hot {n}")))
        for end in ("start", "turn", "end"):
            coarse, fine = codes(figures, f"ramp_hot_dcdl_{end}", f"ramp_hot {n}")
            printed += [(f"ramp_hot_dcdl_coarse_{end}_n{n}", coarse), (f"ramp_hot_dcdl_fine_{end}_n{n}", fine)]
    worst = max(hot, key=hot.get)
    printed += [("ramp_hot_t1t0_ps", hot[worst]), ("ramp_hot_worst_n", worst)]
    printed += ramp_sweep(ramps)
    if bench.jitter:
        figures = scenario(["jitter"])
        printed.append(("jitter_ps", number(figures, "jitter_ps", "jitter")))
        for name, value in figures.items():
            if name.startswith("jitter_") and name != "jitter_ps" and len(value.split()) == 1:
                printed.append((name, number(figures, name, "jitter")))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.runner.cpu_s["model"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return printed


def ramp_sweep(ramps):
    """Losses of lock and the largest sign sum of the shifted ramps, by ramp and N and in all."""
    printed = []
    losses = 0
    largest = None                       # sign sum, ramp, N, shift
    t1t0 = 0.0
    for kind in ("ramp", "ramp_hot"):
        for n in range(14, 19):
            kind_losses = 0
            kind_sum = 0
            for shift in RAMP_SHIFTS:
                figures = ramps[kind, n, shift]
                where = f"{kind} {n} {shift:g}"
                kind_losses += int(number(figures, f"{kind}_lock_losses", where))
                sign_sum = int(number(figures, f"{kind}_sign_sum", where))
                kind_sum = max(kind_sum, sign_sum)
                if largest is None or sign_sum > largest[0]:
                    largest = (sign_sum, kind, n, shift)
                t1t0 = max(t1t0, number(figures, f"{kind}_t1t0_ps", where))
            printed += [(f"sweep_{kind}_lock_losses_n{n}", kind_losses), (f"sweep_{kind}_sign_sum_n{n}", kind_sum)]
            losses += kind_losses
    printed += [("ramp_sweep_lock_losses", losses), ("ramp_sweep_sign_sum", largest[0]),
                ("ramp_sweep_sign_sum_lock_c", 125 if largest[1] == "ramp_hot" else -40),
                ("ramp_sweep_sign_sum_n", largest[2]), ("ramp_sweep_sign_sum_shift", largest[3]),
                ("ramp_sweep_t1t0_ps", t1t0)]
    return printed


def codes(figures, name, scenario):
    """A DCDL code printed as its coarse and fine parts."""
    words = figures.get(name, "").split()
    if len(words) != 2 or not all(word.isdigit() for word in words):
        raise BenchError(f"rinft_model {scenario} printed {name} = {figures.get(name)!r}, not a DCDL code")
    return int(words[0]), int(words[1])


def number(figures, name, scenario):
    if name not in figures:
        raise BenchError(f"rinft_model {scenario} printed no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise BenchError(f"rinft_model {scenario} printed {name} = {figures[name]}, not a number")
    if value != value:
        raise BenchError(f"rinft_model {scenario} printed {name} = nan")
    return value


# BENCH

def self_test():
    import unittest
    import test_measure
    suite = unittest.defaultTestLoader.loadTestsFromModule(test_measure)
    result = unittest.TextTestRunner(stream=sys.stderr, verbosity=0).run(suite)
    if not result.wasSuccessful():
        raise BenchError("the bench's own measurement tests fail")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, choices=(1, 2),
                        default=int(os.environ.get("MODEL_BENCH_JOBS", "2")),
                        help="simulations at once (MODEL_BENCH_JOBS)")
    parser.add_argument("--only-params", action="store_true", help="stop after the parameter file")
    args = parser.parse_args()
    self_test()
    bench = argparse.Namespace()
    bench.corner = os.environ.get("SIGNOFF_CORNER")
    bench.process = os.environ.get("SIGNOFF_PROCESS")
    bench.header = os.environ.get("SIGNOFF_HEADER")
    bench.netlist = os.environ.get("SIGNOFF_NETLIST")
    corner_temp = os.environ.get("SIGNOFF_TEMP")
    for name, value in (("SIGNOFF_CORNER", bench.corner), ("SIGNOFF_PROCESS", bench.process),
                        ("SIGNOFF_HEADER", bench.header), ("SIGNOFF_NETLIST", bench.netlist),
                        ("SIGNOFF_TEMP", corner_temp), ("--dir or SIGNOFF_DIR", args.dir)):
        if not value:
            raise BenchError(f"{name} is not set")
    for path in (bench.header, bench.netlist):
        if not pathlib.Path(path).is_file():
            raise BenchError(f"{path} is missing")
    corner_temp = round(float(corner_temp))
    # Jitter is specified at the typical corner alone, and its estimate takes about ten CPU
    # minutes, so the other corners leave the ring's random jitter out (see parameter_text).
    bench.jitter = bench.corner == "tt"
    # 100 steps a period, with a breakpoint at every corner of the kicks; the kick run took
    # 10 CPU minutes at 200 steps.
    bench.jitter_steps = 100
    folder = pathlib.Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench.runner = Runner(folder / "runs", args.jobs)

    # RING
    bands, band, medium_step, fine_step = ring_figures(bench)
    print(f"step_band = {band}")
    for temp in TEMPS:
        print(f"temp_c_{tag(temp)} = {temp}")
        print(f"period_band{band}_ps_{tag(temp)} = {bands[temp][band]:.3f}")
        print(f"medium_step_ps_{tag(temp)} = {medium_step[temp]:.4f}")
        print(f"fine_step_ps_{tag(temp)} = {fine_step[temp]:.5f}")

    # TUNING AND COMPARATOR, AT THE CORNER'S OWN TEMPERATURE
    print(f"block_temp_c = {corner_temp}")
    settle = settle_figures(bench, corner_temp)
    print(f"medium_settle_ns = {settle['medium']:.3f}")
    print(f"fine_settle_ns = {settle['fine']:.3f}")
    comparator = comparator_figures(bench, corner_temp)
    for name, value in comparator.items():
        if name != "dcdl_delays":
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")

    # DCDL AT EVERY TEMPERATURE POINT
    dcdl = dcdl_figures(bench, comparator, corner_temp)
    for temp in TEMPS:
        for name, value in dcdl[temp].items():
            print(f"{name}_{tag(temp)} = {value:.3f}")

    # INJECTION
    injection = injection_figures(bench, corner_temp, band, bands[corner_temp][band])
    print(f"injection_extra_ps = {injection['value']:.3f}")
    print(f"forced_edge_shift_ps = {injection['forced_edge_shift_ps']:.3f}")
    print(f"injection_next_period_ps = {injection['next_period_change_ps']:.3f}")

    # JITTER SOURCES
    if bench.jitter:
        jitter, _, _ = jitter_figures(bench, corner_temp, band, bands[corner_temp][band])
        for name, value in jitter.items():
            print(f"{name} = {value:.4g}")
    else:
        jitter = None
    print(f"ring_jitter_estimated = {int(bench.jitter)}")
    floor = reference_floor(bench, corner_temp)
    print(f"reference_floor_dbc = {floor['value']:.2f}")
    print(f"refrx_slope_v_per_ps = {floor['slope_v_per_ps']:.5f}")
    print(f"refrx_noise_mv = {floor['noise_mv']:.4f}")

    params = folder / "rinft_params.txt"
    params.write_text(parameter_text(bench.corner, bands, medium_step, fine_step, settle, dcdl,
                                     comparator, injection, jitter, floor))
    log(f"parameter file {params}")
    for group, cpu in sorted(bench.runner.cpu_s.items()):
        print(f"cpu_{group}_s = {cpu:.1f}")
    if args.only_params:
        return 0

    for name, value in model_figures(bench, params, folder):
        print(f"{name} = {value:g}")
    print(f"cpu_total_s = {sum(bench.runner.cpu_s.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
