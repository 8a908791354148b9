import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import datasheet_tables  # noqa: E402
from datasheet_tables import TableError  # noqa: E402


class Margin(unittest.TestCase):
    def test_lower_bound(self):
        self.assertAlmostEqual(datasheet_tables.margin("at least 60", "81.85"), 21.85)

    def test_upper_bound(self):
        self.assertAlmostEqual(datasheet_tables.margin("at most 3.3", "3.0125"), 0.2875)

    def test_window_takes_the_nearer_bound_in_both_orders(self):
        self.assertAlmostEqual(datasheet_tables.margin("at least 1.164, at most 1.236", "1.2200"), 0.016)
        self.assertAlmostEqual(datasheet_tables.margin("at least 1.164, at most 1.236", "1.1800"), 0.016)
        self.assertAlmostEqual(datasheet_tables.margin("at least 1.164, at most 1.236", "1.1700"), 0.006)

    def test_missed_is_negative(self):
        self.assertAlmostEqual(datasheet_tables.margin("at most 5", "7.5"), -2.5)

    def test_garbled_fails(self):
        for limit, worst in (("between 1 and 2", "1.5"), ("at most 5", ""), ("at most 5", "1.2x")):
            with self.assertRaises(TableError):
                datasheet_tables.margin(limit, worst)


class Table(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".md")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_known_table(self):
        path = self.write("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                          "| a \\| b | at most 5 | 1.4 | % | tt | 1.4 | 1.4 | met |\n")
        rows = datasheet_tables.read_table(path)
        self.assertEqual(rows[0]["Row"], "a | b")
        self.assertEqual(rows[0]["Worst"], "1.4")

    def test_short_row_fails(self):
        path = self.write("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                          "| a | at most 5 | 1.4 | % | tt | met |\n")
        with self.assertRaises(TableError):
            datasheet_tables.read_table(path)

    def test_missing_file_fails(self):
        with self.assertRaises(TableError):
            datasheet_tables.read_table("/nonexistent/table.md")

    def test_unknown_row_fails(self):
        path = self.write("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                          "| no such row | at most 5 | 1.4 | % | tt | 1.4 | 1.4 | met |\n")
        self.assertEqual(datasheet_tables.main(["datasheet_tables.py", "signoff/babrect.toml", path]), 1)

    def test_unmeasured_row_is_listed(self):
        about = "Regulator loop phase margin at no load and 2 mA, extracted error amplifier"
        path = self.write("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                          f"| {about} | at least 45 |  | deg |  |  |  | not measured |\n")
        self.assertEqual(datasheet_tables.main(["datasheet_tables.py", "signoff/core.toml", path]), 0)

    def test_empty_worst_of_a_measured_row_fails(self):
        about = "Regulator loop phase margin at no load and 2 mA, extracted error amplifier"
        path = self.write("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                          f"| {about} | at least 45 |  | deg |  |  |  | met |\n")
        self.assertEqual(datasheet_tables.main(["datasheet_tables.py", "signoff/core.toml", path]), 1)

    def test_source(self):
        self.assertEqual(datasheet_tables.source("model_agreement", "met on the schematic", "models"), "model")
        self.assertEqual(datasheet_tables.source("efficiency", "met", "models"), "extracted")
        self.assertEqual(datasheet_tables.source("rail", "met on the schematic", "models"), "mixed")
        self.assertEqual(datasheet_tables.source("clamp", "met", "analog"), "extracted")


if __name__ == "__main__":
    unittest.main()
