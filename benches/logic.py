#!/usr/bin/env python3
"""Logic bench"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cpu_seconds  # noqa: E402
from benches.lane_logic import runner  # noqa: E402
from tools import logic_depth  # noqa: E402

RESET_TEST = ROOT / "tests" / "rtl" / "reset_test.sv"
RESET_FIGURE = re.compile(r"^reset_unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(base) / "logic" if base else ROOT / "build" / "logic"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def tally(records, reported):
    """Failed checks, cases and passed calibration-failure cases over every case that cocotb ran.

    A case that cocotb reports but that left no record crashed before its checks ended,
    so it counts as one failed check.
    """
    if not reported:
        raise BenchError("cocotb reported no case")
    by_name = {}
    for record in records:
        if record["case"] in by_name:
            raise BenchError(f"case {record['case']} recorded twice")
        by_name[record["case"]] = record
    unknown = sorted(set(by_name) - set(reported))
    if unknown:
        raise BenchError(f"records of cases that cocotb did not report: {unknown}")
    failures, cal_fail, rows = 0, 0, []
    for name, failed in reported.items():
        record = by_name.get(name)
        if record is None:
            failures += 1
            rows.append((name, "FAIL", 0, ["crashed before its checks ended"]))
            continue
        if record["result"] == "PASS" and failed:
            raise BenchError(f"case {name} recorded PASS but cocotb reports a failure")
        failures += len(record["failed"])
        if record["cal_fail"] and record["result"] == "PASS":
            cal_fail += 1
        rows.append((name, record["result"], record["checks"], record["failed"]))
    return failures, len(reported), cal_fail, rows


def reset_test(folder):
    """Run the Icarus reset test and return its count of unknown output bits."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = folder / "reset_test.vvp"
    sources = [str(path) for path in runner.rtl_sources()] + [str(RESET_TEST)]
    print("reset test: compiling with Icarus", flush=True)
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], cwd=folder,
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"Icarus could not compile the reset test:\n{built.stderr[-3000:]}")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    for line in ran.stdout.splitlines():
        if not RESET_FIGURE.match(line):
            print(f"reset test: {line}", flush=True)
    found = RESET_FIGURE.findall(ran.stdout)
    if ran.returncode != 0 or len(found) != 1:
        raise BenchError(f"reset test exited {ran.returncode} with {len(found)} counts:\n{ran.stderr[-2000:]}")
    return int(found[0])


def main():
    folder = work_folder()
    print(f"logic bench: building rx_digital with Verilator in {folder}", flush=True)
    simulator = runner.build(folder / "verilator")
    print("logic bench: running the cases around the link model", flush=True)
    records, reported = runner.run(simulator, folder / "verilator")
    failures, cases, cal_fail, rows = tally(records, reported)
    unknown = reset_test(folder)
    print("logic bench: mapping rx_digital to the slow library for its logic depth", flush=True)
    depth, start, end, _ = logic_depth.measure("rx_digital", logic_depth.default_sources(), folder / "depth")
    print(f"deepest path: {depth} cells from {start} to {end}", flush=True)

    # Report
    print(f"{'case':<26} {'result':<6} {'checks':>6}  failed checks")
    for name, result, count, failed in rows:
        print(f"{name:<26} {result:<6} {count:>6}  {', '.join(failed)}".rstrip())
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"cal_fail_cases = {cal_fail}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"logic_depth = {depth}")
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, runner.BenchError, logic_depth.DepthError, OSError, ValueError, KeyError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
