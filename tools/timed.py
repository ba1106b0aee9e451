#!/usr/bin/env python3
"""Run a command and print its CPU and wall time."""

import resource
import subprocess
import sys
import time


def run(command):
    """Run command with its output passed through; return its exit status, CPU s and wall s."""
    if not command:
        raise ValueError("no command to time")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    status = subprocess.run(command).returncode
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return status, cpu, wall


def main(argv):
    if len(argv) < 2:
        print("usage: timed.py COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    try:
        status, cpu, wall = run(argv[1:])
    except OSError as error:
        print(f"timed: {error}", file=sys.stderr)
        return 127
    sys.stdout.flush()
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
