import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def grid(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + step * k for k in range(count + 1)]


class Resistances(unittest.TestCase):
    # linear-region MOS at 50 mV: I = k VDS (VG - VT - VDS/2), with a weak tail below threshold
    K = 0.02
    VT = 0.65

    def current(self, gate):
        strong = self.K * 0.05 * (gate - self.VT - 0.025)
        return max(strong, 0.0) + 1e-9

    def test_on_resistance_known(self):
        drive = grid(0.0, 3.5, 0.025)
        table = model_bench.on_resistance(drive, [self.current(v) for v in drive], [1.0, 2.0, 3.0])
        for volts, ohms in table:
            self.assertAlmostEqual(ohms, 0.05 / self.current(volts), delta=0.01 * ohms)
        # 2 V of drive: 1 / (0.02 (2 - 0.675)) = 37.7 Ohm
        self.assertAlmostEqual(table[1][1], 37.74, delta=0.1)

    def test_on_resistance_swapped_sign_fails(self):
        drive = grid(0.0, 3.5, 0.025)
        with self.assertRaises(BenchError):
            model_bench.on_resistance(drive, [-self.current(v) for v in drive], [1.0, 2.0])

    def test_on_resistance_outside_sweep_fails(self):
        drive = grid(0.0, 3.5, 0.025)
        with self.assertRaises(BenchError):
            model_bench.on_resistance(drive, [self.current(v) for v in drive], [4.0])

    def test_off_resistance_known(self):
        volts = grid(0.0, 3.5, 0.025)
        table = model_bench.off_resistance(volts, [v / 2e9 + 1e-15 for v in volts], [1.0, 3.0])
        self.assertAlmostEqual(table[0][1] / 2e9, 1.0, places=3)
        self.assertAlmostEqual(table[1][1] / 2e9, 1.0, places=3)

    def test_threshold_known(self):
        drive = grid(0.0, 3.5, 0.025)
        self.assertAlmostEqual(model_bench.threshold(drive, [self.current(v) for v in drive]), self.VT, delta=0.002)

    def test_threshold_swapped_sign_fails(self):
        drive = grid(0.0, 3.5, 0.025)
        with self.assertRaises(BenchError):
            model_bench.threshold(drive, [-self.current(v) for v in drive])


class Clamp(unittest.TestCase):
    def test_line_known(self):
        # 2.78 V and 0.2 Ohm above 1 mA, a steep knee below
        current = grid(0.0, 0.04, 0.0005)
        volts = [2.78 + 0.2 * i if i >= 1e-3 else 2.70 + 80.2 * i for i in current]
        level, slope = model_bench.clamp_line(volts, current)
        self.assertAlmostEqual(level, 2.78, delta=1e-4)
        self.assertAlmostEqual(slope, 0.2, delta=1e-4)

    def test_falling_clamp_fails(self):
        current = grid(0.0, 0.04, 0.0005)
        with self.assertRaises(BenchError):
            model_bench.clamp_line([2.9 - 0.2 * i for i in current], current)

    def test_clamp_never_reached_fails(self):
        current = grid(0.0, 0.01, 0.0005)
        with self.assertRaises(BenchError):
            model_bench.clamp_line([2.78 + 0.2 * i for i in current], current)


class Dropout(unittest.TestCase):
    def test_known(self):
        # vrect falls 25 mV/us from 2.5 V at 40 us; vout 1.2 V until vrect - 0.2 V is lower
        time = [1e-6 * t for t in grid(0.0, 88.0, 0.1)]
        vrect = [2.5 if t < 40e-6 else 2.5 - 0.025e6 * (t - 40e-6) for t in time]
        vout = [min(1.2, v - 0.2) for v in vrect]
        self.assertAlmostEqual(model_bench.dropout(time, vrect, vout, 1.2, 40e-6), 0.2, delta=1e-3)

    def test_rail_never_falls_fails(self):
        time = [1e-6 * t for t in grid(0.0, 88.0, 0.1)]
        with self.assertRaises(BenchError):
            model_bench.dropout(time, [2.5] * len(time), [1.2] * len(time), 1.2, 40e-6)


class NoLoadRatio(unittest.TestCase):
    # efficiency_known.txt: vrect 1.8 V with ripple at twice the carrier over 20 whole cycles
    CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

    def case(self, name):
        return os.path.join(self.CASES, name)

    def test_known(self):
        self.assertAlmostEqual(model_bench.no_load_ratio(self.case("efficiency_known.txt"), 2.4), 0.75, delta=1e-4)

    def test_garbled_record_fails(self):
        with self.assertRaisesRegex(BenchError, "cannot parse"):
            model_bench.no_load_ratio(self.case("efficiency_garbled.txt"), 2.4)

    def test_missing_record_fails(self):
        with self.assertRaisesRegex(BenchError, "cannot read"):
            model_bench.no_load_ratio(self.case("efficiency_absent.txt"), 2.4)

    def test_unsettled_record_fails(self):
        with self.assertRaisesRegex(BenchError, "not settled"):
            model_bench.no_load_ratio(self.case("efficiency_rising.txt"), 2.4)

    def test_ratio_out_of_range_fails(self):
        # 1.8 V from 1.8 V is a peak detector, 1.8 V from 4.0 V a broken bridge
        for amplitude in (1.8, 4.0):
            with self.assertRaisesRegex(BenchError, "lies outside"):
                model_bench.no_load_ratio(self.case("efficiency_known.txt"), amplitude)


class Agreement(unittest.TestCase):
    def test_worst_in_both_orders(self):
        transistors = {"a": {"vrect_v": 2.0}, "b": {"vrect_v": 1.0}}
        for first, second in ((2.08, 0.97), (1.94, 1.05)):
            model = {"a": {"vrect_v": first}, "b": {"vrect_v": second}}
            errors, worst = model_bench.agreement(model, transistors)
            self.assertAlmostEqual(errors["a"], 50 * (first - 2.0), places=6)
            self.assertAlmostEqual(worst, max(abs(errors["a"]), abs(errors["b"])), places=6)
        # 4% high at a, 3% low at b, then 3% high at a, 5% low at b
        self.assertAlmostEqual(model_bench.agreement({"a": {"vrect_v": 2.08}, "b": {"vrect_v": 0.97}},
                                                     transistors)[1], 4.0, places=6)
        self.assertAlmostEqual(model_bench.agreement({"a": {"vrect_v": 2.06}, "b": {"vrect_v": 0.95}},
                                                     transistors)[1], 5.0, places=6)

    def test_missing_point_fails(self):
        with self.assertRaises(BenchError):
            model_bench.agreement({"a": {"vrect_v": 1.0}}, {"a": {"vrect_v": 1.0}, "b": {"vrect_v": 1.0}})


class Files(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_table_known(self):
        path = self.write(" v-sweep i_n_on\n 0 1e-9\n 0.5 2e-3\n 1 4e-3\n")
        self.assertEqual(model_bench.read_table(path, ["i_n_on"])["i_n_on"], [1e-9, 2e-3, 4e-3])

    def test_table_garbled_fails(self):
        path = self.write(" v-sweep i_n_on\n 0 1e-9\n 0.5 2e-3x\n 1 4e-3\n")
        with self.assertRaises(BenchError):
            model_bench.read_table(path, ["i_n_on"])

    def test_table_missing_column_fails(self):
        path = self.write(" v-sweep i_p_on\n 0 1e-9\n 0.5 2e-3\n 1 4e-3\n")
        with self.assertRaises(BenchError):
            model_bench.read_table(path, ["i_n_on"])

    def test_table_missing_file_fails(self):
        with self.assertRaises(BenchError):
            model_bench.read_table("/nonexistent/model_bridge.txt", ["i_n_on"])

    def test_printed_value(self):
        self.assertAlmostEqual(model_bench.printed("v_rail = 1.1995\nother = 3\n", "v_rail"), 1.1995)
        with self.assertRaises(BenchError):
            model_bench.printed("other = 3\n", "v_rail")
        with self.assertRaises(BenchError):
            model_bench.printed("v_rail = nan\n", "v_rail")

    def test_assemble(self):
        header = self.write("* tt\n.temp 27\n.param vdd=3.0\n.param vref=0.6\n")
        netlist = self.write(".subckt bias vrect vss\n.ends\n")
        deck = self.write("Title line\n.include cells/bias.spice\n.include benches/coil.inc\n"
                          ".param rload=1k iextra=0\nR1 a 0 {rload}\n")
        text = model_bench.assemble(os.path.relpath(deck, model_bench.ROOT), header, netlist, 2.5, {"rload": 330.0})
        lines = text.splitlines()
        self.assertEqual(lines[0], "Title line")
        self.assertIn(".param vdd=2.5", lines)
        self.assertNotIn(".param vdd=3.0", lines)
        self.assertIn(".param rload=330.0 iextra=0", lines)
        self.assertFalse(any("cells/bias.spice" in line for line in lines))
        self.assertIn(f".include {os.path.join(model_bench.ROOT, 'benches/coil.inc')}", lines)
        with self.assertRaises(BenchError):
            model_bench.assemble(os.path.relpath(deck, model_bench.ROOT), header, netlist, 2.5, {"iload": "2m"})


if __name__ == "__main__":
    unittest.main()
