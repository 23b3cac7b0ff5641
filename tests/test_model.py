"""Converter model"""

import importlib.util
import math
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from converter import (AGND, CLOCK_PERIOD, Converter, Parameters, code_edges, line_offset, linearity,  # noqa: E402
                       offset)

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


class Trim(unittest.TestCase):
    """An ideal integrator whose op-amp offset the auto-zero cycle integrates through R/16 for 64 clocks."""

    def trimmed(self, opamp_offset, comparator_offset=0.0):
        ideal = Parameters.ideal()
        path = ideal.paths[64]
        level = opamp_offset * 64 * CLOCK_PERIOD / (path.r_runup * ideal.capacitance)
        return Converter(Parameters(ideal.capacitance, ideal.opamp_gain, opamp_offset, comparator_offset,
                                    ideal.paths, trim_charge=ideal.trim_charge, autozero_level=level))

    def test_one_lsb_is_a_tenth_of_a_millivolt(self):
        model = self.trimmed(0.0)
        for counts in (1024, 64):
            self.assertAlmostEqual(model.trim_input(counts), 1e-4, delta=1e-9)

    def test_known_offset_gives_known_word(self):
        # The search stops short of the threshold, so 1.03 mV takes ten LSB and leaves 0.03 mV,
        # and -1.03 mV takes eleven, one more on the negative side, and leaves +0.07 mV. The offset
        # also shortens the reference by Vos, which moves the first edge by another Vos / 2 N1.
        for millivolts, word in ((1.03, 10), (-1.03, -11), (0.03, 0), (-0.03, -1)):
            model = self.trimmed(millivolts * 1e-3)
            print(f"offset {millivolts:+} mV: word {model.autozero_word()}")
            self.assertEqual(model.autozero_word(), word)
            for counts in (1024, 64):
                with self.subTest(millivolts=millivolts, counts=counts):
                    reference = millivolts / (2 * counts)
                    self.assertAlmostEqual(offset(model, counts) * 1e3, millivolts + reference, delta=1e-4)
                    residual = millivolts - 0.1 * word + reference
                    self.assertAlmostEqual(offset(model, counts, word) * 1e3, residual, delta=1e-4)

    def test_line_offset_leaves_the_reference(self):
        model = self.trimmed(1.03e-3)
        for counts in (1024, 64):
            with self.subTest(counts=counts):
                self.assertAlmostEqual(line_offset(model, counts) * 1e3, 1.03, delta=1e-4)
                self.assertAlmostEqual(line_offset(model, counts, 10) * 1e3, 0.03, delta=1e-4)

    def test_short_lag_moves_the_first_edge_alone(self):
        # a pole of half a clock rounds like the ideal delay once settled, but not on the first code
        model = Converter(Parameters.ideal().with_path(64, comparator_lag=0.0, comparator_tau=CLOCK_PERIOD / 2))
        print(f"first edge {offset(model, 64) * 1e3:.3f} mV, line {line_offset(model, 64) * 1e3:.4f} mV")
        self.assertGreater(offset(model, 64), 0.3e-3)
        self.assertAlmostEqual(line_offset(model, 64), 0.0, delta=1e-5)

    def test_comparator_offset_takes_its_share(self):
        # 0.3 mV on vc at the threshold is 3.9 steps of 76.9 uV, so the word is -3, and -4 on the
        # negative side
        model = self.trimmed(0.0, comparator_offset=0.3e-3)
        self.assertEqual(model.autozero_word(), -4)

    def test_saturates(self):
        self.assertEqual(self.trimmed(10e-3).autozero_word(), 63)
        self.assertEqual(self.trimmed(-10e-3).autozero_word(), -63)

    def test_zero_word_leaves_codes(self):
        untrimmed = Converter(Parameters.ideal(trim_charge=0.0).with_path(64, reset_level=-1e-3))
        model = Converter(Parameters.ideal().with_path(64, reset_level=-1e-3))
        for counts in (1024, 64):
            for volts in (0.0013, 0.01, 0.2504, 0.49):
                with self.subTest(counts=counts, volts=volts):
                    code = untrimmed.code(AGND + volts, counts)
                    self.assertEqual(model.code(AGND + volts, counts), code)
                    self.assertEqual(model.code(AGND + volts, counts, 0), code)

    def test_wrong_sign_doubles_the_offset(self):
        model = self.trimmed(1.03e-3)
        self.assertAlmostEqual(offset(model, 1024, -10) * 1e3, 2.03, delta=2e-3)

    def test_word_out_of_range_fails(self):
        model = self.trimmed(0.0)
        for word in (64, -64, 2.5):
            with self.subTest(word=word):
                with self.assertRaises(ValueError):
                    model.code(AGND + 0.1, 64, word)

    def test_upward_trim_step_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.trim_charge(1e-3, 1e-3 + 32 * 70e-6, 52e-12)
        self.assertAlmostEqual(bench.trim_charge(1e-3, 1e-3 - 32 * 70e-6, 52e-12), 70e-6 * 52e-12)

    def test_plates_follow_sign_and_magnitude(self):
        # bit 5 of +32 rests at VREFN, bit 0 of -1 rests at AGND, unset bits stay at AGND
        positive, negative = bench.plate_sources(32, 1e-6), bench.plate_sources(-1, 1e-6)
        self.assertIn("vplate5 plate5_src 0 pwl(0 {vdd} 1e-06 {vdd} 1.001e-06 0)", positive)
        self.assertIn("vplate0 trim_plate0 0 0", positive)
        self.assertIn("vplate0 plate0_src 0 pwl(0 0 1e-06 0 1.001e-06 {vdd})", negative)


class ShortLag(unittest.TestCase):
    def test_half_clock_reference_delay_rounds_a_short_lag(self):
        # a 64-count run-down started half a clock late, with no lag, rounds like the ideal
        model = Converter(Parameters.ideal().with_path(64, comparator_lag=0.0, reference_delay=CLOCK_PERIOD / 2))
        for volts in (0.0013, 0.2504, 0.4985):
            with self.subTest(volts=volts):
                self.assertEqual(model.code(AGND + volts, 64), round(64 * volts / 0.5))

    def test_word_offset_cancels_a_fixed_lag(self):
        # 9.6 ns of lag is 0.75 mV at the input in 64-count mode, 7.5 steps of 0.1 mV
        lag = 9.6e-9
        plain = Converter(Parameters.ideal().with_path(64, comparator_lag=lag, reference_delay=CLOCK_PERIOD / 2))
        trimmed = Converter(Parameters.ideal().with_path(64, comparator_lag=lag, reference_delay=CLOCK_PERIOD / 2,
                                                         word_offset=-8))
        print(f"edge 2: {offset(plain, 64, k=2) * 1e3:.3f} mV plain, {offset(trimmed, 64, k=2) * 1e3:.3f} mV trimmed")
        self.assertAlmostEqual(offset(plain, 64, k=2), -0.75e-3, delta=1e-6)
        self.assertAlmostEqual(offset(trimmed, 64, k=2), 0.05e-3, delta=1e-6)
        self.assertAlmostEqual(offset(trimmed, 1024), offset(plain, 1024), delta=1e-9)

    def test_word_offset_saturates(self):
        model = Converter(Parameters.ideal().with_path(64, word_offset=-8))
        self.assertEqual(model.conversion_word(-60, 64), -63)
        self.assertEqual(model.conversion_word(60, 64), 52)
        self.assertEqual(model.conversion_word(60, 1024), 60)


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

    def test_word_must_be_one_integer(self):
        self.assertEqual(bench.one_word(bench.figures("word = -3\n", "word")), -3)
        for log in ("word = 1\nword = 2\n", "word = 2.5\n", "word = 64\n"):
            with self.subTest(log=log):
                with self.assertRaises(bench.BenchError):
                    bench.one_word(bench.figures(log, "word"))

    def test_agreement_needs_three_codes(self):
        with self.assertRaises(bench.BenchError):
            bench.agreement([1, 32, 63], [1, 32])

    def test_nonpositive_resistance_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.resistance((-1e-9, 0.01), 0.0)


if __name__ == "__main__":
    unittest.main()
