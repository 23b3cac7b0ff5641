# Results table script tests

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import results_table  # noqa: E402

CONFIG = """
[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 60
unit = "dB"
about = "gain"

[[spec]]
name = "error"
figure = "conv.error"
min = -1.5
max = 1.5
about = "error"

[[spec]]
name = "spread"
figure = "offset.offset_mv"
min = -4
max = 4
samples = 30
statistic = "3sigma"
unit = "mV"
about = "|spread| over samples"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \\|spread\\| over samples | -4 to 4 | 2.97 | mV | tt | -1 | 1 | met |
"""


class ResultsTableTest(unittest.TestCase):

    def run_table(self, records, table=TABLE):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "spec").mkdir()
            (folder / "config.toml").write_text(CONFIG)
            lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,configured"
                                                        for row, where, value in records]
            (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
            if table is not None:
                (folder / "spec" / "table.md").write_text(table)
            return results_table.table(folder / "config.toml", folder)

    def records(self, gains, errors):
        return ([("gain", where, value) for where, value in gains] +
                [("error", where, value) for where, value in errors] +
                [("spread", "tt sample 1", 0.5), ("spread", "tt sample 2", -0.5)])

    def test_worst_at_each_corner(self):
        print("results table: worst of several values at each corner")
        gains = [("tt reset", 76.7), ("tt runup_64", 76.6), ("ss_cold reset", 75.4), ("ff_hot reset", 80)]
        errors = [("tt vin_mv=100", 0.2), ("tt vin_mv=400", -0.9), ("ss_cold vin_mv=100", 0.3)]
        text = self.run_table(self.records(gains, errors))
        self.assertIn("| gain | ≥ 60 dB | 76.6 | 75.4 | 80 |", text)
        self.assertIn("| error | -1.5 to 1.5 | -0.9 | 0.3 |  |", text)
        self.assertIn("| spread | -4 to 4 mV | 2.97 |  |  |", text)

    def test_order_does_not_matter(self):
        print("results table: the same worst in both orders")
        gains = [("tt reset", 76.6), ("tt runup_64", 76.7), ("ss_cold reset", 75.4), ("ff_hot reset", 80)]
        errors = [("tt vin_mv=400", -0.9), ("tt vin_mv=100", 0.2), ("ss_cold vin_mv=100", 0.3)]
        forward = self.run_table(self.records(gains, errors))
        backward = self.run_table(self.records(gains[::-1], errors[::-1]))
        self.assertEqual(forward, backward)
        self.assertIn("| gain | ≥ 60 dB | 76.6 |", forward)

    def test_missing_row_fails(self):
        print("results table: a row without values fails")
        with self.assertRaises(results_table.TableError):
            self.run_table([("gain", "tt reset", 76.6), ("spread", "tt sample 1", 0.5)])

    def test_garbled_value_fails(self):
        print("results table: an unreadable value fails")
        with self.assertRaises(results_table.TableError):
            self.run_table(self.records([("tt reset", "nan dB?")], []))

    def test_missing_statistic_fails(self):
        print("results table: a samples row missing from the sign-off table fails")
        with self.assertRaises(results_table.TableError):
            self.run_table(self.records([("tt reset", 76.6)], [("tt vin_mv=100", 0.2)]), table="| Row |\n")


if __name__ == "__main__":
    unittest.main()
