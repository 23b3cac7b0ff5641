"""Trimmed 1024-count offset bench"""

import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
import offset1024  # noqa: E402

LSB_MV = 500 / 1024

# stands in for ngspice: prints the figures of a converter with the offset and gain error given
FAKE_NGSPICE = """#!{python}
import re, sys
deck = open(sys.argv[-1]).read()
millivolts = float(re.search(r"^\\.param vin_mv=(\\S+) az=1$", deck, re.M).group(1))
count = 0.5 + (millivolts - {lsb} / 2 - {offset}) * (1 + {gain} / 100) / {lsb}
print("code = %d" % round(count))
print("continuous_counts = %.6f" % count)
print("word = 0")
print({start!r})
"""


def counts(offset_mv, gain_pct, inputs=(100, 400)):
    """Continuous counts of a converter whose 0 to 1 transition sits offset_mv late."""
    return [(mv, 0.5 + (mv - LSB_MV / 2 - offset_mv) * (1 + gain_pct / 100) / LSB_MV) for mv in inputs]


class Line(unittest.TestCase):
    def test_known_answer(self):
        offset, gain = offset1024.offset_and_gain(counts(0.1, 0.2))
        print(f"known answer: {offset:.6f} mV, {gain:.6f} %")
        self.assertAlmostEqual(offset, 0.1, places=9)
        self.assertAlmostEqual(gain, 0.2, places=9)

    def test_swapped_inputs(self):
        points = counts(-0.12, 0.08)
        forward = offset1024.offset_and_gain(points)
        backward = offset1024.offset_and_gain(points[::-1])
        self.assertAlmostEqual(forward[0], backward[0], places=9)
        self.assertAlmostEqual(forward[1], backward[1], places=9)

    def test_ideal_rounding_converter(self):
        # a lag of exactly half a clock puts the continuous count at 1024 (VIN - AGND) / 0.5 V
        offset, gain = offset1024.offset_and_gain([(100, 204.8), (400, 819.2)])
        self.assertAlmostEqual(offset, 0.0, places=9)
        self.assertAlmostEqual(gain, 0.0, places=9)

    def test_equal_inputs_fail(self):
        with self.assertRaises(offset1024.model.BenchError):
            offset1024.offset_and_gain([(100, 204.8), (100, 204.9)])


class Figures(unittest.TestCase):
    LOG = "code = 205\ncontinuous_counts = 205.1\nword = 0\nrunup_start_us = 63.2\n"

    def test_reads_a_conversion(self):
        figures = offset1024.read_conversion(self.LOG)
        self.assertEqual(figures["continuous_counts"], 205.1)

    def test_missing_figure_fails(self):
        with self.assertRaises(noise.NoiseError):
            offset1024.read_conversion(self.LOG.replace("continuous_counts = 205.1\n", ""))

    def test_garbled_figure_fails(self):
        for garbled in ("205.1x", "nan", "205.1 205.2"):
            with self.subTest(garbled=garbled), self.assertRaises(noise.NoiseError):
                offset1024.read_conversion(self.LOG.replace("205.1", garbled))

    def test_missing_calibration_fails(self):
        with self.assertRaises(offset1024.model.BenchError):
            offset1024.read_conversion(self.LOG.replace("63.2", "3.2"))


class Bench(unittest.TestCase):
    def run_bench(self, start_line):
        """Run the bench against a fake ngspice and return its exit code and output."""
        folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(subprocess.run, ["rm", "-rf", str(folder)])
        tools = folder / "bin"
        tools.mkdir()
        fake = tools / "ngspice"
        fake.write_text(FAKE_NGSPICE.format(python=sys.executable, lsb=LSB_MV, offset=0.05, gain=-0.1,
                                            start=start_line))
        fake.chmod(0o755)
        netlist = folder / "netlist.spice"
        netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in ("integrator", "preamp", "latch", "bias")))
        header = folder / "header.spice"
        header.write_text("* header\n")
        environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
                           SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header))
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "offset1024.py")], cwd=ROOT,
                                env=environment, capture_output=True, text=True, timeout=60)
        print(f"bench exit {result.returncode}")
        return result.returncode, result.stdout + result.stderr

    def test_whole_bench(self):
        status, output = self.run_bench("runup_start_us = 63.2")
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(noise.read_figure(output, "offset_mv"), 0.05, places=3)
        self.assertAlmostEqual(noise.read_figure(output, "gain_error_pct"), -0.1, places=3)

    def test_missing_figure_exits_non_zero(self):
        status, output = self.run_bench("runup_start_us = ")
        self.assertNotEqual(status, 0, output)
        self.assertNotIn("offset_mv =", output)


if __name__ == "__main__":
    unittest.main()
