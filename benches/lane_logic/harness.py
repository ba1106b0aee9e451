"""Lane harness around rx_digital"""

import json
import os
import resource

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import bitlink, training
from benches.lane_logic import checks

RESET_CYCLES = 8
CYCLE_LIMIT = 100000
TRACK_CYCLES = 2048


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


class Lane:
    """rx_digital closed around the bit-by-bit link model, one clk2g cycle at a time."""

    def __init__(self, dut, link):
        self.dut = dut
        self.link = link
        self.cycle = 0
        self.release_time = None
        self.release_cycle = None
        self.state = checks.RESET
        self.states = []
        self.shortest_period = float("inf")
        self.training = False
        self.words = None
        self.on_cycle = None
        self.read = training.raw_reader(dut, ("band", "fine", "trims", "eqos", "cal", "lvl", "state", "cause",
                                              "locked", "word_valid", "word"))

    async def start(self, resume=0, presets=None):
        """Drive every input to a known value with rst_n low and read the outputs."""
        self.drive_inputs(resume, presets)
        await Timer(10, unit="ps")
        self.read_outputs()

    # Inputs at rest

    def drive_inputs(self, resume=0, presets=None):
        dut = self.dut
        presets = presets or {}
        dut.clk2g.value = 0
        dut.rst_n.value = 0
        dut.resume.value = resume
        dut.q.value = 0
        dut.preset_band.value = presets.get("band", 0)
        dut.preset_fine.value = presets.get("fine", 0)
        dut.preset_trims.value = presets.get("trims", 0)
        dut.preset_eqos.value = presets.get("eqos", 0)
        dut.preset_boost.value = presets.get("boost", 0)
        dut.preset_kp.value = presets.get("kp", 0)
        dut.preset_ki.value = presets.get("ki", 0)
        dut.pclk.value = 0
        dut.presetn.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    # Output codes

    def read_outputs(self):
        read = self.read
        self.band = read("band")
        self.fine = read("fine")
        self.trims = bitlink.unpack_trims(read("trims"))
        self.eqos = bitlink.signed(read("eqos"), 6)
        self.cal = read("cal")
        self.lvl = read("lvl")
        self.state = read("state")
        self.cause = read("cause")
        self.locked = read("locked")

    # One clk2g cycle

    async def step(self):
        q, period = self.link.advance(self.band, self.fine, self.trims, self.eqos, bool(self.cal),
                                      bitlink.eq_levels(self.lvl))
        if self.training:
            self.shortest_period = min(self.shortest_period, period)
        picoseconds = max(2, round(period * 1e12))
        low = picoseconds // 2
        dut = self.dut
        dut.q.value = q
        dut.clk2g.value = 0
        await Timer(low, unit="ps")
        dut.clk2g.value = 1
        await Timer(picoseconds - low, unit="ps")
        self.cycle += 1
        self.read_outputs()
        if not self.states or self.states[-1][1] != self.state:
            self.states.append((self.cycle, self.state, self.link.time))
        if self.words is not None and self.read("word_valid"):
            self.words.append(self.read("word"))
        if self.on_cycle is not None:
            self.on_cycle(self)

    async def reset(self, cycles=RESET_CYCLES, watch=None, hold=None):
        """Hold rst_n low for a number of cycles and while hold() is true, then release it."""
        self.dut.rst_n.value = 0
        held = 0
        while held < cycles or (hold is not None and hold()):
            await self.step()
            held += 1
            if watch is not None:
                watch(self)
        self.dut.rst_n.value = 1
        self.release_time = self.link.time
        self.release_cycle = self.cycle
        self.training = True

    async def run(self, until, limit=CYCLE_LIMIT):
        """Step until the condition holds or the lane has run limit cycles since reset release."""
        return await self.run_within(until, limit - (self.cycle - self.release_cycle))

    async def run_for(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def run_within(self, until, cycles):
        """Step until the condition holds, at most a number of cycles from now."""
        for _ in range(cycles):
            await self.step()
            if until(self):
                return True
        return False

    async def alongside(self, work):
        """Step the lane until a host coroutine has finished, and return its result."""
        task = cocotb.start_soon(work)
        while not task.done():
            await self.step()
        return task.result()

    def entered(self, state):
        """Model time at which the sequencer first entered a state, or None."""
        for _, seen, moment in self.states:
            if seen == state:
                return moment
        return None

    def state_path(self):
        return " ".join(checks.name_of(checks.STATE_NAMES, state) for _, state, _ in self.states)


# APB master on pclk

async def apb_write(dut, address, data):
    await FallingEdge(dut.pclk)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = data
    await FallingEdge(dut.pclk)
    dut.penable.value = 1
    await RisingEdge(dut.pclk)
    await FallingEdge(dut.pclk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def apb_read(dut, address):
    """Return prdata and pslverr of one read."""
    await FallingEdge(dut.pclk)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = address
    await FallingEdge(dut.pclk)
    dut.penable.value = 1
    await FallingEdge(dut.pclk)
    data = dut.prdata.value.to_unsigned()
    error = int(dut.pslverr.value)
    ready = int(dut.pready.value)
    await RisingEdge(dut.pclk)
    await FallingEdge(dut.pclk)
    dut.psel.value = 0
    dut.penable.value = 0
    return data, error, ready


# Case record

class Case:
    """Named checks of one case, printed as one line and appended to the results file."""

    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.checks = []
        self.notes = {}
        self.cal_fail = False
        self.started = cpu_seconds()

    def check(self, label, passed, detail=""):
        self.checks.append((label, bool(passed), detail))
        if not passed:
            self.log.error("%s: check '%s' failed %s", self.name, label, detail)
        return bool(passed)

    def failures(self):
        return [label for label, passed, _ in self.checks if not passed]

    def finish(self):
        """Print the case line, append the record and return the failed checks."""
        failed = self.failures()
        cpu = cpu_seconds() - self.started
        result = "PASS" if self.checks and not failed else "FAIL"
        if not self.checks:
            failed = ["no check ran"]
        notes = " ".join(f"{key} {value}" for key, value in self.notes.items())
        print(f"case {self.name:<26} {result}  cpu {cpu:6.1f} s  {notes}"
              + (f"  failed: {', '.join(failed)}" if failed else ""), flush=True)
        record = {"case": self.name, "result": result, "checks": len(self.checks), "failed": failed,
                  "cal_fail": self.cal_fail, "cpu_s": round(cpu, 2), "notes": self.notes}
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as results:
                results.write(json.dumps(record) + "\n")
        return failed
