#!/usr/bin/env python3
"""Launch-shift check"""

import math
import pathlib
import re
import sys

BALANCE = re.compile(r"^vote_balance\s*=\s*(.*?)\s*$", re.MULTILINE)
SHIFT = re.compile(r"^launch_shift_ui\s*=\s*(.*?)\s*$", re.MULTILINE)
FAILURE = re.compile(r"\bfailed: ")


class ShiftError(RuntimeError):
    pass


def lane_log(folder):
    """The one lane bench log that `signoff sim --out FOLDER` left."""
    logs = sorted(pathlib.Path(folder).glob("spec/lane/*/command.log"))
    if len(logs) != 1:
        raise ShiftError(f"{len(logs)} lane logs under {folder}/spec, need exactly one")
    return logs[0]


def vote_balance(log, shifted):
    """The vote balance that a lane log printed, checked against the launch shift it should carry."""
    text = pathlib.Path(log).read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise ShiftError(f"{log} holds a failure: {failures[-1]}")

    # Tell the two runs apart by the shift the lane printed
    shifts = SHIFT.findall(text)
    if shifted and not shifts:
        raise ShiftError(f"{log} printed no launch_shift_ui, so its launch was not moved")
    if not shifted and shifts:
        raise ShiftError(f"{log} printed launch_shift_ui = {shifts[-1]}, so its launch was moved")

    # Read the balance
    found = BALANCE.findall(text)
    if not found:
        raise ShiftError(f"{log} printed no vote_balance")
    try:
        balance = float(found[-1])
    except ValueError:
        raise ShiftError(f"{log} printed vote_balance = {found[-1]!r}, not a number") from None
    if not math.isfinite(balance) or balance == 0:
        raise ShiftError(f"{log} printed vote_balance = {found[-1]}, which has no sign")
    return balance


def check(unshifted, shifted):
    """Fail unless the two balances have opposite signs."""
    if (unshifted > 0) == (shifted > 0):
        raise ShiftError(f"the vote balance kept its sign ({unshifted:+.3f} unshifted, {shifted:+.3f} shifted)")


def main():
    if len(sys.argv) != 3:
        print("usage: launch_shift.py UNSHIFTED_FOLDER SHIFTED_FOLDER", file=sys.stderr)
        return 2
    try:
        balances = []
        for folder, shifted in zip(sys.argv[1:], (False, True)):
            log = lane_log(folder)
            balances.append(vote_balance(log, shifted))
            print(f"{'shifted' if shifted else 'unshifted'} lane: vote_balance = {balances[-1]:+.3f} ({log})",
                  flush=True)
        check(*balances)
    except (ShiftError, OSError) as error:
        print(f"launch shift: failed: {error}", file=sys.stderr)
        return 1
    print("launch shift: the vote balance changed sign")
    return 0


if __name__ == "__main__":
    sys.exit(main())
