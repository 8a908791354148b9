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


if __name__ == "__main__":
    unittest.main()
