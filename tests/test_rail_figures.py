import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "rail_figures.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import rail_figures  # noqa: E402

FRONTEND = rail_figures.BENCHES["frontend"][0]
STEP = rail_figures.BENCHES["step"][0]
LINE = rail_figures.BENCHES["line"][0]
AMPLITUDE = rail_figures.BENCHES["amplitude"][0]
US = 1e-6
TIME_STEP = 5e-9
RIPPLE_PERIOD = 40e-9       # eight time steps, so every ripple vertex is a sample
PERIOD = 1 / rail_figures.CARRIER_HZ

# KNOWN ANSWERS
# The carrier ramps up over one time step from 0.5 us, so the 1 mV crossing lies 5 ps later.
CARRIER_ON_US = 0.5 + 0.005 * 1e-3
RAIL_SETTLED_US = 4.2           # overshoot 1.26 V at 3 us falling to 1.20 V at 5 us passes 1.224 V here
RAIL_FIRST_ENTRY_US = 0.5 + 2.5 * 1.176 / 1.26
RELEASE_US = 6.05
GAP_START_US = 10.0025
GAP_RECOVERY_US = 11.0 + 0.13 / 0.30
GAP_RELEASE_US = 12.0 + 0.1 * (0.6 - 0.08) / (1.2 - 0.08)


# WAVEFORMS
def line(*vertices):
    def value(time):
        moment = time / US
        if moment <= vertices[0][0]:
            return vertices[0][1]
        for (left, low), (right, high) in zip(vertices, vertices[1:]):
            if moment <= right:
                return low + (high - low) * (moment - left) / (right - left)
        return vertices[-1][1]
    return value


def constant(level):
    return lambda time: level


def triangle(low, high, *spans):
    def value(time):
        if not any(start * US <= time <= stop * US for start, stop in spans):
            return 0.0
        phase = (time / RIPPLE_PERIOD) % 1
        return low + (high - low) * abs(2 * phase - 1)
    return value


def total(*parts):
    return lambda time: sum(part(time) for part in parts)


def frontend_signals(**changes):
    signals = {
        "env": line((0.5, 0), (0.505, 1)),
        "vout": total(line((0.5, 0), (3.0, 1.26), (5.0, 1.20)), triangle(-0.006, 0.006, (5, 25))),
        "vrect": total(line((0.5, 0), (2.5, 2.10), (5.0, 1.60)), triangle(-0.05, 0.05, (5, 25))),
        "rst_n": line((6.0, 0), (6.1, 1.2)),
        "i_copy": constant(2.5e-6),
        "i_load": constant(0.2e-3),
    }
    signals.update(changes)
    return signals


def gap_signals(**changes):
    signals = {
        "env": line((0.5, 0), (0.505, 1), (10.0, 1), (10.005, 0), (11.0, 0), (11.005, 1)),
        "vout": total(line((0.5, 0), (3.0, 1.26), (5.0, 1.20), (10.0, 1.20), (11.0, 1.00), (12.0, 1.30),
                           (13.0, 1.20)),
                      triangle(-0.006, 0.006, (5, 10), (13, 25))),
        "vrect": line((0.5, 0), (2.5, 2.10), (5.0, 1.60), (10.0, 1.60), (11.0, 0.9), (12.0, 2.30),
                      (13.0, 1.60)),
        "rst_n": line((6.0, 0), (6.1, 1.2), (10.2, 1.2), (10.3, 0.08), (12.0, 0.08), (12.1, 1.2)),
    }
    signals.update(changes)
    return frontend_signals(**signals)


def step_signals(settled=1.20, **changes):
    signals = {
        "env": line((0.2, 0), (0.205, 1)),
        # 120 mV under 1.20 V after the first step, 1.29 V after the fall to 0.2 mA, 200 mV under
        # 1.20 V after the second step and 1.31 V after the fall to zero
        "vout": total(line((0.2, 0), (0.6, 1.35), (0.8, settled), (4.0, settled), (4.2, 1.08), (5.0, 1.20),
                           (6.0, 1.20), (6.2, 1.29), (7.0, 1.20), (8.0, 1.20), (8.2, 1.00), (8.6, 1.20),
                           (9.0, 1.20), (9.2, 1.31), (9.6, 1.20)),
                      triangle(-0.006, 0.006, (0.8, 4.0), (5.0, 6.0), (7.0, 8.0))),
        "vrect": line((0.2, 0), (0.6, 2.6), (1.0, 1.6), (6.0, 1.6), (6.3, 2.4), (7.0, 1.6), (9.0, 1.6),
                      (9.3, 2.9), (9.8, 1.6)),
        "rst_n": line((1.0, 0), (1.1, 1.2), (4.1, 1.2), (4.2, 0.9), (4.4, 1.2)),
        "i_load": line((4.0, 0.2e-3), (4.01, 2e-3), (6.0, 2e-3), (6.01, 0.2e-3), (8.0, 0.2e-3), (8.01, 2e-3),
                       (9.0, 2e-3), (9.01, 0)),
    }
    signals.update(changes)
    return signals


def bump(at_us, height, width_us=0.2):
    """A triangle of the given height centred on at_us."""
    return line((at_us - width_us / 2, 0), (at_us, height), (at_us + width_us / 2, 0))


def line_signals(**changes):
    source = line((0, 0), (1, 1.7), (24, 1.7), (34, 3.3), (36, 3.3), (36.01, 3.0), (39, 3.0), (39.01, 3.3),
                  (42, 3.3), (52, 1.7), (60, 1.7))
    signals = {
        "source": source,
        "vrect": total(source, constant(-0.01)),
        # an overshoot before the release, then the rail 12 mV high at 30 us and 24 mV low at 45 us
        "vout": total(line((1, 0), (7, 1.30), (8, 1.20)), bump(30, 0.012), bump(45, -0.024)),
        # released at 9.55 us, a dip to 1.0 V at 40 us
        "rst_n": total(line((9.5, 0), (9.6, 1.2)), bump(40, -0.2)),
        # 0.3 V inside the quiet stretch before the ramp, larger pulses outside it
        "pull": total(constant(0.05), bump(15, 0.85), bump(22, 0.25), bump(30, 0.75)),
    }
    signals.update(changes)
    return signals


def amplitude_signals(**changes):
    signals = {
        "level": line((15.0, 2.5), (15.02, 4.0), (20.0, 4.0), (20.02, 2.5)),
        # a start-up peak of 3.2 V, then 3.05 V after the step up
        "vrect": line((0.5, 0), (2.0, 3.2), (3.0, 2.2), (15.0, 2.2), (15.6, 3.05), (16.5, 2.9), (20.0, 2.9),
                      (21.0, 2.2)),
        # an overshoot before the release, then the rail 30 mV low at 15.5 us and 12 mV high at 20.5 us
        "vout": total(line((1, 0), (7, 1.30), (8, 1.20)), bump(15.5, -0.030), bump(20.5, 0.012)),
        # released at 10.05 us, a dip to 0.8 V at 17 us
        "rst_n": total(line((10.0, 0), (10.1, 1.2)), bump(17, -0.4)),
    }
    signals.update(changes)
    return signals


def sample(signals, stop_us):
    time = [index * TIME_STEP for index in range(round(stop_us * US / TIME_STEP) + 1)]
    record = {"time": time}
    for name, waveform in signals.items():
        record[name] = [waveform(moment) for moment in time]
    return record


def write(record, names, path):
    with open(path, "w") as handle:
        for index, moment in enumerate(record["time"]):
            handle.write("".join(f" {moment:.9e} {record[name][index]:.9e}" for name in names) + "\n")


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, cwd=ROOT,
                          env=environment or os.environ)


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# FRONTEND
class Frontend(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.record = sample(frontend_signals(), 25)
        cls.figures = rail_figures.frontend(cls.record)

    def test_rail_level_and_ripple(self):
        self.assertAlmostEqual(self.figures["rail_v"], 1.200, delta=1e-4)
        self.assertAlmostEqual(self.figures["rail_dev_pct"], 0.5, delta=0.005)

    def test_peaks_and_trough(self):
        self.assertAlmostEqual(self.figures["vout_peak_v"], 1.26, delta=1e-6)
        self.assertAlmostEqual(self.figures["vrect_max_v"], 2.10, delta=1e-6)
        self.assertAlmostEqual(self.figures["vrect_trough_v"], 1.55, delta=1e-6)

    def test_vrect_ripple_in_steady_window_only(self):
        self.assertAlmostEqual(self.figures["vrect_ripple_mv"], 100, delta=0.01)
        # a spike at 10 us lies before the last 40 cycles, and the ripple is uneven about 1.60 V
        vrect = total(line((0.5, 0), (2.5, 2.10), (5.0, 1.60)), triangle(-0.02, 0.07, (5, 25)), bump(10, 0.5))
        figures = rail_figures.frontend(sample(frontend_signals(vrect=vrect), 25))
        self.assertAlmostEqual(figures["vrect_ripple_mv"], 90, delta=0.01)

    def test_rail_time_is_last_exit_from_band(self):
        self.assertAlmostEqual(self.figures["t_rail_us"], RAIL_SETTLED_US - CARRIER_ON_US, delta=1e-3)
        self.assertGreater(RAIL_SETTLED_US - RAIL_FIRST_ENTRY_US, 1.0)

    def test_release_time_and_margin(self):
        self.assertAlmostEqual(self.figures["t_release_us"], RELEASE_US - CARRIER_ON_US, delta=1e-3)
        self.assertAlmostEqual(self.figures["release_margin_us"], RELEASE_US - RAIL_SETTLED_US, delta=1e-3)

    def test_copy_current(self):
        self.assertAlmostEqual(self.figures["iq_ua"], 2.5, delta=1e-3)

    def test_no_gap_figures_without_gap(self):
        self.assertNotIn("gap_rst_max_v", self.figures)
        self.assertNotIn("gap_release_delay_us", self.figures)

    def test_carrier_start_shifts_times(self):
        later = frontend_signals(env=line((1.5, 0), (1.505, 1)))
        figures = rail_figures.frontend(sample(later, 25))
        self.assertAlmostEqual(figures["t_rail_us"], RAIL_SETTLED_US - CARRIER_ON_US - 1.0, delta=1e-3)
        self.assertAlmostEqual(figures["t_release_us"], RELEASE_US - CARRIER_ON_US - 1.0, delta=1e-3)

    def test_rail_deviation_takes_larger_side(self):
        for low, high in ((-0.005, 0.009), (-0.009, 0.005)):
            with self.subTest(low=low, high=high):
                signals = frontend_signals(
                    vout=total(line((0.5, 0), (3.0, 1.26), (5.0, 1.20)), triangle(low, high, (5, 25))))
                figures = rail_figures.frontend(sample(signals, 25))
                self.assertAlmostEqual(figures["rail_dev_pct"], 100 * 0.009 / 1.2, delta=0.005)
                self.assertAlmostEqual(figures["rail_v"], 1.2 + (low + high) / 2, delta=1e-4)

    def test_settling_from_below(self):
        signals = frontend_signals(
            vout=total(line((0.5, 0), (2.5, 1.10), (4.5, 1.20)), triangle(-0.006, 0.006, (5, 25))))
        figures = rail_figures.frontend(sample(signals, 25))
        settled = 2.5 + 2.0 * (1.176 - 1.10) / 0.10
        self.assertAlmostEqual(figures["t_rail_us"], settled - CARRIER_ON_US, delta=1e-3)


class StartupDip(unittest.TestCase):
    def test_overshoot_and_ripple_before_release(self):
        # peak 1.26 V at 3 us, then the ripple's lowest point on 1.20 V before the release at 6.05 us
        figures = rail_figures.frontend(sample(frontend_signals(), 25))
        self.assertAlmostEqual(figures["vout_dip_mv"], 66, delta=0.1)

    def test_monotonic_rise_gives_zero(self):
        signals = frontend_signals(vout=line((0.5, 0), (5.0, 1.20)))
        figures = rail_figures.frontend(sample(signals, 25))
        self.assertEqual(figures["vout_dip_mv"], 0.0)

    def test_larger_dip_wins_in_either_order(self):
        for first, second in ((0.03, 0.01), (0.01, 0.03)):
            with self.subTest(first=first, second=second):
                signals = frontend_signals(vout=line((0.5, 0), (2.0, 0.8), (2.5, 0.8 - first), (3.5, 1.1),
                                                     (4.0, 1.1 - second), (5.0, 1.20)))
                figures = rail_figures.frontend(sample(signals, 25))
                self.assertAlmostEqual(figures["vout_dip_mv"], 30, delta=0.01)

    def test_dip_after_release_not_counted(self):
        signals = frontend_signals(vout=line((0.5, 0), (5.0, 1.20), (7.0, 1.20), (7.5, 1.18), (8.0, 1.20)))
        figures = rail_figures.frontend(sample(signals, 25))
        self.assertEqual(figures["vout_dip_mv"], 0.0)

    def test_dip_before_carrier_not_counted(self):
        signals = frontend_signals(vout=line((0.0, 0.05), (0.3, 0.0), (0.5, 0), (5.0, 1.20)))
        figures = rail_figures.frontend(sample(signals, 25))
        self.assertEqual(figures["vout_dip_mv"], 0.0)

    def test_empty_window_fails(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "no samples"):
            rail_figures.largest_dip([0.0, 1e-6], [0.0, 1.0], 2e-6, 3e-6)


class Wobble(unittest.TestCase):
    def test_ripple_at_twice_carrier_averages_out(self):
        # a sine, because a triangle with its corners between samples leaves about 2 mV of residue
        def ripple(time):
            return 0.05 * math.sin(4 * math.pi * time / PERIOD) if time > 5 * US else 0.0

        signals = frontend_signals(vrect=total(line((0.5, 0), (2.5, 2.10), (5.0, 1.60)), ripple))
        figures = rail_figures.frontend(sample(signals, 25))
        self.assertLess(figures["vrect_wobble_mv"], 0.5)

    def test_slow_ramp(self):
        # one-cycle means step by a quarter cycle across the 40-cycle window, so they span 39 cycles
        slope = 0.02 / US
        signals = frontend_signals(vrect=line((0.5, 0), (2.5, 1.6), (5.0, 1.6), (25.0, 1.6 + slope * 20 * US)))
        figures = rail_figures.frontend(sample(signals, 25))
        self.assertAlmostEqual(figures["vrect_wobble_mv"] / (1e3 * slope * 39 * PERIOD), 1, delta=0.01)


class Release(unittest.TestCase):
    def test_early_release_gives_negative_margin(self):
        signals = frontend_signals(rst_n=line((2.0, 0), (2.1, 1.2), (3.0, 1.2), (3.1, 0), (6.0, 0), (6.1, 1.2)))
        figures = rail_figures.frontend(sample(signals, 25))
        self.assertAlmostEqual(figures["release_margin_us"], 2.05 - RAIL_SETTLED_US, delta=1e-3)
        self.assertAlmostEqual(figures["t_release_us"], RELEASE_US - CARRIER_ON_US, delta=1e-3)

    def test_assert_before_release_keeps_positive_margin(self):
        signals = frontend_signals(rst_n=line((0.0, 1.2), (1.0, 1.2), (1.1, 0), (6.0, 0), (6.1, 1.2)))
        figures = rail_figures.frontend(sample(signals, 25))
        self.assertAlmostEqual(figures["release_margin_us"], RELEASE_US - RAIL_SETTLED_US, delta=1e-3)

    def test_assert_after_last_release_fails(self):
        signals = frontend_signals(rst_n=line((2.0, 0), (2.1, 1.2), (3.0, 1.2), (3.1, 0)))
        with self.assertRaisesRegex(rail_figures.FigureError, "reset"):
            rail_figures.frontend(sample(signals, 25))

    def test_reset_never_released_fails(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "reset"):
            rail_figures.frontend(sample(frontend_signals(rst_n=constant(0.0)), 25))

    def test_negative_copy_current_fails(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "negative"):
            rail_figures.frontend(sample(frontend_signals(i_copy=constant(-2.5e-6)), 25))

    def test_no_copy_gives_no_quiescent_figure(self):
        figures = rail_figures.frontend(sample(frontend_signals(i_copy=constant(0.0)), 25))
        self.assertNotIn("iq_ua", figures)
        self.assertIn("rail_v", figures)


# CARRIER GAP
class CarrierGap(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = rail_figures.frontend(sample(gap_signals(), 25))

    def test_reset_held_low_in_gap(self):
        self.assertAlmostEqual(self.figures["gap_rst_max_v"], 0.08, delta=1e-6)

    def test_release_delay_after_recovery(self):
        self.assertAlmostEqual(self.figures["gap_release_delay_us"], GAP_RELEASE_US - GAP_RECOVERY_US, delta=1e-3)

    def test_steady_figures_end_at_gap(self):
        self.assertAlmostEqual(self.figures["rail_v"], 1.200, delta=1e-4)
        self.assertAlmostEqual(self.figures["vrect_ripple_mv"], 0.0, delta=2)
        self.assertAlmostEqual(self.figures["vout_peak_v"], 1.26, delta=1e-6)
        self.assertAlmostEqual(self.figures["vrect_max_v"], 2.30, delta=1e-6)
        self.assertAlmostEqual(self.figures["t_rail_us"], RAIL_SETTLED_US - CARRIER_ON_US, delta=1e-3)
        self.assertAlmostEqual(self.figures["t_release_us"], RELEASE_US - CARRIER_ON_US, delta=1e-3)

    def test_release_ahead_of_recovery_is_negative(self):
        signals = gap_signals(rst_n=line((6.0, 0), (6.1, 1.2), (10.2, 1.2), (10.3, 0.08), (11.1, 0.08), (11.2, 1.2)))
        figures = rail_figures.frontend(sample(signals, 25))
        release = 11.1 + 0.1 * (0.6 - 0.08) / (1.2 - 0.08)
        self.assertAlmostEqual(figures["gap_release_delay_us"], release - GAP_RECOVERY_US, delta=1e-3)

    def test_reset_high_through_gap(self):
        vout = gap_signals()["vout"]
        follower = line((6.0, 0), (6.1, 1))
        signals = gap_signals(rst_n=lambda time: follower(time) * vout(time))
        figures = rail_figures.frontend(sample(signals, 25))
        self.assertAlmostEqual(figures["gap_rst_max_v"], vout((GAP_START_US + 0.5) * US), delta=0.005)
        self.assertNotIn("gap_release_delay_us", figures)

    def test_carrier_not_returning_fails(self):
        signals = gap_signals(env=line((0.5, 0), (0.505, 1), (10.0, 1), (10.005, 0)))
        with self.assertRaisesRegex(rail_figures.FigureError, "does not return"):
            rail_figures.frontend(sample(signals, 25))


# STEP
class Step(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = rail_figures.step(sample(step_signals(), 10))

    def test_undershoot(self):
        self.assertAlmostEqual(self.figures["rail_before_step_v"], 1.200, delta=1e-4)
        self.assertAlmostEqual(self.figures["undershoot_mv"], 120, delta=1.2)

    def test_undershoot_from_own_level(self):
        figures = rail_figures.step(sample(step_signals(settled=1.19), 10))
        self.assertAlmostEqual(figures["undershoot_mv"], 110, delta=1.1)

    def test_reset_minimum_after_step(self):
        self.assertAlmostEqual(self.figures["rst_min_v"], 0.9, delta=1e-6)

    def test_release_peaks(self):
        self.assertAlmostEqual(self.figures["release_peak_v"], 1.29, delta=1e-6)
        self.assertAlmostEqual(self.figures["release_vrect_max_v"], 2.4, delta=1e-6)

    def test_release_to_zero_peaks(self):
        self.assertAlmostEqual(self.figures["release_zero_peak_v"], 1.31, delta=1e-6)
        self.assertAlmostEqual(self.figures["release_zero_vrect_max_v"], 2.9, delta=1e-6)

    def test_release_peaks_read_their_own_windows(self):
        # the higher peak after the fall to 0.2 mA: each window still reads its own peak
        signals = step_signals()
        signals["vout"] = total(signals["vout"], bump(6.2, 0.05), bump(9.2, -0.05, 0.8))
        signals["vrect"] = total(signals["vrect"], bump(6.3, 1.0), bump(9.3, -1.0, 1.2))
        figures = rail_figures.step(sample(signals, 10))
        self.assertAlmostEqual(figures["release_peak_v"], 1.34, delta=1e-6)
        self.assertAlmostEqual(figures["release_zero_peak_v"], 1.26, delta=1e-6)
        self.assertAlmostEqual(figures["release_vrect_max_v"], 3.4, delta=1e-6)
        self.assertAlmostEqual(figures["release_zero_vrect_max_v"], 1.9, delta=1e-6)

    def test_undershoot_is_the_first_steps(self):
        # the second step dips to 1.00 V, deeper than the first step's 1.08 V
        self.assertAlmostEqual(self.figures["undershoot_mv"], 120, delta=1.2)

    def test_without_second_step_fails(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "second load step"):
            rail_figures.step(sample(step_signals(
                i_load=line((4.0, 0.2e-3), (4.01, 2e-3), (6.0, 2e-3), (6.01, 0.2e-3))), 10))

    def test_no_step_fails(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "load step"):
            rail_figures.step(sample(step_signals(i_load=constant(0.2e-3)), 10))

    def test_record_ending_after_first_step_gives_undershoot_only(self):
        # the undershoot testbench's short run: the record ends 1 us after the step
        figures = rail_figures.step(sample(step_signals(), 5))
        self.assertAlmostEqual(figures["rail_before_step_v"], 1.200, delta=1e-4)
        self.assertAlmostEqual(figures["undershoot_mv"], 120, delta=1.2)
        self.assertNotIn("release_peak_v", figures)
        self.assertNotIn("release_zero_peak_v", figures)
        self.assertNotIn("rst_min_v", figures)

    def test_step_without_release_gives_undershoot_only(self):
        figures = rail_figures.step(sample(step_signals(i_load=line((4.0, 0.2e-3), (4.01, 2e-3))), 10))
        self.assertEqual(set(figures), {"rail_before_step_v", "undershoot_mv"})
        # the rail's lowest point after the step, 1.00 V at 8.2 us, now lies in the undershoot's window
        self.assertAlmostEqual(figures["undershoot_mv"], 200, delta=2)


# LINE
class Line(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = rail_figures.line(sample(line_signals(), 60))

    def test_settled_after_release(self):
        self.assertAlmostEqual(self.figures["line_settled_us"], 9.55 + 0.2, delta=1e-3)

    def test_rail_extremes_after_release_only(self):
        self.assertAlmostEqual(self.figures["line_vout_max_v"], 1.212, delta=1e-4)
        self.assertAlmostEqual(self.figures["line_vout_min_v"], 1.176, delta=1e-4)

    def test_deviation_takes_larger_side_in_either_order(self):
        for high, low, answer in ((0.012, -0.024, 2.0), (0.030, -0.006, 2.5)):
            for first, second in ((30, 45), (45, 30)):
                with self.subTest(high=high, low=low, first=first):
                    vout = total(line((1, 0), (8, 1.20)), bump(first, high), bump(second, low))
                    figures = rail_figures.line(sample(line_signals(vout=vout), 60))
                    self.assertAlmostEqual(figures["line_dev_pct"], answer, delta=0.01)

    def test_reset_minimum_after_release(self):
        self.assertAlmostEqual(self.figures["line_rst_min_v"], 1.0, delta=1e-3)

    def test_comparator_only_before_ramp(self):
        # the ramp passes 1.72 V at 24.125 us, so the stretch is 21.125 to 24.125 us
        self.assertAlmostEqual(self.figures["pull_settled_max_v"], 0.30, delta=1e-3)

    def test_late_release_fails(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "not settled"):
            rail_figures.line(sample(line_signals(rst_n=line((21.0, 0), (21.1, 1.2))), 60))

    def test_reset_never_released_fails(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "not released"):
            rail_figures.line(sample(line_signals(rst_n=constant(0.0)), 60))

    def test_no_ramp_fails(self):
        flat = line((0, 0), (1, 1.7), (60, 1.7))
        with self.assertRaisesRegex(rail_figures.FigureError, "no line ramp"):
            rail_figures.line(sample(line_signals(source=flat), 60))

    def test_low_ramp_gives_settled_comparator_only(self):
        low = line((0, 0), (1, 1.7), (24, 1.7), (34, 2.5), (60, 2.5))
        figures = rail_figures.line(sample(line_signals(source=low), 60))
        self.assertEqual(set(figures), {"line_settled_us", "pull_settled_max_v"})
        self.assertAlmostEqual(figures["pull_settled_max_v"], 0.30, delta=1e-3)

    def test_record_ending_in_ramp_gives_settled_comparator_only(self):
        # the comparator's short run: the record ends 0.3 us into the ramp
        figures = rail_figures.line(sample(line_signals(), 24.3))
        self.assertAlmostEqual(figures["pull_settled_max_v"], 0.30, delta=1e-3)
        self.assertAlmostEqual(figures["line_settled_us"], 9.55 + 0.2, delta=1e-3)
        self.assertNotIn("line_dev_pct", figures)
        self.assertNotIn("line_rst_min_v", figures)

    def test_record_ending_before_ramp_fails(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "no line ramp"):
            rail_figures.line(sample(line_signals(), 23.9))


# AMPLITUDE
class Amplitude(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = rail_figures.amplitude(sample(amplitude_signals(), 25))

    def test_settled_after_release(self):
        self.assertAlmostEqual(self.figures["amplitude_settled_us"], 10.05 + 0.2, delta=1e-3)

    def test_rail_extremes_after_release_only(self):
        self.assertAlmostEqual(self.figures["amplitude_vout_max_v"], 1.212, delta=1e-4)
        self.assertAlmostEqual(self.figures["amplitude_vout_min_v"], 1.170, delta=1e-4)
        self.assertAlmostEqual(self.figures["amplitude_rail_dev_pct"], 2.5, delta=0.01)

    def test_deviation_takes_larger_side_in_either_order(self):
        for high, low, answer in ((0.012, -0.030, 2.5), (0.036, -0.006, 3.0)):
            for first, second in ((15.5, 20.5), (20.5, 15.5)):
                with self.subTest(high=high, low=low, first=first):
                    vout = total(line((1, 0), (8, 1.20)), bump(first, high), bump(second, low))
                    figures = rail_figures.amplitude(sample(amplitude_signals(vout=vout), 25))
                    self.assertAlmostEqual(figures["amplitude_rail_dev_pct"], answer, delta=0.01)

    def test_reset_minimum_in_either_order(self):
        for first, second in ((12.0, 22.0), (22.0, 12.0)):
            with self.subTest(first=first):
                rst_n = total(line((10.0, 0), (10.1, 1.2)), bump(first, -0.5), bump(second, -0.1))
                figures = rail_figures.amplitude(sample(amplitude_signals(rst_n=rst_n), 25))
                self.assertAlmostEqual(figures["amplitude_rst_min_v"], 0.7, delta=1e-3)

    def test_vrect_peak_after_step_up_only(self):
        self.assertAlmostEqual(self.figures["amplitude_vrect_max_v"], 3.05, delta=1e-6)

    def test_vrect_peak_after_step_back(self):
        vrect = line((0.5, 0), (3.0, 2.2), (15.0, 2.2), (16.0, 2.9), (20.0, 2.9), (20.3, 3.1), (21.0, 2.2))
        figures = rail_figures.amplitude(sample(amplitude_signals(vrect=vrect), 25))
        self.assertAlmostEqual(figures["amplitude_vrect_max_v"], 3.1, delta=1e-6)

    def test_release_after_step_fails(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "not settled"):
            rail_figures.amplitude(sample(amplitude_signals(rst_n=line((14.9, 0), (15.0, 1.2))), 25))

    def test_reset_never_released_fails(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "not released"):
            rail_figures.amplitude(sample(amplitude_signals(rst_n=constant(0.0)), 25))

    def test_no_step_fails(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "no amplitude step"):
            rail_figures.amplitude(sample(amplitude_signals(level=constant(2.5)), 25))

    def test_small_step_fails(self):
        small = line((15.0, 2.5), (15.02, 2.9), (20.0, 2.9), (20.02, 2.5))
        with self.assertRaisesRegex(rail_figures.FigureError, "no amplitude step"):
            rail_figures.amplitude(sample(amplitude_signals(level=small), 25))

    def test_swapped_edges_fail(self):
        # down first and up again: no rise above the first level
        swapped = line((15.0, 4.0), (15.02, 2.5), (20.0, 2.5), (20.02, 4.0))
        with self.assertRaisesRegex(rail_figures.FigureError, "no amplitude step"):
            rail_figures.amplitude(sample(amplitude_signals(level=swapped), 25))

    def test_step_without_return_fails(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "does not step back"):
            rail_figures.amplitude(sample(amplitude_signals(level=line((15.0, 2.5), (15.02, 4.0))), 25))


# BAD RECORDS
class BadRecord(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.rows = [[index * 1e-9] + [(column + 1) * 0.1 + index * 1e-3 for column in range(len(FRONTEND))]
                     for index in range(150)]

    def path(self, rows):
        path = os.path.join(self.folder.name, "frontend.txt")
        with open(path, "w") as handle:
            for row in rows:
                if isinstance(row, str):
                    handle.write(row + "\n")
                else:
                    handle.write("".join(f" {row[0]:.9e} {value:.9e}" for value in row[1:]) + "\n")
        return path

    def assertFails(self, rows, words):
        with self.assertRaisesRegex(rail_figures.FigureError, words):
            rail_figures.read_record(self.path(rows), FRONTEND)

    def test_clean_record_reads_columns_in_order(self):
        record = rail_figures.read_record(self.path(self.rows), FRONTEND)
        self.assertEqual(len(record["time"]), 150)
        self.assertAlmostEqual(record["time"][20], 20e-9, delta=1e-15)
        for column, name in enumerate(FRONTEND):
            self.assertAlmostEqual(record[name][20], (column + 1) * 0.1 + 0.02, delta=1e-9)

    def test_missing_file(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "no such file"):
            rail_figures.read_record(os.path.join(self.folder.name, "absent.txt"), FRONTEND)

    def test_garbled_line(self):
        rows = list(self.rows)
        rows[60] = " 6.0e-08 1.2 6.0e-08 1.2O" + " 6.0e-08 0.0" * (len(FRONTEND) - 2)
        self.assertFails(rows, "not a number")

    def test_not_finite(self):
        rows = list(self.rows)
        rows[60] = " 6.0e-08 nan" + " 6.0e-08 0.0" * (len(FRONTEND) - 1)
        self.assertFails(rows, "not finite")

    def test_wrong_column_count(self):
        rows = list(self.rows)
        rows[60] = rows[60][:-1]
        self.assertFails(rows, "fields")

    def test_step_columns_in_frontend_record(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "fields"):
            rail_figures.read_record(self.path(self.rows), STEP)

    def test_columns_on_different_times(self):
        rows = list(self.rows)
        rows[60] = " 6.0e-08 0.0 6.1e-08 0.0" + " 6.0e-08 0.0" * (len(FRONTEND) - 2)
        self.assertFails(rows, "different time")

    def test_time_not_rising(self):
        for time in (59e-9, 58e-9):
            with self.subTest(time=time):
                rows = list(self.rows)
                rows[60] = [time] + rows[60][1:]
                self.assertFails(rows, "does not rise")

    def test_too_few_rows(self):
        self.assertFails(self.rows[:99], "too few")
        self.assertEqual(len(rail_figures.read_record(self.path(self.rows[:100]), FRONTEND)["time"]), 100)

    def test_record_shorter_than_window(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "shorter"):
            rail_figures.frontend(sample(frontend_signals(), 2.5))

    def test_rail_outside_band_at_end(self):
        signals = frontend_signals(vout=line((0.5, 0), (3.0, 1.15)))
        with self.assertRaisesRegex(rail_figures.FigureError, "band"):
            rail_figures.frontend(sample(signals, 25))

    def test_rail_leaving_band_at_end(self):
        signals = frontend_signals(vout=line((0.5, 0), (3.0, 1.20), (24.0, 1.20), (25.0, 1.25)))
        with self.assertRaisesRegex(rail_figures.FigureError, "band"):
            rail_figures.frontend(sample(signals, 25))

    def test_amplitude_columns_in_frontend_record(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "fields"):
            rail_figures.read_record(self.path(self.rows), AMPLITUDE)

    def test_no_carrier(self):
        with self.assertRaisesRegex(rail_figures.FigureError, "carrier"):
            rail_figures.frontend(sample(frontend_signals(env=constant(0.0)), 25))


# COMMAND LINE
class Command(unittest.TestCase):
    def test_frontend_record(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "frontend.txt")
            write(sample(frontend_signals(), 25), FRONTEND, path)
            result = run("frontend", path)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed(result)
        self.assertAlmostEqual(figures["rail_v"], 1.200, delta=1e-4)
        self.assertAlmostEqual(figures["t_rail_us"], RAIL_SETTLED_US - CARRIER_ON_US, delta=1e-3)
        self.assertAlmostEqual(figures["iq_ua"], 2.5, delta=1e-3)
        self.assertAlmostEqual(figures["vout_dip_mv"], 66, delta=0.1)

    def test_step_record_under_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            write(sample(step_signals(), 10), STEP, os.path.join(folder, "step.txt"))
            result = run("step", "step.txt", environment=dict(os.environ, SIGNOFF_DIR=folder))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(printed(result)["undershoot_mv"], 120, delta=1.2)

    def test_line_record_under_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            write(sample(line_signals(), 60), LINE, os.path.join(folder, "line.txt"))
            result = run("line", "line.txt", environment=dict(os.environ, SIGNOFF_DIR=folder))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed(result)
        self.assertAlmostEqual(figures["line_dev_pct"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["pull_settled_max_v"], 0.30, delta=1e-3)

    def test_amplitude_record_under_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            write(sample(amplitude_signals(), 25), AMPLITUDE, os.path.join(folder, "amplitude.txt"))
            result = run("amplitude", "amplitude.txt", environment=dict(os.environ, SIGNOFF_DIR=folder))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed(result)
        self.assertAlmostEqual(figures["amplitude_rail_dev_pct"], 2.5, delta=0.01)
        self.assertAlmostEqual(figures["amplitude_rst_min_v"], 0.8, delta=1e-3)
        self.assertAlmostEqual(figures["amplitude_vrect_max_v"], 3.05, delta=1e-5)

    def test_amplitude_record_without_release_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "amplitude.txt")
            write(sample(amplitude_signals(rst_n=constant(0.0)), 25), AMPLITUDE, path)
            result = run("amplitude", path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)
        self.assertIn("not released", result.stderr)

    def test_garbled_amplitude_record_fails(self):
        result = run("amplitude", os.path.join(ROOT, "tests", "cases", "amplitude_garbled.txt"))
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("=", result.stdout)
        self.assertIn("not a number", result.stderr)

    def test_missing_amplitude_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            result = run("amplitude", "amplitude.txt", environment=environment)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("=", result.stdout)
        self.assertIn("no such file", result.stderr)

    def test_step_record_in_line_mode_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "step.txt")
            write(sample(step_signals(), 8), STEP, path)
            result = run("line", path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
            result = run("frontend", os.path.join(folder, "absent.txt"), environment=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)
        self.assertIn("no such file", result.stderr)

    def test_unknown_bench(self):
        result = run("rectifier", "frontend.txt")
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")


class MeanOver(unittest.TestCase):
    """The time-weighted mean reads only the intervals inside its window, cut where the window cuts."""

    # a ramp from 0 V at 0 to 4 V at 4 s, sampled unevenly, then flat at 4 V to 10 s
    TIME = [0.0, 0.5, 2.0, 3.0, 4.0, 10.0]
    VALUES = [0.0, 0.5, 2.0, 3.0, 4.0, 4.0]

    def mean(self, start, stop):
        return rail_figures.mean_over(self.TIME, self.VALUES, start, stop)

    def test_window_cut_inside_intervals(self):
        self.assertAlmostEqual(self.mean(1.0, 2.5), 1.75, places=12)

    def test_window_on_sample_times(self):
        self.assertAlmostEqual(self.mean(2.0, 3.0), 2.5, places=12)

    def test_window_across_the_kink(self):
        # 3 to 4 s averages 3.5 V, 4 to 7 s is 4 V: (3.5 + 12) / 4
        self.assertAlmostEqual(self.mean(3.0, 7.0), 3.875, places=12)

    def test_window_inside_one_interval(self):
        self.assertAlmostEqual(self.mean(2.2, 2.4), 2.3, places=12)

    def test_window_to_the_end(self):
        self.assertAlmostEqual(self.mean(8.0, 10.0), 4.0, places=12)

    def test_window_from_the_start(self):
        self.assertAlmostEqual(self.mean(0.0, 4.0), 2.0, places=12)


if __name__ == "__main__":
    unittest.main()
