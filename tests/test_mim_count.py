import os
import re
import subprocess
import sys
import tempfile
import unittest
from decimal import Decimal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import mim_count  # noqa: E402

SCRIPT = os.path.join("scripts", "mim_count.py")


def case(name):
    return os.path.join("tests", "cases", name)


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, capture_output=True, text=True)


def count(*names):
    current = os.getcwd()
    os.chdir(ROOT)
    try:
        return mim_count.flatten(mim_count.read_netlists([case(name) for name in names]))
    finally:
        os.chdir(current)


def number(text):
    return float(text.replace(",", ""))


class KnownAnswer(unittest.TestCase):
    def test_nested_hierarchy(self):
        # banks: 2 x (2 plates of 2000 um2 + m=2 plate of 200 um2), filter: 900 um2 and 100 um2
        plates = count("mim_known.spice")
        rows = mim_count.parts(plates)
        self.assertEqual([(row.part, row.plates, row.area) for row in rows],
                         [("banks", 8, Decimal(8800)), ("filter", 2, Decimal(1000))])
        self.assertEqual(mim_count.total(rows).area, Decimal(9800))

    def test_capacitance_from_area_and_perimeter(self):
        rows = mim_count.parts(count("mim_known.spice"))
        # 4 x 3007.2 fF + 4 x 302.4 fF, and 1354.8 fF + 151.64 fF
        self.assertAlmostEqual(rows[0].capacitance, 13.2384, places=9)
        self.assertAlmostEqual(rows[1].capacitance, 1.50644, places=9)

    def test_hierarchical_names(self):
        paths = [".".join(item.path) for item in count("mim_known.spice")]
        self.assertIn("Xbanks.Xbank_b.Xpair.XC1", paths)
        self.assertEqual(len(paths), len(set(paths)))

    def test_summary_line(self):
        result = run(case("mim_known.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        last = result.stdout.strip().splitlines()[-1]
        self.assertTrue(last.startswith("mim_count: 9,800 um2 of MIM in 10 plates, largest plate 2,000 um2 (banks)"))


class LargestPlate(unittest.TestCase):
    def check(self, name):
        plates = count(name)
        biggest = mim_count.largest(plates)
        self.assertEqual(mim_count.plate_area(biggest), Decimal(3600))
        self.assertEqual(biggest.path, ("Xlarge", "XC1" if name.endswith("first.spice") else "XC2"))
        result = run(case(name))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("largest plate 3,600 um2 (large)", result.stdout.splitlines()[-1])

    def test_larger_plate_first(self):
        self.check("mim_largest_first.spice")

    def test_larger_plate_last(self):
        self.check("mim_largest_last.spice")


class OversizedPlate(unittest.TestCase):
    def test_fails_and_names_the_plate(self):
        result = run(case("mim_over_plate.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("Xarray.Xhalf_a.XC2", result.stderr)
        self.assertIn("Xarray.Xhalf_b.XC2", result.stderr)
        # exactly 75 x 75 um is allowed
        self.assertNotIn("XCedge", result.stderr)


class BadInput(unittest.TestCase):
    def check_fails(self, name, *words):
        result = run(case(name))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        for word in words:
            self.assertIn(word, result.stderr)

    def test_missing_include(self):
        self.check_fails("mim_missing_include.spice", "mim_absent.spice")

    def test_garbled_width(self):
        self.check_fails("mim_garbled_width.spice", "w=abc")

    def test_width_expression(self):
        self.check_fails("mim_expression_width.spice", "w={20u*scale}")

    def test_unknown_subcircuit(self):
        self.check_fails("mim_unknown_cell.spice", "trim_bank")

    def test_no_top(self):
        self.check_fails("mim_no_top.spice", "babrect")

    def test_unparsable_line(self):
        self.check_fails("mim_unparsable.spice", "mim_unparsable.spice:2")

    def test_missing_file(self):
        self.check_fails("mim_nowhere.spice", "mim_nowhere.spice")


class ProjectCells(unittest.TestCase):
    def test_total_is_sum_of_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            table = os.path.join(folder, "mim.rst")
            result = run("--table", table)
            with open(table) as handle:
                rst = handle.read()
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.strip().splitlines()
        self.assertTrue(lines[-1].startswith("mim_count: "))

        rows = [re.split(r"\s{2,}", line.strip()) for line in lines[1:-1]]
        parts, overall = rows[:-1], rows[-1]
        self.assertEqual(overall[0], "total")
        self.assertIn("output_cap", [row[0] for row in parts])
        self.assertEqual(sum(int(row[1]) for row in parts), int(overall[1]))
        # the rows are rounded each, to 1 um2 and 0.01 pF
        self.assertLessEqual(abs(sum(number(row[2]) for row in parts) - number(overall[2])), 0.5 * len(parts))
        self.assertLessEqual(abs(sum(number(row[3]) for row in parts) - number(overall[3])),
                             0.005 * len(parts) + 1e-9)
        self.assertIn(f"of MIM in {overall[1]} plates", lines[-1])
        self.assertIn(f"{overall[2]} um2 of MIM", lines[-1])

        self.assertTrue(rst.startswith(".. Generated by scripts/mim_count.py"))
        self.assertRegex(rst, rf"(?m)^Total +{overall[1]} +{re.escape(overall[2])} ")


if __name__ == "__main__":
    unittest.main()
