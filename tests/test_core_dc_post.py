# Tests of the core crossing figures
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "core_dc_post.py")
CASES = os.path.join(ROOT, "tests", "cases", "core_dc")


def run(folder):
    print(f"  core_dc_post on {os.path.basename(folder) or folder}", file=sys.stderr, flush=True)
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


class KnownCrossings(unittest.TestCase):
    # Both cases carry the same error pattern with 0.4 LSB and 0.3 LSB placed in opposite orders,
    # and every crossing comes 0.03 LSB late in each direction of the sweep, whose falling half is
    # 1.2 times as steep.

    def check(self, case, factor):
        code, figures, errors = run(os.path.join(CASES, case))
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["crossing_error_max_lsb"], 0.4, delta=0.005)
        self.assertAlmostEqual(figures["correction_factor"], factor, delta=0.01)
        self.assertAlmostEqual(figures["crossing_error_rms_lsb"], 0.1510, delta=0.002)
        self.assertAlmostEqual(figures["systematic_error_max_lsb"], 0.0375, delta=0.002)
        self.assertAlmostEqual(figures["slope_min_ua_per_lsb"], 0.55, delta=0.005)
        self.assertAlmostEqual(figures["output_cm_on_ua"], 15.0, delta=0.01)
        self.assertAlmostEqual(figures["output_cm_off_ua"], 14.0, delta=0.01)
        self.assertAlmostEqual(figures["sweep_hysteresis_max_lsb"], 0.06, delta=0.002)

    def test_worst_late_and_negative(self):
        self.check("worst_late", 2.0)

    def test_worst_early_and_positive(self):
        self.check("worst_early", 1.5)


class BadInputs(unittest.TestCase):

    def check_fails(self, folder, words):
        code, figures, errors = run(folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn(words, errors)

    def test_swapped_outputs(self):
        self.check_fails(os.path.join(CASES, "swapped"), "missing")

    def test_missing_crossing(self):
        self.check_fails(os.path.join(CASES, "missing_crossing"), "crossing 4")

    def test_zero_error(self):
        self.check_fails(os.path.join(CASES, "perfect"), "undefined")

    def test_garbled_number(self):
        self.check_fails(os.path.join(CASES, "garbled"), "not a number")

    def test_short_file(self):
        self.check_fails(os.path.join(CASES, "short"), "short")

    def test_no_falling_half(self):
        self.check_fails(os.path.join(CASES, "one_way"), "falling half has only 1 rows")

    def test_sweep_too_fast(self):
        self.check_fails(os.path.join(CASES, "too_fast"), "too fast")

    def test_missing_file(self):
        self.check_fails(os.path.join(CASES, "no_off_sweep"), "missing")

    def test_empty_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            self.check_fails(folder, "missing")

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("core_dc_avg_on.txt", "core_dc_avg_off.txt"):
                with open(os.path.join(CASES, "worst_late", name)) as source:
                    text = source.read()
                with open(os.path.join(folder, name), "w") as target:
                    target.write(text.replace("i(vo7n)", "i(vo7x)", 1))
            self.check_fails(folder, "no column i(vo7n)")

    def test_missing_sweep_column(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("core_dc_avg_on.txt", "core_dc_avg_off.txt"):
                shutil.copy(os.path.join(CASES, "worst_late", name), folder)
            path = os.path.join(folder, "core_dc_avg_off.txt")
            with open(path) as source:
                text = source.read()
            with open(path, "w") as target:
                target.write(text.replace("v(vins)", "v(vin)", 1))
            self.check_fails(folder, "no column v(vins)")

    def test_falling_half_not_monotonic(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("core_dc_avg_on.txt", "core_dc_avg_off.txt"):
                shutil.copy(os.path.join(CASES, "worst_late", name), folder)
            path = os.path.join(folder, "core_dc_avg_on.txt")
            with open(path) as source:
                lines = source.readlines()
            lines[-30], lines[-31] = lines[-31], lines[-30]
            with open(path, "w") as target:
                target.writelines(lines)
            self.check_fails(folder, "falling half of the sweep is not monotonic")


if __name__ == "__main__":
    unittest.main(verbosity=2)
