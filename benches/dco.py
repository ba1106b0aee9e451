"""DCO and clock path bench"""

import math
import os
import pathlib
import re
import sys
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import OPERATING_POINT_CONTROL, OPERATING_POINT_OPTIONS, cpu_seconds  # noqa: E402
from model import lane, ngspice  # noqa: E402
from model.measure import MeasurementError  # noqa: E402
from model.measure import crossings as level_crossings  # noqa: E402

BAND_BITS = 5
FINE_BITS = 8
PHASES = 8
STAGES = PHASES // 2
TOP_BAND = (1 << BAND_BITS) - 1
FINE_RAILS = (0, (1 << FINE_BITS) - 1)
TARGET_FREQUENCY = 4e9

# A cold start puts the stages 45 degrees apart at this differential amplitude, between
# the settled 156 mV at ss_hot_rclow and 330 to 350 mV at the other corners
RING_SWING = 0.3
RING_DROP = 0.2
# Below this differential amplitude at the end of a run the ring counts as stopped
STOPPED_SWING = 0.02

# Largest time step of the table runs as a fraction of the expected period. The integration then
# runs the ring slow by nearly the same fraction at every code, so it cancels from the fine steps,
# which moved by less than 4 ppm against a hundredth at tt and ss_hot. The model table's target
# band takes the lane's own step instead.
STEPS_PER_CYCLE = 50
LANE_STEP = 1e-12
# A cold start and the model's anchor bands take a fortieth of the period, about 2000 ppm slow
COARSE_STEPS_PER_CYCLE = 40
# The loaded clock run, an unloaded run beside it and the two ends of the range run again on a
# hundredth. The clock edges rise over 20 to 30 ps, and on a fiftieth the phase error moved by
# 0.16 ps from one run to the next. A fiftieth also reads the ring 1200 to 1400 ppm slower, which
# would move f_min_ghz and f_max_ghz off the step of their recorded figures.
REFERENCE_STEPS_PER_CYCLE = 100

# Settled frequency: two successive windows of ring crossings
WINDOW_CYCLES = 1
MODEL_WINDOW_CYCLES = 3
SETTLED_PPM = 100
# A run whose last window may lie further than this from the settled frequency goes on: the
# codes of a fine step closely, the band rails and the model's points less so
RESIDUAL_PPM = 5
COARSE_RESIDUAL_PPM = 50
MODEL_RESIDUAL_PPM = 25
# A window-to-window move below this is noise, and a ring recovers by at most this ratio a cycle
# (0.35 to 0.58 at ss_hot, near 0.1 at tt)
NOISE_PPM = 10
SLOWEST_RATIO = 0.7
# Crossing sequences (four stages, both directions) that a window must average at least
LEAST_SEQUENCES = 4

# Settling allowance ahead of the windows in cycles of the expected period, by how the run starts
# At slow corners the ring settles more slowly: a near or far run that has to go on lengthens the
# allowance of its kind by a cycle for the rest of the corner, up to the longest. A cold start
# takes about 3 ns to come within 30 ppm, so it runs long on the coarse step.
COLD_CYCLES = 16
FAR_CYCLES = 2
NEAR_CYCLES = 1
LONGEST_FAR_CYCLES = 6
LONGEST_NEAR_CYCLES = 3
# A run starts near when its expected frequency lies within this log ratio of its start's
NEAR_STEP = 0.01
SAME_CYCLES = 0.5
STOP_MARGIN = 1.05
ATTEMPTS = 3
# A run still outside its residual after ATTEMPTS goes on at most this many more times and then
# fails, because a figure must never take a frequency that has not settled. At ss_hot band 31 fine
# 255 was once 7.5 ppm short after three runs.
FURTHER_ATTEMPTS = 4
# A further attempt settles for one window and then measures over two windows of this many cycles.
# On a fiftieth of the period one-cycle windows wobble by up to 25 ppm about a settled ring (ff_cold,
# band 11 fine 254, against 0.2 ppm on a 1.2 ps step), and two moves of one sign in that wobble read
# as a ring still settling; windows of eight cycles there still moved by 4.7 ppm. After a cold start
# or a supply step the band plates settle over a few nanoseconds, which a long window also lets pass.
# Every run that goes on from a cold start takes these windows too, because a drift that one-cycle
# windows cannot see moved band 31 fine 255 at ss_hot_rclow by 225 ppm after its short runs read
# 7.1 ppm to come.
FURTHER_WINDOW_CYCLES = 16
MAX_RUNS = 60

# Rough period law for stop times and time steps only: the period falls by PERIOD_PER_BAND and
# PERIOD_PER_CODE of the band-31 fine-0 period for each band and fine code
PERIOD_PER_BAND = 0.042
PERIOD_PER_CODE = 0.00035
COLD_PERIOD = 1 / 6e9
# A cold run's windows allow for a ring as slow as this, since its period is not known yet
COLD_SLOWEST_PERIOD = 1 / 4e9

# Fine steps: carries and the plain LSB step at the top of the fine range, where the
# capacitance is least and an LSB moves the frequency most
FINE_PAIRS = [(63, 64), (127, 128), (254, 255)]

# Stage gain at the ring's balanced operating point, read well below the stage's pole
GAIN_FREQUENCY = 1e6
# A reference stage with its inputs on its own output sets the input common mode; its two
# outputs must agree within this
BALANCE_TOLERANCE = 1e-3

# The whole bench runs without this variable or with it empty; fine-steps runs band 31's fine steps
# and the two ends of the range alone, for the crossed fine bits fault, and supply runs the supply
# sensitivity at the operating code, which no row binds, outside CI
SCOPE_VARIABLE = "RX16_DCO_SCOPE"
FINE_STEP_SCOPE = "fine-steps"
SUPPLY_SCOPE = "supply"
SCOPES = (FINE_STEP_SCOPE, SUPPLY_SCOPE)

# Supply sensitivity: two runs at the operating code, this far either side of the corner's supply
SUPPLY_STEP = 5e-3
# A supply run starts from the settled state at the corner's supply with this allowance
SUPPLY_CYCLES = 6

SAMPLER_COMMON_MODE = 0.45
SAMPLER_DIFFERENCE = 0.02
DIGITAL_RAMP = 50e-12

RING_NODES = [f"o{stage}{side}" for stage in range(STAGES) for side in "pn"]
CLOCK_GENERATOR = "clockgen"
CLOCK_INSTANCE = "xclk"
RAILS = {"vdd", "vddd", "vss", "0"}
BIAS_INSTANCE = "xbias iref nbias pbias vcm vdd vss bias"
# The clock path's tails mirror the bias block's reference diode
CLOCK_BIAS = "iref"
BIAS_PORTS = [net for net in BIAS_INSTANCE.split()[1:-1] if net not in RAILS]
# The stage gain deck copies the nets inside the ring's first stage and first buffer
RING_STAGE = "xdco.xstage0."
RING_BUFFER = "xbuf0."
# An off plate follows its output through its capacitor against the wire and the off switch,
# about 0.054 fF a fin (fitted to the plates' swings at ss_hot, 0.88 to 0.95 of the output's)
OFF_SWITCH_CAPACITANCE = 0.054e-15
CWIRE = 0.15e-15

# Nets inside the clock generator that the codes hold, which the operating point sets
STATIC_NET = re.compile(r"(?:^|\.)(?:band|fine)\d+_bar$")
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
            field = re.fullmatch(r"(band|fine)(\d+)(_bar)?", gate)
            if not field:
                raise MeasurementError(f"the switch of {plate_net} in {cell} has its gate on {gate}")
            high_when = 0 if field.group(3) else 1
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
    its output's swing about the stage's common mode, as a settled plate would.
    A plate whose switch is on keeps its value if its switch was on in state;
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
            if plate.kind in levels:
                common = (state.nodes[plate.output] + state.nodes[plate.partner]) / 2
                value = levels[plate.kind] + plate.coupling(cwire, cspread) * (state.nodes[plate.output] - common)
            elif plate.is_on(state.code):
                continue
        elif not plate.is_on(state.code):
            value = switched_on_value(node, plate, state, plate_map, vdd)
            if value is None:
                continue
        held.append(f"v({prefix}{node})={value:.5f}")
    return [".ic " + " ".join(held[index:index + 6]) for index in range(0, len(held), 6)]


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
    """Return the level of a net that a code bit holds through an inverter, such as xdco.xstage0.fine7_bar."""
    match = re.search(r"(?:^|\.)(band|fine)(\d+)_bar$", net)
    if not match:
        raise MeasurementError(f"{net} is not the complement of a code bit")
    value = code[0] if match.group(1) == "band" else code[1]
    return 0.0 if (value >> int(match.group(2))) & 1 else vdd


def guess_lines(guesses):
    """Return .nodeset lines for a mapping of nets to levels, six to a line."""
    held = [f"v({net})={value:.4f}" for net, value in guesses.items()]
    return [".nodeset " + " ".join(held[index:index + 6]) for index in range(0, len(held), 6)]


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

def control_sources(band, fine, vdd, suffix=""):
    """Return the sources that hold band and fine at full CMOS levels, on nets named with suffix."""
    if not 0 <= band < 1 << BAND_BITS or not 0 <= fine < 1 << FINE_BITS:
        raise MeasurementError(f"code out of range: band {band} fine {fine}")
    lines = []
    for name, value, width in (("band", band, BAND_BITS), ("fine", fine, FINE_BITS)):
        for bit in range(width - 1, -1, -1):
            level = vdd if (value >> bit) & 1 else 0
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
               layout=None, levels=None):
    """Write the transient deck of one code and return its path.

    The clocks carry the gates that the lane hangs on them, or with loaded the
    lane's own samplers, divider and demux. step is the tran step, and the
    largest step is largest_step, or step itself. The deck echoes the state
    nets at its last time point. layout is the corner's RingLayout, and levels
    the plate levels that state_ic takes. A run from a state also guesses the
    operating point from it.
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
    name = f"dco_b{band:02d}_f{fine:03d}" + ("_loaded" if loaded else "")
    largest = f"{step:.4g}" if largest_step is None else str(largest_step)
    lines = [
        f"DCO band {band} fine {fine}",
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        f".include {ROOT / 'circuits' / 'dco.sp'}",
        f".include {ROOT / 'circuits' / 'clockgen.sp'}",
        "",
        "* supplies",
        f"Vdd vdd vss {vdd}",
        f"Vclock vclock vss {vdd}",
        "Vss vss 0 0",
        "",
        "* bias from the lane's reference current",
        "Iref vdd iref 20u",
        BIAS_INSTANCE,
        "",
        "* codes",
        *control_sources(band, fine, vdd),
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


# Waveforms

def read_waveforms(path):
    """Read a wrdata table into the time axis and its columns."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    columns = PHASES + len(RING_NODES) + 1
    if table.ndim != 2 or table.shape[1] != columns + 1 or table.shape[0] < 10:
        raise MeasurementError(f"{path} has shape {table.shape}, expected {columns + 1} columns")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return table[:, 0], table[:, 1:]


def crossings(time, value, level, rising=True):
    """Return the interpolated times at which value crosses level in one direction."""
    return level_crossings(time, value, level, 1 if rising else -1)


def smooth_crossings(time, value, level, rising=True):
    """Return the times at which value crosses level in one direction, on the cubic through two samples either side.

    The cubic gives time as a function of value through the four samples. A
    crossing without two samples on each side, or whose four samples do not run
    one way, keeps the straight line between its two samples.
    """
    found = crossings(time, value, level, rising)
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value >= level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    inner = (index >= 1) & (index + 2 < value.size)
    stencil = index[inner][:, None] + np.arange(-1, 3)
    times, values = time[stencil], value[stencil] - level
    steps = np.diff(values, axis=1)
    one_way = np.all(steps > 0 if rising else steps < 0, axis=1)

    # Interpolate time at the level over the four samples (Lagrange in value)
    cubic = np.zeros(len(stencil))
    with np.errstate(divide="ignore", invalid="ignore"):
        for node in range(4):
            weight = np.ones(len(stencil))
            for other in range(4):
                if other != node:
                    weight *= -values[:, other] / (values[:, node] - values[:, other])
            cubic += weight * times[:, node]
    inside = one_way & (cubic >= times[:, 1]) & (cubic <= times[:, 2])
    smooth = found.copy()
    smooth[np.flatnonzero(inner)[inside]] = cubic[inside]
    return smooth


def ring_sequences(time, ring_columns):
    """Return the zero crossings of the four stage differentials, rising and falling, as eight sequences.

    The crossings lie on smooth_crossings, because the straight line between
    samples at 50 a period moves a one-cycle window by 10 to 40 ppm from one
    window to the next, against 1 to 2 ppm on the cubic.
    """
    ring_columns = np.asarray(ring_columns, dtype=float)
    if ring_columns.ndim != 2 or ring_columns.shape[1] != len(RING_NODES):
        raise MeasurementError(f"ring columns have shape {ring_columns.shape}")
    sequences = []
    for stage in range(STAGES):
        difference = ring_columns[:, 2 * stage] - ring_columns[:, 2 * stage + 1]
        sequences += [smooth_crossings(time, difference, 0.0, True), smooth_crossings(time, difference, 0.0, False)]
    return sequences


def window_frequencies(sequences, cycles=WINDOW_CYCLES, count=2, least=1):
    """Return the frequencies of the last count windows of cycles, oldest first.

    sequences holds one array of edges, one crossing a cycle, or several such
    arrays (the rising and falling crossings of each stage). Each sequence with
    count * cycles + 1 edges gives every window from its last edges, and each
    window is the mean over those sequences, of which there must be at least
    least.
    """
    if isinstance(sequences, np.ndarray) and sequences.ndim == 1:
        sequences = [sequences]
    windows, short = [], 0
    for edges in sequences:
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1:
            raise MeasurementError(f"edges have shape {edges.shape}")
        if edges.size < count * cycles + 1:
            short += 1
            continue
        last = edges[-count * cycles - 1:]
        if not np.all(np.isfinite(last)) or np.any(np.diff(last) <= 0):
            raise MeasurementError("edges are not finite and in time order")
        windows.append(cycles / np.diff(last[::cycles]))
    if len(windows) < max(least, 1):
        raise MeasurementError(f"{len(windows)} crossing sequences hold {count} windows of {cycles} cycles "
                               f"({short} too short), need {max(least, 1)}")
    return np.mean(windows, axis=0)


def settled_frequency(sequences, cycles=WINDOW_CYCLES, tolerance_ppm=SETTLED_PPM, least=1):
    """Return the frequency of the last window of cycles, once it agrees with the window before.

    The windows are those of window_frequencies. A ring whose last two windows
    differ by more than tolerance_ppm is still moving and is refused. Returns the
    later window's frequency and the move between the windows in ppm.
    """
    earlier, later = window_frequencies(sequences, cycles, 2, least)
    moved = (later - earlier) / earlier * 1e6
    if abs(moved) > tolerance_ppm:
        raise MeasurementError(f"still moving: the last two windows differ by {moved:+.0f} ppm")
    return float(later), float(moved)


def settling_time(sequences, cycles=WINDOW_CYCLES, tolerance_ppm=SETTLED_PPM, least=1):
    """Return the end of the window from which every two successive windows agree within tolerance_ppm.

    The windows are those of window_frequencies, as many as every sequence with
    enough edges holds, and each ends at the mean time of its last edge over
    those sequences. A ring whose last two windows still differ by more than
    tolerance_ppm is refused.
    """
    if isinstance(sequences, np.ndarray) and sequences.ndim == 1:
        sequences = [sequences]
    sequences = [np.asarray(edges, dtype=float) for edges in sequences]
    held = [edges for edges in sequences if edges.ndim == 1 and edges.size >= 2 * cycles + 1]
    if len(held) < max(least, 1):
        raise MeasurementError(f"{len(held)} crossing sequences hold two windows of {cycles} cycles, "
                               f"need {max(least, 1)}")
    count = min((edges.size - 1) // cycles for edges in held)
    frequencies = window_frequencies(held, cycles, count, least)
    ends = np.mean([edges[edges.size - 1 - cycles * np.arange(count)[::-1]] for edges in held], axis=0)
    moves = np.abs(np.diff(frequencies) / frequencies[:-1]) * 1e6
    if moves[-1] > tolerance_ppm:
        raise MeasurementError(f"still moving: the last two windows differ by {moves[-1]:.0f} ppm")
    outside = np.nonzero(moves > tolerance_ppm)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(ends[first + 1])


def residual_ppm(sequences, cycles=WINDOW_CYCLES, least=1):
    """Return how far the last window may still lie from the settled frequency, in ppm.

    The ring settles geometrically, so with the moves d1 and d2 between the last
    three windows the ratio r = d2 / d1 (held below SLOWEST_RATIO) leaves
    d2 r / (1 - r) to come. Moves of opposite signs are noise about a settled
    ring and leave nothing, and after a first move below NOISE_PPM the last move
    counts in full, as it does with fewer than three windows.
    """
    try:
        first, second, third = window_frequencies(sequences, cycles, 3, least)
    except MeasurementError:
        first, second = window_frequencies(sequences, cycles, 2, least)
        return abs(second - first) / first * 1e6
    moves = (second - first) / first * 1e6, (third - second) / second * 1e6
    if abs(moves[0]) < NOISE_PPM:
        return abs(moves[1])
    ratio = moves[1] / moves[0]
    if ratio <= 0:
        # Moves that change sign are the integration's noise about a settled ring
        return 0.0
    ratio = min(ratio, SLOWEST_RATIO)
    return abs(moves[1] * ratio / (1 - ratio))


def swing_of(time, ring_columns):
    """Return half the peak-to-peak of the stage-0 differential over its last whole cycle."""
    difference = np.asarray(ring_columns)[:, 0] - np.asarray(ring_columns)[:, 1]
    edges = crossings(time, difference, 0.0, True)
    if edges.size < 2:
        return float(np.ptp(difference[time >= time[-1] - (time[-1] - time[0]) / 4]) / 2)
    cycle = (time >= edges[-2]) & (time <= edges[-1])
    return float(np.ptp(difference[cycle]) / 2)


def phase_errors(rising_edges, clock_period):
    """Return each clock's offset from an evenly spaced grid fitted to all of them.

    rising_edges holds one edge array for each phase. Each phase is taken at
    its first rising edge after the last rising edge of phase 0 that leaves a
    whole period for the others.
    """
    phases = len(rising_edges)
    if phases < 2 or clock_period <= 0:
        raise MeasurementError("need two phases and a positive period")
    if any(np.size(edges) == 0 for edges in rising_edges):
        raise MeasurementError("a phase has no rising edge")
    reference_edges = np.asarray(rising_edges[0], dtype=float)
    reference_edges = reference_edges[reference_edges <= max(np.max(edges) for edges in rising_edges)
                                      - clock_period]
    if reference_edges.size == 0:
        raise MeasurementError("no phase-0 edge leaves a whole period after it")
    reference = reference_edges[-1]
    offsets = []
    for phase, edges in enumerate(rising_edges):
        edges = np.asarray(edges, dtype=float)
        later = edges[edges >= reference]
        if later.size == 0:
            raise MeasurementError(f"phase {phase} has no edge after the reference")
        offsets.append(later[0] - reference)
    ideal = np.arange(phases) * clock_period / phases
    error = np.asarray(offsets) - ideal
    error = (error + clock_period / 2) % clock_period - clock_period / 2
    return error - error.mean()


def duty_cycle(rising, falling, clock_period, cycles=1):
    """Return the mean high fraction over the last cycles."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if clock_period <= 0:
        raise MeasurementError("period must be positive")
    highs = []
    for edge in rising[::-1]:
        following = falling[falling > edge]
        if following.size == 0:
            continue
        high = following[0] - edge
        if high >= clock_period:
            raise MeasurementError("a high phase lasts longer than a period")
        highs.append(high)
        if len(highs) == cycles:
            break
    if len(highs) < cycles:
        raise MeasurementError(f"{len(highs)} complete high phases, need {cycles}")
    return float(np.mean(highs)) / clock_period


def average_over(time, value, start, stop):
    """Return the time average of value between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.interp(window_time, time, value)
    return float(np.trapezoid(window_value, window_time) / (stop - start))


def worst(values, largest=True):
    """Return the largest or smallest of values, refusing an empty or non-finite set."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no finite value to take the worst of")
    return max(values) if largest else min(values)


def measure(time, columns, vdd, start=0.0, cycles=WINDOW_CYCLES, clock=False):
    """Measure one run: the settled frequency, the swing and the supply current, and with clock the clocks.

    The frequency windows take only ring crossings after start. With clock the
    result adds the clock edges, duty cycles, phase errors and the delay from
    the ring's crossing to clk0.
    """
    ring_columns = columns[:, PHASES:PHASES + len(RING_NODES)]
    swing = swing_of(time, ring_columns)
    if swing < STOPPED_SWING:
        raise RingStopped(f"the ring does not oscillate: {swing * 1e3:.2f} mV of differential amplitude "
                          f"at {time[-1] * 1e9:.2f} ns")
    every = ring_sequences(time, ring_columns)
    sequences = [edges[edges >= start] for edges in every]
    frequency, moved = settled_frequency(sequences, cycles, least=LEAST_SEQUENCES)
    # The residual may take one window from the allowance
    earlier = [edges[edges >= start - cycles / frequency] for edges in every]
    residual = residual_ppm(earlier, cycles, least=LEAST_SEQUENCES)
    clock_period = 1 / frequency
    window_stop = time[-1]
    window_start = window_stop - cycles * clock_period
    result = {
        "frequency": frequency,
        "moved_ppm": moved,
        "residual_ppm": residual,
        "swing": swing,
        "supply_current": -average_over(time, columns[:, -1], max(window_start, time[0]), window_stop),
    }
    if clock:
        level = vdd / 2
        rising = [crossings(time, columns[:, phase], level, True) for phase in range(PHASES)]
        falling = [crossings(time, columns[:, phase], level, False) for phase in range(PHASES)]
        if rising[0].size == 0:
            raise MeasurementError("clk0 has no rising edge")
        ring = sequences[0]
        before = ring[ring <= rising[0][-1]]
        if before.size == 0:
            raise MeasurementError("no ring crossing before the last clk0 edge")
        result.update(
            rising=rising, falling=falling, ring_to_clk=rising[0][-1] - before[-1],
            duty=[duty_cycle(rising[phase], falling[phase], clock_period) for phase in range(PHASES)],
            phase_error=phase_errors(rising, clock_period))
    return result


class RingStopped(MeasurementError):
    """The ring has no oscillation to measure, so no rerun can help."""


# Runs

def switch_distance(first, second):
    """Order codes by how far a run started from one moves the switches of the other.

    A band bit outweighs every fine bit, and each bit weighs its capacitor.
    """
    band_flips, fine_flips = flipped_bits(first, second)
    return band_flips * (1 << FINE_BITS) + fine_flips


def relative_period(code):
    """Return the rough period of a code in band-31 fine-0 periods."""
    return 1 + PERIOD_PER_BAND * (TOP_BAND - code[0]) - PERIOD_PER_CODE * code[1]


class RunPlan(NamedTuple):
    state: object
    allowance_cycles: float
    period: float
    source: tuple = None
    kind: str = "cold"


def expected_frequency(code, history):
    """Return the rough frequency of code from the code in history that moves the fewest switches."""
    nearest = min(history, key=lambda result: switch_distance(code, result["code"]))
    return nearest["frequency"] * relative_period(nearest["code"]) / relative_period(code)


def predicted_swing(frequency, history):
    """Return the swing that the ring settles at near frequency, interpolated in log frequency over history."""
    points = sorted((math.log(result["frequency"]), result["swing"]) for result in history)
    return float(np.interp(math.log(frequency), [point[0] for point in points], [point[1] for point in points]))


def scaled(state, factor):
    """Return a state whose ring differentials are factor times those of state, about the same common modes."""
    nodes = dict(state.nodes)
    for stage in range(STAGES):
        positive, negative = nodes[f"o{stage}p"], nodes[f"o{stage}n"]
        common, half = (positive + negative) / 2, (positive - negative) / 2 * factor
        nodes[f"o{stage}p"], nodes[f"o{stage}n"] = common + half, common - half
    return state._replace(nodes=nodes)


def start_of(code, history, allowances=None):
    """Return the start state, the settling allowance in cycles and the expected period of a run at code.

    The run starts from the state of the run in history nearest its expected
    frequency, the one that moves the fewest switches on a tie, with the ring's
    swing scaled to the swing expected at the new frequency: at ss_hot the ring
    settles its swing slowly and its frequency follows the swing by about 200 ppm
    a percent. The allowance is COLD_CYCLES without a run, SAME_CYCLES for the
    same code, and the near or far allowance of allowances (NEAR_CYCLES and
    FAR_CYCLES unless given) within NEAR_STEP of the start's frequency or beyond.
    """
    if not history:
        return RunPlan(None, COLD_CYCLES, COLD_PERIOD)
    expected = expected_frequency(code, history)
    nearest = min(history, key=lambda result: (round(abs(math.log(result["frequency"] / expected)), 4),
                                               switch_distance(code, result["code"])))
    distance = abs(math.log(nearest["frequency"] / expected))
    allowances = allowances or {"near": NEAR_CYCLES, "far": FAR_CYCLES}
    if nearest["code"] == tuple(code):
        kind, allowance = "same", SAME_CYCLES
    else:
        kind = "near" if distance <= NEAR_STEP else "far"
        allowance = allowances[kind]
    state = scaled(nearest["state"], predicted_swing(expected, history) / nearest["swing"])
    return RunPlan(state, allowance, 1 / expected, nearest["code"], kind)


def step_period(code, history):
    """Return the period that the largest time step of a run at code is a fraction of.

    It follows the rough period law from the step period of the first run of the
    corner (its period if the run does not give it), so that the step changes
    smoothly with the code and both codes of a fine step take nearly the same
    step. Without a run it is COLD_PERIOD.
    """
    if not history:
        return COLD_PERIOD
    reference = history[0]
    period = reference.get("step_period", 1 / reference["frequency"])
    return relative_period(code) / relative_period(reference["code"]) * period


class RunBudget:
    """Counts the transients of a corner against its limit, and keeps its settling allowances."""

    def __init__(self, limit=MAX_RUNS):
        self.limit = limit
        self.used = 0
        self.allowances = {"near": NEAR_CYCLES, "far": FAR_CYCLES}

    def take(self):
        if self.used >= self.limit:
            raise MeasurementError(f"the bench would need more than {self.limit} transients")
        self.used += 1
        return self.used

    def lengthen(self, kind):
        """Lengthen the near or far allowance by a cycle, up to its longest."""
        longest = {"near": LONGEST_NEAR_CYCLES, "far": LONGEST_FAR_CYCLES}[kind]
        self.allowances[kind] = min(self.allowances[kind] + 1, longest)


class Timing(NamedTuple):
    """How a run is integrated and measured.

    The largest time step is a steps_per_cycle-th of the period that step_period
    gives with law, or of the expected period of the code without it, or the
    lane's own step with lane. cycles is the length of a frequency window. With
    restep the first run of a corner goes on once its period is known, so that
    its step follows the period law as every later step does.
    """
    lane: bool = False
    cycles: int = WINDOW_CYCLES
    steps_per_cycle: int = STEPS_PER_CYCLE
    restep: bool = True
    law: bool = True


BENCH_TIMING = Timing()
MODEL_TIMING = Timing(lane=True, cycles=MODEL_WINDOW_CYCLES, restep=False)
ANCHOR_TIMING = Timing(steps_per_cycle=COARSE_STEPS_PER_CYCLE, restep=False, law=False)
REFERENCE_TIMING = Timing(steps_per_cycle=REFERENCE_STEPS_PER_CYCLE, restep=False)


def time_steps(timing, period, cold=False):
    """Return the tran step and the largest step (None for the tran step itself) of a run.

    period is the expected period that the step follows. A cold start takes
    COARSE_STEPS_PER_CYCLE, because it only has to bring the ring near its
    settled swing.
    """
    if timing.lane:
        return LANE_STEP, lane.TMAX
    return period / (COARSE_STEPS_PER_CYCLE if cold else timing.steps_per_cycle), None


def run_code(environment, folder, code, history, budget, loaded=False, timing=BENCH_TIMING, layout=None,
             residual=RESIDUAL_PPM, allowance=None):
    """Run one code until its frequency has settled, and return its measurement.

    A run refused as still moving, or whose last window may still lie more than
    residual ppm from the settled frequency, goes on from its own last state, up
    to ATTEMPTS runs a code. A run still outside residual then goes on up to
    FURTHER_ATTEMPTS more times, each settling for FURTHER_WINDOW_CYCLES and
    measuring over windows of as many cycles, and fails
    if it has not settled by then, so a returned run always lies within
    residual. The first run of a corner with timing.restep goes on as well once
    its period is known, and its cold start does not count against ATTEMPTS. A
    cold start is never returned: every run that goes on from it settles and
    measures as a further attempt does. A ring that does not oscillate fails at
    once, and a run refused on its last attempt fails. allowance replaces the
    settling allowance of the plan in cycles.
    """
    band, fine = code
    if layout is None:
        layout = ring_layout(environment)
    plan = start_of(code, history, budget.allowances)
    state, period = plan.state, plan.period
    allowance = plan.allowance_cycles if allowance is None else allowance
    kind = plan.kind if plan.kind in budget.allowances else None
    levels = plate_levels(history, layout.plates)
    stepped = step_period(code, history)
    cold_start = state is None
    cold = cold_start and timing.restep and not timing.lane
    attempts = ATTEMPTS + 1 if cold else ATTEMPTS
    for attempt in range(1, attempts + FURTHER_ATTEMPTS + 1):
        cycles = timing.cycles
        if attempt > attempts or (cold_start and attempt > 1):
            cycles = allowance = max(timing.cycles, FURTHER_WINDOW_CYCLES)
        start = allowance * period
        windows = max(period, COLD_SLOWEST_PERIOD) if state is None else period
        stop = start + (2 * cycles + 0.6) * windows * STOP_MARGIN
        if not timing.law:
            stepped = period
        step, largest = time_steps(timing, stepped, cold)
        number = budget.take()
        deck = write_deck(environment, folder, band, fine, stop, step, state, loaded, largest, layout, levels)
        log_text = ngspice.run(deck, folder, stop)
        time, columns = read_waveforms(pathlib.Path(folder) / f"{deck.stem}.txt")
        own_state = read_state(log_text, code, layout.nodes, layout.bias)
        try:
            result = measure(time, columns, environment["vdd"], start, cycles, clock=loaded)
        except RingStopped as error:
            raise RingStopped(f"band {band} fine {fine}: {error}") from error
        except MeasurementError as error:
            if attempt >= attempts:
                raise MeasurementError(f"band {band} fine {fine}: {error}") from error
            print(f"run {number}: band {band} fine {fine} refused ({error}), "
                  f"going on from its last state", flush=True)
            if attempt == 1 and kind:
                budget.lengthen(kind)
            state, allowance, period = own_state, SAME_CYCLES, measured_period(time, columns, period)
            levels = plate_levels(history + [{"state": own_state}], layout.plates)
            continue
        result.update(band=band, fine=fine, code=tuple(code), loaded=loaded, stop=stop, step=step,
                      step_period=stepped, state=own_state, runs=attempt)
        if state is None:
            settled_at = settling_time(ring_sequences(time, columns[:, PHASES:PHASES + len(RING_NODES)]),
                                       least=LEAST_SEQUENCES)
            print(f"run {number}: from the cold start the windows agree within {SETTLED_PPM} ppm "
                  f"after {settled_at * 1e9:.2f} ns", flush=True)
        loads = " with the lane loads" if loaded else ""
        steps = f"{step * 1e12:.2f} ps" if largest is None else largest
        print(f"run {number}: band {band} fine {fine}{loads} at {result['frequency'] / 1e9:.6f} GHz, "
              f"windows {result['moved_ppm']:+.1f} ppm apart, {result['residual_ppm']:.1f} ppm to come, "
              f"swing {result['swing'] * 1e3:.0f} mV, {stop * 1e9:.2f} ns in steps up to {steps} "
              f"from {describe_start(plan, attempt)}", flush=True)
        restep = timing.restep and not history and (cold or abs(stepped * result["frequency"] - 1) > 0.01)
        settled = result["residual_ppm"] <= residual
        if settled and (attempt >= attempts or not restep) and not (cold_start and attempt == 1):
            return result
        if cold_start and attempt == 1:
            print(f"run {number}: band {band} fine {fine} goes on from the cold start over windows of "
                  f"{max(timing.cycles, FURTHER_WINDOW_CYCLES)} cycles", flush=True)

        # Refuse a run that is still outside its residual after every further attempt
        if attempt == attempts + FURTHER_ATTEMPTS:
            raise MeasurementError(f"band {band} fine {fine} has not settled after {attempt} runs: its last "
                                   f"window may lie {result['residual_ppm']:.1f} ppm from the settled "
                                   f"frequency, {residual:g} ppm allowed")
        if attempt >= attempts:
            print(f"run {number}: band {band} fine {fine} is {result['residual_ppm']:.1f} ppm outside "
                  f"{residual:g} ppm after {attempt} runs, going on from its last state", flush=True)
        if restep:
            stepped, allowance, cold = 1 / result["frequency"], NEAR_CYCLES, False
        else:
            allowance = SAME_CYCLES
            if attempt == 1 and kind:
                budget.lengthen(kind)
        state, period = own_state, 1 / result["frequency"]
        levels = plate_levels(history + [{"state": own_state}], layout.plates)


def measured_period(time, columns, expected):
    """Return the ring's period from its last crossings, or expected if it has too few."""
    edges = ring_sequences(time, columns[:, PHASES:PHASES + len(RING_NODES)])[0]
    if edges.size < 3:
        return expected
    return float(np.median(np.diff(edges[-3:])))


def describe_start(plan, attempt):
    """Say where a run started, for the log."""
    if attempt > 1:
        return "its own last state"
    if plan.state is None:
        return "the cold start"
    return f"band {plan.source[0]} fine {plan.source[1]}"


def simulate(environment, folder, codes, history=None, budget=None, loaded=False, timing=BENCH_TIMING,
             residual=RESIDUAL_PPM, **start):
    """Run each (band, fine) code and return its settled measurements in code order.

    history holds earlier results of the same corner, whose states start the
    new runs; the new results are added to it. residual is the ppm that a
    table point may still lie from its settled frequency. start passes the
    allowance of run_code.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    history = [] if history is None else history
    budget = RunBudget() if budget is None else budget
    layout = ring_layout(environment)
    results = []
    for code in codes:
        result = run_code(environment, folder, tuple(code), history, budget, loaded, timing, layout, residual,
                          **start)
        history.append(result)
        results.append(result)
    return results


# Code plan

def operating_band(frequency, target=TARGET_FREQUENCY):
    """Return the band that band acquisition settles in, and the band to run next if unknown.

    Acquisition steps band up with fine at its low rail and takes the band below
    the first one that reaches the target, so the operating band is the highest
    band whose fine-0 frequency lies below the target. frequency maps (band, fine)
    to Hz for the codes run so far. The result is (band, None) once decided, or
    (None, band to run). Between two known bands the guess takes the period as
    linear in band; beyond them it follows the rough period law.
    """
    known = sorted(band for band, fine in frequency if fine == FINE_RAILS[0])
    if not known:
        raise MeasurementError("no band has been run at fine 0")
    below = [band for band in known if frequency[(band, FINE_RAILS[0])] < target]
    above = [band for band in known if frequency[(band, FINE_RAILS[0])] >= target]
    if not below:
        if 0 in known:
            return 0, None
        return None, law_guess(frequency, min(above), target)
    if not above:
        if TOP_BAND in below:
            return TOP_BAND, None
        return None, max(law_guess(frequency, max(below), target), max(below) + 1)
    low, high = max(below), min(above)
    if high < low:
        raise MeasurementError(f"band {high} is faster than band {low} at fine 0")
    if high == low + 1:
        return low, None
    low_period, high_period = 1 / frequency[(low, FINE_RAILS[0])], 1 / frequency[(high, FINE_RAILS[0])]
    ratio = (low_period - 1 / target) / (low_period - high_period)
    guess = low + int(math.floor(ratio * (high - low)))
    return None, min(max(guess, low + 1), high - 1)


def law_guess(frequency, band, target):
    """Return the highest band whose fine-0 frequency the rough law puts below target, from a known band."""
    period = 1 / frequency[(band, FINE_RAILS[0])] / relative_period((band, FINE_RAILS[0]))
    slower = [other for other in range(TOP_BAND + 1)
              if period * relative_period((other, FINE_RAILS[0])) > 1 / target]
    return max(slower) if slower else 0


def step_codes(band):
    """Return the fine codes of the steps measured at a band."""
    return list(dict.fromkeys((band, fine) for pair in FINE_PAIRS for fine in pair))


def band_pairs(band):
    """Return the adjacent band pairs whose steps and overlap the bench reports."""
    middle = (band, band + 1) if band < TOP_BAND else (band - 1, band)
    return list(dict.fromkeys([(0, 1), middle, (TOP_BAND - 1, TOP_BAND)]))


def band_codes(band):
    """Return the codes of the band pairs: both fine rails of the lower band, fine 0 of the upper."""
    codes = [(TOP_BAND, FINE_RAILS[1])]
    for lower, upper in band_pairs(band):
        codes += [(lower, FINE_RAILS[0]), (lower, FINE_RAILS[1]), (upper, FINE_RAILS[0])]
    return list(dict.fromkeys(codes))


def relative_step(lower, upper):
    """Return the step from lower to upper as a fraction of lower."""
    if lower <= 0:
        raise MeasurementError("frequency must be positive")
    return (upper - lower) / lower


def fine_steps(frequency, band):
    """Return the signed fine steps of FINE_PAIRS at a band, as fractions."""
    steps = {}
    for lower, upper in FINE_PAIRS:
        if (band, lower) not in frequency or (band, upper) not in frequency:
            raise MeasurementError(f"band {band} lacks fine {lower} or {upper}")
        steps[(lower, upper)] = relative_step(frequency[(band, lower)], frequency[(band, upper)])
    return steps


def band_overlap(frequency, band):
    """Return the fine range of a band over its step to the next band."""
    step = frequency[(band + 1, FINE_RAILS[0])] - frequency[(band, FINE_RAILS[0])]
    if step <= 0:
        raise MeasurementError(f"band {band + 1} is not faster than band {band}")
    return (frequency[(band, FINE_RAILS[1])] - frequency[(band, FINE_RAILS[0])]) / step


def bench_figures(results, clock_results, band, references=None):
    """Reduce the table runs and the loaded clock runs to the printed figures.

    band is the operating band. The fine step is the largest step of FINE_PAIRS
    at the operating band and at the top band, in either direction. references
    are unloaded runs on the clock runs' step: a clock run is compared with the
    one at its code, and the ends of the range come from them where they hold
    those codes. The table runs stand in for any that is missing.
    """
    frequency = {(result["band"], result["fine"]): result["frequency"] for result in results}
    unloaded = dict(frequency)
    unloaded.update({(result["band"], result["fine"]): result["frequency"] for result in references or []})
    needed = band_codes(band) + step_codes(band) + step_codes(TOP_BAND)
    missing = sorted(code for code in set(needed) if code not in frequency)
    if missing:
        raise MeasurementError(f"codes not simulated: {missing}")
    if not clock_results:
        raise MeasurementError("no clock run")

    steps = [abs(step) for step_band in dict.fromkeys((band, TOP_BAND))
             for step in fine_steps(frequency, step_band).values()]
    band_steps = [relative_step(frequency[(lower, FINE_RAILS[0])], frequency[(upper, FINE_RAILS[0])])
                  for lower, upper in band_pairs(band)]
    overlaps = [band_overlap(frequency, lower) for lower, _ in band_pairs(band)]
    errors = [abs(error) for result in clock_results for error in result["phase_error"]]
    duties = [duty for result in clock_results for duty in result["duty"]]
    agreement = []
    for result in clock_results:
        code = (result["band"], result["fine"])
        if code not in unloaded:
            raise MeasurementError(f"clock run at band {code[0]} fine {code[1]} has no table run")
        agreement.append(abs(relative_step(unloaded[code], result["frequency"])))
    nearest = min(clock_results, key=lambda result: abs(result["frequency"] - TARGET_FREQUENCY))

    return {
        "fine_step_ppm": worst(steps) * 1e6,
        "f_min_ghz": unloaded[(0, FINE_RAILS[0])] / 1e9,
        "f_max_ghz": unloaded[(TOP_BAND, FINE_RAILS[1])] / 1e9,
        "band_4ghz": band,
        "band_step_pct": worst(band_steps) * 100,
        "band_overlap": worst(overlaps, largest=False),
        "loaded_ring_ppm": worst(agreement) * 1e6,
        "phase_error_ps": worst(errors) * 1e12,
        "duty_pct_min": worst(duties, largest=False) * 100,
        "duty_pct_max": worst(duties) * 100,
        "supply_ma": nearest["supply_current"] * 1e3,
        "ring_to_clk_ps": nearest["ring_to_clk"] * 1e12,
    }


def sweep(environment, folder, history, budget):
    """Run the table codes and return the operating band and the frequencies.

    The runs go down in frequency, so that each starts near the one before: band
    31 and band 30, the search for the operating band at fine 0, the operating
    band, and bands 0 and 1 last. The codes of the fine steps at band 31 and the
    operating band settle within RESIDUAL_PPM, the rest within
    COARSE_RESIDUAL_PPM.
    """
    frequency = {}
    tight = set(step_codes(TOP_BAND))

    def run(codes):
        for code in dict.fromkeys(codes):
            if code in frequency:
                continue
            residual = RESIDUAL_PPM if code in tight else COARSE_RESIDUAL_PPM
            frequency[code] = simulate(environment, folder, [code], history, budget, residual=residual)[0]["frequency"]

    top = TOP_BAND
    run([(top, 255), (top, 254), (top - 1, 255), (top, 128), (top, 127), (top, 64), (top, 63), (top, 0),
         (top - 1, 0)])

    # Find the operating band from fine 0 runs
    while True:
        band, next_band = operating_band(frequency)
        if band is not None:
            break
        run([(next_band, FINE_RAILS[0])])
    if band < TOP_BAND:
        run([(band + 1, FINE_RAILS[0])])
    print(f"band {band} is the highest band below {TARGET_FREQUENCY / 1e9:g} GHz at fine 0", flush=True)

    # The operating band down from its top, then the lowest bands
    tight.update(step_codes(band))
    run([(band, 255), (band, 254), (band, 128), (band, 127), (band, 64), (band, 63), (band, FINE_RAILS[0])])
    run([(0, 255), (1, 0), (0, 0)])
    if not frequency[(band, FINE_RAILS[0])] <= TARGET_FREQUENCY <= frequency[(band, FINE_RAILS[1])]:
        print(f"band {band} spans {frequency[(band, FINE_RAILS[0])] / 1e9:.5f} to "
              f"{frequency[(band, FINE_RAILS[1])] / 1e9:.5f} GHz and misses the target", flush=True)
    return band, frequency


def fine_step_sweep(environment, folder, history, budget):
    """Run band 31's fine step codes from its top within RESIDUAL_PPM, then band 0 at fine 0; return the frequencies."""
    frequency = {}
    for code in step_codes(TOP_BAND)[::-1] + [(0, FINE_RAILS[0])]:
        residual = RESIDUAL_PPM if code[0] == TOP_BAND else COARSE_RESIDUAL_PPM
        frequency[code] = simulate(environment, folder, [code], history, budget, residual=residual)[0]["frequency"]
    return frequency


# Stage gain and supply

def stage_gain_deck(environment, folder, codes, guesses=None):
    """Write the AC deck of the stage gain at each (band, fine) code and return its path.

    Each code has a stage under test loaded as in the ring, with the next stage
    and the two clock buffers that take each ring pair in both senses. A
    reference stage with both inputs on its positive output sets the input
    common mode, which is the ring's balanced operating point. The deck prints
    gain_K, the differential gain at GAIN_FREQUENCY, and balance_K, the offset
    between the reference's outputs. guesses start the operating point.
    """
    vdd = environment["vdd"]
    bands = " ".join(f"band{bit}" for bit in range(BAND_BITS - 1, -1, -1))
    fines = " ".join(f"fine{bit}" for bit in range(FINE_BITS - 1, -1, -1))
    lines = [
        "DCO stage gain",
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        "",
        "* supplies",
        f"Vdd vdd vss {vdd}",
        "Vss vss 0 0",
        "",
        "* bias from the lane's reference current",
        "Iref vdd iref 20u",
        BIAS_INSTANCE,
    ]
    control = []
    for index, (band, fine) in enumerate(codes):
        suffix = f"_{index}"
        code_nets = " ".join(f"{net}{suffix}" for net in (bands + " " + fines).split())
        lines += [
            "",
            f"* band {band} fine {fine}",
            *control_sources(band, fine, vdd, suffix),
            f"xreference{suffix} common{suffix} common{suffix} common{suffix} commonn{suffix} {CLOCK_BIAS} {code_nets} "
            "vdd vss dco_stage",
            f"Vinput_p{suffix} inp{suffix} common{suffix} dc 0 ac 0.5",
            f"Vinput_n{suffix} inn{suffix} common{suffix} dc 0 ac -0.5",
            f"xstage{suffix} inp{suffix} inn{suffix} outp{suffix} outn{suffix} {CLOCK_BIAS} {code_nets} vdd vss dco_stage",
            f"xnext{suffix} outp{suffix} outn{suffix} nextp{suffix} nextn{suffix} {CLOCK_BIAS} {code_nets} "
            "vdd vss dco_stage",
            f"xbuffer{suffix} outp{suffix} outn{suffix} bufp{suffix} bufn{suffix} {CLOCK_BIAS} vdd vss clk_buf",
            f"xinverse{suffix} outn{suffix} outp{suffix} invp{suffix} invn{suffix} {CLOCK_BIAS} vdd vss clk_buf",
        ]
        control += [f"let balance{suffix} = v(common{suffix}) - v(commonn{suffix})",
                    f"print balance{suffix}"]
    if guesses:
        lines += ["", "* operating point guesses from the ring runs", *guess_lines(guesses)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        *control,
        f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
        *[line for index in range(len(codes))
          for line in (f"let gain_{index} = mag(v(outp_{index}) - v(outn_{index}))", f"print gain_{index}")],
        ".endc",
        ".end",
    ]
    deck = pathlib.Path(folder) / "dco_stage_gain.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_stage_gains(log_text, codes):
    """Return the gain of each code from the stage gain deck's log, refusing a missing or unbalanced one."""
    found = ngspice.figures(log_text)
    gains = {}
    for index, code in enumerate(codes):
        gain, balance = found.get(f"gain_{index}"), found.get(f"balance_{index}")
        if gain is None or balance is None:
            raise MeasurementError(f"the stage gain deck printed no gain or balance for band {code[0]} "
                                   f"fine {code[1]}")
        if not math.isfinite(gain) or gain <= 0:
            raise MeasurementError(f"stage gain {gain} at band {code[0]} fine {code[1]}")
        if not abs(balance) <= BALANCE_TOLERANCE:
            raise MeasurementError(f"the reference stage at band {code[0]} fine {code[1]} is off balance by "
                                   f"{balance * 1e3:.2f} mV")
        gains[tuple(code)] = gain
    return gains


def stage_gains(environment, folder, codes, history=()):
    """Run the stage gain deck and return the gain of each (band, fine) code.

    The ring runs of history at the codes guess the deck's operating point,
    which otherwise takes about 40 s of stepping.
    """
    guesses = stage_gain_guesses(environment, codes, history) if history else None
    deck = stage_gain_deck(environment, folder, codes, guesses)
    return read_stage_gains(ngspice.run(deck, folder), codes)


def stage_gain_guesses(environment, codes, history):
    """Return the stage gain deck's operating point guesses from the latest unloaded ring run at each code.

    Every stage of a code takes the nets of the ring's first stage, both buffers
    those of its first buffer, and every stage input and output the mean common
    mode of the ring, as does each buffer output with the buffers' own.
    """
    cells = subcircuits(netlist_text(environment))
    static = [net for net in internal_nets(cells, "dco_stage") if STATIC_NET.search(net)]
    guesses = {}
    for index, code in enumerate(codes):
        runs = [result for result in history if result["code"] == tuple(code) and not result.get("loaded")]
        if not runs:
            continue
        state, suffix = runs[-1]["state"], f"_{index}"
        nodes = state.nodes
        guesses.update(state.bias or {})

        # Put every stage pin on the ring's common mode
        ring_common = float(np.mean([nodes[node] for node in RING_NODES]))
        for net in ("common", "commonn", "inp", "inn", "outp", "outn", "nextp", "nextn"):
            guesses[net + suffix] = ring_common
        buffers = [value for node, value in nodes.items() if re.fullmatch(r"buf\d+[pn]", node)]
        if buffers:
            for net in ("bufp", "bufn", "invp", "invn"):
                guesses[net + suffix] = float(np.mean(buffers))

        # Copy the nets inside the ring's first stage and first buffer
        for instance in ("xreference", "xstage", "xnext"):
            for net in static:
                guesses[f"{instance}{suffix}.{net}"] = static_level(net, code, environment["vdd"])
            for node, value in nodes.items():
                if node.startswith(RING_STAGE):
                    guesses[f"{instance}{suffix}.{node[len(RING_STAGE):]}"] = value
        for instance in ("xbuffer", "xinverse"):
            for node, value in nodes.items():
                if node.startswith(RING_BUFFER):
                    guesses[f"{instance}{suffix}.{node[len(RING_BUFFER):]}"] = value
    return guesses


def supply_sensitivity(low, high):
    """Return the ring's move in ppm a millivolt between two runs given as (vdd, frequency).

    The move is taken against the mean of the two frequencies, and it is
    positive when the ring runs faster on the higher supply.
    """
    (low_vdd, low_frequency), (high_vdd, high_frequency) = low, high
    values = (low_vdd, low_frequency, high_vdd, high_frequency)
    if not all(math.isfinite(value) for value in values) or low_frequency <= 0 or high_frequency <= 0:
        raise MeasurementError(f"supply runs {low} and {high} are not positive and finite")
    if high_vdd <= low_vdd:
        raise MeasurementError(f"supply {high_vdd} V is not above {low_vdd} V")
    middle = (low_frequency + high_frequency) / 2
    return (high_frequency - low_frequency) / middle * 1e6 / ((high_vdd - low_vdd) * 1e3)


def supply_runs(environment, folder, code, history, budget):
    """Run code at SUPPLY_STEP below and above the corner's supply, ring and bias alike.

    Each run starts from the settled runs of history with SUPPLY_CYCLES to
    settle, and runs
    in a folder of its own so that it keeps the deck and waveform of the run at
    the corner's supply. Each must settle within RESIDUAL_PPM as run_code
    holds it, or the bench fails. Returns the two (vdd, frequency) pairs, lower
    supply first.
    """
    pairs = []
    for sign in (-1, 1):
        vdd = environment["vdd"] + sign * SUPPLY_STEP
        shifted = dict(environment, vdd=vdd)
        supply_folder = pathlib.Path(folder) / f"supply_{vdd * 1e3:.0f}mv"
        result = simulate(shifted, supply_folder, [code], history=list(history), budget=budget,
                          residual=RESIDUAL_PPM, allowance=SUPPLY_CYCLES)[0]
        pairs.append((vdd, result["frequency"]))
    return pairs


# The link model's table

class ModelTable(NamedTuple):
    """The DCO points of the link model at a corner.

    table maps (band, fine) to Hz; band is the band that the logic trains in
    (trained_band of the band that holds the target); runs counts the
    transients; state is the settled ring state of the run in that band nearest
    the target, for ring_ic.
    """
    table: dict
    band: int
    runs: int
    state: object


MODEL_ANCHORS = (0, 16, TOP_BAND)
# Fine codes outside the middle half of the range: the two top bits of fine
OUTER_FIELDS = {0b00: -1, 0b11: +1}


def trained_band(band, fine):
    """Return the band that frequency acquisition trains in after its fine search ends at fine in band.

    A fine code outside the middle half of its range (fine[7:6] of 00 or 11)
    steps band once toward the middle, band - 1 or band + 1, unless band is at
    that end of its range, and fine is searched again in the new band.
    """
    step = OUTER_FIELDS.get(int(fine) >> (FINE_BITS - 2), 0)
    return min(max(band + step, 0), TOP_BAND)


def target_code(table, band, target):
    """Return the fine code of band that meets target, interpolated between its nearest runs."""
    points = sorted((fine, frequency) for (code_band, fine), frequency in table.items() if code_band == band)
    if len(points) < 2:
        raise MeasurementError(f"band {band} has {len(points)} runs, need two")
    fines = np.array([fine for fine, _ in points], dtype=float)
    frequencies = np.array([frequency for _, frequency in points])
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"band {band} does not rise with fine: {points}")
    return float(np.interp(target, frequencies, fines))


def model_table(environment, folder, target=TARGET_FREQUENCY):
    """Measure the DCO points that the link model builds its 32 x 256 table from.

    The runs take the real bias block and the lane's gates on every clock and start
    from settled states. The points are bands 0, 16 and 31 at fine 0 and 255, and the
    band that holds target at fine 0, 255 and its interpolated target code. Where
    that code lies outside the middle half of the fine range, the band that the
    logic steps to (trained_band) runs at fine 0, 255 and its own target code as
    well, and is the returned band. The anchor bands 0, 16 and 31 only shape the table away from the target, so they
    run on ANCHOR_TIMING within COARSE_RESIDUAL_PPM, and an anchor that does not
    settle there, or whose transient stops on too small a time step, runs again
    on the bench's own step. Every point of the target's band and of the band
    search takes the lane's largest time step, so that the table is the ring that
    the lane runs, and an anchor runs again on it when it turns out to be one of
    those points. Returns a ModelTable.
    """
    folder = pathlib.Path(folder)
    history, budget, table, coarse_codes = [], RunBudget(), {}, set()

    def run(codes, timing=MODEL_TIMING, residual=MODEL_RESIDUAL_PPM):
        wanted = [code for code in dict.fromkeys(codes)
                  if code not in table or (timing is MODEL_TIMING and code in coarse_codes)]
        for result in simulate(environment, folder, wanted, history, budget, timing=timing, residual=residual):
            code = (result["band"], result["fine"])
            table[code] = result["frequency"]
            if timing is MODEL_TIMING:
                coarse_codes.discard(code)
            else:
                coarse_codes.add(code)
            print(f"model: dco band {result['band']} fine {result['fine']} at "
                  f"{result['frequency'] / 1e9:.5f} GHz", flush=True)

    # Run the anchor bands coarsely, on the bench's step where the coarse step cannot settle them
    for code in [(band, fine) for band in MODEL_ANCHORS[::-1] for fine in FINE_RAILS[::-1]]:
        try:
            run([code], ANCHOR_TIMING, COARSE_RESIDUAL_PPM)
        except RingStopped:
            raise
        except (MeasurementError, ngspice.SimulationError) as error:
            print(f"model: {error}; band {code[0]} fine {code[1]} runs again on the bench's step", flush=True)
            run([code], BENCH_TIMING, COARSE_RESIDUAL_PPM)

    # Find the band that holds the target on the lane's step
    while True:
        band, next_band = operating_band(table, target)
        if band is None:
            run([(next_band, FINE_RAILS[0])])
            continue
        deciding = [(band, FINE_RAILS[0])] + ([(band + 1, FINE_RAILS[0])] if band < TOP_BAND else [])
        if not coarse_codes.intersection(deciding):
            break
        run(deciding)
    if band < TOP_BAND:
        run([(band + 1, FINE_RAILS[0])])
    run([(band, FINE_RAILS[1])])
    if not table[(band, FINE_RAILS[0])] <= target <= table[(band, FINE_RAILS[1])]:
        raise MeasurementError(f"no band holds {target / 1e9:g} GHz: band {band} spans "
                               f"{table[(band, 0)] / 1e9:.5f} to {table[(band, 255)] / 1e9:.5f} GHz")
    code = int(round(target_code(table, band, target)))

    # Step band as the logic does when the target code lies outside the middle half
    trained = trained_band(band, code)
    if trained != band:
        print(f"model: band {band} meets {target / 1e9:g} GHz near fine {code}, outside the middle half of "
              f"the fine range, so the logic trains in band {trained}", flush=True)
        band = trained
        run([(band, FINE_RAILS[1]), (band, FINE_RAILS[0])])
        if not table[(band, FINE_RAILS[0])] <= target <= table[(band, FINE_RAILS[1])]:
            raise MeasurementError(f"band {band}, where the logic trains, spans {table[(band, 0)] / 1e9:.5f} "
                                   f"to {table[(band, 255)] / 1e9:.5f} GHz and misses {target / 1e9:g} GHz")
        code = int(round(target_code(table, band, target)))
    run([(band, code)])
    nearest = min((result for result in history if result["band"] == band),
                  key=lambda result: abs(result["frequency"] - target))
    print(f"model: band {band} holds {target / 1e9:g} GHz near fine {code}, {budget.used} transients",
          flush=True)
    return ModelTable(table, band, budget.used, nearest["state"])


def bench_scope(environ=None):
    """Return the scope that SCOPE_VARIABLE asks for: None for the whole bench, or one of SCOPES."""
    environ = os.environ if environ is None else environ
    value = environ.get(SCOPE_VARIABLE, "")
    if value == "":
        return None
    if value not in SCOPES:
        names = " or ".join(repr(scope) for scope in SCOPES)
        raise MeasurementError(f"{SCOPE_VARIABLE} = {value!r} names no scope: set it to {names}, "
                               "or leave it unset or empty for the whole bench")
    return value


def range_ends(environment, history, budget, codes=()):
    """Run the two ends of the range, and any other codes, again on REFERENCE_TIMING; return the results."""
    ends = list(dict.fromkeys([(0, FINE_RAILS[0]), (TOP_BAND, FINE_RAILS[1]), *codes]))
    return simulate(environment, pathlib.Path(environment["dir"]) / "reference_step", ends,
                    history=list(history), budget=budget, timing=REFERENCE_TIMING)


def fine_step_figures(frequency, ends):
    """Reduce the runs of the fine-steps scope to band 31's fine step and the two ends of the range.

    ends maps the two ends of the range to their frequencies on REFERENCE_TIMING.
    """
    codes = [(0, FINE_RAILS[0]), (TOP_BAND, FINE_RAILS[1])]
    missing = [code for code in codes if code not in ends]
    if missing:
        raise MeasurementError(f"codes not simulated: {missing}")
    steps = [abs(step) for step in fine_steps(frequency, TOP_BAND).values()]
    return {
        "fine_step_ppm": worst(steps) * 1e6,
        "f_min_ghz": ends[codes[0]] / 1e9,
        "f_max_ghz": ends[codes[1]] / 1e9,
    }


def fine_step_bench(environment, history, budget):
    """Run the fine-steps scope and return its figures."""
    frequency = fine_step_sweep(environment, environment["dir"], history, budget)
    for (lower, upper), step in fine_steps(frequency, TOP_BAND).items():
        print(f"band {TOP_BAND} fine {lower} to {upper}: {step * 1e6:+.1f} ppm", flush=True)
    ends = {result["code"]: result["frequency"] for result in range_ends(environment, history, budget)}
    return fine_step_figures(frequency, ends)


def whole_bench(environment, history, budget):
    """Run the whole bench and return its figures."""
    band, frequency = sweep(environment, environment["dir"], history, budget)

    # Report every fine step
    for step_band in dict.fromkeys((band, TOP_BAND)):
        for (lower, upper), step in fine_steps(frequency, step_band).items():
            print(f"band {step_band} fine {lower} to {upper}: {step * 1e6:+.1f} ppm", flush=True)

    # Pick the code of the operating band nearest the target
    table = [result for result in history if result["band"] == band]
    nearest = min(table, key=lambda result: abs(result["frequency"] - TARGET_FREQUENCY))

    # Take the stage gain at that code and the band rails
    gain_codes = list(dict.fromkeys([nearest["code"], (0, FINE_RAILS[0]), (TOP_BAND, FINE_RAILS[1])]))
    gains = stage_gains(environment, environment["dir"], gain_codes, history)
    for (gain_band, gain_fine), gain in gains.items():
        print(f"stage gain at band {gain_band} fine {gain_fine}: {gain:.4f}", flush=True)

    # Take the clock figures with the lane loads at that code, against an unloaded run on the same step
    references = range_ends(environment, history, budget, [nearest["code"]])
    clock_results = simulate(environment, environment["dir"], [nearest["code"]], history=list(history),
                             budget=budget, loaded=True, timing=REFERENCE_TIMING)
    figures = bench_figures(history, clock_results, band, references)
    figures["stage_gain"] = worst(gains.values(), largest=False)
    return figures


def operating_code(environment, folder, history, budget, target=TARGET_FREQUENCY):
    """Find the code that the logic trains the ring to at target, and return it.

    The band search runs fine 0 down from band 31 as far as operating_band
    needs, then the band's fine 255 within COARSE_RESIDUAL_PPM. The target code
    is interpolated between the band's rails, and trained_band moves it to the
    band beside it as the logic does, whose rails then run too. The code itself
    settles within RESIDUAL_PPM, so that a supply run can start from it.
    """
    frequency = {}

    def run(codes, residual=COARSE_RESIDUAL_PPM):
        for code in codes:
            if code not in frequency:
                frequency[code] = simulate(environment, folder, [code], history, budget,
                                           residual=residual)[0]["frequency"]

    # Search the bands at fine 0 and span the operating band
    run([(TOP_BAND, FINE_RAILS[0])])
    while True:
        band, next_band = operating_band(frequency, target)
        if band is not None:
            break
        run([(next_band, FINE_RAILS[0])])
    run([(band, FINE_RAILS[1])])

    # Step band as the logic does when the target code lies outside the middle half
    code = int(round(target_code(frequency, band, target)))
    trained = trained_band(band, code)
    if trained != band:
        print(f"band {band} meets {target / 1e9:g} GHz near fine {code}, so the logic trains in band {trained}",
              flush=True)
        band = trained
        run([(band, FINE_RAILS[1]), (band, FINE_RAILS[0])])
        code = int(round(target_code(frequency, band, target)))
    if not frequency[(band, FINE_RAILS[0])] <= target <= frequency[(band, FINE_RAILS[1])]:
        raise MeasurementError(f"band {band} spans {frequency[(band, FINE_RAILS[0])] / 1e9:.5f} to "
                               f"{frequency[(band, FINE_RAILS[1])] / 1e9:.5f} GHz and misses {target / 1e9:g} GHz")
    run([(band, code)], RESIDUAL_PPM)
    print(f"band {band} fine {code} is the operating code at {frequency[(band, code)] / 1e9:.6f} GHz", flush=True)
    return band, code


def supply_bench(environment, history, budget):
    """Run the supply scope: find the operating code, move the supply about it and return the figures."""
    code = operating_code(environment, environment["dir"], history, budget)
    low, high = supply_runs(environment, environment["dir"], code, history, budget)
    for vdd, frequency in (low, high):
        print(f"band {code[0]} fine {code[1]} at {vdd * 1e3:.0f} mV: {frequency / 1e9:.6f} GHz", flush=True)
    return {"supply_band": code[0], "supply_fine": code[1], "supply_ppm_per_mv": supply_sensitivity(low, high)}


def main():
    try:
        scope = bench_scope()
        environment = ngspice.environment()
        print(f"dco bench at {environment['corner']}" + (f", scope {scope}" if scope else ""), flush=True)
        print("clock loads: the lane's clocked gates on every phase, and the lane's samplers, divider "
              "and demux in the clock run", flush=True)
        history, budget = [], RunBudget()
        if scope == FINE_STEP_SCOPE:
            figures = fine_step_bench(environment, history, budget)
        elif scope == SUPPLY_SCOPE:
            figures = supply_bench(environment, history, budget)
        else:
            figures = whole_bench(environment, history, budget)
    except (ngspice.SimulationError, MeasurementError, OSError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        return 1
    print(f"{budget.used} transients", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
