#!/usr/bin/env python3
# Tests of the block-run measurements behind the model

import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import blocks  # noqa: E402
import model_agree  # noqa: E402

LSB = blocks.LSB
VDD = 1.8
PERIOD = 10e-9
SETTLE, CYCLES, LOW, STEP = 3, 24, -1.8, 0.15


def comparator_record(path, offsets, polarity=1.0, delay=1.0e-9, regeneration=0.03e-9, centres=None):
    """A comparator staircase record with known offsets (A) and decision delays."""
    step = 10e-12
    stop = (SETTLE + CYCLES + 0.8) * PERIOD
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - PERIOD / 2, PERIOD)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    clk[time < PERIOD / 2] = 0.0
    first_step = SETTLE * PERIOD + PERIOD / 2 + 1e-9
    stair = LOW + STEP * np.floor((time - first_step) / PERIOD) * (time > first_step)
    columns = {"time": time, "v(clk)": clk, "v(stair)": stair}
    strobes = [(m + 1) * PERIOD for m in range(SETTLE + CYCLES)]
    cells = [f"xf{k}" for k in range(16)] + [f"xg{c}" for c in range(3)]
    centres = centres if centres is not None else [0.0] * 19
    for k, cell in enumerate(cells):
        out = np.zeros_like(time)
        set_node, reset_node = np.zeros_like(time), np.zeros_like(time)
        for instant in strobes:
            current = (np.interp(instant, time, stair) + centres[k]) * 1e-6
            margin = current - offsets[k]
            decision = (polarity * margin) > 0
            fired = instant + delay + regeneration * math.log(1e-6 / max(abs(margin), 1e-12))
            window = (time >= fired) & (time < fired + 0.5e-9)
            (set_node if decision else reset_node)[window] = VDD
            out[time >= fired + 0.2e-9] = VDD if decision else 0.0
        columns[f"v(out{k})"] = out
        columns[f"v({cell}.set)"] = set_node
        columns[f"v({cell}.reset)"] = reset_node
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        data = np.array([columns[name] for name in names]).T
        np.savetxt(handle, data, fmt="%.6e")


class CrossingTest(unittest.TestCase):

    def test_known_crossing(self):
        print("blocks: a line through 1.0 V reads its place and slope")
        volts = np.arange(0.9, 1.1, 0.001)
        found = blocks.zero_crossings(volts, 2e-4 * (volts - 1.0004))
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0][0], 1.0004, places=6)
        self.assertAlmostEqual(found[0][1], 2e-4, places=9)

    def test_falling_sign(self):
        print("blocks: a falling signal reads a negative slope")
        volts = np.arange(0.9, 1.1, 0.001)
        found = blocks.zero_crossings(volts, -3e-4 * (volts - 0.95))
        self.assertLess(found[0][1], 0)

    def halves(self, up, down):
        volts = np.arange(0.78, 1.32, 0.001)
        return [(volts, {"p": 1e-4 * (volts - up), "n": np.zeros_like(volts)}),
                (volts, {"p": 1e-4 * (volts - down), "n": np.zeros_like(volts)})]

    def test_pairs_average(self):
        print("blocks: the two sweep directions are averaged")
        paired = blocks.paired_crossings(self.halves(1.0, 1.0004), "p", "n", "S0")
        self.assertAlmostEqual(paired[0][0], 1.0002, places=6)

    def test_pairs_disagree(self):
        print("blocks: directions 0.5 LSB apart fail")
        with self.assertRaises(blocks.BlockRunError):
            blocks.paired_crossings(self.halves(1.0, 1.0 + 0.5 * LSB), "p", "n", "S0")


class ComparatorTest(unittest.TestCase):

    def setUp(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.close()
        self.path = handle.name
        self.addCleanup(os.unlink, self.path)
        self.offsets = [(-0.9 + 0.09 * k + 0.013) * 1e-6 for k in range(19)]

    def test_offsets(self):
        print("blocks: known comparator offsets read within half a step")
        comparator_record(self.path, self.offsets)
        result = blocks.comparator_figures(self.path, VDD, SETTLE, CYCLES, LOW, STEP)
        self.assertEqual(result["polarity"], 1.0)
        for read, true in zip(result["offsets"], self.offsets):
            self.assertLessEqual(abs(read - true), 0.5 * STEP * 1e-6 + 1e-12)
        delay, regeneration, current = blocks.delay_fit(result["points"][4])
        self.assertAlmostEqual(delay, 1.0, delta=0.02)
        self.assertAlmostEqual(regeneration, 0.03, delta=0.005)

    def test_centred_staircase(self):
        print("blocks: a staircase about each comparator's centre reads the offsets")
        offsets = [(-1.5 + 0.17 * k) * 1e-6 for k in range(19)]
        centres = [offset * 1e6 + 0.7 for offset in offsets]
        comparator_record(self.path, offsets, centres=centres)
        result = blocks.comparator_figures(self.path, VDD, SETTLE, CYCLES, LOW, STEP, centres)
        for read, true in zip(result["offsets"], offsets):
            self.assertLessEqual(abs(read - true), 0.5 * STEP * 1e-6 + 1e-12)

    def test_inverted_outputs(self):
        print("blocks: inverted outputs read polarity -1 and the same offsets")
        comparator_record(self.path, self.offsets, polarity=-1.0)
        result = blocks.comparator_figures(self.path, VDD, SETTLE, CYCLES, LOW, STEP)
        self.assertEqual(result["polarity"], -1.0)
        for read, true in zip(result["offsets"], self.offsets):
            self.assertLessEqual(abs(read - true), 0.5 * STEP * 1e-6 + 1e-12)

    def test_offset_beyond_staircase(self):
        print("blocks: a comparator that never flips fails, so that the staircase is widened")
        offsets = list(self.offsets)
        offsets[7] = 2.5e-6
        comparator_record(self.path, offsets)
        with self.assertRaises(blocks.NoFlipError):
            blocks.comparator_figures(self.path, VDD, SETTLE, CYCLES, LOW, STEP)

    def test_missing(self):
        print("blocks: a missing record fails")
        with self.assertRaises(blocks.BlockRunError):
            blocks.comparator_figures(self.path + ".none", VDD, SETTLE, CYCLES, LOW, STEP)

    def test_garbled(self):
        print("blocks: a garbled record fails")
        with open(self.path, "w") as handle:
            handle.write("time v(clk)\n0 0\n1e-9 abc\n2e-9 0\n")
        with self.assertRaises(blocks.BlockRunError):
            blocks.comparator_figures(self.path, VDD, SETTLE, CYCLES, LOW, STEP)


class SweepTest(unittest.TestCase):

    def test_unparsed_schedule(self):
        print("blocks: an unparsed sweep schedule fails")
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("period 1e-08\nlevel 3 three 63.5\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(blocks.BlockRunError):
            blocks.read_schedule(handle.name)

    def test_missing_schedule(self):
        print("blocks: a missing sweep schedule fails")
        with self.assertRaises(blocks.BlockRunError):
            blocks.read_schedule("/nonexistent/sweep_setup.txt")

    def test_window_mean_ramp(self):
        print("blocks: the window mean of a ramp reads its middle")
        time = np.linspace(0.0, 10e-9, 101)
        values = 2.0 * time / 1e-9
        self.assertAlmostEqual(blocks.window_mean(time, values, 2.05e-9, 6.05e-9), 8.1, places=6)

    def test_window_mean_step(self):
        print("blocks: a step a quarter into the window reads three quarters of it")
        time = np.array([0.0, 3e-9, 3.001e-9, 10e-9])
        values = np.array([0.0, 0.0, 4.0, 4.0])
        self.assertAlmostEqual(blocks.window_mean(time, values, 2e-9, 6e-9), 3.0, delta=0.002)

    def test_window_outside_record(self):
        print("blocks: a window beyond the record fails")
        time = np.linspace(0.0, 10e-9, 11)
        with self.assertRaises(blocks.BlockRunError):
            blocks.window_mean(time, time, 8e-9, 12e-9)
        with self.assertRaises(blocks.BlockRunError):
            blocks.window_mean(time, time, 6e-9, 4e-9)

    def test_integration_window(self):
        print("blocks: the window runs from the release after the edge to the boost after the strobe")
        releases = [-3e-9, 2.2e-9, 12.2e-9]
        boosts = [-4e-9, 5.9e-9, 15.9e-9]
        self.assertEqual(blocks.integration_window(releases, boosts, 0.0, 5e-9, 10e-9), (2.2e-9, 5.9e-9))
        self.assertEqual(blocks.integration_window([5e-9], boosts, 0.0, 5e-9, 10e-9), (5e-9, 5.9e-9))
        with self.assertRaises(blocks.BlockRunError):
            blocks.integration_window(releases, [4e-9, 11e-9], 0.0, 5e-9, 10e-9)

    def test_strobe_crossing(self):
        print("blocks: a crossing between two strobes reads its place and slope")
        points = [(1.0, -1e-6), (1.0 + 1.5 * LSB, 2e-6)]
        (place, slope), = blocks.strobe_crossings(points, "S0")
        self.assertAlmostEqual(place, 1.0 + 0.5 * LSB, places=9)
        self.assertAlmostEqual(slope, 3e-6 / (1.5 * LSB), places=6)

    def test_strobe_crossing_falling(self):
        print("blocks: a falling crossing reads a negative slope")
        points = [(1.0, 2e-6), (1.0 + 1.5 * LSB, -1e-6)]
        (place, slope), = blocks.strobe_crossings(points, "S0")
        self.assertAlmostEqual(place, 1.0 + 1.0 * LSB, places=9)
        self.assertLess(slope, 0)

    def test_held_voltage_falls(self):
        print("blocks: a sweep whose held voltage falls fails")
        with self.assertRaises(blocks.BlockRunError):
            blocks.strobe_crossings([(1.0, -1e-6), (0.99, 1e-6)], "S0")


class AgreeTest(unittest.TestCase):

    def test_number(self):
        print("model_agree: braced times evaluate with SPICE suffixes")
        self.assertAlmostEqual(model_agree.number("{5.6*period+100p}", {"period": 1e-8}), 56.1e-9, places=15)
        self.assertAlmostEqual(model_agree.number("1.241406", {}), 1.241406)

    def test_ramp_input(self):
        print("model_agree: the ramp deck's input starts at code 56 and ends at 1.305 V")
        points = model_agree.ramp_input(model_agree.inline(model_agree.RAMP_DECK), 1e-8)
        self.assertEqual(points[0], (0.0, 1.241406))
        self.assertAlmostEqual(points[-1][0], 145.5e-8, places=15)
        self.assertEqual(points[-1][1], 1.305)

    def test_compare(self):
        print("model_agree: codes are compared sample by sample")
        self.assertEqual(model_agree.compare([1, 2, 3, 5], [1, 2, 4, 3]), (2, 2))
        self.assertEqual(model_agree.compare([1, 2, 4, 3], [1, 2, 3, 5]), (2, 2))

    def test_compare_lengths(self):
        print("model_agree: records of unequal length fail")
        with self.assertRaises(model_agree.AgreeError):
            model_agree.compare([1, 2, 3], [1, 2])


if __name__ == "__main__":
    unittest.main()
