#!/usr/bin/env python3
"""RX16 lane bench"""

import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import (blocks, cpu_seconds, ctle, dco_deck, dco_measure, dco_table, lane_deck, launch,  # noqa: E402
                     measure, ngspice, sampler)
from benches.lane_measure import (COMPARE_BITS, UI, BenchError, lane_bits, lane_figures,  # noqa: E402
                                  lane_periods)
from benches.launch import GAINS, RESET_RELEASE, TARGET, trained_codes  # noqa: E402
from model import bitlink, link, training  # noqa: E402

# Lock cases: the rate placed at fine 128 of every band, with the transmitter off by each offset
LOCK_FINE = 128
LOCK_PPM = (-300, 0, 300)
TRACK_CYCLES = 2048
# Stated offset of the eq chain in the lock cases, the size of its mismatch at tt
CHAIN_OFFSET = 25e-3
# Stated noise and jitter of the BER estimate. ngspice's devices are silent in transient, so none
# of these comes from a simulation: sampler input-referred noise, transmitter random jitter, and
# the ring's jitter against the data inside the loop bandwidth.
SAMPLER_NOISE = 1.0e-3
TX_JITTER = 0.3e-12
DCO_JITTER = 0.5e-12
BER_PHASES = 64

NAN = float("nan")
# Figures of the rows on the lane deck, printed as nan when the deck cannot give them
LANE_ROW_FIGURES = ("errors", "bits", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit", "model_eye_error_pct")
# Figures of the lane case on the link model, printed as nan when the lane case does not lock
MODEL_FIGURES = ("ber_log10", "model_tracked_eye_mv", "model_lock_phase_eye_mv", "lock_phase_ui", "band", "fine")


def data_path_runs(env, folder):
    """The eq chain's wave at the chosen boost, the sampler figures and the eqos step at the corner."""
    boost, pulse, _ = blocks.boost_search(env, folder / "eq")
    samplers = sampler.model_figures(env, folder / "sampler")
    decision_delay, after = samplers["decision_delay"], samplers["decision_after"]
    print(f"model: the sampler decides {decision_delay * 1e12:.2f} ps after its clock's 50% crossing "
          f"({after[0] * 1e12:.2f} ps rising, {after[1] * 1e12:.2f} ps falling, {samplers['runs']} runs)", flush=True)
    print(f"model: trim step {samplers['trim_step'] * 1e3:+.3f} mV a code, nominal offset "
          f"{samplers['nominal_offset'] * 1e3:+.2f} mV, seed offsets "
          f"{' '.join(f'{value * 1e3:+.2f}' for value in samplers['seed_offsets'])} mV", flush=True)
    eqos_step = ctle.model_eqos(env, folder / "eqos")
    print(f"model: eqos step {eqos_step * 1e3:+.3f} mV a code", flush=True)
    return boost, pulse, samplers, eqos_step


def model_steps(env):
    """Block runs at the corner and the link model's figures.

    The DCO table runs in a thread of its own beside the data path's runs, because the two share
    nothing and each waits on ngspice.
    """
    folder = env["dir"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        table_runs = pool.submit(dco_table.model_table, env, folder / "dco", TARGET)
        data_runs = pool.submit(data_path_runs, env, folder)
        measured = table_runs.result()
        boost, pulse, samplers, eqos_step = data_runs.result()
    table, band = measured.table, measured.band
    gain = (table[(band, 255)] - table[(band, 0)]) / 255
    skews = run_skews(folder / "dco", measured.state.code, env["vdd"])
    print("model: clock skews " + " ".join(f"{value * 1e12:+.2f}" for value in skews) + " ps", flush=True)
    figures = {"points": [[b, f, frequency] for (b, f), frequency in sorted(table.items())],
               "wave": [float(value) for value in pulse["wave"]], "trim_step": samplers["trim_step"],
               "eqos_step": eqos_step, "noise": SAMPLER_NOISE, "nominal_offset": samplers["nominal_offset"],
               "seed_offsets": [float(value) for value in samplers["seed_offsets"]],
               "clock_skews": [float(value) for value in skews]}
    return {"band": band, "fine_gain": gain, "boost": boost, "pulse": pulse, "data_delay": pulse["delay"],
            "input_delay": pulse["input_delay"], "decision_delay": samplers["decision_delay"], "figures": figures,
            "ring_state": measured.state}


def run_skews(folder, code, vdd):
    """Static skews of the eight sampler clocks in the DCO run at code, which carries the lane's loads."""
    band, fine = code
    path = pathlib.Path(folder) / f"dco_b{band:02d}_f{fine:03d}.txt"
    time_axis, columns = dco_measure.read_waveforms(path)
    return measure.clock_skews(time_axis, [columns[:, phase] for phase in range(bitlink.PHASES)], vdd / 2)


def lane_case(figures):
    """The case whose codes start the lane: the measured table, the lane's own samplers.

    The eq deck's wave holds the chain's own offset, the eqos DAC's half step at code 0 among
    it, so the case adds no chain offset.
    """
    return {"name": "lane", "scale": 1.0, "ppm": 0, "seed": 1, "launch": 0.37, "chain_offset": 0.0,
            "sampler_offsets": [figures["nominal_offset"]] * bitlink.PHASES, "track": TRACK_CYCLES, "trace": True}


def lock_cases(figures):
    """The rate at fine 128 of each band in turn, with the transmitter at each offset.

    The measured table is scaled as process and temperature move the ring, so that training
    always starts from band 0 and searches up to the band that holds the rate. The samplers take
    the corner's mismatch seeds in a rotating order, and the chain's stated offset alternates in sign.
    """
    table = training.table_of(figures)
    cases = []
    for band in range(bitlink.BANDS):
        for ppm in LOCK_PPM:
            index = len(cases)
            cases.append({
                "name": f"band{band:02d}_{'p' if ppm > 0 else 'm' if ppm < 0 else ''}{abs(ppm)}ppm",
                "scale": bitlink.DCO_RATE / table.frequency(band, LOCK_FINE), "ppm": ppm, "seed": 100 + index,
                "launch": (0.618034 * index) % 1.0,
                "chain_offset": CHAIN_OFFSET * (-1) ** index,
                "sampler_offsets": list(np.roll(figures["seed_offsets"], index)), "band": band})
    return cases


def rx_digital(folder):
    """The cocotb build of rx_digital that make cocotb left, or one of the bench's own when it is stale."""
    build = training.PREBUILT
    simulator = training.prebuilt(build)
    if simulator is None:
        build = pathlib.Path(folder) / "build"
        print(f"training: no current build in {training.PREBUILT}, building rx_digital with Verilator in {build}",
              flush=True)
        simulator = training.build(build)
    return simulator, build


class LockCases:
    """The lock cases in a second process, beside the clock runs and the lane deck."""

    def __init__(self, folder, plan, build):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "plan.json").write_text(json.dumps(plan))
        self.log = self.folder / "training.log"
        self.count = len(plan["cases"])
        command = [sys.executable, str(ROOT / "model" / "training.py"), "run", str(build), str(self.folder),
                   str(self.folder / "plan.json")]
        with self.log.open("w") as stream:
            self.process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT)
        print(f"training: {self.count} lock cases started in a second process, log in {self.log}", flush=True)

    def finish(self):
        """Wait for the lock cases and return their records; a run that did not complete fails."""
        status = self.process.wait()
        for line in self.log.read_text(errors="replace").splitlines():
            if line.startswith("training: "):
                print(line, flush=True)
        if status != 0:
            raise training.TrainingError(f"the lock cases' process exited {status}; see {self.log}")
        return training.read_records(self.folder, self.count)

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def trained_link(found):
    """The lane case's link model, for its eye and its BER."""
    return training.link_for(found["figures"], lane_case(found["figures"]))


def ber_log10(found, record):
    """BER estimate at the tracked sampling phases of the lane case, with the stated noise and jitter."""
    model = found["model"]
    phases = np.asarray(record.get("phases", []), dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise BenchError("the BER estimate needs the lane case's tracked sampling phases")
    phases = (phases + 0.5) % 1.0 - 0.5
    phases = phases[np.linspace(0, phases.size - 1, BER_PHASES).astype(int)]
    positions = (np.arange(model.symbols.size)[:, None] + phases[None, :]).ravel()
    signs = np.repeat(model.symbols, phases.size)
    step = 0.01
    slopes = (model.received(positions + step) - model.received(positions - step)) / (2 * step * UI)
    jitter = float(np.hypot(TX_JITTER, DCO_JITTER))
    return link.ber_estimate(model.received(positions) * signs, slopes * signs, record["offset_mv"] * 1e-3,
                             SAMPLER_NOISE, jitter)


def tracked_eye(model, phases):
    """Noise-free eye of the link model at the data instants where its loop sampled while tracking.

    phases are the positions of each cycle's first data sample on the bit grid, in UI from bit 0's
    centre, one a clk2g cycle. The eight data samples of a cycle are spread evenly up to the next
    cycle's first, and each takes the bit whose centre lies nearest.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)) or np.any(np.diff(phases) <= 0):
        raise BenchError("the tracked sampling phases must be at least two rising positions")
    advance = np.diff(phases)
    positions = (phases[:-1, None] + np.arange(bitlink.PHASES)[None, :] * advance[:, None] / bitlink.PHASES).ravel()
    values = model.received(positions)
    ones = model.symbols[np.rint(positions).astype(np.int64) % model.symbols.size] > 0
    if ones.all() or not ones.any():
        raise BenchError("the tracked samples hold one bit value only")
    return float(values[ones].min() - values[~ones].max())


def lane_start(found, record):
    """Codes and lock phase of the lane from the trained lane case."""
    if record["failed"]:
        raise BenchError(f"the lane case did not lock: {'; '.join(record['failed'])}")
    fine = record["integer"] + record["fraction"] / (1 << training.FRACTION_BITS)
    codes = trained_codes(record["band"], fine, found["boost"], record["trims"], record["eqos"])
    model = trained_link(found)
    return {**found, "band": record["band"], "fine": fine, "codes": codes, "lock_phase": record["lock_phase_ui"],
            "model": model, "model_height": tracked_eye(model, record["phases"]),
            "phase_height": model.eye_at(record["lock_phase_ui"])}


def model_figures(found):
    """Figures of the link model and its trained lane case."""
    figures = {"model_tracked_eye_mv": found["model_height"] * 1e3,
               "model_lock_phase_eye_mv": found["phase_height"] * 1e3,
               "model_best_eye_mv": found["pulse"]["height"] * 1e3,
               "model_linear_eye_mv": found["pulse"]["linear_height"] * 1e3,
               "model_eye_width_ui": blocks.wave_width(found["pulse"]), "boost": found["boost"],
               "band": found["band"], "fine": found["fine"], "lock_phase_ui": found["lock_phase"],
               "data_delay_ps": found["data_delay"] * 1e12, "decision_delay_ps": found["decision_delay"] * 1e12}
    return figures


def lane_steps(env, found, periods=1):
    """The corner's whole transistor deck with the trained codes, and its figures."""
    folder = env["dir"] / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    bits = lane_bits(periods)
    arrival = found["launch"] + found["data_delay"]
    stop = arrival + (len(bits) + 20) * UI
    ring = launch.clock_start(vdd, found.get("ring_state"))
    text, centres = lane_deck.deck(env["header"], env["netlist"], found["codes"], found["launch"], bits, stop, ring,
                                   vdd, release=RESET_RELEASE)
    (folder / "lane.cir").write_text(text)
    print(f"lane: launch at {found['launch'] * 1e12:.1f} ps, {len(bits)} bits, stop at {stop * 1e9:.2f} ns",
          flush=True)

    # Record what the eye plot needs beside the waveforms
    record = {"corner": env["corner"], "vdd": vdd, "bits": [int(bit) for bit in bits],
              "centres": [float(centre) for centre in centres], "data_delay": found["data_delay"],
              "decision_delay": found["decision_delay"],
              "input_delay": found["input_delay"], "model_height": found["model_height"],
              "lock_phase": found["lock_phase"]}
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")

    ngspice.run(folder / "lane.cir", folder, stop_time=stop)
    waves = measure.read_wrdata(folder / "lane.txt", list(lane_deck.PROBES))
    return lane_figures(waves, bits, centres, found, vdd)


def launch_shift():
    """Launch shift in UI asked by RX16_LAUNCH_SHIFT_UI for the launch-shift case, zero when unset."""
    text = os.environ.get("RX16_LAUNCH_SHIFT_UI", "").strip()
    if not text:
        return 0.0
    shift = float(text)
    if not -1 < shift < 1:
        raise ValueError(f"a launch shift of {shift} UI lies outside -1..1 UI")
    return shift


def lock_figures(records, count):
    """Worst lock time and case count of the lock cases; the lock time is nan when a case did not lock."""
    if len(records) != count or not records:
        raise BenchError(f"{len(records)} lock case records for {count} cases")
    failed = [record for record in records if record["failed"]]
    if failed:
        for record in failed:
            print(f"model: lock case {record['case']} failed: {'; '.join(record['failed'])}", flush=True)
        print(f"model: {len(failed)} of {len(records)} lock cases did not lock", flush=True)
        return {"lock_time_us": NAN, "lock_cases": len(records)}
    worst = max(records, key=lambda record: record["lock_us"])
    print(f"model: worst lock {worst['lock_us']:.2f} us in case {worst['case']}", flush=True)
    return {"lock_time_us": worst["lock_us"], "lock_cases": len(records)}


def lane_run(env, found, periods):
    """Clock runs, launch and lane deck; a refused clock run or a failed measurement gives nan rows."""
    try:
        placed = launch.launch_steps(env, found, periods)
    except (BenchError, measure.MeasurementError) as error:
        print(f"lane: failed: {error}; the lane deck does not run", flush=True)
        return dict.fromkeys(LANE_ROW_FIGURES, NAN)
    shift = launch_shift()
    if shift:
        print(f"lane: launch moved {shift:+.3f} UI from the model's lock phase", flush=True)
        placed = {**placed, "launch": placed["launch"] + shift * UI}
    try:
        figures, startup_ok = lane_steps(env, placed, periods)
    except (BenchError, measure.MeasurementError) as error:
        print(f"lane: failed: {error}", flush=True)
        return dict.fromkeys(LANE_ROW_FIGURES, NAN)
    if not startup_ok:
        print(f"lane: failed: the eq input held {figures['dc_offset_mv']:.1f} mV of DC at the first compared bit, "
              f"so the compare does not count", flush=True)
        figures |= {"errors": NAN, "bits": NAN}
    figures["clock_runs"] = placed["clock_runs"]
    figures["clock_drift_ppm"] = placed["clock_drift_ppm"]
    figures["first_clock_error_codes"] = placed["first_clock_error"]
    figures["lane_band"] = placed["band"]
    figures["lane_fine"] = placed["fine"]
    if shift:
        figures["launch_shift_ui"] = shift
    return figures


class Costs:
    """CPU time of each step of the bench, printed as each ends."""

    def __init__(self):
        self.last = cpu_seconds()

    def mark(self, step):
        now = cpu_seconds()
        print(f"lane: {step} took {now - self.last:.0f} CPU s", flush=True)
        self.last = now


def bench(env, periods):
    """Block runs, training on the link model, lock cases beside the lane deck; the printed figures.

    The lock cases' CPU time reaches this process when their process is waited for, so the last
    step's cost is theirs alone.
    """
    costs = Costs()
    found = model_steps(env)
    costs.mark("the block runs")
    folder = env["dir"] / "training"
    folder.mkdir(parents=True, exist_ok=True)
    simulator, build = rx_digital(folder)
    plan = {"boost": found["boost"], **GAINS, "figures": found["figures"], "cases": [lane_case(found["figures"])]}
    print(f"training: the lane case at boost {found['boost']}", flush=True)
    record = training.run(simulator, folder, plan, build_dir=build)[0]
    (folder / "lane_case.json").write_text(json.dumps(record) + "\n")
    costs.mark("the lane case's training")

    cases = lock_cases(found["figures"])
    locks = LockCases(env["dir"] / "lock_cases", {**plan, "cases": cases}, build)
    try:
        if record["failed"]:
            print(f"model: the lane case did not lock: {'; '.join(record['failed'])}", flush=True)
            figures = dict.fromkeys(MODEL_FIGURES, NAN) | dict.fromkeys(LANE_ROW_FIGURES, NAN)
        else:
            found = lane_start(found, record)
            print(f"model: trained band {record['band']}, fine {record['integer']} + "
                  f"{record['fraction']}/4096, trims {record['trims']}, eqos {record['eqos']}, boost {found['boost']}, "
                  f"lock phase {found['lock_phase']:+.3f} UI ({record['phase_spread_ui']:.3f} UI pk-pk)", flush=True)
            figures = model_figures(found)
            figures["ber_log10"] = ber_log10(found, record)
            report(figures)
            figures = lane_run(env, found, periods)
            costs.mark("the clock runs and the lane deck")
        records = locks.finish()
        costs.mark("the lock cases")
        figures |= lock_figures(records, len(cases))
    finally:
        locks.stop()
    return figures


def lane_body(env):
    """The lane bench at the corner of env, over the PRBS7 periods that RX16_LANE_PERIODS asks."""
    periods = lane_periods()
    if periods > 1:
        print(f"lane: comparing {periods} PRBS7 periods, {periods * COMPARE_BITS} bits", flush=True)
    return bench(env, periods)


def run_bench(name, body):
    """Run body at the sign-off's corner and print its figures, CPU and wall time; 1 when it fails."""
    started = time.time()
    try:
        env = ngspice.environment()
        print(f"{name}: corner {env['corner']}", flush=True)
        figures = body(env)
    except (ngspice.SimulationError, measure.MeasurementError, training.TrainingError, BenchError, ValueError,
            OSError) as error:
        print(f"cpu_s = {cpu_seconds():.0f}")
        print(f"{name}: failed: {error}", flush=True)
        return 1
    report(figures)
    print(f"cpu_s = {cpu_seconds():.0f}")
    print(f"{name}: {time.time() - started:.0f} s wall", flush=True)
    return 0


def main():
    return run_bench("lane", lane_body)


def report(figures):
    """Print figures as the sign-off reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
