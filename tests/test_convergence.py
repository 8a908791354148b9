import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import convergence  # noqa: E402

POINT = "tt iload=2m vdd=2.5"
GAP_POINT = "tt gap_start=16u iload=2m vdd=2.5"
LIMITS = convergence.limits_of(convergence.load_specs("tests/cases/convergence_limits.txt"))


def read(case):
    with open(os.path.join(CASES, case)) as stream:
        return stream.read()


def runs(case, bench="frontend"):
    return convergence.parse_runs(read(case), bench, ignore=("max_step",))


def known(**changes):
    results = {variant: runs(f"convergence_known_{variant}.txt") for variant in convergence.VARIANTS}
    results.update(changes)
    rows, failures = convergence.compare("frontend", results, LIMITS)
    return {(row["point"], row["figure"]): row for row in rows}, failures


# PARSING
class Parsing(unittest.TestCase):
    def test_points_and_figures(self):
        found = runs("convergence_known_chosen.txt")
        self.assertEqual(sorted(found), [GAP_POINT, POINT])
        self.assertEqual(found[POINT]["rail_v"], (1.1974, 1.1974))
        self.assertEqual(list(found[GAP_POINT]), ["rail_v", "gap_rst_max_v"])

    def test_half_step_points_match(self):
        self.assertEqual(sorted(runs("convergence_known_half_step.txt")), [GAP_POINT, POINT])

    def test_range_is_least_and_greatest(self):
        found = runs("convergence_range_chosen.txt", "limiter_loop")
        self.assertEqual(found["tt"]["pm_deg"], (73.45, 87.27))

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(convergence.ConvergenceError, "rail_v: '1.19x4' is not a number"):
            runs("convergence_garbled.txt")

    def test_no_run_line_fails(self):
        with self.assertRaisesRegex(convergence.ConvergenceError, "no run line"):
            runs("convergence_no_run_line.txt")

    def test_unmeasured_value_fails(self):
        with self.assertRaisesRegex(convergence.ConvergenceError, "not a number"):
            convergence.parse_runs("clamp tt vdd=4.0: vrect_max_v=none, vrect_end_v=2.7914\n", "clamp")

    def test_failed_run_fails(self):
        with self.assertRaisesRegex(convergence.ConvergenceError, "no figure"):
            convergence.parse_runs("clamp tt vdd=4.0: ngspice stopped; see build/run.log\n", "clamp")

    def test_rows_not_met(self):
        self.assertEqual(convergence.failed_rows(read("convergence_known_chosen.txt")), ["carrier_gap_reset"])


# MARGIN
class Margin(unittest.TestCase):
    def test_nearer_limit_in_both_orders(self):
        value = (1.1974, 1.1974)
        for limits in ([("min", 1.164), ("max", 1.236)], [("max", 1.236), ("min", 1.164)]):
            self.assertEqual(convergence.margin(value, limits), 1.1974 - 1.164)

    def test_two_rows_in_both_orders(self):
        early = {"name": "early", "figure": "frontend.t_rail_us", "max": 12}
        late = {"name": "late", "figure": "frontend.t_rail_us", "max": 20}
        for specs in ([early, late], [late, early]):
            limits = convergence.limits_of(specs)["frontend.t_rail_us"]
            self.assertEqual(convergence.margin((8.0, 8.0), limits), 4.0)

    def test_limits_from_the_included_file(self):
        self.assertEqual(LIMITS["frontend.rail_v"], [("min", 1.164), ("max", 1.236)])
        self.assertEqual(LIMITS["frontend.t_rail_us"], [("max", 20.0), ("max", 12.0)])

    def test_no_limit(self):
        self.assertIsNone(convergence.margin((950.25, 950.25), LIMITS.get("frontend.vrect_ripple_mv")))


# VERDICT
class KnownAnswer(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.rows, cls.failures = known()

    def test_pass(self):
        row = self.rows[POINT, "t_rail_us"]
        self.assertEqual((row["margin"], row["ratio"], row["verdict"]), (4.0, 0.0625, "pass"))

    def test_nearer_limit(self):
        row = self.rows[POINT, "rail_v"]
        self.assertEqual(row["margin"], 1.1974 - 1.164)
        self.assertEqual(row["ratio"], (1.1979 - 1.1974) / (1.1974 - 1.164))
        self.assertEqual(row["verdict"], "pass")

    def test_change_over_margin(self):
        row = self.rows[POINT, "vrect_max_v"]
        self.assertEqual((row["margin"], row["change"], row["ratio"], row["verdict"]), (0.5, 0.0625, 0.125, "fail"))

    def test_exactly_a_tenth_fails(self):
        row = self.rows[POINT, "rail_dev_pct"]
        self.assertEqual((row["margin"], row["ratio"], row["verdict"]), (2.5, 0.1, "fail"))

    def test_no_limit_keeps_its_change(self):
        row = self.rows[POINT, "vrect_ripple_mv"]
        self.assertEqual((row["margin"], row["change"], row["verdict"]), (None, 1.0, "no limit"))

    def test_limit_missed(self):
        row = self.rows[GAP_POINT, "gap_rst_max_v"]
        self.assertEqual(row["verdict"], "limit missed")
        self.assertLess(row["margin"], 0)

    def test_failures(self):
        self.assertEqual(self.failures, [
            f"frontend {GAP_POINT}: gap_rst_max_v limit missed",
            f"frontend {POINT}: rail_dev_pct fail",
            f"frontend {POINT}: vrect_max_v fail",
        ])

    def test_record(self):
        text = convergence.record(list(self.rows.values()), self.failures, {"frontend": ("2n", "1n")}, "abc1234",
                                  "schematic with the extracted rectifier and limiter")
        lines = text.splitlines()
        self.assertIn("at commit abc1234", lines[3])
        self.assertIn("schematic with the extracted rectifier and limiter", lines[4])
        self.assertIn("1n for 2n", text)
        self.assertIn("Failures", lines)
        self.assertEqual(sum(line.startswith("frontend ") for line in lines), 7)


class MissingPoint(unittest.TestCase):
    def test_fails(self):
        rows, failures = known(tight=runs("convergence_missing_point_tight.txt"))
        self.assertIn(f"frontend {GAP_POINT}: missing from the tight run", failures)
        self.assertEqual(rows[GAP_POINT, "rail_v"]["verdict"], "no value")

    def test_missing_figure_fails(self):
        tight = runs("convergence_known_tight.txt")
        del tight[POINT]["t_rail_us"]
        rows, failures = known(tight=tight)
        self.assertIn(f"frontend {POINT}: t_rail_us missing from the tight run", failures)
        self.assertEqual(rows[POINT, "t_rail_us"]["verdict"], "no value")

    def test_unreadable_variant_fails(self):
        rows, failures = known(tight={})
        self.assertIn(f"frontend {POINT}: missing from the tight run", failures)
        self.assertTrue(all(row["verdict"] == "no value" for row in rows.values()))


class Range(unittest.TestCase):
    def test_least_and_greatest_compared(self):
        results = {variant: runs(f"convergence_range_{variant}.txt", "limiter_loop") for variant in ("chosen", "tight")}
        rows, failures = convergence.compare("limiter_loop", results, LIMITS)
        row = next(row for row in rows if row["figure"] == "pm_deg")
        self.assertEqual(row["margin"], 73.45 - 45)
        self.assertEqual(row["change"], max(abs(73.46 - 73.45), abs(88.27 - 87.27)))
        self.assertEqual(row["verdict"], "pass")
        self.assertEqual(failures, [])


class Outcome(unittest.TestCase):
    def test_exit_code_is_stated(self):
        runs, failures, notes = convergence.outcome("frontend", "chosen", 1, read("convergence_known_chosen.txt"),
                                                    "", ("max_step",))
        self.assertEqual(sorted(runs), [GAP_POINT, POINT])
        self.assertEqual(failures, ["frontend: signoff sim of the chosen run exited 1 with rows not met "
                                    "(carrier_gap_reset)"])
        self.assertEqual(notes, [])

    def test_unprinted_row_alone_is_a_note(self):
        runs, failures, notes = convergence.outcome("frontend", "chosen", 1, read("convergence_unprinted.txt"), "",
                                                    ("max_step",))
        self.assertEqual(sorted(runs), [GAP_POINT, POINT])
        self.assertEqual(failures, [])
        self.assertEqual(notes, ["frontend: the chosen run printed no figure for quiescent"])

    def test_unprinted_row_beside_a_missed_row(self):
        text = read("convergence_unprinted.txt") + read("convergence_known_chosen.txt")
        _, failures, notes = convergence.outcome("frontend", "chosen", 1, text.replace(
            "frontend tt", "x frontend tt"), "", ("max_step",))
        self.assertEqual(failures[0], "frontend: signoff sim of the chosen run exited 1 with rows not met "
                                      "(carrier_gap_reset)")
        self.assertEqual(notes, ["frontend: the chosen run printed no figure for quiescent"])

    def test_unprinted_row_with_a_crash_still_fails(self):
        _, failures, _ = convergence.outcome("frontend", "chosen", 2, read("convergence_unprinted.txt"),
                                             "Traceback", ("max_step",))
        self.assertEqual(failures, ["frontend: signoff sim of the chosen run exited 2: Traceback"])

    def test_time_out_and_no_output(self):
        runs, failures, notes = convergence.outcome("clamp", "tight", None, "", "timed out after 1 s", ())
        self.assertIsNone(runs)
        self.assertEqual(len(failures), 2)


# VARIANT SETTINGS
class Reltol(unittest.TestCase):
    def test_known_options(self):
        text = read("convergence_options_known.txt")
        changed = convergence.tight_config(text)
        before, after = text.splitlines(), changed.splitlines()
        self.assertEqual([index for index, (old, new) in enumerate(zip(before, after)) if old != new], [7])
        self.assertEqual(after[7], 'options = "method=gear reltol=1e-05 rshunt=1e12 abstol=1e-12"')
        self.assertEqual(len(before), len(after))

    def test_no_reltol_fails(self):
        with self.assertRaisesRegex(convergence.ConvergenceError, "0 reltol settings"):
            convergence.tight_config(read("convergence_options_no_reltol.txt"))

    def test_two_options_lines_fail(self):
        with self.assertRaisesRegex(convergence.ConvergenceError, "2 options lines"):
            convergence.tight_config(read("convergence_options_twice.txt"))


class MaxStep(unittest.TestCase):
    def test_deck_default_and_half(self):
        default = convergence.deck_max_step(read("convergence_deck.txt"))
        self.assertEqual((default, convergence.smaller_step(default)), ("2n", "1n"))

    def test_deck_without_max_step(self):
        self.assertIsNone(convergence.deck_max_step(".control\ntran 0.5n 8.5u 0 0.5n\n.endc\n"))

    def test_unused_max_step_fails(self):
        with self.assertRaisesRegex(convergence.ConvergenceError, "no tran line"):
            convergence.deck_max_step(".param max_step=2n\n.control\ntran 1n 8u\n.endc\n")


if __name__ == "__main__":
    unittest.main()
