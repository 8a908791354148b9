import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import loop_margin  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def sweep(gain, start=1e2, stop=1e10, per_decade=50):
    decades = math.log10(stop / start)
    count = int(decades * per_decade) + 1
    return [(start * 10 ** (index / per_decade), gain(2j * math.pi * start * 10 ** (index / per_decade)))
            for index in range(count)]


def integrator_and_pole(crossing_hz, pole_hz):
    crossing = 2 * math.pi * crossing_hz
    pole = 2 * math.pi * pole_hz
    # scale so that |T| = 1 exactly at crossing_hz
    scale = crossing * math.sqrt(1 + (crossing / pole) ** 2)
    return lambda s: scale / s / (1 + s / pole)


def write(points, path, wrdata=True):
    with open(path, "w") as handle:
        for frequency, gain in points:
            if wrdata:
                handle.write(f" {frequency:.9e} {gain.real:.9e} {frequency:.9e} {gain.imag:.9e}\n")
            else:
                handle.write(f"{frequency:.9e} {gain.real:.9e} {gain.imag:.9e}\n")


class KnownAnswer(unittest.TestCase):
    def test_pole_at_crossing_gives_45_degrees(self):
        phase_margin, frequency = loop_margin.margin(sweep(integrator_and_pole(1e6, 1e6)))
        self.assertAlmostEqual(phase_margin, 45.0, delta=0.2)
        self.assertAlmostEqual(frequency / 1e6, 1.0, delta=0.01)

    def test_pole_at_three_times_crossing(self):
        phase_margin, _ = loop_margin.margin(sweep(integrator_and_pole(2e6, 6e6)))
        self.assertAlmostEqual(phase_margin, 90 - math.degrees(math.atan(1 / 3)), delta=0.2)

    def test_last_crossing_is_taken(self):
        # a resonant peak lifts the gain above 1 again after the first crossing
        base = integrator_and_pole(1e6, 20e6)
        resonance = 2 * math.pi * 4.5e6

        def gain(s):
            return base(s) * resonance ** 2 / (s * s + 0.05 * resonance * s + resonance ** 2)

        points = sweep(gain)
        crossings = [index for index in range(len(points) - 1)
                     if abs(points[index][1]) >= 1 > abs(points[index + 1][1])]
        self.assertGreaterEqual(len(crossings), 2)
        phase_margin, frequency = loop_margin.margin(points)
        self.assertGreater(frequency, 4e6)
        first_margin = 180 + math.degrees(math.atan2(points[crossings[0]][1].imag, points[crossings[0]][1].real))
        self.assertLess(phase_margin, first_margin - 20)

    def test_both_file_layouts_agree(self):
        points = sweep(integrator_and_pole(1e6, 3e6))
        with tempfile.TemporaryDirectory() as folder:
            four = os.path.join(folder, "four.txt")
            three = os.path.join(folder, "three.txt")
            write(points, four, wrdata=True)
            write(points, three, wrdata=False)
            self.assertAlmostEqual(loop_margin.margin(loop_margin.read_loop(four))[0],
                                   loop_margin.margin(loop_margin.read_loop(three))[0], places=6)


class BadInput(unittest.TestCase):
    def test_positive_feedback_fails(self):
        points = [(frequency, -gain) for frequency, gain in sweep(integrator_and_pole(1e6, 3e6))]
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.margin(points)

    def test_no_crossing_fails(self):
        points = [(frequency, gain * 1e-9) for frequency, gain in sweep(integrator_and_pole(1e6, 3e6))]
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.margin(points)

    def test_crossing_beyond_sweep_fails(self):
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.margin(sweep(integrator_and_pole(1e6, 3e6), stop=1e5))

    def test_missing_file_fails(self):
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.read_loop(os.path.join(CASES, "no_such_loop.txt"))

    def test_garbled_line_fails(self):
        with self.assertRaises(loop_margin.MarginError):
            loop_margin.read_loop(os.path.join(CASES, "loop_garbled.txt"))

    def test_command_exits_nonzero_on_missing_file(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "loop_margin.py"),
                                 os.path.join(CASES, "no_such_loop.txt")], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("pm_deg", result.stdout)


if __name__ == "__main__":
    unittest.main()
