"""RX16 lane logic tests."""

import pathlib
import random
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402
from rtl import cosim_ports  # noqa: E402

RTL = ROOT / "rtl"
MODULES = ["rx_deser", "cdr_pd", "cdr_loop", "rx_resume", "rx_boost", "freq_acq", "offset_cal", "prbs_chk",
           "train_seq", "rx_regs", "rx_digital"]
SOURCES = [RTL / f"{name}.sv" for name in MODULES]
COSIM_TOP = RTL / "rx16_cosim.v"
BENCHES = ROOT / "tests" / "rtl"
BENCH = BENCHES / "tb_rx16.sv"
WORK = ROOT / "build" / "rtl"
VDD = 0.7


def run(command, cwd=ROOT, timeout=600):
    print("running", " ".join(str(part) for part in command), flush=True)
    return subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True,
                          text=True, timeout=timeout)


def simulate(sources, folder, name):
    """Compile with Icarus and run; return the completed process."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / (name + ".vvp")
    built = run(["iverilog", "-g2012", "-I", BENCHES, "-o", image, *sources])
    assert built.returncode == 0, built.stderr
    return run(["vvp", "-n", image], cwd=folder)


# Self-checking bench

def test_bench_passes():
    result = simulate([*SOURCES, BENCH], WORK / "bench", "tb_rx16")
    print(result.stdout)
    assert result.returncode == 0, result.stdout
    assert "failures = 0" in result.stdout and "PASSED" in result.stdout


def test_bench_catches_swapped_votes():
    folder = WORK / "swapped"
    folder.mkdir(parents=True, exist_ok=True)
    text = (RTL / "cdr_pd.sv").read_text()
    swapped = text.replace("assign late[j]  =", "assign swap_late =").replace(
        "assign early[j] =", "assign late[j] =").replace("assign swap_late =", "assign early[j] =")
    assert swapped != text
    (folder / "cdr_pd.sv").write_text("// Deliberate test bug: early and late votes swapped\n" + swapped)
    sources = [folder / "cdr_pd.sv" if path.name == "cdr_pd.sv" else path for path in SOURCES]
    result = simulate([*sources, BENCH], folder, "tb_swapped")
    failures = re.search(r"failures = (\d+)", result.stdout)
    assert result.returncode != 0 and failures and int(failures.group(1)) > 0


# Unit and training benches, each with the modules it needs

UNIT_BENCHES = {
    "tb_freq_acq": ["freq_acq"],
    "tb_offset_cal": ["offset_cal"],
    "tb_prbs_chk": ["prbs_chk"],
    "tb_rx_regs": ["rx_regs"],
    "tb_train_seq": ["train_seq"],
    "tb_training": MODULES,
}


def failure_count(stdout):
    """The bench's closing failure count; a bench that printed none has not run."""
    found = re.findall(r"^failures = (\d+)$", stdout, re.MULTILINE)
    assert found, "the bench printed no failure count"
    return int(found[-1])


@pytest.mark.parametrize("bench", sorted(UNIT_BENCHES))
def test_unit_bench(bench):
    sources = [RTL / f"{name}.sv" for name in UNIT_BENCHES[bench]]
    result = simulate([*sources, BENCHES / f"{bench}.sv"], WORK / bench, bench)
    print(result.stdout)
    assert failure_count(result.stdout) == 0 and result.returncode == 0 and "PASSED" in result.stdout


# Deliberate bugs that a unit bench must catch
# Each entry names the module, the text to break and its broken form, a note, the bench and the line it must print.
PLANTED_BUGS = {
    "prbs_zero_lock": ("prbs_chk", "!any_error && tail_nonzero", "!any_error", "lock on an all-zero history",
                       "tb_prbs_chk", "stuck at zero: never synchronised"),
    "train_seq_cause": ("train_seq", "|trim_saturated, CAUSE_TRIM_RAIL", "|trim_saturated, CAUSE_EQOS_RAIL",
                        "a trim rail reports EQOS_RAIL", "tb_train_seq", "FAIL trim rail: ends in state 15 cause 4"),
    "train_seq_rail_hold": ("train_seq", "watch_noisy || rail_held || (sync_lost", "watch_noisy || (sync_lost",
                            "a fine code held on a rail never ends lock", "tb_train_seq",
                            "FAIL fine held: SIGNAL_WAIT with FINE_HELD"),
}


@pytest.mark.parametrize("bug", sorted(PLANTED_BUGS))
def test_unit_bench_catches_a_planted_bug(bug):
    module, original, replacement, note, bench, failure = PLANTED_BUGS[bug]
    folder = WORK / bug
    folder.mkdir(parents=True, exist_ok=True)
    text = (RTL / f"{module}.sv").read_text()
    broken = text.replace(original, replacement)
    assert broken != text
    (folder / f"{module}.sv").write_text(f"// Deliberate test bug: {note}\n" + broken)
    result = simulate([folder / f"{module}.sv", BENCHES / f"{bench}.sv"], folder, bench)
    assert failure_count(result.stdout) > 0 and result.returncode != 0
    assert failure in result.stdout


# Port fields

DIN_WIDTH = 102
DOUT_WIDTH = 84


def check_tiling(fields, width):
    """Fields must run from width-1 down to 0 with no gap or overlap."""
    names = [name for name, _, _ in fields]
    assert len(set(names)) == len(names), "repeated field name"
    expected_msb = width - 1
    for name, msb, lsb in fields:
        assert msb >= lsb, f"{name} has msb below lsb"
        assert msb == expected_msb, f"{name} starts at {msb}, expected {expected_msb}"
        expected_msb = lsb - 1
    assert expected_msb == -1, "fields do not reach bit 0"


def test_port_fields_tile_the_vectors():
    check_tiling(cosim_ports.DIN_FIELDS, DIN_WIDTH)
    check_tiling(cosim_ports.DOUT_FIELDS, DOUT_WIDTH)
    check_tiling(cosim_ports.DIN_PORTS, DIN_WIDTH)
    check_tiling(cosim_ports.DOUT_PORTS, DOUT_WIDTH)
    assert all(17 <= msb - lsb + 1 <= 32 for _, msb, lsb in cosim_ports.DIN_PORTS + cosim_ports.DOUT_PORTS)
    assert len(cosim_ports.bit_nodes(cosim_ports.DIN_FIELDS)) == DIN_WIDTH
    assert cosim_ports.bit_nodes([("q", 3, 0), ("clk2g", 4, 4)])[:4] == ["q3", "q2", "q1", "q0"]


def test_tiling_check_rejects_a_gap_and_an_overlap():
    with pytest.raises(AssertionError):
        check_tiling([("a", 7, 4), ("b", 2, 0)], 8)
    with pytest.raises(AssertionError):
        check_tiling([("a", 7, 3), ("b", 3, 0)], 8)


def field_bench(seed):
    """Write a bench that drives every din field and reads every dout field by position."""
    generator = random.Random(seed)
    connections = ", ".join(f".{port}({vector}[{msb}:{lsb}])"
                            for vector, ports in (("din", cosim_ports.DIN_PORTS), ("dout", cosim_ports.DOUT_PORTS))
                            for port, msb, lsb in ports)
    lines = ["`timescale 1ps/1ps", "module tb_fields;",
             f"  logic [{DIN_WIDTH - 1}:0] din;", f"  wire [{DOUT_WIDTH - 1}:0] dout;", "  int errors = 0;",
             f"  rx16_cosim dut ({connections});",
             "  initial begin"]
    for port, msb, lsb in cosim_ports.DIN_PORTS + cosim_ports.DOUT_PORTS:
        lines.append(f"    if ($bits(dut.{port}) != {msb - lsb + 1}) begin errors++; "
                     f"$display(\"FAIL width of {port}\"); end")
    for trial in range(4):
        value = generator.getrandbits(DIN_WIDTH) & ~(1 << 17) | (1 << 18)
        lines.append(f"    din = {DIN_WIDTH}'h{value:x};")
        lines.append("    #10;")
        for name, msb, lsb in cosim_ports.DIN_FIELDS:
            lines.append(f"    if (dut.{name} !== din[{msb}:{lsb}]) begin errors++; "
                         f"$display(\"FAIL din field {name}\"); end")
        for name, msb, lsb in cosim_ports.DOUT_FIELDS:
            lines.append(f"    if (dut.{name} !== dout[{msb}:{lsb}]) begin errors++; "
                         f"$display(\"FAIL dout field {name}\"); end")
        shown = {"band": "band_preset", "fine": "fine_preset", "eqos": "eqos_preset"}
        shown.update({f"trim{index}": f"trim{index}_preset" for index in range(8)})
        for name, source in shown.items():
            lines.append(f"    if (dut.{name} !== dut.{source}) begin errors++; "
                         f"$display(\"FAIL {name} does not show {source} in reset\"); end")
    lines += ["    $display(\"failures = %0d\", errors);", "    if (errors != 0) $fatal(1);",
              "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def test_port_fields_match_the_verilog():
    folder = WORK / "fields"
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "tb_fields.sv"
    bench.write_text(field_bench(seed=5))
    result = simulate([*SOURCES, COSIM_TOP, bench], folder, "tb_fields")
    print(result.stdout)
    assert result.returncode == 0 and "failures = 0" in result.stdout, result.stdout


def test_field_bench_rejects_a_shifted_field(monkeypatch):
    shifted = [("band", 76, 72) if name == "band" else (name, msb, lsb)
               for name, msb, lsb in cosim_ports.DOUT_FIELDS]
    monkeypatch.setattr(cosim_ports, "DOUT_FIELDS", shifted)
    folder = WORK / "fields_shifted"
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "tb_fields.sv"
    bench.write_text(field_bench(seed=5))
    result = simulate([*SOURCES, COSIM_TOP, bench], folder, "tb_fields")
    assert result.returncode != 0 and "FAIL dout field band" in result.stdout


# Lint and synthesis

def test_verilator_lint():
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "rx16_cosim", *SOURCES, COSIM_TOP])
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("top", MODULES)
def test_yosys_synthesis(top):
    script = f"read_slang {' '.join(str(path) for path in SOURCES)} --top {top}; synth -flatten -top {top}; stat"
    result = run(["yosys", "-p", script])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    report = result.stdout.split("Printing statistics")[-1]
    counts = re.findall(r"^\s+(\d+) cells$", report, re.MULTILINE)
    assert counts, "no cell count in the Yosys report"
    flops = sum(int(number) for number in re.findall(r"^\s+(\d+)\s+\$_DFF\w*", report, re.MULTILINE))
    print(f"{top}: {counts[-1]} cells, {flops} flops")
    assert int(counts[-1]) > 0



def stock_frontend_script(sources, top):
    reads = " ".join(f"read_verilog -defer -sv {path};" for path in sources)
    return f"{reads} hierarchy -check -top {top}; proc; stat"


def test_stock_frontend_reads_the_logic():
    # The flow's default frontend reads each file on its own with read_verilog -defer -sv
    result = run(["yosys", "-q", "-p", stock_frontend_script(SOURCES, "rx_digital")])
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr


def test_stock_frontend_check_rejects_a_return(tmp_path):
    # A function that returns with the return statement stops read_verilog, as it did in four modules
    text = (RTL / "prbs_chk.sv").read_text()
    broken = text.replace("reference = bits[38:7];", "return bits[38:7];")
    assert broken != text
    planted = tmp_path / "prbs_chk.sv"
    planted.write_text("// Deliberate test bug: a return statement in a function\n" + broken)
    sources = [planted if path.name == "prbs_chk.sv" else path for path in SOURCES]
    result = run(["yosys", "-q", "-p", stock_frontend_script(sources, "rx_digital")])
    assert result.returncode != 0

# Logic depth at the kit's slow library

DEPTH_LIMIT = 9
DEPTH_MODULES = ["cdr_loop", "freq_acq", "offset_cal", "prbs_chk", "train_seq", "rx_regs", "rx_resume",
                 "rx_digital"]


@pytest.mark.parametrize("top", DEPTH_MODULES)
def test_logic_depth(top):
    from tools import logic_depth

    depth, start, end, _ = logic_depth.measure(top, logic_depth.default_sources(), WORK / "depth" / top)
    print(f"{top}: {depth} cells between flops, from {start} to {end}")
    assert 0 < depth <= DEPTH_LIMIT


# Co-simulation library in ngspice

PRESETS = {"band_preset": 21, "fine_preset": 0xB7, "fraction_preset": 0x5A3, "boost_preset": 9,
           "kp_preset": 4, "ki_preset": 4, "eqos_preset": 0x2D, "resume": 1, "q": 0xAAAA}
PRESETS.update({f"trim{index}_preset": 3 + 4 * index for index in range(8)})
RELEASE = 2e-9
STOP = 12e-9


def expected_lvl(code):
    limited = min(code, 12)
    return sum(((limited + 3 - cell) // 4) << (2 * cell) for cell in range(4))


def cosim_deck(library):
    """Write a deck with one d_cosim instance, bridges and a constant q."""
    inputs = []
    for name, msb, lsb in cosim_ports.DIN_FIELDS:
        if name == "clk2g":
            inputs.append("dclk")
        elif name == "rst_n":
            inputs.append("drst")
        else:
            value = PRESETS[name]
            inputs.extend("dhi" if (value >> bit) & 1 else "dlo" for bit in range(msb - lsb, -1, -1))
    outputs = cosim_ports.bit_nodes(cosim_ports.DOUT_FIELDS, prefix="d_")
    analog = [node[2:] for node in outputs]
    lines = [
        "RX16 logic co-simulation check",
        f".model lane_logic d_cosim simulation=\"{library}\" delay=1p queue_size=512",
        ".model to_logic adc_bridge in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p",
        f".model to_analog dac_bridge out_low=0 out_high={VDD} t_rise=1p t_fall=1p",
        f"vhi ahi 0 {VDD}",
        "vlo alo 0 0",
        f"vclk aclk_src 0 pulse(0 {VDD} 100p 15p 15p 235p 500p)",
        "rclk aclk_src aclk 50",
        "cclk aclk 0 5f",
        f"vrst arst 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 15e-12:g} {VDD})",
        "abridge_in [ahi alo aclk arst] [dhi dlo dclk drst] to_logic",
        "alogic [" + " ".join(inputs) + "] [" + " ".join(outputs) + "] lane_logic",
        "abridge_out [" + " ".join(outputs) + "] [" + " ".join(analog) + "] to_analog",
        ".control",
        "set num_threads=1",
        f"tran 2p {STOP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata cosim_outputs.txt " + " ".join(f"v({node})" for node in analog),
        "let last = time[length(time) - 1]",
        "echo \"reached = $&last\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def decode(row, header, fields):
    """Read each field from the bridge voltages of one row."""
    values = {}
    for name, msb, lsb in fields:
        value = 0
        for bit in range(msb - lsb, -1, -1):
            node = f"v({name}{bit})" if msb != lsb else f"v({name})"
            level = row[header.index(node)]
            if 0.1 * VDD < level < 0.9 * VDD:
                raise ValueError(f"{node} at {level} V is not a logic level")
            value = (value << 1) | (level > VDD / 2)
        values[name] = value
    return values


def test_cosim_library_runs_in_ngspice():
    built = run(["make", "-f", "rtl/rtl.mk", "cosim"])
    print(built.stdout[-500:])
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr
    library = ROOT / "build" / "cosim" / "rx16_cosim.so"
    assert library.exists()

    # Check the port order that the shim will use
    objects = ROOT / "build" / "cosim" / "rx16_cosim_obj_dir"
    for header, ports in (("inputs.h", cosim_ports.DIN_PORTS), ("outputs.h", cosim_ports.DOUT_PORTS)):
        listed = re.findall(r"VL_DATA\([^,]*,(\w+),(\d+),(\d+)\)", (objects / header).read_text())
        assert [(name, int(msb) - int(lsb) + 1) for name, msb, lsb in listed] == \
            [(name, msb - lsb + 1) for name, msb, lsb in ports], f"{header} lists {listed}"

    folder = WORK / "cosim_deck"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "cosim_check.cir"
    deck.write_text(cosim_deck(library))
    ngspice.run(deck, folder, stop_time=STOP, timeout=300)
    text = (folder / "cosim_outputs.txt").read_text().split("\n")
    header = text[0].split()
    rows = [[float(value) for value in line.split()] for line in text[1:] if line.strip()]
    assert rows and rows[-1][0] >= STOP * 0.999

    expected = {"band": PRESETS["band_preset"], "fine": PRESETS["fine_preset"], "eqos": PRESETS["eqos_preset"],
                "lvl": expected_lvl(PRESETS["boost_preset"]), "cal": 0, "early_count": 0, "late_count": 0}
    expected.update({f"trim{index}": PRESETS[f"trim{index}_preset"] for index in range(8)})
    checked = 0
    for row in rows:
        # Skip the first 20 ps while the bridges settle
        if row[0] < 20e-12:
            continue
        assert row[header.index("v(cal)")] < 0.1 * VDD, f"cal rose at {row[0]:.3e} s"
        if abs(row[0] - round(row[0] / 250e-12) * 250e-12) < 1e-12:
            values = decode(row, header, cosim_ports.DOUT_FIELDS)
            assert values == expected, f"at {row[0]:.3e} s got {values}"
            checked += 1
    before = sum(1 for row in rows if 20e-12 < row[0] < RELEASE)
    assert checked >= 40 and before > 0
    print(f"checked {checked} samples, presets held through reset and after release, cal low")


def test_decode_rejects_a_mid_level():
    header = ["time", "v(cal)"]
    with pytest.raises(ValueError):
        decode([0.0, VDD / 2], header, [("cal", 0, 0)])
