"""Launch-shift check"""

import pytest

from tools import launch_shift

LANE_LOG = "lane: corner ss_hot\nerrors = 0\nbits = 127\neye_height_mv = 206.4\n{lines}cpu_s = 2038\n"


def write_run(folder, lines, shift=0.2):
    """A lane run folder as `signoff sim --out` leaves it, with the given figure lines."""
    path = folder / "spec" / "lane" / "ss_hot"
    path.mkdir(parents=True)
    if shift:
        lines += f"launch_shift_ui = {shift}\n"
    (path / "command.log").write_text(LANE_LOG.format(lines=lines))
    return folder


def balances(tmp_path, unshifted_line, shifted_line):
    unshifted = write_run(tmp_path / "unshifted", unshifted_line, shift=0)
    shifted = write_run(tmp_path / "shifted", shifted_line)
    return (launch_shift.vote_balance(launch_shift.lane_log(unshifted), shifted=False),
            launch_shift.vote_balance(launch_shift.lane_log(shifted), shifted=True))


@pytest.mark.parametrize("unshifted, shifted", [("-0.375", "0.34"), ("0.06", "-0.12")])
def test_opposite_signs_pass_in_both_orders(tmp_path, unshifted, shifted):
    print(f"balance {unshifted} unshifted against {shifted} shifted")
    found = balances(tmp_path, f"vote_balance = {unshifted}\n", f"vote_balance = {shifted}\n")
    assert found == (float(unshifted), float(shifted))
    launch_shift.check(*found)


@pytest.mark.parametrize("unshifted, shifted", [(0.06, 0.34), (-0.375, -0.03)])
def test_equal_signs_fail(unshifted, shifted):
    print(f"balance {unshifted:+} unshifted against {shifted:+} shifted")
    with pytest.raises(launch_shift.ShiftError):
        launch_shift.check(unshifted, shifted)


def test_missing_log_fails(tmp_path):
    print("an output folder with no lane log")
    (tmp_path / "spec" / "lane" / "ss_hot").mkdir(parents=True)
    with pytest.raises(launch_shift.ShiftError):
        launch_shift.lane_log(tmp_path)
    with pytest.raises(launch_shift.ShiftError):
        launch_shift.lane_log(tmp_path / "absent")


@pytest.mark.parametrize("line", ["", "vote_balance = nan\n", "vote_balance = 0.1O\n", "vote_balance =\n",
                                  "vote_balance = 0\n"])
def test_missing_garbled_or_zero_balance_fails(tmp_path, line):
    print(f"a shifted lane log with {line.strip() or 'no vote_balance line'}")
    log = launch_shift.lane_log(write_run(tmp_path, line))
    with pytest.raises(launch_shift.ShiftError):
        launch_shift.vote_balance(log, shifted=True)


def test_failed_or_unmoved_runs_fail(tmp_path):
    print("a lane that failed after its figures, and a shifted folder whose launch was not moved")
    failed = launch_shift.lane_log(write_run(tmp_path / "failed", "vote_balance = 0.34\nlane: failed: no clk2g edge\n"))
    with pytest.raises(launch_shift.ShiftError):
        launch_shift.vote_balance(failed, shifted=True)
    unmoved = launch_shift.lane_log(write_run(tmp_path / "unmoved", "vote_balance = 0.34\n", shift=0))
    with pytest.raises(launch_shift.ShiftError):
        launch_shift.vote_balance(unmoved, shifted=True)
    moved = launch_shift.lane_log(write_run(tmp_path / "moved", "vote_balance = -0.375\n"))
    with pytest.raises(launch_shift.ShiftError):
        launch_shift.vote_balance(moved, shifted=False)


def test_command_line_exit_status(tmp_path, monkeypatch, capsys):
    print("the script on two folders with opposite and then equal signs")
    unshifted = write_run(tmp_path / "unshifted", "vote_balance = -0.375\n", shift=0)
    shifted = write_run(tmp_path / "shifted", "vote_balance = 0.34\n")
    monkeypatch.setattr("sys.argv", ["launch_shift.py", str(unshifted), str(shifted)])
    assert launch_shift.main() == 0
    out = capsys.readouterr().out
    assert "unshifted lane: vote_balance = -0.375" in out and "shifted lane: vote_balance = +0.340" in out
    monkeypatch.setattr("sys.argv", ["launch_shift.py", str(shifted), str(unshifted)])
    assert launch_shift.main() == 1
    same = write_run(tmp_path / "same", "vote_balance = -0.03\n")
    monkeypatch.setattr("sys.argv", ["launch_shift.py", str(unshifted), str(same)])
    assert launch_shift.main() == 1
