#!/usr/bin/env python3
# Model ramp against the transistor ramp at one corner

import os
import re
import resource
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, HERE)

import blocks  # noqa: E402
import codes_post  # noqa: E402
import model_sndr  # noqa: E402
import params  # noqa: E402
import spectrum  # noqa: E402

RAMP_DECK = os.path.join(ROOT, "benches", "ramp_fast.sp")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class AgreeError(Exception):
    pass


def log(text):
    print(f"model_agree: {text}", file=sys.stderr, flush=True)


def inline(path, seen=()):
    """The deck's text with its .include lines replaced by the files, which are project paths."""
    if path in seen:
        raise AgreeError(f"{path} includes itself")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\.include\s+(\S+)", line.strip(), re.IGNORECASE)
            if match:
                lines += inline(os.path.join(ROOT, match.group(1)), seen + (path,))
            else:
                lines.append(line.rstrip("\n"))
    return lines


def number(text, values):
    """A SPICE number or a braced expression of period and numbers with SPICE suffixes."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    expression = re.sub(r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum])\b",
                        lambda match: f"({match.group(1)}*{SCALE[match.group(2)]})", text)
    for name, value in values.items():
        expression = re.sub(rf"\b{name}\b", repr(value), expression)
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expression):
        raise AgreeError(f"cannot evaluate '{text}'")
    return float(eval(expression))


def ramp_input(lines, period):
    """The input source's PWL points (s, V) from the ramp deck."""
    text = []
    for line in lines:
        if text and line.startswith("+"):
            text.append(line[1:])
        elif text:
            break
        elif re.match(r"^Vin\s+vin_src\s+0\s+PWL\(", line):
            text.append(line.split("PWL(", 1)[1])
    if not text:
        raise AgreeError("the ramp deck has no Vin PWL source")
    body = " ".join(text)
    if ")" not in body:
        raise AgreeError("the Vin PWL source is not closed")
    words = re.findall(r"\{[^}]*\}|\S+", body.split(")")[0])
    if len(words) % 2:
        raise AgreeError("the Vin PWL source has an odd number of values")
    points = [(number(words[k], {"period": period}), number(words[k + 1], {"period": period}))
              for k in range(0, len(words), 2)]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise AgreeError("the Vin PWL times do not rise")
    return points


def transistor_codes(folder):
    """Codes of the 128 ramp samples from the transistor run, read as codes_post reads them."""
    setup = codes_post.read_setup(os.path.join(folder, "setup.txt"))
    time, signals = codes_post.read_wave(os.path.join(folder, "wave.dat"))
    vdd = codes_post.setup_number(setup, "vdd")
    period = codes_post.setup_number(setup, "period")
    edges = codes_post.rising_edges(time, signals["clk"], 0.5 * vdd)
    latency, all_seen = 0.0, True
    for edge, code in zip(codes_post.setup_list(setup, "marker_edges"), codes_post.setup_list(setup, "marker_codes")):
        cycles, seen = codes_post.measure_latency(time, signals, edges, edge, code,
                                                  codes_post.setup_number(setup, "marker_tolerance", int),
                                                  period, vdd, 4)
        latency = max(latency, cycles)
        all_seen = all_seen and seen

    # Read a ramp whose markers never appear one register stage late, as codes_post does, so that
    # a converter that misreads them is still compared and not refused
    if not all_seen:
        latency = 1.7
        print(f"model_agree: a marker code was never read; the ramp is read {latency} cycles after each edge")
    first = codes_post.setup_number(setup, "ramp_first_edge", int)
    count = codes_post.setup_number(setup, "ramp_samples", int)
    return first, codes_post.sample_codes(time, signals, edges, first, count, latency, period, vdd)


def compare(transistor, model):
    if len(transistor) != len(model) or not transistor:
        raise AgreeError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    matching = sum(1 for a, b in zip(transistor, model) if a == b)
    return matching, max(abs(a - b) for a, b in zip(transistor, model))


def main():
    try:
        folder = model_sndr.environment("SIGNOFF_DIR")
        header = model_sndr.environment("SIGNOFF_HEADER")
        netlist = model_sndr.environment("SIGNOFF_NETLIST")
        vdd = float(model_sndr.environment("SIGNOFF_VDD"))
        corner = model_sndr.environment("SIGNOFF_CORNER")

        # Start the transistor ramp, the ramp_fast deck with its includes inlined, and run the model's
        # block runs beside it, two single-threaded simulations at once
        lines = inline(RAMP_DECK)
        period = blocks.PERIOD
        points = ramp_input(lines, period)
        shutil.copy(os.path.join(ROOT, "build", "encoder.vvp"), os.path.join(folder, "encoder.vvp"))
        body = [line.replace("$ROOT/build/encoder.vvp", "./encoder.vvp") for line in lines[1:]]
        text = "\n".join([lines[0], f".include {header}", f".include {netlist}", blocks.OPTIONS] + body) + "\n"
        ramp = blocks.start_deck(folder, "ramp", text)
        try:
            values = blocks.block_runs(os.path.join(folder, "blocks"), header, netlist, vdd)
        except BaseException:
            ramp.kill()
            raise
        parameter_file = os.path.join(folder, "orrfoldsense.params")
        params.write(parameter_file, values, [f"Block runs at {corner}, no mismatch"])
        blocks.finish_deck(folder, "ramp", ramp)
        first, transistor = transistor_codes(folder)

        # Model ramp with the same input
        pwl = os.path.join(folder, "ramp.pwl")
        with open(pwl, "w") as handle:
            handle.write("".join(f"{instant * 1e9:.6f} {level:.7f}\n" for instant, level in points))
        record = os.path.join(folder, "model_codes.txt")
        model_sndr.run_model(folder, parameter_file, [f"+pwl={pwl}", f"+first={first}",
                                                      f"+samples={len(transistor)}"], record)
        model = [int(code) for code in spectrum.read_codes(record, first, len(transistor))]
        matching, difference = compare(transistor, model)
    except (AgreeError, blocks.BlockRunError, codes_post.BenchDataError, spectrum.SpectrumError,
            params.ParameterError, subprocess.CalledProcessError, OSError) as error:
        log(f"error: {error}")
        return 1
    print("model_agree: transistor codes " + " ".join(str(code) for code in transistor))
    print("model_agree: model codes      " + " ".join(str(code) for code in model))
    for sample, (a, b) in enumerate(zip(transistor, model)):
        if a != b:
            print(f"model_agree: sample {first + sample} transistor {a} model {b}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"matching_codes = {matching}")
    print(f"max_code_difference = {difference}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
