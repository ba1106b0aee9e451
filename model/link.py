"""Bit-by-bit link model of RX16."""

import numpy as np

UI = 62.5e-12
BIT_RATE = 1 / UI


def pulse_response(time, signal, launch, bits, pre=2, post=24, step=1e-12):
    """Least-squares pulse response of a channel driven by a known NRZ sequence.

    The received signal is taken as y(t) = c + sum_k b_k h(t - t_k), with b_k = +1 or -1
    for bit k launched at t_k = launch + k UI. For each phase of the UI the cursors h_j,
    j = -pre..post, and the offset c are solved from every bit whose window lies inside
    the waveform. Returns (offsets, h) with h[j + pre, p] the cursor j at phase offsets[p].
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    symbols = 2 * np.asarray(bits, float) - 1
    if time.size < 2 or time.size != signal.size or symbols.size < pre + post + 8:
        raise ValueError("too few samples or bits for a pulse response")
    offsets = np.arange(0, UI, step)
    cursors = pre + post + 1
    rows = range(post, symbols.size - pre)
    matrix = np.array([np.concatenate([symbols[k - post:k + pre + 1][::-1], [1.0]]) for k in rows])
    response = np.zeros((cursors, offsets.size))
    for column, offset in enumerate(offsets):
        sample_times = launch + np.array(rows) * UI + offset
        if sample_times[-1] > time[-1]:
            raise ValueError("the waveform ends before the last bit used")
        observed = np.interp(sample_times, time, signal)
        solution, *_ = np.linalg.lstsq(matrix, observed, rcond=None)
        response[:, column] = solution[:cursors]
    return offsets, response


def sequence_response(response, bits):
    """Received samples of a bit sequence at every phase, by superposition of cursors."""
    symbols = 2 * np.asarray(bits, float) - 1
    cursors = response.shape[0]
    padded = np.concatenate([symbols[-cursors:], symbols])
    samples = np.zeros((symbols.size, response.shape[1]))
    for j in range(cursors):
        samples += np.outer(padded[cursors - j:cursors - j + symbols.size], response[j])
    return samples


def eye(response, bits, pre=2):
    """Eye height (V) and the best phase index of a pulse response over a periodic sequence.

    The main cursor is row `pre` of the response. Bit n at phase p is the sum over j of
    b(n - j + pre) h_j(p); the height at phase p is min over ones minus max over zeros.
    """
    bits = np.asarray(bits)
    if bits.min() == bits.max():
        raise ValueError("the sequence has one value only")
    samples = sequence_response(response, bits)
    samples = np.roll(samples, -pre, axis=0) if pre else samples
    ones, zeros = samples[bits == 1], samples[bits == 0]
    height = ones.min(axis=0) - zeros.max(axis=0)
    best = int(np.argmax(height))
    return float(height[best]), best, height


def eye_width(height, step=1e-12):
    """Contiguous open width (UI) around the best phase of an eye height curve over one UI."""
    height = np.asarray(height)
    best = int(np.argmax(height))
    if height[best] <= 0:
        return 0.0
    count = height.size
    open_steps = 1
    for direction in (1, -1):
        index = best
        while open_steps < count:
            index = (index + direction) % count
            if height[index] <= 0:
                break
            open_steps += 1
    return open_steps * step / UI


def pick_boost(eyes):
    """Boost code with the tallest model eye; the lower code wins a tie to keep headroom."""
    if not eyes:
        raise ValueError("no boost code was simulated")
    return max(sorted(eyes), key=lambda code: eyes[code])


def pick_codes(table, target):
    """Band and fine code whose measured frequency lies nearest the target.

    table maps (band, fine) to frequency in Hz. Within each band the frequency is
    interpolated linearly in fine between the measured points, and the band whose
    interpolated code lies furthest from both fine rails is preferred among those that reach.
    """
    bands = sorted({band for band, _ in table})
    best = None
    for band in bands:
        points = sorted((fine, frequency) for (b, fine), frequency in table.items() if b == band)
        if len(points) < 2:
            continue
        fines, frequencies = np.array(points).T
        if not frequencies[0] <= target <= frequencies[-1]:
            continue
        fine = float(np.interp(target, frequencies, fines))
        margin = min(fine, 255 - fine)
        if best is None or margin > best[2]:
            best = (band, fine, margin)
    if best is None:
        raise ValueError(f"no band reaches {target / 1e9:.4f} GHz")
    return best[0], best[1]


def launch_time(clock_edges, data_delay, decision_delay, earliest):
    """Launch time of the first bit so that bit centres meet the data samplers' decisions.

    clock_edges are the 50% crossings of the data samplers' rising clocks in time order, one a
    UI, and each sampler takes its input decision_delay after its crossing. A bit launched at t
    has its best sampling instant at the sampler inputs at t + data_delay. The first edge whose
    decision falls at or after earliest + data_delay fixes the launch, and the bit's best
    instant then falls on that decision.
    """
    edges = np.asarray(clock_edges, float)
    decisions = edges + decision_delay
    later = edges[decisions >= earliest + data_delay]
    if later.size == 0:
        raise ValueError("no clock edge after the earliest arrival")
    return float(later[0] + decision_delay - data_delay), float(later[0])


def pulse_shape(offsets, response, pre, main, best):
    """Pulse response as knots in UI from its best sampling instant, for the bit-by-bit model.

    response[j, p] is cursor j - pre at phase offsets[p] (s) within the UI, as pulse_response
    gives it, and (main, best) is the row and phase of the best eye. Returns (knots, values)
    with the knots rising.
    """
    offsets, response = np.asarray(offsets, float), np.asarray(response, float)
    if response.ndim != 2 or response.shape[1] != offsets.size or not 0 <= main < response.shape[0]:
        raise ValueError("the pulse response does not match its phases or its main cursor")
    if not 0 <= best < offsets.size or np.any(np.diff(offsets) <= 0) or offsets[-1] >= UI:
        raise ValueError("the best phase or the phase offsets are out of range")
    peak = (main - pre) + offsets[best] / UI
    knots = ((np.arange(response.shape[0]) - pre)[:, None] + offsets[None, :] / UI).ravel() - peak
    return knots, response.ravel()


def ber_estimate(samples, slopes, offset, noise, jitter):
    """log10 of the mean bit error probability over sampled bits with Gaussian noise and jitter.

    samples (V) are the received values at the data sampling instants, signed by their bits so
    that a positive value is a correct decision, and slopes (V/s) their time derivatives there.
    offset (V) is the residual sampler offset, taken against each bit. Each bit fails with
    Q(margin / sigma), sigma^2 = noise^2 + (slope * jitter)^2.
    """
    from scipy.special import log_ndtr, logsumexp
    samples, slopes = np.asarray(samples, float), np.asarray(slopes, float)
    if samples.size == 0 or samples.shape != slopes.shape:
        raise ValueError("the BER estimate needs one slope a sample and at least one sample")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(slopes))):
        raise ValueError("a sample or a slope is not finite")
    if not (np.isfinite(noise) and noise > 0 and np.isfinite(jitter) and jitter >= 0 and np.isfinite(offset)):
        raise ValueError("the noise must be finite and above zero, the jitter finite and at least zero, "
                         "the offset finite")
    sigma = np.sqrt(noise ** 2 + (slopes * jitter) ** 2)
    margins = samples - abs(offset)
    log_errors = log_ndtr(-margins / sigma)
    return float((logsumexp(log_errors) - np.log(samples.size)) / np.log(10))
