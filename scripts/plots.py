#!/usr/bin/env python3
# Datasheet curves from the model and the transistor ramp

import argparse
import math
import os
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_sndr  # noqa: E402
import spectrum  # noqa: E402

CONFIG = "signoff/orrfoldsense.toml"
RUNS = os.path.join(ROOT, "build", "signoff", "orrfoldsense.sim.model_sndr", "spec", "model_sndr")
AGREE = os.path.join(ROOT, "build", "signoff", "orrfoldsense.sim.model_agree", "spec", "model_agree", "typical")
WORK = os.path.join(ROOT, "build", "plots")
FREQUENCIES_MHZ = [1, 5, 10, 15, 20, 23, 30, 40, 49]
HISTOGRAM_SAMPLES = 16384


def log(text):
    print(f"plots: {text}", flush=True)


def block_run(corner, seed_count):
    """Runs model_sndr at one corner through the sign-off and returns its first sample's folder."""
    log(f"model_sndr block runs at {corner}, {seed_count} seeds")
    # The sign-off command exits non-zero when the row is missed, which still leaves the parameters
    subprocess.run(["signoff", "sim", CONFIG, "model_sndr", "--corner", corner, "--samples", str(seed_count),
                    "-j", str(seed_count)], cwd=ROOT)
    folder = os.path.join(RUNS, f"{corner}_sample_1")
    if not os.path.isfile(os.path.join(folder, "orrfoldsense.params")):
        sys.exit(f"plots: no parameter file in {folder}")
    return folder


def model_codes(parameter_file, name, stimulus, samples):
    record = os.path.join(WORK, f"{name}.txt")
    model_sndr.run_model(WORK, parameter_file, stimulus + [f"+first=8", f"+samples={samples}"], record)
    return spectrum.read_codes(record, 8, samples)


def linearity(parameter_file):
    """DNL and INL (LSB) from a code histogram of a slow ramp through the model."""
    period = 10.0
    start, stop = 0.79, 1.31
    end = (8 + HISTOGRAM_SAMPLES + 2) * period
    pwl = os.path.join(WORK, "histogram.pwl")
    with open(pwl, "w") as handle:
        handle.write(f"0 {start}\n{8.5 * period} {start}\n{end} {start + (stop - start) * (end - 8.5 * period) / (HISTOGRAM_SAMPLES * period)}\n")
    codes = model_codes(parameter_file, "histogram", [f"+pwl={pwl}"], HISTOGRAM_SAMPLES)
    counts = np.bincount(codes.astype(int), minlength=64)[1:63]
    dnl = counts / counts.mean() - 1.0
    inl = np.cumsum(dnl) - 0.5 * dnl
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return np.arange(1, 63), dnl, inl


def sndr_sweep(parameter_file, name):
    result = []
    for frequency in FREQUENCIES_MHZ:
        cycles = spectrum.coherent_cycles(frequency * 1e6, model_sndr.RATE, model_sndr.LENGTH)
        amplitude = model_sndr.FULL_SCALE * 10 ** (model_sndr.LEVEL_DBFS / 20)
        stimulus = [f"+sine_mhz={cycles / model_sndr.LENGTH * model_sndr.RATE / 1e6:.10f}",
                    f"+amplitude={amplitude:.6f}", f"+centre={model_sndr.CENTRE}"]
        codes = model_codes(parameter_file, f"{name}_{frequency}", stimulus, model_sndr.LENGTH)
        result.append(spectrum.sndr_db(codes, cycles))
        log(f"{name}: {frequency} MHz, SNDR {result[-1]:.2f} dB")
    return result


def read_agree(folder):
    """Transistor and model codes printed by model_agree."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        return None
    transistor = model = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("model_agree: transistor codes"):
                transistor = [int(word) for word in line.split()[3:]]
            elif line.startswith("model_agree: model codes"):
                model = [int(word) for word in line.split()[3:]]
    if not transistor or not model:
        return None
    return transistor, model


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help="use the parameters kept under build/plots")
    arguments = parser.parse_args()
    os.makedirs(WORK, exist_ok=True)
    doc = os.path.join(ROOT, "doc")

    # Keep each corner's parameters, because the next sign-off run empties the run folders
    corners = {}
    for corner in ("typical", "slow_hot"):
        kept = os.path.join(WORK, f"{corner}.params")
        if not arguments.reuse or not os.path.isfile(kept):
            folder = block_run(corner, 2)
            shutil.copy(os.path.join(folder, "orrfoldsense.params"), kept)
        corners[corner] = kept

    # Linearity at typical, seed 1
    codes, dnl, inl = linearity(corners["typical"])
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    axes[0].bar(codes, dnl, width=0.8, color="tab:blue")
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(codes, inl, color="tab:red", marker=".")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"Model, typical, mismatch seed 1: {HISTOGRAM_SAMPLES}-sample ramp histogram", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "model_linearity.png"), dpi=100)
    log(f"DNL {dnl.min():+.2f} to {dnl.max():+.2f} LSB, INL {inl.min():+.2f} to {inl.max():+.2f} LSB")

    # SNDR against input frequency
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner, parameter_file in corners.items():
        axis.plot(FREQUENCIES_MHZ, sndr_sweep(parameter_file, corner), marker="o", label=f"{corner}, seed 1")
    axis.axhline(32, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("input frequency (MHz), 100 MS/s, -0.5 dBFS")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("Model, 4096 coherent samples", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "model_sndr.png"), dpi=100)

    # Transistor ramp codes, with the model beside them
    agree = read_agree(AGREE)
    if agree is None:
        log(f"no model_agree record in {AGREE}; run signoff sim {CONFIG} model_agree first")
        return 1
    transistor, model = agree
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    samples = np.arange(len(transistor))
    axis.step(samples, transistor, where="mid", label="transistors, extracted core")
    axis.plot(samples, model, linestyle="none", marker=".", markersize=3, label="model")
    axis.set_xlabel("ramp sample (0.51 LSB a sample, 100 MS/s)")
    axis.set_ylabel("code")
    axis.set_title("Ramp at typical", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "transistor_ramp.png"), dpi=100)
    log("wrote doc/model_linearity.png, doc/model_sndr.png and doc/transistor_ramp.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
