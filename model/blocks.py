"""Block runs that give the link model its parameters at a corner."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import boost, lane, link, measure, ngspice, tx  # noqa: E402

UI = link.UI
LAUNCH = 100e-12
PULSE_BITS = 127 + 40
# Whole UIs of channel delay, so that the main cursor falls near the first fitted cursor
CHANNEL_UI = 32
PRE, POST = 3, 20
# Largest time step; the edges still set the step where the waveforms move
TMAX = "5p"


def eq_deck(env, code, bits, launch, stop, wrdata):
    """Transmitter, channel and eq chain at a boost code, loaded by the eight samplers."""
    vdd = env["vdd"]
    source, centres = tx.nrz_source(bits, launch)
    lines = [f"Eq chain at boost {code}", f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT / 'circuits' / 'eq_chain.sp'}", f".include {lane.CHANNEL}", "",
             "* Bench transmitter and channel", *source, "xchannel txp txn padp padn channel", "",
             "* Front end", f"Vdd vdd 0 {vdd:.4g}", "Iref vdd iref 20u", "xbias iref nbias pbias vcm vdd 0 bias",
             "Vcal cal 0 0",
             "xeq padp padn eqp eqn vcm cal nbias pbias lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 vdd 0 eq_chain"]
    for net, bit in zip(lane.bus("lvl", 7), boost.lvl_bits(code)):
        lines.append(f"V{net} {net} 0 {vdd * bit:.4g}")

    # Load with the sampler bank, clocks low
    lines += ["", "* Sampler bank, clocks held low"]
    lines += [f"xs{index} eqp eqn 0 0 0 0 0 0 bank_p{index} bank_n{index} vdd 0 sampler" for index in range(8)]
    lines += ["",
              ".options minbreak=1e-15", ".control", "set num_threads=1", "option klu", f"tran 1p {stop:.4g} 0 {TMAX}",
              "let last = time[length(time) - 1]", "echo \"reached = $&last\"",
              "linearize v(eqp) v(eqn) v(xeq.eq0p) v(xeq.eq0n)",
              f"wrdata {wrdata} v(eqp) v(eqn) v(xeq.eq0p) v(xeq.eq0n)", ".endc", ".end", ""]
    return "\n".join(lines), centres


def eq_pulse(env, folder, code, bit_count=PULSE_BITS):
    """Full-swing pulse response of channel and eq chain at a code.

    Returns the cursors, the model eye over one PRBS7 period, the data-path delay
    from a bit's centre at the transmitter to its best sampling instant at the
    sampler inputs, and the delay to the peak of its pulse at the eq input.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = tx.prbs7(bit_count)
    stop = LAUNCH + (bit_count + CHANNEL_UI + 4) * UI
    text, centres = eq_deck(env, code, bits, LAUNCH, stop, f"eq_code{code}.txt")
    deck = folder / f"eq_code{code}.cir"
    deck.write_text(text)
    ngspice.run(deck, folder, stop_time=stop)
    waves = measure.read_wrdata(folder / f"eq_code{code}.txt", ["eqp", "eqn", "inp", "inn"])
    differential = waves["eqp"] - waves["eqn"]

    # Fit the cursors from a whole number of UI after the first centre
    reference = centres[0] + CHANNEL_UI * UI
    offsets, response = link.pulse_response(waves["time"], differential, reference, bits, pre=PRE, post=POST)
    main = int(np.unravel_index(np.argmax(response), response.shape)[0])
    height, best, curve = link.eye(response, tx.prbs7(127), pre=main)
    delay = reference - centres[0] + (main - PRE) * UI + offsets[best]

    # Time the peak of the same pulse at the eq input
    _, entry = link.pulse_response(waves["time"], waves["inp"] - waves["inn"], reference, bits, pre=PRE, post=POST)
    row, column = np.unravel_index(np.argmax(entry), entry.shape)
    input_delay = reference - centres[0] + (row - PRE) * UI + offsets[column]
    return {"offsets": offsets, "response": response, "main": main, "height": height, "best": best,
            "curve": curve, "delay": delay, "input_delay": input_delay,
            "swing": float(differential.max() - differential.min())}
