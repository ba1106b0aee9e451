"""Run ngspice decks for the RX16 benches."""

import fcntl
import hashlib
import os
import re
import shutil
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


def shared_runs():
    """Folder in which the benches of one signoff run keep the decks they ran, or None outside signoff.

    signoff gives each bench and corner SIGNOFF_DIR = OUT/spec/BENCH/CORNER and empties OUT on
    every run, so the folder lives in OUT and no result outlives its run.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    for parent in pathlib.Path(folder).resolve().parents:
        if parent.name == "spec":
            return parent.parent / "shared_runs"
    return None


def deck_key(text, base):
    """Hash of a deck's text with every included file's own text in place of its path.

    Relative includes are found from base. Comment lines of included files are left out, so
    that two benches' netlists that differ only in their title share a key.
    """
    digest = hashlib.sha256()
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        included = pathlib.Path(base, match.group(1)) if match else None
        if included is not None and included.is_file():
            body = included.read_text(errors="replace").splitlines()
            line = ".include " + deck_key("\n".join(row for row in body if not row.startswith("*")),
                                          included.parent)
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def outputs_since(folder, before):
    """Files of folder written since the snapshot before (name to (size, mtime))."""
    return [path for path in sorted(folder.iterdir()) if path.is_file() and path.name != ".spiceinit"
            and before.get(path.name) != (path.stat().st_size, path.stat().st_mtime_ns)]


def run(deck, folder, stop_time=None, timeout=3600):
    """Run one deck in batch mode and return its output.

    ngspice can abort on a time step and still exit 0, so a transient deck must
    echo 'reached = <time>' as its last step, and that time is checked here.
    Inside a signoff run a deck that another bench already ran with the same text and
    included files takes that run's log and output files instead of running again;
    a bench that meets the same deck while it runs waits for it.
    """
    folder = pathlib.Path(folder)
    write_spiceinit(folder)
    deck = pathlib.Path(deck)
    store = shared_runs()
    if store is None:
        return check_run(simulate(deck, folder, timeout), deck, folder, stop_time)
    store.mkdir(parents=True, exist_ok=True)
    key = deck_key((folder / deck.name).read_text(errors="replace"), folder)
    entry = store / key
    with open(store / (key + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "complete").is_file():
            for path in entry.iterdir():
                if path.name not in ("complete", "log"):
                    shutil.copyfile(path, folder / path.name)
            log = folder / (deck.stem + ".log")
            shutil.copyfile(entry / "log", log)
            print(f"ngspice: {deck.name} shares the run of an identical deck", flush=True)
            return check_run(0, deck, folder, stop_time)
        before = {path.name: (path.stat().st_size, path.stat().st_mtime_ns) for path in folder.iterdir()
                  if path.is_file()}
        text = check_run(simulate(deck, folder, timeout), deck, folder, stop_time)
        entry.mkdir(exist_ok=True)
        log = folder / (deck.stem + ".log")
        for path in outputs_since(folder, before):
            if path != log and path.name != deck.name:
                shutil.copyfile(path, entry / path.name)
        shutil.copyfile(log, entry / "log")
        (entry / "complete").write_text(deck.name + "\n")
        return text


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
