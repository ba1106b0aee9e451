"""Lane logic trained on the link model"""

import hashlib
import json
import math
import os
import pathlib
import resource
import sys
import xml.etree.ElementTree as ElementTree

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bitlink  # noqa: E402

# Sequencer states
RESET, BAND_SEARCH, OFFSET_CAL, FINE_SEARCH, PHASE_SETTLE, PRBS_CHECK, LOCKED, TRACKING, SIGNAL_WAIT = range(9)
FAILED = 15
STATE_NAMES = {RESET: "RESET", BAND_SEARCH: "BAND_SEARCH", OFFSET_CAL: "OFFSET_CAL", FINE_SEARCH: "FINE_SEARCH",
               PHASE_SETTLE: "PHASE_SETTLE", PRBS_CHECK: "PRBS_CHECK", LOCKED: "LOCKED", TRACKING: "TRACKING",
               SIGNAL_WAIT: "SIGNAL_WAIT", FAILED: "FAILED"}

# Failure and lock-loss causes
(NONE, BAND_TOP, NO_SIGNAL, EQOS_RAIL, TRIM_RAIL, FINE_RAIL, FREQ_CHECK, PRBS_TIMEOUT, STATE_TIMEOUT, SIGNAL_LOST,
 FINE_HELD, SYNC_LOST, LOCK_LOST) = range(13)
CAUSE_NAMES = {NONE: "none", BAND_TOP: "BAND_TOP", NO_SIGNAL: "NO_SIGNAL", EQOS_RAIL: "EQOS_RAIL",
               TRIM_RAIL: "TRIM_RAIL", FINE_RAIL: "FINE_RAIL", FREQ_CHECK: "FREQ_CHECK",
               PRBS_TIMEOUT: "PRBS_TIMEOUT", STATE_TIMEOUT: "STATE_TIMEOUT", SIGNAL_LOST: "SIGNAL_LOST",
               FINE_HELD: "FINE_HELD", SYNC_LOST: "SYNC_LOST", LOCK_LOST: "LOCK_LOST"}

LOCK_LIMIT = 50e-6
SHORTEST_PERIOD = 440e-12
RESIDUAL_OFFSET_LIMIT = 10e-3

# Cycles of the training run; the sequencer's own time-outs end a failed training well before
CYCLE_LIMIT = 200000
RESET_CYCLES = 8
# The logic only counts cycles, so clk2g runs at a fixed period and the link keeps the real time
CLOCK_PERIOD_PS = 500
PCLK_PERIOD_PS = 7322
CONFIG_ADDRESS = 0x00
FRACTION_BITS = 12
TRACE_EVERY = 16

CASES_VARIABLE = "RX16_TRAINING_CASES"
RESULTS_VARIABLE = "RX16_TRAINING_RESULTS"
TOP = "rx_digital"
MODULE = "model.training"


class TrainingError(RuntimeError):
    pass


def name_of(table, code):
    return table.get(code, f"unknown {code}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def config_word(boost, kp, ki):
    """CONFIG register value: boost in bits 3:0, kp in 7:4, ki in 11:8, within the gains that CONFIG accepts."""
    for name, value, low, high in (("boost", boost, 0, 15), ("kp", kp, 1, 4), ("ki", ki, 0, 4)):
        if not low <= value <= high:
            raise ValueError(f"{name} {value} lies outside the {low} to {high} that CONFIG accepts")
    return boost | kp << 4 | ki << 8


def worst_residual_offset(offsets):
    """Largest magnitude among the sampler residual offsets, and its sampler."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size != bitlink.PHASES or not np.all(np.isfinite(offsets)):
        raise ValueError(f"expected {bitlink.PHASES} finite residual offsets, got {offsets}")
    sampler = int(np.argmax(np.abs(offsets)))
    return float(abs(offsets[sampler])), sampler


def wrapped_phase(positions):
    """Data sampling phases in UI from the bit centres, wrapped to -0.5..0.5.

    Returns the circular mean and the peak-to-peak spread about it.
    """
    positions = np.asarray(positions, dtype=float)
    if positions.size == 0 or not np.all(np.isfinite(positions)):
        raise ValueError("no finite sampling phase to average")
    angles = 2 * np.pi * positions
    mean = math.atan2(np.sin(angles).mean(), np.cos(angles).mean()) / (2 * np.pi)
    spread = (positions - mean + 0.5) % 1.0 - 0.5
    return mean, float(spread.max() - spread.min())


def votes_of(q, previous_q):
    """Early and late votes of one cycle's q with the last data and edge bits of the cycle before.

    Even bits are data and odd bits edges, in time order. A transition between two data bits
    votes late when the edge between them equals the later bit and early when it equals the earlier.
    """
    early = late = 0
    data_before, edge_before = (previous_q >> 14) & 1, (previous_q >> 15) & 1
    for pair in range(8):
        data = (q >> (2 * pair)) & 1
        if data != data_before:
            if edge_before == data:
                late += 1
            else:
                early += 1
        data_before, edge_before = data, (q >> (2 * pair + 1)) & 1
    return early, late


def table_of(figures):
    """The corner's DCO table through its measured points, given as [band, fine, Hz] rows."""
    points = {(int(band), int(fine)): float(frequency) for band, fine, frequency in figures["points"]}
    return bitlink.DcoTable.from_points(points)


def link_for(figures, case):
    """The link model of one case from the corner's figures and the case's shift, offset and seed."""
    table = table_of(figures).scaled(case.get("scale", 1.0))
    return bitlink.Link(table, ppm=case["ppm"], launch=case["launch"] * bitlink.UI, seed=case["seed"],
                        chain_offset=case["chain_offset"], sampler_offsets=case["sampler_offsets"],
                        noise=figures["noise"], shape=figures.get("shape"), wave=figures.get("wave"),
                        trim_step=figures["trim_step"], eqos_step=figures["eqos_step"],
                        clock_skews=figures.get("clock_skews"))


# Harness around rx_digital

def raw_reader(dut, names):
    """Read unsigned outputs of dut straight from the simulator's value strings.

    Building a LogicArray for every read costs about 10 us, as much as the link model's whole
    cycle. An unknown or high-impedance bit raises ValueError.
    """
    handles = {name: getattr(dut, name)._handle for name in names}
    return lambda name: int(handles[name].get_signal_val_binstr(), 2)


class Trainer:
    """rx_digital clocked at a fixed period, its q taken from the link model one clk2g cycle at a time."""

    def __init__(self, dut):
        from cocotb.triggers import FallingEdge
        self.dut = dut
        self.edge = FallingEdge(dut.clk2g)
        self.codes = None
        self.settling = False
        self.read = raw_reader(dut, ("band", "fine", "trims", "eqos", "cal", "lvl", "state", "cause", "locked"))
        self.q = dut.q

    async def start(self):
        import cocotb
        from cocotb.clock import Clock
        from cocotb.triggers import Timer
        dut = self.dut
        for name in ("rst_n", "resume", "q", "preset_band", "preset_fine", "preset_trims", "preset_eqos",
                     "preset_boost", "preset_kp", "preset_ki", "presetn", "psel", "penable", "pwrite", "paddr",
                     "pwdata"):
            getattr(dut, name).value = 0
        await Timer(10, unit="ps")
        cocotb.start_soon(Clock(dut.clk2g, CLOCK_PERIOD_PS, unit="ps").start(start_high=False))
        cocotb.start_soon(Clock(dut.pclk, PCLK_PERIOD_PS, unit="ps").start(start_high=False))
        await self.edge

    def read_codes(self):
        read = self.read
        self.codes = {
            "band": read("band"), "fine": read("fine"), "trims": tuple(bitlink.unpack_trims(read("trims"))),
            "eqos": bitlink.signed(read("eqos"), 6), "cal": bool(read("cal")),
            "levels": bitlink.eq_levels(read("lvl")), "state": read("state"),
        }

    async def configure(self, word):
        """Write CONFIG over APB with the lane in reset, from a freshly reset register block."""
        from cocotb.triggers import FallingEdge, RisingEdge
        dut = self.dut
        dut.presetn.value = 0
        for _ in range(2):
            await FallingEdge(dut.pclk)
        dut.presetn.value = 1
        await FallingEdge(dut.pclk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
        dut.paddr.value, dut.pwdata.value = CONFIG_ADDRESS, word
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        await FallingEdge(dut.pclk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def train(self, link, word, track_cycles=0, trace=False):
        """Reset, configure and train from band 0, then track; return the case's record."""
        import cocotb
        dut = self.dut
        started = cpu_seconds()

        # Hold the lane in reset through the configuration write
        dut.rst_n.value = 0
        dut.resume.value = 0
        task = cocotb.start_soon(self.configure(word))
        self.read_codes()
        held, reset_bands = 0, set()
        while held < RESET_CYCLES or not task.done():
            await self.cycle(link)
            reset_bands.add(self.codes["band"])
            held += 1
        dut.rst_n.value = 1
        release_time, shortest = link.time, float("inf")

        # Train until the sequencer ends in LOCKED or FAILED
        states, samples, previous_q, cycles = [], [], 0, 0
        while cycles < CYCLE_LIMIT:
            q, period = await self.cycle(link)
            shortest = min(shortest, period)
            cycles += 1
            state = self.codes["state"]
            if not states or states[-1][0] != state:
                states.append((state, link.time - release_time))
            if trace and cycles % TRACE_EVERY == 0:
                samples.append(self.trace_row(link, release_time, q, previous_q))
            previous_q = q
            if state in (LOCKED, FAILED):
                break
        end_state = self.codes["state"]
        lock_time = link.time - release_time if end_state == LOCKED else None
        record = {
            "state": name_of(STATE_NAMES, end_state),
            "cause": name_of(CAUSE_NAMES, self.read("cause")),
            "lock_us": None if lock_time is None else lock_time * 1e6,
            "shortest_ps": shortest * 1e12, "cycles": cycles, "reset_bands": sorted(reset_bands),
            "path": " ".join(name_of(STATE_NAMES, state) for state, _ in states),
        }

        # Track, recording the data sampling phase and the mean frequency
        phases, periods, start = [], link.dco_periods, link.time
        unlocked = 0
        for _ in range(track_cycles if end_state == LOCKED else 0):
            phases.append(link.sampling_phase())
            q, _ = await self.cycle(link)
            unlocked += 1 - self.read("locked")
            if trace:
                cycles += 1
                if cycles % TRACE_EVERY == 0:
                    samples.append(self.trace_row(link, release_time, q, previous_q))
            previous_q = q
        if phases:
            phase, spread = wrapped_phase(phases)
            elapsed_periods = link.dco_periods - periods
            record |= {"lock_phase_ui": phase, "phase_spread_ui": spread, "unlocked_cycles": unlocked,
                       "frequency_ppm": (elapsed_periods / (link.time - start) * 4 * link.bit_period - 1) * 1e6,
                       "phases": [float(value) for value in phases]}

        # Read the trained codes and the integrator
        self.read_codes()
        loop = dut.loop_filter
        record |= {
            "band": self.codes["band"], "fine": self.codes["fine"], "trims": list(self.codes["trims"]),
            "eqos": self.codes["eqos"], "integer": loop.integer_part.value.to_unsigned(),
            "fraction": loop.fraction.value.to_unsigned(),
        }
        worst, sampler = worst_residual_offset(link.offsets(self.codes["trims"], self.codes["eqos"]))
        record |= {"offset_mv": worst * 1e3, "offset_sampler": sampler, "cpu_s": cpu_seconds() - started}
        if trace:
            record["trace"] = samples
        return record

    async def cycle(self, link):
        """One clk2g cycle: q from the link at the present codes, then the codes after the rising edge."""
        codes = self.codes
        q, period = link.advance(codes["band"], codes["fine"], codes["trims"], codes["eqos"], codes["cal"],
                                 codes["levels"])
        self.q.value = q
        await self.edge
        state = self.read("state")
        # Read every code for two cycles after a state change, because cal and the block starts
        # follow the state by one cycle
        changed = state != codes["state"]
        if changed or self.settling or state in (RESET, OFFSET_CAL):
            self.read_codes()
            self.settling = changed
        else:
            codes["band"] = self.read("band")
            codes["fine"] = self.read("fine")
            # The quiet checks force the trims to a rail and back
            if state in (BAND_SEARCH, SIGNAL_WAIT):
                codes["trims"] = tuple(bitlink.unpack_trims(self.read("trims")))
        return q, period

    def trace_row(self, link, release_time, q, previous_q):
        early, late = votes_of(q, previous_q)
        return [(link.time - release_time) * 1e6, self.codes["band"], self.codes["fine"], early, late,
                self.codes["state"]]


def judge(record, limit=LOCK_LIMIT):
    """Failed checks of a lock case record."""
    failed = []
    if record["state"] != "LOCKED":
        failed.append(f"ended in {record['state']} ({record['cause']})")
    elif record["lock_us"] * 1e-6 > limit:
        failed.append(f"locked in {record['lock_us']:.2f} us")
    if record["shortest_ps"] * 1e-12 < SHORTEST_PERIOD:
        failed.append(f"clk2g period {record['shortest_ps']:.1f} ps")
    if record["reset_bands"] != [0]:
        failed.append(f"bands {record['reset_bands']} in reset")
    if record["offset_mv"] * 1e-3 > RESIDUAL_OFFSET_LIMIT:
        failed.append(f"residual offset {record['offset_mv']:.1f} mV")
    if record.get("unlocked_cycles", 0) > 0:
        failed.append(f"lock fell for {record['unlocked_cycles']} cycles while tracking")
    return failed


# Cocotb test: every case of the cases file

def _training_test():
    import cocotb

    @cocotb.test()
    async def train_cases(dut):
        plan = json.loads(pathlib.Path(os.environ[CASES_VARIABLE]).read_text())
        results = pathlib.Path(os.environ[RESULTS_VARIABLE])
        trainer = Trainer(dut)
        await trainer.start()
        word = config_word(plan["boost"], plan["kp"], plan["ki"])
        for case in plan["cases"]:
            link = link_for(plan["figures"], case)
            record = await trainer.train(link, word, case.get("track", 0), case.get("trace", False))
            record["case"] = case["name"]
            record["failed"] = judge(record)
            lock = "none" if record["lock_us"] is None else f"{record['lock_us']:.2f} us"
            print(f"training: {case['name']:<14} {'PASS' if not record['failed'] else 'FAIL'}  lock {lock:>9}  "
                  f"band {record['band']:>2} fine {record['fine']:>3}  offset {record['offset_mv']:.1f} mV  "
                  f"cpu {record['cpu_s']:.1f} s" + (f"  failed: {'; '.join(record['failed'])}"
                                                   if record["failed"] else ""), flush=True)
            with results.open("a") as stream:
                stream.write(json.dumps(record) + "\n")

    return train_cases


if os.environ.get(CASES_VARIABLE):
    train_cases = _training_test()


# Build and run

MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")
# make cocotb builds rx_digital here once, before the benches that train on it
PREBUILT = ROOT / "build" / "cocotb"
STAMP = "sources.sha256"


def sources_digest(sources, parameters=None):
    """Digest of the RTL sources and top parameters that a build was made from."""
    digest = hashlib.sha256()
    for source in sources:
        digest.update(pathlib.Path(source).name.encode() + b"\0" + pathlib.Path(source).read_bytes() + b"\0")
    digest.update(json.dumps(parameters or {}, sort_keys=True).encode())
    return digest.hexdigest()


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise TrainingError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return sources


def prebuilt(folder=PREBUILT):
    """A runner on the build in folder, or None when it is missing or was built from other sources."""
    from cocotb_tools import runner
    folder = pathlib.Path(folder)
    stamp = folder / STAMP
    if not (folder / TOP).exists() or not stamp.exists():
        return None
    if stamp.read_text().strip() != sources_digest(rtl_sources()):
        return None
    return runner.get_runner("verilator")


def build(folder, parameters=None):
    """Verilate rx_digital for cocotb in folder, with one make job and any parameters of its top."""
    from cocotb_tools import runner
    runner.MAX_PARALLEL_BUILD_JOBS = 1
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    simulator = runner.get_runner("verilator")
    sources = rtl_sources()
    # Build without the flags of any make that started the bench, since a dry run's -n reaches
    # the Verilator make through MAKEFLAGS and leaves no executable
    inherited = {name: os.environ.pop(name) for name in MAKE_VARIABLES if name in os.environ}
    try:
        simulator.build(sources=sources, hdl_toplevel=TOP, build_dir=folder, always=True,
                        timescale=("1ps", "1ps"), log_file=log, parameters=parameters or {})
    except (Exception, SystemExit) as error:
        tail = log.read_text()[-3000:] if log.exists() else ""
        raise TrainingError(f"Verilator build of {TOP} failed: {error}\n{tail}") from None
    finally:
        os.environ.update(inherited)
    if not (folder / TOP).exists():
        raise TrainingError(f"Verilator build left no executable {folder / TOP}")
    (folder / STAMP).write_text(sources_digest(sources, parameters) + "\n")
    return simulator


def run(simulator, folder, plan, build_dir=None):
    """Train on every case of plan in one simulation, on the build in build_dir (folder when None).

    Returns the records in case order.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases_path, results = folder / "cases.json", folder / "results.jsonl"
    cases_path.write_text(json.dumps(plan))
    results.unlink(missing_ok=True)
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {CASES_VARIABLE: str(cases_path), RESULTS_VARIABLE: str(results)}
    try:
        simulator.test(test_module=MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                       build_dir=build_dir or folder, test_dir=folder, seed=1, extra_env=environment,
                       results_xml=str(xml))
    except (Exception, SystemExit) as error:
        raise TrainingError(f"the training run failed to complete: {error!r}") from None
    if not xml.exists():
        raise TrainingError(f"cocotb wrote no {xml}")
    for test in ElementTree.parse(xml).getroot().iter("testcase"):
        if test.find("failure") is not None or test.find("error") is not None:
            raise TrainingError("the training test stopped with an error; see the simulator output")
    records = read_records(folder, len(plan["cases"]))
    names = [case["name"] for case in plan["cases"]]
    if [record["case"] for record in records] != names:
        raise TrainingError(f"training records of cases {[record['case'] for record in records]}, not {names}")
    return records


def read_records(folder, count):
    """The training records that a run left in folder, which must be count."""
    results = pathlib.Path(folder) / "results.jsonl"
    if not results.exists():
        raise TrainingError(f"{results} is missing")
    try:
        records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    except json.JSONDecodeError as error:
        raise TrainingError(f"{results} is garbled: {error}") from None
    if len(records) != count:
        raise TrainingError(f"{len(records)} training records for {count} cases")
    return records


def main(argv):
    """Build rx_digital for cocotb, or train on a plan with a build made before."""
    usage = "usage: training.py build FOLDER | training.py run BUILD FOLDER PLAN"
    try:
        if len(argv) == 3 and argv[1] == "build":
            build(argv[2])
            print(f"training: built {TOP} for cocotb in {argv[2]}", flush=True)
            return 0
        if len(argv) == 5 and argv[1] == "run":
            from cocotb_tools import runner
            plan = json.loads(pathlib.Path(argv[4]).read_text())
            records = run(runner.get_runner("verilator"), argv[3], plan, build_dir=argv[2])
            print(f"training: {len(records)} cases ran", flush=True)
            return 0
    except (TrainingError, OSError, ValueError, KeyError) as error:
        print(f"training: failed: {error}", flush=True)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
