#!/usr/bin/env python3
"""Known-answer tests of the power bench's deck rewriting and measurement."""

import math
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import deck  # noqa: E402
import measure  # noqa: E402

TOY_TOP = """\
.subckt rinft a b vcc_rail vdd_rail vss
x1 a b vcc_rail vss blk1
x2 b vcc_rail
+ vdd_rail vss blk2 k=2   $ continued
c1 a vss 1f
.ends rinft
"""


def wave_text(names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


class Instrument(unittest.TestCase):
    def test_toy_top(self):
        text, meters = deck.instrument(TOY_TOP, "rinft", deck.TOP_SUPPLIES)
        self.assertEqual(meters, [("x1", "blk1", "vcc_rail", "vpower_vcc_rail_x1"),
                                  ("x2", "blk2", "vcc_rail", "vpower_vcc_rail_x2"),
                                  ("x2", "blk2", "vdd_rail", "vpower_vdd_rail_x2")])
        self.assertIn("x1 a b vcc_rail_x1 vss blk1", text)
        self.assertIn("x2 b vcc_rail_x2 vdd_rail_x2 vss blk2 k=2", text)
        self.assertIn("vpower_vdd_rail_x2 vdd_rail vdd_rail_x2 0", text)
        self.assertIn("c1 a vss 1f", text)

    def test_errors(self):
        with self.assertRaises(deck.DeckError):
            deck.instrument(TOY_TOP, "ring", deck.TOP_SUPPLIES)
        with self.assertRaises(deck.DeckError):
            deck.instrument(TOY_TOP.replace(" vdd_rail vss\n", " vss\n", 1), "rinft", deck.TOP_SUPPLIES)
        with self.assertRaises(deck.DeckError):
            deck.instrument(TOY_TOP.replace("c1 a vss", "r1 vcc_rail vss"), "rinft", deck.TOP_SUPPLIES)
        with self.assertRaises(deck.DeckError):
            deck.instrument(TOY_TOP.replace(".ends rinft\n", ""), "rinft", deck.TOP_SUPPLIES)

    def test_product_levels(self):
        top = (deck.ROOT / "circuits" / "rinft.sp").read_text()
        ring = (deck.ROOT / "circuits" / "ring.sp").read_text()
        instances = {line.split()[0].lower() for line in deck.subckt_body(top, "rinft")[1]
                     if line.lower().startswith("x")}
        _, meters = deck.instrument(top, "rinft", deck.TOP_SUPPLIES)
        self.assertEqual({meter[0] for meter in meters}, instances)
        _, ring_meters = deck.instrument(ring, "ring", deck.RING_SUPPLIES)
        self.assertEqual(len([meter for meter in ring_meters if meter[1] == "cap_bank"]), 8)
        cells = "\n".join((deck.ROOT / "circuits" / f"{cell}.sp").read_text()
                          for cell in ("ring_stage", "ring_mux"))
        self.assertEqual(deck.tap_followers(cells), {"ring_stage": ["xq7", "xq8"],
                                                     "ring_mux": ["xq10", "xq11"]})


class Average(unittest.TestCase):
    def test_known_answers(self):
        self.assertAlmostEqual(measure.average([0, 1, 2], [3, 3, 3], 0, 2), 3.0, places=12)
        self.assertAlmostEqual(measure.average([0, 1], [0, 1], 0, 1), 0.5, places=12)
        self.assertAlmostEqual(measure.average([0, 1], [0, 1], 0.25, 0.75), 0.5, places=12)
        self.assertAlmostEqual(measure.average([0, 1], [0, 1], 0.5, 1.0), 0.75, places=12)
        # 4 mA for a quarter of each 1 ns period, edges of 1 ps
        time, value = [], []
        for period in range(3):
            start = period * 1e-9
            time += [start, start + 1e-12, start + 0.25e-9, start + 0.25e-9 + 1e-12]
            value += [0, 4e-3, 4e-3, 0]
        time.append(3e-9)
        value.append(0)
        self.assertAlmostEqual(measure.average(time, value, 0, 2e-9) / 1e-3, 1.0, places=6)

    def test_window_errors(self):
        with self.assertRaises(measure.MeasureError):
            measure.average([0, 1], [0, 1], 0.5, 1.5)
        with self.assertRaises(measure.MeasureError):
            measure.average([0, 1], [0, 1], 0.5, 0.5)


class Period(unittest.TestCase):
    def sine(self, hertz, step=12.5e-12, stop=20e-9):
        time = [index * step for index in range(int(stop / step) + 1)]
        return time, [math.sin(2 * math.pi * hertz * moment + 0.3) for moment in time]

    def test_known_answers(self):
        time, values = self.sine(3.2e9)
        self.assertAlmostEqual(measure.mean_period(time, values, 10e-9, 20e-9) * 1e12, 312.5, delta=0.05)
        time, values = self.sine(1.6e9)
        self.assertAlmostEqual(measure.mean_period(time, values, 10e-9, 20e-9) * 1e12, 625.0, delta=0.1)

    def test_stopped_ring(self):
        time, _ = self.sine(3.2e9)
        with self.assertRaises(measure.MeasureError):
            measure.mean_period(time, [0.3] * len(time), 10e-9, 20e-9)


class ReadWave(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "wave.txt"
            path.write_text(text)
            return measure.read_wave(path)

    def test_good(self):
        columns = self.read(wave_text(["a", "b"], [(0, 1, 2), (1e-9, 3, 4)]))
        self.assertEqual(columns["b"], [2.0, 4.0])

    def test_garbled(self):
        good = wave_text(["a"], [(0, 1), (1e-9, 2)])
        for bad in (good.replace("2.000000000e+00", "2.0x"), good + "2e-9\n", "a b\n0 1\n1 2\n",
                    good.replace("2.000000000e+00", "nan"), wave_text(["a"], [(1e-9, 1), (0, 2)]),
                    wave_text(["a", "a"], [(0, 1, 1), (1e-9, 2, 2)]), ""):
            with self.assertRaises(measure.MeasureError):
                self.read(bad)

    def test_missing(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wave("/nonexistent/power_wave.txt")


def synthetic(ring_vcc=6e-3, supply_vcc=None, tap=1e-3, ring_stage=None):
    """Two points, constant currents: presc45 2 mA and ring 6 mA from vcc, dcdl 1 mA from vdd."""
    columns = {"time": [0.0, 1e-8], "rail_vcc": [2.5, 2.5], "rail_vdd": [1.2, 1.2]}
    currents = {"cur_vcc_rail_xpresc": 2e-3, "cur_vcc_rail_xring": ring_vcc,
                "cur_vdd_rail_xdcdl": 1e-3, "cur_vcc_xring_xstage1": ring_stage or ring_vcc,
                "tap_a": tap, "supply_vcc": supply_vcc or 2e-3 + ring_vcc, "supply_vdd": 1e-3}
    for name, amps in currents.items():
        columns[name] = [amps, amps]
    top = [("xpresc", "presc45", "vcc_rail", ""), ("xring", "ring", "vcc_rail", ""),
           ("xdcdl", "dcdl", "vdd_rail", "")]
    ring = [("xstage1", "ring_stage", "vcc", "")]
    return columns, top, ring


class Breakdown(unittest.TestCase):
    def test_known_answer(self):
        columns, top, ring = synthetic()
        rows, counts, supplies = measure.breakdown(columns, top, ring, ["tap_a"], 0, 1e-8)
        self.assertAlmostEqual(rows[("ring cores", "vcc")][0], 5e-3, places=12)
        self.assertAlmostEqual(rows[("ring cores", "vcc")][1], 12.5e-3, places=12)
        self.assertAlmostEqual(rows[("phase taps", "vcc")][1], 2.5e-3, places=12)
        self.assertAlmostEqual(rows[("presc45", "vcc")][1], 5e-3, places=12)
        self.assertAlmostEqual(rows[("dcdl", "vdd")][1], 1.2e-3, places=12)
        self.assertNotIn(("ring", "vcc"), rows)
        self.assertAlmostEqual(supplies["vcc"][1], 20e-3, places=12)
        self.assertAlmostEqual(sum(watts for _, watts in rows.values()), 21.2e-3, places=12)
        self.assertEqual(counts["ring_stage"], 1)

    def test_checks(self):
        for bad in (synthetic(supply_vcc=9e-3), synthetic(supply_vcc=-8e-3), synthetic(tap=7e-3),
                    synthetic(tap=-1e-3), synthetic(ring_stage=5e-3)):
            columns, top, ring = bad
            with self.assertRaises(measure.MeasureError):
                measure.breakdown(columns, top, ring, ["tap_a"], 0, 1e-8)
        columns, top, ring = synthetic()
        del columns["cur_vdd_rail_xdcdl"]
        with self.assertRaises(measure.MeasureError):
            measure.breakdown(columns, top, ring, ["tap_a"], 0, 1e-8)

    def test_table(self):
        rows = {("presc45", "vcc"): (4e-3, 10e-3), ("outbuf", "vcc"): (2e-3, 5e-3),
                ("bias", "vdd"): (1e-3, 1.2e-3)}
        supplies = {"vcc": (6e-3, 15e-3), "vdd": (1e-3, 1.2e-3)}
        text = measure.table(rows, {}, supplies)
        self.assertIn("| `presc45` | vcc | 4.000 | 10.00 | 8.8 | +1.20 |", text)
        self.assertIn("| `outbuf` | vcc | 2.000 | 5.00 | 6.3 | -1.30 |", text)
        self.assertIn("| *refrx and bias* | both | | *1.20* | 3.0 | -1.80 |", text)
        self.assertIn("| **total** | both | | **16.20** | 45.7 | -29.50 |", text)
        with self.assertRaises(measure.MeasureError):
            measure.table({("nokit_block", "vcc"): (1e-3, 2.5e-3)}, {}, supplies)


class Ngspice(unittest.TestCase):
    """Resistor and pulsed-current blocks of known draw through the whole chain."""

    TOP = """\
.subckt rinft vcc_rail vdd_rail vss
xa vcc_rail vss block_a
xb vcc_rail vdd_rail vss block_b
xc vcc_rail vss block_c
.ends rinft
.subckt block_a vcc vss
r1 vcc vss 1k
.ends block_a
.subckt block_b vcc vdd vss
r1 vcc vss 2k
r2 vdd vss 4k
.ends block_b
.subckt block_c vcc vss
i1 vcc vss pulse(0 4m 0 1p 1p 249p 1n)
.ends block_c
"""

    def test_chain(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is required")
        text, meters = deck.instrument(self.TOP, "rinft", deck.TOP_SUPPLIES)
        lines = ["power chain test", text, self.TOP.split(".ends rinft\n")[1],
                 "vvcc vcc_rail 0 2.5", "vvdd vdd_rail 0 1.2", "xtop vcc_rail vdd_rail 0 rinft",
                 ".tran 1p 3n 0 5p", deck.control(meters, [], {}, []), ".end"]
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder)
            (path / "chain.cir").write_text("\n".join(lines) + "\n")
            result = subprocess.run(["ngspice", "-b", "chain.cir"], cwd=path, capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stdout[-400:])
            columns = measure.read_wave(path / "power_wave.txt")
        rows, counts, supplies = measure.breakdown(columns, meters, [], [], 1e-9, 3e-9)
        expected = {("block_a", "vcc"): 2.5e-3, ("block_b", "vcc"): 1.25e-3,
                    ("block_b", "vdd"): 0.3e-3, ("block_c", "vcc"): 1e-3}
        self.assertEqual(set(rows), set(expected))
        for key, amps in expected.items():
            self.assertAlmostEqual(rows[key][0] / amps, 1.0, delta=0.005, msg=str(key))
        self.assertAlmostEqual(rows[("block_b", "vdd")][1], 0.36e-3, delta=0.36e-3 * 0.005)
        self.assertAlmostEqual(supplies["vcc"][0], 4.75e-3, delta=4.75e-3 * 0.005)


class Arguments(unittest.TestCase):
    def test_garbled_presets(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(HERE / "run.py"), "--dir", folder,
                                     "--presets", "3,x"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("presets", result.stderr)


if __name__ == "__main__":
    unittest.main()
