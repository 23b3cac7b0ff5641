"""Converter model"""

import importlib.util
import math
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from converter import AGND, CLOCK_PERIOD, Converter, Parameters, code_edges, linearity  # noqa: E402

LSB = 0.5 / 1024

# load the model bench under its own name, apart from the model folder
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


class IdealConverter(unittest.TestCase):
    def setUp(self):
        self.model = Converter(Parameters.ideal())

    def test_rounds_at_ends_and_middle(self):
        # inputs between code centres, so that rounding is decided
        for counts in (1024, 64):
            for volts in (0.0013, 0.2504, 0.4985):
                ideal = counts * volts / 0.5
                with self.subTest(counts=counts, volts=volts):
                    self.assertEqual(self.model.code(AGND + volts, counts), round(ideal))

    def test_clips_like_the_controller(self):
        self.assertEqual(self.model.code(AGND - 0.05, 1024), 0)
        self.assertEqual(self.model.code(AGND + 0.52, 1024), 1023)
        self.assertEqual(self.model.code(AGND + 1.0, 64), 127)

    def test_edges_sit_half_a_count_early(self):
        edges = code_edges(self.model)
        self.assertEqual(len(edges), 1023)
        for k in (1, 512, 1023):
            self.assertAlmostEqual((edges[k - 1] - AGND) / LSB, k - 0.5, places=4)
        result = linearity(edges)
        self.assertLess(result["inl_endpoint_lsb"], 1e-3)
        self.assertLess(result["dnl_lsb"], 1e-3)


class FiniteGain(unittest.TestCase):
    def test_known_bow(self):
        # N2 = N1 (r - x (r + r^2) / 2) with x = T1 / (A R C), so the end-point INL is N1 x / 8
        gain = 1000.0
        ideal = Parameters.ideal()
        model = Converter(Parameters(ideal.capacitance, gain, 0.0, 0.0, ideal.paths))
        tau = ideal.paths[1024].r_runup * ideal.capacitance
        x = 1024 * CLOCK_PERIOD / (gain * tau)
        expected = 1024 * x / 8
        result = linearity(code_edges(model))
        self.assertAlmostEqual(result["inl_endpoint_lsb"], expected, delta=0.03 * expected)
        self.assertGreater(expected, 0.05)

    def test_gain_error_is_linear(self):
        # a 1 % longer run-down resistance lengthens every run-down by 1 %
        model = Converter(Parameters.ideal().with_path(1024, r_rundown=2.56e6 * 1.01))
        self.assertEqual(model.code(AGND + 0.25, 1024), round(512 * 1.01))
        self.assertLess(linearity(code_edges(model))["inl_endpoint_lsb"], 0.01)


class ComparatorPole(unittest.TestCase):
    def test_ramp_lag_settles_to_tau(self):
        # a one-pole preamplifier trails a long ramp by tau, and a short one by about sqrt(2 t0 tau)
        tau = 80e-9
        model = Converter(Parameters.ideal().with_path(1024, comparator_lag=0.0, comparator_tau=tau))
        plain = Converter(Parameters.ideal().with_path(1024, comparator_lag=0.0))
        long_input, short_input = AGND + 0.25, AGND + 0.5 * 4e-9 / (1024 * CLOCK_PERIOD)
        self.assertAlmostEqual(model.decision_time(long_input, 1024) - plain.decision_time(long_input, 1024),
                               tau, delta=1e-3 * tau)
        t0 = plain.decision_time(short_input, 1024)
        self.assertAlmostEqual(model.decision_time(short_input, 1024), math.sqrt(2 * t0 * tau), delta=0.05 * tau)


class WorstPicks(unittest.TestCase):
    def edges_with_wide_code(self, k):
        return [AGND + (i + 0.5 + (0.4 if i >= k else 0)) * LSB for i in range(1023)]

    def test_widest_code_in_both_orders(self):
        for k in (10, 1000):
            with self.subTest(k=k):
                self.assertAlmostEqual(linearity(self.edges_with_wide_code(k))["dnl_lsb"], 0.4, places=6)

    def test_agreement_in_both_orders(self):
        self.assertEqual(bench.agreement([1, 32, 63], [1, 33, 63]), 1)
        self.assertEqual(bench.agreement([2, 32, 63], [1, 32, 63]), 1)
        self.assertEqual(bench.agreement([1, 32, 60], [1, 33, 63]), 3)


class BadOutput(unittest.TestCase):
    def test_missing_figure_fails(self):
        with self.assertRaises(Exception):
            bench.figure("current = 1e-9\n", "drop")

    def test_garbled_figure_fails(self):
        with self.assertRaises(Exception):
            bench.figure("drop = 1.0e-3V?\n", "drop")
        with self.assertRaises(bench.BenchError):
            bench.figures("code = nan\n", "code")
        with self.assertRaises(bench.BenchError):
            bench.figures("no codes here\n", "code")

    def test_agreement_needs_three_codes(self):
        with self.assertRaises(bench.BenchError):
            bench.agreement([1, 32, 63], [1, 32])

    def test_nonpositive_resistance_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.resistance((-1e-9, 0.01), 0.0)


if __name__ == "__main__":
    unittest.main()
