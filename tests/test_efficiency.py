import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "efficiency.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, CASES)

import efficiency  # noqa: E402
import make_efficiency_cases as cases  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.wave = efficiency.read_wave(case("efficiency_known.txt"))

    def test_powers_and_efficiency(self):
        result = efficiency.efficiency(self.wave)
        self.assertAlmostEqual(result["p_in"] / cases.P_IN, 1, delta=0.005)
        self.assertAlmostEqual(result["p_out"] / cases.P_OUT, 1, delta=0.005)
        self.assertAlmostEqual(result["eta_pct"] / cases.ETA_PCT, 1, delta=0.005)

    def test_window_is_whole_cycles_at_the_end(self):
        start, stop = efficiency.window(self.wave["time"])
        self.assertEqual(stop, self.wave["time"][-1])
        self.assertAlmostEqual((stop - start) * efficiency.CARRIER_HZ, efficiency.CYCLES, places=9)

    def test_start_up_lies_outside_the_window(self):
        # guards the case itself: the whole record must read visibly low
        times = self.wave["time"]
        power = [v * i for v, i in zip(self.wave["v(vrect)"], self.wave["i(vload)"])]
        whole = efficiency.mean(times, power, times[0], times[-1])
        self.assertLess(whole / cases.P_OUT, 0.99)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(case("efficiency_known.txt"), os.path.join(folder, efficiency.WAVE_FILE))
            run = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                 env=dict(os.environ, SIGNOFF_DIR=folder))
        self.assertEqual(run.returncode, 0, run.stderr)
        printed = dict(line.split(" = ") for line in run.stdout.splitlines())
        self.assertAlmostEqual(float(printed["eta_pct"]), cases.ETA_PCT, delta=0.005 * cases.ETA_PCT)


class BadInput(unittest.TestCase):
    def assertFails(self, path, words):
        with self.assertRaises(efficiency.MeasurementError) as caught:
            efficiency.efficiency(efficiency.read_wave(path))
        self.assertIn(words, str(caught.exception))

    def test_swapped_current_sign(self):
        self.assertFails(case("efficiency_swapped.txt"), "not positive")

    def test_garbled_line(self):
        self.assertFails(case("efficiency_garbled.txt"), "cannot parse")

    def test_missing_file(self):
        self.assertFails(case("efficiency_absent.txt"), "cannot read")

    def test_short_record(self):
        self.assertFails(case("efficiency_short.txt"), "19.60 carrier cycles")

    def test_rising_vrect(self):
        self.assertFails(case("efficiency_rising.txt"), "not settled")

    def test_falling_vrect(self):
        self.assertFails(case("efficiency_falling.txt"), "not settled")

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            with open(case("efficiency_known.txt")) as source, open(path, "w") as target:
                target.write(source.read().replace("i(vload)", "i(vout)", 1))
            self.assertFails(path, "no column i(vload)")

    def test_output_above_input(self):
        wave = efficiency.read_wave(case("efficiency_known.txt"))
        wave["i(vload)"] = [2 * value for value in wave["i(vload)"]]
        with self.assertRaises(efficiency.MeasurementError) as caught:
            efficiency.efficiency(wave)
        self.assertIn("outside 0 to 100", str(caught.exception))

    def test_coarse_time_step(self):
        wave = efficiency.read_wave(case("efficiency_known.txt"))
        coarse = {name: values[::4] for name, values in wave.items()}
        with self.assertRaises(efficiency.MeasurementError) as caught:
            efficiency.efficiency(coarse)
        self.assertIn("coarser", str(caught.exception))

    def test_command_line_fails_without_file(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                 env=dict(os.environ, SIGNOFF_DIR=folder))
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("eta_pct", run.stdout)

    def test_command_line_fails_without_folder(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        run = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
