#!/usr/bin/env python3
# Spectrum figures of a coherent code record

import math
import os

import numpy as np


class SpectrumError(Exception):
    pass


def read_codes(path, first=None, count=None):
    """Codes of a model_tb record ('sample code under over' a line), in sample order."""
    if not os.path.isfile(path):
        raise SpectrumError(f"missing {path}")
    samples, codes = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise SpectrumError(f"{path}:{number}: {len(fields)} fields, expected 4")
            try:
                sample, code, under, over = (int(field) for field in fields)
            except ValueError:
                raise SpectrumError(f"{path}:{number}: unparsed line '{line.strip()}'")
            if not 0 <= code <= 63 or under not in (0, 1) or over not in (0, 1):
                raise SpectrumError(f"{path}:{number}: code or flag out of range")
            if samples and sample != samples[-1] + 1:
                raise SpectrumError(f"{path}:{number}: sample {sample} does not follow {samples[-1]}")
            samples.append(sample)
            codes.append(code)
    if not codes:
        raise SpectrumError(f"{path}: no samples")
    if count is not None and len(codes) != count:
        raise SpectrumError(f"{path}: {len(codes)} samples, expected {count}")
    if first is not None and samples[0] != first:
        raise SpectrumError(f"{path}: first sample {samples[0]}, expected {first}")
    return np.array(codes, dtype=float)


def sndr_db(codes, cycles):
    """SNDR of a coherent record that holds exactly 'cycles' input periods, with no window.
    Every bin but DC and the signal counts as noise and distortion."""
    codes = np.asarray(codes, dtype=float)
    length = codes.size
    if length < 16 or length & (length - 1):
        raise SpectrumError(f"record of {length} samples is not a power of two of at least 16")
    if not 0 < cycles < length // 2 or math.gcd(int(cycles), length) != 1:
        raise SpectrumError(f"{cycles} cycles in {length} samples is not coherent")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    noise = float(np.sum(power[1:])) - signal
    if signal <= 0.0:
        raise SpectrumError("no signal in the record")
    if noise <= 0.0:
        raise SpectrumError("no noise in the record, so the SNDR is unbounded")
    return 10.0 * math.log10(signal / noise)


def coherent_cycles(frequency, rate, length):
    """Odd number of input cycles in the record nearest to frequency, prime to the length."""
    cycles = int(round(frequency / rate * length))
    if cycles % 2 == 0:
        cycles += 1
    return cycles
