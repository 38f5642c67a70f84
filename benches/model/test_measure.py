import math
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import run  # noqa: E402


def sine(period, count, steps=50, phase=0.0, amplitude=0.3):
    time = [index * period / steps for index in range(count * steps + 1)]
    return time, [amplitude * math.sin(2 * math.pi * (moment / period) + phase) for moment in time]


class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_table(self):
        path = self.write(" time diff v(temperature)\n 0 -0.1 27\n 1e-12 0.2 27\n")
        columns = measure.read_table(path)
        self.assertEqual(columns["diff"], [-0.1, 0.2])
        self.assertEqual(columns["v(temperature)"], [27.0, 27.0])

    def test_table_garbled(self):
        for text in (" time diff\n 0 0.1\n 1e-12 x\n", " time diff\n 0 0.1 3\n", " time diff\n 0 nan\n", ""):
            with self.assertRaises(measure.MeasureError):
                measure.read_table(self.write(text))
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/ring.txt")

    def test_raw(self):
        text = ("Title: t\nPlotname: Noise\nNo. Variables: 3\nNo. Points: 2\nVariables:\n"
                "\t0\tfrequency\tfrequency\n\t1\tinoise_spectrum\tcurrent-density\n"
                "\t2\tonoise_spectrum\tvoltage-density\nValues:\n"
                " 0\t1e3\n\t2e-12\n\t4e-9\n\n 1\t1e4\n\t1e-12\n\t3e-9\n")
        vectors = measure.read_ascii_raw(self.write(text))
        self.assertEqual(vectors["frequency"], [1e3, 1e4])
        self.assertEqual(vectors["onoise_spectrum"], [4e-9, 3e-9])
        with self.assertRaises(measure.MeasureError):
            measure.read_ascii_raw(self.write(text.replace("\t3e-9\n", "")))
        with self.assertRaises(measure.MeasureError):
            measure.read_ascii_raw(self.write("Title: t\n"))


class Edges(unittest.TestCase):
    def test_rising_and_falling(self):
        time, values = sine(300e-12, 6)
        rising = measure.crossings(time, values)
        falling = measure.crossings(time, values, rising=False)
        self.assertAlmostEqual(rising[0], 300e-12, delta=0.01e-12)
        self.assertAlmostEqual(falling[0], 150e-12, delta=0.01e-12)

    def test_period(self):
        time, values = sine(317.5e-12, 10)
        period, count = measure.mean_period(measure.crossings(time, values), 0, 3e-9)
        self.assertAlmostEqual(period * 1e12, 317.5, delta=0.01)
        self.assertEqual(count, 8)
        with self.assertRaises(measure.MeasureError):
            measure.mean_period(measure.crossings(time, values), 0, 1e-9, least=4)

    def test_slope(self):
        time = [index * 1e-12 for index in range(100)]
        values = [2e9 * (moment - 40e-12) for moment in time]
        self.assertAlmostEqual(measure.slope_at_crossing(time, values, 10e-12), 2e9, delta=1e3)
        with self.assertRaises(measure.MeasureError):
            measure.slope_at_crossing(time, values, 60e-12)

    def test_level(self):
        time = [0.0, 1.0, 2.0]
        self.assertEqual(measure.level_at(time, [0.0, 1.2, 1.2], 1.5, 1.2), 1)
        self.assertEqual(measure.level_at(time, [1.2, 0.0, 0.0], 1.5, 1.2), 0)
        self.assertIsNone(measure.level_at(time, [0.6, 0.6, 0.6], 1.5, 1.2))
        self.assertIsNone(measure.level_at(time, [0.0, 0.0, 0.0], 3.0, 1.2))


class Settling(unittest.TestCase):
    def test_first_order(self):
        for tau, change in ((5e-9, 1e-3), (2e-9, -4e-5)):
            time = [index * 50e-12 for index in range(2000)]
            values = [0.4 + (change * (1 - math.exp(-(moment - 2e-9) / tau)) if moment > 2e-9 else 0)
                      for moment in time]
            found = measure.settle_time(time, values, 2e-9, 80e-9, 99e-9)
            self.assertAlmostEqual(found / tau, 1.0, delta=0.01)

    def test_overshoot(self):
        # A fast rise that overshoots by 1.5 times the step and decays with 5 ns leaves the
        # 1/e band at 5 ns (1 + ln 1.5)
        time = [index * 20e-12 for index in range(5000)]
        values = []
        for moment in time:
            t = moment - 2e-9
            values.append(0.0 if t <= 0 else
                          1 - math.exp(-t / 0.1e-9) + 1.5 * (math.exp(-t / 5e-9) - math.exp(-t / 0.1e-9)))
        found = measure.settle_time(time, values, 2e-9, 90e-9, 99e-9)
        self.assertAlmostEqual(found * 1e9, 5 * (1 + math.log(1.5)), delta=0.05)

    def test_no_step(self):
        time = [index * 1e-9 for index in range(10)]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, [1.0] * 10, 2e-9, 5e-9, 9e-9)

    def test_cross_share(self):
        # Equal VBE gives half; 18 mV more on the cross-coupled diode gives about two thirds
        thermal = run.BOLTZMANN_OVER_Q * 300.15
        columns = {"v(xstage1.t1)": [0.8, 0.8], "v(xstage1.s1)": [0.0, 0.0],
                   "v(xstage1.t2)": [0.8, 0.8 + thermal * math.log(2)], "v(xstage1.s2)": [0.0, 0.0]}
        share = run.cross_share(columns, 27)
        self.assertAlmostEqual(share[0], 0.5, places=6)
        self.assertAlmostEqual(share[1], 2 / 3, places=6)


class Sensitivity(unittest.TestCase):
    def test_phase_steps(self):
        # Known shifts on edges whose period drifts by 2 ps over the run, given in both orders
        period = 300e-12
        steps = [0.8e-12, -0.5e-12, 0.2e-12]
        kicks = [2e-9, 2.75e-9, 3.5e-9]
        edges, falling = [], []
        for index in range(30):
            count = index / 2
            time = 0.5e-9 + count * period + 1e-15 * count ** 2 + (7e-12 if index % 2 else 0.0)
            edges.append(time + sum(step for step, kick in zip(steps, kicks) if kick < time))
            falling.append(bool(index % 2))
        for order in (1, -1):
            found, fitted = measure.phase_steps(edges[::order], falling[::order], kicks, 0.75 * period)
            for got, want in zip(found, steps):
                self.assertAlmostEqual(got * 1e12, want * 1e12, delta=0.01)
            self.assertAlmostEqual(fitted * 1e12, 300.0, delta=0.05)
        with self.assertRaises(measure.MeasureError):
            measure.phase_steps(edges, falling, kicks + [3.55e-9], 0.75 * period)

    def test_device_totals(self):
        names = ["frequency", "onoise_spectrum", "onoise_r1", "onoise_r1_thermal",
                 "onoise_n.xbias.xn1.nsg13_lv_nmos", "onoise_n.xbias.xn1.nsg13_lv_nmos_flicker"]
        self.assertEqual(measure.device_totals(names), ["onoise_r1", "onoise_n.xbias.xn1.nsg13_lv_nmos"])

    def test_shared(self):
        self.assertTrue(run.shared_device("onoise_n.xbias.xn1.nsg13_lv_nmos"))
        self.assertTrue(run.shared_device("onoise_n.xmedium.xsource5.nsg13_lv_nmos"))
        self.assertTrue(run.shared_device("onoise_n.xbias.xpib0.nsg13_lv_pmos"))
        self.assertFalse(run.shared_device("onoise_n.xbias.xpidp1.nsg13_lv_pmos"))
        self.assertFalse(run.shared_device("onoise_n.xbias.xsicc4.nsg13_lv_pmos"))
        self.assertFalse(run.shared_device("onoise_n.xbias.xpib2.nsg13_lv_pmos"))
        self.assertFalse(run.shared_device("onoise_n.xring.xstage1.xmdp_tail.nsg13_lv_nmos"))

    def test_periodic(self):
        phases, values = [0.0, 0.25, 0.5, 0.75], [0.0, 1.0, 0.0, -1.0]
        self.assertAlmostEqual(measure.periodic_value(phases, values, 0.125), 0.5)
        self.assertAlmostEqual(measure.periodic_value(phases, values, 0.875), -0.5)
        self.assertAlmostEqual(measure.periodic_value(phases, values, 1.125), 0.5)


class Parameters(unittest.TestCase):
    def test_keys(self):
        bands = {temp: [270.0 + 14 * band for band in range(8)] for temp in run.TEMPS}
        steps = {temp: 1.1 for temp in run.TEMPS}
        fine = {temp: 0.038 for temp in run.TEMPS}
        dcdl = {temp: {"dcdl_offset_ps": 150.0 + temp / 10, "dcdl_coarse_ps": 25.6, "dcdl_fine_ps": 2.4}
                for temp in run.TEMPS}
        text = run.parameter_text(
            "tt", bands, steps, fine, {"medium": 4.0, "fine": 6.0}, dcdl, {"comparator_offset_ps": -0.4},
            {"lines": ["injection_extra_ps = 0.2"]},
            {"ring_jitter_fs_per_cycle": 100.0, "ring_flicker_corner_hz": 1e5},
            {"lines": ["reference_floor_dbc = -150.0"]})
        keys = [line.split(" = ")[0] for line in text.splitlines()]
        expected = ["corner", "reference_ps", "temps_c"]
        for stem in ("period_ps", "medium_step_ps", "fine_step_ps"):
            expected += [f"{stem}.{temp}" for temp in (-40, 27, 125)]
        expected += ["medium_settle_ns", "fine_settle_ns"]
        for stem in ("dcdl_offset_ps", "dcdl_coarse_ps", "dcdl_fine_ps"):
            expected += [f"{stem}.{temp}" for temp in (-40, 27, 125)]
        expected += ["comparator_offset_ps", "injection_extra_ps", "ring_jitter_fs_per_cycle",
                     "ring_flicker_corner_hz", "reference_floor_dbc"]
        self.assertEqual(keys, expected)
        self.assertIn("period_ps.-40 = 270.000 284.000", text)
        self.assertIn("dcdl_offset_ps.-40 = 146.000\n", text)
        self.assertIn("dcdl_offset_ps.125 = 162.500\n", text)
        text = run.parameter_text(
            "slow", bands, steps, fine, {"medium": 4.0, "fine": 6.0}, dcdl, {"comparator_offset_ps": -0.4},
            {"lines": ["injection_extra_ps = 0.2"]}, None, {"lines": ["reference_floor_dbc = -150.0"]})
        keys = [line.split(" = ")[0] for line in text.splitlines() if not line.startswith("#")]
        self.assertEqual(keys, expected)
        self.assertIn("ring_jitter_fs_per_cycle = 0\n", text)


class DcdlLine(unittest.TestCase):
    def test_line_through_the_working_code(self):
        # 2 ps a fine unit at coarse 6, whose fine 0 lies 10 ps above the straight coarse line
        delay = {(0, 0): 100.0, (15, 0): 400.0, (6, 0): 230.0, (6, 31): 292.0}
        line = run.dcdl_line(delay, 6, 25.0)
        self.assertAlmostEqual(line["dcdl_coarse_ps"], 20.0)
        self.assertAlmostEqual(line["dcdl_fine_ps"], 2.0)
        self.assertAlmostEqual(line["dcdl_offset_ps"], 230.0 - 120.0 + 25.0)

    def test_falling_delay_fails(self):
        with self.assertRaises(run.BenchError):
            run.dcdl_line({(0, 0): 100.0, (15, 0): 400.0, (6, 0): 230.0, (6, 31): 229.0}, 6, 25.0)
        with self.assertRaises(run.BenchError):
            run.dcdl_line({(0, 0): 400.0, (15, 0): 100.0, (6, 0): 230.0, (6, 31): 292.0}, 6, 25.0)


class PrintedCodes(unittest.TestCase):
    def test_code_and_garbled(self):
        self.assertEqual(run.codes({"x": "3 26"}, "x", "s"), (3, 26))
        for value in ("3", "3 a", "3 26 1", ""):
            with self.assertRaises(run.BenchError):
                run.codes({"x": value}, "x", "s")
        with self.assertRaises(run.BenchError):
            run.codes({}, "x", "s")


if __name__ == "__main__":
    unittest.main()
