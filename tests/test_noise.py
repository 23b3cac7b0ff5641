"""Noise estimate arithmetic and input checks"""

import math
import os
import pathlib
import shutil
import sys
import tempfile
import unittest
import unittest.mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import noise  # noqa: E402


def log_grid(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (i / per_decade) for i in range(count + 1)]


class SincWeighting(unittest.TestCase):
    def test_white_noise_mean(self):
        # white density d averaged over T has variance d^2/(2T)
        freq = log_grid(1, 1e8, 100)
        density = [40e-9] * len(freq)
        variance = noise.sinc_weighted_variance(freq, density, noise.RUNUP_TIME)
        expected = 40e-9 ** 2 / (2 * noise.RUNUP_TIME)
        print(f"white noise: {variance:.4g} against {expected:.4g}")
        self.assertAlmostEqual(variance / expected, 1.0, delta=0.02)

    def test_window_length(self):
        # doubling T halves the variance
        freq = log_grid(1, 1e8, 100)
        density = [1e-8] * len(freq)
        short = noise.sinc_weighted_variance(freq, density, 1e-5)
        long = noise.sinc_weighted_variance(freq, density, 2e-5)
        self.assertAlmostEqual(short / long, 2.0, delta=0.04)

    def test_main_lobe(self):
        # the main lobe up to 1/T holds 0.9028 of the white-noise variance
        freq = log_grid(1, 1e8, 400)
        density = [40e-9] * len(freq)
        variance = noise.sinc_weighted_variance(freq, density, 1e-4, 1e4)
        self.assertAlmostEqual(variance / (40e-9 ** 2 / 2e-4), 0.9028, delta=0.005)

    def test_integrator_referral(self):
        # a 1/f capacitor-voltage density refers to a flat input density
        freq = log_grid(10, 1e5, 20)
        density = [1e-6 / f for f in freq]
        referred = noise.integrated_density(freq, density, 1e-4)
        for value in referred:
            self.assertAlmostEqual(value, 2 * math.pi * 1e-10, delta=1e-15)

    def test_band_variance(self):
        freq = log_grid(1e3, 1e6, 50)
        density = [2e-9] * len(freq)
        variance = noise.band_variance(freq, density, 1e4)
        self.assertAlmostEqual(variance / (4e-18 * (1e6 - 1e4)), 1.0, delta=0.01)

    def test_thermal_density(self):
        # one 160 kOhm segment at 27 C
        self.assertAlmostEqual(noise.thermal_density(160e3, 27) * 1e9, 51.5, delta=0.1)

    def test_falling_frequencies_fail(self):
        with self.assertRaises(noise.NoiseError):
            noise.sinc_weighted_variance([10, 5, 20], [1e-9] * 3, 1e-4)

    def test_negative_density_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.sinc_weighted_variance([1, 2, 3], [1e-9, -1e-9, 1e-9], 1e-4)


class Inputs(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_columns(self):
        path = self.write("1 2e-9\n2 3e-9\n")
        self.assertEqual(noise.read_columns(path, 2), [[1.0, 2.0], [2e-9, 3e-9]])

    def test_missing_file_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_columns("/nonexistent/runup.dat", 2)

    def test_garbled_line_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_columns(self.write("1 2e-9\n2 nan-ish\n"), 2)

    def test_short_line_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_columns(self.write("1 2e-9\n2\n"), 2)

    def test_empty_file_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_columns(self.write(""), 2)

    def test_figure(self):
        self.assertEqual(noise.read_figure("x\nvint_op_v = 0.905\n", "vint_op_v"), 0.905)

    def test_missing_figure_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_figure("vint_op = 0.9\n", "vint_op_v")

    def test_repeated_figure_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_figure("gain = 1\ngain = 2\n", "gain")

    def test_unparsed_figure_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_figure("gain = abc\n", "gain")


# Stand-ins with a known capacitance from vint to vg: 50 pF of array, and a comparator of 5 pF
# plus 0.1 pF from vg to an output that moves 20 times vint - vg, 2 pF of Miller charge.
DECISION_STUBS = """
.subckt bias vdda vssa ib_opamp ib_preamp
rop ib_opamp vssa 1meg
rpre ib_preamp vssa 1meg
.ends
.subckt integrator vin vrefn agnd vint vamp vg phi_in phi_ref phi_rst sel64 phi_az
+ trim_plate0 trim_plate1 trim_plate2 trim_plate3 trim_plate4 trim_plate5 ib vdda vssa
cint vint vg 50p
rstring vrefn vg 2meg
.ends
.subckt comparator vint vg clk en rst cmp ib sel64 phi_ref vdda vssa
cin vint vg 5p
eout out vssa vint vg 20
cmiller out vg 0.1p
.ends
"""


class DecisionCapacitance(unittest.TestCase):
    def test_known_capacitance(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        (folder / "header.spice").write_text(".param vdd=1.8\n")
        (folder / "netlist.spice").write_text(DECISION_STUBS)
        environment = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "netlist.spice")}
        with unittest.mock.patch.dict(os.environ, environment):
            capacitance = noise.decision_capacitance(folder)
        print(f"decision capacitance: {capacitance * 1e12:.4g} pF against 57 pF")
        self.assertAlmostEqual(capacitance / 57e-12, 1.0, delta=1e-3)


if __name__ == "__main__":
    unittest.main(verbosity=2)
