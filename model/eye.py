"""Statistical eye from a pulse response."""
from collections import namedtuple
from dataclasses import dataclass

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from scipy import fft, signal, special

UNIT_INTERVAL = 100e-12
EDGE_FULL = 50e-12          # 0-100 % ramp, 30 ps from 20 to 80 %
AMPLITUDE = 0.8             # volts, open-circuit differential peak: 1.6 Vppd behind 50 ohm per side
NEGLIGIBLE = 1e-9           # cursors below this share of the peak are left out
NOISE_REACH = 12.0          # Gaussian noise kept to this many sigma
JITTER_REACH = 9.0          # random jitter kept to this many sigma
ENUMERATION_LIMIT = 16      # cursors besides the main that a noise-free eye enumerates
SPECTRAL_LIMIT = 2 ** 16    # voltage points of the spectral method


class EyeError(ValueError):
    pass


Cursors = namedtuple("Cursors", "main pre post")


def _number(value, name, low=0.0, strict=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise EyeError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(value) or value < low or (strict and value == low):
        relation = "above" if strict else "at least"
        raise EyeError(f"{name} must be finite and {relation} {low}, not {value}")
    return value


def _waveform(time, value, name="pulse"):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size < 2 or time.size != value.size:
        raise EyeError(f"{name} is empty, not one sequence, or differs in length from its time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise EyeError(f"{name} or its time holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise EyeError(f"the time of the {name} is not strictly increasing")
    return time, value


def _error_rate(rate):
    rate = _number(rate, "error rate", strict=True)
    if rate >= 0.5:
        raise EyeError(f"error rate must lie between 0 and 0.5, not {rate}")
    return rate


def transmitter_pulse(time, unit_interval=UNIT_INTERVAL, edge=EDGE_FULL, amplitude=AMPLITUDE):
    """One bit of the bench transmitter centred at t = 0: a trapezoid one UI wide at half height,
    with linear edges of `edge` (0 to 100 %) and a top of `amplitude` volts."""
    time = np.asarray(time, dtype=float)
    return amplitude * np.clip(((unit_interval + edge) / 2 - np.abs(time)) / edge, 0.0, 1.0)


def pulse_response(transfer, unit_interval=UNIT_INTERVAL, edge=EDGE_FULL, amplitude=AMPLITUDE, oversample=64,
                   span=None, before=None, settle=0.01):
    """Response (time in s, volts) at a node to one +amplitude bit of the bench transmitter.

    `transfer(f)` gives the complex transfer from the transmitter's open-circuit voltage to the node
    at an array of frequencies in Hz, 0 Hz included; its delay may be included or taken out. The
    source bit is centred at t = 0 and the time axis runs from -before to span - before, `oversample`
    points a UI (defaults: 128 UI of span, 8 UI before the bit).

    The transmitter's trapezoid is sampled and filtered by FFT, so the window is periodic: the
    response must be quiet more than one UI before the bit and over the window's last UI, within
    `settle` of its largest value. A coupling corner far below 1/span cannot be resolved and would
    spread the pulse's area over the window as a baseline, so a transfer that falls tenfold from
    the first frequency to 0 Hz is refused: pass it flat to 0 Hz.

    Signals in the lane are NRZ of +-amplitude over a zero baseline, so bits b_k in {0, 1} make the
    waveform sum_k (2 b_k - 1) p(t - k UI), which `superpose` builds.
    """
    if not callable(transfer):
        raise EyeError("transfer must be a function of frequency")
    unit_interval = _number(unit_interval, "unit interval", strict=True)
    edge = _number(edge, "edge", strict=True)
    if edge > unit_interval:
        raise EyeError(f"an edge of {edge} s is longer than the unit interval {unit_interval} s")
    amplitude = _number(amplitude, "amplitude", strict=True)
    if isinstance(oversample, bool) or not isinstance(oversample, (int, np.integer)) or oversample < 4:
        raise EyeError(f"oversample must be a whole number of at least 4, not {oversample!r}")
    span = 128 * unit_interval if span is None else _number(span, "span", strict=True)
    before = 8 * unit_interval if before is None else _number(before, "time before the bit")
    if before < 2 * unit_interval or span < before + 2 * unit_interval:
        raise EyeError("the record must start two UI before the bit and span two UI beyond that")
    settle = _number(settle, "settle", strict=True)

    # sample the transmitter's bit
    step = unit_interval / oversample
    count = int(round(span / step))
    time = -before + np.arange(count) * step
    source = transmitter_pulse(time, unit_interval, edge, amplitude)

    # read the transfer on the FFT's frequencies
    frequencies = fft.rfftfreq(count, step)
    gain = np.asarray(transfer(frequencies), dtype=complex)
    if gain.shape != frequencies.shape:
        raise EyeError(f"transfer returned shape {gain.shape} for {frequencies.shape} frequencies")
    if not np.all(np.isfinite(gain)):
        raise EyeError("transfer returned NaN or infinity")

    # refuse a coupling corner that the window cannot resolve
    if abs(gain[0]) < 0.1 * abs(gain[1]) and abs(gain[1]) > 0.5 * np.abs(gain).max():
        raise EyeError(f"the transfer falls more than tenfold from {frequencies[1]:.3g} Hz to 0 Hz: its coupling "
                       "corner lies below 1/span, so pass it flat to 0 Hz")

    # filter by FFT
    response = fft.irfft(fft.rfft(source) * gain, count)

    # check that the window is quiet before the bit and at its end
    peak = np.abs(response).max()
    if peak == 0:
        raise EyeError("the transfer passes nothing: the response is zero")
    ends = max(np.abs(response[time < -unit_interval]).max(), np.abs(response[-oversample:]).max())
    if ends > settle * peak:
        raise EyeError(f"the response has not settled within the window: {ends:.3g} V before the bit or in "
                       f"the last UI against a peak of {peak:.3g} V; lengthen span or before")
    return time, response


def superpose(time, pulse, bits, unit_interval=UNIT_INTERVAL):
    """NRZ waveform sum_k (2 b_k - 1) p(t - k UI) of bits b_k in {0, 1} (time in s, volts).

    p is the response to a +amplitude bit over a zero baseline, so a zero sends -p. Bit k is centred
    where the pulse's own bit is, plus k UI. The time step of the pulse must divide the UI.
    """
    time, pulse = _waveform(time, pulse)
    unit_interval = _number(unit_interval, "unit interval", strict=True)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all(np.isin(bits, (0, 1))):
        raise EyeError("bits must be a non-empty sequence of 0 and 1")

    # check the grid against the UI
    step = (time[-1] - time[0]) / (time.size - 1)
    if np.abs(np.diff(time) - step).max() > 1e-6 * step:
        raise EyeError("the pulse's time step is not uniform")
    per_bit = unit_interval / step
    samples = int(round(per_bit))
    if samples < 1 or abs(per_bit - samples) > 1e-6 * per_bit:
        raise EyeError(f"the UI is {per_bit:.6g} time steps, not a whole number")

    # place one signed impulse a bit and filter
    impulses = np.zeros((bits.size - 1) * samples + 1)
    impulses[::samples] = 2.0 * bits - 1.0
    waveform = signal.oaconvolve(impulses, pulse)
    return time[0] + np.arange(waveform.size) * step, waveform


def cursors(time, pulse, phase, unit_interval=UNIT_INTERVAL):
    """Samples of a pulse at UI spacing through `phase` (s, on the pulse's time axis), as far as the
    record reaches: main at the phase, pre[i] at i + 1 UI before it, post[i] at i + 1 UI after it."""
    time, pulse = _waveform(time, pulse)
    unit_interval = _number(unit_interval, "unit interval", strict=True)
    phase = _number(phase, "phase", low=-np.inf)
    if not time[0] <= phase <= time[-1]:
        raise EyeError(f"phase {phase} s lies outside the pulse's record")

    # sample through the phase
    before = int(np.floor((phase - time[0]) / unit_interval + 1e-9))
    after = int(np.floor((time[-1] - phase) / unit_interval + 1e-9))
    samples = np.interp(phase + np.arange(-before, after + 1) * unit_interval, time, pulse)
    return Cursors(float(samples[before]), samples[:before][::-1], samples[before + 1:])


def isi_distribution(others):
    """Exact distribution of sum_k s_k c_k with each s_k = +-1 equally likely: values (V, rising) and
    their probabilities."""
    others = np.asarray(others, dtype=float)
    if others.ndim != 1 or not np.all(np.isfinite(others)):
        raise EyeError("cursors must be one finite sequence")
    others = others[others != 0]
    if others.size > 20:
        raise EyeError(f"{others.size} non-zero cursors are too many to enumerate (20 at most)")

    # double the atoms once a cursor
    values = np.zeros(1)
    for cursor in others:
        values = np.concatenate((values - cursor, values + cursor))

    # merge equal sums
    values, inverse = np.unique(values, return_inverse=True)
    return values, np.bincount(inverse) / 2.0 ** others.size


def decision_probabilities(mains, others, noise_sigma, voltages, method="auto"):
    """At each phase (row), P(V1 < v) for a sent one and P(V0 > v) for a sent zero at each threshold v.

    V1 = +main + ISI + noise and V0 = -main + ISI + noise, where ISI is the sum of the other cursors
    with independent, equally likely signs and the noise is Gaussian of `noise_sigma` volts.
    `voltages` is a uniform grid that holds every outcome with its noise tails. The method
    "enumeration" lists every ISI sum; "spectral" multiplies the characteristic functions
    cos(2 pi u c_k) with the noise's and inverts them by FFT, which is exact on the grid when the
    step is at most a third of the noise sigma, except that probabilities within the FFT's round-off
    (near 1e-15 of the largest point) read as zero. "auto" enumerates only without noise.
    """
    mains = np.atleast_1d(np.asarray(mains, dtype=float))
    others = np.asarray(others, dtype=float)
    if others.ndim == 1 and mains.size == 1:
        others = others[None, :]
    if mains.ndim != 1 or others.ndim != 2 or others.shape[0] != mains.size:
        raise EyeError("give one main cursor a phase and one row of other cursors for each")
    voltages = np.asarray(voltages, dtype=float)
    noise_sigma = _number(noise_sigma, "noise sigma")
    if not (np.all(np.isfinite(mains)) and np.all(np.isfinite(others))):
        raise EyeError("cursors hold NaN or infinity")
    if voltages.ndim != 1 or voltages.size < 4 or not np.all(np.isfinite(voltages)):
        raise EyeError("the voltage grid is missing or garbled")
    step = (voltages[-1] - voltages[0]) / (voltages.size - 1)
    if step <= 0 or np.abs(np.diff(voltages) - step).max() > 1e-6 * step:
        raise EyeError("the voltage grid is not uniform and rising")
    reach = np.abs(mains) + np.abs(others).sum(axis=1) + NOISE_REACH * noise_sigma
    if reach.max() > min(-voltages[0], voltages[-1]):
        raise EyeError("the voltage grid does not hold every outcome with its noise")
    if method == "auto":
        method = "spectral" if noise_sigma > 0 else "enumeration"
    if method == "spectral":
        if step > noise_sigma / 3 * (1 + 1e-9):
            raise EyeError(f"the spectral method needs a voltage step of at most a third of the noise sigma "
                           f"({noise_sigma} V), not {step} V")
        return _spectral(mains, others, noise_sigma, voltages)
    if method == "enumeration":
        return _enumerated(mains, others, noise_sigma, voltages)
    raise EyeError(f"unknown method {method!r}")


def _enumerated(mains, others, noise_sigma, voltages):
    below, above = np.empty((mains.size, voltages.size)), np.empty((mains.size, voltages.size))
    for row, (main, cursor_row) in enumerate(zip(mains, others)):
        values, probabilities = isi_distribution(cursor_row)
        if noise_sigma == 0:
            # add up the sums strictly beyond each threshold, tails first
            lower = np.concatenate(([0.0], np.cumsum(probabilities)))
            upper = np.concatenate((np.cumsum(probabilities[::-1])[::-1], [0.0]))
            below[row] = lower[np.searchsorted(main + values, voltages, side="left")]
            above[row] = upper[np.searchsorted(values - main, voltages, side="right")]
        else:
            # spread each sum by the noise
            below[row] = probabilities @ special.ndtr((voltages - main - values[:, None]) / noise_sigma)
            above[row] = probabilities @ special.ndtr((values[:, None] - main - voltages) / noise_sigma)
    return below, above


def _spectral(mains, others, noise_sigma, voltages):
    size, step, origin = voltages.size, voltages[1] - voltages[0], voltages[0]
    frequency = np.arange(size // 2 + 1) / (size * step)

    # multiply the characteristic functions of ISI and noise
    spectrum = np.exp(-2 * (np.pi * noise_sigma * frequency) ** 2) * np.ones((mains.size, 1))
    for column in others.T:
        spectrum *= np.cos(2 * np.pi * column[:, None] * frequency)

    # shift by the main cursor, invert to probability per voltage point
    ones = fft.irfft(spectrum * np.exp(-2j * np.pi * frequency * (mains[:, None] - origin)), size, axis=1)
    zeros = fft.irfft(spectrum * np.exp(-2j * np.pi * frequency * (-mains[:, None] - origin)), size, axis=1)
    ones, zeros = _above_round_off(ones), _above_round_off(zeros)

    # sum the tails from their far ends, half of each point's own share
    below = np.cumsum(ones, axis=1) - ones / 2
    above = np.cumsum(zeros[:, ::-1], axis=1)[:, ::-1] - zeros / 2
    return below, above


def _above_round_off(masses):
    # True probabilities are never negative, so the most negative one measures the FFT's round-off
    # (near 1e-15 of the largest); everything within twice that is taken as zero.
    floor = 2 * np.maximum(-masses.min(axis=1), np.finfo(float).eps * masses.max(axis=1))
    return np.where(masses > floor[:, None], masses, 0.0)


def timing_weights(phase_step, random_jitter, deterministic_jitter):
    """Whole phase steps by which the sampling instant moves, and their probabilities: dual-Dirac
    +-DJ/2 each with probability 1/2, plus Gaussian RJ, as the mass within each step."""
    def mass(centres):
        if random_jitter == 0:
            return (np.heaviside(centres + phase_step / 2, 0.5) - np.heaviside(centres - phase_step / 2, 0.5))
        return (special.ndtr((centres + phase_step / 2) / random_jitter)
                - special.ndtr((centres - phase_step / 2) / random_jitter))

    reach = int(np.ceil((deterministic_jitter / 2 + JITTER_REACH * random_jitter) / phase_step)) + 1
    shifts = np.arange(-reach, reach + 1)
    centres = shifts * phase_step
    weights = 0.5 * (mass(centres - deterministic_jitter / 2) + mass(centres + deterministic_jitter / 2))
    return shifts, weights / weights.sum()


def _lower_contour(below, voltages, rate):
    # highest voltage at which P(V1 < v) is still within the rate
    step = voltages[1] - voltages[0]
    exceeds = below > rate
    if not (exceeds.any(axis=1).all() and not exceeds[:, 0].any()):
        raise EyeError("the ones' distribution does not cross the error rate on the voltage grid")
    upper = np.argmax(exceeds, axis=1)
    rows = np.arange(below.shape[0])
    low, high = below[rows, upper - 1], below[rows, upper]
    share = np.zeros(rows.size)
    inside = low > 0
    share[inside] = np.log(rate / low[inside]) / np.log(high[inside] / low[inside])
    return voltages[upper - 1] + share * step


def _upper_contour(above, voltages, rate):
    # lowest voltage at which P(V0 > v) is within the rate
    step = voltages[1] - voltages[0]
    within = above <= rate
    if not (within.any(axis=1).all() and not within[:, 0].any()):
        raise EyeError("the zeros' distribution does not cross the error rate on the voltage grid")
    first = np.argmax(within, axis=1)
    rows = np.arange(above.shape[0])
    low, high = above[rows, first], above[rows, first - 1]
    share = np.zeros(rows.size)
    inside = low > 0
    share[inside] = np.log(rate / low[inside]) / np.log(high[inside] / low[inside])
    return voltages[first] - share * step


def _edge_share(open_rate, closed_rate, rate):
    # Share of a phase step past the last open phase, by log interpolation. From a rate below
    # resolution the edge may lie anywhere in the step, so it is taken at the middle.
    if open_rate <= 0:
        return 0.5
    return float(np.log(rate / open_rate) / np.log(closed_rate / open_rate))


@dataclass
class Eye:
    height: float               # V, inner opening at the error rate, best phase
    width: float                # UI open at threshold 0
    best_phase: float           # s, on the pulse's time axis
    best_offset: float          # s, from the pulse's peak
    offsets: np.ndarray         # s, from the pulse's peak, -1 to +1 UI
    bathtub: np.ndarray         # error rate at threshold 0 against offset
    voltages: np.ndarray        # V, thresholds
    error_map: np.ndarray       # error rate against [offset, threshold]
    ones_contour: np.ndarray    # V, against offset
    zeros_contour: np.ndarray   # V, against offset
    main: np.ndarray            # V, main cursor against offset
    error_rate: float
    noise_sigma: float          # V rms at the node
    random_jitter: float        # s rms
    deterministic_jitter: float  # s, dual-Dirac peak to peak
    unit_interval: float
    method: str

    def assumptions(self):
        return (f"noise {self.noise_sigma * 1e3:.2f} mV rms, RJ {self.random_jitter * 1e12:.2f} ps rms, "
                f"DJ {self.deterministic_jitter * 1e12:.1f} ps dual-Dirac")

    def figures(self):
        return f"eye at {self.error_rate:.0e}: height {self.height * 1e3:.1f} mV, width {self.width:.3f} UI"

    def summary(self):
        return f"{self.figures()}, assuming {self.assumptions()}"


def statistical_eye(time, pulse, noise_sigma, random_jitter, deterministic_jitter, error_rate=1e-12,
                    unit_interval=UNIT_INTERVAL, phases=64, voltage_step=None, method="auto"):
    """Statistical eye of NRZ bits through a pulse response, from ISI, Gaussian noise and dual-Dirac jitter.

    `pulse` (V, against `time` in s) is the response to a +amplitude bit over a zero baseline; a zero
    sends its negative. Phases run `phases` to the UI over +-1 UI from the pulse's peak. At each
    phase, bit k is decided from the sample there: the main cursor +-h0 plus the other cursors with
    equally likely signs, plus noise of `noise_sigma` volts rms, input-referred at the node. The
    sampling instant moves by +-DJ/2 (`deterministic_jitter`, s) with probability 1/2 each plus
    Gaussian RJ (`random_jitter`, s rms), and the error probabilities are averaged over that.

    The height is the inner opening between the ones' and the zeros' contours at `error_rate`, at the
    best phase within +-UI/2 of the peak (the middle of its top when flat); the width is the share of
    the UI, around the best phase, whose error rate at threshold 0 is within `error_rate`. Cursors
    outside the record are not counted, and those below 1e-9 of the peak are left out.
    """
    time, pulse = _waveform(time, pulse)
    noise_sigma = _number(noise_sigma, "noise sigma")
    random_jitter = _number(random_jitter, "random jitter")
    deterministic_jitter = _number(deterministic_jitter, "deterministic jitter")
    error_rate = _error_rate(error_rate)
    unit_interval = _number(unit_interval, "unit interval", strict=True)
    if isinstance(phases, bool) or not isinstance(phases, (int, np.integer)) or phases < 8:
        raise EyeError(f"phases must be a whole number of at least 8, not {phases!r}")

    # find the peak, the middle of its top when flat
    peak_index = int(np.argmax(pulse))
    peak = float(pulse[peak_index])
    if peak <= 0:
        raise EyeError("the pulse has no positive peak")
    top = pulse >= peak * (1 - 1e-9)
    left = right = peak_index
    while left > 0 and top[left - 1]:
        left -= 1
    while right < pulse.size - 1 and top[right + 1]:
        right += 1
    peak_time = float(time[left] + time[right]) / 2

    # check the unit of jitter; noise above the peak is a closed eye, which a fault must be able to show
    if max(random_jitter, deterministic_jitter) >= unit_interval:
        raise EyeError("jitter must be in seconds and below one unit interval")

    # lay out phases, with room for the jitter on each side
    phase_step = unit_interval / phases
    shifts, weights = timing_weights(phase_step, random_jitter, deterministic_jitter)
    reach = shifts[-1]
    offsets = np.arange(-phases - reach, phases + reach + 1) * phase_step

    # sample the cursors that every phase has in the record
    first = int(np.ceil((time[0] - peak_time - offsets[0]) / unit_interval - 1e-9))
    last = int(np.floor((time[-1] - peak_time - offsets[-1]) / unit_interval + 1e-9))
    if first > 0 or last < 0:
        raise EyeError("the record is too short around the peak for +-1 UI of phases and the jitter")
    indices = np.arange(first, last + 1)
    samples = np.interp(peak_time + offsets[:, None] + indices * unit_interval, time, pulse)
    mains = samples[:, indices == 0][:, 0]
    others = samples[:, indices != 0]
    others = others[:, np.abs(others).max(axis=0) > NEGLIGIBLE * peak]

    # choose the method
    if method == "auto":
        method = "spectral" if noise_sigma > 0 else "enumeration"
    if method == "enumeration":
        count = int((np.abs(others) > NEGLIGIBLE * peak).sum(axis=1).max()) if others.size else 0
        if count > ENUMERATION_LIMIT:
            raise EyeError(f"{count} cursors besides the main are too many to enumerate without noise "
                           f"({ENUMERATION_LIMIT} at most): give a noise sigma")
        others = np.where(np.abs(others) > NEGLIGIBLE * peak, others, 0.0)

    # size the voltage grid to every outcome and its noise, a thousand steps across the outcomes
    outcomes = (np.abs(mains) + np.abs(others).sum(axis=1)).max()
    if voltage_step is None:
        voltage_step = outcomes / 1000 if noise_sigma == 0 else min(outcomes / 1000, noise_sigma / 3)
    voltage_step = _number(voltage_step, "voltage step", strict=True)
    extent = outcomes + NOISE_REACH * noise_sigma
    half = int(np.ceil(extent / voltage_step)) + 2
    if method == "spectral":
        half = fft.next_fast_len(half)
        if 2 * half > SPECTRAL_LIMIT:
            raise EyeError(f"the voltage grid would need {2 * half} points: the noise sigma is too small "
                           "against the ISI for the spectral method")
    voltages = np.arange(-half, half) * voltage_step

    # compute the error probabilities
    below, above = decision_probabilities(mains, others, noise_sigma, voltages, method)

    # average them over the sampling instant
    core = 2 * phases + 1
    below = sum(weight * below[reach + shift: reach + shift + core] for shift, weight in zip(shifts, weights))
    above = sum(weight * above[reach + shift: reach + shift + core] for shift, weight in zip(shifts, weights))
    offsets, mains = offsets[reach: reach + core], mains[reach: reach + core]

    # find the contours and the bathtub
    ones_contour = _lower_contour(below, voltages, error_rate)
    zeros_contour = _upper_contour(above, voltages, error_rate)
    opening = ones_contour - zeros_contour
    bathtub = 0.5 * (below[:, half] + above[:, half])

    # pick the best phase within half a UI of the peak
    central = np.flatnonzero(np.abs(offsets) <= unit_interval / 2 + phase_step / 4)
    best = int(central[np.argmax(opening[central])])

    # measure the open run around it at threshold 0
    width = 0.0
    if bathtub[best] <= error_rate:
        left = right = best
        while left > 0 and bathtub[left - 1] <= error_rate:
            left -= 1
        while right < core - 1 and bathtub[right + 1] <= error_rate:
            right += 1
        open_steps = right - left
        if left > 0:
            open_steps += _edge_share(bathtub[left], bathtub[left - 1], error_rate)
        if right < core - 1:
            open_steps += _edge_share(bathtub[right], bathtub[right + 1], error_rate)
        width = min(1.0, open_steps * phase_step / unit_interval)

    return Eye(height=float(opening[best]), width=width, best_phase=peak_time + float(offsets[best]),
               best_offset=float(offsets[best]), offsets=offsets, bathtub=bathtub, voltages=voltages,
               error_map=0.5 * (below + above), ones_contour=ones_contour, zeros_contour=zeros_contour,
               main=mains, error_rate=error_rate, noise_sigma=noise_sigma, random_jitter=random_jitter,
               deterministic_jitter=deterministic_jitter, unit_interval=unit_interval, method=method)


def _figure(title):
    if not isinstance(title, str) or not title.strip():
        raise EyeError("a plot needs a title that names the run that made it")
    figure = Figure(figsize=(7, 4.5), dpi=100)
    FigureCanvasAgg(figure)
    return figure, figure.add_subplot()


def plot_eye(eye, path, title):
    """Error-rate contours of a statistical eye over phase and threshold, as a 700 x 450 PNG."""
    figure, axes = _figure(title)

    # show every phase computed, one UI either side of the peak
    levels = np.abs(eye.voltages) <= 1.4 * np.abs(eye.main).max()
    rates = np.log10(np.clip(eye.error_map[:, levels], 1e-300, None))

    # draw the contours, the error rate's in black
    phase, volts = eye.offsets / eye.unit_interval, eye.voltages[levels] * 1e3
    filled = axes.contourf(phase, volts, rates.T, levels=np.arange(-16, 0.5, 1), extend="min", cmap="viridis")
    axes.contour(phase, volts, rates.T, levels=[np.log10(eye.error_rate)], colors="black", linewidths=1.5,
                 linestyles="solid")
    figure.colorbar(filled, ax=axes, label="log10 error rate")
    axes.set_xlabel("phase from pulse peak (UI)")
    axes.set_ylabel("threshold (mV)")
    axes.set_title(f"{title}\n{eye.figures()}\n{eye.assumptions()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    return path


def plot_bathtub(eye, path, title):
    """Error rate at threshold 0 against phase, as a 700 x 450 PNG."""
    figure, axes = _figure(title)
    axes.semilogy(eye.offsets / eye.unit_interval, np.clip(eye.bathtub, 1e-18, None), color="tab:blue")
    axes.axhline(eye.error_rate, color="black", linestyle="--", linewidth=1)
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("phase from pulse peak (UI)")
    axes.set_ylabel("error rate")
    axes.grid(True, which="major", alpha=0.4)
    axes.set_title(f"{title}\n{eye.figures()}\n{eye.assumptions()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    return path
