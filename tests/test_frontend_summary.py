import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "frontend_summary.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run_folder(*posts):
    """A signoff sim output folder with one run of frontend_point for each post log given."""
    folder = tempfile.mkdtemp()
    for index, post in enumerate(posts):
        run = os.path.join(folder, "spec", "frontend_point", f"tt_iload_1m_vdd_3.{index}")
        os.makedirs(run)
        shutil.copy(os.path.join(CASES, post), os.path.join(run, "post.log"))
    return folder


def summary(folder):
    return subprocess.run([sys.executable, SCRIPT, folder, "frontend_point"], capture_output=True, text=True)


class FrontendSummary(unittest.TestCase):
    def test_known_figures_with_units(self):
        result = summary(run_folder("frontend_post_known.txt"))
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[0], "tt_iload_1m_vdd_3.0:")
        rail = next(line for line in lines if "settled rail" in line)
        self.assertTrue(rail.endswith(" 1.1974 V"), rail)
        release = next(line for line in lines if "reset released" in line)
        self.assertTrue(release.endswith("10.39 us"), release)
        ripple = next(line for line in lines if "peak to peak over" in line)
        self.assertTrue(ripple.endswith("992.1 mV"), ripple)
        self.assertEqual(len(lines), 12)

    def test_garbled_value_fails(self):
        result = summary(run_folder("frontend_post_garbled.txt"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("vrect_trough_v is not a number", result.stderr)

    def test_missing_release_fails(self):
        result = summary(run_folder("frontend_post_no_release.txt"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("no t_release_us", result.stderr)

    def test_no_run_fails(self):
        result = summary(run_folder())
        self.assertEqual(result.returncode, 1)
        self.assertIn("0 post logs", result.stderr)

    def test_two_runs_fail(self):
        result = summary(run_folder("frontend_post_known.txt", "frontend_post_known.txt"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("2 post logs", result.stderr)


if __name__ == "__main__":
    unittest.main()
