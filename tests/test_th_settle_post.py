# Tests of the track-and-hold settling measurement

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "th_settle_post.py")
CASES = os.path.join(ROOT, "tests", "cases", "th_settle")


def run_post(*arguments, environment=None):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                            env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


def case(name):
    return os.path.join(CASES, name)


class KnownAnswers(unittest.TestCase):
    def check_steps(self, name, taus, resistances):
        print(f"  {name}", flush=True)
        code, figures, errors = run_post(case(name))
        self.assertEqual(code, 0, errors)
        for number, (tau, resistance) in enumerate(zip(taus, resistances), start=1):
            self.assertAlmostEqual(figures[f"step{number}_tau_ns"], tau, delta=0.01 * tau)
            self.assertAlmostEqual(figures[f"step{number}_ron_ohm"], resistance, delta=0.02 * resistance)
        self.assertAlmostEqual(figures["tau_ns"], max(taus), delta=0.01 * max(taus))
        return figures

    def test_each_step_in_both_directions(self):
        self.check_steps("worst_middle.txt", [0.25, 0.35, 0.30], [60.0, 90.0, 75.0])

    def test_worst_first(self):
        self.check_steps("worst_first.txt", [0.45, 0.20, 0.30], [120.0, 40.0, 75.0])

    def test_worst_last(self):
        self.check_steps("worst_last.txt", [0.20, 0.30, 0.45], [40.0, 75.0, 120.0])

    def test_run_folder_from_environment(self):
        print("  run folder from SIGNOFF_DIR", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(case("worst_middle.txt"), os.path.join(folder, "th_settle.txt"))
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            code, figures, errors = run_post(environment=environment)
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["tau_ns"], 0.35, delta=0.0035)


class BadInputs(unittest.TestCase):
    def check_fails(self, path, reason):
        print(f"  {os.path.basename(path)}", flush=True)
        code, figures, errors = run_post(path)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn(reason, errors)

    def test_step_that_never_settles(self):
        self.check_fails(case("never_settles.txt"), "left at its end")

    def test_held_node_on_wrong_side(self):
        self.check_fails(case("inverted.txt"), "overshoots")

    def test_source_without_step(self):
        self.check_fails(case("no_step.txt"), "no step")

    def test_short_file(self):
        self.check_fails(case("short.txt"), "only 8 samples")

    def test_swapped_columns(self):
        self.check_fails(case("wrong_header.txt"), "header")

    def test_garbled_row(self):
        self.check_fails(case("garbled.txt"), "not numeric")

    def test_empty_file(self):
        self.check_fails(case("empty.txt"), "header")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.check_fails(os.path.join(folder, "th_settle.txt"), "cannot read")


if __name__ == "__main__":
    unittest.main(verbosity=2)
