"""Known-answer tests of the statistical eye."""
import struct

import numpy as np
import pytest

from model.eye import (EyeError, cursors, decision_probabilities, isi_distribution, plot_bathtub, plot_eye,
                       pulse_response, statistical_eye, superpose, transmitter_pulse)

UI = 100e-12
Q12 = 7.0345                # Q at 1e-12, one-sided Gaussian tail
TIME = np.arange(-8 * UI, 8 * UI, UI / 64)


def triangle(time, centre=0.0):
    return np.clip(1 - np.abs(time - centre) / UI, 0, None)


def two_cursor_pulse(h0, h1, where):
    # h0 at the centre and h1 one UI before or after it, zero at every other UI
    return h0 * triangle(TIME) + h1 * triangle(TIME, where * UI)


def flat(f):
    return np.ones_like(f, dtype=complex)


# pulse response

def test_flat_transfer_gives_the_trapezoid():
    print("flat transfer: 0.8 V at the centre, one UI at half height, 30 ps from 20 to 80 %")
    time, pulse = pulse_response(flat)
    assert np.abs(pulse - transmitter_pulse(time)).max() < 1e-9
    assert np.interp(0.0, time, pulse) == pytest.approx(0.8, abs=1e-9)
    for side in (-1, 1):
        assert np.interp(side * UI / 2, time, pulse) == pytest.approx(0.4, abs=1e-9)
        assert np.interp(side * (UI / 2 - 15e-12), time, pulse) == pytest.approx(0.64, abs=1e-9)
        assert np.interp(side * (UI / 2 + 15e-12), time, pulse) == pytest.approx(0.16, abs=1e-9)


@pytest.mark.parametrize("delay", [250e-12, 237e-12])
def test_delay_moves_the_pulse_later(delay):
    print(f"a delay of {delay * 1e12:.0f} ps moves the pulse's half-height centre by as much")
    time, pulse = pulse_response(lambda f: np.exp(-2j * np.pi * f * delay))
    above = time[pulse > 0.4]
    assert (above[0] + above[-1]) / 2 == pytest.approx(delay, abs=1e-12)
    assert np.abs(pulse[time < delay - UI]).max() < 1e-3
    assert np.interp(delay, time, pulse) == pytest.approx(0.8, rel=1e-3)


def test_unsettled_response_is_refused():
    print("a coupling corner below 1/span, a delay that wraps round, a span too short for the tail")
    with pytest.raises(EyeError, match="coupling"):
        pulse_response(lambda f: (f > 0).astype(complex))
    with pytest.raises(EyeError, match="settled"):
        pulse_response(lambda f: np.exp(-2j * np.pi * f * 125 * UI))
    with pytest.raises(EyeError, match="settled"):
        pulse_response(lambda f: 1 / (1 + 2j * np.pi * f * 5 * UI), span=16 * UI)


def test_superpose_matches_a_hand_sum():
    print("bits 1 0 0 1 1 through a known pulse, summed by hand")
    step = UI / 4
    time = np.arange(-2, 6) * step
    pulse = np.array([0.0, 0.1, 0.5, 1.0, 0.6, 0.3, -0.2, 0.05])
    bits = [1, 0, 0, 1, 1]
    expected = np.zeros(pulse.size + 4 * (len(bits) - 1))
    for k, bit in enumerate(bits):
        expected[4 * k: 4 * k + pulse.size] += (1 if bit else -1) * pulse
    out_time, waveform = superpose(time, pulse, bits, UI)
    assert waveform == pytest.approx(expected, abs=1e-12)
    assert out_time[0] == time[0] and out_time[1] - out_time[0] == pytest.approx(step)


def test_superposed_trapezoids_make_the_transmitter_levels():
    print("through a flat transfer, bit centres sit at +-0.8 V")
    time, pulse = pulse_response(flat)
    bits = np.array([1, 1, 0, 1, 0, 0, 0, 1])
    out_time, waveform = superpose(time, pulse, bits, UI)
    centres = np.interp(np.arange(bits.size) * UI, out_time, waveform)
    assert centres == pytest.approx(0.8 * (2 * bits - 1), abs=1e-9)


# cursors and ISI

def test_cursors_pick_pre_and_post():
    pulse = 0.2 * triangle(TIME) + 0.05 * triangle(TIME, UI) - 0.03 * triangle(TIME, -2 * UI)
    found = cursors(TIME, pulse, 0.0, UI)
    assert found.main == pytest.approx(0.2)
    assert found.post[0] == pytest.approx(0.05) and found.post[1] == pytest.approx(0.0, abs=1e-12)
    assert found.pre[0] == pytest.approx(0.0, abs=1e-12) and found.pre[1] == pytest.approx(-0.03)


def centre_opening(eye):
    # A negative postcursor can be cancelled by sampling early, so the best phase moves; the known
    # answer holds at the pulse's peak.
    centre = int(np.argmin(np.abs(eye.offsets)))
    return eye.ones_contour[centre] - eye.zeros_contour[centre]


@pytest.mark.parametrize("h1", [0.03, -0.03])
@pytest.mark.parametrize("where", [-1, 1])
def test_two_cursors_inner_and_outer(h1, where):
    print(f"h0 0.1, h1 {h1} {'before' if where < 0 else 'after'}: inner 2(h0-|h1|), outer 2(h0+|h1|)")
    h0 = 0.1
    found = cursors(TIME, two_cursor_pulse(h0, h1, where), 0.0, UI)
    values, probabilities = isi_distribution(np.concatenate((found.pre, found.post)))
    assert 2 * (found.main + values.min()) == pytest.approx(2 * (h0 - abs(h1)), abs=1e-9)
    assert 2 * (found.main + values.max()) == pytest.approx(2 * (h0 + abs(h1)), abs=1e-9)
    assert probabilities.sum() == pytest.approx(1.0)
    eye = statistical_eye(TIME, two_cursor_pulse(h0, h1, where), 0.0, 0.0, 0.0, unit_interval=UI)
    assert centre_opening(eye) == pytest.approx(2 * (h0 - abs(h1)), rel=0.01)
    assert eye.height >= centre_opening(eye)


@pytest.mark.parametrize("pre, post", [(0.02, -0.01), (-0.01, 0.02)])
def test_unequal_cursors_in_both_orders(pre, post):
    print(f"precursor {pre}, postcursor {post}: inner eye 2(h0-|pre|-|post|)")
    h0 = 0.1
    pulse = h0 * triangle(TIME) + pre * triangle(TIME, -UI) + post * triangle(TIME, UI)
    eye = statistical_eye(TIME, pulse, 0.0, 0.0, 0.0, unit_interval=UI)
    assert centre_opening(eye) == pytest.approx(2 * (h0 - abs(pre) - abs(post)), rel=0.01)
    values, _ = isi_distribution([pre, post])
    assert values == pytest.approx(sorted([pre + post, pre - post, post - pre, -pre - post]))


# noise

def test_single_cursor_height_with_and_without_noise():
    print("h0 100 mV alone: 2(h0 - Q sigma) at sigma 4 mV, 2 h0 without noise")
    h0, sigma = 0.1, 4e-3
    noisy = statistical_eye(TIME, h0 * triangle(TIME), sigma, 0.0, 0.0, unit_interval=UI)
    assert noisy.height == pytest.approx(2 * (h0 - Q12 * sigma), rel=0.01)
    assert noisy.method == "spectral"
    clean = statistical_eye(TIME, h0 * triangle(TIME), 0.0, 0.0, 0.0, unit_interval=UI)
    assert clean.height == pytest.approx(2 * h0, rel=0.01)
    assert clean.method == "enumeration"


def test_bathtub_floor_is_the_gaussian_tail():
    print("h0 100 mV alone with 20 mV of noise: error rate Q(5) = 2.867e-7 at the centre, threshold 0")
    eye = statistical_eye(TIME, 0.1 * triangle(TIME), 0.02, 0.0, 0.0, unit_interval=UI)
    assert eye.bathtub[np.argmin(np.abs(eye.offsets))] == pytest.approx(2.8665e-7, rel=0.02)


def test_spectral_method_matches_enumeration():
    print("ten unequal cursors and 3 mV of noise: both methods give the same tails")
    rng = np.random.default_rng(7)
    others = rng.uniform(-0.012, 0.012, size=(2, 10))
    mains = np.array([0.1, 0.08])
    voltages = np.arange(-1500, 1500) * 2e-4
    spectral = decision_probabilities(mains, others, 3e-3, voltages, "spectral")
    enumerated = decision_probabilities(mains, others, 3e-3, voltages, "enumeration")
    for fast, exact in zip(spectral, enumerated):
        resolved = exact > 1e-14
        assert np.abs(np.log(fast[resolved] / exact[resolved])).max() < 0.02
        assert np.abs(fast - exact).max() < 1e-5


# jitter

def edge_pulse(h0=0.1, edge=20e-12):
    # a trapezoid with steep ramps: its eye closes at the crossings like a step
    time = np.arange(-8 * UI, 8 * UI, UI / 200)
    return time, transmitter_pulse(time, UI, edge, h0)


@pytest.mark.parametrize("jitter", [10e-12, 20e-12])
def test_dual_dirac_narrows_width_by_dj(jitter):
    print(f"DJ {jitter * 1e12:.0f} ps on a linear-ramp eye narrows it by DJ/UI")
    pulse = 0.1 * triangle(TIME)
    base = statistical_eye(TIME, pulse, 2e-3, 0.0, 0.0, unit_interval=UI, phases=100)
    jittered = statistical_eye(TIME, pulse, 2e-3, 0.0, jitter, unit_interval=UI, phases=100)
    assert base.width - jittered.width == pytest.approx(jitter / UI, abs=0.01)


def test_random_jitter_narrows_width_by_two_q_rj():
    print("RJ 2 ps rms on steep crossings narrows the eye by about 2 Q RJ")
    time, pulse = edge_pulse()
    base = statistical_eye(time, pulse, 1e-4, 0.0, 0.0, unit_interval=UI, phases=200)
    jittered = statistical_eye(time, pulse, 1e-4, 2e-12, 0.0, unit_interval=UI, phases=200)
    assert base.width == pytest.approx(1.0, abs=0.01)
    assert jittered.width == pytest.approx(1 - 2 * Q12 * 2e-12 / UI, abs=0.01)
    assert base.width - jittered.width == pytest.approx(2 * Q12 * 2e-12 / UI, rel=0.05)


def test_bathtub_walls_face_the_right_way():
    print("the bathtub is open at the best phase and closed a UI away")
    eye = statistical_eye(TIME, 0.1 * triangle(TIME), 2e-3, 1e-12, 5e-12, unit_interval=UI)
    best = int(np.argmin(np.abs(eye.offsets - eye.best_offset)))
    assert eye.bathtub[best] < 1e-12
    assert eye.bathtub[0] > 0.1 and eye.bathtub[-1] > 0.1
    assert eye.ones_contour[best] > 0 > eye.zeros_contour[best]
    assert eye.height == pytest.approx(eye.ones_contour[best] - eye.zeros_contour[best])


# plots

def png_size(path):
    header = path.read_bytes()[:24]
    return struct.unpack(">II", header[16:24])


def test_plots_are_small_pngs(tmp_path):
    eye = statistical_eye(TIME, 0.1 * triangle(TIME), 2e-3, 1e-12, 5e-12, unit_interval=UI)
    for plot, name in ((plot_eye, "eye.png"), (plot_bathtub, "bathtub.png")):
        path = plot(eye, tmp_path / name, "triangle pulse, test")
        assert png_size(path) == (700, 450)
        assert path.stat().st_size < 100_000


# garbled input

PULSE = 0.1 * triangle(TIME)
LONG = np.arange(-30 * UI, 30 * UI, UI / 64)
GARBLED = {
    "NaN in pulse": lambda: statistical_eye(TIME, np.where(np.arange(TIME.size) == 500, np.nan, PULSE), 1e-3, 0, 0),
    "empty pulse": lambda: statistical_eye([], [], 1e-3, 0, 0),
    "time falling": lambda: statistical_eye(TIME[::-1], PULSE, 1e-3, 0, 0),
    "negative noise": lambda: statistical_eye(TIME, PULSE, -1e-3, 0, 0),
    "negative RJ": lambda: statistical_eye(TIME, PULSE, 1e-3, -1e-12, 0),
    "negative DJ": lambda: statistical_eye(TIME, PULSE, 1e-3, 0, -1e-12),
    "rate 0": lambda: statistical_eye(TIME, PULSE, 1e-3, 0, 0, error_rate=0),
    "rate 0.5": lambda: statistical_eye(TIME, PULSE, 1e-3, 0, 0, error_rate=0.5),
    "rate 1.5": lambda: statistical_eye(TIME, PULSE, 1e-3, 0, 0, error_rate=1.5),
    "noise in mV": lambda: statistical_eye(TIME, PULSE, 5.0, 0, 0),
    "RJ in ps": lambda: statistical_eye(TIME, PULSE, 1e-3, 2.0, 0),
    "inverted pulse": lambda: statistical_eye(TIME, -PULSE, 1e-3, 0, 0),
    "unknown method": lambda: statistical_eye(TIME, PULSE, 1e-3, 0, 0, method="guess"),
    "many cursors, no noise": lambda: statistical_eye(LONG, 0.1 * triangle(LONG) + 1e-3 * np.sin(LONG / UI), 0.0, 0, 0),
    "phase outside": lambda: cursors(TIME, PULSE, 1.0),
    "lengths differ": lambda: cursors(TIME, PULSE[:-1], 0.0),
    "bit of 2": lambda: superpose(TIME, PULSE, [1, 0, 2]),
    "no bits": lambda: superpose(TIME, PULSE, []),
    "UI off the grid": lambda: superpose(TIME, PULSE, [1, 0], unit_interval=UI * 1.01),
    "transfer shape": lambda: pulse_response(lambda f: np.ones(3)),
    "transfer NaN": lambda: pulse_response(lambda f: np.full_like(f, np.nan)),
    "edge over UI": lambda: pulse_response(flat, edge=2 * UI),
    "oversample fraction": lambda: pulse_response(flat, oversample=2.5),
    "transfer not callable": lambda: pulse_response("flat"),
    "NaN cursor": lambda: isi_distribution([0.1, np.nan]),
    "coarse spectral grid": lambda: decision_probabilities([0.1], [[0.01]], 1e-3, np.arange(-10, 10) * 1e-3,
                                                           "spectral"),
    "cursor rows differ": lambda: decision_probabilities([0.1, 0.1], [[0.01]], 1e-3, np.arange(-500, 500) * 1e-4),
    "grid too small": lambda: decision_probabilities([0.1], [[0.01]], 0.0, np.arange(-10, 10) * 1e-3),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_raises(case):
    with pytest.raises(EyeError):
        GARBLED[case]()


def test_plot_needs_a_title(tmp_path):
    eye = statistical_eye(TIME, 0.1 * triangle(TIME), 2e-3, 0, 0, unit_interval=UI)
    with pytest.raises(EyeError):
        plot_eye(eye, tmp_path / "eye.png", "")


def test_best_phase_lies_within_half_a_ui_of_the_peak():
    print("a 0.5 V spike at the peak on a 0.4 V triangle 80 ps later: the eye at the spike is 0.52 V, "
          "while 0.8 UI later, outside the search, 0.79 V would open")
    step = UI / 64
    time = np.arange(-512, 1024) * step
    pulse = 0.5 * np.clip(1 - np.abs(time) / 20e-12, 0, None) + 0.4 * np.clip(1 - np.abs(time - 80e-12) / 100e-12, 0, None)
    result = statistical_eye(time, pulse, 0.0, 0.0, 0.0)
    assert abs(result.best_offset) <= UI / 2
    assert result.height == pytest.approx(0.52, abs=0.005)
