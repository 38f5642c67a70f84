#!/usr/bin/env python3
"""Writes the closed-loop deck of RINFT: the top level, the logic in d_cosim and the stimulus."""

import argparse
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[2]

CELLS = ["bias", "dac_medium", "dac_fine", "ring_stage", "ring_mux", "cap_bank", "refrx",
         "cml2cmos", "cmos2cml", "div2", "presc45", "counter", "edge_sel", "dcdl", "bbpd",
         "outbuf"]

CORNER_LIBS = {
    "tt": ("mos_tt", "hbt_typ", "res_typ", "cap_typ", 27, 1.2, 2.5),
    "slow": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", 125, 1.14, 2.375),
    "fast": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", -40, 1.26, 2.625),
}

# Logic net for each rinft port of the logic interface
def logic_nets():
    nets = ["band0", "band1", "band2"]
    nets += [f"medium_therm{index}" for index in range(127)]
    nets += [f"fine_therm{index}" for index in range(63)]
    nets += [f"coarse{index}" for index in range(4)]
    nets += [f"dcdl_fine{index}" for index in range(31)]
    nets += ["arm_t1", "inject", "load", "m", "s0", "s1", "s2", "en"]
    return nets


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


def start_values(args):
    """Logic outputs during reset: presets on the DAC and band codes, the counter held."""
    values = {net: 0 for net in logic_nets()}
    medium, fine = args.start["medium"], args.start["fine"]
    for index in range(127):
        values[f"medium_therm{index}"] = int(index < medium)
    for index in range(63):
        values[f"fine_therm{index}"] = int(index < fine)
    for bit in range(3):
        values[f"band{bit}"] = (args.start["band"] >> bit) & 1
        values[f"s{bit}"] = (args.start["s"] >> bit) & 1
    values.update({"m": args.start["m"], "load": 1, "en": 1})
    return values


def logic_lines(args):
    """The logic in d_cosim. Until the hold time the analog side sees the reset values.

    ngspice solves the operating point before d_cosim has evaluated the logic, so without
    this the bias and DACs would start from all-zero codes and take some 100 ns to settle.
    """
    text = pathlib.Path(args.logic).read_text()
    if not args.start:
        return [text]
    nets = set(logic_nets())
    lines = []
    for line in text.splitlines():
        if line.startswith("aloop_logic_output"):
            head, inputs, outputs, tail = re.match(r"(\S+ )(\[[^]]*\]) (\[[^]]*\])(.*)", line).groups()
            outputs = " ".join(f"{word}_logic" if word in nets else word for word in outputs.split())
            line = f"{head}{inputs} {outputs}{tail}"
        lines.append(line)
    lines.append("* RESET VALUES UNTIL THE LOGIC RUNS")
    for net, value in start_values(args).items():
        lines.append(f"bhold_{net} {net} 0 v=time < {args.hold_ns}n ? {value}*{{vdd}} : v({net}_logic)")
    return lines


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
    behavioural = set(args.behavioural.split(",")) if args.behavioural else set()
    lines = []
    for cell in CELLS:
        folder = ROOT / "circuits" / ("behavioural" if cell in behavioural else "")
        lines.append(f".include {folder / (cell + '.sp')}")
    return lines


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


def deck(args):
    text = ["RINFT closed loop"]
    text += header_lines(args)
    # Plain trapezoidal integration stopped on a Newton step to NaN just after a select pulse
    # at the typical corner, and second-order Gear sets the ring period 5.5 ps long at this
    # step. A little damping runs through and keeps the period within 0.2 ps.
    text.append(".option xmu=0.45")
    text += cell_lines(args)
    text.append(f".include {args.ring_level}")
    text.append(f".include {ROOT / 'circuits' / 'rinft.sp'}")
    text += logic_lines(args)
    text.append("")
    text.append("* SUPPLIES")
    text.append("vvcc vcc_rail 0 {vcc}")
    text.append("vvdd vdd_rail 0 {vdd}")
    text.append("")
    text.append("* REFERENCE THROUGH 50 OHM, STARTING AT ITS MEAN LEVEL")
    text.append(card(["vref", "ref_source", "0", "pwl(" + reference_points(args.stop_ns) + ")"]))
    text.append("rref ref_source ref_in 50")
    text.append("")
    text.append("* LOGIC RESET")
    text.append(f"vrst rst_n 0 pwl(0 0 {args.reset_ns}n 0 {args.reset_ns + 0.05}n {{vdd}})")
    text.append("")
    text.append("* OUTPUT LOAD OF THE SERIALIZER CLOCK INPUT")
    text.append("cload_p clk_p 0 50f")
    text.append("cload_n clk_n 0 50f")
    text.append("")
    text.append(card(["xtop", "ref_in", "clk_p", "clk_n", "clk_ctl", "early", "div_half"] + logic_nets()
                     + ["vcc_rail", "vdd_rail", "0", "rinft"]))
    text.append("")
    text += args.hints
    text.append("* RING START")
    text.append("* A balanced ring is a steady state of a noiseless simulation, so one stage starts unbalanced.")
    text += args.kick
    text.append("")
    text.append(f".tran {args.step_ps}p {args.stop_ns}n 0 {args.step_ps}p")
    text.append(".control")
    text.append("save v(vcc_rail) v(vdd_rail) v(xtop.out_p) v(xtop.out_n) v(xtop.ref_p) v(xtop.ref_n) v(xtop.sel_p) v(xtop.sel_n)")
    text.append("+ v(xtop.xring.n3_p) v(xtop.xring.n3_n) v(clk_ctl) v(early) v(arm_t1) v(searching) v(done)")
    text.append("+ v(gear0) v(gear1) i(vvcc) i(vvdd) v(xtop.e1_cmos) v(xtop.e2_cmos) v(load) v(inject)")
    text.append(card(["save"] + [f"v({net})" for net in logic_nets() if net.startswith(("medium_", "fine_", "coarse", "dcdl_"))]))
    for device in args.npn:
        text.append(f"save @{device}[vbe] @{device}[vbc]")
    text.append("run")
    text.append("let out = v(xtop.out_p) - v(xtop.out_n)")
    text.append("let ref = v(xtop.ref_p) - v(xtop.ref_n)")
    text.append("let sel = v(xtop.sel_p) - v(xtop.sel_n)")
    text.append("let ringin = v(xtop.xring.n3_p) - v(xtop.xring.n3_n)")
    text.append("let clk = v(clk_ctl)")
    text.append("let early = v(early)")
    text.append("let arm = v(arm_t1)")
    text.append("let searching = v(searching)")
    text.append("let e1 = v(xtop.e1_cmos)")
    text.append("let e2 = v(xtop.e2_cmos)")
    text.append("let medium = (" + "+".join(f"v(medium_therm{index})" for index in range(127)) + ")/v(vdd_rail)")
    text.append("let fine = (" + "+".join(f"v(fine_therm{index})" for index in range(63)) + ")/v(vdd_rail)")
    text.append("let dcdl = (32*(v(coarse0)+2*v(coarse1)+4*v(coarse2)+8*v(coarse3))+" + "+".join(f"v(dcdl_fine{index})" for index in range(31)) + ")/v(vdd_rail)")
    text.append("let vcc_current = -i(vvcc)")
    text.append("let vdd_current = -i(vvdd)")
    text.append("set wr_singlescale")
    text.append("set wr_vecnames")
    text.append("wrdata loop_wave.txt out ref sel ringin clk early arm searching medium fine dcdl vcc_current vdd_current e1 e2")
    if args.power_from_ns is not None:
        text.append(f"meas tran vcc_amps avg i(vvcc) from={args.power_from_ns}n to={args.stop_ns}n")
        text.append(f"meas tran vdd_amps avg i(vvdd) from={args.power_from_ns}n to={args.stop_ns}n")
        text.append("let vcc_volts = v(vcc_rail)")
        text.append("let vdd_volts = v(vdd_rail)")
        text.append("let power_mw = -1000*(vcc_amps*vcc_volts[0] + vdd_amps*vdd_volts[0])")
        text.append('echo "power_mw = $&power_mw"')
    if args.npn:
        text.append("let vce_max_v = 0")
        for device in args.npn:
            text.append(f"let vce_one = vecmax(@{device}[vbe] - @{device}[vbc])")
            text.append("if vce_one > vce_max_v")
            text.append("  let vce_max_v = vce_one")
            text.append("end")
        text.append('echo "vce_max_v = $&vce_max_v"')
    text.append("rusage all")
    text.append(".endc")
    text.append(".end")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", help="signoff's corner header to include")
    parser.add_argument("--netlist", help="signoff's cell netlist to include")
    parser.add_argument("--behavioural", default="", help="cells taken from circuits/behavioural")
    parser.add_argument("--ring-level", default=str(ROOT / "circuits" / "ring.sp"))
    parser.add_argument("--logic", required=True, help="loop_logic.inc from build_logic.sh")
    parser.add_argument("--stop-ns", type=float, default=400.0)
    parser.add_argument("--step-ps", type=float, default=6.25)
    parser.add_argument("--reset-ns", type=float, default=4.0)
    parser.add_argument("--npn", action="append", default=[], help="an npn whose VCE is watched")
    parser.add_argument("--kick", action="append", default=[],
                        help="an .ic line that starts the ring; may be given more than once")
    parser.add_argument("--power-from-ns", type=float)
    parser.add_argument("--out", required=True)
    parser.set_defaults(start=None, hold_ns=1.0, hints=[])
    args = parser.parse_args()
    pathlib.Path(args.out).write_text(deck(args))


if __name__ == "__main__":
    main()
