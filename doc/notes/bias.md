# Bias and tuning DACs

The tuning path below is the first redesign for settling within 3 ns (design review R13). It
was run at the typical corner only. Two more passes followed, and the third is described at the
end of this note. None of them is in the product yet: `circuits/bias.sp`,
`circuits/dac_medium.sp` and `circuits/dac_fine.sp` are still the first cut, apart from the
enable path of `bias` (section Enable), and their tune bench figures are the "before" column
below. A pass goes in once the tune and ring benches pass at
the slow and fast corners and the loop has run on it.

Figures in this note come from the `tune` bench (`signoff sim signoff/rinft.toml tune`) and
from hand runs named below, on the schematic netlists, outside CI.

The PTAT core, its start-up and the always-on outputs are unchanged: an npn pair of 1 and 8
emitters across a 1.17 kohm `rppd`, with a two-high pMOS mirror on `vcc`, gives 48 uA a
branch at 27 C, and `emit` carries that current to every nMOS feed. Everything below the core
runs on `vdd`.

## Enable

`en` gates every output but `ib_on0`, `ib_on1` and the DAC feeds `ib0` and `ib1`. While `en`
is low, a pMOS pair at each gated output steers its current into a dump diode that copies the
load (`ib_dump`, `icc_dump`, `idp_dump`). The mirror lines `psw`, `itune` and `pdp`, the mirror
drains and the DAC input lines therefore stay at their operating points, and enabling only
closes the output switches. Every tail then sits within 1 % of its final value 1.1 to 1.8 ns
after `en` crosses half the supply.

| part | devices | reason |
|---|---|---|
| `en_n`, `en_buf` | two inverters, 2/0.13 and 4/0.13 | each drives 224 um of switch gate in about 1 ns |
| output and dump switches | pMOS 4/0.13, m = 2 for `ib` and `icc`, m = 4 for `idp` | well on the mirror drain, so no body effect at 0.5 to 0.7 V of drive |
| dumps | 16, 4 and 4 copies of the ring stage's `ibias`, `icc` and `idp` diodes | hold the mirror drains at the level of the loads |

`en_n` falls ahead of `en_buf`, so an output switch closes before its dump opens, and no
mirror drain floats on enable. The output switch drops 56 to 63 mV on `ib`, 150 to 170 mV on
`icc` and 110 to 120 mV on `idp` over the corners, which leaves at least 0.43 V across
the l = 1 um mirror devices (`ib`, slow). The lost drain voltage costs 0.4 to 1.0 % of output
current through channel-length modulation, so `ib_spread_pct` (which includes the unswitched
`ib_on` outputs) now reads 0.44 to 0.48 %.

The first cut pulled `psw`, `itune` and `pdp` to `vdd` while disabled, and the DAC inputs,
fed from gated outputs, fell to 0 V. On `en` the mirrors' own 50 to 75 uA had to slew several
pF of gate by about 0.45 V, and the DAC input lines had to recharge from 0 V. The tails took
112 to 128 ns to settle, which in the loop showed up as a ring period that drifted for about
100 ns after `en`.

The tune bench now feeds its DACs from `ib0` and `ib1`, as the ring bench and `rinft.sp` do,
and reads the DACs' share of `itune` through an ammeter. Its figure `settle_en_ns` is the time
from `en` crossing half the supply until every gated output (`icc1` to `icc4`, `idp1` to
`idp4`, `ib2` to `ib17`) and the DAC current stay within 1 % of their means over 1.90 to
1.99 us. The bench prints it only when all 26 measures succeeded (`settle_en_ports` = 26).

Figures from the tune bench (`signoff sim signoff/rinft.toml tune --corner C`). The "before"
columns are the same bench on the first cut's bias netlist, run by hand from the signoff deck
(hand runs `before_hand/tune_tt`, `_slow` and `_fast`; signoff runs `tune_tt`, `tune_slow` and
`tune_fast` after):

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| `settle_en_ns` | 118.4 | 1.34 | 128.1 | 1.83 | 112.5 | 1.08 |
| `enable_ns` (90 % of `icc`) | 88.2 | 0.69 | 92.4 | 0.90 | 84.8 | 0.56 |
| `disabled_ua` | 0.010 | 0.0006 | 0.065 | 0.0010 | 0.0081 | 0.0007 |
| `vdd_ma`, `en` high | 1.844 | 1.835 | 2.130 | 2.121 | 1.665 | 1.658 |
| `icc_ua` | 37.41 | 37.04 | 42.17 | 41.79 | 34.73 | 34.37 |
| `idp_ua` | 114.8 | 114.0 | 134.1 | 133.2 | 102.8 | 102.0 |
| `ib_ua` | 50.24 | 50.02 | 58.01 | 57.73 | 45.37 | 45.18 |
| `medium_step_ua` | 0.450 | 0.445 | 0.503 | 0.497 | 0.420 | 0.416 |

The ring rows hold at every corner (`signoff sim signoff/rinft.toml ring --corner C`). The
"before" column is the worst corner of the README results table (signoff run of 13:18 UTC on
the first cut):

| row | limit | before, worst corner | tt | slow | fast |
|---|---|---|---|---|---|
| `band_floor` | <= 2.8 GHz | 2.571 (fast) | 2.093 | 1.735 | 2.553 |
| `band_ceiling` | >= 3.6 GHz | 3.780 (slow) | 4.695 | 3.764 | 5.906 |
| `band_overlap` | >= 3 % | 51.09 (slow) | 54.99 | 51.20 | 59.60 |
| `fine_step` | <= 0.11 ps | 0.0637 (slow) | 0.0541 | 0.0644 | 0.0453 |
| `fine_span` | >= 2 | 2.143 (fast) | 2.158 | 2.199 | 2.147 |

`band_ceiling` falls by 16 MHz at the slow corner, in line with the 1 % of lost tail current.

The ring follows. Two hand runs of the ring bench's deck at tt (band 3, medium 60, fine 0) raise
`en` at 2 ns, release the ring through its select input at 5 ns and run to 90 ns (runs
`ringen/new` and `ringen/old`). With the steered outputs the period is within 0.5 ps of its
final 313.3 ps from 7.6 ns after `en`, and within 0.2 ps from 26 ns. With the first cut the ring
first oscillates 19 ns after `en`, and 88 ns after `en` its period is still 16 ps below that
value and rising by 1 ps a ns.

The code-step settling figures move by under 1 ns and `fine_span_medium` not at all, because
the lines and DACs are the first cut's.

Costs:

- The bias grows from 51 to 103 devices, about 4 % of the loop deck. The loop's CPU per
  simulated ns has not been measured with it.
- Running power falls by 0.01 mW. With `en` low, however, the bias and DACs now draw their
  running current (1.84 mA from `vdd` at tt) where the first cut drew 0.29 mA (operating
  point at tt, hand run). The specification limits power only while running.

### Design failures of this change

- **nMOS output switches.** With their gates at `vdd` and their sources on loads at 0.55 to
  0.65 V, the `ib` switches had about 0.55 V of drive against a threshold raised by the body
  effect. At the slow corner the `ib` mirror drains rose to 1.03 V and `ib` fell from 58 to
  42 uA (hand run of the tune deck). pMOS switches in wells on the mirror drains take their
  drive from the drain and hold at every corner.
- **Dump opened before the output closed.** With the nMOS switches, the dump switches on
  `en_n` opened one inverter delay before the output switches on `en_buf` closed. The mirror
  drains floated toward `vdd` and their overlap kicked the lines, and settling took 13 to
  20 ns (tt, hand run). The pMOS pair on `en_n` and `en_buf` has the safe order.
- **Small inverters.** Inverters of 1/0.13 and 2/0.13 slewed the switch gates over about 2 ns,
  and settling took 2.5 ns (tt) and 3.6 ns (slow). Twice their width halved it.

## Tuning path

The two DACs sink their current from `itune`. The bias turns it into the eight tuning
currents of the ring, four `icc` and four `idp`, with `icc + idp` = 150 uA per stage.

| node | devices | current | what it sets |
|---|---|---|---|
| `itune` | `xpit`, 4 units of 6/0.5 | 4 x `icc` (30 to 260 uA) | gate line of `icc` |
| `icc1..4` | one unit each, series switch | 7.5 uA + medium + fine | cross-coupled tails |
| `sink` | `xpsink` 2 units into `xnsink` | 2 x `icc` | gate line of the `idp` sinks |
| `pfix` | 150 uA diode, 10/0.5 x 4 | 150 uA | fixed part of `idp` |
| `idp1..4` | `pfix` copy, cascode on `pcas`, switch, less one `sink` unit | 150 uA - `icc` | input-pair tails |

- A DAC unit carries 1.79 uA, four times the unit of a 1:1 mirror, so the `itune` diode can
  be four of the eight units on its line. The line then settles in about 0.3 ns at mid-code.
- `idp` is a fixed 150 uA less a copy of `icc`, so only small, fast lines move when the code
  changes. The fixed source is cascoded, and its line is fast as well.
- The 7.5 uA floor of `icc` (30 uA in `itune`) comes from `emit` through a cascode on `pon`.
- `en` low opens series switches in the outputs. The mirror lines and the DAC inputs keep
  running, so enabling is a matter of the switches, which turn on over about 10 ns.

`ib0` and `ib1` feed the DAC inputs in `circuits/rinft.sp` and in the ring and tune benches,
and stay on with `en` low. The other `ib` outputs are gated.

## DACs

Every unit runs all the time and is steered to `itune` or to a dump diode by a pair of
switches, one driven by the code and one by a local inverter. A cascode between the unit
source and the switch pair holds the source's drain, so neither the code nor the swing of
`itune` reaches the shared gate line. The medium cascodes have a bias line of their own,
decoupled by 3.6 pF, and the medium input line carries 7 pF.

| DAC | unit | units | input | span |
|---|---|---|---|---|
| `dac_medium` | 1.79 uA, 0.6/9 | 127 | 28 units from 50 uA | 57 uA into `itune` |
| `dac_fine` | 62 nA, 0.6/9 | 63 | 1/29 of a medium unit | 2.2 to 2.5 medium steps |

The fine dump carries a standing 11 uA so that it sits near `itune`; a 62 nA unit would
otherwise take about 2 ns to slew its switch node between the two.

## Settling

The tune bench settles a step once `icc` and `idp` at the ports stay within half a fine step
(8 nA) of their values 100 ns later. These figures are from hand runs of the bench's netlist
at the typical corner (hand run t1), not from `signoff sim`, which timed out in the
bench's DC code sweeps with the new DACs.

| step | before | after, `icc` / `idp` |
|---|---|---|
| fine, 32 to 33 | 3.3 ns | 1.3 / 1.3 ns |
| one medium step | 37.5 ns | 1.0 / 1.5 ns |
| carry | 29 ns | 1.9 / 2.2 ns |
| 32-code jump up | 77.8 ns | 7.5 / 3.5 ns |
| 32-code jump down | | 2.7 / 3.5 ns |
| fine 33 to 63 | | 2.4 / 3.9 ns |

The jump still misses 3 ns. What remains is a kick of about 70 uV on the medium input line
through the cascodes, which decays in about 40 ns and holds `icc` near the tolerance for that
long; the `idp` part of the fine jump comes from the sink line.

The ring rows hold at the typical corner with these DACs (hand run of the ring bench with the
DAC supply renamed as above): 2.061 to 4.635 GHz, overlap 55.4 %, fine step 0.055 ps, fine
span 2.36 medium steps, medium step 1.16 ps.

## Design failures

- **Diode-driven gate lines.** The first tuning mirrors hung 3 and 6 pF of gate on diodes of
  under 1 mS. A medium step took 37.5 ns and a 32-code jump 77.8 ns to settle within half a
  fine step (tt). Shrinking the lines and giving the diode four times the current of a copy
  brought the `itune` line to about 0.3 ns.
- **Units switched off by their own source.** The first DAC switched each unit in series, so a
  unit's source fell into triode when off. The change of its gate charge kicked the input
  line by about 1 mV on a 32-code jump, which took 100 ns to recover. Steering keeps the units
  in saturation.
- **Drain swing through the gate overlap.** With steering alone, the swing of `itune` and of the
  dump (50 and 80 mV on a jump) still kicked the input line through the sources' overlap, and
  `icc` crept by 0.05 uA for 100 ns. Cascodes and a decoupled cascode line cut this about
  tenfold. The cascode bias must hold the sources' drains near 0.37 V: at 0.25 V the sources
  sit at the edge of triode and the kick is larger than with no cascode at all.
- **Slow lines at moving outputs.** The fixed part of `idp` first came from a large l = 1 mirror
  whose outputs move with the ring's diode voltage; the kick through its 480 um of overlap took
  20 ns to leave `idp`. The same happened on `emit` through the floor source. Both now have
  cascodes, and the fixed mirror is a fast line.
- **A supply renamed by ngspice.** On an instance line of more than about 90 nodes, ngspice
  renames a node that shares its name with a parameter, so a DAC fed from a node named `vdd`
  ran unpowered. The tune bench feeds the DACs through an ammeter node `vdd_dac`.

## Power

The faster tuning path costs supply current. In the tune bench's operating point at the
typical corner (hand runs `op_old` and `op_new`, bias and DACs with the bench's load
diodes, codes 64 and 32), `vdd` draws 2.40 mA against 1.84 mA before, and `vcc` 0.096 mA as
before. Of the 0.56 mA, 0.17 mA is in the DACs (units that always run, cascode bias, the fine
dump's standing current) and the rest in the bias (`itune` at four times `icc`, the `sink`
line, the 150 uA `pfix` diode and the 75 uA `pcas` feed), about 0.67 mW in all.

## Third pass

The first redesign's netlists were lost, so the second pass rebuilt it from the description
above. It met 3 ns at the typical and fast
corners but took 46 to 75 ns for medium steps at the slow corner. The third pass keeps its
structure (steered units with cascodes, a fast `itune` diode, `idp` as a fixed current less a
copy of `icc`) and changes headroom and the medium cascode line. Its circuits and tune bench
are kept as a patch against commit b5c13f2 in `doc/candidates/fast_tuning.patch`.

At the slow corner (ss, 1.14 V, 125 C) the 0.6/9 unit sources of the second pass needed 0.74 V
of gate drive and had 0.36 V across them, so they sat near triode. They lost about 10 % of
their current at high codes, and their drain-gate capacitance kicked the 10 pF input line,
which recovers in about 25 ns. A 32-code jump also moves `itune` by about 50 mV, and the
cascode overlap kicked the cascode line, which with 3.6 pF and a 7.2 uA feed took 30 to 45 ns
to recover.

| block | device | second pass | third pass | reason |
|---|---|---|---|---|
| `dac_medium`, `dac_fine` | unit sources, input diode, cascode feed | 0.6/9 | 1.2/4.5 | same gate area at a quarter of the density, so the input line sits at 0.46 V at slow and the units saturate |
| `dac_medium` | `xcascode_bottom` | 2/0.5 | 2/0.5, m = 48 | 0.14 V across the cascodes at slow |
| `dac_medium` | cascode line | 7.2 uA, 3.6 pF | 115 uA, no capacitor | sheds the kick of a jump in about 1 ns |
| `bias` | `xpit`, `xpicc1` to `xpicc4`, `xpsink` | 4, 1, 2 units | 8, 2, 4 units | half the diode density, so `itune` moves less on a jump |
| `bias` | `xuit` | 2/0.13 | 8/0.13 | carries the DAC current while `en` is low |

The tune bench of the pass measures settling on `icc` and `idp` at the bias outputs, to half a
fine step of the value 80 to 95 ns after the step. Its DC code sweeps fell back on gmin
stepping at nearly every code with the steered DACs and ran past the bench's 10 minutes, so
they are replaced by a staircase at the end of the transient (6 ns a stair). The step figures
are then means over a stair, so a single bad unit is no longer resolved.

Settling in ns, `icc` / `idp`, 3 ns required (`signoff sim` of the tune bench at each corner;
the first cut under an earlier version of the same settling measure that holds each code for
200 to 400 ns):

| step | first cut, tt | third pass, tt | first cut, slow | second pass, slow | third pass, slow | third pass, fast |
|---|---|---|---|---|---|---|
| fine 32 to 33 | 4.2 / 11.2 | 1.1 / 1.1 | 4.2 / 11.2 | 1.2 / 1.2 | 0.7 / 1.0 | 1.2 / 1.2 |
| medium 64 to 65 | 38.5 / 43.5 | 1.5 / 1.5 | 44.7 / 51.7 | 3.1 / 3.1 | 1.5 / 2.0 | 1.4 / 1.4 |
| fine 33 to 63 | 33.9 / 26.9 | 2.2 / 2.2 | 39.7 / 27.7 | 4.0 / 4.0 | 2.1 / 2.5 | 2.1 / 2.1 |
| carry | 30.0 / 45.0 | 2.1 / 2.1 | 33.0 / 49.0 | 3.6 / 4.4 | 2.3 / 2.3 | 2.0 / 2.0 |
| fine 32 to 0 | 44.5 / 59.5 | 2.1 / 2.1 | 50.9 / 65.9 | 4.1 / 4.1 | 2.4 / 2.4 | 1.9 / 1.9 |
| medium 66 to 98 | 78.8 / 93.8 | 2.3 / 2.7 | 92.9 / 107.9 | 74.7 / 72.7 | 3.0 / 3.6 | 2.1 / 2.1 |
| medium 98 to 97 | 43.8 / 53.8 | 1.3 / 1.3 | 51.2 / 62.2 | 50.9 / 45.9 | 1.7 / 1.7 | 1.1 / 1.6 |
| medium 97 to 65 | 84.0 / 97.0 | 2.5 / 2.5 | 99.1 / 111.1 | 67.7 / 66.7 | 2.9 / 3.4 | 2.3 / 2.3 |

The third pass meets 3 ns at every step at tt and fast and on `icc` at slow. At slow, `idp`
misses after the two 32-code jumps (3.6 and 3.4 ns), through the sink diode and the `xnidp`
copies. Other figures of the same runs, tt / slow / fast: medium step 0.452 / 0.507 / 0.420 uA
(0.97 to 1.06 of nominal at every corner), fine span 2.40 / 2.32 / 2.54 medium steps, enable
2.06 / 2.03 / 2.05 ns (first cut 88 ns), `vdd` 2.66 / 3.00 / 2.40 mA against 1.84 / 2.13 /
1.67 mA for the first cut. The extra 0.82 mA at tt (about 1 mW) is mostly the medium cascode
line and its feed.

The ring bench at tt met every row with the third pass (`band_floor` 2.066 GHz,
`band_ceiling` 4.687 GHz, `band_overlap` 56.7 %, `fine_step` 0.058 ps, `fine_span` 2.40), but
it finished 3 s inside its 20 minutes. The two DACs hold 1157 of the deck's 1273 transistors
against 387 in the first cut, and the transient time grows with them. Driving both polarities
of the thermometer code from the decoder would remove the 378 per-unit inverters, at the cost
of new DAC ports. The ring bench was not run at slow or fast, no mismatch run was made, and no
loop has run on the pass.
