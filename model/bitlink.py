"""RX16 bit-by-bit link model"""

import math

import numpy as np

from model.tx import prbs7

UI = 62.5e-12
BIT_RATE = 1 / UI
DCO_RATE = BIT_RATE / 4
PHASES = 8
BANDS = 32
FINE_CODES = 256
TOP_LEVELS = 12

# Typical block figures
BAND_STEP = 0.03
FINE_STEP = 250e-6
TRIM_STEP = 3e-3
EQOS_STEP = 2e-3
SAMPLER_NOISE = 1e-3
CHAIN_OFFSET = 25e-3
SAMPLER_OFFSETS = (12e-3, -7e-3, 4e-3, -15e-3, 9e-3, -3e-3, 18e-3, -11e-3)

# Pulse response at the sampler inputs at top boost
# Knots are half a UI apart from two UI before the bit centre to three after it.
# The cursors are 12 mV pre, 200 mV main, 40 mV and 10 mV post, so the eye is 276 mV.
PULSE_KNOTS = np.arange(-2.0, 3.01, 0.5)
PULSE_TOP = np.array([0.0, 0.004, 0.012, 0.07, 0.2, 0.11, 0.04, 0.02, 0.01, 0.004, 0.0])

# The tail after half a UI doubles from top boost to boost 0
TAIL_GROWTH = 1.0

# Samples a UI of the received waveform, which repeats with the pattern
WAVE_RESOLUTION = 128


def signed(value, width):
    """Two's complement field as a signed integer."""
    value = int(value) & ((1 << width) - 1)
    return value - (1 << width) if value >> (width - 1) else value


def unpack_trims(word):
    """Eight signed 5-bit trims, sampler k at bits 5k+4:5k."""
    return [signed(int(word) >> (5 * sampler), 5) for sampler in range(PHASES)]


def eq_levels(lvl):
    """Sum of the four cells' levels, 0 to 12."""
    return sum((int(lvl) >> (2 * cell)) & 3 for cell in range(4))


def pulse(levels=TOP_LEVELS):
    """Pulse response knots at an eq level sum."""
    if not 0 <= levels <= TOP_LEVELS:
        raise ValueError(f"eq level sum {levels} lies outside 0..{TOP_LEVELS}")
    shape = PULSE_TOP.copy()
    tail = PULSE_KNOTS > 0.5
    shape[tail] *= 1 + TAIL_GROWTH * (TOP_LEVELS - levels) / TOP_LEVELS
    return shape


class DcoTable:
    """DCO frequency against band and fine code."""

    def __init__(self, frequencies):
        frequencies = np.array(frequencies, dtype=float)
        if frequencies.shape != (BANDS, FINE_CODES):
            raise ValueError(f"DCO table has shape {frequencies.shape}, expected {(BANDS, FINE_CODES)}")
        if not np.all(np.isfinite(frequencies)):
            raise ValueError("DCO table holds a value that is not finite")
        if np.any(frequencies <= 0):
            raise ValueError("DCO table holds a frequency of zero or less")
        if np.any(np.diff(frequencies, axis=1) <= 0):
            raise ValueError("DCO frequency does not rise with every fine code")
        if np.any(np.diff(frequencies[:, 0]) <= 0):
            raise ValueError("DCO frequency at fine 0 does not rise with every band")
        self.frequencies = frequencies

    @classmethod
    def typical(cls, base, band_step=BAND_STEP, fine_step=FINE_STEP):
        """Geometric bands and a linear fine DAC, base being band 0 at fine 0."""
        bands = (1 + band_step) ** np.arange(BANDS)
        fines = 1 + fine_step * np.arange(FINE_CODES)
        return cls(base * np.outer(bands, fines))

    @classmethod
    def holding(cls, band, rate=BIT_RATE, band_step=BAND_STEP, fine_step=FINE_STEP):
        """Typical table with the DCO rate halfway between band and band + 1 at fine 0."""
        base = rate / 4 / (1 + band_step) ** (band + 0.5)
        return cls.typical(base, band_step, fine_step)

    @classmethod
    def exact(cls, band, fine, rate=BIT_RATE, band_step=BAND_STEP, fine_step=FINE_STEP):
        """Typical table in which one code runs at exactly a quarter of the rate."""
        base = rate / 4 / ((1 + band_step) ** band * (1 + fine_step * fine))
        return cls.typical(base, band_step, fine_step)

    @classmethod
    def from_points(cls, points):
        """Table through measured frequencies, points mapping (band, fine) to Hz.

        Every measured band needs fine 0 and 255, and bands 0 and 31 must be measured. Within a
        measured band the frequency is linear between its measured codes. Between measured bands
        the logarithm of the fine-0 frequency and of the fine span ratio are linear in band, and
        fine is linear within the band, as the band capacitors and the fine DAC make them.
        """
        bands = {}
        for (band, fine), frequency in points.items():
            if not (0 <= band < BANDS and 0 <= fine < FINE_CODES) or band != int(band) or fine != int(fine):
                raise ValueError(f"code ({band}, {fine}) lies outside the DCO's codes")
            if not (math.isfinite(frequency) and frequency > 0):
                raise ValueError(f"frequency {frequency} at ({band}, {fine}) is not a positive number")
            bands.setdefault(int(band), {})[int(fine)] = float(frequency)
        measured = sorted(band for band, codes in bands.items() if {0, FINE_CODES - 1} <= set(codes))
        if not measured or measured[0] != 0 or measured[-1] != BANDS - 1:
            raise ValueError(f"bands 0 and {BANDS - 1} need fine 0 and {FINE_CODES - 1}; measured {measured}")
        low = np.log([bands[band][0] for band in measured])
        span = np.log([bands[band][FINE_CODES - 1] / bands[band][0] for band in measured])
        codes = np.arange(FINE_CODES)
        rows = []
        for band in range(BANDS):
            if band in measured:
                fines = sorted(bands[band])
                rows.append(np.interp(codes, fines, [bands[band][fine] for fine in fines]))
                continue
            start = math.exp(np.interp(band, measured, low))
            ratio = math.exp(np.interp(band, measured, span))
            rows.append(start * (1 + (ratio - 1) * codes / (FINE_CODES - 1)))
        return cls(np.array(rows))

    def scaled(self, factor):
        """The same table with every frequency times factor, as process and temperature move the ring."""
        if not (math.isfinite(factor) and factor > 0):
            raise ValueError(f"scale factor {factor} is not a positive number")
        return DcoTable(self.frequencies * factor)

    def frequency(self, band, fine):
        """Frequency at a band and a fine code, which may carry a fraction."""
        if not 0 <= band < BANDS or band != int(band):
            raise ValueError(f"band {band} lies outside 0..{BANDS - 1}")
        if not 0 <= fine <= FINE_CODES - 1:
            raise ValueError(f"fine code {fine} lies outside 0..{FINE_CODES - 1}")
        row = self.frequencies[int(band)]
        low = min(int(fine), FINE_CODES - 2)
        return float(row[low] + (fine - low) * (row[low + 1] - row[low]))

    def fine_code(self, band, target):
        """Fractional fine code at which a band runs at the target frequency."""
        row = self.frequencies[int(band)]
        if not row[0] <= target <= row[-1]:
            raise ValueError(f"band {band} does not reach {target / 1e9:.6f} GHz")
        return float(np.interp(target, row, np.arange(FINE_CODES)))


class Link:
    """Bench transmitter, channel and eq chain, eight samplers and the demux.

    Bit k of the pattern has its centre at t_k = launch + (k + 0.5) * bit_period at the
    sampler inputs, and the differential there is v(t) = sum over k of a_k * p(t - t_k)
    with a_k = +1 or -1. Given a measured wave instead, v(t) is that wave: one period of the
    repeating pattern as the eq chain delivers it, sample n * WAVE_RESOLUTION + r at
    n + r / WAVE_RESOLUTION UI from bit 0's centre, which holds the chain's compression and
    its own offset that a pulse response leaves out. The DCO phase accumulates in periods and in time at the
    frequency of each cycle's codes. A clk2g cycle starts at phase 0 and covers two
    DCO periods, so q[i] is sampler i mod 8 taken i eighths of a DCO period later.
    Sampler s decides 1 when v + its offset + chain offset + eqos_step * eqos
    + trim_step * trim + noise is above zero. The stated steps are positive, so a positive trim
    raises the ones density as the sampler's DAC does; measured steps carry their own sign.
    clock_skews (s) move each phase's samples from its ideal place, positive when it samples late.
    """

    def __init__(self, table, ppm=0.0, launch=0.37 * UI, seed=1, pattern=None,
                 chain_offset=CHAIN_OFFSET, sampler_offsets=SAMPLER_OFFSETS, noise=SAMPLER_NOISE,
                 shape=None, trim_step=TRIM_STEP, eqos_step=EQOS_STEP, wave=None, clock_skews=None):
        if not isinstance(table, DcoTable):
            raise TypeError("table must be a DcoTable")
        bits = np.array(prbs7(127) if pattern is None else pattern, dtype=int)
        if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("pattern must be one stream of at least two bits of 0 or 1")
        if len(sampler_offsets) != PHASES:
            raise ValueError(f"{len(sampler_offsets)} sampler offsets, expected {PHASES}")
        if not math.isfinite(ppm) or abs(ppm) >= 1e5:
            raise ValueError(f"transmitter offset {ppm} ppm is out of range")
        self.table = table
        self.bit_period = UI / (1 + ppm * 1e-6)
        self.launch = float(launch)
        self.symbols = 2.0 * bits - 1
        self.chain_offset = float(chain_offset)
        self.sampler_offsets = np.array(sampler_offsets, dtype=float)
        self.noise = float(noise)
        self.random = np.random.default_rng(seed)
        self.signal = True
        self.time = 0.0
        self.dco_periods = 0.0
        for name, step in (("trim", trim_step), ("eqos", eqos_step)):
            if not math.isfinite(step) or step == 0:
                raise ValueError(f"{name} step {step} is not a number other than zero")
        self.trim_step = float(trim_step)
        self.eqos_step = float(eqos_step)
        self.sampler_of = np.arange(2 * PHASES) % PHASES
        self.weights = 1 << np.arange(2 * PHASES)
        if shape is None:
            self.knots = PULSE_KNOTS
            self.shapes = [pulse(levels) for levels in range(TOP_LEVELS + 1)]
        else:
            knots, values = (np.asarray(part, dtype=float) for part in shape)
            if knots.ndim != 1 or knots.shape != values.shape or knots.size < 2:
                raise ValueError("a pulse shape needs matching knots and values")
            if np.any(np.diff(knots) <= 0) or not np.all(np.isfinite(values)):
                raise ValueError("pulse knots must rise and its values be finite")
            self.knots = knots
            self.shapes = [values] * (TOP_LEVELS + 1)
        self.waves = {}
        if wave is not None:
            if shape is not None:
                raise ValueError("give a pulse shape or a measured wave, not both")
            wave = np.asarray(wave, dtype=float)
            if wave.shape != (self.symbols.size * WAVE_RESOLUTION,):
                raise ValueError(f"a measured wave needs {self.symbols.size * WAVE_RESOLUTION} samples, "
                                 f"{WAVE_RESOLUTION} a UI over the pattern; it has {wave.size}")
            if not np.all(np.isfinite(wave)):
                raise ValueError("the measured wave holds a value that is not finite")
            self.waves = {levels: (wave, np.roll(wave, -1) - wave) for levels in range(TOP_LEVELS + 1)}
            self.shapes = []
        self.instants = np.arange(2 * PHASES, dtype=float)
        skews = np.zeros(PHASES) if clock_skews is None else np.asarray(clock_skews, dtype=float)
        if skews.shape != (PHASES,) or not np.all(np.isfinite(skews)) or np.any(np.abs(skews) >= UI / 4):
            raise ValueError(f"clock skews must be {PHASES} finite values within a quarter UI")
        self.skews = skews[self.sampler_of] / self.bit_period
        self.noise_block = np.zeros((0, 2 * PHASES))
        self.noise_used = 0
        self.offset_key = None
        self.period_key = None
        self.dco_period = None
        self.offset_per_sample = None

    def retune(self, ppm):
        """Move the transmitter to a new offset from the nominal rate, keeping the bit grid continuous.

        The sample position (t - launch) / bit_period stays where it is at the present time, so the
        data neither jumps nor slips when the rate steps.
        """
        if not math.isfinite(ppm) or abs(ppm) >= 1e5:
            raise ValueError(f"transmitter offset {ppm} ppm is out of range")
        period = UI / (1 + ppm * 1e-6)
        self.launch = self.time - (self.time - self.launch) * period / self.bit_period
        self.skews = self.skews * self.bit_period / period
        self.bit_period = period

    def send(self, bits):
        """Send a new repeating pattern from now on, in place of the present one."""
        if self.waves and not self.shapes:
            raise ValueError("a measured wave holds its own pattern")
        bits = np.array(bits, dtype=int)
        if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("pattern must be one stream of at least two bits of 0 or 1")
        self.symbols = 2.0 * bits - 1
        self.waves = {}

    def sampling_phase(self):
        """Position of the next phase-0 sample on the bit grid, in UI from bit 0's centre."""
        return (self.time - self.launch) / self.bit_period - 0.5

    def wave(self, levels):
        """One pattern period of the received waveform, WAVE_RESOLUTION samples a UI.

        Sample n * R + r holds v at n + r / R UI from bit 0's centre, the sum over cursors j of
        a(n - j) p(j + r / R), because the pattern repeats.
        """
        if levels not in self.waves:
            fractions = np.arange(WAVE_RESOLUTION) / WAVE_RESOLUTION
            first, last = int(np.floor(self.knots[0])) - 1, int(np.ceil(self.knots[-1])) + 1
            wave = np.zeros((self.symbols.size, WAVE_RESOLUTION))
            for cursor in range(first, last + 1):
                response = np.interp(fractions + cursor, self.knots, self.shapes[levels], left=0.0, right=0.0)
                wave += np.outer(np.roll(self.symbols, cursor), response)
            wave = wave.ravel()
            self.waves[levels] = (wave, np.roll(wave, -1) - wave)
        return self.waves[levels]

    def received(self, positions, levels=TOP_LEVELS):
        """Sum of sent symbols times the pulse response at positions in UI on the bit grid."""
        wave, slope = self.wave(levels)
        scaled = np.mod(np.asarray(positions, dtype=float) * WAVE_RESOLUTION, wave.size)
        index = scaled.astype(np.int64)
        return wave[index] + (scaled - index) * slope[index]

    def eye_at(self, phase, levels=TOP_LEVELS):
        """Eye height over one pattern period at phase UI after the bit centres, min over ones less max over zeros."""
        values = self.received(np.arange(self.symbols.size) + phase, levels)
        ones = self.symbols > 0
        return float(values[ones].min() - values[~ones].max())

    def differential(self, times, levels=TOP_LEVELS, cal=False):
        """Differential at the sampler inputs, zero while cal shorts the input or the signal is lost."""
        times = np.asarray(times, dtype=float)
        if cal or not self.signal:
            return np.zeros_like(times)
        return self.received((times - self.launch) / self.bit_period - 0.5, levels)

    def offsets(self, trims, eqos):
        """Input-referred offset of each sampler at the given trims and eqos."""
        if len(trims) != PHASES:
            raise ValueError(f"{len(trims)} trims, expected {PHASES}")
        if min(trims) < -16 or max(trims) > 15:
            raise ValueError(f"trims {list(trims)} lie outside -16..15")
        if not -32 <= eqos <= 31:
            raise ValueError(f"eqos {eqos} lies outside -32..31")
        return (self.sampler_offsets + self.chain_offset + self.eqos_step * eqos
                + self.trim_step * np.asarray(trims, dtype=float))

    def draw_noise(self):
        """Next 16 samples of sampler noise, drawn from the seeded generator in blocks."""
        if self.noise_used == self.noise_block.shape[0]:
            self.noise_block = self.noise * self.random.standard_normal((4096, 2 * PHASES))
            self.noise_used = 0
        self.noise_used += 1
        return self.noise_block[self.noise_used - 1]

    def sample_positions(self, dco_period):
        """Positions on the bit grid of the cycle's 16 samples, each phase with its clock skew."""
        start = (self.time - self.launch) / self.bit_period - 0.5
        step = dco_period / PHASES / self.bit_period
        return start + step * self.instants + self.skews

    def advance(self, band, fine, trims=(0,) * PHASES, eqos=0, cal=False, levels=TOP_LEVELS):
        """Run one clk2g cycle at the given codes; return q[15:0] and the clk2g period."""
        codes = (band, fine)
        if codes != self.period_key:
            self.period_key, self.dco_period = codes, 1.0 / self.table.frequency(band, fine)
        dco_period = self.dco_period

        # Refresh the sampler offsets when a code moves
        key = (tuple(trims), eqos)
        if key != self.offset_key:
            self.offset_per_sample = self.offsets(trims, eqos)[self.sampler_of]
            self.offset_key = key

        # Sample the input on the eight phases of two DCO periods
        total = self.offset_per_sample + self.draw_noise()
        if self.signal and not cal:
            total = total + self.received(self.sample_positions(dco_period), levels)
        q = int(self.weights[total > 0].sum())

        self.time += 2 * dco_period
        self.dco_periods += 2
        return q, 2 * dco_period
