#!/usr/bin/env python3
"""Closed loop of RINFT on transistors at one corner: presets from open-loop runs, then the loop."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import first_deck as loop_deck  # noqa: E402

ROOT = loop_deck.ROOT
N = 16
M_FOR_N = {14: (0, 2), 15: (0, 3), 16: (1, 0), 17: (1, 1), 18: (1, 2)}
REFERENCE_PS = 5000.0
TARGET_ERROR_PS = 4.0      # T1 - T0 aimed for at the code where the medium gear reverses
START_STEPS = 2            # medium codes above that code at the start
# Phase alignment comes with the sequencer. Until then the first select pulse lands about
# 2.3 ns after a reference edge and injection pulls it in by about 120 ps a reference cycle
# (run full1, typical corner), so the DCDL search waits this many logic cycles: a search
# during the pull-in stores a period that the injection has cut short.
PULL_CYCLES = 12
WINDOW = 16                # compared reference cycles judged for lock
POWER_WINDOW_NS = 80.0     # supply currents averaged over the end of the closed run
TRACK_FROM_NS = 250.0      # after the pull-in and the DCDL search: figures are taken from here
OPEN_LOOP_NS = 8.0
RING_SPLIT_V = 0.05        # tap pair split for the hints of the cells that the ring clocks


class BenchError(Exception):
    pass


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


# DECKS

def start_codes(band, medium, fine):
    m, s = M_FOR_N[N]
    return {"band": band, "medium": medium, "fine": fine, "m": m, "s": s}


def write_presets(folder, band, medium, fine, wait_inject, wait_search):
    m, s = M_FOR_N[N]
    text = (f"band {band}\nmedium {medium}\nfine {fine}\nm {m}\ns {s}\n"
            f"wait_inject {wait_inject}\nwait_search {wait_search}\nwait_track 1\n")
    (folder / "presets.txt").write_text(text)


def cell_files(args):
    if args.netlist:
        return [args.netlist, ROOT / "circuits" / "ring.sp", ROOT / "circuits" / "rinft.sp"]
    behavioural = set(args.behavioural.split(",")) if args.behavioural else set()
    files = [ROOT / "circuits" / ("behavioural" if cell in behavioural else "") / f"{cell}.sp"
             for cell in loop_deck.CELLS]
    return files + [ROOT / "circuits" / "ring.sp", ROOT / "circuits" / "rinft.sp"]


def make_deck(args, folder, stop_ns, start, closed=False):
    kick = [".ic v(xtop.xring.n1_p)={vcc} v(xtop.xring.n1_n)={vcc-0.3}"]
    options = argparse.Namespace(
        start=start, hold_ns=1.0,
        hints=operating_hints(args, start, folder, kick),
        npn=loop_deck.npn_devices(cell_files(args)) if closed else [],
        power_from_ns=stop_ns - POWER_WINDOW_NS if closed else None,
        corner=args.corner, header=args.header, netlist=args.netlist,
        behavioural=args.behavioural, ring_level=str(ROOT / "circuits" / "ring.sp"),
        logic=str(args.logic_inc), stop_ns=stop_ns, step_ps=args.step_ps, reset_ns=1.5,
        kick=kick, out=str(folder / "loop.cir"))
    (folder / "loop.cir").write_text(loop_deck.deck(options))


def write_spiceinit(folder):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1",
             f"setcs sourcepath = ( $sourcepath {models / 'models'} )"]
    lines += [f"osdi {models / 'osdi' / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(line for line in lines if line) + "\n")


def run_ngspice(folder, name="loop.cir", stop_ns=None):
    write_spiceinit(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as logfile:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            logfile.write(line)
            match = re.search(r"loop_logic: progress (\d+) ns (.*)", line)
            if match and stop_ns:
                log(f"{match.group(1)} of {stop_ns:.0f} ns simulated, {match.group(2)}")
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
    return cpu


def run_meas(args, *words):
    result = subprocess.run([str(args.meas)] + list(words), capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode == 2:
        raise BenchError("rinft_meas: " + result.stderr.strip())
    return figures, result.stderr.strip()


# OPERATING POINT HINTS
# CML latches and level shifts that sit on vcc, and the output buffer's 2.5 mA mirror, can
# send the first Newton steps of the whole deck to NaN in the npn self-heating, and the
# operating point then fails. The deck is solved first with those cells behavioural; each of
# them is then solved alone with its inputs at the values found. Both results go in as .ic:
# the operating point is solved with those nodes held, and the transient releases them. As
# .nodeset they left the operating point failing at the slow and fast corners, and the
# typical run stopped at the first select pulse (runs loop2/slow, loop2/fast, var/D); with
# the transistor output buffer in the first deck, that deck failed at the slow corner (var/H0
# against var/Bo).

HINTED_CELLS = {
    # cell: (instance, outputs left open)
    "edge_sel": ("xedge_sel", {"sel_p", "sel_n", "e1_p", "e1_n", "e2_p", "e2_n"}),
    "presc45": ("xpresc", {"q_p", "q_n"}),
    "counter": ("xcounter", {"mode", "last", "last_five"}),
    "dcdl": ("xdcdl", {"out", "fix_out"}),
    "bbpd": ("xbbpd", {"early"}),
    "outbuf": ("xoutbuf", {"clk_p", "clk_n"}),
}


def subckt_lines(files):
    lines = []
    for path in files:
        for raw in pathlib.Path(path).read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def print_all(folder):
    values = {}
    path = folder / "op_values.txt"
    if not path.exists():
        return None
    for line in path.read_text().splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match and "#" not in match.group(1):
            values[match.group(1).lower()] = float(match.group(2))
    return values or None          # ngspice leaves the file empty when the operating point fails


def solve(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.cir").write_text(deck)
    write_spiceinit(folder)
    subprocess.run(["ngspice", "-b", "op.cir"], cwd=folder, stdout=subprocess.DEVNULL,
                   stderr=subprocess.STDOUT)
    return print_all(folder)


def ring_split(net, whole):
    """Offset of a ring tap's hint from the deck's operating point.

    A ring has one DC solution, with every tap pair exactly balanced, where a running chip
    never sits. A balanced clock leaves each latch of edge_sel half clocked and bistable, and
    the operating point of the cell alone can then fail (at the slow corner's presets,
    doc/notes/edge_sel.md). A split of 50 mV gives the latches a defined phase."""
    if not re.fullmatch(r"tap\d_[pn]", net):
        return 0.0
    pair = [whole.get(f"xtop.{net[:-1]}{side}", 0.0) for side in "pn"]
    if abs(pair[0] - pair[1]) > 1e-3:
        return 0.0
    return RING_SPLIT_V / 2 if net.endswith("_p") else -RING_SPLIT_V / 2


def operating_hints(args, start, base, kick):
    transistor = [cell for cell in HINTED_CELLS if cell not in (args.behavioural or "").split(",")]
    if not transistor:
        return []

    # Whole deck with those cells behavioural
    saved = args.behavioural
    args.behavioural = ",".join(filter(None, [saved] + transistor))
    folder = base / "hint_deck"
    options = argparse.Namespace(
        corner=args.corner, header=args.header, netlist=None, behavioural=args.behavioural,
        ring_level=str(ROOT / "circuits" / "ring.sp"), logic=str(args.logic_inc), stop_ns=1.0,
        step_ps=args.step_ps, reset_ns=4.0, kick=[], out=str(folder / "op.cir"), npn=[], power_from_ns=None,
        start=start, hold_ns=1.0e6, hints=[])
    text = loop_deck.deck(options)
    text = re.sub(r"\.tran .*", "", text)
    text = re.sub(r"\.control.*\.endc", ".control\nop\nprint all > op_values.txt\n.endc", text, flags=re.S)
    whole = solve(folder, text)
    args.behavioural = saved
    if whole is None:
        raise BenchError(f"the operating point with behavioural stand-ins failed; see {folder}")
    hints = {name: value for name, value in whole.items()
             if name.startswith("xtop.") or name in ("early", "clk_ctl")}

    # Each of them alone, its inputs at the values found
    files = cell_files(args)
    lines = subckt_lines(files)
    top = subckt_lines([ROOT / "circuits" / "rinft.sp"])
    top_ports = set(next(line.split()[2:] for line in top if line.lower().startswith(".subckt rinft ")))
    for cell in transistor:
        instance, open_ports = HINTED_CELLS[cell]
        ports = next((line.split()[2:] for line in lines
                      if line.lower().startswith(".subckt ") and line.split()[1].lower() == cell), None)
        nets = next((line.split()[1:-1] for line in top if line.split()[:1] == [instance]), None)
        if ports is None or nets is None:
            raise BenchError(f"cannot find {cell} or its instance {instance}")
        ports = [port for port in ports if "=" not in port]

        # Balanced taps first, as the deck solved them; split only where that fails
        for split in (False, True):
            deck = ["operating point of one cell"] + loop_deck.header_lines(args)
            deck += [f".include {file}" for file in files if pathlib.Path(file).name != "rinft.sp"]
            nodes = []
            driven = {}              # top-level net: the node that the cell alone drives it on
            for port, net in zip(ports, nets):
                if net in ("vcc_rail", "vdd_rail", "vss"):
                    nodes.append(net if net != "vss" else "0")
                elif port in open_ports:
                    nodes.append(f"open_{port}")
                    driven[net] = f"open_{port}"
                elif net.startswith("ib"):
                    deck.append(f"i_{port} vdd_rail {port}_node 50u")
                    nodes.append(f"{port}_node")
                    driven[net] = f"{port}_node"
                else:
                    value = whole.get(f"xtop.{net}", whole.get(net, 0.0)) + (ring_split(net, whole) if split else 0.0)
                    deck.append(f"v_{port} {port}_node 0 {value:.4f}")
                    nodes.append(f"{port}_node")
            deck += ["vvcc vcc_rail 0 {vcc}", "vvdd vdd_rail 0 {vdd}", loop_deck.card(["xcell"] + nodes + [cell])]
            deck += [".control", "op", "print all > op_values.txt", ".endc", ".end"]
            alone = solve(base / f"hint_{cell}" / ("split" if split else "balanced"), "\n".join(deck) + "\n")
            if alone is not None:
                break
            log(f"the operating point of {cell} alone failed with balanced ring taps; splitting them")
        if alone is None:
            raise BenchError(f"the operating point of {cell} alone failed")
        hints.update({f"xtop.{instance}.{name[6:]}": value for name, value in alone.items()
                      if name.startswith("xcell.")})
        # The cell's outputs and bias input take the values it settles to alone, not those of
        # the behavioural stand-in: a follower held against its own base would blow up.
        hints.update({(net if net in top_ports else f"xtop.{net}"): alone[node]
                      for net, node in driven.items() if node in alone})
    kicked = set(re.findall(r"v\(([^)]+)\)", " ".join(kick)))
    return [loop_deck.card([".ic"] + [f"v({name})={value:.4f}" for name, value in hints.items()
                                      if name not in kicked])]


# OPEN LOOP

def open_loop_period(args, band, medium, fine):
    """Ring period with the whole deck, injection off and the counter held."""
    folder = args.dir / f"open_b{band}_m{medium}_f{fine}"
    folder.mkdir(parents=True, exist_ok=True)
    write_presets(folder, band, medium, fine, wait_inject=1000, wait_search=0)
    make_deck(args, folder, OPEN_LOOP_NS, start_codes(band, medium, fine))
    args.cpu_s += run_ngspice(folder)
    figures, message = run_meas(args, "period", "--wave", str(folder / "loop_wave.txt"),
                                "--signal", "out", "--from", f"{OPEN_LOOP_NS - 4.0}n")
    if "period_ps" not in figures or figures.get("periods", 0) < 5:
        raise BenchError(f"the ring does not run at band {band}, medium {medium}: {message}")
    log(f"open loop band {band} medium {medium} fine {fine}: {figures['period_ps']:.3f} ps")
    return figures["period_ps"]


def find_presets(args):
    """Band, medium and fine codes that start the loop a known distance from lock."""
    target = REFERENCE_PS / N

    # Band: the bands are nearly equal steps in period, slower with a higher code
    periods = {3: open_loop_period(args, 3, 64, 32), 4: open_loop_period(args, 4, 64, 32)}
    step = periods[4] - periods[3]
    if step <= 0:
        raise BenchError("the period does not grow with the band code")
    band = min(7, max(0, 3 + round((target - periods[3]) / step)))
    if band not in periods:
        periods[band] = open_loop_period(args, band, 64, 32)

    # Medium slope from two codes, then the code where T1 - T0 reaches its aim
    other_code = 48 if periods[band] > target else 80
    other = open_loop_period(args, band, other_code, 32)
    slope = (periods[band] - other) / (64 - other_code)
    if slope <= 0:
        raise BenchError(f"the period does not grow with the medium code at band {band}")
    exact = 64 + (target - TARGET_ERROR_PS / N - periods[band]) / slope

    # The fine code takes up the fraction, about 30 fine steps a medium step
    reverse_code = round(exact)
    fine = 32 + round((exact - reverse_code) * 63 / 2.1)
    medium = reverse_code + START_STEPS
    if not 0 <= medium <= 127:
        raise BenchError(f"medium code {medium} out of range at band {band}")
    start_period = open_loop_period(args, band, medium, fine)
    log(f"presets band {band} medium {medium} fine {fine}")
    return band, medium, fine, slope, REFERENCE_PS - N * start_period


# CLOSED LOOP

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--behavioural", default="")
    parser.add_argument("--step-ps", type=float, default=12.5)
    parser.add_argument("--stop-ns", type=float, default=500.0)
    parser.add_argument("--presets", help="band,medium,fine: skip the open-loop search (while designing)")
    args = parser.parse_args()
    if not args.dir:
        raise BenchError("give --dir or run under signoff")
    args.dir = pathlib.Path(args.dir).resolve()
    args.dir.mkdir(parents=True, exist_ok=True)
    args.header = os.environ.get("SIGNOFF_HEADER")
    args.netlist = os.environ.get("SIGNOFF_NETLIST")
    args.cpu_s = 0.0

    # BUILD
    build = args.dir / "build"
    subprocess.run([str(ROOT / "benches" / "loop" / "build_logic.sh"), str(build / "logic")],
                   check=True, stdout=subprocess.DEVNULL)
    subprocess.run(["make", "-s", "-C", str(ROOT / "meas"), f"BUILD={build / 'meas'}"],
                   check=True, stdout=subprocess.DEVNULL)
    args.logic_inc = build / "logic" / "loop_logic.inc"
    args.meas = build / "meas" / "rinft_meas"

    # PRESETS
    if args.presets:
        band, medium, fine = (int(word) for word in args.presets.split(","))
        slope, start_error = float("nan"), float("nan")
    else:
        band, medium, fine, slope, start_error = find_presets(args)
    print(f"medium_step_ps = {slope:.3f}")
    # Predicted from the open-loop run at the start codes (whole deck, injection off); the closed
    # run injects from its first cycles, so it has no free-running window of its own.
    print(f"start_t1t0_ps = {abs(start_error):.2f}")

    # LOOP
    folder = args.dir / "closed"
    folder.mkdir(parents=True, exist_ok=True)
    write_presets(folder, band, medium, fine, wait_inject=1, wait_search=PULL_CYCLES)
    make_deck(args, folder, args.stop_ns, start_codes(band, medium, fine), closed=True)
    wall = time.time()
    log(f"closed loop of {args.stop_ns:.0f} ns started")
    cpu = run_ngspice(folder, stop_ns=args.stop_ns)
    args.cpu_s += cpu
    log(f"closed loop: {time.time() - wall:.0f} s")

    log_text = (folder / "ngspice.log").read_text(errors="replace")
    for name in ("power_mw", "vce_max_v"):
        match = re.search(rf"^{name} = (\S+)", log_text, re.M)
        if not match:
            raise BenchError(f"ngspice printed no {name}")
        print(f"{name} = {float(match.group(1)):.3f}")
    figures, message = run_meas(args, "loop", "--wave", str(folder / "loop_wave.txt"), "--n", str(N),
                                "--window", str(WINDOW), "--from", f"{TRACK_FROM_NS:.0f}n")
    if message:
        log(message)
    for name in ["locked", "t1t0_ps", "t1t0_last_ps", "select_width_periods", "select_margin_ps",
                 "select_end_margin_ps", "setup_ns", "hold_ns", "quiet_ns", "spur_dbc", "period_ps",
                 "count_errors", "compared"]:
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    print(f"sim_time_ns = {args.stop_ns:.1f}")
    print(f"cpu_loop_s = {cpu:.1f}")
    print(f"cpu_total_s = {args.cpu_s:.1f}")
    return 0 if "locked" in figures else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.CalledProcessError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
