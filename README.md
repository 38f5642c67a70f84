# RINFT

RINFT is the 3.2 GHz transmit clock of a 6.4 Gb/s half-rate serializer on IHP SG13G2. It is a
multiplying DLL: a four-stage npn13G2 CML ring runs near N times the 200 MHz reference, and
once every reference cycle its last stage, a 2:1 CML multiplexer, passes the reference edge in
place of one ring edge. A time-interval comparator built from one DCDL and one bang-bang
detector first stores the free period T0 in the DCDL and then compares the injected period T1
with it, so detector, flip-flop and line offsets cancel. The logic steps the ring's
tail-current DACs until T1 = T0. The control word N runs from 14 to 18 (2.8 to 3.6 GHz).

```
 ref_in ──► refrx ──┬──────────────────────────────► ring_mux ◄── sel ── edge_sel ◄─ last ─ counter
 (50 ohm)           │                                    │                 ▲   │            ▲
                    └► cml2cmos ─► div2 ─► clk_ctl       ▼                 │   │            │
                                  (100 MHz logic)   ring_stage x3 ◄─┐      │   e1, e2      q │
                                                         │          │      │   │            │
     bias ─► idp, icc ─► ring tails        cap_bank x8   ▼          │      │   ▼            │
      ▲                                                 out ────────┴──► presc45 ───────────┘
  dac_medium, dac_fine ◄── medium, fine ── tracker       │
                                              ▲          └──► outbuf ──► clk_p, clk_n
                                   early ── tic_ctrl ──► DCDL code, arm_t1
                                     ▲
             bbpd ◄── dcdl (e1) and matched path (e2), through two cml2cmos
```

## Results

<!-- results:begin -->
<!-- results:end -->

## State of the design

Every block is a first-cut transistor circuit, and the whole loop runs on them in ngspice with
the logic in d_cosim (`benches/loop/run.py`). The ring, divider and comparator rows are met at
all three corners. The closed loop finds its presets, pulls its phase in, stores T0 and
compares T1 with it to about 1 ps at the typical corner, but has not yet been shown to settle
within its run: `lock_typical` and the other loop rows stand in `signoff/pending` with their
figures and reasons, and the loop-closing notes in `doc/notes/` give each failure met on the way.
`doc/lock_tt.png` is T1 - T0 per reference cycle of run guess (typical corner, presets band 3,
medium 61, fine 13, 560 ns, before the tracker ignored the decision after a medium step),
which does not lock: the medium gear overshoots one code and the fine gear walks back slowly.
The loop model, the rest of the logic, the layouts and the datasheet are not built yet.

## Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code
models and d_cosim for Icarus, Icarus Verilog, Yosys, g++ and Python 3. It also needs
`signoff`, the sign-off tool of this workplace: it runs the benches at every corner and judges
each figure against the locked limits in `signoff/rinft.limits.toml`. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

On a fresh machine these two commands do all the set-up and the work:

```
make lock     # the closed loop on transistors at the typical corner, with its figures and doc/lock_tt.png
make check    # the unit tests, then signoff run signoff/rinft.toml whole
```

`make bench BENCH=ring CORNER=slow` runs one bench at one corner while designing.
`make tables` sweeps the gm/ID and delay tables that the circuits are sized from.
`.ci/run` is what CI runs.

## Repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block; `ring.sp` and `rinft.sp` are the levels above them |
| `circuits/behavioural/` | stand-ins used to close the loop before the transistors; never cells of the IP |
| `benches/` | ngspice decks and the closed-loop bench |
| `rtl/` | `tic_ctrl` and `tracker` in SystemVerilog |
| `meas/` | period, T1 - T0, lock, select-pulse and spur measurements in C++, with known-answer tests |
| `tables/` | gm/ID and delay tables with their generator |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | RTL tests and test inputs |
