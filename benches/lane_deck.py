"""Lane deck of RX16: transmitter, channel, analog front end and co-simulated logic."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import OPERATING_POINT_CONTROL, OPERATING_POINT_OPTIONS, reference_source  # noqa: E402
from model import tx  # noqa: E402
from rtl import cosim_ports  # noqa: E402

UI = 62.5e-12
DIGITAL_RAMP = 50e-12
# Largest time step of the lane, its clock runs and the model's DCO points. The trapezoidal rule
# runs the ring slow by about (2 pi h / T)^2 / 12, 470 ppm at 3 ps, and the transmitter's edges hold
# the lane's step lower once the data flow. At 5 ps an idle clock run read the ring 670 ppm slower
# than the lane ran it; at 3 ps the ss_hot lane's errors, eye and ring rate held their 2 ps figures.
TMAX = "3p"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "rx16_cosim.so"
LEVELS = [ROOT / "circuits" / name for name in ("dco.sp", "clockgen.sp", "eq_chain.sp", "rx_afe.sp")]
CHANNEL = ROOT / "channel" / "trace.sp"

# Nets that the lane writes out for measurement
PROBES = {
    "eqp": "v(xafe.eqp)", "eqn": "v(xafe.eqn)",
    "inp": "v(xafe.xeq.eq0p)", "inn": "v(xafe.xeq.eq0n)",
    **{f"clk{k}": f"v(xafe.clk{k})" for k in range(8)},
    "clk2g": "v(clk2g)",
    **{f"q{k}": f"v(q{k})" for k in range(16)},
    "supply": "i(vdd)", "digital_supply": "i(vddd)",
}


def bus(name, msb, lsb=0):
    """Net names of a bus, most significant first."""
    step = -1 if msb >= lsb else 1
    return [f"{name}{index}" for index in range(msb, lsb + step, step)]


def trim_nets():
    return [f"trim{sampler}_{bit}" for sampler in range(8) for bit in range(4, -1, -1)]


def afe_instance(name="xafe", pad=("padp", "padn")):
    """Instance line of rx_afe with the lane's net names."""
    nets = [*pad, "iref", "cal", *bus("lvl", 7), *bus("eqos", 5), *bus("band", 4), *bus("fine", 7), *trim_nets(),
            "clk2g", *bus("q", 15), "vdd", "vddd", "0"]
    return f"{name} " + " ".join(nets) + " rx_afe"


def bits_of(value, width):
    """Bits of an unsigned or two's complement value, most significant first."""
    if not -(1 << (width - 1)) <= value < (1 << width):
        raise ValueError(f"{value} does not fit in {width} bits")
    value &= (1 << width) - 1
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def latch_ic(vdd, instance="xafe"):
    """.ic lines that start every sampler's SR latch in one state.

    The eight symmetric latches otherwise sit at their metastable point, where the
    operating point of the whole deck does not converge.
    """
    nets = " ".join(f"v({instance}.d{sampler})={vdd:.4g} v({instance}.db{sampler})=0" for sampler in range(8))
    return [f".ic {nets}"]


def presets(codes):
    """Values of the logic's resume straps from the trained codes."""
    trims = codes["trims"]
    if len(trims) != 8:
        raise ValueError("eight trims are needed")
    values = {
        "band_preset": codes["band"], "fine_preset": codes["fine"], "fraction_preset": codes["fraction"],
        "boost_preset": codes["boost"], "kp_preset": codes["kp"], "ki_preset": codes["ki"],
    }
    values |= {f"trim{k}_preset": trims[k] for k in range(8)}
    return values


def logic_lines(codes, library, release, vdd):
    """The co-simulated logic in resume mode, with its bridges."""
    values = presets(codes)
    values["eqos_preset"] = codes.get("eqos", 0)
    inputs = []
    for name, msb, lsb in cosim_ports.DIN_FIELDS:
        width = msb - lsb + 1
        if name in values:
            inputs += ["dhigh" if bit else "dlow" for bit in bits_of(values[name], width)]
        elif name == "q":
            inputs += [f"d_q{k}" for k in range(15, -1, -1)]
        elif name in ("clk2g", "rst_n", "resume"):
            inputs.append(f"d_{name}")
        else:
            raise ValueError(f"the lane does not drive logic input {name}")

    # Map the logic's outputs to the front end's control nets
    set_bits = {f"band{bit}" for bit in range(5) if (codes["band"] >> bit) & 1}
    set_bits |= {f"fine{bit}" for bit in range(8) if (codes["fine"] >> bit) & 1}
    outputs, bridged, analog = [], [], []
    for name, msb, lsb in cosim_ports.DOUT_FIELDS:
        width = msb - lsb + 1
        if name in ("early_count", "late_count"):
            nets = [f"{name}{bit}" for bit in range(width - 1, -1, -1)]
        elif name.startswith("trim"):
            nets = [f"{name}_{bit}" for bit in range(width - 1, -1, -1)]
        elif width == 1:
            nets = [name]
        else:
            nets = bus(name, width - 1)
        outputs += [f"d_{net}" for net in nets]
        bridged += [f"d_{net}_held" if net in set_bits else f"d_{net}" for net in nets]
        analog += nets

    # d_cosim gives its outputs as zero in the operating point, so a hold ORs the trained band and
    # fine bits in until the reset ends, and the ring and its capacitor plates start at their codes
    holds = [f"Ahold_{net} [d_{net} d_hold] d_{net}_held hold_or" for net in sorted(set_bits)]
    return [
        "* Logic in resume mode",
        f".model lane_logic d_cosim simulation=\"{library}\" delay=1p queue_size=512",
        ".model hold_or d_or(rise_delay=1p fall_delay=1p)",
        f".model to_logic adc_bridge in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=1p fall_delay=1p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:.4g} out_undef=0 t_rise=10p t_fall=10p",
        f"Vstrap_high strap_high 0 {vdd:.4g}",
        f"Vrst rst_n 0 pwl(0 0 {release * 1e12:.1f}p 0 {release * 1e12 + 15:.1f}p {vdd:.4g})",
        f"Vhold hold 0 pwl(0 {vdd:.4g} {release * 1e12:.1f}p {vdd:.4g} {release * 1e12 + 15:.1f}p 0)",
        "Abridge_in [strap_high 0 strap_high rst_n clk2g hold " + " ".join(f"q{k}" for k in range(15, -1, -1)) + "]"
        " [dhigh dlow d_resume d_rst_n d_clk2g d_hold " + " ".join(f"d_q{k}" for k in range(15, -1, -1)) + "]"
        " to_logic",
        "Alogic [" + " ".join(inputs) + "] [" + " ".join(outputs) + "] lane_logic",
        *holds,
        "Abridge_out [" + " ".join(bridged) + "] [" + " ".join(analog) + "] to_analog",
    ]


def deck(header, cells, codes, launch, bits, stop, ic_lines, vdd, release=0.5e-9, library=COSIM_LIBRARY,
         wrdata="lane.txt", title="RX16 lane", step=1e-12, levels=LEVELS, options=()):
    """Text of the lane deck.

    The transmitter holds zero differential until launch. The ring starts from
    ic_lines without uic, so the operating point is solved with it held there.
    """
    if not pathlib.Path(library).exists():
        raise FileNotFoundError(f"{library} is missing; run 'make cosim'")
    if bits:
        source, centres = tx.nrz_source(bits, launch)
    else:
        source, centres = [f"Vtx{side} tx{side}_src 0 {tx.COMMON_MODE}" for side in "pn"], []
        source += [f"Rtx{side} tx{side}_src tx{side} {tx.RESISTANCE:g}" for side in "pn"]
    lines = [title, f".include {header}", f".include {cells}"]
    lines += [f".include {path}" for path in (*levels, CHANNEL)]
    lines += ["", "* Bench transmitter and channel", *source, "xchannel txp txn padp padn channel",
              "", "* Receiver", afe_instance(), f"Vdd vdd 0 {vdd:.4g}", *reference_source(),
              "* The divider and demux supply rises after the operating point.",
              f"Vddd vddd 0 pwl(0 0 {DIGITAL_RAMP * 1e12:.0f}p {vdd:.4g})", "",
              *logic_lines(codes, library, release, vdd), "", *ic_lines, *latch_ic(vdd), *options, "",
              ".options minbreak=1e-15", *OPERATING_POINT_OPTIONS, ".control", "set num_threads=1", "option klu",
              *OPERATING_POINT_CONTROL, f"tran {step:.3g} {stop:.4g} 0 {TMAX}",
              "let last = time[length(time) - 1]", "echo \"reached = $&last\"",
              "linearize " + " ".join(PROBES.values()),
              f"wrdata {wrdata} " + " ".join(PROBES.values()),
              ".endc", ".end", ""]
    return "\n".join(lines), centres
