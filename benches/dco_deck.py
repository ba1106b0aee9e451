"""DCO bench decks"""

import math
import pathlib
import re
from typing import NamedTuple

import numpy as np

from benches import OPERATING_POINT_CONTROL, OPERATING_POINT_OPTIONS, reference_source
from benches.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]

BAND_BITS = 5
FINE_BITS = 8
PHASES = 8
STAGES = PHASES // 2
TOP_BAND = (1 << BAND_BITS) - 1
FINE_RAILS = (0, (1 << FINE_BITS) - 1)

# A cold start puts the stages 45 degrees apart at this differential amplitude, between
# the settled 156 mV at ss_hot_rclow and 330 to 350 mV at the other corners
RING_SWING = 0.3
RING_DROP = 0.2

SAMPLER_COMMON_MODE = 0.45
SAMPLER_DIFFERENCE = 0.02
DIGITAL_RAMP = 50e-12
# A code bit that changes mid-run switches in the lane's bridge time from the logic
CODE_EDGE = 10e-12

RING_NODES = [f"o{stage}{side}" for stage in range(STAGES) for side in "pn"]
CLOCK_GENERATOR = "clockgen"
CLOCK_INSTANCE = "xclk"
RAILS = {"vdd", "vddd", "vss", "0"}
BIAS_INSTANCE = "xbias iref nclk nbias pbias vcm vdd vss bias"
# The clock path's tails mirror the bias block's clock reference diode
CLOCK_BIAS = "nclk"
BIAS_PORTS = [net for net in BIAS_INSTANCE.split()[1:-1] if net not in RAILS]
# An off plate follows its output through its capacitor against the wire and the off switch,
# about 0.054 fF a fin (fitted to the plates' swings at ss_hot, 0.88 to 0.95 of the output's)
OFF_SWITCH_CAPACITANCE = 0.054e-15
CWIRE = 0.15e-15
# A supply step rises over this time
SUPPLY_RAMP = 50e-12

# Nets inside the clock generator that the codes hold, which the operating point sets
STATIC_NET = re.compile(r"(?:^|\.)(?:band|fine)\d+_(?:bar|set|clear|pass)$")
INVERTED_SUFFIXES = ("_bar", "_clear")
PLATE_NET = re.compile(r"(?:^|\.)plate_(band|fine)(\d+)_")


# Netlist reading

def logical_lines(text):
    """Return the lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Return every subcircuit of a text, nested ones included, as name: (ports, body lines)."""
    found, stack = {}, []
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            stack.append((tokens[1].lower(), ports, []))
        elif keyword == ".ends":
            if not stack:
                raise MeasurementError(f"unmatched '{line}'")
            name, ports, body = stack.pop()
            found[name] = (ports, body)
        elif stack:
            stack[-1][2].append(line)
    if stack:
        raise MeasurementError(f"subcircuit {stack[-1][0]} has no .ends")
    return found


def instance_of(line):
    """Split an instance line into its name, nets and subcircuit."""
    tokens = [token for token in line.split() if "=" not in token]
    if len(tokens) < 3:
        raise MeasurementError(f"cannot read instance '{line}'")
    return tokens[0], tokens[1:-1], tokens[-1].lower()


def element_nets(line):
    """Return the nets of a device or instance line."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        return instance_of(line)[1]
    if kind == "n":
        return tokens[1:5]
    if kind in "rcvil":
        return tokens[1:3]
    raise MeasurementError(f"cannot read the nets of '{line}'")


def internal_nets(cells, cell, prefix=""):
    """Return the nets of a cell that are not its ports, and those of every instance inside it.

    A net inside an instance is named by the instance path, as ngspice names it, for
    example "xdco.xstage0.tail".
    """
    if cell not in cells:
        raise MeasurementError(f"subcircuit {cell} is not in the netlist")
    ports, body = cells[cell]
    nets = []
    for line in body:
        if line.startswith("."):
            continue
        for net in element_nets(line):
            if net not in ports and net not in RAILS and prefix + net not in nets:
                nets.append(prefix + net)
        if line[0] in "xX":
            name, _, inner = instance_of(line)
            nets += internal_nets(cells, inner, f"{prefix}{name.lower()}.")
    return nets


def state_nodes(cells_text):
    """Return the nets of the clock generator that a run's state holds, relative to its instance.

    These are the ring, tail, buffer, converter and plate nets; the nets that the codes
    hold statically are left to the operating point.
    """
    cells = subcircuits(cells_text)
    nodes = [net for net in internal_nets(cells, CLOCK_GENERATOR) if not STATIC_NET.search(net)]
    missing = [node for node in RING_NODES if node not in nodes]
    if missing:
        raise MeasurementError(f"the clock generator has no ring nets {missing}")
    return nodes


class Plate(NamedTuple):
    """A switched capacitor's plate in the ring, as the starts of the runs set it."""
    kind: str
    output: str
    partner: str
    capacitance: float
    fins: int
    code: str
    bit: int
    on_when: int
    rail: str = "vss"
    twin: str = ""

    def is_on(self, code):
        """Whether the plate's switch conducts at code (band, fine)."""
        value = code[0] if self.code == "band" else code[1]
        return (value >> self.bit) & 1 == self.on_when

    def coupling(self, cwire=CWIRE, cspread=1.0):
        """The fraction of its output's swing that the plate follows with its switch off."""
        capacitance = self.capacitance * cspread
        return capacitance / (capacitance + cwire + self.fins * OFF_SWITCH_CAPACITANCE)


def plates(cells_text):
    """Return every switched capacitor plate inside the clock generator by its net, relative to its instance.

    Each plate's capacitor hangs on a stage output, named here by its net in the
    clock generator with the other output of the stage as its partner, and its
    switch's gate is a code bit or its complement.
    """
    cells = subcircuits(cells_text)
    found = {}

    def walk(cell, prefix, net_map):
        ports, body = cells[cell]
        local = {}
        for line in body:
            tokens = line.split()
            if tokens[0][0] in "Cc":
                for plate_net, other in ((tokens[1], tokens[2]), (tokens[2], tokens[1])):
                    if PLATE_NET.search(plate_net) and other in ports and other not in RAILS:
                        local.setdefault(plate_net, {})["capacitor"] = (other, capacitor_value(tokens[3]))
            elif tokens[0][0] in "Nn" and len(tokens) >= 6:
                for plate_net, rail in ((tokens[1], tokens[3]), (tokens[3], tokens[1])):
                    if PLATE_NET.search(plate_net):
                        if rail not in RAILS:
                            raise MeasurementError(f"the switch of {plate_net} in {cell} goes to {rail}, not a rail")
                        local.setdefault(plate_net, {})["switch"] = (tokens[2], tokens[5], device_fins(line), rail)
            elif tokens[0][0] in "Xx":
                name, nets, inner = instance_of(line)
                if inner not in cells:
                    raise MeasurementError(f"subcircuit {inner} is not in the netlist")
                inner_ports = cells[inner][0]
                if len(inner_ports) != len(nets):
                    raise MeasurementError(f"{name} in {cell} does not match subcircuit {inner}")
                walk(inner, f"{prefix}{name.lower()}.",
                     {port: net_map.get(net, prefix + net) for port, net in zip(inner_ports, nets)})
        outputs = sorted({parts["capacitor"][0] for parts in local.values() if "capacitor" in parts})
        for plate_net, parts in local.items():
            if "capacitor" not in parts or "switch" not in parts:
                raise MeasurementError(f"plate {plate_net} of {cell} lacks its capacitor or its switch")
            output, capacitance = parts["capacitor"]
            others = [net for net in outputs if net != output]
            if len(others) != 1:
                raise MeasurementError(f"{cell} has outputs {outputs}, not a pair")
            gate, model, fins, rail = parts["switch"]
            field = re.fullmatch(r"(band|fine)(\d+)(_bar|_set|_clear)?", gate)
            if not field:
                raise MeasurementError(f"the switch of {plate_net} in {cell} has its gate on {gate}")
            high_when = 0 if field.group(3) in INVERTED_SUFFIXES else 1
            on_when = high_when if "nmos" in model.lower() else 1 - high_when
            kind = re.sub(r"_[pn]$", "", plate_net)
            found[prefix + plate_net] = Plate(kind, net_map[output], net_map[others[0]], capacitance, fins,
                                              field.group(1), int(field.group(2)), on_when, rail)
        # The twin of a plate has the same bit and output and the opposite sense
        for plate_net in local:
            plate = found[prefix + plate_net]
            twins = [other for other in local if other != plate_net
                     and (found[prefix + other].code, found[prefix + other].bit, found[prefix + other].output)
                     == (plate.code, plate.bit, plate.output) and found[prefix + other].on_when != plate.on_when]
            if len(twins) == 1:
                found[prefix + plate_net] = plate._replace(twin=prefix + twins[0])

    if CLOCK_GENERATOR not in cells:
        raise MeasurementError(f"no {CLOCK_GENERATOR} subcircuit")
    walk(CLOCK_GENERATOR, "", {port: port for port in cells[CLOCK_GENERATOR][0]})
    return found


def capacitor_value(token):
    """Return the nominal value of a capacitor written as a number or as {number*cspread}."""
    match = re.fullmatch(r"\{?\s*([\d.]+(?:e-?\d+)?)([fpn]?)\s*(?:\*\s*cspread)?\s*\}?", token.lower())
    if not match:
        raise MeasurementError(f"cannot read the capacitance {token}")
    return float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}[match.group(2)]


def device_fins(line):
    """Return the nfin of a FinFET line."""
    match = re.search(r"\bnfin=(\d+)", line)
    if not match:
        raise MeasurementError(f"no nfin in '{line}'")
    return int(match.group(1))


def clock_instances(afe_text, clocks):
    """Return the instances of rx_afe on the clock nets, other than the clock generator."""
    cells = subcircuits(afe_text)
    if "rx_afe" not in cells:
        raise MeasurementError("no rx_afe subcircuit")
    found = []
    for line in cells["rx_afe"][1]:
        if not line.lower().startswith("x"):
            continue
        name, nets, cell = instance_of(line)
        if cell != CLOCK_GENERATOR and set(nets) & set(clocks):
            found.append((line, name, nets, cell))
    return found


def gate_devices(cells, cell, port, rail_map):
    """Return the FinFETs whose gate is a port of a cell, following the instances inside it.

    Each is returned as (model, parameters, rail), the rail being the top-level net of its body.
    """
    if cell not in cells:
        raise MeasurementError(f"subcircuit {cell} is not in the netlist")
    ports, body = cells[cell]
    devices = []
    for line in body:
        tokens = line.split()
        if tokens[0][0] in "Nn":
            if len(tokens) < 6:
                raise MeasurementError(f"cannot read device '{line}'")
            if tokens[2] == port:
                body_net = tokens[4]
                if body_net not in rail_map:
                    raise MeasurementError(f"{tokens[0]} in {cell} has its body on {body_net}, not a rail")
                parameters = [token for token in tokens[6:] if not token.startswith("delvtrand=")]
                devices.append((tokens[5], " ".join(parameters), rail_map[body_net]))
        elif tokens[0][0] in "Xx":
            _, nets, inner = instance_of(line)
            if port in nets:
                inner_ports = cells.get(inner, ([], []))[0]
                if len(inner_ports) != len(nets):
                    raise MeasurementError(f"{tokens[0]} in {cell} does not match subcircuit {inner}")
                inner_rails = {inner_port: rail_map[net] for inner_port, net in zip(inner_ports, nets)
                               if net in rail_map}
                for inner_port, net in zip(inner_ports, nets):
                    if net == port:
                        devices += gate_devices(cells, inner, inner_port, inner_rails)
    return devices


def input_device_loads(afe_text, cells_text, clocks):
    """Return the lines that load each clock with the gates the lane hangs on it.

    Every FinFET that a clock drives in rx_afe is copied with the same model and
    fins, and with its drain, source and body on the rail of its body, so it
    loads the clock as a gate capacitor. Identical copies on one clock are one
    device with a multiplier, which loads the clock the same and costs one
    model evaluation.
    """
    cells = subcircuits(cells_text)
    counts = {}
    for _, name, nets, cell in clock_instances(afe_text, clocks):
        if cell not in cells:
            raise MeasurementError(f"subcircuit {cell} of {name} is not in the netlist")
        ports = cells[cell][0]
        if len(ports) != len(nets):
            raise MeasurementError(f"{name} has {len(nets)} nets for the {len(ports)} ports of {cell}")
        rail_map = {port: ("vss" if net in ("vss", "0") else "vdd") for port, net in zip(ports, nets)
                    if net in RAILS}
        for port, net in zip(ports, nets):
            if net not in clocks:
                continue
            for model, parameters, rail in gate_devices(cells, cell, port, rail_map):
                key = (net, rail, model, parameters)
                counts[key] = counts.get(key, 0) + 1
    lines = []
    for index, ((net, rail, model, parameters), count) in enumerate(counts.items()):
        lines.append(f"Nload{index}_{net} {rail} {net} {rail} {rail} {model} {parameters} m={count}")
    return lines


def lane_loads(afe_text, clocks, vdd):
    """Return the lane's own loads on the clocks: rx_afe's instances with their nets and sources."""
    instances = clock_instances(afe_text, clocks)
    nets = {net for _, _, instance_nets, _ in instances for net in instance_nets}
    lines = ["* The divider and demux supply rises after the operating point, as in the lane.",
             f"Vddd vddd vss pwl(0 0 {DIGITAL_RAMP * 1e12:.0f}p {vdd:.4g})"]
    lines.append(f"Veqp eqp vss {SAMPLER_COMMON_MODE + SAMPLER_DIFFERENCE / 2:.4g}")
    lines.append(f"Veqn eqn vss {SAMPLER_COMMON_MODE - SAMPLER_DIFFERENCE / 2:.4g}")
    lines += [f"V{net} {net} vss 0" for net in sorted(nets) if net.startswith("trim")]
    lines += [line for line, _, _, _ in instances]
    latches = [net for net in sorted(nets) if re.fullmatch(r"d\d", net)]
    if latches:
        lines.append(".ic " + " ".join(f"v({net})={vdd:.4g} v(db{net[1:]})=0" for net in latches))
    return lines


# Start of the ring

def ring_ic(path, vdd, state=None):
    """Return the .ic lines that start the ring.

    path is the instance path of the dco, for example "xclk.xdco". The ring
    nets are ports of dco, so they are named in its parent, which must call
    them o0p to o3n as clockgen does. state is a settled ring state, a mapping
    that holds o0p to o3n (a run's "state", or the state of model_table); the
    other nets it may hold are left out. Without one, the stages start 45
    degrees apart at RING_SWING, near the settled amplitude at every corner.
    """
    parent = path.rpartition(".")[0]
    prefix = parent + "." if parent else ""
    if state is None:
        common = vdd - RING_DROP
        state = {}
        for stage in range(STAGES):
            difference = RING_SWING * math.cos(math.radians(45 * stage))
            state[f"o{stage}p"] = common + difference / 2
            state[f"o{stage}n"] = common - difference / 2
    state = getattr(state, "nodes", state)
    missing = [node for node in RING_NODES if node not in state]
    if missing:
        raise MeasurementError(f"ring state lacks {missing}")
    return [f".ic v({prefix}o{stage}p)={state[f'o{stage}p']:.4f} v({prefix}o{stage}n)={state[f'o{stage}n']:.4f}"
            for stage in range(STAGES)]


class RingState(NamedTuple):
    """The nets of the clock generator at the end of a run, and the code they were settled at.

    bias holds the nets of the bias block at the same instant, which only guess
    the next run's operating point.
    """
    code: tuple
    nodes: dict
    bias: dict = None


def flipped_bits(first, second):
    """Return the band bits and the fine bits that differ between two codes, as two masks."""
    return first[0] ^ second[0], first[1] ^ second[1]


def plate_levels(history, plate_map):
    """Return the mean level of each kind of plate with its switch off, from the latest state that has it off.

    A pair of plates on the two outputs of a stage sits symmetrically about its
    mean level, so the mean of the pair over every stage is the level that the
    hold resistor and the switch's leakage set.
    """
    levels = {}
    for result in reversed(history):
        state = result["state"]
        sums = {}
        for node, plate in plate_map.items():
            if plate.kind in levels or plate.is_on(state.code) or node not in state.nodes:
                continue
            sums.setdefault(plate.kind, []).append(state.nodes[node])
        for kind, values in sums.items():
            levels[kind] = float(np.mean(values))
    return levels


def state_ic(prefix, state, code, plate_map=None, levels=None, environment=None):
    """Return the .ic lines that start a run at code from a state settled at another code.

    Every plate whose switch is off at code starts at its level plus its share of
    its output's swing about the stage's common mode, as a settled plate would,
    except a fine plate that was off in state as well, which keeps its value.
    A fine plate's level is vdd, where its pull-up holds it, if no state has it
    off. A plate whose switch is on keeps its value if its switch was on in state;
    one whose switch turns on takes its twin's ripple about the rail, scaled by
    their capacitances, since the twins' switches match. Any other plate is left
    to the operating point, which puts an on plate on its rail and an off plate
    of unknown level on its hold level.
    """
    plate_map = plate_map or {}
    levels = levels or {}
    environment = environment or {}
    cwire, cspread = environment.get("cwire", CWIRE), environment.get("cspread", 1.0)
    vdd = environment.get("vdd", 0.0)
    held = []
    for node, value in state.nodes.items():
        plate = plate_map.get(node)
        if plate is None:
            plate = legacy_plate(node)
            if plate is not None and plate.is_on(state.code) != plate.is_on(code):
                continue
        elif not plate.is_on(code):
            # Keep an off fine plate as it was, because its pull-up settles it within a nanosecond and its
            # ripple lags its output through the pull-up's resistor, which a share of the swing misses
            if plate.code == "fine" and not plate.is_on(state.code):
                pass
            elif plate.kind in levels or plate.code == "fine":
                common = (state.nodes[plate.output] + state.nodes[plate.partner]) / 2
                level = levels.get(plate.kind, vdd)
                value = level + plate.coupling(cwire, cspread) * (state.nodes[plate.output] - common)
            elif plate.is_on(state.code):
                continue
        elif not plate.is_on(state.code):
            value = switched_on_value(node, plate, state, plate_map, vdd)
            if value is None:
                continue
        held.append(f"v({prefix}{node})={value:.5f}")
    return card_lines(".ic", held)


def switched_on_value(node, plate, state, plate_map, vdd):
    """Return the start of a plate whose switch turns on, from a plate that was on in state, or None.

    The twin shares the switch, so its ripple about the rail scales with the
    capacitances. Otherwise a plate of the same code on the same output, whose
    switch is sized to the same time constant, lends its ripple as it is.
    """
    rail = vdd if plate.rail == "vdd" else 0.0
    twin = plate_map.get(plate.twin)
    if twin is not None and twin.is_on(state.code) and plate.twin in state.nodes:
        return rail + (state.nodes[plate.twin] - rail) * plate.capacitance / twin.capacitance
    lenders = [other for other, lender in plate_map.items()
               if other != node and lender.output == plate.output and lender.code == plate.code
               and lender.rail == plate.rail and lender.is_on(state.code) and other in state.nodes]
    if not lenders:
        return None
    return state.nodes[max(lenders, key=lambda other: plate_map[other].capacitance)]


def legacy_plate(node):
    """Return a Plate that knows only the code bit of a plate named by PLATE_NET, or None."""
    match = PLATE_NET.search(node)
    if not match:
        return None
    on_when = 0 if match.group(1) == "band" or "_clear" in node else 1
    return Plate("", "", "", 0.0, 0, match.group(1), int(match.group(2)), on_when)


def state_lines(prefix, nodes):
    """Return the control lines that echo every state net at the last time point."""
    lines = []
    for node in nodes:
        lines += [f"let state_value = v({prefix}{node})[length(time) - 1]",
                  f'echo "state {node} = $&state_value"']
    return lines


def bias_lines(nets):
    """Return the control lines that echo every bias net at the last time point."""
    lines = []
    for net in nets:
        lines += [f"let bias_value = v({net})[length(time) - 1]",
                  f'echo "bias {net} = $&bias_value"']
    return lines


def read_state(log_text, code, nodes, bias_nets=()):
    """Read the state that state_lines and bias_lines echoed into a run's log."""
    found = {}
    for kind in ("state", "bias"):
        found[kind] = {match.group(1): float(match.group(2))
                       for match in re.finditer(rf"^{kind} (\S+) = (\S+)\s*$", log_text, re.MULTILINE)}
    missing = [node for node in nodes if node not in found["state"]]
    missing += [net for net in bias_nets if net not in found["bias"]]
    if missing:
        raise MeasurementError(f"the run's log lacks the state of {missing[:4]}")
    values = [*found["state"].values(), *found["bias"].values()]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("the run's state holds a value that is not finite")
    bias = {net: found["bias"][net] for net in bias_nets} if bias_nets else None
    return RingState(tuple(code), {node: found["state"][node] for node in nodes}, bias)


def static_level(net, code, vdd):
    """Return the level of a net that a code bit holds, such as xdco.xstage0.fine7_bar or fine7_set."""
    match = re.search(r"(?:^|\.)(band|fine)(\d+)(_bar|_set|_clear|_pass)$", net)
    if not match:
        raise MeasurementError(f"{net} is not held by a code bit")
    value = code[0] if match.group(1) == "band" else code[1]
    high = bool((value >> int(match.group(2))) & 1) != (match.group(3) in INVERTED_SUFFIXES)
    return vdd if high else 0.0


def card_lines(card, entries):
    """Return lines of a card such as .ic or .nodeset, six entries to a line."""
    return [f"{card} " + " ".join(entries[index:index + 6]) for index in range(0, len(entries), 6)]


def guess_lines(guesses):
    """Return .nodeset lines for a mapping of nets to levels, six to a line."""
    return card_lines(".nodeset", [f"v({net})={value:.4f}" for net, value in guesses.items()])


def operating_guesses(prefix, layout, code, vdd, state=None):
    """Return the operating point guesses of a run at code: the code's static nets and the state's bias nets.

    Without them every run's first Newton iteration fails and gmin or source
    stepping takes 2 to 25 s. A guess only starts the iteration, so the
    operating point stays the same.
    """
    guesses = {prefix + net: static_level(net, code, vdd) for net in layout.static}
    if state is not None and state.bias:
        guesses.update(state.bias)
    return guesses


# Deck

def supply_level(vdd, supply_step=None):
    """Return a supply source's value: vdd, or with a (time, size) step a ramp by size over SUPPLY_RAMP at time."""
    if supply_step is None:
        return f"{vdd}"
    begin, size = supply_step
    if not begin > 0 or not math.isfinite(size):
        raise MeasurementError(f"supply step {supply_step} must start after 0 and be finite")
    return f"pwl(0 {vdd} {begin:.6g} {vdd} {begin + SUPPLY_RAMP:.6g} {vdd + size:.6g})"


def control_sources(band, fine, vdd, suffix="", change=None):
    """Return the sources that hold band and fine at full CMOS levels, on nets named with suffix.

    change is (fine, time): every fine bit that differs then switches to the new
    code at time, all at once, over CODE_EDGE.
    """
    if not 0 <= band < 1 << BAND_BITS or not 0 <= fine < 1 << FINE_BITS:
        raise MeasurementError(f"code out of range: band {band} fine {fine}")
    if change is not None:
        after, time = change
        if not 0 <= after < 1 << FINE_BITS or after == fine or not time > 0:
            raise MeasurementError(f"cannot change fine {fine} to {after} at {time} s")
    lines = []
    for name, value, width in (("band", band, BAND_BITS), ("fine", fine, FINE_BITS)):
        for bit in range(width - 1, -1, -1):
            level = vdd if (value >> bit) & 1 else 0
            if name == "fine" and change is not None and (after >> bit) & 1 != (value >> bit) & 1:
                final = vdd if (after >> bit) & 1 else 0
                lines.append(f"V{name}{bit}{suffix} {name}{bit}{suffix} vss pwl(0 {level} {time:.6g} {level} "
                             f"{time + CODE_EDGE:.6g} {final})")
            else:
                lines.append(f"V{name}{bit}{suffix} {name}{bit}{suffix} vss {level}")
    return lines


class RingLayout(NamedTuple):
    """The clock generator's state nets and plates, its static nets and the bias block's nets."""
    nodes: list
    plates: dict
    static: list = ()
    bias: list = ()


def ring_layout(environment):
    """Return the RingLayout of the corner's netlist."""
    text = netlist_text(environment)
    cells = subcircuits(text)
    static = [net for net in internal_nets(cells, CLOCK_GENERATOR) if STATIC_NET.search(net)]
    return RingLayout(state_nodes(text), plates(text), static, bias_nets(cells))


def bias_nets(cells):
    """Return the nets of the bias block as the decks name them: its ports and the nets inside xbias."""
    return [*BIAS_PORTS, *internal_nets(cells, "bias", "xbias.")]


def netlist_text(environment):
    """Return the cells of the corner with the dco and clockgen levels."""
    return "\n".join([environment["netlist"].read_text(), (ROOT / "circuits" / "dco.sp").read_text(),
                      (ROOT / "circuits" / "clockgen.sp").read_text()])


def write_deck(environment, folder, band, fine, stop, step, state=None, loaded=False, largest_step=None,
               layout=None, levels=None, supply_step=None, change=None):
    """Write the transient deck of one code and return its path.

    The clocks carry the gates that the lane hangs on them, or with loaded the
    lane's own samplers, divider and demux. step is the tran step, and the
    largest step is largest_step, or step itself. The deck echoes the state
    nets at its last time point. layout is the corner's RingLayout, and levels
    the plate levels that state_ic takes. A run from a state also guesses the
    operating point from it. supply_step, a (time, size) pair, ramps the ring's
    and the bias block's supply by size over SUPPLY_RAMP from time on. change
    is the (fine, time) that control_sources moves the code to mid-run.
    """
    vdd = environment["vdd"]
    clocks = [f"clk{phase}" for phase in range(PHASES)]
    afe_text = (ROOT / "circuits" / "rx_afe.sp").read_text()
    if loaded:
        loads = lane_loads(afe_text, clocks, vdd)
    else:
        loads = input_device_loads(afe_text, environment["netlist"].read_text(), clocks)
    if layout is None:
        layout = ring_layout(environment)
    prefix = CLOCK_INSTANCE + "."
    if state is None:
        start = ring_ic(f"{prefix}xdco", vdd)
    else:
        start = state_ic(prefix, state, (band, fine), layout.plates, levels, environment)
        start += guess_lines(operating_guesses(prefix, layout, (band, fine), vdd, state))
    bands = " ".join(f"band{bit}" for bit in range(BAND_BITS - 1, -1, -1))
    fines = " ".join(f"fine{bit}" for bit in range(FINE_BITS - 1, -1, -1))
    saved = " ".join([f"v({clock})" for clock in clocks] + [f"v({prefix}{node})" for node in RING_NODES])
    name = f"dco_b{band:02d}_f{fine:03d}" + ("_loaded" if loaded else "") + ("_step" if supply_step else "")
    if change is not None:
        name += f"_to_f{change[0]:03d}"
    largest = f"{step:.4g}" if largest_step is None else str(largest_step)
    lines = [
        f"DCO band {band} fine {fine}",
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        f".include {ROOT / 'circuits' / 'dco.sp'}",
        f".include {ROOT / 'circuits' / 'clockgen.sp'}",
        "",
        "* supplies",
        f"Vdd vdd vss {supply_level(vdd, supply_step)}",
        f"Vclock vclock vss {supply_level(vdd, supply_step)}",
        "Vss vss 0 0",
        "",
        "* bias from the lane's reference current",
        *reference_source(),
        BIAS_INSTANCE,
        "",
        "* codes",
        *control_sources(band, fine, vdd, change=change),
        "",
        f"{CLOCK_INSTANCE} {CLOCK_BIAS} {bands} {fines} {' '.join(reversed(clocks))} vclock vss {CLOCK_GENERATOR}",
        "",
        "* clock loads",
        *loads,
        "",
        "* start",
        *start,
        "",
        ".options minbreak=1e-15",
        *OPERATING_POINT_OPTIONS,
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        *OPERATING_POINT_CONTROL,
        f"tran {step:.4g} {stop:.4g} 0 {largest}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {saved} i(vclock)",
        *state_lines(prefix, layout.nodes),
        *bias_lines(layout.bias),
        "let last_time = time[length(time) - 1]",
        'echo "reached = $&last_time"',
        ".endc",
        ".end",
    ]
    deck = pathlib.Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck
