# Tests of the output-code measurement

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "codes_post.py")
CASES = os.path.join(ROOT, "tests", "cases", "codes")

PERIOD = 10e-9
FIRST_EDGE = 5e-9
VDD = 1.8


def write_run(folder, samples, setup, delay=1.3e-9, stretch=0, glitch=None):
    """Writes a synthetic run: sample k is sampled at edge k, and its code appears on the
    output word 'delay' after edge k + 1 + stretch, with 50 ps edges."""
    edges = [FIRST_EDGE + k * PERIOD for k in range(len(samples) + 4)]
    stop = edges[-1] + PERIOD
    changes = []
    for k, word in enumerate(samples):
        changes.append((edges[k] + (1 + stretch) * PERIOD + delay, word))
    step = 0.05e-9
    rows = []
    count = int(round(stop / step))
    for index in range(count + 1):
        t = index * step
        phase = (t - FIRST_EDGE) % PERIOD
        clk = VDD if phase < PERIOD / 2 else 0.0
        if t < FIRST_EDGE:
            clk = 0.0
        word = (63, 0, 1)
        for when, value in changes:
            if t >= when:
                word = value
        code, under, over = word
        bits = [(code >> position) & 1 for position in range(6)] + [under, over]
        levels = [VDD * bit for bit in bits]
        if glitch is not None and abs(t - glitch) < 1e-12:
            levels[2] = 0.5 * VDD
        values = [clk] + levels
        rows.append(" ".join(f"{t:.6e} {value:.6e}" for value in values))
    with open(os.path.join(folder, "wave.dat"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    with open(os.path.join(folder, "setup.txt"), "w") as handle:
        for key, value in setup.items():
            handle.write(f"{key} {value}\n")


def run_post(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def ramp_samples(codes, settle=4, marker_at=8):
    """Settling samples at 56, the markers at 8 and back at 56 four samples each from
    'marker_at', 'settle' samples at 0 (under), then the ramp."""
    words = [(56, 0, 0)] * marker_at + [(8, 0, 0)] * 4 + [(56, 0, 0)] * 4
    words += [(0, 1, 0)] * settle
    for code in codes:
        words.append((code, 1 if code == 0 else 0, 0))
    return words


RAMP_FIRST = 20


def ramp_setup(ramp_first, count):
    return {"mode": "ramp", "vdd": VDD, "period": PERIOD, "marker_edges": "8 12",
            "marker_codes": "8 56", "marker_tolerance": 1, "ramp_first_edge": ramp_first,
            "ramp_samples": count}


class RampTests(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="codes_post_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def check(self, codes, delay=1.3e-9, stretch=0):
        words = ramp_samples(codes)
        write_run(self.folder, words, ramp_setup(RAMP_FIRST, len(codes)), delay=delay, stretch=stretch)
        return run_post(self.folder)

    def test_clean_ramp(self):
        print("codes_post: clean ramp, two samples a code")
        codes = [code // 2 for code in range(128)]
        status, figures, text = self.check(codes)
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["missing_codes"], 0)
        self.assertEqual(figures["nonmonotonic_steps"], 0)
        self.assertAlmostEqual(figures["latency_cycles"], 1.13, delta=0.02)

    def test_missing_codes_counted(self):
        print("codes_post: codes 17 and 40 absent")
        codes = [code // 2 for code in range(128)]
        codes = [18 if code == 17 else 41 if code == 40 else code for code in codes]
        status, figures, text = self.check(codes)
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["missing_codes"], 2)
        self.assertEqual(figures["nonmonotonic_steps"], 0)

    def test_step_down_counted(self):
        print("codes_post: one step down in the ramp")
        codes = [code // 2 for code in range(128)]
        codes[60], codes[61] = codes[61] + 1, codes[60]
        status, figures, text = self.check(codes)
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["nonmonotonic_steps"], 1)

    def test_latency_one_cycle_longer(self):
        print("codes_post: a second register stage shows as one more cycle")
        codes = [code // 2 for code in range(128)]
        status, figures, text = self.check(codes, stretch=1)
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figures["latency_cycles"], 2.13, delta=0.02)
        self.assertEqual(figures["missing_codes"], 0)

    def test_marker_never_seen(self):
        print("codes_post: a converter stuck at 63 shows no marker")
        words = [(63, 0, 1)] * 150
        write_run(self.folder, words, ramp_setup(RAMP_FIRST, 128))
        status, figures, text = run_post(self.folder)
        self.assertEqual(status, 0, text)
        self.assertGreaterEqual(figures["latency_cycles"], 4)
        self.assertEqual(figures["missing_codes"], 63)

    def markers_read(self, down, up):
        """The word reads 'down' for the four samples after the downward step and 'up' for the
        four after the upward step, then the ramp follows."""
        words = [(56, 0, 0)] * 8 + [down] * 4 + [up] * 4 + [(0, 1, 0)] * 4
        words += [(code // 2, 0, 0) for code in range(128)]
        write_run(self.folder, words, ramp_setup(RAMP_FIRST, 128))
        status, figures, text = run_post(self.folder)
        self.assertEqual(status, 0, text)
        return figures

    def test_marker_within_tolerance(self):
        print("codes_post: markers read one code off still mark the latency")
        figures = self.markers_read((9, 0, 0), (55, 0, 0))
        self.assertAlmostEqual(figures["latency_cycles"], 1.13, delta=0.02)

    def test_marker_two_codes_off(self):
        print("codes_post: a marker read two codes off is not seen")
        figures = self.markers_read((10, 0, 0), (56, 0, 0))
        self.assertGreaterEqual(figures["latency_cycles"], 4)
        self.assertEqual(figures["missing_codes"], 0)

    def test_coarse_only_marker_not_seen(self):
        print("codes_post: a fine path stuck at its last position misses the downward marker")
        # The fine position of code 56 with the coarse bits of code 8 encodes as 0 with UNDER
        figures = self.markers_read((0, 1, 0), (56, 0, 0))
        self.assertGreaterEqual(figures["latency_cycles"], 4)

    def slow_markers(self, first_late, second_late):
        """Each marker's first 'late' samples still read the code before it."""
        words = [(56, 0, 0)] * 8
        words += [(56, 0, 0)] * first_late + [(8, 0, 0)] * (4 - first_late)
        words += [(8, 0, 0)] * second_late + [(56, 0, 0)] * (4 - second_late)
        words += [(0, 1, 0)] * 4 + [(code // 2, 0, 0) for code in range(128)]
        write_run(self.folder, words, ramp_setup(RAMP_FIRST, 128))
        return run_post(self.folder)

    def test_worst_marker_is_the_second(self):
        print("codes_post: downward step 1 cycle late, upward step 2 cycles late")
        status, figures, text = self.slow_markers(1, 2)
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figures["latency_cycles"], 3.13, delta=0.02)

    def test_worst_marker_is_the_first(self):
        print("codes_post: downward step 2 cycles late, upward step 1 cycle late")
        status, figures, text = self.slow_markers(2, 1)
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figures["latency_cycles"], 3.13, delta=0.02)

    def test_unequal_marker_lists_fail(self):
        print("codes_post: two marker edges with one marker code must fail")
        setup = ramp_setup(RAMP_FIRST, 128)
        setup["marker_codes"] = "8"
        write_run(self.folder, ramp_samples([code // 2 for code in range(128)]), setup)
        status, figures, text = run_post(self.folder)
        self.assertNotEqual(status, 0, text)

    def test_stuck_at_marker_code_fails(self):
        print("codes_post: a converter stuck at the marker code must not pass latency")
        words = [(8, 0, 0)] * 150
        write_run(self.folder, words, ramp_setup(RAMP_FIRST, 128))
        status, figures, text = run_post(self.folder)
        self.assertNotEqual(status, 0, text)
        self.assertNotIn("latency_cycles", figures)


class ConvertTests(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="codes_post_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def convert(self, read):
        expected = [2, 62, 6, 58]
        words = [(63, 0, 1)] * 2
        for codes in read:
            words += [(code, 0, 0) for code in codes]
        setup = {"mode": "convert", "vdd": VDD, "period": PERIOD, "first_edge": 2,
                 "cycles_per_input": 4, "read_latency_cycles": 1.2,
                 "expected": " ".join(str(code) for code in expected)}
        write_run(self.folder, words, setup)
        return run_post(self.folder)

    def test_exact(self):
        print("codes_post: static inputs read exactly")
        status, figures, text = self.convert([[2] * 4, [62] * 4, [6] * 4, [58] * 4])
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["code_error_max"], 0)

    def test_worst_picked_early(self):
        print("codes_post: error of 3 early, 1 late")
        status, figures, text = self.convert([[2, 5, 2, 2], [62] * 4, [6] * 4, [58, 58, 57, 58]])
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["code_error_max"], 3)

    def test_worst_picked_late(self):
        print("codes_post: error of 1 early, 3 late")
        status, figures, text = self.convert([[2, 3, 2, 2], [62] * 4, [6] * 4, [58, 58, 55, 58]])
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["code_error_max"], 3)

    def test_error_below_expected(self):
        print("codes_post: a code below the expected one counts by its size")
        status, figures, text = self.convert([[2] * 4, [60] * 4, [6] * 4, [58] * 4])
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["code_error_max"], 2)


RANGE_SETUP = {"mode": "range", "vdd": VDD, "period": PERIOD, "first_edge": 2, "cycles_per_input": 4,
               "settle_cycles": 1, "read_latency_cycles": 1.1, "inputs_v": "0.70 0.50 1.40",
               "expected_codes": "0 0 63", "expected_under": "1 1 0", "expected_over": "0 0 1"}


class RangeTests(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="codes_post_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def range_run(self, read, setup=None):
        """read: the four words of each input, the first of them in its settling cycle."""
        words = [(37, 0, 0)] * 2
        for input_words in read:
            words += input_words
        write_run(self.folder, words, setup or RANGE_SETUP)
        return run_post(self.folder)

    def test_flags_right(self):
        print("codes_post: every out-of-span sample reads its clamp and flag")
        status, figures, text = self.range_run([[(0, 1, 0)] * 4, [(0, 1, 0)] * 4, [(63, 0, 1)] * 4])
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["range_errors"], 0)

    def test_aliased_codes_counted(self):
        print("codes_post: aliased codes at 0.50 V and 1.40 V, three samples each")
        status, figures, text = self.range_run([[(0, 1, 0)] * 4, [(14, 0, 0)] * 4, [(46, 0, 0)] * 4])
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["range_errors"], 6)

    def test_swapped_flags_counted(self):
        print("codes_post: OVER in place of UNDER and UNDER in place of OVER")
        status, figures, text = self.range_run([[(0, 1, 0)] * 3 + [(0, 0, 1)], [(0, 1, 0)] * 4,
                                                [(63, 0, 1), (63, 1, 0), (63, 0, 1), (63, 0, 1)]])
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["range_errors"], 2)

    def test_flag_without_clamp_counted(self):
        print("codes_post: UNDER with code 1 and OVER with code 62")
        status, figures, text = self.range_run([[(0, 1, 0), (1, 1, 0), (0, 1, 0), (0, 1, 0)],
                                                [(0, 1, 0)] * 4, [(63, 0, 1)] * 3 + [(62, 0, 1)]])
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["range_errors"], 2)

    def test_settling_cycle_not_judged(self):
        print("codes_post: wrong words in the settling cycles only")
        status, figures, text = self.range_run([[(19, 0, 0)] + [(0, 1, 0)] * 3, [(14, 0, 0)] + [(0, 1, 0)] * 3,
                                                [(62, 0, 0)] + [(63, 0, 1)] * 3])
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["range_errors"], 0)

    def test_missing_flag_list_fails(self):
        print("codes_post: setup without expected_over must fail")
        setup = dict(RANGE_SETUP)
        del setup["expected_over"]
        status, figures, text = self.range_run([[(0, 1, 0)] * 4, [(0, 1, 0)] * 4, [(63, 0, 1)] * 4], setup)
        self.assertNotEqual(status, 0, text)
        self.assertEqual(figures, {}, text)

    def test_short_flag_list_fails(self):
        print("codes_post: two UNDER flags for three inputs must fail")
        setup = dict(RANGE_SETUP, expected_under="1 1")
        status, figures, text = self.range_run([[(0, 1, 0)] * 4, [(0, 1, 0)] * 4, [(63, 0, 1)] * 4], setup)
        self.assertNotEqual(status, 0, text)
        self.assertEqual(figures, {}, text)

    def test_flag_not_a_bit_fails(self):
        print("codes_post: a flag of 2 must fail")
        setup = dict(RANGE_SETUP, expected_over="0 0 2")
        status, figures, text = self.range_run([[(0, 1, 0)] * 4, [(0, 1, 0)] * 4, [(63, 0, 1)] * 4], setup)
        self.assertNotEqual(status, 0, text)
        self.assertEqual(figures, {}, text)

    def test_record_too_short_fails(self):
        print("codes_post: eight cycles an input in a record of four must fail")
        setup = dict(RANGE_SETUP, cycles_per_input=8)
        status, figures, text = self.range_run([[(0, 1, 0)] * 4, [(0, 1, 0)] * 4, [(63, 0, 1)] * 4], setup)
        self.assertNotEqual(status, 0, text)
        self.assertEqual(figures, {}, text)


class BrokenInputTests(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="codes_post_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assert_fails(self):
        status, figures, text = run_post(self.folder)
        self.assertNotEqual(status, 0, text)
        self.assertEqual(figures, {}, text)

    def test_missing_files(self):
        print("codes_post: empty run folder")
        self.assert_fails()

    def test_missing_wave(self):
        print("codes_post: setup without a waveform")
        shutil.copy(os.path.join(CASES, "ramp_setup.txt"), os.path.join(self.folder, "setup.txt"))
        self.assert_fails()

    def test_garbled_wave(self):
        print("codes_post: waveform with an unparsed line")
        shutil.copy(os.path.join(CASES, "ramp_setup.txt"), os.path.join(self.folder, "setup.txt"))
        shutil.copy(os.path.join(CASES, "garbled_wave.dat"), os.path.join(self.folder, "wave.dat"))
        self.assert_fails()

    def test_garbled_range_wave(self):
        print("codes_post: range setup with a waveform with an unparsed line")
        shutil.copy(os.path.join(CASES, "range_setup.txt"), os.path.join(self.folder, "setup.txt"))
        shutil.copy(os.path.join(CASES, "garbled_wave.dat"), os.path.join(self.folder, "wave.dat"))
        self.assert_fails()

    def test_short_wave(self):
        print("codes_post: waveform cut after a few rows")
        shutil.copy(os.path.join(CASES, "ramp_setup.txt"), os.path.join(self.folder, "setup.txt"))
        shutil.copy(os.path.join(CASES, "short_wave.dat"), os.path.join(self.folder, "wave.dat"))
        self.assert_fails()

    def test_unknown_mode(self):
        print("codes_post: setup with an unknown mode")
        codes = [code // 2 for code in range(128)]
        setup = ramp_setup(RAMP_FIRST, 128)
        setup["mode"] = "sweep"
        write_run(self.folder, ramp_samples(codes), setup)
        self.assert_fails()

    def test_bit_between_levels(self):
        print("codes_post: a bit at half supply at a read instant")
        codes = [code // 2 for code in range(128)]
        # Sample 30 of the ramp is read 1.5 cycles after its edge (latency 1.13 + 0.5)
        instant = FIRST_EDGE + (14 + 30) * PERIOD + 1.63 * PERIOD
        write_run(self.folder, ramp_samples(codes), ramp_setup(RAMP_FIRST, 128), glitch=round(instant / 0.05e-9) * 0.05e-9)
        self.assert_fails()


if __name__ == "__main__":
    unittest.main(verbosity=2)
