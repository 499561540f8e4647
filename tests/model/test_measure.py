"""Tests of the model bench's measurements"""

import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))

from timing_set import STAGES, TimingError, access, error_pct, over_pct, rounded, stages, write  # noqa: E402
from waveforms import MeasureError, crossing, latest, level_at, read_table, replay  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
NAMES = ["v(clk)", "v(q0)"]


def case(name):
    return os.path.join(CASES, name)


class TableTest(unittest.TestCase):
    def test_reads_columns(self):
        table = read_table(case("model_edges.txt"), NAMES)
        self.assertEqual(len(table["time"]), 8)
        self.assertEqual(table["v(q0)"][4], 0.0)
        self.assertEqual(table["time"][4], 3.5e-9)

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            read_table(case("model_absent.txt"), NAMES)

    def test_empty_file(self):
        with self.assertRaises(MeasureError):
            read_table(case("model_empty.txt"), NAMES)

    def test_missing_column(self):
        with self.assertRaises(MeasureError):
            read_table(case("model_edges.txt"), ["v(clk)", "v(q1)"])

    def test_garbled_number(self):
        with self.assertRaises(MeasureError):
            read_table(case("model_garbled.txt"), NAMES)

    def test_short_row(self):
        with self.assertRaises(MeasureError):
            read_table(case("model_short_row.txt"), NAMES)

    def test_time_going_back(self):
        with self.assertRaises(MeasureError):
            read_table(case("model_time_back.txt"), NAMES)


class CrossingTest(unittest.TestCase):
    def setUp(self):
        self.table = read_table(case("model_edges.txt"), NAMES)
        self.time = self.table["time"]

    def at(self, name, direction, after=None):
        return crossing(self.time, self.table[name], 0.6, direction, after)

    def test_rise(self):
        self.assertAlmostEqual(self.at("v(clk)", "rise"), 1.5e-9, delta=1e-15)

    def test_fall(self):
        self.assertAlmostEqual(self.at("v(clk)", "fall"), 3.25e-9, delta=1e-15)

    def test_after(self):
        self.assertAlmostEqual(self.at("v(clk)", "rise", after=2e-9), 4.5e-9, delta=1e-15)
        self.assertAlmostEqual(self.at("v(clk)", "rise", after=1e-9), 1.5e-9, delta=1e-15)
        self.assertAlmostEqual(self.at("v(q0)", "rise", after=3.25e-9), 5.25e-9, delta=1e-15)

    def test_uneven_slope(self):
        # 0.4 V to 1.2 V over 1 ns passes 0.6 V a quarter of the way
        self.assertAlmostEqual(self.at("v(q0)", "rise"), 5.25e-9, delta=1e-15)

    def test_no_crossing(self):
        with self.assertRaises(MeasureError):
            self.at("v(q0)", "fall", after=3.5e-9)

    def test_level(self):
        self.assertAlmostEqual(level_at(self.time, self.table["v(q0)"], 5.5e-9), 0.8, delta=1e-12)
        with self.assertRaises(MeasureError):
            level_at(self.time, self.table["v(q0)"], 7e-9)


class ReplayTest(unittest.TestCase):
    def setUp(self):
        self.table = read_table(case("model_edges.txt"), NAMES)
        self.time = self.table["time"]

    def points(self, line):
        self.assertTrue(line.startswith("bclk clk_s 0 v=pwl(time, ") and line.endswith(")"))
        numbers = [float(field) for field in line[len("bclk clk_s 0 v=pwl(time, "):-1].split(",")]
        return list(zip(numbers[0::2], numbers[1::2]))

    def test_shifted(self):
        # from 1.5 ns on: 0.6 V at the start, then the points of 2 ns and later
        points = self.points(replay("bclk", "clk_s", self.time, self.table["v(clk)"], 1.5e-9))
        self.assertEqual(len(points), 7)
        self.assertAlmostEqual(points[0][0], 0.0, delta=1e-18)
        self.assertAlmostEqual(points[0][1], 0.6, delta=1e-6)
        self.assertAlmostEqual(points[1][0], 0.5e-9, delta=1e-15)
        self.assertAlmostEqual(points[1][1], 1.2, delta=1e-6)
        self.assertAlmostEqual(points[3][0], 2.0e-9, delta=1e-15)
        self.assertAlmostEqual(points[3][1], 0.0, delta=1e-6)

    def test_keeps_the_falling_edge(self):
        points = self.points(replay("bclk", "clk_s", self.time, self.table["v(clk)"], 1.5e-9))
        times = [moment for moment, _ in points]
        self.assertEqual(times, sorted(times))
        shifted = [(moment + 1.5e-9, value) for moment, value in points]
        self.assertAlmostEqual(crossing([m for m, _ in shifted], [v for _, v in shifted], 0.6, "fall"),
                               3.25e-9, delta=1e-15)

    def test_start_outside(self):
        with self.assertRaises(MeasureError):
            replay("bclk", "clk_s", self.time, self.table["v(clk)"], 7e-9)

    def test_unequal_lengths(self):
        with self.assertRaises(MeasureError):
            replay("bclk", "clk_s", self.time, self.table["v(clk)"][:-1], 1e-9)


class LatestTest(unittest.TestCase):
    def test_either_order(self):
        self.assertEqual(latest({"so": 2.0, "sob": 3.0}), ("sob", 3.0))
        self.assertEqual(latest({"so": 3.0, "sob": 2.0}), ("so", 3.0))

    def test_empty(self):
        with self.assertRaises(MeasureError):
            latest({})


class StageTest(unittest.TestCase):
    def test_chain(self):
        values = stages(clk_to_wlen=0.3, wlen_to_wordline=0.6, wordline_pulse=0.9, sae_to_so=0.5, so_to_q=0.4)
        self.assertEqual(values["le_to_q"], 0.4)
        self.assertEqual(values["wordline_pulse"], 0.9)
        self.assertAlmostEqual(access(values), 2.7, delta=1e-12)

    def test_negative_stage(self):
        with self.assertRaises(TimingError):
            stages(clk_to_wlen=0.3, wlen_to_wordline=0.6, wordline_pulse=-0.1, sae_to_so=0.5, so_to_q=0.4)

    def test_missing_stage(self):
        with self.assertRaises(TimingError):
            access({"clk_to_wlen": 0.3})

    def test_not_a_number(self):
        values = dict.fromkeys(STAGES, 0.5)
        values["sae_to_so"] = math.nan
        with self.assertRaises(TimingError):
            access(values)


class WriterTest(unittest.TestCase):
    def test_file(self):
        values = dict(zip(STAGES, (0.3, 0.6, 0.9, 0.5, 0.4)))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "set.svh")
            write(path, "ss_cold", values)
            with open(path) as handle:
                lines = handle.read().splitlines()
        self.assertTrue(lines[0].startswith("// Written by benches/model/model_bench.py"))
        self.assertIn("ss_cold", lines[0])
        self.assertEqual(lines[1:], [
            "parameter real clk_to_wlen = 0.300;",
            "parameter real wlen_to_wordline = 0.600;",
            "parameter real wordline_pulse = 0.900;",
            "parameter real sae_to_so = 0.500;",
            "parameter real le_to_q = 0.400;",
        ])

    def test_stages_rounded_up_to_a_picosecond(self):
        values = dict(zip(STAGES, (0.1231, 0.1239, 0.2090, 0.0001, 1.9999)))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "set.svh")
            write(path, "ff_hot", values)
            with open(path) as handle:
                written = [line.split("= ")[1] for line in handle.read().splitlines()[1:]]
        self.assertEqual(written, ["0.124;", "0.124;", "0.209;", "0.001;", "2.000;"])

    def test_rounded_set_sums_as_written(self):
        # Made-up stages that round up to the ff_hot set of the CI run of 2026-12-25
        # 12:07 UTC and sum to 1.3665 ns before rounding, as that run's did: the
        # bench compared the model's read of 1.369 ns with the unrounded sum.
        values = dict(zip(STAGES, (0.10362, 0.20951, 0.52219, 0.30948, 0.22170)))
        held = rounded(values)
        self.assertEqual([held[name] for name in STAGES], [0.104, 0.210, 0.523, 0.310, 0.222])
        self.assertAlmostEqual(access(held), 1.369, delta=1e-9)
        self.assertEqual(rounded(held), held)

    def test_refuses_bad_set(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "set.svh")
            with self.assertRaises(TimingError):
                write(path, "tt", {"clk_to_wlen": 0.3})
            self.assertFalse(os.path.exists(path))


class ErrorTest(unittest.TestCase):
    def test_both_sides(self):
        self.assertAlmostEqual(error_pct(3.3, 3.0), 10.0, delta=1e-9)
        self.assertAlmostEqual(error_pct(2.7, 3.0), 10.0, delta=1e-9)
        self.assertAlmostEqual(error_pct(3.0, 2.0), 50.0, delta=1e-9)
        self.assertAlmostEqual(error_pct(2.0, 3.0), 100 / 3, delta=1e-9)

    def test_bad_times(self):
        for model, transistor in ((2.0, 0.0), (2.0, -1.0), (math.nan, 2.0), (None, 2.0)):
            with self.assertRaises(TimingError):
                error_pct(model, transistor)


class OverTest(unittest.TestCase):
    def test_sign(self):
        self.assertAlmostEqual(over_pct(3.3, 3.0), 10.0, delta=1e-9)
        self.assertAlmostEqual(over_pct(2.7, 3.0), -10.0, delta=1e-9)
        self.assertAlmostEqual(over_pct(3.0, 2.0), 50.0, delta=1e-9)
        self.assertAlmostEqual(over_pct(2.0, 3.0), -100 / 3, delta=1e-9)
        self.assertEqual(over_pct(3.0, 3.0), 0.0)

    def test_bad_times(self):
        for model, transistor in ((2.0, 0.0), (0.0, 2.0), (math.inf, 2.0), ("3.0", 2.0)):
            with self.assertRaises(TimingError):
                over_pct(model, transistor)


if __name__ == "__main__":
    unittest.main(verbosity=2)
