"""Lane measurements: PRBS, bit comparison, word alignment and eye opening."""
import numpy as np


class MeasurementError(ValueError):
    pass


PRBS7_PERIOD = 127


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), one bit a step, from a non-zero seed."""
    if not 0 < seed < 128:
        raise MeasurementError(f"PRBS7 seed {seed} is not a non-zero 7-bit state")
    state, bits = seed, np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def _as_bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} is empty or not one sequence")
    if not np.all(np.isin(array, (0, 1))):
        raise MeasurementError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def align_stream(received, sent, streams, lags):
    """Find where one demultiplexed stream sits in the sent sequence.

    Stream bit k is taken to be sent[lag + k * streams]. Every lag in `lags` is tried and the one with
    the fewest mismatches wins. Returns (lag, errors, compared).
    """
    received, sent = _as_bits(received, "received stream"), _as_bits(sent, "sent sequence")
    best = None
    for lag in lags:
        picked = sent[lag::streams][: received.size]
        if picked.size < received.size:
            continue
        errors = int(np.count_nonzero(picked != received))
        if best is None or errors < best[1]:
            best = (lag, errors, received.size)
    if best is None:
        raise MeasurementError("the sent sequence is too short for every lag tried")
    return best


def compare_streams(streams, sent, lags, order=None, period=None):
    """Align each of N parallel streams and count bit errors over all of them.

    Consecutive sent bits go to consecutive streams in `order` (stream indices in time order, the
    order in which the gearbox assembles a word; natural order when None), so the lag of the stream at
    position p must be the first one's plus p, modulo the pattern's `period` when it repeats (PRBS7
    every 127 bits, where each stream's best lag is the smallest, so a first lag of 122 puts the sixth
    stream at 0). Any other set of lags means the data were not what the lane should deliver (two
    swapped streams, say), and every bit counts as wrong.
    Returns a dict with errors, bits, lags (by stream index) and whether they follow the order.
    """
    count = len(streams)
    if count == 0:
        raise MeasurementError("no streams to compare")
    order = list(range(count)) if order is None else list(order)
    if sorted(order) != list(range(count)):
        raise MeasurementError(f"the stream order {order} is not a permutation of the {count} streams")
    found = [align_stream(stream, sent, count, lags) for stream in streams]
    first = found[order[0]][0]
    if period is not None and period < count:
        raise MeasurementError(f"a pattern period of {period} is shorter than the {count} streams")

    def follows(lag, position):
        step = lag - first - position
        return step == 0 if period is None else step % period == 0

    interleaved = all(follows(found[stream][0], position) for position, stream in enumerate(order))
    bits = sum(compared for _, _, compared in found)
    errors = sum(errors for _, errors, _ in found) if interleaved else bits
    return {"errors": errors, "bits": bits, "lags": [lag for lag, _, _ in found], "interleaved": interleaved}


def sample_waveform(time, value, instants):
    """Linear interpolation of a waveform at given instants; refuses instants outside it."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.size < 2 or time.size != value.size:
        raise MeasurementError("waveform is missing or its time and value differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("waveform time is not increasing")
    instants = np.asarray(instants, float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("sampling instants fall outside the waveform")
    return np.interp(instants, time, value)


def eye_opening(time, value, bits, first_centre, unit_interval, steps=100):
    """Eye height (same unit as value) and width (UI) of an NRZ waveform against its known bits.

    Bit k is centred at first_centre + k * unit_interval. At each of `steps` phases across one UI
    the inner opening is the lowest sample of the ones less the highest of the zeros. The height is
    the largest opening; the width is the share of phases, around the best one and contiguous with
    it (round the UI), at which the opening is positive, and the middle is the centre of that run.
    A flat-topped eye has its largest opening anywhere on the top, so a clock is placed at the middle.
    """
    bits = _as_bits(bits, "reference bits")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasurementError("the reference bits need both ones and zeros")
    if unit_interval <= 0 or steps < 4:
        raise MeasurementError("unit interval or phase steps out of range")
    offsets = (np.arange(steps) / steps - 0.5) * unit_interval
    centres = first_centre + np.arange(bits.size) * unit_interval
    openings = np.empty(steps)
    for index, offset in enumerate(offsets):
        samples = sample_waveform(time, value, centres + offset)
        openings[index] = samples[bits == 1].min() - samples[bits == 0].max()
    best = int(np.argmax(openings))
    height = float(openings[best])
    if height <= 0:
        return {"height": height, "width": 0.0, "best_offset": float(offsets[best]), "middle_offset": float(offsets[best])}
    # the opening repeats every UI, so the open run may wrap round the scanned window
    open_phases = openings > 0
    if open_phases.all():
        return {"height": height, "width": 1.0, "best_offset": float(offsets[best]), "middle_offset": float(offsets[best])}
    run = 1
    while open_phases[(best - run) % steps]:
        run += 1
    left = run - 1
    run = 1
    while open_phases[(best + run) % steps]:
        run += 1
    right = run - 1
    middle = offsets[best] + (right - left) / 2 * unit_interval / steps
    return {"height": height, "width": (left + right + 1) / steps, "best_offset": float(offsets[best]),
            "middle_offset": float(middle)}


def find_latency(time, value, bits, start, unit_interval, search):
    """The delay (s) from a bit's sent centre to its centre at a node, by correlation over `search`.

    A clean NRZ waveform correlates equally well over a plateau of delays, so the middle of the
    contiguous run of delays within 2% of the best score is returned with that score.
    """
    bits = _as_bits(bits, "reference bits")
    search = np.asarray(search, float)
    if search.size == 0:
        raise MeasurementError("no delay to search")
    symbols = 2.0 * bits - 1.0
    scores = np.empty(search.size)
    for index, delay in enumerate(search):
        samples = sample_waveform(time, value, start + delay + np.arange(bits.size) * unit_interval)
        scores[index] = float(np.dot(samples - samples.mean(), symbols))
    best = int(np.argmax(scores))
    if scores[best] <= 0:
        raise MeasurementError("the waveform does not correlate with the bits at any delay")
    near = scores >= scores[best] - 0.02 * abs(scores[best])
    left = right = best
    while left > 0 and near[left - 1]:
        left -= 1
    while right < search.size - 1 and near[right + 1]:
        right += 1
    return float((search[left] + search[right]) / 2), float(scores[best])


def window_stats(time, value, start, stop):
    """Mean of a waveform over [start, stop], by the trapezoid rule on its own points."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points between {start} and {stop}")
    t, v = time[inside], value[inside]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def eye_bits(start, settle, stop, latency, unit_interval):
    """The bits whose eye is measured, as indices [first, last): those whose centres at the node fall
    from `settle` after the start to two UI before `stop`, for a node `latency` behind the source."""
    first = int(np.ceil(settle / unit_interval))
    last = int((stop - start - latency) / unit_interval) - 2
    if last <= first:
        raise MeasurementError(f"no bit falls between {settle} s after the start and two UI before {stop} s")
    return first, last


def window_eye(time, value, bits, start, settle, stop, unit_interval, search=np.arange(0, 8e-9, 2e-12), span=None):
    """Eye of a waveform that carries `bits` sent from `start`, with its latency found on the first 300
    bits, over the bits [first, last) of `span`, or by default over those that `eye_bits` gives.

    Two waveforms compared bit for bit take one span, the first one's, so that both eyes hold the
    same bits whatever their latencies. Returns eye_opening's figures, the latency, the absolute time
    of the eye's middle for bit 0, and the span.
    """
    bits = _as_bits(bits, "reference bits")
    reference = min(300, int((stop - start - search[-1]) / unit_interval) - 1)
    latency, _ = find_latency(time, value, bits[:reference], start, unit_interval, search)
    first, last = eye_bits(start, settle, stop, latency, unit_interval) if span is None else span
    if not 0 <= first < last <= bits.size:
        raise MeasurementError(f"bits {first} to {last} do not lie among the {bits.size} bits sent")
    eye = eye_opening(time, value, bits[first:last], start + latency + first * unit_interval, unit_interval, steps=100)
    return eye | {"latency": latency, "middle": start + latency + eye["middle_offset"], "span": (first, last)}
