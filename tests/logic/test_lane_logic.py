"""RX16 logic cases around the link model"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge

from model import bitlink
from tests.logic import checks
from tests.logic.harness import TRACK_CYCLES, Case, Lane, apb_read, apb_write

RATE = bitlink.BIT_RATE
LOW_BAND = 0
HIGH_BAND = 30
PCLK_PERIOD_PS = 7322
CONFIG_RESET = {"boost": 12, "kp": 1, "ki": 1}

# Register map
CONFIG, STATUS, CODES, TRIMS0, TRIMS1, FLAGS, ERRORS = range(0, 0x1C, 4)
UNMAPPED = 0x40


def lvl_of(boost):
    limited = min(boost, 12)
    return sum(((limited + 3 - cell) // 4) << (2 * cell) for cell in range(4))


def gap_table(band, gap=0.08, place=0.072):
    """Typical table whose step from band to band + 1 exceeds the fine range, the rate lying in the gap."""
    base = RATE / 4 / (1 + place) / (1 + bitlink.BAND_STEP) ** band
    frequencies = bitlink.DcoTable.typical(base).frequencies
    frequencies[band + 1:] *= (1 + gap) / (1 + bitlink.BAND_STEP)
    return bitlink.DcoTable(frequencies)


# Shared checks

def outcome(lane):
    return (f"state {checks.name_of(checks.STATE_NAMES, lane.state)} "
            f"cause {checks.name_of(checks.CAUSE_NAMES, lane.cause)} path {lane.state_path()}")


async def reset_from_band_zero(lane, case, resume=0, presets=None):
    """Start the lane, hold reset and check that band stays 0 through it."""
    await lane.start(resume, presets)
    bands = []
    await lane.reset(watch=lambda seen: bands.append(seen.band))
    case.check("band 0 through reset", bands and max(bands) == 0, f"bands {sorted(set(bands))}")


async def train_to_end(lane):
    """Run from reset release until LOCKED or FAILED, within the cycle limit."""
    return await lane.run(lambda seen: seen.state in (checks.LOCKED, checks.FAILED))


def check_training(case, lane, table, band=None):
    """Checks of a training that must lock."""
    locked = lane.state == checks.LOCKED and lane.locked == 1 and lane.cause == checks.NONE
    case.check("locked", locked, outcome(lane))
    lock_time = lane.link.time - lane.release_time
    case.notes["lock_us"] = f"{lock_time * 1e6:.2f}" if locked else "none"
    case.check("lock within 50 us", locked and lock_time <= checks.LOCK_LIMIT, f"{lock_time * 1e6:.2f} us")
    case.notes["shortest_ps"] = f"{lane.shortest_period * 1e12:.1f}"
    case.check("no clk2g period below 440 ps", lane.shortest_period >= checks.SHORTEST_PERIOD,
               f"{lane.shortest_period * 1e12:.1f} ps")
    case.notes["band"] = lane.band
    case.notes["fine"] = lane.fine
    if band is not None:
        case.check("trained band", lane.band == band, f"band {lane.band}, expected {band}")
    worst, sampler = checks.worst_residual_offset(lane.link.offsets(lane.trims, lane.eqos))
    case.notes["offset_mv"] = f"{worst * 1e3:.1f}"
    case.check("residual offset within 10 mV", worst <= checks.RESIDUAL_OFFSET_LIMIT,
               f"{worst * 1e3:.1f} mV on sampler {sampler}, trims {lane.trims} eqos {lane.eqos}")


def check_failed_training(case, lane):
    case.check("never locked", lane.entered(checks.LOCKED) is None)
    case.check("no clk2g period below 440 ps", lane.shortest_period >= checks.SHORTEST_PERIOD,
               f"{lane.shortest_period * 1e12:.1f} ps")


def check_failure_cause(case, lane, *causes):
    """Note the cause and check that training ended in FAILED with one of causes."""
    case.notes["cause"] = checks.name_of(checks.CAUSE_NAMES, lane.cause)
    expected = " or ".join(checks.name_of(checks.CAUSE_NAMES, cause) for cause in causes)
    case.check(f"failed with {expected}", lane.state == checks.FAILED and lane.cause in causes, outcome(lane))


async def check_tracking(case, lane, table, cycles=TRACK_CYCLES):
    """Track after lock: stay locked, hold the rate and deliver error-free words."""
    lane.training = False
    lane.words = []
    drops, cal_high, fines = [], [], []

    def watch(seen):
        fines.append(seen.fine)
        if not seen.locked:
            drops.append(seen.cycle)
        if seen.cal:
            cal_high.append(seen.cycle)

    lane.on_cycle = watch
    periods, start = lane.link.dco_periods, lane.link.time
    await lane.run_for(cycles)
    lane.on_cycle = None
    case.check("stays locked", not drops, f"locked fell on {len(drops)} cycles")
    error = checks.frequency_error(lane.link.dco_periods - periods, lane.link.time - start, lane.link.bit_period)
    step = checks.fine_step_at(table, lane.band, lane.fine)
    case.notes["freq_ppm"] = f"{error * 1e6:+.0f}"
    case.notes["fine_range"] = f"{min(fines)}..{max(fines)}"
    case.check("residual frequency within one fine code", abs(error) <= step,
               f"{error * 1e6:+.1f} ppm against {step * 1e6:.1f} ppm")
    errors = checks.prbs7_errors(checks.words_to_bits(lane.words)) if len(lane.words) > 1 else -1
    case.notes["word_errors"] = errors
    case.check("error-free words while locked", errors == 0, f"{errors} errors in {len(lane.words)} words")
    case.check("cal low while locked", not cal_high, f"cal high on {len(cal_high)} cycles")


async def lock_case(dut, name, table, ppm, band, seed, launch):
    case = Case(name, dut._log)
    link = bitlink.Link(table, ppm=ppm, seed=seed, launch=launch * bitlink.UI)
    lane = Lane(dut, link)
    await reset_from_band_zero(lane, case)
    await train_to_end(lane)
    check_training(case, lane, table, band)
    if lane.state == checks.LOCKED:
        await check_tracking(case, lane, table)
    assert not case.finish()


# Lock from the lowest and the highest band
# Each case gives its band, the transmitter offset in ppm, the link seed and the launch phase in UI.
LOCK_CASES = {
    "band_low_0ppm": (LOW_BAND, 0, 11, 0.37),
    "band_low_plus300ppm": (LOW_BAND, 300, 12, 0.81),
    "band_low_minus300ppm": (LOW_BAND, -300, 13, 0.05),
    "band_high_0ppm": (HIGH_BAND, 0, 14, 0.52),
    "band_high_plus300ppm": (HIGH_BAND, 300, 15, 0.23),
    "band_high_minus300ppm": (HIGH_BAND, -300, 16, 0.66),
}


def lock_test(name, band, ppm, seed, launch):
    """Make the cocotb test of one lock case, named after the case."""
    async def run(dut):
        await lock_case(dut, name, bitlink.DcoTable.holding(band), ppm, band, seed, launch)

    run.__name__ = run.__qualname__ = name
    return cocotb.test(run)


# Register the cases in table order, because cocotb runs them in the order it finds them
globals().update({name: lock_test(name, *settings) for name, settings in LOCK_CASES.items()})


# Rate in band 31 and above it

@cocotb.test()
async def rate_in_band_31(dut):
    # The band search runs with fine at 0, so band 31 reads slow there; its top fine code then decides
    # whether band 31 is kept for the fine search.
    case = Case("rate_in_band_31", dut._log)
    table = bitlink.DcoTable.holding(31)
    case.check("rate within band 31", 4 * table.frequency(31, 0) < RATE < 4 * table.frequency(31, 255))
    link = bitlink.Link(table, seed=25, launch=0.61 * bitlink.UI)
    lane = Lane(dut, link)
    await reset_from_band_zero(lane, case)
    await train_to_end(lane)
    check_training(case, lane, table, 31)
    assert not case.finish()


@cocotb.test()
async def rate_above_band_31(dut):
    case = Case("rate_above_band_31", dut._log)
    table = bitlink.DcoTable(bitlink.DcoTable.holding(31).frequencies / 1.08)
    case.check("rate above band 31 at fine 255", 4 * table.frequency(31, 255) < RATE)
    link = bitlink.Link(table, seed=26, launch=0.44 * bitlink.UI)
    lane = Lane(dut, link)
    await reset_from_band_zero(lane, case)
    await train_to_end(lane)
    check_failure_cause(case, lane, checks.BAND_TOP)
    check_failed_training(case, lane)
    assert not case.finish()


# Count of exactly 1024 in the last fine windows

@cocotb.test()
async def count_exactly_1024(dut):
    # Fine code 0x55 runs at exactly a quarter of the rate, so the successive approximation
    # tries it on its last bit and every one of those 16 windows counts exactly 1024.
    case = Case("count_exactly_1024", dut._log)
    band, exact = 3, 0x55
    table = bitlink.DcoTable.exact(band, exact)
    case.check("model code at the rate", abs(table.frequency(band, exact) * 4 / RATE - 1) < 1e-12)
    link = bitlink.Link(table, seed=17, launch=0.29 * bitlink.UI)
    lane = Lane(dut, link)
    handed = []
    lane.on_cycle = lambda seen: handed.append(seen.fine) if seen.state == checks.PHASE_SETTLE and not handed else None
    await reset_from_band_zero(lane, case)
    await train_to_end(lane)
    lane.on_cycle = None
    check_training(case, lane, table, band)
    case.notes["handed_fine"] = handed[0] if handed else "none"
    case.check("fine handed over within one code of the exact code", handed and abs(handed[0] - exact) <= 1,
               f"handed {handed[:1]}, exact {exact}")
    if lane.state == checks.LOCKED:
        await check_tracking(case, lane, table)
    assert not case.finish()


# Fine on a rail

@cocotb.test()
async def fine_rail_band_gap(dut):
    # The step from band 15 to 16 is 8%, wider than the 6.4% fine range, and the rate lies in the gap.
    # Fine must rail high in band 15, band must step to 16 for a new search, and that search rails low.
    case = Case("fine_rail_band_gap", dut._log)
    table = gap_table(15)
    case.check("rate in the gap", 4 * table.frequency(15, 255) < RATE < 4 * table.frequency(16, 0))
    link = bitlink.Link(table, seed=18, launch=0.44 * bitlink.UI)
    lane = Lane(dut, link)
    searched = []
    lane.on_cycle = lambda seen: searched.append((seen.band, seen.fine)) if seen.state == checks.FINE_SEARCH else None
    await reset_from_band_zero(lane, case)
    await train_to_end(lane)
    lane.on_cycle = None
    railed = [index for index, (band, fine) in enumerate(searched) if band == 15 and fine == 255]
    stepped = [band for band, _ in searched[railed[0]:]] if railed else []
    case.notes["search_bands"] = sorted({band for band, _ in searched})
    case.check("fine reached 255 in band 15", bool(railed))
    case.check("band stepped to 16 for a new search", 16 in stepped)
    check_failure_cause(case, lane, checks.FINE_RAIL)
    check_failed_training(case, lane)
    assert not case.finish()


# Calibration that cannot succeed

async def cal_fail_case(dut, name, link):
    case = Case(name, dut._log)
    case.cal_fail = True
    lane = Lane(dut, link)
    await reset_from_band_zero(lane, case)
    await train_to_end(lane)
    check_failure_cause(case, lane, checks.EQOS_RAIL, checks.TRIM_RAIL)
    case.notes["trims"] = lane.trims
    case.notes["eqos"] = lane.eqos
    case.check("failed out of OFFSET_CAL", len(lane.states) >= 2 and lane.states[-2][1] == checks.OFFSET_CAL,
               lane.state_path())
    check_failed_training(case, lane)
    assert not case.finish()


@cocotb.test()
async def eqos_beyond_reach(dut):
    # A chain offset of 130 mV leaves every sampler more than 112 mV off, beyond eqos and trim together.
    link = bitlink.Link(bitlink.DcoTable.holding(LOW_BAND), seed=19, chain_offset=130e-3)
    await cal_fail_case(dut, "eqos_beyond_reach", link)


@cocotb.test()
async def trim_beyond_reach(dut):
    # Edge sampler 5 sits 115 mV low with the chain offset, beyond trim and eqos together, and eqos
    # follows the data samplers anyway.
    offsets = list(bitlink.SAMPLER_OFFSETS)
    offsets[5] = -140e-3
    link = bitlink.Link(bitlink.DcoTable.holding(LOW_BAND), seed=20, sampler_offsets=offsets)
    await cal_fail_case(dut, "trim_beyond_reach", link)


# Loss of signal

@cocotb.test()
async def no_signal_from_reset(dut):
    case = Case("no_signal_from_reset", dut._log)
    link = bitlink.Link(bitlink.DcoTable.holding(LOW_BAND), seed=21)
    link.signal = False
    lane = Lane(dut, link)
    await reset_from_band_zero(lane, case)
    await train_to_end(lane)
    check_failure_cause(case, lane, checks.NO_SIGNAL)
    case.check("band back at 0", lane.band == 0, f"band {lane.band}")
    check_failed_training(case, lane)
    assert not case.finish()


@cocotb.test()
async def signal_lost_in_settle(dut):
    case = Case("signal_lost_in_settle", dut._log)
    table = bitlink.DcoTable.holding(LOW_BAND)
    link = bitlink.Link(table, seed=22, launch=0.12 * bitlink.UI)
    lane = Lane(dut, link)

    # Drop the input once the fine search has handed over
    def drop(seen):
        if seen.state == checks.PHASE_SETTLE:
            seen.link.signal = False

    lane.on_cycle = drop
    await reset_from_band_zero(lane, case)
    await train_to_end(lane)
    lane.on_cycle = None
    case.check("signal dropped in PHASE_SETTLE", not link.signal, lane.state_path())
    check_failure_cause(case, lane, checks.PRBS_TIMEOUT)
    check_failed_training(case, lane)
    assert not case.finish()


# Resume straight to tracking

@cocotb.test()
async def resume_tracking(dut):
    case = Case("resume_tracking", dut._log)
    table = bitlink.DcoTable.holding(LOW_BAND)
    link = bitlink.Link(table, seed=23, launch=0.71 * bitlink.UI)

    # Take presets that a training would have found
    code = table.fine_code(LOW_BAND, RATE / 4)
    eqos = int(round(-link.chain_offset / bitlink.EQOS_STEP))
    trims = [int(round(-(offset + link.chain_offset + eqos * bitlink.EQOS_STEP) / bitlink.TRIM_STEP))
             for offset in link.sampler_offsets]
    trims_word = sum((trim & 0x1F) << (5 * sampler) for sampler, trim in enumerate(trims))
    presets = {"band": LOW_BAND, "fine": int(code * 4096), "trims": trims_word, "eqos": eqos & 0x3F,
               "boost": 9, "kp": 1, "ki": 1}
    expected = {"band": LOW_BAND, "fine": int(code), "trims": trims, "eqos": eqos, "lvl": lvl_of(9)}

    # Watch the outputs through reset and cal on every cycle
    lane = Lane(dut, link)
    mismatches, cal_high = [], []

    def watch(seen):
        shown = {"band": seen.band, "fine": seen.fine, "trims": seen.trims, "eqos": seen.eqos, "lvl": seen.lvl}
        if shown != expected:
            mismatches.append((seen.cycle, shown))
        if seen.cal:
            cal_high.append(seen.cycle)

    await lane.start(1, presets)
    watch(lane)
    await lane.reset(watch=watch)
    await lane.step()
    watch(lane)
    case.check("outputs equal presets through reset", not mismatches, f"first {mismatches[:1]}")

    drops = []

    def monitor(seen):
        if seen.cal:
            cal_high.append(seen.cycle)
        if seen.cycle - seen.release_cycle > 8 and not seen.locked:
            drops.append(seen.cycle)

    lane.on_cycle = monitor
    await lane.run_for(8)
    case.check("TRACKING and locked after release", lane.state == checks.TRACKING and lane.locked == 1,
               f"state {checks.name_of(checks.STATE_NAMES, lane.state)} locked {lane.locked}")
    await lane.run_for(4096)
    case.check("locked from release on", not drops, f"locked fell on {len(drops)} cycles")
    case.notes["fine"] = lane.fine
    case.check("fine within 8 codes of the preset", abs(lane.fine - int(code)) <= 8, f"fine {lane.fine}")
    await check_tracking(case, lane, table)
    case.check("cal never rose", not cal_high, f"cal high on {len(cal_high)} cycles")
    case.check("still TRACKING", lane.state == checks.TRACKING)
    assert not case.finish()


# Configuration over APB

@cocotb.test()
async def apb_configuration(dut):
    case = Case("apb_configuration", dut._log)
    table = bitlink.DcoTable.holding(LOW_BAND)
    link = bitlink.Link(table, seed=24, launch=0.9 * bitlink.UI)
    lane = Lane(dut, link)
    await lane.start()
    cocotb.start_soon(Clock(dut.pclk, PCLK_PERIOD_PS, unit="ps").start(start_high=False))

    # Write CONFIG while the lane is held in reset
    boost, kp, ki = 8, 4, 2
    config = boost | kp << 4 | ki << 8

    async def configure():
        for _ in range(3):
            await apb_read(dut, CONFIG)
        dut.presetn.value = 1
        before, _, _ = await apb_read(dut, CONFIG)
        await apb_write(dut, CONFIG, config)
        after, error, ready = await apb_read(dut, CONFIG)
        unmapped, unmapped_error, _ = await apb_read(dut, UNMAPPED)
        return before, after, error, ready, unmapped, unmapped_error

    task = cocotb.start_soon(configure())
    await lane.reset(hold=lambda: not task.done())
    before, after, error, ready, unmapped, unmapped_error = task.result()
    reset_value = CONFIG_RESET["boost"] | CONFIG_RESET["kp"] << 4 | CONFIG_RESET["ki"] << 8
    case.check("CONFIG reset value", before & 0xFFF == reset_value, f"{before:#x}")
    case.check("CONFIG reads back", after & 0xFFF == config and not error and ready, f"{after:#x}")
    case.check("unmapped address gives pslverr and zero", unmapped_error == 1 and unmapped == 0,
               f"pslverr {unmapped_error} prdata {unmapped:#x}")

    # Train with the written configuration
    await lane.run_for(4)
    case.check("lvl follows the written boost", lane.lvl == lvl_of(boost), f"lvl {lane.lvl:#x}")
    await train_to_end(lane)
    check_training(case, lane, table, LOW_BAND)
    if lane.state != checks.LOCKED:
        assert not case.finish()
        return

    # Read the status, codes, trims and errors while tracking
    # Wait eight pclk cycles first, because the read-back fields cross from clk2g by a handshake.
    async def readback():
        for _ in range(8):
            await RisingEdge(dut.pclk)
        status = (await apb_read(dut, STATUS))[0]
        codes = (await apb_read(dut, CODES))[0]
        trims = (await apb_read(dut, TRIMS0))[0] | (await apb_read(dut, TRIMS1))[0] << 32
        first = (await apb_read(dut, ERRORS))[0]
        for _ in range(40):
            await apb_read(dut, STATUS)
        second = (await apb_read(dut, ERRORS))[0]
        return status, codes, trims, first, second

    fines = []
    lane.on_cycle = lambda seen: fines.append(seen.fine)
    task = cocotb.start_soon(readback())
    while not task.done():
        await lane.step()
    lane.on_cycle = None
    status, codes, trims, first, second = task.result()
    shown_trims = [bitlink.signed(trims >> (8 * sampler), 5) for sampler in range(bitlink.PHASES)]
    case.check("TRIMS0 and TRIMS1 show the trims", shown_trims == lane.trims, f"{shown_trims} against {lane.trims}")
    case.check("STATUS shows LOCKED", (status & 0x1FF) == (checks.LOCKED | 1 << 8), f"{status:#x}")
    case.check("CODES band and eqos", (codes & 0x1F) == lane.band and ((codes >> 16) & 0x3F) == (lane.eqos & 0x3F),
               f"{codes:#x} against band {lane.band} eqos {lane.eqos}")
    case.check("CODES fine among the codes seen while reading", min(fines) <= (codes >> 8) & 0xFF <= max(fines),
               f"{(codes >> 8) & 0xFF} against {min(fines)}..{max(fines)}")
    case.check("ERRORS synchronised and not counting",
               ((first >> 16) & 1) == 1 and (first & 0xFFFF) == (second & 0xFFFF), f"{first:#x} then {second:#x}")
    await check_tracking(case, lane, table, cycles=1024)
    assert not case.finish()
