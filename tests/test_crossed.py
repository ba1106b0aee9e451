"""Crossed-corner summary"""

import pathlib

import pytest

from tools import crossed

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "rx16.limits.toml"
CONFIG = ROOT / "signoff" / "rx16.toml"
CARDS = {"tt": "TT", "ss": "SS", "ff": "FF"}


def header(values):
    """A corner header as sign-off writes it, at the given process and values."""
    return (f"* crossing temp={values['temp']} vdd={values['vdd']}\n"
            f".include /opt/pdk/asap7/models/ngspice/7nm_{CARDS[values['process']]}.pm\n"
            f".temp {values['temp']}\n.param vdd={values['vdd']}\n.param rspread={values['rspread']}\n"
            f".param cspread={values['cspread']}\n.param cwire=1.5e-16\n")


def write_run(folder, crossing, bench, log_text, status=0, values=None):
    """One bench's run folder at one crossing, as the make target leaves it."""
    corners, _, _ = crossed.load_limits(LIMITS, CONFIG)
    _, corner, settings = next(entry for entry in crossed.CROSSINGS if entry[0] == crossing)
    values = values or crossed.crossing_settings(corners[corner], settings)
    place = folder / crossing / bench / "spec" / bench / f"{corner}_moved"
    place.mkdir(parents=True)
    (place / "command.log").write_text(log_text)
    (place / "header.spice").write_text(header(values))
    if status is not None:
        (folder / crossing / f"{bench}.status").write_text(f"{status}\n")
    return values


def judge(folder, crossing, bench):
    corners, rows, as_printed = crossed.load_limits(LIMITS, CONFIG)
    _, corner, settings = next(entry for entry in crossed.CROSSINGS if entry[0] == crossing)
    return crossed.judge_run(folder, crossing, bench, crossed.crossing_settings(corners[corner], settings), rows,
                             as_printed)


def case(name):
    return (CASES / name).read_text()


def test_runs_cover_every_crossing_and_bench():
    print("twenty runs, with the crossing's settings as --at flags")
    runs = crossed.runs()
    assert len(runs) == 20
    assert len({(crossing, bench) for crossing, bench, _, _ in runs}) == 20
    flags = {crossing: crossed.at_flags(settings) for crossing, _, _, settings in runs}
    assert flags["ff_hot_vdd_low"] == ["--at", "temp=85", "--at", "vdd=0.665"]
    assert flags["ss_hot_r_low_c_high"] == ["--at", "rspread=0.8", "--at", "cspread=1.2"]


def test_crossing_moves_only_its_settings():
    print("ff_hot_vdd_low starts from ff_cold and moves its temperature and supply")
    corners, _, _ = crossed.load_limits(LIMITS, CONFIG)
    values = crossed.crossing_settings(corners["ff_cold"], {"temp": 85, "vdd": 0.665})
    assert values == {"process": "ff", "vdd": 0.665, "temp": 85.0, "rspread": 0.8, "cspread": 0.8}


def test_known_figure_holds_its_row(tmp_path):
    print("sampler at ss_hot_r_low_c_high: 5.25 mV against at most 10 mV, 20 seeds against at least 20")
    write_run(tmp_path, "ss_hot_r_low_c_high", "sampler", case("crossed_sampler_log.txt"))
    lines, failed = judge(tmp_path, "ss_hot_r_low_c_high", "sampler")
    print("\n".join(lines))
    assert not failed
    assert "    sampler_offset: offset_trimmed_mv = 5.25 mV, at most 10, holds" in lines
    assert "    sampler_seeds: seeds = 20, at least 20, holds" in lines
    assert lines[0] == "  sampler: exit 0, cpu_s 196"


@pytest.mark.parametrize("line, row", [("offset_trimmed_mv = 10.5", "sampler_offset"), ("seeds = 10", "sampler_seeds")])
def test_missed_row_fails(tmp_path, line, row):
    print(f"sampler log with {line}, which misses {row}")
    name = line.split(" = ")[0]
    text = "\n".join(other if not other.startswith(name + " = ") else line
                     for other in case("crossed_sampler_log.txt").splitlines())
    write_run(tmp_path, "ss_cold_vdd_high", "sampler", text)
    lines, failed = judge(tmp_path, "ss_cold_vdd_high", "sampler")
    print("\n".join(lines))
    assert failed
    assert any(entry.startswith(f"    {row}: ") and entry.endswith(", missed") for entry in lines)


@pytest.mark.parametrize("value, holds", [(3.9, True), (4.1, False)])
def test_min_and_max_rows_both_ways(value, holds):
    print(f"f_min_ghz = {value} against at most 3.96, f_max_ghz = {value} against at least 4.04")
    _, rows, as_printed = crossed.load_limits(LIMITS, CONFIG)
    low = next(row for row in rows if row["name"] == "dco_reach_low")
    high = next(row for row in rows if row["name"] == "dco_reach_high")
    assert crossed.judge(low, value, as_printed)[0] is holds
    assert crossed.judge(high, value, as_printed)[0] is not holds


def test_negative_figure_against_lone_max_needs_as_printed():
    print("boost_min_db = -1.1 is printed as it is, a negative fine step is not")
    _, rows, as_printed = crossed.load_limits(LIMITS, CONFIG)
    boost = next(row for row in rows if row["name"] == "boost_min")
    step = next(row for row in rows if row["name"] == "dco_fine_step")
    assert crossed.judge(boost, -1.1, as_printed)[0]
    assert not crossed.judge(boost, 0.4, as_printed)[0]
    assert not crossed.judge(step, -20, as_printed)[0]


@pytest.mark.parametrize("name", ["crossed_sampler_log_missing.txt", "crossed_sampler_log_garbled.txt"])
def test_missing_or_garbled_figure_fails(tmp_path, name):
    print(f"sampler log {name}")
    write_run(tmp_path, "ss_hot_r_high_c_low", "sampler", case(name))
    lines, failed = judge(tmp_path, "ss_hot_r_high_c_low", "sampler")
    print("\n".join(lines))
    assert failed
    assert not any(entry.endswith("holds") for entry in lines)


@pytest.mark.parametrize("line", ["offset_trimmed_mv = nan", "offset_trimmed_mv = 2.5\noffset_trimmed_mv = 12.5"])
def test_not_finite_or_conflicting_figure_fails(tmp_path, line):
    print(f"sampler log with {line!r}")
    write_run(tmp_path, "ss_hot_r_high_c_low", "sampler", f"{line}\nseeds = 20\ncpu_s = 196\n")
    lines, failed = judge(tmp_path, "ss_hot_r_high_c_low", "sampler")
    assert failed


def test_failed_bench_fails_though_its_figures_hold(tmp_path):
    print("sampler exited 1 with every figure inside its row")
    write_run(tmp_path, "ff_rc_high", "sampler", case("crossed_sampler_log.txt"), status=1)
    lines, failed = judge(tmp_path, "ff_rc_high", "sampler")
    assert failed
    assert lines[0].startswith("  sampler: exit 1")


def test_run_without_status_or_log_fails(tmp_path):
    print("a run with no exit status, and one with a status but no bench log")
    write_run(tmp_path, "ff_rc_high", "sampler", case("crossed_sampler_log.txt"), status=None)
    assert judge(tmp_path, "ff_rc_high", "sampler")[1]
    (tmp_path / "ff_rc_high" / "dco.status").write_text("0\n")
    lines, failed = judge(tmp_path, "ff_rc_high", "dco")
    assert failed
    assert "0 bench logs" in lines[0]


@pytest.mark.parametrize("moved", [{"vdd": 0.7}, {"temp": -10.0}, {"cspread": 1.2}, {"process": "tt"}])
def test_run_at_other_settings_fails(tmp_path, moved):
    print(f"a ff_hot_vdd_low run whose header has {moved}")
    corners, _, _ = crossed.load_limits(LIMITS, CONFIG)
    values = {**crossed.crossing_settings(corners["ff_cold"], {"temp": 85, "vdd": 0.665}), **moved}
    write_run(tmp_path, "ff_hot_vdd_low", "dco", case("crossed_dco_log.txt"), values=values)
    lines, failed = judge(tmp_path, "ff_hot_vdd_low", "dco")
    print("\n".join(lines))
    assert failed


def test_bench_without_rows_is_shown_and_judged_by_its_run(tmp_path):
    print("demux2 has no row: its figures are listed, and a log without figures fails")
    write_run(tmp_path, "ff_rc_high", "demux2", case("crossed_demux2_log.txt"))
    lines, failed = judge(tmp_path, "ff_rc_high", "demux2")
    assert not failed
    assert "window_ps = 39.75" in lines[1]
    write_run(tmp_path, "ss_cold_vdd_high", "demux2", "demux2 bench failed: no clock\n")
    assert judge(tmp_path, "ss_cold_vdd_high", "demux2")[1]


def test_summary_passes_only_when_every_run_holds(tmp_path):
    print("twenty runs that hold, then one sampler that misses")
    logs = {bench: case(f"crossed_{bench}_log.txt") for bench in crossed.BENCHES}
    for crossing, bench, _, _ in crossed.runs():
        write_run(tmp_path, crossing, bench, logs[bench])
    (tmp_path / "commit").write_text("e4b1fda\n")
    lines, failures = crossed.summarise(tmp_path, LIMITS, CONFIG)
    assert failures == []
    assert lines[0].startswith("Crossed corners, commit e4b1fda")
    assert lines[-1] == "PASS: 20 runs, every row holds"
    assert (tmp_path / "summary.txt").read_text().splitlines() == lines

    log = next((tmp_path / "ss_cold_vdd_high" / "sampler").rglob("command.log"))
    log.write_text(logs["sampler"].replace("offset_trimmed_mv = 5.250", "offset_trimmed_mv = 10.500"))
    lines, failures = crossed.summarise(tmp_path, LIMITS, CONFIG)
    assert failures == ["ss_cold_vdd_high/sampler"]
    assert lines[-1].startswith("FAIL: 1 of 20 runs failed")
    assert crossed.main(["summary", str(tmp_path), str(LIMITS), str(CONFIG)]) == 1


def test_summary_without_commit_fails(tmp_path):
    print("twenty runs that hold, with no commit recorded")
    logs = {bench: case(f"crossed_{bench}_log.txt") for bench in crossed.BENCHES}
    for crossing, bench, _, _ in crossed.runs():
        write_run(tmp_path, crossing, bench, logs[bench])
    lines, failures = crossed.summarise(tmp_path, LIMITS, CONFIG)
    assert failures == ["commit"]


def test_failure_line_is_shown_and_fails(tmp_path):
    print("a sampler log with every figure inside its row and a failure line")
    write_run(tmp_path, "ff_rc_high", "sampler",
              case("crossed_sampler_log.txt") + "sampler bench failed: trim search left seed 4 unresolved\n")
    lines, failed = judge(tmp_path, "ff_rc_high", "sampler")
    assert failed
    assert lines[1] == "    sampler bench failed: trim search left seed 4 unresolved"


def test_run_records_status_and_cpu(tmp_path):
    print("a stand-in signoff that prints its arguments and exits 3")
    signoff = tmp_path / "signoff"
    signoff.write_text("#!/bin/sh\necho \"$@\"\nexit 3\n")
    signoff.chmod(0o755)
    status = crossed.run_one(tmp_path / "run", "signoff/rx16.toml", str(signoff), "ff_hot_vdd_low", "ctle",
                             "ff_cold", {"temp": 85, "vdd": 0.665})
    place = tmp_path / "run" / "ff_hot_vdd_low"
    assert status == 3
    assert (place / "ctle.status").read_text() == "3\n"
    assert float((place / "ctle.cpu").read_text()) >= 0
    assert (place / "ctle.log").read_text().split() == [
        "sim", "-j", "1", "--out", str(place / "ctle"), "signoff/rx16.toml", "ctle", "--corner", "ff_cold",
        "--at", "temp=85", "--at", "vdd=0.665"]
