"""Known answers for scripts/merge_parallel.py."""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_parallel  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "merge_parallel.spice")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_parallel.py")


class Merge(unittest.TestCase):
    def test_known_netlist(self):
        with open(CASE) as f:
            out, before, after = merge_parallel.merge(f.readlines())
        self.assertEqual((before, after), (5, 3))
        devices = [line.split() for line in out if line.startswith("X")]
        print("merged:", *(" ".join(d) for d in devices), sep="\n  ")
        # three fingers of 15 um, the mirrored one among them, become one instance of three
        self.assertEqual(devices[0][:6], ["X0", "dn", "inp", "tail", "vssa", "sky130_fd_pr__nfet_01v8_lvt"])
        self.assertIn("ad=2.175", devices[0])
        self.assertIn("as=4.35", devices[0])
        self.assertEqual(devices[0][-2:], ["m=3", "mult=3"])
        # the 30 um finger stays alone, and so does the finger of the other subcircuit
        self.assertIn("w=30", devices[1])
        self.assertFalse(any(w.startswith("m=") for w in devices[1]))
        self.assertEqual(devices[2][1:5], ["dn", "dn", "vdda", "vdda"])
        self.assertFalse(any(w.startswith("m=") for w in devices[2]))
        # the capacitor and the subcircuit lines are copied
        self.assertIn("C0 dn vssa 1.5f\n", out)
        self.assertEqual(sum(line.startswith(".ends") for line in out), 2)

    def bad(self, text):
        with self.assertRaises(ValueError) as caught:
            merge_parallel.merge(text.splitlines(keepends=True))
        print("refused:", caught.exception)

    def test_continuation_fails(self):
        self.bad(".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1\n+ l=1\n.ends\n")

    def test_unreadable_size_fails(self):
        self.bad(".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l\n.ends\n")

    def test_multiplied_instance_fails(self):
        self.bad(".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n.ends\n")

    def test_missing_ends_fails(self):
        self.bad(".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n")

    def test_no_transistor_fails(self):
        self.bad(".subckt a d b\nC0 d b 1f\n.ends\n")

    def test_script_exits_non_zero_on_a_bad_file(self):
        with tempfile.TemporaryDirectory() as folder:
            bad = os.path.join(folder, "bad.spice")
            with open(bad, "w") as f:
                f.write("* nothing\n")
            run = subprocess.run([sys.executable, SCRIPT, bad, os.path.join(folder, "out.spice")],
                                 capture_output=True, text=True)
        print("script exit", run.returncode, run.stderr.strip())
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
