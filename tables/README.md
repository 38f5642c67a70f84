# Sizing tables

Circuits are sized from these tables. `make tables` runs `tables/sweep.py`, which writes ngspice decks under `build/tables/`, runs them one at a time with the kit's typical models at 27 C, and writes the CSV files here. A run takes about two minutes. The tables are generated files and are never edited by hand.

## Conditions

| table | device or circuit | sweep | held constant |
|---|---|---|---|
| `nmos_gmid.csv` | `sg13_lv_nmos`, one finger of 1 um | VGS 0.2 to 1.2 V in 25 mV steps, at L = 0.13, 0.5 and 1.0 um | VDS = 0.6 V, source and bulk at 0 |
| `pmos_gmid.csv` | `sg13_lv_pmos`, one finger of 1 um | \|VGS\| 0.2 to 1.2 V, same lengths | \|VDS\| = 0.6 V, source and bulk at 0 |
| `npn_ic.csv` | `npn13G2`, Nx = 1 | IC 10 uA to 10 mA, ten points a decade | VCE = 1 V |
| `cml_delay.csv` | CML buffer, `npn13G2` pair and `rppd` loads of 0.3 V / Itail | tail current 0.1 to 4 mA at Nx = 1, 2 and 4 | vcc = 2.5 V, ideal tail source, fan-out of one identical buffer, driven by an identical buffer |
| `inv_delay.csv` | CMOS inverter, L = 0.13 um, Wp = 2 Wn | finger width Wn 0.15 to 6 um | vdd = 1.2 V, fan-out of four in a chain of four stages |

## Columns

- MOS: `gm_id_per_v` is gm/ID, `id_w_ua_per_um` is the drain current per um of width, `ft_ghz` is gm / (2 pi Cgg) with the overlap capacitances included in Cgg, and `gm_gds` is the intrinsic gain. Voltages are magnitudes for the pMOS.
- npn: `ft_ghz` comes from h21 at 2 GHz with the collector shorted (fT = f / Im(1/h21)), and `beta` is the DC ratio IC/IB. Self-heating is on, as in the kit's model. Above about 3 mA the fT falls because the device enters high injection.
- CML: `delay_ps` is the mean of the rising and falling differential delays of the middle buffer, `transition_20_80_ps` the mean of its differential 20-80% rise and fall times, and `swing_mv` its single-ended swing. Load resistors are sized from a sheet resistance of 260 ohm and 35 ohm um per contact, so the swing is measured rather than assumed.
- Inverter: `tphl_ps` and `tplh_ps` are the 50% delays of the second stage, and the rise and fall times are taken between 20% and 80% of its output.

The tables contain no wire load. Delays of a drawn block are longer, and the CML figures in particular are a lower bound.
