#!/usr/bin/env python3
"""Writes the closed-loop deck of RINFT: supply ramp, the top level, rinft_ctrl in d_cosim and the stimulus."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "circuits"))
import rinft_top  # noqa: E402

CELLS = ["bias", "dac_medium", "dac_fine", "ring_stage", "ring_mux", "cap_bank", "refrx",
         "cml2cmos", "cmos2cml", "div2", "presc45", "counter", "edge_sel", "dcdl", "bbpd",
         "outbuf"]

CORNER_LIBS = {
    "tt": ("mos_tt", "hbt_typ", "res_typ", "cap_typ", 27, 1.2, 2.5),
    "slow": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", 125, 1.14, 2.375),
    "fast": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", -40, 1.26, 2.625),
}

# Wrapper outputs that are not top-level ports, saved for the monitor and the figures
MONITOR_NETS = ["locked", "gear0", "gear1", "state0", "state1", "state2", "state3",
                "dither", "finish", "abort"]


def card(words, width=96):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def reference_points(stop_ns, period_ps=5000.0, edge_ps=50.0, high=0.8):
    """A 200 MHz square wave written out point by point, starting at its mean level."""
    points = [(0.0, high / 2), (edge_ps, 0.0)]
    start = 0.0
    while start < stop_ns * 1000.0 + period_ps:
        rise = start + period_ps / 2
        points += [(rise - edge_ps / 2, 0.0), (rise + edge_ps / 2, high),
                   (start + period_ps - edge_ps / 2, high), (start + period_ps + edge_ps / 2, 0.0)]
        start += period_ps
    return " ".join(f"{time:.1f}p {value:g}" for time, value in points)


def header_lines(args):
    if args.header:
        return [f".include {args.header}"]
    mos, hbt, res, cap, temp, vdd, vcc = CORNER_LIBS[args.corner]
    return [f".lib cornerMOSlv.lib {mos}", f".lib cornerHBT.lib {hbt}",
            f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
            f".temp {temp}", f".param vdd={vdd}", f".param vcc={vcc}"]


def cell_lines(args):
    if args.netlist:
        return [f".include {args.netlist}"]
    return [f".include {ROOT / 'circuits' / (cell + '.sp')}" for cell in CELLS]


def top_instance():
    rails = {"vss": "0"}
    return card(["xtop"] + [rails.get(port, port) for port in rinft_top.TOP_PORTS] + ["rinft"])


def npn_devices(files, top="rinft", prefix="xtop"):
    """ngspice names of every npn13G2 under the top level, read from the netlists given."""
    subckts, current = {}, None
    lines = []
    for path in files:
        for raw in pathlib.Path(path).read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif head.startswith(".ends"):
            current = None
        elif current and head.startswith("x"):
            cell = next((word for word in reversed(words) if "=" not in word), "").lower()
            subckts[current].append((head, cell))
    found = []

    def walk(cell, path):
        for name, child in subckts.get(cell, []):
            if child == "npn13g2":
                found.append(f"q.{path}.{name}.qnpn13g2")
            else:
                walk(child, f"{path}.{name}")

    walk(top, prefix)
    return found


def thermometer_sum(prefix, units):
    return "(" + "+".join(f"v({prefix}{index})" for index in range(units)) + ")/vdd_level"


def wave_lines():
    """Vectors of the waveform file, and the file itself."""
    lines = []
    lines.append("let vdd_level = vecmax(v(vdd_rail))")
    lines.append("let out = v(xtop.out_p) - v(xtop.out_n)")
    lines.append("let ref = v(xtop.ref_p) - v(xtop.ref_n)")
    lines.append("let sel = v(xtop.sel_p) - v(xtop.sel_n)")
    lines.append("let ringin = v(xtop.xring.n3_p) - v(xtop.xring.n3_n)")
    lines.append("let clk = v(clk_ctl)")
    lines.append("let early = v(early)")
    lines.append("let arm = v(arm)")
    lines.append("let dither = v(dither)")
    lines.append("let finish = v(finish)")
    lines.append("let abort = v(abort)")
    lines.append("let inject = v(inject)")
    lines.append("let locked = v(locked)")
    lines.append("let gear = (v(gear0) + 2*v(gear1))/vdd_level")
    lines.append("let state = (v(state0) + 2*v(state1) + 4*v(state2) + 8*v(state3))/vdd_level")
    lines.append("let band = (v(band0) + 2*v(band1) + 4*v(band2))/vdd_level")
    lines.append("let medium = " + thermometer_sum("med", rinft_top.MEDIUM_UNITS))
    lines.append("let fine = " + thermometer_sum("fin", rinft_top.FINE_UNITS))
    lines.append("let dcdl = (32*(v(dc0)+2*v(dc1)+4*v(dc2)+8*v(dc3))+"
                + "+".join(f"v(df{index})" for index in range(rinft_top.DCDL_FINE_UNITS)) + ")/vdd_level")
    lines.append("let e1 = v(xtop.e1_cmos)")
    lines.append("let e2 = v(xtop.e2_cmos)")
    lines.append("let vcc_current = -i(vvcc)")
    lines.append("let vdd_current = -i(vvdd)")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("wrdata loop_wave.txt out ref sel ringin clk early arm medium fine dcdl band gear state"
                " dither finish abort locked inject vcc_current vdd_current e1 e2")
    return lines


def deck(args):
    text = ["RINFT closed loop"]
    text += header_lines(args)
    if getattr(args, "solver", "sparse") == "klu":
        # KLU runs the ramp start alike and about 1.3 times faster once the ring runs, but it sent
        # outbuf's cascode npn to NaN as the first select pulse rose (runs t1 and s2), where the
        # default solver runs on.
        text.append(".option klu")
    text += getattr(args, "options", [])
    text += cell_lines(args)
    text.append(f".include {ROOT / 'circuits' / 'ring.sp'}")
    text.append(f".include {ROOT / 'circuits' / 'rinft.sp'}")
    text.append(pathlib.Path(args.logic).read_text().rstrip())
    text.append("")
    text.append("* SUPPLY RAMP FROM ZERO")
    text.append(f"vvcc vcc_rail 0 pwl(0 0 {args.ramp_ns}n {{vcc}})")
    text.append(f"vvdd vdd_rail 0 pwl(0 0 {args.ramp_ns}n {{vdd}})")
    text.append("")
    text.append("* REFERENCE THROUGH 50 OHM, STARTING AT ITS MEAN LEVEL")
    text.append(card(["vref", "ref_source", "0", "pwl(" + reference_points(args.stop_ns) + ")"]))
    text.append("rref ref_source ref_in 50")
    text.append("")
    text.append("* POWER-ON RESET")
    text.append(f"vrst rst_n 0 pwl(0 0 {args.reset_ns}n 0 {args.reset_ns + 0.05}n {{vdd}})")
    text.append("")
    text.append("* OUTPUT LOAD OF THE SERIALIZER CLOCK INPUT")
    text.append("cload_p clk_p 0 50f")
    text.append("cload_n clk_n 0 50f")
    text.append("")
    text.append(top_instance())
    text.append("")
    text.append("* CHECKPOINTS, EVERY 100 NS FROM 200 NS")
    text.append("vcheckpoint checkpoint 0 pulse(0 1 200n 5p 5p 20p 100n)")
    text.append("")
    text.append(f".tran {args.step_ps}p {args.stop_ns}n 0 {args.step_ps}p uic")
    text.append(".control")
    text.append("save v(vcc_rail) v(vdd_rail) v(xtop.out_p) v(xtop.out_n) v(xtop.ref_p) v(xtop.ref_n) v(xtop.sel_p) v(xtop.sel_n)")
    text.append("+ v(xtop.xring.n3_p) v(xtop.xring.n3_n) v(clk_ctl) v(early) v(arm) v(div_half)")
    text.append("+ i(vvcc) i(vvdd) v(xtop.e1_cmos) v(xtop.e2_cmos) v(load) v(inject) v(en) v(xtop.itune)")
    text.append(card(["save"] + [f"v({net})" for net in MONITOR_NETS + ["checkpoint"]]))
    text.append(card(["save"] + [f"v({net})" for net in rinft_top.LOGIC_PORTS
                                 if net.startswith(("med", "fin", "dc", "df", "band"))]))
    for device in args.npn:
        text.append(f"save @{device}[vbe] @{device}[vbc]")
    text.append("* The wrapper ends the run once the fine gear has dithered long enough, or as soon as")
    text.append("* the loop cannot lock; the stop time is only the limit.")
    text.append("stop when v(finish) > 0.6")
    text.append("stop when v(abort) > 0.6")
    text.append("stop when v(checkpoint) > 0.5")
    text.append("run")
    text.append("* Long runs write the waveform every 100 ns as well, so a run cut short leaves its record.")
    text.append("let last = length(time) - 1")
    text.append("let written = 0")
    text.append("* Only a checkpoint resumes: after an error the record ends where the run stopped.")
    text.append("while v(checkpoint)[last] > 0.5 and v(finish)[last] < 0.6 and v(abort)[last] < 0.6")
    text.append("  if time[last] > written + 50e-9")
    text += ["  " + line for line in wave_lines()]
    text.append("    let written = time[last]")
    text.append('    echo "checkpoint $&written"')
    text.append("  end")
    text.append("  resume")
    text.append("  let last = length(time) - 1")
    text.append("end")
    text += wave_lines()
    text.append("let end_time = vecmax(time)")
    text.append('echo "end_ns = $&end_time"')
    if args.power_window_ns:
        text.append(f"let power_from = end_time - {args.power_window_ns}e-9")
        text.append("meas tran vcc_amps avg i(vvcc) from=$&power_from to=$&end_time")
        text.append("meas tran vdd_amps avg i(vvdd) from=$&power_from to=$&end_time")
        text.append("let power_mw = -1000*(vcc_amps*v(vcc_rail)[length(time)-1] + vdd_amps*v(vdd_rail)[length(time)-1])")
        text.append('echo "power_mw = $&power_mw"')
    if args.npn:
        # Running, over the same window as the power, and over the whole run with the ramp and
        # the idle state, when en holds the gated tails off.
        window = "power_from" if args.power_window_ns else "0"
        text.append("let vce_max_v = 0")
        text.append("let vce_start_max_v = 0")
        for device in args.npn:
            text.append(f"let vce_all = @{device}[vbe] - @{device}[vbc]")
            text.append(f"let vce_one = vecmax(vce_all * (time ge {window}))")
            text.append("if vce_one > vce_max_v")
            text.append("  let vce_max_v = vce_one")
            text.append("end")
            text.append("let vce_one = vecmax(vce_all)")
            text.append("if vce_one > vce_start_max_v")
            text.append("  let vce_start_max_v = vce_one")
            text.append("end")
            text.append("if vce_one > 1.6")
            text.append(f'  echo "vce_over {device} $&vce_one"')
            text.append("end")
        text.append('echo "vce_max_v = $&vce_max_v"')
        # Forward base-collector bias, from the reset release on
        text.append("let vbc_max_v = -10")
        for device in args.npn:
            text.append(f"let vbc_one = vecmax(@{device}[vbc] * (time ge {args.reset_ns}e-9) - 10 * (time lt {args.reset_ns}e-9))")
            text.append("if vbc_one > vbc_max_v")
            text.append("  let vbc_max_v = vbc_one")
            text.append("end")
            text.append("if vbc_one > 0.4")
            text.append(f'  echo "vbc_over {device} $&vbc_one"')
            text.append("end")
        text.append('echo "vbc_max_v = $&vbc_max_v"')
        text.append('echo "vce_start_max_v = $&vce_start_max_v"')
    text.append("rusage all")
    text.append(".endc")
    text.append(".end")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="signoff's corner header to include")
    parser.add_argument("--netlist", help="signoff's cell netlist to include")
    parser.add_argument("--logic", required=True, help="loop_ctrl.inc from build_ctrl.sh")
    parser.add_argument("--stop-ns", type=float, default=400.0)
    parser.add_argument("--step-ps", type=float, default=12.5)
    parser.add_argument("--ramp-ns", type=float, default=2.0)
    parser.add_argument("--reset-ns", type=float, default=4.0)
    parser.add_argument("--power-window-ns", type=float, default=0.0)
    parser.add_argument("--npn", action="append", default=[], help="an npn whose VCE is watched")
    parser.add_argument("--solver", choices=("klu", "sparse"), default="sparse")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    pathlib.Path(args.out).write_text(deck(args))


if __name__ == "__main__":
    main()
