"""ngspice decks of the model bench, each on the corner's header and cell netlist."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]
RING_LEVEL = ROOT / "circuits" / "ring.sp"


def card(words, width=100):
    """One SPICE card folded into continuation lines."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def head(title, header, netlist, temp, ring=False):
    # The header sets the corner's own temperature; the .temp card after it wins.
    lines = [title, f".include {header}", f".temp {temp}", f".include {netlist}",
             "btemperature temperature 0 v=temper", "rtemperature temperature 0 1meg"]
    if ring:
        lines.append(f".include {RING_LEVEL}")
    # KLU ran the ring transients 30% faster, but its operating point failed where the default
    # solver's converged (tuning deck at medium 60), and it breaks .noise.
    lines.append(".option method=trap")
    return lines


def code_bits(prefix, code, count, through="1k"):
    lines = []
    for index in range(count):
        level = "{vdd}" if index < code else "0"
        lines.append(f"v{prefix}{index} {prefix}{index}_source 0 {level}")
        lines.append(f"r{prefix}{index} {prefix}{index}_source {prefix}{index} {through}")
    return lines


# TUNING BLOCKS
# The ring's tail currents come from the real bias core and both DACs, wired as in the ring
# bench. Unused bias outputs see a resistor that holds them near the diode voltage they feed.

UNUSED_BIAS = ["ib_on0", "ib_on1"] + [f"ib{index}" for index in range(6, 18)]


def tuning(medium, fine, en="en", used=()):
    lines = ["* TUNING"]
    lines.append(card(["xbias", en, "itune", "idp1", "icc1", "idp2", "icc2", "idp3", "icc3", "idp4",
                       "icc4", "ib_on0", "ib_on1"] + [f"ib{index}" for index in range(18)]
                      + ["vcc", "vdd", "0", "bias"]))
    # ngspice 45 renames a node that shares its name with a parameter (vdd) on an instance line
    # of more than about 90 nodes, which cut the medium DAC off its supply; the DACs take vdd
    # through a zero-volt source onto a node of their own.
    lines.append("vdac vdd vdd_dac 0")
    lines.append(card(["xmedium"] + [f"m{index}" for index in range(127)]
                      + ["itune", "ib0", "vdd_dac", "0", "dac_medium"]))
    lines.append(card(["xfine"] + [f"f{index}" for index in range(63)]
                      + ["itune", "ib1", "vdd_dac", "0", "dac_fine"]))
    lines += [f"rload_{name} {name} 0 12k" for name in UNUSED_BIAS if name not in used]
    if isinstance(medium, int):
        lines += code_bits("m", medium, 127)
    if isinstance(fine, int):
        lines += code_bits("f", fine, 63)
    return lines


def band_bits(band):
    lines = []
    for bit in range(3):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines.append(f"vband{bit} band{bit}_source 0 {level}")
        lines.append(f"rband{bit} band{bit}_source band{bit} 1k")
    return lines


def band_steps(starts_ps):
    """Band inputs that take code k from starts_ps[k] (20 ps edges); starts_ps[0] is 0."""
    lines = []
    for bit in range(3):
        points = ["0", "0"]
        level = 0
        for band, start in enumerate(starts_ps):
            new = (band >> bit) & 1
            if band and new != level:
                points += [f"{start - 10:.1f}p", "{vdd}" if level else "0",
                           f"{start + 10:.1f}p", "{vdd}" if new else "0"]
            level = new
        lines.append(f"vband{bit} band{bit}_source 0 pwl({' '.join(points)})")
        lines.append(f"rband{bit} band{bit}_source band{bit} 1k")
    return lines


STATIC_INPUTS = [
    "vsel_p sel_p_source 0 pwl(0 {vcc-0.9} 40p {vcc-0.9} 60p {vcc-1.2})",
    "vsel_n sel_n_source 0 pwl(0 {vcc-1.2} 40p {vcc-1.2} 60p {vcc-0.9})",
    "rsel_p sel_p_source sel_p 200",
    "rsel_n sel_n_source sel_n 200",
    "vref_p ref_p_source 0 {vcc-0.3}",
    "vref_n ref_n_source 0 {vcc}",
    "rref_p ref_p_source ref_p 600",
    "rref_n ref_n_source ref_n 600",
]


def ring_core(inputs=None):
    """The ring level, its tap loads and its select and reference inputs; by default these are
    static as in the ring bench, where the select passes the held reference for the first 50 ps."""
    return [
        "* RING",
        card(["xring", "ref_p", "ref_n", "sel_p", "sel_n", "out_p", "out_n", "tap1_p", "tap1_n",
              "tap2_p", "tap2_n", "tap3_p", "tap3_n", "tap4_p", "tap4_n", "band0", "band1", "band2",
              "idp1", "icc1", "idp2", "icc2", "idp3", "icc3", "idp4", "icc4", "ib2", "ib3", "ib4",
              "ib5", "vcc", "vdd", "0", "ring"]),
        "* TAP LOADS",
        ".subckt clock_pair in_p in_n latch",
        "xq1 latch in_p tail 0 npn13G2 Nx=1",
        "xq2 latch in_n tail 0 npn13G2 Nx=1",
        "itail tail 0 0.5m",
        ".ends clock_pair",
        "vlatch latch 0 {vcc-0.9}",
        "xload1 tap1_p tap1_n latch clock_pair",
        "xload2 tap2_p tap2_n latch clock_pair",
        "xload3 tap3_p tap3_n latch clock_pair",
        "xload4a tap4_p tap4_n latch clock_pair",
        "xload4b tap4_p tap4_n latch clock_pair",
        "xload4c tap4_p tap4_n latch clock_pair",
        "* SELECT AND REFERENCE",
    ] + (inputs or STATIC_INPUTS)


def supplies():
    return ["* SUPPLIES", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}",
            "ven en_source 0 {vdd}", "ren en_source en 1k"]


def ring_run(title, header, netlist, temp, medium, fine, band_lines, step_ps, stop_ps):
    lines = head(title, header, netlist, temp, ring=True)
    lines += supplies() + ring_core() + tuning(medium, fine) + band_lines
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step_ps:.4f}p {stop_ps:.1f}p 0 {step_ps:.4f}p",
              "let diff = v(out_p) - v(out_n)",
              "wrdata ring.txt diff v(temperature)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_codes(header, netlist, temp, band, medium, fine, step_ps, stop_ps):
    """Free ring at fixed codes; writes the differential output to ring.txt."""
    return ring_run(f"model bench: ring at band {band}, medium {medium}, fine {fine}, {temp} C",
                    header, netlist, temp, medium, fine, band_bits(band), step_ps, stop_ps)


def ring_bands(header, netlist, temp, medium, fine, starts_ps, step_ps, stop_ps):
    """Free ring whose band steps from 0 to 7 at the given times."""
    return ring_run(f"model bench: ring through bands 0 to 7 at medium {medium}, fine {fine}, {temp} C",
                    header, netlist, temp, medium, fine, band_steps(starts_ps), step_ps, stop_ps)


# TUNING SETTLING
# The DACs drive the tuning mirrors of the four real stages, held static. One thermometer bit
# of each DAC switches, at its own time, so both steps are single codes from mid-range.

def static_stages():
    lines = ["* STAGES AS LOADS", "vhigh high_source 0 {vcc}", "vlow low_source 0 {vcc-0.3}",
             "rhigh high_source high 200", "rlow low_source low 200",
             "vsel_hold sel_low 0 {vcc-1.2}", "vsel_pass sel_high 0 {vcc-0.9}"]
    for stage in (1, 2, 3):
        lines.append(f"xstage{stage} high low out{stage}_p out{stage}_n tap{stage}_p tap{stage}_n "
                     f"idp{stage} icc{stage} ib{stage + 1} vcc 0 ring_stage")
    lines.append("xmux high low low high sel_low sel_high out4_p out4_n tap4_p tap4_n idp4 icc4 ib5 "
                 "vcc 0 ring_mux")
    return lines


def tuning_settle(header, netlist, temp, medium, fine, fine_step_ns, medium_step_ns, stop_ns):
    lines = head(f"model bench: tuning currents after a fine and a medium step, {temp} C",
                 header, netlist, temp)
    lines.append(".option reltol=1e-5 abstol=1e-14 vntol=1e-9")
    lines += supplies() + static_stages() + tuning(None, None)
    for index in range(127):
        if index == medium:
            lines.append(f"vm{index} m{index}_source 0 pwl(0 0 {medium_step_ns}n 0 "
                         f"{medium_step_ns + 0.02}n {{vdd}})")
        else:
            lines.append(f"vm{index} m{index}_source 0 {'{vdd}' if index < medium else '0'}")
        lines.append(f"rm{index} m{index}_source m{index} 1k")
    for index in range(63):
        if index == fine:
            lines.append(f"vf{index} f{index}_source 0 pwl(0 0 {fine_step_ns}n 0 "
                         f"{fine_step_ns + 0.02}n {{vdd}})")
        else:
            lines.append(f"vf{index} f{index}_source 0 {'{vdd}' if index < fine else '0'}")
        lines.append(f"rf{index} f{index}_source f{index} 1k")
    # Gear, as in the tune bench: trap rings point to point on the stepped gate nodes.
    lines += [".control", "option method=gear", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {stop_ns}n 0 50p",
              "wrdata settle.txt v(xstage1.t1) v(xstage1.s1) v(xstage1.t2) v(xstage1.s2) v(temperature)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# COMPARATOR
# E1 and E2 are CML edges through the real converters, as in the tic bench; E1 passes the
# DCDL and E2 the matched path into the detector. The reference edge that the detector
# holds its decision on and the logic clock are timed as in the tic bench.

T_REF_NS = 1.0
T_E1_NS = T_REF_NS + 0.03
# The held decision is read 0.8 ns after the hold edge (it settles within 0.3 ns), not at the
# next logic clock edge, which saves 2 ns of every comparison.
T_SAMPLE_NS = 4.3


def comparison(header, netlist, temp, interval_ps, coarse, fine, delay_only=False):
    def cml_edge(name, start_ps, rising):
        low, high = "{vcc-0.3}", "{vcc}"
        first, second = (low, high) if rising else (high, low)
        points = f"0 {first} {start_ps:.4f}p {first} {start_ps + 25:.4f}p {second} " \
                 f"{start_ps + 900:.4f}p {second} {start_ps + 925:.4f}p {first}"
        return f"v{name} {name}_source 0 pwl({points})"

    t_e1 = T_E1_NS * 1e3
    t_e2 = t_e1 + interval_ps
    lines = head(f"model bench: comparison of {interval_ps:.3f} ps at DCDL code {coarse}.{fine}, {temp} C",
                 header, netlist, temp)
    lines.append(".option reltol=1e-4")
    # The DCDL's switched-capacitor units float at DC, which fails the operating point at ss
    # and -40 C, as in the tic bench.
    lines.append(".option rshunt=1e9")
    lines += ["* SUPPLIES", "vvdd vdd 0 {vdd}", "vvcc vcc 0 {vcc}",
              "* EDGES E1 AND E2",
              cml_edge("e1_p", t_e1, True), cml_edge("e1_n", t_e1, False),
              cml_edge("e2_p", t_e2, True), cml_edge("e2_n", t_e2, False)]
    for name in ("e1_p", "e1_n", "e2_p", "e2_n"):
        lines += [f"r{name} {name}_source {name} 1k", f"cw{name} {name} 0 6f"]
    lines += ["* CONVERTERS", "ie1_bias vdd e1_bias 50u", "ie2_bias vdd e2_bias 50u",
              "xe1_conv e1_p e1_n e1 e1_bias vcc vdd 0 cml2cmos",
              "xe2_conv e2_p e2_n e2 e2_bias vcc vdd 0 cml2cmos",
              "cwe1 e1 0 5f", "cwe2 e2 0 5f",
              "* REFERENCE AND LOGIC CLOCK",
              "vref ref_source 0 pwl(0 0 1n 0 1.03n {vdd} 3.5n {vdd} 3.53n 0 6n 0 6.03n {vdd})",
              "rref ref_source ref 200",
              "vclk clk_source 0 pwl(0 {vdd} 1.3n {vdd} 1.33n 0 6.3n 0 6.33n {vdd})",
              "rclk clk_source clk_ctl 200", "cwref ref 0 8f", "cwclk clk_ctl 0 15f",
              "* DCDL CODE"]
    for bit in range(4):
        level = "{vdd}" if (coarse >> bit) & 1 else "0"
        lines += [f"vcoarse{bit} coarse{bit}_source 0 {level}", f"rcoarse{bit} coarse{bit}_source coarse{bit} 1k"]
    lines += code_bits("fine", fine, 31)
    lines += ["* COMPARATOR",
              card(["xdcdl", "e1", "line_out", "e2", "fixed_out", "coarse0", "coarse1", "coarse2", "coarse3"]
                   + [f"fine{index}" for index in range(31)] + ["vdd", "0", "dcdl"]),
              "cwline line_out 0 5f", "cwfixed fixed_out 0 5f",
              "xbbpd line_out fixed_out ref clk_ctl early vdd 0 bbpd",
              "* LOGIC INPUT LOAD",
              "xload_n early_load early 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u",
              "xload_p early_load early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u",
              "cwearly early 0 5f"]
    stop, step = ("3n", "5p") if delay_only else ("4.4n", "20p")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {step} {stop}",
              "wrdata edges.txt v(line_out) v(fixed_out) v(early) v(vdd) v(temperature)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# JITTER
# The ring level is read from its file and changed in two ways: ring_probe brings the first
# stage's outputs out as ports, for the charge kicks, and ring_open also cuts the first
# stage's input from the multiplexer output, so that .noise sees that stage at one bias point
# of the cycle with its real loads.

def ring_variant(name, open_input):
    joined = RING_LEVEL.read_text().replace("\n+", " ")
    out = []
    for line in joined.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ring"]:
            line = f".subckt {name} " + " ".join(words[2:]) + " n1_p n1_n" \
                + (" stage_in_p stage_in_n" if open_input else "")
        elif open_input and words[:1] == ["xstage1"]:
            if words[1:3] != ["out_n", "out_p"]:
                raise ValueError("the first stage does not take the multiplexer output crossed")
            line = " ".join(["xstage1", "stage_in_p", "stage_in_n"] + words[3:])
        elif words[:1] == [".ends"]:
            line = f".ends {name}"
        out.append(line)
    return "\n".join(out)


RING_PORTS = ["ref_p", "ref_n", "sel_p", "sel_n", "out_p", "out_n", "tap1_p", "tap1_n", "tap2_p",
              "tap2_n", "tap3_p", "tap3_n", "tap4_p", "tap4_n", "band0", "band1", "band2", "idp1",
              "icc1", "idp2", "icc2", "idp3", "icc3", "idp4", "icc4", "ib2", "ib3", "ib4", "ib5",
              "vcc", "vdd", "0"]


def ring_kicks(header, netlist, temp, band, medium, fine, kicks, charge_fc, step_ps, stop_ps):
    """Free ring with differential charge kicks into the first stage's outputs at the given
    times (triangles of 4 ps base); kicks of zero charge give the reference run."""
    lines = head(f"model bench: ring with {len(kicks)} charge kicks of {charge_fc} fC, {temp} C",
                 header, netlist, temp)
    lines.append(ring_variant("ring_probe", open_input=False))
    lines += supplies()
    core = ring_core()
    core[1] = card(["xring"] + RING_PORTS + ["n1_p", "n1_n", "ring_probe"])
    lines += core + tuning(medium, fine) + band_bits(band)
    peak_ma = charge_fc / 2.0                       # 2 ps times the peak gives the charge
    points = ["0", "0"]
    for start in kicks:
        points += [f"{start:.4f}p", "0", f"{start + 2:.4f}p", f"{peak_ma:.6g}m", f"{start + 4:.4f}p", "0"]
    lines.append(f"ikick n1_n n1_p pwl({' '.join(points)})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step_ps:.4f}p {stop_ps:.1f}p 0 {step_ps:.4f}p",
              "let diff = v(n1_p) - v(n1_n)",
              "wrdata ring.txt diff v(n1_p) v(n1_n) v(out_p) v(out_n) v(temperature)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_noise(header, netlist, temp, band, medium, fine, common_mode):
    """.noise of the first stage with both inputs at the cycle's common mode, where its input
    pair switches. A differential probe current into its outputs, oriented as the kicks, refers
    every source to the current that the kicks stand for (inoise)."""
    lines = head(f"model bench: noise of the first stage at its switching point, {temp} C",
                 header, netlist, temp)
    lines.append(ring_variant("ring_open", open_input=True))
    lines += supplies()
    core = ring_core()
    core[1] = card(["xring"] + RING_PORTS + ["n1_p", "n1_n", "stage_in_p", "stage_in_n", "ring_open"])
    lines += core + tuning(medium, fine) + band_bits(band)
    # The inputs come through the 200 ohm of the stage before, made noiseless because that
    # stage's noise is counted with its own outputs. Held directly at the bases, the first
    # Newton steps drive the npn self-heating to NaN and the operating point fails.
    lines += [f"vstage_in_p stage_in_p_source 0 {common_mode:.6f}",
              f"vstage_in_n stage_in_n_source 0 {common_mode:.6f}",
              "rstage_in_p stage_in_p_source stage_in_p 200 noisy=0",
              "rstage_in_n stage_in_n_source stage_in_n 200 noisy=0",
              "iprobe n1_n n1_p dc 0 ac 1"]
    lines += [".control", "noise v(n1_p, n1_n) iprobe dec 1 1meg 10g 1",
              "setplot noise1", "set filetype=ascii", "write noise.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# INJECTION
# One forced edge: the select pulse is T/2 wide and centred where the multiplexer's ring input
# would cross, and the reference edge comes at that crossing, so the forced edge carries no
# phase error of its own. The reference and select come through the source resistances that
# the receiver's loads and the edge selector present.

def ring_injection(header, netlist, temp, band, medium, fine, crossing_ps, period_ps, step_ps, stop_ps):
    high, low = "{vcc}", "{vcc-0.3}"
    sel_high, sel_low = "{vcc-0.9}", "{vcc-1.2}"
    open_at, close_at = crossing_ps - period_ps / 4, crossing_ps + period_ps / 4

    def pulse(first, second):
        return (f"pwl(0 {first} 40p {first} 60p {second} {open_at - 12.5:.3f}p {second} "
                f"{open_at + 12.5:.3f}p {first} {close_at - 12.5:.3f}p {first} {close_at + 12.5:.3f}p {second})")

    def edge(first, second):
        return f"pwl(0 {first} {crossing_ps - 12.5:.3f}p {first} {crossing_ps + 12.5:.3f}p {second})"

    inputs = [f"vsel_p sel_p_source 0 {pulse(sel_high, sel_low)}",
              f"vsel_n sel_n_source 0 {pulse(sel_low, sel_high)}",
              "rsel_p sel_p_source sel_p 200", "rsel_n sel_n_source sel_n 200",
              f"vref_p ref_p_source 0 {edge(low, high)}", f"vref_n ref_n_source 0 {edge(high, low)}",
              "rref_p ref_p_source ref_p 300", "rref_n ref_n_source ref_n 300"]
    lines = head(f"model bench: one forced edge at {crossing_ps:.1f} ps, {temp} C", header, netlist, temp, ring=True)
    lines += supplies() + ring_core(inputs) + tuning(medium, fine) + band_bits(band)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step_ps:.4f}p {stop_ps:.1f}p 0 {step_ps:.4f}p",
              "let diff = v(out_p) - v(out_n)",
              "wrdata ring.txt diff v(xring.n3_p) v(xring.n3_n) v(temperature)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# REFERENCE RECEIVER
# The reference source is the loop bench's: 0.8 V open-circuit through 50 ohm, 50 ps edges,
# starting at its mean level so that the AC-coupled input starts balanced. The source resistor
# is noiseless, so .noise gives the receiver's own added noise. A static multiplexer is its load.

def refrx(header, netlist, temp, analysis):
    lines = head(f"model bench: reference receiver {analysis}, {temp} C", header, netlist, temp)
    lines += supplies() + tuning(64, 32, used=("ib_on0",))
    if analysis == "noise":
        lines.append("vref ref_source 0 dc 0.4 ac 1")
    else:
        lines.append("vref ref_source 0 pwl(0 0.4 300p 0.4 350p 0 800p 0 850p 0.8)")
    lines += ["rref ref_source ref_in 50 noisy=0",
              "xrefrx ref_in ref_p ref_n ib_on0 vcc 0 refrx",
              "vhigh high_source 0 {vcc}", "vlow low_source 0 {vcc-0.3}",
              "rhigh high_source high 200", "rlow low_source low 200",
              "vsel_pass sel_pass 0 {vcc-0.9}", "vsel_hold sel_hold 0 {vcc-1.2}",
              "xmux high low ref_p ref_n sel_pass sel_hold out_p out_n tap_p tap_n idp4 icc4 ib5 vcc 0 ring_mux"]
    if analysis == "noise":
        lines += [".control", "noise v(ref_p, ref_n) vref dec 5 1k 20g",
                  "setplot noise2", "let total = onoise_total", "echo receiver_noise_v = $&total",
                  ".endc", ".end"]
    else:
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 0.5p 1.2n 0 0.5p",
                  "let diff = v(ref_p) - v(ref_n)", "wrdata refrx.txt diff v(temperature)",
                  ".endc", ".end"]
    return "\n".join(lines) + "\n"
