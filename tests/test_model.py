import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
MODEL = ["model/bridge_equations.sv", "model/model_parameters.sv", "model/rectifier_model.sv",
         "model/limiter_model.sv", "model/regulator_model.sv", "model/babrect_model.sv"]
BENCH = "tests/model_tb.sv"


def run(command, folder):
    return subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


class ModelTestbench(unittest.TestCase):
    """The model's own testbench in Icarus, on the model as committed and on planted bugs."""

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="model_test_")
        shutil.copytree(os.path.join(ROOT, "model"), os.path.join(self.folder, "model"))
        shutil.copytree(os.path.join(ROOT, "tests"), os.path.join(self.folder, "tests"),
                        ignore=shutil.ignore_patterns("__pycache__"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def simulate(self, *arguments):
        program = os.path.join(self.folder, "model_tb.vvp")
        built = run(["iverilog", "-g2012", "-s", "model_tb", "-o", program] + MODEL + [BENCH], self.folder)
        self.assertEqual(built.returncode, 0, built.stdout)
        return run(["vvp", "-n", program] + list(arguments), self.folder)

    def patch(self, name):
        done = run(["patch", "-p1", "-i", os.path.join(CASES, name)], self.folder)
        self.assertEqual(done.returncode, 0, done.stdout)

    def write_parameters(self, text):
        path = os.path.join(self.folder, "params.txt")
        with open(path, "w") as stream:
            stream.write(text)
        return "+model_params=" + path

    def committed_parameters(self):
        with open(os.path.join(CASES, "model_params.txt")) as stream:
            return stream.read()

    def test_passes(self):
        done = self.simulate("+model_params=" + os.path.join(CASES, "model_params.txt"))
        self.assertEqual(done.returncode, 0, done.stdout)
        self.assertIn("model_tb: PASS", done.stdout)
        self.assertNotIn("FAIL", done.stdout)

    def test_wrong_closure_fails(self):
        self.patch("model_wrong_closure.patch")
        done = self.simulate("+model_params=" + os.path.join(CASES, "model_params.txt"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("FAIL current-fed VRECT", done.stdout)

    def test_non_finite_output_fails(self):
        self.patch("model_nan_rail.patch")
        done = self.simulate("+model_params=" + os.path.join(CASES, "model_params.txt"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("is not finite", done.stdout)

    def test_missing_file_fails(self):
        done = self.simulate("+model_params=" + os.path.join(self.folder, "nothing.txt"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot open parameter file", done.stdout)

    def test_no_file_given_fails(self):
        done = self.simulate()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no parameter file given", done.stdout)

    def test_missing_figure_fails(self):
        text = "".join(line for line in self.committed_parameters().splitlines(True) if not line.startswith("v_clamp"))
        done = self.simulate(self.write_parameters(text))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("v_clamp missing", done.stdout)

    def test_garbled_figure_fails(self):
        text = self.committed_parameters().replace("r_clamp 0.1", "r_clamp 0.1x")
        done = self.simulate(self.write_parameters(text))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("is not a number", done.stdout)

    def test_no_load_ratio_is_used(self):
        # the ideal bridge's pi/4 in place of the file's 0.75 moves every current-fed VRECT by 4.7%
        text = self.committed_parameters().replace("k_open 0.75", "k_open 0.785398")
        done = self.simulate(self.write_parameters(text))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("FAIL current-fed VRECT at 4.0 V open", done.stdout)
        self.assertNotIn("FAIL stiff", done.stdout)

    def test_missing_no_load_ratio_fails(self):
        text = "".join(line for line in self.committed_parameters().splitlines(True) if not line.startswith("k_open"))
        done = self.simulate(self.write_parameters(text))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("k_open missing", done.stdout)

    def test_garbled_no_load_ratio_fails(self):
        text = self.committed_parameters().replace("k_open 0.75", "k_open 0,75")
        done = self.simulate(self.write_parameters(text))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("is not a number", done.stdout)

    def test_no_load_ratio_out_of_range_fails(self):
        text = self.committed_parameters().replace("k_open 0.75", "k_open 1.5")
        done = self.simulate(self.write_parameters(text))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("lies outside 0 to 1", done.stdout)

    def test_falling_table_fails(self):
        text = self.committed_parameters().replace("r_n_on 3.5 8", "r_n_on 0.5 8")
        done = self.simulate(self.write_parameters(text))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("does not rise", done.stdout)


class ModelLint(unittest.TestCase):
    def test_verilator_has_no_warning(self):
        for top, bench in (("model_tb", BENCH), ("model_points", "benches/model_points.sv")):
            done = run(["verilator", "--lint-only", "-Wall", "--timing", "--top-module", top] + MODEL + [bench], ROOT)
            self.assertEqual(done.returncode, 0, done.stdout)
        done = run(["verilator", "--lint-only", "-Wall", "--timing", "--top-module", "published_case"]
                   + MODEL[:3] + ["benches/published_case.sv"], ROOT)
        self.assertEqual(done.returncode, 0, done.stdout)


if __name__ == "__main__":
    unittest.main()
