"""Bias block copies bench"""

import math
import pathlib
import re
import sys
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import OPERATING_POINT_CONTROL, OPERATING_POINT_OPTIONS, REFERENCE_CURRENT, cpu_seconds  # noqa: E402
from benches import ctle, dco_deck, ngspice  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

# A copy may lie this far from its stated current
LIMIT_PCT = 5.0

# The ring's code in the operating point; its tails' gates draw no current at any code
RING_CODE = (16, 128)
EQ_CELL = "xc.xeq0."


class Copy(NamedTuple):
    """A copy's device and its stated current: ratio times the current of source, or ratio in A without one."""
    device: str
    ratio: float
    source: str = None
    reason: str = ""


# Stated currents
COPIES = {
    "input": Copy("xbias.nin_diode", REFERENCE_CURRENT, None,
                  "the reference current, exact at the corner's own supply"),
    "copy_up": Copy("xbias.nup_copy", 2488 / 168, "xbias.nin_diode",
                    "2488 against 168 fins, and Rin over Rup 14.86"),
    "pmos_copy": Copy("xbias.np_copy", 1.0, "xbias.np_diode", "1:1 PMOS mirror on equal resistors"),
    "cascode_bias": Copy("xbias.nbias_sink", 1.0, "xbias.nin_diode", "1:1 copy of the input"),
    "clock_diode": Copy("xbias.nclk_diode", 264e-6, None,
                        "100 fins at 2.64 uA a fin, the density of the 7-fin diode it replaces (2.58 to 2.70)"),
    "steal": Copy("xbias.nsteal", 1.0, "xbias.nsteal_diode", "1:1 copy of the steal diode on equal resistors"),
    "pref": Copy("xbias.nref_sink", 16e-6, None,
                 "6 fins on the clock reference diode, 15.8 to 16.3 uA into pref as the eq was sized"),
    "nbias": Copy("xbias.nbias_diode", 1.0, "xbias.nref_sink", "1:1 PMOS copy of pref"),
    "ntail": Copy("xbias.ntail_diode", 1.0, EQ_CELL + "ntail_diode", "the chain from nbias of every eq cell"),
    "replica": Copy("xbias.nrep_tail", 1 / 8, EQ_CELL + "ntail_p", "one eighth of an eq cell's half tail"),
}


def measured_devices(copies=None):
    """Return every device whose current the deck prints: the copies and their sources."""
    copies = COPIES if copies is None else copies
    devices = [copy.device for copy in copies.values()]
    devices += [copy.source for copy in copies.values() if copy.source]
    return list(dict.fromkeys(devices))


def deck(environment, folder):
    """Write the operating point deck of the bias block with the lane's loads and return its path.

    The eq chain, its offset DAC and the sampler bank hang on nbias, pbias and
    vcm as in the ctle bench, and the clock generator's tails on nclk at
    RING_CODE. The deck echoes the drain current of every measured device.
    """
    vdd = environment["vdd"]
    stimulus = ["vsource_p srcp vtx dc 0", "vsource_n srcn vtx dc 0", "vtx vtx 0 {vdd/2}",
                f"rsource_p srcp padp {ctle.SOURCE_OHMS}", f"rsource_n srcn padn {ctle.SOURCE_OHMS}"]
    bands = " ".join(f"band{bit}" for bit in range(dco_deck.BAND_BITS - 1, -1, -1))
    fines = " ".join(f"fine{bit}" for bit in range(dco_deck.FINE_BITS - 1, -1, -1))
    clocks = " ".join(f"gclk{phase}" for phase in range(dco_deck.PHASES - 1, -1, -1))
    lines = [
        "Bias block copies",
        *ctle.deck_body(environment, 0, stimulus),
        f".include {ROOT / 'circuits' / 'dco.sp'}",
        f".include {ROOT / 'circuits' / 'clockgen.sp'}",
        "",
        "* clock generator on the clock reference diode",
        *dco_deck.control_sources(*RING_CODE, vdd),
        f"{dco_deck.CLOCK_INSTANCE} {dco_deck.CLOCK_BIAS} {bands} {fines} {clocks} vdd 0 {dco_deck.CLOCK_GENERATOR}",
        "Vss vss 0 0",
        "",
        *OPERATING_POINT_OPTIONS,
        "",
        ".control",
        "set num_threads=1",
        *OPERATING_POINT_CONTROL,
        "op",
        *[f'echo "current {device} = $&@n.{device}[ids]"' for device in measured_devices()],
        ".endc",
        ".end",
    ]
    path = pathlib.Path(folder) / "bias_copies.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_currents(log_text, devices):
    """Return the magnitude of each device's drain current from the deck's log, refusing a missing one."""
    found = {match.group(1): match.group(2)
             for match in re.finditer(r"^current (\S+) = (\S+)\s*$", log_text, re.MULTILINE)}
    currents = {}
    for device in devices:
        try:
            value = float(found[device])
        except (KeyError, ValueError):
            raise MeasurementError(f"the operating point printed no current for {device}") from None
        if not math.isfinite(value) or value == 0:
            raise MeasurementError(f"{device} carries {value} A")
        currents[device] = abs(value)
    return currents


def copy_errors(currents, copies=None):
    """Return each copy's (current, stated current, error in %) from the devices' currents."""
    copies = COPIES if copies is None else copies
    errors = {}
    for name, copy in copies.items():
        if copy.device not in currents or (copy.source and copy.source not in currents):
            raise MeasurementError(f"copy {name} lacks the current of {copy.device} or {copy.source}")
        stated = copy.ratio * (currents[copy.source] if copy.source else 1.0)
        if not math.isfinite(stated) or stated <= 0:
            raise MeasurementError(f"copy {name} has a stated current of {stated} A")
        current = currents[copy.device]
        errors[name] = (current, stated, (current - stated) / stated * 100)
    return errors


def worst_error(errors):
    """Return the copy whose error is largest in magnitude, and that magnitude in %."""
    if not errors:
        raise MeasurementError("no copy to judge")
    name = max(errors, key=lambda key: abs(errors[key][2]))
    return name, abs(errors[name][2])


def main():
    try:
        environment = ngspice.environment()
        print(f"bias_copies bench at {environment['corner']}", flush=True)
        folder = environment["dir"] / "bias_copies"
        folder.mkdir(parents=True, exist_ok=True)
        log_text = ngspice.run(deck(environment, folder), folder)
        errors = copy_errors(read_currents(log_text, measured_devices()))
        name, worst = worst_error(errors)
    except (ngspice.SimulationError, MeasurementError, OSError) as error:
        print(f"bias_copies bench failed: {error}", file=sys.stderr)
        return 1

    # Report every copy against its stated current
    for copy, (current, stated, error) in errors.items():
        flag = "" if abs(error) <= LIMIT_PCT else f", outside {LIMIT_PCT:g}%"
        print(f"{copy}: {current * 1e6:.2f} uA against {stated * 1e6:.2f} uA, {error:+.2f}%{flag} "
              f"({COPIES[copy].reason})", flush=True)
    print(f"worst copy: {name}")
    print(f"worst_error_pct = {worst:.4g}")
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
