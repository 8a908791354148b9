import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import fold_stripes  # noqa: E402

STRIPE = "ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0"


def netlist(*lines):
    return "\n".join(["* cell, extracted by Magic", ".subckt cell a b vss"] + list(lines) + [".ends cell"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return {key: fold_stripes.value(text) for key, _, text in (field.partition("=") for field in fields[6:])
            if key != "pre_layout"}


class Folding(unittest.TestCase):
    def test_three_stripes_one_device(self):
        text, stripes, count = fold_stripes.fold_netlist(netlist(
            f"X0 a b vss vss sg13_hv_nmos {STRIPE}",
            f"X1 a b vss vss sg13_hv_nmos {STRIPE}",
            f"X2 a b vss vss sg13_hv_nmos {STRIPE}"))
        self.assertEqual((stripes, count), (3, 1))
        [fields] = devices(text)
        self.assertEqual(fields[:6], ["X0", "a", "b", "vss", "vss", "sg13_hv_nmos"])
        values = parameters(fields)
        self.assertAlmostEqual(values["w"], 15e-6)
        self.assertAlmostEqual(values["l"], 0.45e-6)
        self.assertEqual(values["ng"], 3)
        self.assertAlmostEqual(values["ad"], 3 * 0.95e-12)
        self.assertAlmostEqual(values["as"], 3 * 1.7e-12)
        self.assertAlmostEqual(values["pd"], 3 * 5.38e-6)
        self.assertAlmostEqual(values["ps"], 3 * 10.68e-6)
        self.assertIn("pre_layout=0", fields)

    def test_swapped_stripe_gives_its_areas_to_the_other_side(self):
        # the second stripe has drain and source the other way round
        text, _, count = fold_stripes.fold_netlist(netlist(
            f"X0 a b vss vss sg13_hv_nmos {STRIPE}",
            f"X1 vss b a vss sg13_hv_nmos {STRIPE}"))
        self.assertEqual(count, 1)
        values = parameters(devices(text)[0])
        self.assertAlmostEqual(values["ad"], 0.95e-12 + 1.7e-12)
        self.assertAlmostEqual(values["as"], 1.7e-12 + 0.95e-12)
        self.assertAlmostEqual(values["pd"], 5.38e-6 + 10.68e-6)

    def test_swapped_stripe_first(self):
        text, _, _ = fold_stripes.fold_netlist(netlist(
            f"X1 vss b a vss sg13_hv_nmos {STRIPE}",
            f"X0 a b vss vss sg13_hv_nmos ad=3p pd=1u as=1p ps=1u w=5u l=0.45u"))
        fields = devices(text)[0]
        self.assertEqual(fields[1:4], ["vss", "b", "a"])
        values = parameters(fields)
        self.assertAlmostEqual(values["ad"], 0.95e-12 + 1e-12)
        self.assertAlmostEqual(values["as"], 1.7e-12 + 3e-12)

    def test_other_nets_or_sizes_stay_apart(self):
        text, stripes, count = fold_stripes.fold_netlist(netlist(
            f"X0 a b vss vss sg13_hv_nmos {STRIPE}",
            f"X1 a a vss vss sg13_hv_nmos {STRIPE}",
            "X2 a b vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=1u",
            "X3 a b vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.45u",
            f"X4 a b vss vss sg13_hv_pmos {STRIPE}"))
        self.assertEqual((stripes, count), (5, 5))

    def test_everything_else_kept_in_place(self):
        source = netlist(
            "C0 a vss 1.5f",
            f"X0 a b vss vss sg13_hv_nmos {STRIPE}",
            "X1 a n1 vss rhigh l=0.232m w=0.5u b=0",
            f"X2 a b vss vss sg13_hv_nmos {STRIPE}",
            "X3 a vss cap_cmim l=9u w=9u",
            "C1 b vss 0.2f")
        text, _, _ = fold_stripes.fold_netlist(source)
        lines = text.splitlines()
        self.assertEqual(lines[0], "* cell, extracted by Magic")
        self.assertEqual([line.split()[0] for line in lines[2:-1]], ["C0", "X0", "X1", "X3", "C1"])
        self.assertIn("C0 a vss 1.5f", lines)
        self.assertIn("X3 a vss cap_cmim l=9u w=9u", lines)

    def test_continuation_lines(self):
        text, stripes, count = fold_stripes.fold_netlist(netlist(
            "X0 a b vss vss sg13_hv_nmos ad=0.95p pd=5.38u",
            "+ as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0",
            f"X1 a b vss vss sg13_hv_nmos {STRIPE}"))
        self.assertEqual((stripes, count), (2, 1))


class Inputs(unittest.TestCase):
    def test_missing_area_fails(self):
        with self.assertRaises(fold_stripes.FoldError):
            fold_stripes.fold_netlist(netlist("X0 a b vss vss sg13_hv_nmos w=5u l=0.45u"))

    def test_garbled_parameter_fails(self):
        with self.assertRaises(fold_stripes.FoldError):
            fold_stripes.fold_netlist(netlist("X0 a b vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=x ps=1u w=5u l=1u"))
        with self.assertRaises(fold_stripes.FoldError):
            fold_stripes.fold_netlist(netlist("X0 a b vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=1u junk"))

    def test_no_subcircuit_or_no_device_fails(self):
        with self.assertRaises(fold_stripes.FoldError):
            fold_stripes.fold_netlist("X0 a b vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=1u\n")
        with self.assertRaises(fold_stripes.FoldError):
            fold_stripes.fold_netlist(netlist("C0 a vss 1f"))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(fold_stripes.main([os.path.join(folder, "none.spice"),
                                                os.path.join(folder, "out.spice")]), 1)

    def test_file_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            source, target = os.path.join(folder, "in.spice"), os.path.join(folder, "out.spice")
            with open(source, "w") as handle:
                handle.write(netlist(f"X0 a b vss vss sg13_hv_nmos {STRIPE}", f"X1 a b vss vss sg13_hv_nmos {STRIPE}"))
            self.assertEqual(fold_stripes.main([source, target]), 0)
            with open(target) as handle:
                self.assertEqual(len(devices(handle.read())), 1)


def resistors(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and " rhigh " in line]


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            name, one, two, size = line.split()
            found[tuple(sorted((one, two)))] = found.get(tuple(sorted((one, two))), 0.0) + fold_stripes.value(size)
    return found


def bars(lengths, first="a", last="b"):
    nodes = [first] + [f"j{index}" for index in range(1, len(lengths))] + [last]
    return [f"X{index} {nodes[index]} {nodes[index + 1]} vss rhigh l={length}u w=0.5u b=0"
            for index, length in enumerate(lengths)]


class ResistorBars(unittest.TestCase):
    def setUp(self):
        self.sections = fold_stripes.SECTIONS

    def tearDown(self):
        fold_stripes.SECTIONS = self.sections

    def test_eight_bars_four_sections(self):
        fold_stripes.SECTIONS = 4
        text, count, sections = fold_stripes.fold_resistors(netlist(*bars([100] * 8)))
        self.assertEqual((count, sections), (8, 4))
        found = resistors(text)
        self.assertEqual(len(found), 4)
        self.assertEqual([fields[5] for fields in found], ["l=200u"] * 4)
        ends = [node for fields in found for node in fields[1:3]]
        self.assertEqual((ends.count("a"), ends.count("b")), (1, 1))
        self.assertEqual(sorted(node for node in set(ends) if node.startswith("j")), ["j2", "j4", "j6"])

    def test_no_more_sections_than_bars(self):
        text, count, sections = fold_stripes.fold_resistors(netlist(*bars([100, 200, 300])))
        self.assertEqual((count, sections), (0, 0))
        self.assertEqual(len(resistors(text)), 3)

    def test_summed_length_in_one_section(self):
        fold_stripes.SECTIONS = 1
        text, count, sections = fold_stripes.fold_resistors(netlist(*bars([100, 300, 50])))
        self.assertEqual((count, sections), (3, 1))
        [fields] = resistors(text)
        self.assertEqual(sorted(fields[1:3]), ["a", "b"])
        self.assertEqual(fields[3:5], ["vss", "rhigh"])
        self.assertAlmostEqual(fold_stripes.value(fields[5].partition("=")[2]), 450e-6)
        self.assertIn("w=0.5u", fields)

    def test_joint_capacitance_goes_to_the_ends_by_resistance(self):
        # the joint j1 lies 100 um from a and 300 um from b, so a gets three quarters
        fold_stripes.SECTIONS = 1
        for lines in (bars([100, 300]), list(reversed(bars([100, 300])))):
            text, _, _ = fold_stripes.fold_resistors(netlist(*lines, "C0 j1 x 4f", "C1 a x 1f"))
            found = capacitors(text)
            self.assertAlmostEqual(found[("a", "x")], 1e-15 + 3e-15)
            self.assertAlmostEqual(found[("b", "x")], 1e-15)
            self.assertNotIn("j1", text)
        # the same joint seen from the other end
        text, _, _ = fold_stripes.fold_resistors(netlist(*bars([300, 100]), "C0 j1 x 4f"))
        found = capacitors(text)
        self.assertAlmostEqual(found[("a", "x")], 1e-15)
        self.assertAlmostEqual(found[("b", "x")], 3e-15)

    def test_capacitance_between_joints(self):
        fold_stripes.SECTIONS = 1
        text, _, _ = fold_stripes.fold_resistors(netlist(*bars([100, 100, 200]), "C0 j1 j2 8f", "C1 j2 vss 2f"))
        found = capacitors(text)
        # j1 at a quarter and j2 at a half: only the parts that land on a and b apart stay
        self.assertAlmostEqual(found[("a", "b")], 8e-15 * (0.75 * 0.5 + 0.25 * 0.5))
        self.assertAlmostEqual(found[("a", "vss")], 1e-15)
        self.assertAlmostEqual(found[("b", "vss")], 1e-15)

    def test_joint_used_elsewhere_is_kept(self):
        fold_stripes.SECTIONS = 1
        lines = bars([100, 100, 100]) + [f"X9 j2 j1 vss vss sg13_hv_nmos {STRIPE}"]
        text, count, sections = fold_stripes.fold_resistors(netlist(*lines))
        self.assertEqual((count, sections), (0, 0))
        self.assertEqual(len(resistors(text)), 3)
        # a port is never a joint
        text, count, _ = fold_stripes.fold_resistors(
            "* cell\n.subckt cell a b j1 vss\n" + "\n".join(bars([100, 100])) + "\n.ends cell\n")
        self.assertEqual(count, 0)

    def test_other_widths_or_models_stay_apart(self):
        lines = bars([100, 100])
        lines[1] = lines[1].replace("w=0.5u", "w=1u")
        text, count, _ = fold_stripes.fold_resistors(netlist(*lines))
        self.assertEqual(count, 0)
        lines = bars([100, 100])
        lines[1] = lines[1].replace("rhigh", "rppd")
        self.assertEqual(fold_stripes.fold_resistors(netlist(*lines))[1], 0)

    def test_garbled_input_fails(self):
        with self.assertRaises(fold_stripes.FoldError):
            fold_stripes.fold_resistors(netlist("X0 a j1 vss rhigh l=100u w=0.5u junk", *bars([100], "j1", "b")))
        with self.assertRaises(fold_stripes.FoldError):
            fold_stripes.fold_resistors(netlist("X0 a j1 vss rhigh w=0.5u", *bars([100], "j1", "b")))
        with self.assertRaises(fold_stripes.FoldError):
            fold_stripes.fold_resistors(netlist(*bars([100, 100]), "C0 j1 x"))
        with self.assertRaises(fold_stripes.FoldError):
            fold_stripes.fold_resistors(netlist(*bars([100, 100]), "C0 j1 x 1q"))


if __name__ == "__main__":
    unittest.main()
