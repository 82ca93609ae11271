# Tests of the simulator CPU time figure
import os
import subprocess
import sys
import time
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "cpu_time.py")
CASES = os.path.join(ROOT, "tests", "cases", "cpu_time")


def run(*arguments):
    print(f"  cpu_time {' '.join(arguments)}", file=sys.stderr, flush=True)
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def fake(case, pid, *more):
    return run("--proc", os.path.join(CASES, case), "--pid", str(pid), "--ticks", "100", *more)


class KnownTimes(unittest.TestCase):

    def test_nearest_simulator_with_system_time(self):
        # 4500 user and 300 system ticks; the outer simulator above it has 1000
        code, figures, errors = fake("nested", 300)
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["cpu_s"], 48.0, delta=0.005)

    def test_start_at_the_simulator(self):
        code, figures, errors = fake("nested", 50)
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["cpu_s"], 10.0, delta=0.005)

    def test_name_with_spaces_and_parentheses(self):
        code, figures, errors = fake("odd_name", 200, "--name", "a (b) c")
        self.assertEqual(code, 0, errors)
        self.assertAlmostEqual(figures["cpu_s"], 3.0, delta=0.005)

    def test_live_parent(self):
        # Burn CPU in this process, then read it back as the script's parent
        with open("/proc/self/stat") as handle:
            text = handle.read()
        name = text[text.find("(") + 1:text.rfind(")")]
        begin = time.process_time()
        while time.process_time() - begin < 0.5:
            pass
        before = sum(os.times()[:2])
        code, figures, errors = run("--name", name, "--pid", str(os.getpid()))
        after = sum(os.times()[:2])
        self.assertEqual(code, 0, errors)
        self.assertGreaterEqual(figures["cpu_s"], 0.5)
        self.assertLessEqual(figures["cpu_s"], after + 0.02)
        self.assertGreaterEqual(figures["cpu_s"], before - 0.02)


class BadInputs(unittest.TestCase):

    def check_fails(self, case, pid, words):
        code, figures, errors = fake(case, pid)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn(words, errors)

    def test_no_simulator(self):
        self.check_fails("no_simulator", 200, "no process called ngspice")

    def test_garbled_times(self):
        self.check_fails("garbled", 200, "not whole numbers")

    def test_short_stat(self):
        self.check_fails("short", 200, "only 6 fields")

    def test_missing_parent(self):
        self.check_fails("broken_chain", 200, "cannot read")


if __name__ == "__main__":
    unittest.main(verbosity=2)
