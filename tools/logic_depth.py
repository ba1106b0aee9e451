#!/usr/bin/env python3
"""Logic depth of an RX16 logic module."""

import argparse
import gzip
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
WORK = ROOT / "build" / "logic_depth"
FAMILIES = ("AO", "INVBUF", "OA", "SIMPLE", "SEQ")
DONT_USE = ("*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*")
TIMEOUT = 300


class DepthError(Exception):
    pass


def default_sources():
    """The logic sources in the order that rtl/rtl.mk lists them."""
    makefile = RTL / "rtl.mk"
    try:
        text = makefile.read_text()
    except OSError as error:
        raise DepthError(f"cannot read {makefile}: {error}") from error
    listed = re.search(r"^RTL_SOURCES\s*:?=((?:.*\\\n)*.*)$", text, re.MULTILINE)
    if listed is None:
        raise DepthError(f"no RTL_SOURCES in {makefile}")
    folder = re.search(r"^RTL_DIR\s*:?=\s*(\S+)\s*$", text, re.MULTILINE)
    names = listed.group(1).replace("\\\n", " ").split()
    sources = [ROOT / name.replace("$(RTL_DIR)", folder.group(1) if folder else "rtl") for name in names]
    if not sources or any("$" in str(path) for path in sources):
        raise DepthError(f"cannot read the RTL_SOURCES list in {makefile}")
    return sources


# Liberty of the kit's slow corner

def liberty_folders():
    """Folders that may hold the ASAP7 Liberty, the kit's own first."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    flow = pathlib.Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    return [pdk / "asap7", flow / "platforms" / "asap7" / "lib"]


def find_liberty():
    """Pick one SS RVT NLDM file a cell family from the first folder that has them all."""
    looked = []
    for folder in liberty_folders():
        looked.append(str(folder))
        if not folder.is_dir():
            continue
        found = {}
        for family in FAMILIES:
            pattern = f"asap7sc7p5t_{family}_RVT_SS_nldm_*.lib*"
            matches = sorted(path for path in folder.rglob(pattern)
                             if path.name.endswith((".lib", ".lib.gz")))
            if matches:
                found[family] = matches[-1]
        if len(found) == len(FAMILIES):
            return found
    raise DepthError("no ASAP7 SS RVT Liberty for " + ", ".join(FAMILIES) + " under " + ", ".join(looked))


def unpacked(path, folder):
    """Return a plain copy of a Liberty file, unpacking a .lib.gz into folder once."""
    if path.suffix != ".gz":
        return path
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / path.stem
    if target.exists() and target.stat().st_mtime >= path.stat().st_mtime:
        return target
    print(f"unpacking {path.name}", flush=True)
    partial = target.with_suffix(f".part{os.getpid()}")
    try:
        with gzip.open(path, "rb") as source, open(partial, "wb") as sink:
            shutil.copyfileobj(source, sink)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise DepthError(f"cannot unpack {path}: {error}") from error
    partial.replace(target)
    return target


def sequential_cells(liberty):
    names = re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", liberty.read_text(errors="replace"), re.MULTILINE)
    if not names:
        raise DepthError(f"no cells in {liberty}")
    return names


# Synthesis and the longest path

def yosys_script(module, sources, libraries, folder):
    combinational = [str(libraries[family]) for family in FAMILIES if family != "SEQ"]
    sequential = str(libraries["SEQ"])
    liberty_args = " ".join(f"-liberty {path}" for path in combinational)

    # Keep out the cells that the flow's asap7 platform marks dont-use
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)

    # Count with ltp, not abc's level report
    # ltp walks the mapped netlist, so the inverters that dfflibmap puts on
    # the kit's QN outputs count as levels. Deselecting the kit's sequential
    # cells ends every path at a register or a port, so a module's depth
    # assumes that its neighbours register its ports.
    flops = sequential_cells(libraries["SEQ"])
    cut = " ".join(f"t:{name}" for name in flops) + " %u" * (len(flops) - 1) + " %n"
    return "\n".join([
        f"read_liberty -lib {' '.join(combinational)} {sequential}",
        f"read_slang {' '.join(str(path) for path in sources)} --top {module}",
        f"synth -flatten -top {module}",
        f"write_json {folder / 'generic.json'}",
        f"dfflibmap -liberty {sequential} {dont_use}",
        f"abc {liberty_args} {dont_use}",
        "opt_clean",
        f"write_json {folder / 'mapped.json'}",
        f"tee -q -o {folder / 'ltp.txt'} ltp -noff {cut}",
        "",
    ])


def run_yosys(module, sources, libraries, folder):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise DepthError("yosys not found on PATH")
    for path in sources:
        if not path.is_file():
            raise DepthError(f"source {path} not found")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("generic.json", "mapped.json", "ltp.txt"):
        (folder / stale).unlink(missing_ok=True)
    script = folder / "depth.ys"
    script.write_text(yosys_script(module, sources, libraries, folder))
    log = folder / "yosys.log"
    environment = dict(os.environ, TMPDIR="/tmp")
    print(f"mapping {module} with yosys and abc", flush=True)
    try:
        result = subprocess.run([yosys, "-q", "-l", str(log), "-s", str(script)], cwd=folder,
                                env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise DepthError(f"yosys ran past {TIMEOUT} s on {module}") from error
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise DepthError(f"yosys failed on {module} (log {log}):\n{tail}")


def parse_ltp(text, module):
    """Depth and the nodes of the longest path from the ltp report."""
    if "Detected loop" in text:
        raise DepthError("ltp found a combinational loop")
    header = re.search(r"^Longest topological path in (\S+) \(length=(\d+)\):$", text, re.MULTILINE)
    if header is None:
        raise DepthError("no longest path in the ltp report")
    if header.group(1).lstrip("\\") != module:
        raise DepthError(f"ltp reported module {header.group(1)}, expected {module}")
    length = int(header.group(2))
    nodes = []
    for line in text[header.end():].splitlines():
        if not line.strip():
            continue
        step = re.match(r"^\s+(\d+): (.+?)(?: \(via (.+)\))?$", line)
        if step is None:
            if re.match(r"^\s+ff: ", line):
                continue
            break
        nodes.append((int(step.group(1)), step.group(2), step.group(3)))
    if [index for index, _, _ in nodes] != list(range(length + 1)):
        raise DepthError(f"ltp listed {len(nodes)} nodes for a path of length {length}")
    return length, nodes


# Names of the path's ends

def printed_bits(netnames):
    """Map each net bit as ltp prints it to its bit number."""
    bits = {}
    for name, net in netnames.items():
        shown = name if name.startswith("$") else "\\" + name
        width = len(net["bits"])
        if width == 1:
            bits.setdefault(shown, net["bits"][0])
            continue
        offset = net.get("offset", 0)
        for position, bit in enumerate(net["bits"]):
            index = offset + (width - 1 - position if net.get("upto") else position)
            bits.setdefault(f"{shown} [{index}]", bit)
    return bits


def public_name(netnames, bit):
    """Every public name of a bit, as name[index], joined by ' = '."""
    named = sorted(name for name, net in netnames.items() if not name.startswith("$") and bit in net["bits"])
    return " = ".join(port_bit(name, netnames[name], bit) for name in named) or None


def port_bit(name, port, bit):
    width = len(port["bits"])
    if width == 1:
        return name
    position = port["bits"].index(bit)
    return f"{name}[{port.get('offset', 0) + (width - 1 - position if port.get('upto') else position)}]"


def register_name(cell_name, generic):
    """Name a synthesised flop by the register bit it holds, an instantiated one by its instance."""
    cell = generic["cells"].get(cell_name)
    if cell is not None and cell["type"].startswith("$") and "Q" in cell["connections"]:
        named = public_name(generic["netnames"], cell["connections"]["Q"][0])
        if named:
            return named
    return cell_name.removeprefix("\\")


def describe_ends(nodes, mapped, generic, sequential):
    """Start and end of the path as a register, a port or a net."""
    bits = printed_bits(mapped["netnames"])
    first, last = bits.get(nodes[0][1]), bits.get(nodes[-1][1])
    if first is None or last is None:
        raise DepthError(f"cannot find {nodes[0][1]} or {nodes[-1][1]} in the mapped netlist")

    # Find the start's driver and the end's loads
    start = end = None
    for name, port in mapped["ports"].items():
        if port["direction"] == "input" and first in port["bits"] and start is None:
            start = "input " + port_bit(name, port, first)
        if port["direction"] == "output" and last in port["bits"] and end is None:
            end = "output " + port_bit(name, port, last)
    for name, cell in sorted(mapped["cells"].items()):
        if cell["type"] not in sequential:
            continue
        for pin, connected in cell["connections"].items():
            direction = cell.get("port_directions", {}).get(pin)
            if direction == "output" and first in connected and start is None:
                start = f"register {register_name(name, generic)} ({cell['type']} {pin})"
            if direction == "input" and last in connected and end is None:
                end = f"register {register_name(name, generic)} ({cell['type']} {pin})"
    return start or f"net {nodes[0][1]}", end or f"net {nodes[-1][1]}"


def measure(module, sources, folder):
    libraries = {family: unpacked(path, WORK / "lib") for family, path in find_liberty().items()}
    print("liberty " + " ".join(path.name for path in libraries.values()), flush=True)
    run_yosys(module, sources, libraries, folder)
    try:
        report = (folder / "ltp.txt").read_text()
        generic = json.loads((folder / "generic.json").read_text())["modules"][module]
        mapped = json.loads((folder / "mapped.json").read_text())["modules"][module]
    except (OSError, ValueError, KeyError) as error:
        raise DepthError(f"yosys left no readable report for {module}: {error}") from error

    # Refuse a netlist that abc or dfflibmap left partly generic
    unmapped = sorted({cell["type"] for cell in mapped["cells"].values() if cell["type"].startswith("$")})
    if unmapped:
        raise DepthError("cells left unmapped: " + ", ".join(unmapped))

    length, nodes = parse_ltp(report, module)
    try:
        cells = [mapped["cells"][via.removeprefix("\\")]["type"] for _, _, via in nodes[1:]]
    except (KeyError, AttributeError) as error:
        raise DepthError(f"ltp named a cell that is not in the mapped netlist: {error}") from error
    start, end = describe_ends(nodes, mapped, generic, set(sequential_cells(libraries["SEQ"])))
    return length, start, end, cells


def main():
    parser = argparse.ArgumentParser(description="Levels of logic between flops at the ASAP7 SS RVT library.")
    parser.add_argument("module", nargs="?", default="rx_digital")
    parser.add_argument("--source", action="append", type=pathlib.Path,
                        help="SystemVerilog file to read instead of rtl/ (repeat for several)")
    parser.add_argument("--work", type=pathlib.Path, help="folder for the netlists and logs")
    options = parser.parse_args()
    folder = (options.work or WORK / options.module).resolve()
    try:
        sources = [path.resolve() for path in options.source] if options.source else default_sources()
        length, start, end, cells = measure(options.module, sources, folder)
    except DepthError as error:
        print(f"logic_depth failed: {error}", file=sys.stderr)
        return 1
    print(f"module = {options.module}")
    print(f"start = {start}")
    print(f"end = {end}")
    print("cells = " + " ".join(cell.replace("_ASAP7_75t_R", "") for cell in cells))
    print(f"logic_depth = {length}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
