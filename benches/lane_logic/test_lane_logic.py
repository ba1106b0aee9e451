"""RX16 logic cases around the link model"""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge

from model import bitlink
from benches.lane_logic import checks
from benches.lane_logic.harness import TRACK_CYCLES, Case, Lane, apb_read, apb_write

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


async def check_tracking(case, lane, table, cycles=TRACK_CYCLES, event=None):
    """Track after lock: stay locked, hold the rate and deliver error-free words.

    event, if given, is called on every cycle of the tracking run before it is judged.
    """
    lane.training = False
    lane.words = []
    drops, cal_high, fines = [], [], []

    def watch(seen):
        if event is not None:
            event(seen)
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


def centred_band(band):
    return max(band - 1, 0)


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
# Each case gives its band, the transmitter offset in ppm, the link seed and the launch phase in UI. The rate
# lies 1.5% above the band at fine 0, near the bottom of its fine range, so re-centring trains it in the band
# below, except in band 0.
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
        await lock_case(dut, name, bitlink.DcoTable.holding(band), ppm, centred_band(band), seed, launch)

    run.__name__ = run.__qualname__ = name
    return cocotb.test(run)


# Register the cases in table order, because cocotb runs them in the order it finds them
globals().update({name: lock_test(name, *settings) for name, settings in LOCK_CASES.items()})


# Rate in band 31 and above it

@cocotb.test()
async def rate_in_band_31(dut):
    # The band search runs with fine at 0, so band 31 reads slow there; its top fine code then decides
    # whether band 31 is kept for the fine search. The rate lies 4% above band 31 at fine 0, beyond
    # band 30's reach, so re-centring cannot move it to band 30.
    case = Case("rate_in_band_31", dut._log)
    table = bitlink.DcoTable.typical(RATE / 4 / 1.04 / (1 + bitlink.BAND_STEP) ** 31)
    case.check("rate within band 31 alone", 4 * table.frequency(30, 255) < RATE < 4 * table.frequency(31, 255))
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

def resume_presets(link, band, code, boost=12):
    """Straps that a training would have found at a band and fine code."""
    eqos = int(round(-link.chain_offset / bitlink.EQOS_STEP))
    trims = [int(round(-(offset + link.chain_offset + eqos * bitlink.EQOS_STEP) / bitlink.TRIM_STEP))
             for offset in link.sampler_offsets]
    return {"band": band, "fine": int(code * 4096), "eqos": eqos & 0x3F, "boost": boost, "kp": 1, "ki": 1,
            "trims": sum((trim & 0x1F) << (5 * sampler) for sampler, trim in enumerate(trims))}


@cocotb.test()
async def resume_tracking(dut):
    case = Case("resume_tracking", dut._log)
    table = bitlink.DcoTable.holding(LOW_BAND)
    link = bitlink.Link(table, seed=23, launch=0.71 * bitlink.UI)

    # Take presets that a training would have found
    code = table.fine_code(LOW_BAND, RATE / 4)
    presets = resume_presets(link, LOW_BAND, code, boost=9)
    expected = {"band": LOW_BAND, "fine": int(code), "trims": bitlink.unpack_trims(presets["trims"]),
                "eqos": bitlink.signed(presets["eqos"], 6), "lvl": lvl_of(9)}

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


# Loss of lock and retraining

GAP_RELOCK_LIMIT = 50e-6
# A gap reads quiet when every sampler settles to one side, and as edge errors when sampler noise toggles them
GAP_CAUSES = (checks.SIGNAL_LOST, checks.LOCK_LOST)
RAMP_STEP_PPM = 100
MISSION_BITS = 16384
MISSION_TIME = 50e-6
CLK2G_PERIOD = 8 * bitlink.UI
CONTROL = 0x1C


def cycles_of(duration):
    return int(round(duration / CLK2G_PERIOD))


def mission_data(seed):
    """Random bits standing for the far end's own data, which is not PRBS7."""
    return np.random.default_rng(seed).integers(0, 2, MISSION_BITS)


def start_host(dut):
    """Start pclk and release the host reset, so the registers can be read while the lane runs."""
    cocotb.start_soon(Clock(dut.pclk, PCLK_PERIOD_PS, unit="ps").start(start_high=False))
    dut.presetn.value = 1


async def read_status(lane):
    """STATUS and ERRORS as fields, read over APB while the lane runs."""
    async def reads():
        for _ in range(8):
            await RisingEdge(lane.dut.pclk)
        status = (await apb_read(lane.dut, STATUS))[0]
        errors = (await apb_read(lane.dut, ERRORS))[0]
        return status, errors

    status, errors = await lane.alongside(reads())
    return {"state": status & 0xF, "cause": (status >> 4) & 0xF, "locked": (status >> 8) & 1,
            "losses": (status >> 16) & 0xFF, "errors": errors & 0xFFFF, "synchronised": (errors >> 16) & 1,
            "sync_losses": (errors >> 24) & 0xFF}


async def locked_lane(dut, case, table, band, seed, launch, host=True):
    """Train a lane from reset and return it when it locks, or None."""
    link = bitlink.Link(table, seed=seed, launch=launch * bitlink.UI)
    lane = Lane(dut, link)
    await lane.start()
    if host:
        start_host(dut)
    bands = []
    await lane.reset(watch=lambda seen: bands.append(seen.band))
    case.check("band 0 through reset", bands and max(bands) == 0, f"bands {sorted(set(bands))}")
    await train_to_end(lane)
    check_training(case, lane, table, band)
    return lane if lane.state == checks.LOCKED else None


def path_since(lane, mark):
    return [state for _, state, _ in lane.states[mark:]]


async def relock(case, lane, causes, limit=GAP_RELOCK_LIMIT):
    """Check that the lane left lock with one of causes and locked again by itself within limit."""
    back = lane.link.time
    again = await lane.run_within(lambda seen: seen.state == checks.LOCKED, cycles_of(limit) + 1)
    relock_time = lane.link.time - back
    case.notes["relock_us"] = f"{relock_time * 1e6:.2f}" if again else "none"
    case.check("locked again within 50 us", again and lane.locked == 1,
               f"state {checks.name_of(checks.STATE_NAMES, lane.state)} after {relock_time * 1e6:.2f} us")
    expected = " or ".join(checks.name_of(checks.CAUSE_NAMES, cause) for cause in causes)
    case.notes["cause"] = checks.name_of(checks.CAUSE_NAMES, lane.cause)
    case.check(f"cause {expected} kept", lane.cause in causes, f"cause {case.notes['cause']}")
    return again


async def gap_case(dut, name, gap, seed, launch):
    case = Case(name, dut._log)
    table = bitlink.DcoTable.holding(LOW_BAND)
    lane = await locked_lane(dut, case, table, LOW_BAND, seed, launch)
    if lane is None:
        assert not case.finish()
        return

    # Remove the signal for the gap, then restore it
    await lane.run_for(512)
    mark, start = len(lane.states), lane.link.time
    lane.link.signal = False
    lost = await lane.run_within(lambda seen: not seen.locked, cycles_of(gap))
    case.notes["lost_after_us"] = f"{(lane.link.time - start) * 1e6:.2f}"
    case.check("left lock in the gap", lost, lane.state_path())
    await lane.run_for(max(0, cycles_of(gap - (lane.link.time - start))))
    case.check("waiting for the signal at the gap's end", lane.state == checks.SIGNAL_WAIT,
               f"state {checks.name_of(checks.STATE_NAMES, lane.state)}")
    lane.link.signal = True
    if await relock(case, lane, GAP_CAUSES):
        path = path_since(lane, mark)
        case.notes["path"] = "-".join(checks.name_of(checks.STATE_NAMES, state) for state in path)
        case.check("retrained from the band search", checks.BAND_SEARCH in path and checks.FAILED not in path)
        registers = await read_status(lane)
        case.notes["sync_losses"] = registers["sync_losses"]
        case.check("STATUS counts one loss of lock", registers["losses"] == 1 and registers["locked"] == 1,
                   f"{registers}")
        case.check("ERRORS holds the sync loss of the gap", registers["sync_losses"] >= 1, f"{registers}")
        await check_tracking(case, lane, table)
    assert not case.finish()


@cocotb.test()
async def signal_gap_2us(dut):
    await gap_case(dut, "signal_gap_2us", 2e-6, 31, 0.41)


@cocotb.test()
async def signal_gap_100us(dut):
    await gap_case(dut, "signal_gap_100us", 100e-6, 32, 0.77)


@cocotb.test()
async def mission_data_after_lock(dut):
    # Random data follows the training pattern with the pattern check off, as mission data does.
    # The checker loses sync and says so in ERRORS, and the lane stays locked.
    case = Case("mission_data_after_lock", dut._log)
    table = bitlink.DcoTable.holding(LOW_BAND)
    lane = await locked_lane(dut, case, table, LOW_BAND, 33, 0.58)
    if lane is None:
        assert not case.finish()
        return
    lane.link.send(mission_data(33))
    drops = []
    lane.on_cycle = lambda seen: drops.append(seen.cycle) if not seen.locked else None
    await lane.run_for(cycles_of(MISSION_TIME))
    lane.on_cycle = None
    case.check("locked through 50 us of mission data", not drops and lane.state == checks.LOCKED,
               f"locked fell on {len(drops)} cycles, path {lane.state_path()}")
    registers = await read_status(lane)
    case.notes["sync_losses"] = registers["sync_losses"]
    case.check("ERRORS shows the sync loss", registers["sync_losses"] >= 1 and registers["synchronised"] == 0,
               f"{registers}")
    case.check("no loss of lock counted", registers["losses"] == 0 and registers["cause"] == checks.NONE,
               f"{registers}")
    assert not case.finish()


@cocotb.test()
async def pattern_check_on(dut):
    # With the pattern check written on while locked, a sync loss ends lock; PRBS7 back retrains.
    case = Case("pattern_check_on", dut._log)
    table = bitlink.DcoTable.holding(LOW_BAND)
    lane = await locked_lane(dut, case, table, LOW_BAND, 34, 0.19)
    if lane is None:
        assert not case.finish()
        return

    async def enable():
        await apb_write(dut, CONTROL, 1)
        return await apb_read(dut, CONTROL)

    value, error, _ = await lane.alongside(enable())
    case.check("CONTROL written while locked", value == 1 and not error, f"{value:#x} pslverr {error}")
    await lane.run_for(16)
    mark = len(lane.states)
    lane.link.send(mission_data(34))
    lost = await lane.run_within(lambda seen: not seen.locked, 2048)
    case.check("left lock on the sync loss", lost and lane.cause == checks.SYNC_LOST,
               f"cause {checks.name_of(checks.CAUSE_NAMES, lane.cause)} path {lane.state_path()}")
    lane.link.send(bitlink.prbs7(127))
    if await relock(case, lane, (checks.SYNC_LOST,)):
        path = path_since(lane, mark)
        case.check("retrain checked the pattern", checks.PRBS_CHECK in path, lane.state_path())
        registers = await read_status(lane)
        case.check("ERRORS and STATUS count the loss", registers["sync_losses"] >= 1 and registers["losses"] == 1,
                   f"{registers}")
        await check_tracking(case, lane, table)
    assert not case.finish()


def ramp(target_ppm, step_cycles):
    """A drift of the transmitter by RAMP_STEP_PPM every step_cycles up to target_ppm."""
    drift = {"ppm": 0}
    sign = 1 if target_ppm > 0 else -1

    def step(seen):
        if drift["ppm"] != target_ppm and seen.cycle % step_cycles == 0:
            drift["ppm"] += sign * RAMP_STEP_PPM
            seen.link.retune(drift["ppm"])

    return drift, step


@cocotb.test()
async def drift_onto_fine_rail(dut):
    # A lane resumed at code 250 of band 9 drifts +3000 ppm at 0.25 ppm a cycle, which the loop follows
    # onto its top rail. It must leave TRACKING and find a faster band by itself.
    case = Case("drift_onto_fine_rail", dut._log)
    band, code = 9, 250
    table = bitlink.DcoTable.exact(band, code)
    link = bitlink.Link(table, seed=35, launch=0.33 * bitlink.UI)
    lane = Lane(dut, link)
    await lane.start(1, resume_presets(link, band, code))
    await lane.reset()
    await lane.run_for(512)
    case.check("TRACKING at the presets", lane.state == checks.TRACKING and abs(lane.fine - code) <= 4,
               f"state {checks.name_of(checks.STATE_NAMES, lane.state)} fine {lane.fine}")
    mark = len(lane.states)
    drift, lane.on_cycle = ramp(3000, 400)
    lost = await lane.run_within(lambda seen: not seen.locked, cycles_of(40e-6))
    case.notes["lost_at_ppm"] = drift["ppm"]
    case.check("left TRACKING with fine held on a rail", lost and lane.cause == checks.FINE_HELD,
               f"cause {checks.name_of(checks.CAUSE_NAMES, lane.cause)} at {drift['ppm']} ppm, fine {lane.fine}")
    await lane.run_within(lambda seen: drift["ppm"] == 3000, cycles_of(40e-6))
    lane.on_cycle = None
    if await relock(case, lane, (checks.FINE_HELD,)):
        case.notes["bands"] = f"{band}->{lane.band}"
        case.check("retrained into a faster band", lane.band > band, f"band {lane.band}")
        case.check("retrained from the band search", checks.BAND_SEARCH in path_since(lane, mark))
        await check_tracking(case, lane, table)
    assert not case.finish()


@cocotb.test()
async def rate_step_beyond_reach(dut):
    # A +2% step is far beyond the loop's slew, so the clocks slip through the eye with balanced votes
    # and fine stays put. The edge samples that differ from two equal data bits must end lock.
    case = Case("rate_step_beyond_reach", dut._log)
    table = bitlink.DcoTable.holding(LOW_BAND)
    lane = await locked_lane(dut, case, table, LOW_BAND, 39, 0.48, host=False)
    if lane is None:
        assert not case.finish()
        return
    await lane.run_for(512)
    lane.link.retune(20000)
    lost = await lane.run_within(lambda seen: not seen.locked, 4096)
    case.check("left lock on the slipping clocks", lost and lane.cause == checks.LOCK_LOST,
               f"cause {checks.name_of(checks.CAUSE_NAMES, lane.cause)} path {lane.state_path()}")
    if await relock(case, lane, (checks.LOCK_LOST,)):
        case.notes["band"] = lane.band
        await check_tracking(case, lane, table)
    assert not case.finish()


# A supply step moves the ring at once, here by the DCO's supply limit of 100 ppm/mV
SUPPLY_STEP_MV = 10
SUPPLY_PPM_PER_MV = 100


@cocotb.test()
async def supply_step_while_tracking(dut):
    # A 10 mV step of the supply moves the ring by 1000 ppm at once, which the loop must take up
    # through its latency with no word error, the ring stepping faster and then back.
    case = Case("supply_step_while_tracking", dut._log)
    table = bitlink.DcoTable.holding(LOW_BAND)
    lane = await locked_lane(dut, case, table, LOW_BAND, 40, 0.27, host=False)
    if lane is None:
        assert not case.finish()
        return
    await lane.run_for(512)
    step_ppm = SUPPLY_STEP_MV * SUPPLY_PPM_PER_MV

    # Step the ring faster, then back, each as its tracking run starts
    for label, ppm in (("up", -step_ppm), ("back", 0)):
        at = lane.cycle + 2

        def step(seen, at=at, ppm=ppm):
            if seen.cycle == at:
                seen.link.retune(ppm)

        await check_tracking(case, lane, table, event=step)
        case.notes[f"fine_{label}"] = case.notes["fine_range"]
        case.check(f"still LOCKED after the step {label}", lane.state == checks.LOCKED and lane.cause == checks.NONE,
                   lane.state_path())
    assert not case.finish()


@cocotb.test()
async def fine_near_rail_drift(dut):
    # Code 3 of band 12 runs at the rate, so the fine search first ends 3 codes off its rail. Re-centring
    # moves to band 11 near mid-range, and a -1000 ppm drift after lock then stays within reach.
    case = Case("fine_near_rail_drift", dut._log)
    band, near = 12, 3
    table = bitlink.DcoTable.exact(band, near)
    handed = []
    link = bitlink.Link(table, seed=36, launch=0.52 * bitlink.UI)
    lane = Lane(dut, link)
    lane.on_cycle = lambda seen: handed.append((seen.band, seen.fine)) if seen.state == checks.PHASE_SETTLE and not handed else None
    await reset_from_band_zero(lane, case)
    await train_to_end(lane)
    lane.on_cycle = None
    check_training(case, lane, table, band - 1)
    case.notes["handed"] = handed[0] if handed else "none"
    case.check("fine handed over in the middle half", handed and 64 <= handed[0][1] <= 191, f"{handed[:1]}")
    if lane.state == checks.LOCKED:
        drift, lane.on_cycle = ramp(-1000, 400)
        await lane.run_for(400 * 12)
        lane.on_cycle = None
        case.check("drift applied", drift["ppm"] == -1000, f"{drift['ppm']} ppm")
        await check_tracking(case, lane, table, cycles=8192)
        case.check("still LOCKED after the drift", lane.state == checks.LOCKED and lane.cause == checks.NONE,
                   lane.state_path())
    assert not case.finish()


@cocotb.test()
async def resume_then_gap(dut):
    # A resumed lane that loses its signal must leave TRACKING and train from band 0 with resume cleared.
    case = Case("resume_then_gap", dut._log)
    table = bitlink.DcoTable.holding(LOW_BAND)
    link = bitlink.Link(table, seed=37, launch=0.71 * bitlink.UI)
    presets = resume_presets(link, LOW_BAND, table.fine_code(LOW_BAND, RATE / 4))
    lane = Lane(dut, link)
    await lane.start(1, presets)
    await lane.reset()
    await lane.run_for(4096)
    case.check("TRACKING before the gap", lane.state == checks.TRACKING and lane.locked == 1, lane.state_path())
    mark = len(lane.states)
    cal_high = []
    lane.on_cycle = lambda seen: cal_high.append(seen.cycle) if seen.cal else None
    start = link.time
    link.signal = False
    lost = await lane.run_within(lambda seen: not seen.locked, cycles_of(2e-6))
    case.check("left TRACKING in the gap", lost, lane.state_path())
    await lane.run_for(max(0, cycles_of(2e-6 - (link.time - start))))
    link.signal = True
    if await relock(case, lane, GAP_CAUSES):
        lane.on_cycle = None
        path = path_since(lane, mark)
        case.check("trained from the band search", checks.BAND_SEARCH in path and checks.OFFSET_CAL in path,
                   lane.state_path())
        case.check("cal rose in the retrain, so resume is cleared", bool(cal_high))
        case.check("LOCKED, not TRACKING", lane.state == checks.LOCKED)
        await check_tracking(case, lane, table)
    assert not case.finish()


@cocotb.test()
async def config_refused_while_running(dut):
    # CONFIG is sampled at reset release, so a write once the lane runs must be refused, and gains that
    # the loop study shows unstable must be refused in reset.
    case = Case("config_refused_while_running", dut._log)
    table = bitlink.DcoTable.holding(LOW_BAND)
    link = bitlink.Link(table, seed=38, launch=0.63 * bitlink.UI)
    lane = Lane(dut, link)
    await lane.start()
    start_host(dut)
    chosen = 12 | 2 << 4 | 1 << 8
    unstable = [12 | 6 << 4 | 4 << 8, 12 | 0 << 4 | 1 << 8, 12 | 2 << 4 | 5 << 8]

    async def in_reset():
        refusals = []
        for word in unstable:
            await apb_write(dut, CONFIG, word)
            refusals.append((word, (await apb_read(dut, CONFIG))[0]))
        await apb_write(dut, CONFIG, chosen)
        return refusals, (await apb_read(dut, CONFIG))

    # Capture pslverr in the access phase of each write
    errors = []

    async def watch_errors():
        while True:
            await RisingEdge(dut.pclk)
            if int(dut.psel.value) and int(dut.penable.value) and int(dut.pwrite.value):
                errors.append(int(dut.pslverr.value))

    cocotb.start_soon(watch_errors())
    task = cocotb.start_soon(in_reset())
    await lane.reset(hold=lambda: not task.done())
    refusals, (after, error, _) = task.result()
    case.check("unstable gains refused with pslverr", errors[:3] == [1, 1, 1], f"pslverr {errors[:3]}")
    case.check("CONFIG kept its reset value after each refusal",
               all(value & 0xFFF == 0x11C for _, value in refusals), f"{[hex(value) for _, value in refusals]}")
    case.check("stable gains written in reset", errors[3:4] == [0] and after & 0xFFF == chosen and not error,
               f"pslverr {errors[3:4]} CONFIG {after:#x}")

    # Write once training runs
    await lane.run_within(lambda seen: seen.state == checks.FINE_SEARCH, 60000)

    async def while_training():
        await apb_write(dut, CONFIG, 8 | 4 << 4 | 2 << 8)
        return await apb_read(dut, CONFIG)

    value, _, _ = await lane.alongside(while_training())
    case.notes["state_at_write"] = checks.name_of(checks.STATE_NAMES, lane.state)
    case.check("write in training refused with pslverr", errors[4:5] == [1], f"pslverr {errors[4:5]}")
    case.check("CONFIG reads the value in use", value & 0xFFF == chosen, f"{value:#x}")
    await train_to_end(lane)
    check_training(case, lane, table, LOW_BAND)
    case.check("lvl keeps the boost in use", lane.lvl == lvl_of(12), f"lvl {lane.lvl:#x}")
    if lane.state == checks.LOCKED:
        await check_tracking(case, lane, table, cycles=1024)
    assert not case.finish()
