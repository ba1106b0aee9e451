"""Lane bring-up with behavioural stand-ins."""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane_deck, measure, ngspice  # noqa: E402
from model import tx  # noqa: E402
from benches import dco_deck  # noqa: E402

UI = lane_deck.UI


def header(folder, corner="TT", vdd=0.7, temp=25):
    path = folder / "header.spice"
    path.write_text(f"* bring-up header\n.include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_{corner}.pm\n"
                    f".temp {temp}\n.param vdd={vdd} rspread=1 cspread=1 cwire=0.15e-15\n")
    return path


def subcircuits(text):
    """Split a netlist into its top-level subcircuits by name."""
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and name is None:
            name, lines = words[1], []
        if name is not None:
            lines.append(line)
        if words and words[0].lower() == ".ends" and name is not None and (len(words) == 1 or words[1] == name):
            blocks[name] = "\n".join(lines)
            name = None
    return blocks


def cells_file(folder, real):
    """Stand-ins for every block except those swapped for transistors."""
    standins = subcircuits((ROOT / "bringup" / "standins.sp").read_text())
    parts = ["* bring-up cells"]
    for block, text in standins.items():
        swapped = block in real or (block == "clockgen" and "clockgen" in real)
        if not swapped:
            parts.append(text)
    leaves = {"clockgen": ["dco_stage", "clk_buf", "cml2cmos"]}
    for block in real:
        for leaf in leaves.get(block, [block]):
            parts.append(f".include {ROOT / 'circuits' / (leaf + '.sp')}")
    path = folder / "cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/bringup")
    parser.add_argument("--real", default="", help="blocks swapped for transistors, comma separated")
    parser.add_argument("--launch", type=float, default=0.5e-9 + 36.25e-12)
    parser.add_argument("--band", type=int, default=16)
    parser.add_argument("--fine", type=int, default=128)
    parser.add_argument("--bits", type=int, default=64 + 127 + 40)
    args = parser.parse_args()
    folder = ROOT / args.folder
    folder.mkdir(parents=True, exist_ok=True)

    # Build the deck
    bits = tx.prbs7(args.bits)
    codes = {"band": args.band, "fine": args.fine, "fraction": 0, "boost": 12, "kp": 2, "ki": 1, "trims": [0] * 8}
    stop = args.launch + 2.2e-9 + len(bits) * UI + 1.5e-9
    real = [block for block in args.real.split(",") if block]
    levels = [ROOT / "circuits" / name for name in ("eq_chain.sp", "rx_afe.sp")]
    ic_lines = [".ic v(xafe.xclk.phase)=0"]
    if "clockgen" in real:
        levels = [ROOT / "circuits" / name for name in ("dco.sp", "clockgen.sp")] + levels
        ic_lines = dco_deck.ring_ic("xafe.xclk.xdco", 0.7)
    text, centres = lane_deck.deck(header(folder), cells_file(folder, real), codes, args.launch, bits, stop, ic_lines, 0.7,
                              levels=levels, title="RX16 lane bring-up")
    (folder / "lane.cir").write_text(text)
    print("running", folder / "lane.cir", flush=True)
    ngspice.run(folder / "lane.cir", folder, stop_time=stop)

    # Compare the bits
    names = list(lane_deck.PROBES)
    waves = measure.read_wrdata(folder / "lane.txt", names)
    samples = measure.sample_bits(waves["time"], [waves[f"q{k}"] for k in range(16)], waves["clk2g"], 0.35)
    data, edges = measure.unpack_q(samples)
    print("data", "".join(map(str, data)))
    print("sent", "".join(map(str, bits)))
    result = measure.compare(bits, data[40:], settle=24)
    print(result)


if __name__ == "__main__":
    main()
