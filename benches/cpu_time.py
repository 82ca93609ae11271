#!/usr/bin/env python3
# CPU time of the simulator run
import argparse
import os
import sys


class BadInput(Exception):
    pass


def read_stat(proc, pid):
    """Returns (name, parent, ticks) of one process, ticks being its user plus system time."""
    path = os.path.join(proc, str(pid), "stat")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")

    # The name sits in parentheses and may itself hold spaces or parentheses
    opening, closing = text.find("("), text.rfind(")")
    if opening < 0 or closing < opening:
        raise BadInput(f"{path}: no process name")
    fields = text[closing + 1:].split()
    if len(fields) < 13:
        raise BadInput(f"{path}: only {len(fields)} fields after the name")
    try:
        parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
    except ValueError:
        raise BadInput(f"{path}: parent or times not whole numbers")
    return text[opening + 1:closing], parent, user + system


def simulator_seconds(name, start, proc="/proc", ticks_per_second=None):
    """CPU seconds of the nearest ancestor of process 'start' (itself included) called 'name'."""
    if ticks_per_second is None:
        ticks_per_second = os.sysconf("SC_CLK_TCK")
    pid = start
    while pid > 0:
        found, parent, ticks = read_stat(proc, pid)
        if found == name:
            return ticks / ticks_per_second
        pid = parent
    raise BadInput(f"no process called {name} above process {start}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--name", default="ngspice")
    parser.add_argument("--proc", default="/proc")
    parser.add_argument("--pid", type=int, default=os.getppid())
    parser.add_argument("--ticks", type=int, default=None)
    arguments = parser.parse_args(argv[1:])
    try:
        seconds = simulator_seconds(arguments.name, arguments.pid, arguments.proc, arguments.ticks)
    except BadInput as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
