"""RX16 board channel"""

import argparse
import dataclasses
import math
import pathlib
import re
import sys

import numpy as np
import scipy.optimize
import skrf

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402

SUBCIRCUIT = ROOT / "channel" / "trace.sp"
LOSS_PLOT = ROOT / "doc" / "channel_loss.png"

MU0 = 4e-7 * np.pi
LIGHT = 299792458.0

# Trace cross-section
CONDUCTIVITY = 5.8e7
WIDTH = 100e-6
THICKNESS = 17.5e-6
ODD_IMPEDANCE = 50.0

# Raise the two-face skin resistance of a bare strip for edge crowding and the plane return.
CROWDING = 1.6

# Dielectric
PERMITTIVITY = 3.9
LOSS_TANGENT = 0.02
REFERENCE_FREQUENCY = 1e9
DEBYE_DECADES = (4.0, 12.0)

# Sizing and pads
NYQUIST = 8e9
TRACE_LOSS_DB = 14.0
PAD_CAPACITANCE = 150e-15

# Ladder
SECTIONS = 6
FIT_FREQUENCIES = np.logspace(6, np.log10(60e9), 300)
FIT_EVALUATIONS = 2000
SMALLEST_IMPEDANCE = 1e-3

# Keep every skin pole inside the fit band, half a decade apart from 10 MHz to 31.6 GHz.
# A branch with its pole above 60 GHz barely moves the residual. It drifts towards its
# bound, and the fit stops on the evaluation cap wherever the BLAS kernel left it.
BRANCH_POLES = 2 * np.pi * np.logspace(7, 10.5, 8)

# Bench
UNIT_INTERVAL = 62.5e-12
EDGE = 15e-12
SOURCE_RESISTANCE = 50.0


class FitError(RuntimeError):
    pass


class SubcircuitError(ValueError):
    pass


def permittivity(freq):
    """Complex relative permittivity, wideband Debye fitted to the loss tangent at 1 GHz."""
    low, high = (2 * np.pi * 10**decade for decade in DEBYE_DECADES)
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    shape = lambda w: np.log10((high + 1j * w) / (low + 1j * w))
    reference = shape(2 * np.pi * REFERENCE_FREQUENCY)
    spread = -PERMITTIVITY * LOSS_TANGENT / reference.imag
    optical = PERMITTIVITY - spread * reference.real
    return optical + spread * shape(omega)


def dc_resistance():
    return 1 / (CONDUCTIVITY * WIDTH * THICKNESS)


def internal_impedance(freq):
    """Conductor impedance per metre, R + jwLi, going from DC to sqrt(f) with equal R and wLi."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    skin = np.sqrt(np.pi * MU0 / CONDUCTIVITY) / (2 * WIDTH) * CROWDING
    corner = np.pi * dc_resistance()**2 / skin**2
    return dc_resistance() * np.sqrt(1 + 1j * omega / corner)


def external_lc():
    """Odd-mode L and vacuum C per metre for 50 ohm at the Nyquist frequency."""
    effective = permittivity(NYQUIST).real
    vacuum_capacitance = 1 / (ODD_IMPEDANCE * LIGHT * np.sqrt(effective))
    return 1 / (vacuum_capacitance * LIGHT**2), vacuum_capacitance


def propagation(freq):
    """Propagation constant per metre and characteristic impedance of one side."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    inductance, vacuum_capacitance = external_lc()
    series = internal_impedance(freq) + 1j * omega * inductance
    shunt = 1j * omega * vacuum_capacitance * permittivity(freq)
    return np.sqrt(series * shunt), np.sqrt(series / shunt)


def line_abcd(freq, length):
    gamma, impedance = propagation(freq)
    angle = gamma * length
    abcd = np.empty((len(gamma), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = np.cosh(angle)
    abcd[:, 0, 1] = impedance * np.sinh(angle)
    abcd[:, 1, 0] = np.sinh(angle) / impedance
    return abcd


def shunt_abcd(admittance):
    abcd = np.zeros((len(admittance), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = admittance
    return abcd


def series_abcd(impedance):
    abcd = np.zeros((len(impedance), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = impedance
    return abcd


def with_pads(freq, abcd):
    pad = shunt_abcd(2j * np.pi * np.asarray(freq, dtype=float) * PAD_CAPACITANCE)
    return pad @ abcd @ pad


def transmission(abcd, reference=ODD_IMPEDANCE):
    """S21 of an ABCD matrix between equal real references."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 2 / (a + b / reference + c * reference + d)


def trace_length():
    """Length of trace whose S21 without pads is -14 dB at the Nyquist frequency."""
    loss = lambda length: -20 * np.log10(abs(transmission(line_abcd([NYQUIST], length))[0]))
    return scipy.optimize.brentq(lambda length: loss(length) - TRACE_LOSS_DB, 0.01, 2.0, xtol=1e-9)


def side_abcd(freq, pads=True):
    abcd = line_abcd(freq, trace_length())
    return with_pads(freq, abcd) if pads else abcd


def network(freq, pads=True):
    """Single-ended four-port (txp, txn, rxp, rxn) of the channel, 50 ohm per port."""
    freq = np.asarray(freq, dtype=float)
    side = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"),
                        a=side_abcd(freq, pads), z0=ODD_IMPEDANCE)
    s = np.zeros((len(freq), 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        s[:, near, near] = side.s[:, 0, 0]
        s[:, near, far] = side.s[:, 0, 1]
        s[:, far, near] = side.s[:, 1, 0]
        s[:, far, far] = side.s[:, 1, 1]
    result = skrf.Network(frequency=side.frequency, s=s, z0=ODD_IMPEDANCE)
    result.name = "rx16_channel" if pads else "rx16_trace"
    return result


def sdd21(freq, pads=True):
    """Differential transmission, 100 ohm reference."""
    mixed = network(freq, pads).copy()
    mixed.se2gmm(p=2)
    return mixed.s[:, 1, 0]


@dataclasses.dataclass
class Ladder:
    """Loss ladder of one side, with the delay in an ideal line behind it.

    Each shunt arm (C and R-C branches) is the dual of its series arm (L and
    parallel R-L branches) through 50 ohm, so a section is matched with no delay
    of its own. The DC resistance has no dual because the board has no DC leakage.
    """

    delay: float
    resistance: float
    inductance: float
    branches: np.ndarray
    poles: np.ndarray
    sections: int = SECTIONS

    def series_arm(self, freq, share=1.0):
        s = 2j * np.pi * np.asarray(freq, dtype=float)[:, None]
        skin = (self.branches * s / (s + self.poles)).sum(axis=1)
        return share * (self.resistance + self.inductance * s[:, 0] + skin)

    def shunt_arm(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)[:, None]
        dual = self.inductance * s[:, 0] + (self.branches * s / (s + self.poles)).sum(axis=1)
        return dual / ODD_IMPEDANCE**2

    def abcd(self, freq, delay=True):
        half = series_abcd(self.series_arm(freq, 0.5))
        full = series_abcd(self.series_arm(freq))
        shunt = shunt_abcd(self.shunt_arm(freq))
        result = half @ shunt
        for _ in range(self.sections - 1):
            result = result @ full @ shunt
        result = result @ half
        if delay:
            angle = 2j * np.pi * np.asarray(freq, dtype=float) * self.delay
            line = np.empty_like(result)
            line[:, 0, 0] = line[:, 1, 1] = np.cosh(angle)
            line[:, 0, 1] = ODD_IMPEDANCE * np.sinh(angle)
            line[:, 1, 0] = np.sinh(angle) / ODD_IMPEDANCE
            result = result @ line
        return result


def fit_ladder():
    """Fit the ladder and its delay to the trace S21 without pads.

    Returns the ladder and the least_squares result, and raises FitError unless the fit
    converged with every element large enough to keep.
    """
    freq = FIT_FREQUENCIES
    length = trace_length()
    resistance = dc_resistance() * length / SECTIONS
    gamma, _ = propagation(freq)
    trace = transmission(line_abcd(freq, length))

    # Start from a linear fit of the first-order arm impedance above 50 MHz
    gamma_high, _ = propagation([100e9])
    delay = (gamma_high.imag * length / (2 * np.pi * 100e9))[0] - 10e-12
    wanted = ODD_IMPEDANCE * (gamma * length - 2j * np.pi * freq * delay) / SECTIONS - resistance / 2
    s = 2j * np.pi * freq[:, None]
    basis = np.hstack([s, s / (s + BRANCH_POLES)])
    above = freq > 50e6
    matrix = np.vstack([basis[above].real, basis[above].imag])
    top = np.abs(basis[-1])
    values, _ = scipy.optimize.nnls(matrix / top, np.concatenate([wanted[above].real, wanted[above].imag]),
                                    maxiter=100 * len(top))

    # Refine every element and the delay on the exact ladder response
    weight = 1 / np.sqrt(1 + (freq / 25e9)**4)

    def build(parameters):
        elements = np.exp(parameters[1:]) / top
        return Ladder(parameters[0] * 1e-12, resistance, elements[0], elements[1:], BRANCH_POLES.copy())

    def residual(parameters):
        error = np.log(transmission(build(parameters).abcd(freq)) / trace) * weight
        return np.concatenate([error.real, error.imag])

    start = np.concatenate([[delay * 1e12], np.log(np.maximum(values, 1e-6))])
    lower = np.concatenate([[start[0] - 100], np.full(len(values), np.log(1e-9))])
    upper = np.concatenate([[start[0] + 100], np.full(len(values), np.log(1e4))])
    result = scipy.optimize.least_squares(residual, start, bounds=(lower, upper), x_scale="jac",
                                          max_nfev=FIT_EVALUATIONS)
    if not result.success:
        raise FitError(f"ladder fit did not converge after {result.nfev} evaluations "
                       f"(status {result.status}): {result.message}")
    ladder = build(result.x)

    # Fail on an element too small to matter at 40 GHz rather than drop it, because a value
    # near the cut would give a netlist that depends on the machine.
    small = []
    if ladder.inductance * 2 * np.pi * 40e9 < SMALLEST_IMPEDANCE:
        small.append(f"inductance {ladder.inductance:.3g} H")
    small += [f"branch at {pole / (2 * np.pi * 1e9):.3g} GHz, {branch:.3g} ohm"
              for branch, pole in zip(ladder.branches, ladder.poles) if branch < SMALLEST_IMPEDANCE]
    if small:
        raise FitError("ladder fit left elements that do not matter at 40 GHz: " + "; ".join(small)
                       + ". Take their poles out of BRANCH_POLES.")
    return ladder, result


def fit_error(ladder, freq=None):
    """Largest error of the ladder S21 against the trace, in dB and degrees, up to 20 GHz."""
    freq = np.logspace(7, np.log10(20e9), 200) if freq is None else freq
    model = transmission(line_abcd(freq, trace_length()))
    fitted = transmission(ladder.abcd(freq))
    ratio = fitted / model
    return np.max(np.abs(20 * np.log10(np.abs(ratio)))), np.max(np.abs(np.degrees(np.angle(ratio))))


def number(value):
    return f"{value:.6g}"


def subcircuit_text(ladder):
    """ngspice text of one side, the trace and the channel with pads."""
    z2 = ODD_IMPEDANCE**2
    used = [(k, branch, pole) for k, (branch, pole) in enumerate(zip(ladder.branches, ladder.poles)) if branch > 0]
    total = 20 * np.log10(abs(sdd21([NYQUIST])[0]))
    lines = [
        "* RX16 board channel. Generated by channel/channel.py, do not edit.",
        f"* Trace {trace_length() * 1e3:.1f} mm at {ODD_IMPEDANCE:g} ohm odd mode, SDD21 {-TRACE_LOSS_DB:g} dB "
        f"at {NYQUIST / 1e9:g} GHz, {total:.2f} dB with {PAD_CAPACITANCE * 1e15:g} fF pads.",
        "",
        "* One side of the trace",
        ".subckt channel_side in out",
    ]
    arms = [0.5] + [1.0] * (ladder.sections - 1) + [0.5]
    for arm, share in enumerate(arms):
        nodes = ["in" if arm == 0 else f"j{arm}"]
        nodes += [f"a{arm}_{k}" for k in range(len(used) + (ladder.inductance > 0))]
        nodes += ["line" if arm == ladder.sections else f"j{arm + 1}"]
        lines.append(f"Rdc{arm} {nodes[0]} {nodes[1]} {number(share * ladder.resistance)}")
        position = 1
        if ladder.inductance > 0:
            lines.append(f"Lx{arm} {nodes[1]} {nodes[2]} {number(share * ladder.inductance)}")
            position = 2
        for k, branch, pole in used:
            first, second = nodes[position], nodes[position + 1]
            lines.append(f"Rsk{arm}_{k} {first} {second} {number(share * branch)}")
            lines.append(f"Lsk{arm}_{k} {first} {second} {number(share * branch / pole)}")
            position += 1
        if arm == ladder.sections:
            break
        junction = nodes[-1]
        if ladder.inductance > 0:
            lines.append(f"Cx{arm + 1} {junction} 0 {number(ladder.inductance / z2)}")
        for k, branch, pole in used:
            lines.append(f"Rdi{arm + 1}_{k} {junction} d{arm + 1}_{k} {number(z2 / branch)}")
            lines.append(f"Cdi{arm + 1}_{k} d{arm + 1}_{k} 0 {number(branch / pole / z2)}")
    lines += [
        f"Tdelay line 0 out 0 z0={ODD_IMPEDANCE:g} td={number(ladder.delay)} rel=10",
        ".ends channel_side",
        "",
        "* Trace without pads",
        ".subckt channel_trace txp txn rxp rxn",
        "Xp txp rxp channel_side",
        "Xn txn rxn channel_side",
        ".ends channel_trace",
        "",
        "* Channel with pad and ESD capacitance",
        ".subckt channel txp txn rxp rxn",
        "Xtrace txp txn rxp rxn channel_trace",
    ]
    lines += [f"Cpad_{pin} {pin} 0 {number(PAD_CAPACITANCE)}" for pin in ("txp", "txn", "rxp", "rxn")]
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


ELEMENT = re.compile(r"(Rdc|Lx|Cx)(\d+)$|(Rsk|Lsk|Rdi|Cdi)(\d+)_(\d+)$")


def rounding_interval(field):
    """Values that number() prints as this field, or None if number() would print it otherwise."""
    try:
        value = float(field)
    except ValueError:
        return None
    if not math.isfinite(value) or value <= 0 or number(value) != field:
        return None
    mantissa, exponent = f"{value:.5e}".split("e")
    step = 0.5 * 10.0**(int(exponent) - 5)
    below = step / 10 if mantissa == "1.00000" else step
    return value - below, value + step


def parse_ladder(text, source="trace.sp"):
    """Rebuild the ladder from the channel_side subcircuit that subcircuit_text() wrote.

    Every printed value bounds a ladder value to its rounding interval, and the ladder
    takes the middle of the intersection, so it renders back to the same digits.
    """
    lines = text.splitlines()
    try:
        first = lines.index(".subckt channel_side in out") + 1
        last = lines.index(".ends channel_side", first)
    except ValueError:
        raise SubcircuitError(f"{source} holds no complete channel_side subcircuit") from None

    # Read the elements
    elements, delay = {}, None
    for index, line in enumerate(lines[first:last], start=first + 1):
        fields = line.split()
        where = f"{source} line {index}"
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("T"):
            match = re.fullmatch(rf"Tdelay line 0 out 0 z0={ODD_IMPEDANCE:g} td=(\S+) rel=10", line)
            if match is None:
                raise SubcircuitError(f"{where}: '{line}' is not the {ODD_IMPEDANCE:g} ohm delay line")
            if delay is not None:
                raise SubcircuitError(f"{where}: Tdelay appears twice")
            delay = rounding_interval(match.group(1))
            if delay is None:
                raise SubcircuitError(f"{where}: delay '{match.group(1)}' is not a positive 6-digit value")
            continue
        match = ELEMENT.match(fields[0])
        if match is None or len(fields) != 4:
            raise SubcircuitError(f"{where}: '{line}' is not a ladder element")
        if fields[0] in elements:
            raise SubcircuitError(f"{where}: {fields[0]} appears twice")
        interval = rounding_interval(fields[3])
        if interval is None:
            raise SubcircuitError(f"{where}: value '{fields[3]}' of {fields[0]} is not a positive 6-digit value")
        kind = match.group(1) or match.group(3)
        arm = int(match.group(2) or match.group(4))
        branch = None if match.group(5) is None else int(match.group(5))
        elements[fields[0]] = kind, arm, branch, interval
    if delay is None:
        raise SubcircuitError(f"{source}: channel_side has no delay line")

    # Check the topology against the one the generator writes
    arms = sorted(arm for kind, arm, _, _ in elements.values() if kind == "Rdc")
    if len(arms) < 2 or arms != list(range(len(arms))):
        raise SubcircuitError(f"{source}: Rdc arms {arms} do not run from 0 without a gap")
    sections = len(arms) - 1
    used = sorted({branch for kind, arm, branch, _ in elements.values() if kind == "Rsk" and arm == 0})
    if any(branch >= len(BRANCH_POLES) for branch in used):
        raise SubcircuitError(f"{source}: skin branches {used} exceed the {len(BRANCH_POLES)} ladder poles")
    inductance = "Lx0" in elements
    expected = set()
    for arm in range(sections + 1):
        expected |= {f"Rdc{arm}"} | ({f"Lx{arm}"} if inductance else set())
        expected |= {f"{kind}{arm}_{branch}" for kind in ("Rsk", "Lsk") for branch in used}
        if arm > 0:
            expected |= {f"Cx{arm}"} if inductance else set()
            expected |= {f"{kind}{arm}_{branch}" for kind in ("Rdi", "Cdi") for branch in used}
    missing = sorted(expected - set(elements))
    if missing:
        raise SubcircuitError(f"{source}: channel_side lacks {', '.join(missing[:6])}")
    extra = sorted(set(elements) - expected)
    if extra:
        raise SubcircuitError(f"{source}: channel_side has unexpected {', '.join(extra[:6])}")

    # Map every printed value back to its ladder value and intersect the intervals
    z2 = ODD_IMPEDANCE**2
    bounds = {}
    for name, (kind, arm, branch, (low, high)) in elements.items():
        share = 0.5 if arm in (0, sections) else 1.0
        if kind == "Rdi":
            bounds.setdefault(branch, []).append((name, (z2 / high, z2 / low)))
            continue
        if branch is None:
            key = "resistance" if kind == "Rdc" else "inductance"
            scale = 1 / z2 if kind == "Cx" else share
        else:
            pole = BRANCH_POLES[branch]
            key, scale = branch, {"Rsk": share, "Lsk": share / pole, "Cdi": 1 / (pole * z2)}[kind]
        bounds.setdefault(key, []).append((name, (low / scale, high / scale)))
    values = {}
    for key, intervals in bounds.items():
        low = max(interval[0] for _, interval in intervals)
        high = min(interval[1] for _, interval in intervals)
        if low > high:
            names = ", ".join(name for name, _ in intervals)
            raise SubcircuitError(f"{source}: the values of {names} disagree with one another")
        values[key] = (low + high) / 2

    branches = np.zeros(len(BRANCH_POLES))
    for branch in used:
        branches[branch] = values[branch]
    return Ladder(sum(delay) / 2, values["resistance"], values.get("inductance", 0.0), branches,
                  BRANCH_POLES.copy(), sections)


def read_ladder(path=SUBCIRCUIT):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found, write it with python3 channel/channel.py")
    return parse_ladder(path.read_text(), path.name)


def pulse_source(times, amplitude, start, width=UNIT_INTERVAL, edge=EDGE):
    """Trapezoid pulse, width at half height, edges 0 to 100 percent."""
    corners = [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
    return np.interp(times, corners, [0, amplitude, amplitude, 0])


def fft_response(transfer, amplitude, start, step=0.5e-12, span=16e-9):
    """Far-end differential voltage for a source pulse of this differential amplitude.

    transfer(freq) is SDD21 at 100 ohm, so the far end sees half of it with a
    matched source and load. Bins above 150 GHz are zeroed to avoid overflow.
    """
    count = int(round(span / step))
    times = np.arange(count) * step
    freq = np.fft.rfftfreq(count, step)
    response = np.zeros(len(freq), dtype=complex)
    usable = freq <= 150e9
    response[usable] = transfer(np.maximum(freq[usable], 1e3))
    source = np.fft.rfft(pulse_source(times, amplitude, start))
    return times, np.fft.irfft(source * response / 2, count)


def pulse_deck(subcircuit, amplitude, start, stop):
    """ngspice deck driving the channel with one pulse through 50 ohm a side."""
    edge = [start - EDGE / 2, start + EDGE / 2, start + UNIT_INTERVAL - EDGE / 2, start + UNIT_INTERVAL + EDGE / 2]
    points = lambda level: " ".join(f"{number(t)} {number(v)}" for t, v in zip(edge, [0, level, level, 0]))
    return f"""RX16 channel pulse response
.include {pathlib.Path(subcircuit).resolve()}
Vsrcp srcp 0 PWL(0 0 {points(amplitude / 2)})
Vsrcn srcn 0 PWL(0 0 {points(-amplitude / 2)})
Rsrcp srcp txp {SOURCE_RESISTANCE:g}
Rsrcn srcn txn {SOURCE_RESISTANCE:g}
Xchannel txp txn rxp rxn channel
Rloadp rxp 0 {SOURCE_RESISTANCE:g}
Rloadn rxn 0 {SOURCE_RESISTANCE:g}
.control
set num_threads=1
tran 0.25p {number(stop)} 0 0.5p
wrdata pulse.txt v(rxp)-v(rxn)
let reached = time[length(time) - 1]
echo "reached = $&reached"
.endc
.end
"""


def ac_deck(subcircuit, start=10e6, stop=20e9, points=40):
    """ngspice deck with SDD21 of the trace and of the whole channel."""
    return f"""RX16 channel AC
.include {pathlib.Path(subcircuit).resolve()}
Vtp tsp 0 dc 0 ac 0.5
Vtn tsn 0 dc 0 ac 0.5 180
Rtsp tsp ttp {SOURCE_RESISTANCE:g}
Rtsn tsn ttn {SOURCE_RESISTANCE:g}
Xtrace ttp ttn trp trn channel_trace
Rtlp trp 0 {SOURCE_RESISTANCE:g}
Rtln trn 0 {SOURCE_RESISTANCE:g}
Vcp csp 0 dc 0 ac 0.5
Vcn csn 0 dc 0 ac 0.5 180
Rcsp csp ctp {SOURCE_RESISTANCE:g}
Rcsn csn ctn {SOURCE_RESISTANCE:g}
Xchannel ctp ctn crp crn channel
Rclp crp 0 {SOURCE_RESISTANCE:g}
Rcln crn 0 {SOURCE_RESISTANCE:g}
.control
set num_threads=1
ac dec {points} {number(start)} {number(stop)}
let trace = 2 * (v(trp) - v(trn))
let whole = 2 * (v(crp) - v(crn))
wrdata ac.txt real(trace) imag(trace) real(whole) imag(whole)
.endc
.end
"""


def simulate_pulse(subcircuit, folder, amplitude=0.8, start=100e-12, stop=6e-9):
    """Run the pulse deck and return time and far-end differential voltage."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not pathlib.Path(subcircuit).is_file():
        raise FileNotFoundError(subcircuit)
    deck = folder / "pulse.sp"
    deck.write_text(pulse_deck(subcircuit, amplitude, start, stop))
    ngspice.run(deck, folder, stop_time=stop)
    data = np.loadtxt(folder / "pulse.txt", ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != 2:
        raise ngspice.SimulationError(f"pulse.txt in {folder} holds {data.shape[0]} rows")
    return data[:, 0], data[:, 1]


def simulate_ac(subcircuit, folder):
    """Run the AC deck and return frequency, trace SDD21 and channel SDD21."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not pathlib.Path(subcircuit).is_file():
        raise FileNotFoundError(subcircuit)
    deck = folder / "ac.sp"
    deck.write_text(ac_deck(subcircuit))
    ngspice.run(deck, folder)
    data = np.loadtxt(folder / "ac.txt", ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != 8:
        raise ngspice.SimulationError(f"ac.txt in {folder} holds {data.shape[0]} rows")
    return data[:, 0], data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7]


def cursors(times, voltage, count=4):
    """Peak, its time, and the voltage one to count unit intervals after it."""
    fine = np.arange(times[0], times[-1], 0.1e-12)
    wave = np.interp(fine, times, voltage)
    index = int(np.argmax(wave))
    after = fine[index] + UNIT_INTERVAL * np.arange(1, count + 1)
    return wave[index], fine[index], np.interp(after, fine, wave)


def plot_loss(path, freq, trace_spice, channel_spice):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    decibels = lambda values: 20 * np.log10(np.abs(values))
    model_freq = np.logspace(7, np.log10(20e9), 400)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.semilogx(model_freq, decibels(sdd21(model_freq, pads=False)), color="tab:blue", label="trace, model")
    axes.semilogx(freq[::4], decibels(trace_spice[::4]), "o", color="tab:blue", markersize=3,
                  label="trace, ngspice")
    axes.semilogx(model_freq, decibels(sdd21(model_freq)), color="tab:red", label="with pads, model")
    axes.semilogx(freq[::4], decibels(channel_spice[::4]), "s", color="tab:red", markersize=3,
                  label="with pads, ngspice")
    axes.axvline(NYQUIST, color="gray", linestyle="--", linewidth=0.8)
    axes.text(NYQUIST * 0.93, -2, "8 GHz", ha="right", fontsize=8, color="gray")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_xlim(10e6, 20e9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Fit the RX16 channel and write its ngspice subcircuit.")
    parser.add_argument("--plot", action="store_true", help="also run the AC deck and draw the loss plot")
    parser.add_argument("--folder", default="/tmp/channel", help="run folder for ngspice")
    arguments = parser.parse_args()

    length = trace_length()
    print(f"trace length {length * 1e3:.2f} mm, SDD21 at 8 GHz "
          f"{20 * np.log10(abs(sdd21([NYQUIST], pads=False)[0])):.3f} dB without pads, "
          f"{20 * np.log10(abs(sdd21([NYQUIST])[0])):.3f} dB with pads", flush=True)

    print("fitting the ladder", flush=True)
    ladder, result = fit_ladder()
    print(f"fit converged with status {result.status} after {result.nfev} evaluations", flush=True)
    decibels, degrees = fit_error(ladder)
    print(f"delay {ladder.delay * 1e12:.2f} ps, {np.count_nonzero(ladder.branches)} branches, "
          f"largest error to 20 GHz {decibels:.3f} dB and {degrees:.2f} degrees", flush=True)

    SUBCIRCUIT.write_text(subcircuit_text(ladder))
    print(f"wrote {SUBCIRCUIT}", flush=True)

    if arguments.plot:
        print("running the AC deck", flush=True)
        freq, trace, whole = simulate_ac(SUBCIRCUIT, arguments.folder)
        LOSS_PLOT.parent.mkdir(exist_ok=True)
        plot_loss(LOSS_PLOT, freq, trace, whole)
        print(f"wrote {LOSS_PLOT} ({LOSS_PLOT.stat().st_size} bytes)", flush=True)


if __name__ == "__main__":
    main()
