#!/usr/bin/env python3
"""CPU time of each bench and fault of a sign-off run."""

import hashlib
import pathlib
import re
import sys
import tomllib

CPU = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)


class TimesError(RuntimeError):
    pass


def cpu_seconds(log):
    """The last 'cpu_s = N' line of a log, or None when there is none; a garbled value fails."""
    found = CPU.findall(log.read_text(errors="replace"))
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise TimesError(f"{log}: cpu_s = {found[-1]!r} is not a number") from None
    if not value >= 0:
        raise TimesError(f"{log}: cpu_s = {found[-1]} is not a time")
    return value


def bench_times(folder):
    """[(bench, corner, CPU s or None)] of every bench run in the spec folder."""
    spec = folder / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec} not found: no bench ran")
    rows = []
    for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        logs = [run / name for name in ("command.log", "run.log") if (run / name).is_file()]
        rows.append((run.parent.name, run.name, cpu_seconds(logs[0]) if logs else None))
    if not rows:
        raise TimesError(f"{spec} holds no bench run")
    return rows


def clean_log(folder, command):
    """The log of a command fault's run on the clean copy, named by the command's hash."""
    return folder / "faults" / f"clean-{hashlib.sha256(command.encode()).hexdigest()[:8]}.log"


def fault_logs(folder, fault):
    """The logs whose cpu_s lines make up a fault's cost: reruns of its row, or its command clean and planted."""
    name = re.sub(r"[^\w.-]", "_", fault.get("name") or pathlib.Path(fault.get("patch", "")).stem)
    planted = folder / "faults" / name
    if "command" in fault:
        return name, planted, [clean_log(folder, fault["command"]), planted / "command.log"]
    return name, planted, sorted(planted.glob("run/spec/*/*/command.log"))


def wall_seconds(paths):
    """Seconds from the first command line that signoff wrote for these runs to the last file they wrote."""
    starts, ends = [], []
    for path in paths:
        if path.is_dir():
            files = [item for item in path.rglob("*") if item.is_file()]
        else:
            files = [item for item in (path, path.with_name(path.name + ".cmd")) if item.is_file()]
        starts += [item.stat().st_mtime for item in files if item.name.endswith(".cmd")]
        ends += [item.stat().st_mtime for item in files]
    if not starts or not ends:
        return None
    return max(ends) - min(starts)


def fault_times(folder, faults):
    """[(fault, CPU s or None, wall s or None)] of every [[fault]] of the configuration."""
    rows = []
    for fault in faults:
        name, planted, logs = fault_logs(folder, fault)
        found = [cpu_seconds(log) if log.is_file() else None for log in logs]
        cpu = sum(found) if found and None not in found else None
        rows.append((name, cpu, wall_seconds([planted] + [log for log in logs if log.parent != planted])))
    return rows


def shown(seconds):
    return "not reported" if seconds is None else f"{seconds:.0f}"


def main(argv):
    if len(argv) != 3:
        print("usage: bench_times.py SIGNOFF_FOLDER CONFIGURATION", file=sys.stderr)
        return 2
    folder, config = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    try:
        faults = tomllib.loads(config.read_text()).get("fault", [])
        benches = bench_times(folder)
        planted = fault_times(folder, faults)
    except (OSError, tomllib.TOMLDecodeError, TimesError) as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1

    # Print each bench at each corner
    print(f"{'bench':<10} {'corner':<14} {'CPU s':>12}")
    for bench, corner, seconds in benches:
        print(f"{bench:<10} {corner:<14} {shown(seconds):>12}")
    bench_total = sum(seconds for _, _, seconds in benches if seconds is not None)
    print(f"{'benches':<25} {bench_total:>12.0f}")

    # Print each fault, clean and planted runs together
    print(f"{'fault':<25} {'CPU s':>12} {'wall s':>12}")
    for name, seconds, wall in planted:
        print(f"{name:<25} {shown(seconds):>12} {shown(wall):>12}")
    fault_total = sum(seconds for _, seconds, _ in planted if seconds is not None)
    print(f"{'faults':<25} {fault_total:>12.0f}")
    print(f"benches and faults: {(bench_total + fault_total) / 60:.1f} CPU minutes")

    missing = [f"{bench} at {corner}" for bench, corner, seconds in benches if seconds is None]
    missing += [f"fault {name}" for name, seconds, _ in planted if seconds is None]
    if missing:
        print(f"bench times: no cpu_s from {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
