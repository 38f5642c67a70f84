# Crossings of the corners

The specification's ranges allow process, supply and temperature to combine beyond the three
signed-off corners. We ran the shortest bench of each block once at four such crossings, outside
CI, on the schematic netlists of commit d93fb2a (circuits unchanged from it):

| crossing | devices | passives (rppd, cap_cmim) | temp | vdd, vcc | signoff options |
|---|---|---|---|---|---|
| slow and cold | ss, hbt wcs | wcs | -40 C | 1.14 V, 2.375 V | `--corner slow --at temp=-40` |
| fast and hot at low supply | ff, hbt bcs | bcs | 125 C | 1.14 V, 2.375 V | `--corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375` |
| slow devices, fast passives | ss, hbt wcs | bcs | 125 C | 1.14 V, 2.375 V | `--corner slow_passive_bcs` (local configuration) |
| fast devices, slow passives | ff, hbt bcs | wcs | -40 C | 1.26 V, 2.625 V | `--corner fast_passive_wcs` (local configuration) |

Every run was `signoff sim CONFIG BENCH -j 1 --samples 0` with the options above (the first,
`div` at slow and cold, without the two flags, which change nothing for a bench with no
samples), so the mismatch samples of `comparator_mismatch` were left out.

## Passives against transistors

`--at` cannot set the passive corners. The kit selects them with `.lib` sections of
`cornerRES.lib` and `cornerCAP.lib`, which set `rsh_rppd`, `rsh_rhigh`, `rsh_rsil`, `cap_carea`
and `cap_cpara`. A later `.param` of the same name does override them in ngspice (checked on one
rppd and one cap_cmim), but signoff refuses `--at` for a parameter that the deck never uses
("the deck of bench tic never uses {cap_carea}"), and only the `div` deck uses `rsh_rppd`.

signoff's header does set them apart per corner (`res`, `cap` and `hbt` of a `[[corner]]`), so we
used a local configuration (`LOCAL.toml` in the table below) that includes `signoff/rinft.toml` and adds two corners. It is kept
out of the repository, because a corner in the project's configuration would run every row
there in CI:

```toml
include = "signoff/rinft.toml"

[[corner]]
name = "slow_passive_bcs"
process = "ss"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {vcc = 2.375}

[[corner]]
name = "fast_passive_wcs"
process = "ff"
vdd = 1.26
temp = -40
res = "wcs"
cap = "wcs"
hbt = "bcs"
params = {vcc = 2.625}
```

`signoff validate` accepts it, and the run headers read "res bcs, cap bcs, hbt wcs" and
"res wcs, cap wcs, hbt bcs".

## Results

Limits are the specification's rows (`dcdl_step`, `comparator_error`, `divider_count`,
`band_floor`, `band_ceiling`, `band_overlap`, `fine_step`, `fine_span`). The `tune` bench has no
row, so its figures are held to the design's own targets: both codes monotonic, a fine span of
at least two medium steps, VCE below the 1.6 V BVCEO of npn13G2, and 3 ns settling (R13 of the
design review). CPU time is user plus system time of the whole `signoff sim` run.

| bench | crossing | command | figures | result | CPU |
|---|---|---|---|---|---|
| tune | slow and cold | `signoff sim signoff/rinft.toml tune --corner slow --at temp=-40` | monotonic 1 and 1, fine span 2.05 medium steps, largest VCE 0.84 V, one medium step 38.8 ns, 32-code jump 79.6 ns, enable 103 ns | met, except settling (79.6 ns against 3 ns) | 2.0 min |
| tune | fast and hot at low supply | `signoff sim signoff/rinft.toml tune --corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375` | monotonic 1 and 1, fine span 2.24, VCE 0.87 V, medium step 39.9 ns, jump 84.1 ns, enable 80 ns | met, except settling (84.1 ns) | 1.7 min |
| tune | slow devices, fast passives | `signoff sim LOCAL.toml tune --corner slow_passive_bcs` | monotonic 1 and 1, fine span 2.19, VCE 0.84 V, medium step 39.6 ns, jump 84.2 ns, enable 83 ns | met, except settling (84.2 ns) | 1.5 min |
| tune | fast devices, slow passives | `signoff sim LOCAL.toml tune --corner fast_passive_wcs` | monotonic 1 and 1, fine span 2.14, VCE 1.18 V, medium step 37.1 ns, jump 76.4 ns, enable 95 ns | met, except settling (76.4 ns) | 1.5 min |
| tic | slow and cold | `signoff sim signoff/rinft.toml tic --corner slow --at temp=-40` | no figures: the operating point fails | not met | 1.3 min |
| tic | slow and cold, hand run | signoff's deck of that run with `.option rshunt=1e9`, ngspice alone | dcdl_step 2.62 ps (at most 4), error 2.85 ps (at most 5), raw 87.4 ps | met | 4.5 min |
| tic | fast and hot at low supply | `signoff sim signoff/rinft.toml tic --corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375` | dcdl_step 2.23 ps, error 1.93 ps, raw 5.7 ps | met | 4.9 min |
| tic | slow devices, fast passives | `signoff sim LOCAL.toml tic --corner slow_passive_bcs` | dcdl_step 3.20 ps, error 2.30 ps, raw 151.0 ps | met | 5.9 min |
| tic | fast devices, slow passives | `signoff sim LOCAL.toml tic --corner fast_passive_wcs` | dcdl_step 1.76 ps, error 1.28 ps, raw 71.4 ps | met | 5.4 min |
| div | slow and cold | `signoff sim signoff/rinft.toml div --corner slow --at temp=-40` | count_errors 0 (at most 0) at 3.6 and 4.0 GHz, sel_margin 0.92 td, VCE 1.45 V | met | 10.5 min |
| div | fast and hot at low supply | `signoff sim signoff/rinft.toml div --corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375` | count_errors 0 at 3.6 and 4.0 GHz, sel_margin 1.18 td, VCE 1.26 V | met | 8.1 min |
| div | fast and hot at low supply, hand run | signoff's deck of that run with the top case at 5.64 GHz, ngspice alone | count_errors 0 at 3.6 and 5.64 GHz, sel_margin 0.70 td, VCE 1.26 V | met | 8.4 min |
| div | slow devices, fast passives | `signoff sim LOCAL.toml div --corner slow_passive_bcs` | count_errors 0 at 3.6 and 4.0 GHz, sel_margin 0.86 td, VCE 1.30 V | met | 9.3 min |
| div | slow devices, fast passives, hand run | signoff's deck of that run with the top case at 5.07 GHz, ngspice alone | count_errors 0 at 3.6 and 5.07 GHz, sel_margin 0.47 td, VCE 1.30 V | met | 8.8 min |
| div | fast devices, slow passives | `signoff sim LOCAL.toml div --corner fast_passive_wcs` | count_errors 0 at 3.6 and 5.94 GHz, sel_margin 0.70 td, VCE 1.50 V | met | 10.8 min |
| ring | slow and cold | `signoff sim signoff/rinft.toml ring --corner slow --at temp=-40` | fmin 1.78 GHz (at most 2.8), fmax 3.92 GHz (at least 3.6), overlap 51.1 % (at least 3), fine_step 0.057 ps (at most 0.11), fine_span 2.05 (at least 2), VCE 1.19 V, ring 12.2 mW | met | 14.1 min |
| ring | fast and hot at low supply | `signoff sim signoff/rinft.toml ring --corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375` | fmin 2.56 GHz, fmax 5.64 GHz, overlap 55.2 %, fine_step 0.046 ps, fine_span 2.23, VCE 1.20 V, ring 26.3 mW | met | 12.2 min |
| ring | slow devices, fast passives | `signoff sim LOCAL.toml ring --corner slow_passive_bcs` | fmin 2.50 GHz, fmax 5.07 GHz, overlap 46.4 %, fine_step 0.039 ps, fine_span 2.18, VCE 1.20 V, ring 24.5 mW | met | 11.9 min |
| ring | fast devices, slow passives | `signoff sim LOCAL.toml ring --corner fast_passive_wcs` | fmin 1.76 GHz, fmax 4.33 GHz, overlap 64.5 %, fine_step 0.075 ps, fine_span 2.14, VCE 1.18 V, ring 16.8 mW | met | 14.5 min |

The `signoff sim` runs took 115.5 CPU minutes in all, and the hand runs about 24 more.

Margins are thinnest at slow and cold: the band ceiling is 3.92 GHz against 3.6 GHz and the
fine span is 2.05 medium steps against 2. The lowest tuning currents of all crossings are
there too (icc 25.6 uA at medium 64, 29.1 uA with ff devices and wcs passives at -40 C, and 50
to 54 uA at 125 C).

Blocks without a bench of their own were not run at any crossing. `refrx`, `outbuf` and `div2`
are judged only by the `loop` bench, the closed transistor loop (up to 100 minutes a corner),
which is not a block bench and is outside this set.

## tic at slow and cold: the operating point fails

**Failure.** At ss and -40 C the `tic` deck's first `op` fails: "The temperature limiting
function received NaN", then gmin stepping, source stepping and the transient operating point
fail, every node ends as NaN, and the bench prints "2 failed checks, no figures". The same deck
solves at the other three crossings, so the failure needs ss devices and -40 C together.

**Cause.** The DCDL's switched-capacitor units float at DC. Each fine unit and coarse bit is an
nmos switch from a tap to a node that only drives the gate of a pmos capacitor. With the codes at
0, as in the bench's operating point, the 36 such nodes (31 fine units, five coarse groups) see
only the off switch's subthreshold and junction leakage, which at ss and -40 C is too small to
condition the Newton solve. We found this on the deck that signoff wrote for the failing run,
taking the operating point alone (hand runs):

| variant | operating point |
|---|---|
| deck as written | fails (72 s) |
| `bbpd` taken out | fails |
| the two `cml2cmos` converters alone, DCDL outputs left open | solves (through the transient operating point) |
| 1 Gohm from each of the 36 unit nodes to vss (diagnostic only) | solves (2 s) |
| `.option rshunt=1e9` | solves (1.4 s) |

In every solved case the `bbpd` keeper also sits at its metastable point (`decision` and
`decision_bar` both at 0.554 V), because neither write transistor conducts at DC. The bench is
not affected, since the first comparison writes the keeper, but `early` has no defined value
before the first decision.

**Proposed repair.** The bench should start the way the `div` bench does, with
`.option rshunt=1e9` or, better, from a supply ramp with `uic` and no operating point. With
rshunt alone the whole `tic` deck at slow and cold meets both rows (dcdl_step 2.62 ps, error
2.85 ps, hand run above). The circuit repair is a DC level for every unit node while its switch
is off, for example a minimum nmos to vss driven by the inverted code bit. That also removes the
charge that leakage leaves on an off unit, which is shared onto the tap when the unit switches
on, but it loads the tap, so the DCDL step and the `tic` rows must be run again at every corner.
Any transistor deck that solves an operating point with the DCDL inside at ss and -40 C will meet
the same failure.

**Fix.** The `tic` bench now sets `.option rshunt=1e9`, as the `div` bench does. `signoff sim
signoff/rinft.toml tic --corner slow --at temp=-40 -j 1 --samples 0` then meets both rows
(dcdl_step 2.62 ps, error 2.85 ps, raw 87.4 ps, run `c-tic-slowcold`), and the same at tt gives
dcdl_step 2.38 ps and error 2.39 ps (run `c-tic-tt`). The circuit repair is left for the drawn
DCDL.

## div: top frequency at low vcc

The `div` bench chooses its top case from `vcc` (5.94 GHz above 2.6 V, 4.0 GHz below 2.45 V), so
at both crossings with the slow corner's supply and fast devices or fast passives it ran at
4.0 GHz, below the ring's ceiling there (5.64 and 5.07 GHz in the `ring` runs above). We reran
signoff's deck of those runs with the top case at the ring's ceiling (hand runs in the table).
Both meet `divider_count`. The select margin is the thinnest of all runs with ss devices and bcs
passives at 5.07 GHz (0.47 td, against 0.86 td at 4.0 GHz), so it is the case to watch. A bench
that takes its top frequency from the corner rather than from `vcc` would cover this in its own
runs.

## tune: settling

The tuning currents settle in 37 to 40 ns for one medium step and 76 to 84 ns for a 32-code jump
at every crossing, as at the typical corner. This is the open R13 item (`tuning_settle` in
`signoff/pending`), not a new failure of the crossings.

## Earlier runs

An earlier `div` run at slow and cold, with the counter as it was before the release on the
reference (its `load` taken directly), gave count_errors 0, sel_margin 0.916 td, sel_start 5.42
to 5.58 td, sel_end 9.31 to 9.53 td, VCE 1.455 V and MOS 0.958 V (`signoff sim`, div, slow,
temp -40). An earlier try of both crossings had the retiming flop's pass gates wired with gate
and source swapped, so its output sat at 0.74 V and the counter started at power-up. Those runs
(37 errors at slow and cold) say nothing about the product and are not counted. The counter in
the product still takes `load` directly, and the runs above use it.
