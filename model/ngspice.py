"""Run ngspice decks for the RX16 benches."""

import os
import re
import subprocess
import pathlib

OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def environment():
    """Return the corner, header and netlist that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "rspread": float(os.environ.get("SIGNOFF_RSPREAD", "1")),
        "cspread": float(os.environ.get("SIGNOFF_CSPREAD", "1")),
        "cwire": float(os.environ.get("SIGNOFF_CWIRE", "0.15e-15")),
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
    log = folder / (deck.stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck} (see {log})")
    for pattern in ("Error:", "error on line", "simulation aborted", "Timestep too small", "doAnalyses: "):
        if pattern in text:
            raise SimulationError(f"ngspice reported '{pattern.strip()}' on {deck} (see {log})")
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
