"""CPU time of the benches and faults of a sign-off run"""

import hashlib
import os
import sys

import pytest

from tools import bench_times, timed

CONFIG = """
[[fault]]
name = "trim"
patch = "tests/faults/trim.patch"
command = "tools/timed.py signoff sim model --corner tt"
says = "did not lock"

[[fault]]
patch = "tests/faults/fine_bits.patch"
fails = "spec:dco_fine_step"
"""


def write(path, text, mtime=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    if mtime is not None:
        os.utime(path, (mtime, mtime))
    return path


@pytest.fixture
def run(tmp_path):
    """A sign-off folder with two benches, a command fault and a fault on a row."""
    out = tmp_path / "out"
    write(out / "spec" / "lane" / "tt" / "command.log", "errors = 0\ncpu_s = 700\n")
    write(out / "spec" / "dco" / "ss_hot" / "command.log", "cpu_s = 90\nfine_step_ppm = 400\ncpu_s = 120\n")
    clean = hashlib.sha256(b"tools/timed.py signoff sim model --corner tt").hexdigest()[:8]
    write(out / "faults" / f"clean-{clean}.log.cmd", "cd x && bash\n", 1000)
    write(out / "faults" / f"clean-{clean}.log", "model tt: lock_time_us=27\ncpu_s = 150.5\nwall_s = 160\n", 1160)
    write(out / "faults" / "trim" / "command.log.cmd", "cd y && bash\n", 1170)
    write(out / "faults" / "trim" / "command.log", "did not lock\ncpu_s = 140\nwall_s = 150\n", 1320)
    for corner, cpu, start in (("tt", 100, 2000), ("ss_hot", 130, 2010)):
        folder = out / "faults" / "fine_bits" / "run" / "spec" / "dco" / corner
        write(folder / "command.log.cmd", "cd z\n", start)
        write(folder / "command.log", f"cpu_s = {cpu}\n", start + cpu)
    config = write(tmp_path / "rx16.toml", CONFIG)
    return out, config


def test_a_whole_run_is_reported(run, capsys):
    print("two benches and two faults, each with its cpu_s")
    out, config = run
    assert bench_times.main(["bench_times.py", str(out), str(config)]) == 0
    text = capsys.readouterr().out
    assert "lane       tt                      700" in text
    assert "dco        ss_hot                  120" in text
    assert "benches                            820" in text


def test_fault_cost_adds_the_clean_and_planted_runs(run):
    out, config = run
    rows = {name: (cpu, wall) for name, cpu, wall in bench_times.fault_times(out, bench_times.tomllib.loads(CONFIG)["fault"])}
    assert rows["trim"][0] == pytest.approx(290.5)
    assert rows["trim"][1] == pytest.approx(320)
    assert rows["fine_bits"][0] == pytest.approx(230)
    assert rows["fine_bits"][1] == pytest.approx(140)


def test_a_bench_without_cpu_s_fails(run, capsys):
    out, config = run
    write(out / "spec" / "model" / "tt" / "command.log", "model: failed: no ring\n")
    assert bench_times.main(["bench_times.py", str(out), str(config)]) == 1
    captured = capsys.readouterr()
    assert "not reported" in captured.out
    assert "model at tt" in captured.err


def test_a_bench_without_a_log_fails(run):
    out, config = run
    (out / "spec" / "model" / "ff_cold").mkdir(parents=True)
    assert bench_times.main(["bench_times.py", str(out), str(config)]) == 1


def test_a_fault_without_cpu_s_fails(run, capsys):
    out, config = run
    write(out / "faults" / "trim" / "command.log", "Traceback\n")
    assert bench_times.main(["bench_times.py", str(out), str(config)]) == 1
    assert "fault trim" in capsys.readouterr().err


def test_a_fault_that_never_ran_fails(run):
    out, config = run
    for path in (out / "faults").glob("clean-*"):
        path.unlink()
    assert bench_times.main(["bench_times.py", str(out), str(config)]) == 1


def test_a_garbled_cpu_s_fails(run):
    out, config = run
    write(out / "spec" / "lane" / "tt" / "command.log", "cpu_s = 7o0\n")
    assert bench_times.main(["bench_times.py", str(out), str(config)]) == 1


def test_a_missing_folder_fails(tmp_path):
    config = write(tmp_path / "rx16.toml", CONFIG)
    assert bench_times.main(["bench_times.py", str(tmp_path / "none"), str(config)]) == 1


def test_a_missing_configuration_fails(run):
    out, config = run
    assert bench_times.main(["bench_times.py", str(out), str(config) + ".gone"]) == 1


def test_timed_gives_the_cpu_of_its_command(capsys):
    print("half a second of CPU in a child reads between 0.3 and 1.5 s")
    status, cpu, wall = timed.run([sys.executable, "-c",
                                   "import time\nstart = time.process_time()\n"
                                   "while time.process_time() - start < 0.5: pass"])
    assert status == 0
    assert 0.3 < cpu < 1.5
    assert wall >= cpu * 0.5


def test_timed_keeps_the_exit_status(capsys):
    assert timed.main(["timed.py", sys.executable, "-c", "import sys; sys.exit(3)"]) == 3
    text = capsys.readouterr().out
    assert "cpu_s = " in text and "wall_s = " in text


def test_timed_fails_without_a_command():
    assert timed.main(["timed.py"]) == 2
    assert timed.main(["timed.py", "/nonexistent/command"]) == 127
