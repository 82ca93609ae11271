# Tests of the encoder bench's record reader

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "encoder_sim.py")
CASES = os.path.join(ROOT, "tests", "cases", "encoder_sim")


def case(name):
    return os.path.join(CASES, name)


def run_records(icarus, verilator):
    result = subprocess.run([sys.executable, SCRIPT, "--records", icarus, verilator], capture_output=True,
                            text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


class KnownAnswers(unittest.TestCase):
    def test_clean_runs(self):
        print("  clean records from both simulators", flush=True)
        code, figures, errors = run_records(case("clean.txt"), case("clean.txt"))
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures, {"failures": 0, "reset_unknowns": 0, "verilator_failures": 0})

    def test_failures_under_icarus(self):
        print("  three mismatches and two unknowns under Icarus", flush=True)
        code, figures, errors = run_records(case("failing.txt"), case("clean.txt"))
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures, {"failures": 3, "reset_unknowns": 2, "verilator_failures": 0})

    def test_failures_under_verilator(self):
        print("  three mismatches under Verilator", flush=True)
        code, figures, errors = run_records(case("clean.txt"), case("failing.txt"))
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures, {"failures": 0, "reset_unknowns": 0, "verilator_failures": 3})

    def test_mismatch_lines_are_shown(self):
        print("  mismatch lines printed with the figures", flush=True)
        result = subprocess.run([sys.executable, SCRIPT, "--records", case("failing.txt"), case("clean.txt")],
                                capture_output=True, text=True)
        self.assertIn("mismatch static input 0.835156V expected 4 read 5", result.stdout)
        self.assertIn("unknown reset input model@5.1ns read 0000000x", result.stdout)


class BadRecords(unittest.TestCase):
    def check_refused(self, icarus, verilator, words):
        code, figures, errors = run_records(icarus, verilator)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn(words, errors)

    def test_garbled_line(self):
        print("  garbled line", flush=True)
        self.check_refused(case("garbled.txt"), case("clean.txt"), "unparsed line")

    def test_run_stopped_early(self):
        print("  record without its end line", flush=True)
        self.check_refused(case("clean.txt"), case("truncated.txt"), "no end line")

    def test_text_after_end(self):
        print("  text after the end line", flush=True)
        self.check_refused(case("after_end.txt"), case("clean.txt"), "after the end line")

    def test_missing_section(self):
        print("  missing section", flush=True)
        self.check_refused(case("missing_section.txt"), case("clean.txt"), "no record of section flagged")

    def test_section_without_checks(self):
        print("  section that checked nothing", flush=True)
        self.check_refused(case("empty_section.txt"), case("clean.txt"), "checked nothing")

    def test_counts_disagree(self):
        print("  summary that disagrees with the mismatch lines", flush=True)
        self.check_refused(case("miscounted.txt"), case("clean.txt"), "counts 2 failures")

    def test_runs_checked_different_samples(self):
        print("  runs that checked different numbers of samples", flush=True)
        self.check_refused(case("clean.txt"), case("short_ramp.txt"), "different numbers")

    def test_empty_record(self):
        print("  empty record", flush=True)
        self.check_refused(case("empty.txt"), case("clean.txt"), "is empty")

    def test_missing_record(self):
        print("  missing record", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            self.check_refused(case("clean.txt"), os.path.join(folder, "record.txt"), "no record")

    def test_simulator_missing(self):
        print("  simulator that cannot start", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, PATH=folder)
            result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)
        self.assertIn("iverilog", result.stderr)

    def test_wrong_arguments(self):
        print("  wrong arguments", flush=True)
        result = subprocess.run([sys.executable, SCRIPT, "--records", case("clean.txt")], capture_output=True,
                                text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
