#!/usr/bin/env python3
# Tests of the model's spectrum figures

import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import spectrum  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
LENGTH = 4096


def two_tones(signal, spur, cycles=941, spur_cycles=1501):
    n = np.arange(LENGTH)
    return 32 + signal * np.sin(2 * math.pi * cycles * n / LENGTH) + spur * np.sin(2 * math.pi * spur_cycles * n / LENGTH + 0.3)


class SndrTest(unittest.TestCase):

    def test_known_ratio(self):
        print("spectrum: a tone 100 times its spur reads 40 dB")
        self.assertAlmostEqual(spectrum.sndr_db(two_tones(20.0, 0.2), 941), 40.0, places=3)

    def test_factor_of_two(self):
        print("spectrum: twice the spur reads 6.02 dB less")
        self.assertAlmostEqual(spectrum.sndr_db(two_tones(20.0, 0.4), 941), 40.0 - 20 * math.log10(2), places=3)

    def test_signal_bin_matters(self):
        print("spectrum: the spur's bin as the signal reads -40 dB")
        self.assertAlmostEqual(spectrum.sndr_db(two_tones(20.0, 0.2), 1501), -40.0, places=3)

    def test_ideal_quantizer(self):
        print("spectrum: an ideal 6-bit quantizer at -0.5 dBFS reads near 37.4 dB")
        n = np.arange(LENGTH)
        amplitude = 32 * 10 ** (-0.5 / 20)
        codes = np.clip(np.floor(32 + amplitude * np.sin(2 * math.pi * 941 * n / LENGTH + 0.1)), 0, 63)
        self.assertAlmostEqual(spectrum.sndr_db(codes, 941), 6.02 * 6 + 1.76 - 0.5, delta=0.4)

    def test_not_coherent(self):
        print("spectrum: an even number of cycles is refused")
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr_db(two_tones(20.0, 0.2, cycles=940), 940)

    def test_no_noise(self):
        print("spectrum: a record with no noise is refused")
        n = np.arange(LENGTH)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr_db(np.sin(2 * math.pi * 941 * n / LENGTH), 941)

    def test_short_record(self):
        print("spectrum: a record that is not a power of two is refused")
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr_db(two_tones(20.0, 0.2)[:4000], 941)

    def test_cycles(self):
        print("spectrum: 23 MHz at 100 MS/s in 4096 samples is 943 cycles")
        self.assertEqual(spectrum.coherent_cycles(23e6, 100e6, 4096), 943)


class RecordTest(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_codes(self):
        print("spectrum: a record reads in sample order")
        codes = spectrum.read_codes(os.path.join(CASES, "codes_good.txt"), 8, 4)
        self.assertEqual(list(codes), [3, 17, 63, 0])

    def test_missing(self):
        print("spectrum: a missing record fails")
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.read_codes(os.path.join(CASES, "no_such_record.txt"))

    def test_garbled(self):
        print("spectrum: a garbled record fails")
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.read_codes(os.path.join(CASES, "codes_garbled.txt"))

    def test_gap(self):
        print("spectrum: a record with a missing sample fails")
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.read_codes(self.write("8 3 0 0\n10 4 0 0\n"))

    def test_out_of_range(self):
        print("spectrum: a code above 63 fails")
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.read_codes(self.write("8 64 0 0\n"))

    def test_short(self):
        print("spectrum: a record shorter than asked fails")
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.read_codes(os.path.join(CASES, "codes_good.txt"), 8, 5)


if __name__ == "__main__":
    unittest.main()
