#!/usr/bin/env python3
# SNDR of the model from block runs at the corner and seed

import os
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import blocks  # noqa: E402
import params  # noqa: E402
import spectrum  # noqa: E402

RATE = 100e6
FREQUENCY = 23e6
LENGTH = 4096
LEVEL_DBFS = -0.5
CENTRE = 1.05
FULL_SCALE = 0.25
FIRST = 8
SOURCES = ["model/model_tb.sv", "model/orrfoldsense_model.sv", "rtl/encoder.sv"]


def log(text):
    print(f"model_sndr: {text}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.BlockRunError(f"{name} is not set")
    return value


def run_model(folder, parameter_file, stimulus, record):
    """Builds the model bench with Icarus Verilog and runs it."""
    program = os.path.join(folder, "model_tb.vvp")
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", program] + sources, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    arguments = ["vvp", "-n", program, f"+orrfoldsense_params={parameter_file}", f"+out={record}"] + stimulus
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or not os.path.isfile(record):
        raise blocks.BlockRunError(f"model run failed: {result.stdout[-400:]}{result.stderr[-400:]}")


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    try:
        values = blocks.block_runs(folder, header, netlist, vdd)
        parameter_file = os.path.join(folder, "orrfoldsense.params")
        params.write(parameter_file, values, [f"Block runs at {corner}, mismatch seed {seed}"])

        cycles = spectrum.coherent_cycles(FREQUENCY, RATE, LENGTH)
        amplitude = FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
        sine = [f"+sine_mhz={cycles / LENGTH * RATE / 1e6:.10f}", f"+amplitude={amplitude:.6f}",
                f"+centre={CENTRE}", f"+first={FIRST}", f"+samples={LENGTH}"]
        record = os.path.join(folder, "sine_codes.txt")
        log(f"model at {cycles / LENGTH * RATE / 1e6:.4f} MHz, {LEVEL_DBFS} dBFS, {LENGTH} samples")
        run_model(folder, parameter_file, sine, record)
        codes = spectrum.read_codes(record, FIRST, LENGTH)
        sndr = spectrum.sndr_db(codes, cycles)
    except (blocks.BlockRunError, spectrum.SpectrumError, params.ParameterError,
            subprocess.CalledProcessError) as error:
        log(f"error: {error}")
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"developed_fraction = {values['developed']:.4f}")
    print(f"memory_fraction = {values['memory']:.5f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"sndr_db = {sndr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
