# Tests of the encoder flow figures

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "encoder_flow_figures.py")
CASES = os.path.join(ROOT, "tests", "cases", "encoder_flow")


def case(name):
    return os.path.join(CASES, name)


def run_figures(timing="timing_routed.rpt", report="drc_clean.rpt", metrics="route_clean.json"):
    result = subprocess.run([sys.executable, SCRIPT, case(timing), case(report), case(metrics)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stdout, result.stderr


class KnownAnswers(unittest.TestCase):
    def check_figures(self, setup, hold, violations, **files):
        print(f"  {files or 'routed run'}", flush=True)
        code, figures, output, errors = run_figures(**files)
        self.assertEqual(code, 0, errors)
        self.assertEqual(list(figures), ["setup_slack_ns", "hold_slack_ns", "route_violations"])
        self.assertEqual(output.splitlines()[-3:], [f"setup_slack_ns = {setup:.4f}",
                                                    f"hold_slack_ns = {hold:.4f}",
                                                    f"route_violations = {violations}"])

    def test_routed_run(self):
        self.check_figures(0.6505, 0.4279, 0)

    def test_fast_corner_listed_first(self):
        self.check_figures(0.6505, 0.4279, 0, timing="timing_fast_first.rpt")

    def test_hold_worst_at_slow_corner(self):
        self.check_figures(0.6505, 0.2131, 0, timing="timing_slow_hold_worst.rpt")

    def test_negative_setup_slack(self):
        self.check_figures(-0.8877, 0.4279, 0, timing="timing_violated.rpt")

    def test_recovery_check_worst(self):
        self.check_figures(0.2989, 0.4279, 0, timing="timing_recovery_worst.rpt")

    def test_three_violations(self):
        self.check_figures(0.6505, 0.4279, 3, report="drc_three.rpt", metrics="route_three.json")


class BadReports(unittest.TestCase):
    def check_fails(self, reason, **files):
        print(f"  {files}", flush=True)
        code, figures, _, errors = run_figures(**files)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn(reason, errors)

    def test_one_corner(self):
        self.check_fails("at the fast corner", timing="timing_one_corner.rpt")

    def test_empty_timing(self):
        self.check_fails("no max_delay/setup paths", timing="timing_empty.rpt")

    def test_no_paths(self):
        self.check_fails("cannot parse", timing="timing_no_paths.rpt")

    def test_unknown_corner(self):
        self.check_fails("unknown corner typical", timing="timing_unknown_corner.rpt")

    def test_corner_twice(self):
        self.check_fails("appears twice", timing="timing_corner_twice.rpt")

    def test_garbled_slack(self):
        self.check_fails("cannot parse", timing="timing_garbled.rpt")

    def test_swapped_sign(self):
        self.check_fails("does not follow", timing="timing_swapped_sign.rpt")

    def test_status_against_sign(self):
        self.check_fails("is marked MET", timing="timing_wrong_status.rpt")

    def test_truncated_timing(self):
        self.check_fails("lists no path", timing="timing_truncated.rpt")

    def test_counts_disagree(self):
        self.check_fails("counts 2 violations", report="drc_three.rpt", metrics="route_two.json")

    def test_violations_not_listed(self):
        self.check_fails("counts 3 violations", metrics="route_three.json")

    def test_router_report_without_violations(self):
        self.check_fails("holds text but no violation", report="drc_failed.rpt")

    def test_metrics_without_count(self):
        self.check_fails("no count", metrics="route_no_count.json")

    def test_count_as_text(self):
        self.check_fails("no count", report="drc_three.rpt", metrics="route_text_count.json")

    def test_garbled_metrics(self):
        self.check_fails("not JSON", metrics="route_garbled.json")

    def test_missing_files(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = os.path.join(folder, "absent")
            self.check_fails("cannot read", timing=missing)
            self.check_fails("cannot read", report=missing)
            self.check_fails("cannot read", metrics=missing)


if __name__ == "__main__":
    unittest.main(verbosity=2)
