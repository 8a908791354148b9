import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import layout_rules  # noqa: E402


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


class Drawing:
    """A small layout with one top cell, written to a temporary GDS."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def add(self, layer, left, bottom, right, top):
        box(self.top, self.layout, layer, left, bottom, right, top)
        return self

    def tie(self, x, y):
        self.add(layout_rules.ACTIV, x, y, x + 1, y + 1)
        return self.add(layout_rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)

    def nplus(self, x, y):
        return self.add(layout_rules.ACTIV, x, y, x + 2, y + 2)

    def write(self, folder, name="cell.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def measure(drawing):
    with tempfile.TemporaryDirectory() as folder:
        layout, top = layout_rules.load(drawing.write(folder))
        return layout_rules.tie_violations(layout, top), layout_rules.spacing_violations(layout, top)


M1 = layout_rules.METALS["Metal1"]
M2 = layout_rules.METALS["Metal2"]
TM2 = layout_rules.METALS["TopMetal2"]


class TieDistance(unittest.TestCase):
    def test_clean_within_reach(self):
        # far corner of the N+ square at 19.5 um (diagonal 13.79 um in x and y)
        drawing = Drawing().tie(0, 0).nplus(1 + 11.79, 1 + 11.79)
        ties, spaces = measure(drawing)
        self.assertEqual(ties, [])
        self.assertEqual(spaces, [])

    def test_far_corner_beyond_reach(self):
        # the near edge is 19 um from the tie, the far edge 21 um: the last micron breaks the rule
        drawing = Drawing().tie(0, 0).nplus(1 + 19, 0)
        ties, _ = measure(drawing)
        self.assertEqual(len(ties), 1)
        self.assertAlmostEqual(ties[0].left, 21.0, delta=0.05)
        self.assertAlmostEqual(ties[0].right, 22.0, delta=0.001)

    def test_well_hides_nplus(self):
        # N+ inside an n-well is a well tie, not substrate N+
        drawing = Drawing().tie(0, 0).nplus(40, 0).add(layout_rules.NWELL, 39, -1, 43, 3)
        ties, _ = measure(drawing)
        self.assertEqual(ties, [])

    def test_tie_in_well_does_not_count(self):
        drawing = Drawing().tie(0, 0).nplus(40, 0).add(layout_rules.NWELL, -1, -1, 2, 2)
        ties, _ = measure(drawing)
        self.assertEqual(len(ties), 1)

    def test_no_tie_at_all(self):
        ties, _ = measure(Drawing().nplus(0, 0))
        self.assertEqual(len(ties), 1)


class WideMetalSpacing(unittest.TestCase):
    def test_clean_spacing(self):
        drawing = (Drawing().add(M1, 0, 0, 1.0, 5).add(M1, 1.25, 0, 1.45, 5)
                   .add(M2, 0, 0, 1.0, 5).add(M2, 1.25, 0, 1.45, 5))
        _, spaces = measure(drawing)
        self.assertEqual(spaces, [])

    def test_metal1_close_to_wide_line(self):
        drawing = Drawing().add(M1, 0, 0, 1.0, 5).add(M1, 1.2, 0, 1.4, 5)
        _, spaces = measure(drawing)
        self.assertEqual({entry[0] for entry in spaces}, {"Metal1"})
        self.assertAlmostEqual(min(entry[2] for entry in spaces), 0.2, places=3)

    def test_wide_line_on_either_side(self):
        # the same 0.2 um gap with the wide line drawn second, right of the narrow one
        drawing = Drawing().add(M1, 0, 0, 0.2, 5).add(M1, 0.4, 0, 1.4, 5)
        _, spaces = measure(drawing)
        self.assertAlmostEqual(min(entry[2] for entry in spaces), 0.2, places=3)

    def test_short_run_is_clean(self):
        drawing = Drawing().add(M1, 0, 0, 1.0, 5).add(M1, 1.2, 0, 1.4, 0.9)
        _, spaces = measure(drawing)
        self.assertEqual(spaces, [])

    def test_line_of_exactly_the_width_is_not_wide(self):
        drawing = Drawing().add(M1, 0, 0, 0.3, 5).add(M1, 0.5, 0, 0.8, 5)
        _, spaces = measure(drawing)
        self.assertEqual(spaces, [])

    def test_metal2_rule_is_wider(self):
        # 0.23 um passes Metal1's 0.22 um and breaks Metal2's 0.24 um
        drawing = (Drawing().add(M1, 0, 0, 1.0, 5).add(M1, 1.23, 0, 1.43, 5)
                   .add(M2, 0, 0, 1.0, 5).add(M2, 1.23, 0, 1.43, 5))
        _, spaces = measure(drawing)
        self.assertEqual({entry[0] for entry in spaces}, {"Metal2"})
        self.assertAlmostEqual(spaces[0][2], 0.23, places=3)

    def test_very_wide_line(self):
        drawing = Drawing().add(M1, 0, 0, 12, 12).add(M1, 12.5, 0, 12.8, 12)
        _, spaces = measure(drawing)
        rules = {entry[1] for entry in spaces}
        self.assertEqual(rules, {0.6})
        self.assertAlmostEqual(spaces[0][2], 0.5, places=3)

    def test_top_metal2_long_run(self):
        drawing = Drawing().add(TM2, 0, 0, 6, 60).add(TM2, 10.5, 0, 13, 60)
        _, spaces = measure(drawing)
        self.assertEqual(len(spaces), 1)
        self.assertAlmostEqual(spaces[0][2], 4.5, places=3)

    def test_top_metal2_short_run_is_clean(self):
        drawing = Drawing().add(TM2, 0, 0, 6, 40).add(TM2, 10.5, 0, 13, 40)
        _, spaces = measure(drawing)
        self.assertEqual(spaces, [])


class Inputs(unittest.TestCase):
    def test_missing_file_fails(self):
        self.assertEqual(layout_rules.main(["/nonexistent/cell.gds"]), 1)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cell.gds")
            with open(path, "w") as handle:
                handle.write("not a layout\n")
            self.assertEqual(layout_rules.main([path]), 1)

    def test_no_argument_fails(self):
        self.assertNotEqual(layout_rules.main([]), 0)

    def test_violation_fails_and_clean_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            clean = Drawing().tie(0, 0).nplus(5, 0).write(folder, "clean.gds")
            broken = Drawing().tie(0, 0).nplus(30, 0).write(folder, "broken.gds")
            self.assertEqual(layout_rules.main([clean]), 0)
            self.assertEqual(layout_rules.main([broken]), 1)
            self.assertEqual(layout_rules.main([clean, broken]), 1)


if __name__ == "__main__":
    unittest.main()
