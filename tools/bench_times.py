#!/usr/bin/env python3
"""CPU time of each bench run in a sign-off folder."""

import pathlib
import re
import sys


def cpu_seconds(log):
    """The last 'cpu_s = N' line of a bench log, or None."""
    found = re.findall(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    return float(found[-1]) if found else None


def main():
    if len(sys.argv) != 2:
        print("usage: bench_times.py SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    spec = pathlib.Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        print(f"{spec} not found: no bench ran", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'bench':<10} {'corner':<14} {'CPU s':>8}")
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        logs = sorted(folder.glob("command.log")) + sorted(folder.glob("run.log"))
        seconds = cpu_seconds(logs[0]) if logs else None
        shown = "not reported" if seconds is None else f"{seconds:8.0f}"
        total += seconds or 0.0
        print(f"{folder.parent.name:<10} {folder.name:<14} {shown:>8}")
    print(f"{'total':<25} {total:8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
