"""Control coupling into vg"""

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "coupling_integrator.spice"
MACRO_CASE = ROOT / "tests" / "cases" / "coupling_dsadc.spice"
sys.path.insert(0, str(ROOT / "benches"))
import coupling  # noqa: E402


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def run(netlist, *options):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py"), str(netlist), *options],
                          capture_output=True, text=True, timeout=60)


def run_text(text, *options):
    """Run the bench on a netlist written from text."""
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "netlist.spice"
        path.write_text(text)
        return run(path, *options)


class Coupling(unittest.TestCase):
    def test_parallel_capacitors_add(self):
        # both orders of the ends and both ways of writing femtofarads
        result = run(CASE)
        print(result.stdout)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        self.assertAlmostEqual(found["coupling_xsw_rst_ctlb_ff"], 0.75, places=4)
        self.assertAlmostEqual(found["coupling_phi_in_ff"], 1.2, places=4)
        self.assertAlmostEqual(found["coupling_max_ff"], 1.2, places=4)

    def test_other_nets_ignored(self):
        # nin to phi_in and vg to ground do not count
        found = figures(run(CASE).stdout)
        self.assertAlmostEqual(found["coupling_phi_ref_ff"], 0.0, places=6)

    def test_every_switch_listed(self):
        nets = coupling.watched_nets()
        self.assertEqual(len(nets), 21)
        for control in ("phi_in", "phi_ref", "phi_az", "phi_rst", "sel64", "trim_plate0", "trim_plate5"):
            self.assertIn(control, nets)

    def test_trim_plates_apart(self):
        # a plate's own capacitance to vg stays out of the worst control
        found = figures(run(CASE).stdout)
        self.assertAlmostEqual(found["plate_xtrim_p5_ff"], 25.0, places=4)
        self.assertAlmostEqual(found["trim_coupling_max_ff"], 0.05, places=4)
        self.assertAlmostEqual(found["coupling_max_ff"], 1.2, places=4)

    def check_fails(self, text, reason):
        result = run_text(text)
        print(f"{reason}: {result.stderr.strip()}")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("coupling_max_ff", result.stdout)

    def test_missing_net_fails(self):
        self.check_fails(CASE.read_text().replace("xsw_tap_ctlb2", "xsw_tap_other"), "renamed driver net")

    def test_garbled_value_fails(self):
        self.check_fails(CASE.read_text().replace("1.2e-15", "1.2x"), "garbled value")

    def test_missing_subcircuit_fails(self):
        self.check_fails(CASE.read_text().replace(".subckt integrator", ".subckt other"), "no integrator")

    def test_macro_latch_clock_is_worst(self):
        # the latch clock buffer's two capacitors add up past the pin clock and the reset driver
        result = run(MACRO_CASE, "--cell", "dsadc")
        print(result.stdout)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        self.assertAlmostEqual(found["coupling_xlat_clkb_ff"], 1.4, places=4)
        self.assertAlmostEqual(found["coupling_clk_ff"], 0.4, places=4)
        self.assertAlmostEqual(found["coupling_xint_xsw_rst_ctlb_ff"], 0.25, places=4)
        self.assertAlmostEqual(found["coupling_xlat_xp_ff"], 0.0, places=6)
        self.assertAlmostEqual(found["coupling_max_ff"], 1.4, places=4)

    def test_macro_worst_in_either_order(self):
        # a larger clock pin coupling takes the worst from the latch clock
        text = MACRO_CASE.read_text().replace("C2 clk vg 0.4f", "C2 clk vg 1.7f")
        found = figures(run_text(text, "--cell", "dsadc").stdout)
        self.assertAlmostEqual(found["coupling_max_ff"], 1.7, places=4)

    def test_macro_missing_watched_node_fails(self):
        # a latch node and the preamplifier's band-limit drive, each renamed away
        for node, other in (("xlat_qb ", "xlat_other "), ("xpre_band_on ", "xpre_other ")):
            with self.subTest(node=node):
                result = run_text(MACRO_CASE.read_text().replace(node, other), "--cell", "dsadc")
                print(f"renamed {node.strip()}: {result.stderr.strip()}")
                self.assertNotEqual(result.returncode, 0)
                self.assertNotIn("coupling_max_ff", result.stdout)

    def test_integrator_netlist_is_not_a_macro(self):
        result = run(CASE, "--cell", "dsadc")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_file_fails(self):
        result = run(ROOT / "tests" / "cases" / "no_such_netlist.spice")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
