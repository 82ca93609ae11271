# Tests of the settling measurement after a SPEED change

import bisect
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "speed_change_post.py")
CASES = os.path.join(ROOT, "tests", "cases", "speed_change")

VDD = 1.8
NS = 1e-9
HEADER = "time v(clk) v(speed) i(vvdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(under) v(over)"

# Clock timeline of the deck: 20 fast cycles, SPEED falls 3.5 ns after a falling edge, 60 slow
# cycles, SPEED rises 3.5 ns after a falling edge, 100 fast cycles
FAST_EDGES = [5 + 10 * k for k in range(20)]
FALL = 203.5
SLOW_EDGES = [220 + 40 * j for j in range(60)]
RISE = 2603.5
LAST_EDGES = [2605 + 10 * k for k in range(100)]
STOP = 3600.0

# a triangular spike of 2 mA peak and 1 ns base at 2 ns into every cycle
SPIKE_CHARGE = 0.5 * 2e-3 * 1.0


def slow_current(cycle, tau=8.0):
    return 2e-3 * (1 + 0.5 * math.exp(-cycle / tau))


def fast_current(cycle):
    return 6e-3 * (1 - 0.6 * math.exp(-cycle / 10.0))


def write_run(folder, codes, slow_tau=8.0, speed_swapped=False, header=HEADER):
    """Writes a synthetic run. codes[k] is the word of the sample at the k-th clock edge; it
    appears 1 ns after the falling edge that follows edge k + 1. The supply current is constant
    over each cycle apart from the spike."""
    edges = FAST_EDGES + SLOW_EDGES + LAST_EDGES
    periods = [10] * len(FAST_EDGES) + [40] * len(SLOW_EDGES) + [10] * len(LAST_EDGES)
    appears = [edges[k + 1] + periods[k + 1] / 2 + 1 for k in range(len(edges) - 1)]
    bases = [6e-3] * len(FAST_EDGES) + [slow_current(j, slow_tau) for j in range(len(SLOW_EDGES))]
    bases += [fast_current(k) for k in range(len(LAST_EDGES))]

    step = 0.25
    rows = []
    for index in range(int(round(STOP / step)) + 1):
        t = index * step
        cycle = bisect.bisect_right(edges, t) - 1
        clk = VDD if cycle >= 0 and t - edges[cycle] < periods[cycle] / 2 else 0.0
        mode_fast = not FALL <= t < RISE
        if speed_swapped:
            mode_fast = not mode_fast
        speed = VDD if mode_fast else 0.0
        if cycle < 0:
            current = 6e-3
        else:
            current = bases[cycle]
            into = t - edges[cycle]
            if 2 <= into <= 3:
                current += 2e-3 * (1 - abs(into - 2.5) / 0.5)
        shown = bisect.bisect_right(appears, t) - 1
        word = codes[shown] if shown >= 0 else 0
        bits = [(word >> position) & 1 for position in range(6)] + [0, 0]
        values = [clk, speed, -current] + [VDD * bit for bit in bits]
        rows.append(" ".join(f"{value:.9e}" for value in [t * NS] + values))
    with open(os.path.join(folder, "wave.dat"), "w") as handle:
        handle.write(header + "\n" + "\n".join(rows) + "\n")
    shutil.copy(os.path.join(CASES, "setup.txt"), os.path.join(folder, "setup.txt"))


def run_post(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def settling_cycle(currents, final):
    """Index of the first cycle after which every cycle lies within 2 % of final."""
    outside = [index for index, current in enumerate(currents) if abs(current - final) > 0.02 * final]
    return outside[-1] + 1 if outside else 0


def all_codes(to_slow_wrong=(), to_fast_wrong=()):
    """37 at every sample, and 20 at the given sample numbers counted from each change."""
    codes = [37] * (len(FAST_EDGES) + len(SLOW_EDGES) + len(LAST_EDGES))
    for sample in to_slow_wrong:
        codes[len(FAST_EDGES) + sample] = 20
    for sample in to_fast_wrong:
        codes[len(FAST_EDGES) + len(SLOW_EDGES) + sample] = 20
    return codes


class SettlingTests(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="speed_change_post_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_settling(self):
        print("speed_change_post: exponential currents, codes wrong for the first samples after each change")
        write_run(self.folder, all_codes(to_slow_wrong=[0, 1, 2], to_fast_wrong=[0, 1, 2, 3, 4]))
        status, figures, text = run_post(self.folder)
        self.assertEqual(status, 0, text)

        # the final windows are the last 10 slow and 40 fast cycles, spike included
        slow = [slow_current(j) + SPIKE_CHARGE / 40 for j in range(59)]
        fast = [fast_current(k) + SPIKE_CHARGE / 10 for k in range(99)]
        slow_final = sum(slow[-10:]) / 10
        fast_final = sum(fast[-40:]) / 40
        self.assertAlmostEqual(figures["to_slow_current_ma"], slow_final * 1e3, delta=2e-3)
        self.assertAlmostEqual(figures["to_fast_current_ma"], fast_final * 1e3, delta=2e-3)

        slow_cycle = settling_cycle(slow, slow_final)
        fast_cycle = settling_cycle(fast, fast_final)
        self.assertEqual((slow_cycle, fast_cycle), (26, 34))
        self.assertAlmostEqual(figures["to_slow_current_us"], (SLOW_EDGES[slow_cycle] - FALL) * 1e-3, delta=1e-4)
        self.assertAlmostEqual(figures["to_fast_current_us"], (LAST_EDGES[fast_cycle] - RISE) * 1e-3, delta=1e-4)

        self.assertAlmostEqual(figures["to_slow_codes_us"], (SLOW_EDGES[3] - FALL) * 1e-3, delta=1e-4)
        self.assertAlmostEqual(figures["to_fast_codes_us"], (LAST_EDGES[5] - RISE) * 1e-3, delta=1e-4)
        self.assertEqual(figures["to_slow_wrong_codes"], 3)
        self.assertEqual(figures["to_fast_wrong_codes"], 5)

    def test_late_wrong_code_counts(self):
        print("speed_change_post: one wrong sample early and one late, then the reverse")
        write_run(self.folder, all_codes(to_slow_wrong=[0, 30], to_fast_wrong=[60, 1]))
        status, figures, text = run_post(self.folder)
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figures["to_slow_codes_us"], (SLOW_EDGES[31] - FALL) * 1e-3, delta=1e-4)
        self.assertAlmostEqual(figures["to_fast_codes_us"], (LAST_EDGES[61] - RISE) * 1e-3, delta=1e-4)
        self.assertEqual(figures["to_slow_wrong_codes"], 2)

    def test_codes_right_at_once(self):
        print("speed_change_post: every code right reads the first sample after each change")
        write_run(self.folder, all_codes())
        status, figures, text = run_post(self.folder)
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figures["to_slow_codes_us"], (SLOW_EDGES[0] - FALL) * 1e-3, delta=1e-4)
        self.assertAlmostEqual(figures["to_fast_codes_us"], (LAST_EDGES[0] - RISE) * 1e-3, delta=1e-4)
        self.assertEqual(figures["to_fast_wrong_codes"], 0)

    def test_one_code_off_is_right(self):
        print("speed_change_post: codes 36 and 38 are within one code")
        codes = all_codes()
        codes[len(FAST_EDGES) + 4] = 36
        codes[len(FAST_EDGES) + 5] = 38
        write_run(self.folder, codes)
        status, figures, text = run_post(self.folder)
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["to_slow_wrong_codes"], 0)


class BrokenInputTests(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="speed_change_post_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assert_fails(self):
        status, figures, text = run_post(self.folder)
        self.assertNotEqual(status, 0, text)
        self.assertEqual(figures, {}, text)

    def test_missing_files(self):
        print("speed_change_post: empty run folder")
        self.assert_fails()

    def test_missing_wave(self):
        print("speed_change_post: setup without a waveform")
        shutil.copy(os.path.join(CASES, "setup.txt"), os.path.join(self.folder, "setup.txt"))
        self.assert_fails()

    def test_garbled_wave(self):
        print("speed_change_post: waveform with an unparsed line")
        shutil.copy(os.path.join(CASES, "setup.txt"), os.path.join(self.folder, "setup.txt"))
        shutil.copy(os.path.join(CASES, "garbled_wave.dat"), os.path.join(self.folder, "wave.dat"))
        self.assert_fails()

    def test_columns_in_another_order(self):
        print("speed_change_post: a header with the current before SPEED must fail")
        write_run(self.folder, all_codes(),
                  header=HEADER.replace("v(speed) i(vvdd)", "i(vvdd) v(speed)"))
        self.assert_fails()

    def test_speed_rises_first(self):
        print("speed_change_post: SPEED rising before it falls must fail")
        write_run(self.folder, all_codes(), speed_swapped=True)
        self.assert_fails()

    def test_current_still_moving(self):
        print("speed_change_post: a slow current still moving at the end of its segment must fail")
        write_run(self.folder, all_codes(), slow_tau=40.0)
        self.assert_fails()

    def test_last_code_wrong(self):
        print("speed_change_post: a code still wrong at the end of the record must fail")
        write_run(self.folder, all_codes(to_fast_wrong=[97]))
        self.assert_fails()


if __name__ == "__main__":
    unittest.main(verbosity=2)
