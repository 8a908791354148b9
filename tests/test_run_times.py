import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "run_times.py")
START = 1_800_000_000    # seconds since the epoch, for time 0 of a case


# CASE TREES
# Git keeps no file times, so each case lists its files with their times and the tree is built here.
def build(case, folder):
    with open(os.path.join(CASES, case)) as stream:
        for line in stream:
            path, seconds = line.split()
            path = os.path.join(folder, path)
            os.makedirs(os.path.dirname(path), exist_ok=True)
            open(path, "w").close()
            moment = (START + int(seconds)) * 10**9
            os.utime(path, ns=(moment, moment))


def run(*arguments, cwd=None):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, cwd=cwd)


def run_case(case):
    with tempfile.TemporaryDirectory() as folder:
        out = os.path.join(folder, "babrect")
        build(case, out)
        return run("signoff/babrect.toml", "--out", out)


def rows(printed):
    table = [line for line in printed.splitlines() if line.startswith("| ")][1:]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in table]


class KnownAnswer(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.done = run_case("run_times_known.txt")
        cls.rows = rows(cls.done.stdout)
        cls.by_name = {row[0]: row[1:] for row in cls.rows}

    def test_exit_code(self):
        self.assertEqual(self.done.returncode, 0, self.done.stderr)
        self.assertEqual(self.done.stderr, "")

    def test_heading_says_wall_seconds(self):
        lines = self.done.stdout.splitlines()
        self.assertIn("Wall seconds", lines[0])
        self.assertEqual(lines[2], "| Bench | Runs | Wall seconds | Longest (wall s) | Longest run |")

    def test_benches(self):
        self.assertEqual(self.by_name["frontend"], ["3", "1091.0", "489.0", "tt_gap_start_16u_iload_2m_vdd_2.5"])
        self.assertEqual(self.by_name["clamp"], ["3", "138.0", "64.0", "tt"])
        self.assertEqual(self.by_name["model"], ["1", "25.0", "25.0", "tt"])

    def test_faults_leave_out_their_inner_run(self):
        # each fault's run.log spans its inner signoff run, whose 804 s must not be added again
        self.assertEqual(self.by_name["fault runs"], ["2", "2162.0", "1261.0", "faults/limiter_divider_bottom_long"])

    def test_layout_steps(self):
        self.assertEqual(self.by_name["layout, DRC, LVS, extraction"], ["5", "12.0", "4.0", "cells/limiter/extract.log"])

    def test_total(self):
        self.assertEqual(self.rows[-1], ["all runs", "14", "3428.0", "1261.0", "faults/limiter_divider_bottom_long"])

    def test_rows_by_falling_seconds(self):
        self.assertEqual([row[0] for row in self.rows],
                         ["fault runs", "frontend", "clamp", "model", "layout, DRC, LVS, extraction", "all runs"])


class LongestRun(unittest.TestCase):
    # frontend's longest run is its first by name, clamp's its last
    def setUp(self):
        self.by_name = {row[0]: row[1:] for row in rows(run_case("run_times_known.txt").stdout)}

    def test_longest_first(self):
        self.assertEqual(self.by_name["frontend"][3], "tt_gap_start_16u_iload_2m_vdd_2.5")

    def test_longest_last(self):
        self.assertEqual(self.by_name["clamp"][3], "tt")


class BadInput(unittest.TestCase):
    def assertFails(self, done, words):
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("run_times: ", done.stderr)
        self.assertIn(words, done.stderr)

    def test_missing_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails(run("signoff/babrect.toml", "--out", os.path.join(folder, "absent")), "does not exist")

    def test_default_folder_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails(run("signoff/babrect.toml", cwd=folder), "build/signoff/babrect does not exist")

    def test_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails(run("signoff/babrect.toml", "--out", folder), "no tool runs")

    def test_log_missing(self):
        self.assertFails(run_case("run_times_log_missing.txt"), "cannot read the time of spec/clamp/tt/post.log")

    def test_log_before_command(self):
        self.assertFails(run_case("run_times_backwards.txt"), "spec/clamp/tt/run.log was last written before its command")

    def test_run_not_started(self):
        self.assertFails(run_case("run_times_not_started.txt"), "spec/clamp/ss_cold holds no tool command and log")


if __name__ == "__main__":
    unittest.main()
