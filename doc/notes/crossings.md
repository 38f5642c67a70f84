# Crossings of the corners

The specification's ranges allow process, supply and temperature to combine beyond the three
signed-off corners. We ran the short block benches at two such crossings, outside CI, with
`signoff sim signoff/rinft.toml BENCH --corner CORNER --at NAME=VALUE`:

- slow and cold: the slow corner at -40 C (`--corner slow --at temp=-40`)
- fast and hot at low supply: the fast corner at 125 C, `vdd` 1.14 V and `vcc` 2.375 V
  (`--corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375`)

Passives against transistors (rppd and cap_cmim at wcs with ff MOS, bcs with ss) need their
own corner headers, because `--at` sets only temperature, supplies and parameters. They were
not run.

| bench | crossing | figures | result | run |
|---|---|---|---|---|
| div | slow and cold | count_errors 0, sel_margin_td 0.916, sel_start 5.42 to 5.58 td, sel_end 9.31 to 9.53 td, vce_max_v 1.455, mos_max_v 0.958 | pass | `signoff sim`, div, slow, temp -40, counter without the reference release |
| div | fast and hot at low supply | | not run | |
| tic | both | | not run | |
| tune | both | | not run | |
| ring | both | | not run | |

The slow and cold `div` run used the counter as it was before the release on the reference
(its `load` taken directly). With the retimed counter the crossings have not been run yet.
An earlier try of both crossings had the retiming flop's pass gates wired with gate and source
swapped, so its output sat at 0.74 V and the counter started at power-up; those runs
(37 errors at slow and cold) say nothing about the product and are not counted.
