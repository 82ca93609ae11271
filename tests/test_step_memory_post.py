# Tests of the step memory measurement

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "step_memory_post.py")
CASES = os.path.join(ROOT, "tests", "cases", "step_memory")
KNOWN_STEPS = [(-0.20, -0.05), (0.35, 0.10), (-0.10, 0.02), (0.15, 0.30)]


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
    def check_case(self, name, steps, worst_from, worst_to):
        print(f"  {name}", flush=True)
        code, figures, errors = run_post(case(name))
        self.assertEqual(code, 0, errors)
        for number, (memory, held) in enumerate(steps, start=1):
            self.assertAlmostEqual(figures[f"step{number}_memory_lsb"], memory, delta=0.002)
            self.assertAlmostEqual(figures[f"step{number}_held_lsb"], held, delta=0.002)
        worst = max(steps, key=lambda step: abs(step[0]))
        self.assertAlmostEqual(figures["memory_lsb"], abs(worst[0]), delta=0.002)
        self.assertAlmostEqual(figures["held_error_lsb"], max(abs(step[1]) for step in steps), delta=0.002)
        self.assertAlmostEqual(figures["worst_step_held_lsb"], worst[1], delta=0.002)
        self.assertEqual(figures["worst_step_from_lsb"], worst_from)
        self.assertEqual(figures["worst_step_to_lsb"], worst_to)
        return figures

    def test_known_answer(self):
        figures = self.check_case("known", KNOWN_STEPS, 63.5, 9.3)
        self.assertAlmostEqual(figures["target1_slope_ua_per_lsb"], 1.0, delta=0.001)
        self.assertAlmostEqual(figures["target2_slope_ua_per_lsb"], -2.0, delta=0.002)
        self.assertAlmostEqual(figures["slope_min_ua_per_lsb"], 1.0, delta=0.001)
        self.assertAlmostEqual(figures["settled_drift_lsb"], 0.0, delta=0.001)

    def test_slope_sample_two_lsb_away(self):
        figures = self.check_case("wide_slope_span", KNOWN_STEPS, 63.5, 9.3)
        self.assertAlmostEqual(figures["target2_slope_ua_per_lsb"], -2.0, delta=0.002)

    def test_swapped_output_polarity(self):
        figures = self.check_case("swapped_polarity", KNOWN_STEPS, 63.5, 9.3)
        self.assertAlmostEqual(figures["target1_slope_ua_per_lsb"], -1.0, delta=0.001)

    def test_worst_first(self):
        steps = [(-0.60, -0.40)] + KNOWN_STEPS[1:]
        self.check_case("worst_first", steps, 0.5, 9.3)

    def test_worst_last(self):
        steps = KNOWN_STEPS[:3] + [(0.55, 0.45)]
        self.check_case("worst_last", steps, 63.5, 22.6)

    def test_repeated_time_point(self):
        self.check_case("repeated_time", KNOWN_STEPS, 63.5, 9.3)

    def test_run_folder_from_environment(self):
        print("  run folder from SIGNOFF_DIR", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            for name in ("step_memory.txt", "step_memory_setup.txt"):
                shutil.copy(os.path.join(case("known"), name), folder)
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            code, figures, errors = run_post(environment=environment)
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["memory_lsb"], 0.35, delta=0.002)


class BadInputs(unittest.TestCase):
    def check_fails(self, folder, reason):
        print(f"  {os.path.basename(folder)}", flush=True)
        code, figures, errors = run_post(folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn(reason, errors)

    def test_missing_waveform(self):
        self.check_fails(case("missing_wave"), "cannot read")

    def test_missing_schedule(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(case("known"), "step_memory.txt"), folder)
            self.check_fails(folder, "cannot read")

    def test_garbled_row(self):
        self.check_fails(case("garbled_row"), "not numeric")

    def test_missing_column(self):
        self.check_fails(case("missing_column"), "no column d7")

    def test_time_backwards(self):
        self.check_fails(case("time_backwards"), "time runs backwards")

    def test_schedule_off_by_one_edge(self):
        self.check_fails(case("schedule_shifted"), "held value sits at")

    def test_record_ends_early(self):
        self.check_fails(case("short_record"), "no falling clock edge")

    def test_flat_differential(self):
        self.check_fails(case("flat_differential"), "slope of d9")

    def test_garbled_schedule(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(case("known"), "step_memory.txt"), folder)
            with open(os.path.join(case("known"), "step_memory_setup.txt")) as stream:
                text = stream.read().replace("settled 10 9.3", "settled ten 9.3")
            with open(os.path.join(folder, "step_memory_setup.txt"), "w") as stream:
                stream.write(text)
            self.check_fails(folder, "is not a number")


if __name__ == "__main__":
    unittest.main(verbosity=2)
