"""Run ngspice decks for the RX16 benches."""

import os
import pathlib
import re
import subprocess

OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice's note when gmin and source stepping have failed and a pseudo-transient takes over the
# operating point. In the eq deck at ss_cold it left the pads 155 mV off their operating point, and
# the eq input's common mode 140 mV high, decaying with the coupling's 50 ns.
TRANSIENT_OPERATING_POINT = "Transient op started"


class SimulationError(RuntimeError):
    pass


def environment():
    """Return the corner, header and netlist that signoff hands a command bench.

    Every corner variable must be set, because a bench that fell back on typical values would
    print figures of a corner that it did not run.
    """
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_RSPREAD", "SIGNOFF_CSPREAD", "SIGNOFF_CWIRE")
    missing = [name for name in names if not os.environ.get(name, "").strip()]
    if missing:
        raise SimulationError("not started by signoff at a corner: " + ", ".join(missing) + " unset")
    values = {}
    for key in ("vdd", "temp", "rspread", "cspread", "cwire"):
        text = os.environ[f"SIGNOFF_{key.upper()}"]
        try:
            values[key] = float(text)
        except ValueError:
            raise SimulationError(f"SIGNOFF_{key.upper()} = {text!r} is not a number") from None
    return {
        "corner": os.environ["SIGNOFF_CORNER"],
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        **values,
    }


def write_spiceinit(folder):
    """Load the BSIM-CMG OSDI model in every ngspice run started in this folder."""
    osdi = os.path.expandvars(OSDI)
    if not os.path.exists(osdi):
        raise SimulationError(f"{osdi} not found; is PDK_ROOT set?")
    pathlib.Path(folder, ".spiceinit").write_text(
        "set ng_nomodcheck\nset num_threads=1\nset numdgt=10\n" f"osdi {osdi}\n")


def run(deck, folder, stop_time=None, timeout=3600):
    """Run one deck in batch mode and return its output.

    ngspice can abort on a time step and still exit 0, so a transient deck must
    echo 'reached = <time>' as its last step, and that time is checked here.
    """
    folder = pathlib.Path(folder)
    write_spiceinit(folder)
    deck = pathlib.Path(deck)
    return check_run(simulate(deck, folder, timeout), deck, folder, stop_time)


def simulate(deck, folder, timeout):
    """ngspice in batch mode on a deck in folder, its output in DECK.log; returns the exit code."""
    with open(folder / (deck.stem + ".log"), "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout)
    return result.returncode


def check_run(returncode, deck, folder, stop_time):
    """Refuse a run that exited with an error, reported one or stopped early; return its log's text."""
    log = folder / (deck.stem + ".log")
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode} on {deck} (see {log})")
    for pattern in ("Error:", "error on line", "simulation aborted", "Timestep too small", "doAnalyses: "):
        if pattern in text:
            raise SimulationError(f"ngspice reported '{pattern.strip()}' on {deck} (see {log})")
    if TRANSIENT_OPERATING_POINT in text:
        raise SimulationError(f"{deck} found its operating point only by ngspice's transient fallback, which "
                              f"does not settle the slow nets, so its transient starts off the operating point "
                              f"(see {log})")
    if stop_time is not None:
        reached = figures(text).get("reached")
        if reached is None or reached < stop_time * (1 - 1e-3):
            raise SimulationError(f"{deck} stopped at {reached} s before {stop_time} s (see {log})")
    return text


def figures(text):
    """Parse every 'name = number' line."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
