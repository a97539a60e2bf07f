"""The model's eye at the slicer input: the fitted channel through the front end at three alpha codes,
the codes that the adaptation can end on, and the statistical eye with the front end's noise."""
import numpy as np

from model import blocks, eye

# Jitter is assumed, because ngspice's devices are silent in transient and the bench clock is ideal:
# the bench transmitter's and clock source's random jitter, and their duty-cycle and pattern jitter
# as a dual-Dirac pair.
RANDOM_JITTER = 0.5e-12
DETERMINISTIC_JITTER = 5e-12
ERROR_RATE = 1e-12

FULL = 31


def reachable_codes():
    """The codes that the adaptation can end on: stages engaged in order, earlier ones at 31."""
    for code in blocks.CODES:
        yield (code, 0, 0)
    for code in blocks.CODES:
        yield (FULL, code, 0)
    for code in blocks.CODES:
        yield (FULL, FULL, code)


def held(frequency, values, f):
    """Interpolate a measured transfer on f: magnitude and unwrapped phase linear in frequency, held
    flat below the first point (the board's coupling corner lies far below it) and zero above the last."""
    magnitude = np.interp(f, frequency, np.abs(values), right=0.0)
    phase = np.interp(f, frequency, np.unwrap(np.angle(values)))
    return magnitude * np.exp(1j * phase)


def lane_transfer(fit, response, codes, delay=0.0):
    """Transmitter to slicer input: the fitted channel with `delay` put back, then the front end at
    three codes."""
    front = blocks.cascade(response, codes)

    def transfer(f):
        return fit(f) * np.exp(-2j * np.pi * f * delay) * held(response["frequency"], front, f)
    return transfer


def worst_case_opening(time, pulse):
    """Noise-free inner eye, 2 (h0 - sum |h_k|), at the best phase within half a UI of the peak."""
    peak = time[int(np.argmax(pulse))]
    phases = peak + np.linspace(-0.5, 0.5, 33) * eye.UNIT_INTERVAL
    openings = []
    for phase in phases:
        sample = eye.cursors(time, pulse, phase)
        openings.append(2 * (sample.main - np.abs(sample.pre).sum() - np.abs(sample.post).sum()))
    return max(openings)


def best_codes(fit, response):
    """The reachable codes that open the noise-free worst-case eye most."""
    scores = {}
    for codes in reachable_codes():
        time, pulse = eye.pulse_response(lane_transfer(fit, response, codes))
        scores[codes] = worst_case_opening(time, pulse)
    codes = max(scores, key=scores.get)
    return codes, scores[codes]


def model_eye(corner, fit, response, codes, label):
    """Statistical eye at the slicer input, with the front end's own noise at those codes."""
    noise = blocks.front_noise(corner, codes, label)
    time, pulse = eye.pulse_response(lane_transfer(fit, response, codes))
    result = eye.statistical_eye(time, pulse, noise, RANDOM_JITTER, DETERMINISTIC_JITTER, ERROR_RATE)
    return result, noise
