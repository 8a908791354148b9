import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings_table  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def cell(text, label, corner):
    """The cell of a row's label at a corner in the printed list-table."""
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    return lines[start + 2 + crossings_table.CORNERS.index(corner)].split("- ", 1)[1]


class CrossingsTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.spec = self.folder.name
        # two efficiency values at ss_hot in both orders across corners; the worst is the least
        write(os.path.join(self.spec, "values.csv"),
              "row,where,value,unit,netlist\n"
              "efficiency,ss_hot vdd=2.5,74.4,%,schematic\n"
              "efficiency,ss_hot vdd=4.0,71.2,%,schematic\n"
              "efficiency,ff_cold vdd=4.0,70.1,%,schematic\n"
              "efficiency,ff_cold vdd=2.5,73.4,%,schematic\n"
              "clamp,ss_hot vdd=4.0,3.065,V,schematic\n")
        write(os.path.join(self.spec, "step", "ss_hot_vdd_2.5", "post.log"),
              "rail_before_step_v = 1.1989\nundershoot_mv = 144.1\nrelease_peak_v = 1.2988\n")
        write(os.path.join(self.spec, "step", "ff_hot_low_vdd_2.5", "post.log"),
              "undershoot_mv = 142.5\nrelease_peak_v = 1.3037\n")
        # a run whose post gave no figure
        write(os.path.join(self.spec, "step", "ss_best_passives_vdd_2.5", "post.log"),
              "rail_figures: load step not found in the record\n")

    def tearDown(self):
        self.folder.cleanup()

    def test_worst_of_the_rows_values(self):
        text = crossings_table.table(self.spec)
        self.assertEqual(cell(text, "Efficiency (%)", "ss_hot"), "71.2")
        self.assertEqual(cell(text, "Efficiency (%)", "ff_cold"), "70.1")
        self.assertEqual(cell(text, "vrect peak, clamp testbench (V)", "ss_hot"), "3.065")

    def test_run_figures_by_corner(self):
        text = crossings_table.table(self.spec)
        self.assertEqual(cell(text, "Undershoot (mV)", "ss_hot"), "144.1")
        self.assertEqual(cell(text, "Undershoot (mV)", "ff_hot_low"), "142.5")
        self.assertEqual(cell(text, "Release peak (V)", "ff_hot_low"), "1.304")

    def test_missing_figure_is_said(self):
        text = crossings_table.table(self.spec)
        self.assertEqual(cell(text, "Undershoot (mV)", "ss_best_passives"), "no figure")
        self.assertEqual(cell(text, "Efficiency (%)", "sf_cold"), "no figure")

    def test_missing_values_fails(self):
        os.remove(os.path.join(self.spec, "values.csv"))
        with self.assertRaisesRegex(crossings_table.TableError, "no such file"):
            crossings_table.table(self.spec)

    def test_garbled_values_fails(self):
        write(os.path.join(self.spec, "values.csv"),
              "row,where,value,unit,netlist\nefficiency,ss_hot vdd=2.5,many,%,x\n")
        with self.assertRaisesRegex(crossings_table.TableError, "unreadable"):
            crossings_table.table(self.spec)

    def test_run_without_post_log_fails(self):
        os.makedirs(os.path.join(self.spec, "frontend", "ss_hot_iload_2m_vdd_2.5"))
        with self.assertRaisesRegex(crossings_table.TableError, "post.log"):
            crossings_table.table(self.spec)


if __name__ == "__main__":
    unittest.main()
