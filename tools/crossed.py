#!/usr/bin/env python3
"""Crossed corners"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

# Crossing, corner it starts from, settings moved
CROSSINGS = (
    ("ss_cold_vdd_high", "ss_cold", {"vdd": 0.735}),
    ("ff_hot_vdd_low", "ff_cold", {"temp": 85, "vdd": 0.665}),
    ("ff_rc_high", "ff_cold", {"rspread": 1.2, "cspread": 1.2}),
    ("ss_hot_r_low_c_high", "ss_hot", {"rspread": 0.8, "cspread": 1.2}),
    ("ss_hot_r_high_c_low", "ss_hot", {"rspread": 1.2, "cspread": 0.8}),
)

# Longest first, so that two workers finish together
BENCHES = ("dco", "sampler", "demux2", "ctle")

FIGURE = re.compile(r"^(\w+) = (.*?)\s*$", re.MULTILINE)
FAILURE = re.compile(r"^.*\bfailed: .*$", re.MULTILINE)
HEADER_SETTINGS = {
    "temp": re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE),
    "vdd": re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE),
    "rspread": re.compile(r"^\.param\s+rspread\s*=\s*(\S+)\s*$", re.MULTILINE),
    "cspread": re.compile(r"^\.param\s+cspread\s*=\s*(\S+)\s*$", re.MULTILINE),
}
MODEL_CARD = re.compile(r"^\.include\s+\S*7nm_(\w+)\.pm\s*$", re.MULTILINE | re.IGNORECASE)


class CrossedError(RuntimeError):
    pass


def runs():
    """Every crossing and bench as (crossing, bench, corner, settings), longest benches first."""
    return [(crossing, bench, corner, settings) for bench in BENCHES for crossing, corner, settings in CROSSINGS]


def at_flags(settings):
    flags = []
    for name, value in settings.items():
        flags += ["--at", f"{name}={value:g}"]
    return flags


def run_one(folder, config, signoff, crossing, bench, corner, settings):
    """Run one bench at one crossing, its console in BENCH.log and its exit status in BENCH.status."""
    place = folder / crossing
    place.mkdir(parents=True, exist_ok=True)
    command = [signoff, "sim", "-j", "1", "--out", str(place / bench), config, bench, "--corner", corner,
               *at_flags(settings)]
    print(f"crossed: {crossing} {bench} started: {' '.join(command)}", flush=True)
    with open(place / f"{bench}.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)

        # Wait on this child alone, because RUSAGE_CHILDREN would mix the two workers' runs
        _, wait_status, usage = os.wait4(process.pid, 0)
    status = os.waitstatus_to_exitcode(wait_status)
    cpu = usage.ru_utime + usage.ru_stime
    (place / f"{bench}.cpu").write_text(f"{cpu:.1f}\n")
    (place / f"{bench}.status").write_text(f"{status}\n")
    print(f"crossed: {crossing} {bench} ended with exit {status} after {cpu:.0f} CPU s", flush=True)
    return status


def run_all(folder, config, signoff, jobs):
    """Run every crossing and bench, jobs at a time; return the number that exited non-zero."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, folder, config, signoff, *entry) for entry in runs()]
        return sum(1 for future in futures if future.result() != 0)


def load_limits(limits_path, config_path):
    """Corners, rows and as-printed figures of the specification, keyed by name."""
    limits = tomllib.loads(pathlib.Path(limits_path).read_text())
    config = tomllib.loads(pathlib.Path(config_path).read_text())
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    rows = [row for row in limits.get("spec", []) if "min" in row or "max" in row]
    as_printed = {f"{bench['name']}.{name}" for bench in config.get("bench", []) for name in bench.get("as_printed", [])}
    if not corners or not rows:
        raise CrossedError(f"{limits_path} has no corners or no rows with a limit")
    return corners, rows, as_printed


def crossing_settings(corner, settings):
    """The process and values that a crossing runs at: its corner's, with the moved settings."""
    values = {"process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
              "rspread": float(corner["params"]["rspread"]), "cspread": float(corner["params"]["cspread"])}
    values.update({name: float(value) for name, value in settings.items()})
    return values


def check_header(header, expected):
    """Fail unless the header that every deck of a run includes holds the crossing's process and values."""
    text = header.read_text(errors="replace")
    cards = MODEL_CARD.findall(text)
    if [card.lower() for card in cards] != [expected["process"].lower()]:
        raise CrossedError(f"{header} includes model cards {cards}, not {expected['process']}")
    for name, pattern in HEADER_SETTINGS.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise CrossedError(f"{header} sets {name} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise CrossedError(f"{header} sets {name} to {found[0]!r}") from None
        if not math.isclose(value, expected[name], rel_tol=1e-6, abs_tol=1e-9):
            raise CrossedError(f"{header} sets {name} = {value:g}, not {expected[name]:g}")


def read_figures(log):
    """Every figure that a bench log printed as 'name = number'; a garbled or conflicting one fails."""
    figures = {}
    for name, text in FIGURE.findall(log.read_text(errors="replace")):
        try:
            value = float(text)
        except ValueError:
            raise CrossedError(f"{log} printed {name} = {text!r}, not a number") from None
        if not math.isfinite(value):
            raise CrossedError(f"{log} printed {name} = {text}")
        if name in figures and figures[name] != value:
            raise CrossedError(f"{log} printed {name} twice, {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def judge(row, value, as_printed):
    """Whether a figure holds its row, and the limit in words."""
    words = []
    holds = True
    if "min" in row:
        words.append(f"at least {row['min']:g}")
        holds = holds and value >= row["min"]
    if "max" in row:
        words.append(f"at most {row['max']:g}")
        holds = holds and value <= row["max"]

    # Refuse a lone max met by a negative figure unless the bench prints it as it is, as sign-off does
    if "max" in row and "min" not in row and value < 0 <= row["max"] and row["figure"] not in as_printed:
        words.append("negative and not as printed")
        holds = False
    return holds, " and ".join(words)


def judge_run(folder, crossing, bench, expected, rows, as_printed):
    """Summary lines and verdict of one bench at one crossing."""
    place = folder / crossing
    lines = []
    failed = False

    # Read the exit status
    try:
        status = int((place / f"{bench}.status").read_text().strip())
    except (OSError, ValueError):
        status = None
    if status is None:
        lines.append(f"  {bench}: no exit status, failed")
        return lines, True
    if status != 0:
        failed = True

    # Check the run's settings and read its figures
    logs = sorted((place / bench / "spec" / bench).glob("*/command.log"))
    figures = {}
    if len(logs) != 1:
        lines.append(f"  {bench}: exit {status}, {len(logs)} bench logs under {place / bench}, failed")
        return lines, True
    try:
        check_header(logs[0].parent / "header.spice", expected)
        figures = read_figures(logs[0])
    except (OSError, CrossedError) as error:
        lines.append(f"  {bench}: exit {status}, {error}, failed")
        return lines, True
    cpu = figures.get("cpu_s")
    cpu_text = f"cpu_s {cpu:g}" if cpu is not None else "no cpu_s"
    try:
        cpu_text += f", signoff sim {float((place / f'{bench}.cpu').read_text()):.0f} CPU s"
    except (OSError, ValueError):
        pass
    lines.append(f"  {bench}: exit {status}, {cpu_text}{', failed' if status != 0 else ''}")
    failures = FAILURE.findall(logs[0].read_text(errors="replace"))
    if failures:
        lines.append(f"    {failures[-1].strip()}")
        failed = True

    # Judge every row on this bench's figures
    bound = [row for row in rows if row["figure"].split(".", 1)[0] == bench]
    for row in bound:
        name = row["figure"].split(".", 1)[1]
        unit = f" {row['unit']}" if "unit" in row else ""
        if name not in figures:
            lines.append(f"    {row['name']}: no {name} printed, failed")
            failed = True
            continue
        holds, limit = judge(row, figures[name], as_printed)
        lines.append(f"    {row['name']}: {name} = {figures[name]:g}{unit}, {limit}, {'holds' if holds else 'missed'}")
        failed = failed or not holds
    if not bound:
        shown = [f"{name} = {value:g}" for name, value in figures.items() if name != "cpu_s"]
        if not shown:
            lines.append(f"    no row binds a {bench} figure, and it printed none, failed")
            failed = True
        else:
            lines.append(f"    no row binds a {bench} figure; it printed {', '.join(shown)}")
    return lines, failed


def summarise(folder, limits_path, config_path):
    """Write FOLDER/summary.txt and return the list of failed runs."""
    folder = pathlib.Path(folder)
    corners, rows, as_printed = load_limits(limits_path, config_path)
    try:
        commit = (folder / "commit").read_text().strip() or "unknown"
    except OSError:
        commit = "unknown"
    lines = [f"Crossed corners, commit {commit}, schematic, signoff sim -j 1 for each bench"]
    failures = [] if commit != "unknown" else ["commit"]

    for crossing, corner_name, settings in CROSSINGS:
        expected = crossing_settings(corners[corner_name], settings)
        moved = ", ".join(f"{name} {value:g}" for name, value in settings.items())
        lines.append(f"{crossing}: {corner_name} with {moved} ({expected['process']}, vdd {expected['vdd']:g} V, "
                     f"{expected['temp']:g} C, rspread {expected['rspread']:g}, cspread {expected['cspread']:g})")
        for bench in BENCHES:
            run_lines, failed = judge_run(folder, crossing, bench, expected, rows, as_printed)
            lines += run_lines
            if failed:
                failures.append(f"{crossing}/{bench}")

    total = len(CROSSINGS) * len(BENCHES)
    if failures:
        lines.append(f"FAIL: {len(failures)} of {total} runs failed: {', '.join(failures)}")
    else:
        lines.append(f"PASS: {total} runs, every row holds")
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    return lines, failures


def main(argv):
    parser = argparse.ArgumentParser(description="Run or summarise the blocks' benches at the crossed corners")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("folder")
    run.add_argument("config")
    run.add_argument("--signoff", default="signoff")
    run.add_argument("--jobs", type=int, default=2)
    summary = commands.add_parser("summary")
    summary.add_argument("folder")
    summary.add_argument("limits")
    summary.add_argument("config")
    arguments = parser.parse_args(argv)

    if arguments.command == "run":
        failed = run_all(pathlib.Path(arguments.folder), arguments.config, arguments.signoff, arguments.jobs)
        print(f"crossed: {len(runs())} runs, {failed} exited non-zero", flush=True)
        return 1 if failed else 0

    try:
        lines, failures = summarise(arguments.folder, arguments.limits, arguments.config)
    except (OSError, KeyError, tomllib.TOMLDecodeError, CrossedError) as error:
        print(f"crossed: no summary: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"crossed: summary in {pathlib.Path(arguments.folder) / 'summary.txt'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
