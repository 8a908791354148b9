import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_plots  # noqa: E402

STEP_STOP = 10e-6
LOOP_START, LOOP_STOP = 10.0, 5e4


def case(name):
    return os.path.join(CASES, name)


class KnownFiles(unittest.TestCase):
    def test_transient_reads_back(self):
        record = datasheet_plots.read_transient(case("plots_step_known.txt"), ("vout", "rst_n"), STEP_STOP)
        self.assertEqual(sorted(record), ["rst_n", "time", "vout"])
        self.assertEqual(len(record["time"]), 11)
        self.assertAlmostEqual(record["time"][3], 3e-6, places=15)
        self.assertAlmostEqual(record["vout"][4], 0.48, places=12)
        self.assertEqual(record["rst_n"][5], 0.0)
        self.assertEqual(record["rst_n"][6], 1.2)
        self.assertEqual(record["time"][-1], STEP_STOP)

    def test_loop_reads_back(self):
        frequency, gain = datasheet_plots.read_loop(case("plots_loop_known.txt"), LOOP_START, LOOP_STOP)
        self.assertEqual(len(frequency), 12)
        self.assertEqual(frequency[6], 1e3)
        self.assertAlmostEqual(gain[0], complex(1000, -1), places=9)
        self.assertAlmostEqual(gain[-1], complex(1000 / 12, -12), places=8)

    def test_reading_needs_no_plotting_library(self):
        self.assertNotIn("matplotlib", sys.modules)


class BadFiles(unittest.TestCase):
    def assertFails(self, words, reader, *arguments):
        with self.assertRaises(datasheet_plots.RecordError) as caught:
            reader(*arguments)
        self.assertIn(words, str(caught.exception))

    def test_missing_file(self):
        self.assertFails("no such file", datasheet_plots.read_transient,
                         case("plots_no_such_record.txt"), ("vout", "rst_n"), STEP_STOP)

    def test_empty_file(self):
        self.assertFails("empty", datasheet_plots.read_transient, case("plots_empty.txt"), ("vout", "rst_n"), STEP_STOP)
        self.assertFails("empty", datasheet_plots.read_loop, case("plots_empty.txt"), LOOP_START, LOOP_STOP)

    def test_garbled_row(self):
        self.assertFails(":5: not a number row", datasheet_plots.read_transient,
                         case("plots_step_garbled.txt"), ("vout", "rst_n"), STEP_STOP)
        self.assertFails(":7: not a number row", datasheet_plots.read_loop, case("loop_garbled.txt"), 1e3, 3.162278e8)

    def test_wrong_column_count(self):
        self.assertFails("4 fields, expected 6", datasheet_plots.read_transient,
                         case("plots_step_known.txt"), ("vout", "vrect", "rst_n"), STEP_STOP)

    def test_cut_record(self):
        # the run would end at 12 us, the record stops at 10 us
        self.assertFails("a cut or changed run", datasheet_plots.read_transient,
                         case("plots_step_known.txt"), ("vout", "rst_n"), 12e-6)

    def test_source_must_match(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "cells.spice"), "w") as handle:
                handle.write("* The cells of bench step\n* rectifier, extracted by the project\n* bias\n")
            run = datasheet_plots.Run("step_extracted", "step", "extracted", (), ("limiter", "rectifier"))
            self.assertFails("expected limiter, rectifier", datasheet_plots.check_source, run, folder)
            schematic = datasheet_plots.Run("step_schematic", "step", "schematic", ())
            self.assertFails("expected none", datasheet_plots.check_source, schematic, folder)

    def test_missing_run_folder(self):
        run = datasheet_plots.Run("step_schematic", "step", "schematic", ())
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails("0 folders match", datasheet_plots.load, run, folder)


if __name__ == "__main__":
    unittest.main()
