#!/usr/bin/env python3
# Extracted core with its fingers merged
#
# Magic extracts every finger of a device as a transistor of its own, which makes the core
# about six times slower to simulate than its schematic. This writes the same netlist with the
# parallel fingers of each device joined again in the schematic's form (W and nf, or the network
# unit with m), dummies tied on every terminal left out, and every extracted capacitor kept.
# A group wider than the kit's widest model bin is written as several devices.

import re
import sys
from collections import OrderedDict

# network unit, which the schematic multiplies with m so that every branch stays in one model bin
UNIT = ("sky130_fd_pr__nfet_01v8", "0.45", "2.1")
WIDEST = 400.0

DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")


class BadNetlist(Exception):
    pass


def log(text):
    print(f"merge_fingers: {text}", file=sys.stderr, flush=True)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def number(text):
    """A SPICE number, with its scale suffix."""
    match = VALUE.match(text)
    if not match:
        raise BadNetlist(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def merge(lines):
    """The netlist lines with parallel fingers joined."""
    head, tail, groups = [], [], OrderedDict()
    inside = False
    fingers = dropped = 0
    for line in lines:
        stripped = line.strip()
        if stripped.lower().startswith(".subckt"):
            inside = True
            head.append(line)
            continue
        if not inside:
            head.append(line)
            continue
        if not stripped.startswith("X"):
            tail.append(line)
            continue
        match = DEVICE.match(stripped)
        if not match:
            raise BadNetlist(f"unread device line: {stripped}")
        drain, gate, source, body, model, rest = match.groups()
        values = dict(PARAMETER.findall(rest))
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in values:
                raise BadNetlist(f"no {key} on: {stripped}")
        fingers += 1
        # a dummy has every terminal on one net; a gate capacitor keeps its gate apart
        if drain == source == gate:
            dropped += 1
            continue
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, body, model, values["w"], values["l"])
        groups.setdefault(key, []).append(values)
    if not inside:
        raise BadNetlist("no .subckt line")

    devices = []
    chunks = []
    for (ends, gate, body, model, width, length), members in groups.items():
        most = max(1, int(WIDEST // number(width)))
        for start in range(0, len(members), most):
            chunks.append(((ends, gate, body, model, width, length), members[start:start + most]))
    for index, ((ends, gate, body, model, width, length), members) in enumerate(chunks):
        count = len(members)
        total = {key: sum(number(member[key]) for member in members) for key in ("ad", "as", "pd", "ps")}
        if (model, width, length) == UNIT:
            size = f"W={width} L={length} mult={count} m={count}" if count > 1 else f"W={width} L={length}"
            share = {key: value / count for key, value in total.items()}
        else:
            size = f"W={number(width) * count:.6g} L={length} nf={count}"
            share = total
        geometry = " ".join(f"{key}={share[key]:.6g}" for key in ("ad", "as", "pd", "ps"))
        devices.append(f"XM{index} {ends[0]} {gate} {ends[1]} {body} {model} {size} {geometry}\n")
    log(f"{fingers} fingers, {dropped} dummies left out, {len(devices)} devices written")
    return head + devices + tail


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        result = merge(lines)
    except (OSError, BadNetlist) as error:
        log(str(error))
        return 1
    with open(argv[2], "w") as handle:
        handle.writelines(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
