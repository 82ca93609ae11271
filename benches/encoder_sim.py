#!/usr/bin/env python3
# Encoder bench under Icarus Verilog and Verilator

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "encoder_sim_tb"
SOURCES = ["benches/encoder_sim_tb.sv", "model/orrfoldsense_model.sv", "rtl/encoder.sv"]
SECTIONS = ("reset", "static", "flagged", "ramp", "sine", "run_ends", "coarse_shift")
MISMATCH = re.compile(r"mismatch (\w+) input (\S+) expected (\S+) read (\S+)")
UNKNOWN = re.compile(r"unknown (\w+) input (\S+) read (\S+)")
SECTION = re.compile(r"section (\w+) checks (\d+) failures (\d+)")
SUMMARY = re.compile(r"summary checks (\d+) failures (\d+) reset_unknowns (\d+)")


class BenchError(Exception):
    pass


def parse_record(path):
    """Reads the record that encoder_sim_tb writes, and checks that it is whole and adds up."""
    if not os.path.isfile(path):
        raise BenchError(f"no record {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")

    sections = {}
    mismatches = []
    unknowns = []
    summary = None
    ended = False
    for number, line in enumerate(lines, start=1):
        if ended:
            raise BenchError(f"{path} line {number}: text after the end line")
        match = MISMATCH.fullmatch(line)
        if match:
            mismatches.append(line)
            if match.group(1) not in SECTIONS:
                raise BenchError(f"{path} line {number}: unknown section {match.group(1)}")
            continue
        match = UNKNOWN.fullmatch(line)
        if match:
            unknowns.append(line)
            if match.group(1) != "reset":
                raise BenchError(f"{path} line {number}: unknown outputs outside the reset section")
            continue
        match = SECTION.fullmatch(line)
        if match:
            name = match.group(1)
            if name not in SECTIONS or name in sections:
                raise BenchError(f"{path} line {number}: unexpected section {name}")
            sections[name] = (int(match.group(2)), int(match.group(3)))
            continue
        match = SUMMARY.fullmatch(line)
        if match and summary is None:
            summary = tuple(int(group) for group in match.groups())
            continue
        if line == "end":
            ended = True
            continue
        raise BenchError(f"{path} line {number}: unparsed line '{line}'")

    # Check that every section ran and that the counts agree
    if not ended:
        raise BenchError(f"{path} has no end line, so the run stopped early")
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise BenchError(f"{path} has no record of section {', '.join(missing)}")
    if summary is None:
        raise BenchError(f"{path} has no summary")
    empty = [name for name in SECTIONS if sections[name][0] == 0]
    if empty:
        raise BenchError(f"{path}: section {', '.join(empty)} checked nothing")
    checks, failures, reset_unknowns = summary
    if checks != sum(count for count, _ in sections.values()):
        raise BenchError(f"{path}: the summary counts {checks} checks, the sections another number")
    if failures != sum(count for _, count in sections.values()) or failures != len(mismatches):
        raise BenchError(f"{path}: the summary counts {failures} failures, the sections or mismatch lines another")
    if reset_unknowns != len(unknowns):
        raise BenchError(f"{path}: the summary counts {reset_unknowns} unknown outputs, the lines another")
    return {"sections": sections, "checks": checks, "failures": failures, "reset_unknowns": reset_unknowns,
            "mismatches": mismatches, "unknowns": unknowns}


def figures(icarus, verilator):
    """Figures of the bench from the two parsed records."""
    if any(icarus["sections"][name][0] != verilator["sections"][name][0] for name in SECTIONS):
        raise BenchError("the Icarus and Verilator runs checked different numbers of samples")
    return {"failures": icarus["failures"], "reset_unknowns": icarus["reset_unknowns"],
            "verilator_failures": verilator["failures"]}


def report(records):
    """Prints the mismatch lines of each run, then the figures."""
    icarus = parse_record(records[0])
    verilator = parse_record(records[1])
    values = figures(icarus, verilator)
    for name, record in (("icarus", icarus), ("verilator", verilator)):
        print(f"encoder_sim: {name} {record['checks']} checks, {record['failures']} mismatches, "
              f"{record['reset_unknowns']} unknown outputs around reset", flush=True)
        for line in (record["mismatches"] + record["unknowns"])[:40]:
            print(f"encoder_sim: {name} {line}")
    for name in ("failures", "reset_unknowns", "verilator_failures"):
        print(f"{name} = {values[name]}")


def run(step, command, log_path):
    print(f"encoder_sim: {step}", flush=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read().splitlines()[-20:]
        for line in tail:
            print(f"encoder_sim: | {line}", file=sys.stderr)
        raise BenchError(f"{step} failed with exit code {result.returncode}, log {log_path}")
    print(f"encoder_sim: {step} took {elapsed:.1f} s", flush=True)


def simulate(folder):
    """Builds and runs the bench under both simulators in a fresh folder; returns the two records."""
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    icarus = os.path.join(folder, "icarus")
    verilator = os.path.join(folder, "verilator")
    for path in (icarus, verilator):
        if os.path.exists(path):
            shutil.rmtree(path)
        os.makedirs(path)

    # Write the ideal parameter set for this run
    parameters = os.path.join(folder, "ideal.params")
    run("writing the ideal model parameters",
        [sys.executable, os.path.join(ROOT, "model", "params.py"), "--ideal", parameters],
        os.path.join(folder, "params.log"))
    plusargs = [f"+orrfoldsense_params={parameters}"]

    # Compile and run under Icarus Verilog
    image = os.path.join(icarus, "encoder_sim.vvp")
    run("compiling with Icarus Verilog", ["iverilog", "-g2012", "-s", TOP, "-o", image] + sources,
        os.path.join(icarus, "compile.log"))
    icarus_record = os.path.join(icarus, "record.txt")
    run("running under Icarus Verilog", ["vvp", "-n", image] + plusargs + [f"+record={icarus_record}"],
        os.path.join(icarus, "run.log"))

    # Build and run under Verilator, on two make jobs because the machine is shared
    objects = os.path.join(verilator, "obj")
    run("building with Verilator",
        ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", TOP, "-Mdir", objects, "-j", "2"]
        + sources, os.path.join(verilator, "build.log"))
    verilator_record = os.path.join(verilator, "record.txt")
    run("running under Verilator", [os.path.join(objects, "V" + TOP)] + plusargs + [f"+record={verilator_record}"],
        os.path.join(verilator, "run.log"))
    return icarus_record, verilator_record


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "--records":
            records = argv[2:4]
        elif len(argv) == 1:
            folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "encoder_sim")
            os.makedirs(folder, exist_ok=True)
            records = simulate(os.path.abspath(folder))
        else:
            print("usage: encoder_sim.py [--records ICARUS_RECORD VERILATOR_RECORD]", file=sys.stderr)
            return 2
        report(records)
    except (BenchError, OSError) as error:
        print(f"encoder_sim: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
