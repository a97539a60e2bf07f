"""Known-answer tests of the lane measurements."""
import numpy as np
import pytest

from model.measure import (MeasurementError, align_stream, compare_streams, eye_opening, find_latency, window_eye,
                           prbs7, sample_waveform, window_stats)


def nrz(bits, unit_interval, high, low, points=20):
    time = np.arange(bits.size * points) * unit_interval / points
    value = np.where(bits[np.minimum((time / unit_interval).astype(int), bits.size - 1)] == 1, high, low)
    return time, value.astype(float)


def split(bits, streams, skip):
    return [bits[skip + index::streams] for index in range(streams)]


def test_prbs7_period_and_balance():
    print("PRBS7: period 127, 64 ones")
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    assert not np.array_equal(prbs7(127, seed=1), prbs7(127, seed=2))


def test_prbs7_refuses_zero_seed():
    with pytest.raises(MeasurementError):
        prbs7(10, seed=0)


def test_clean_streams_have_no_errors():
    print("eight clean streams, skip 13")
    sent = prbs7(600)
    streams = [stream[:60] for stream in split(sent, 8, 13)]
    result = compare_streams(streams, sent, range(0, 40))
    assert result["errors"] == 0
    assert result["bits"] == 480
    assert result["interleaved"]
    assert result["lags"][0] == 13


def test_each_flipped_bit_counts_once():
    sent = prbs7(600)
    streams = [stream[:60].copy() for stream in split(sent, 8, 5)]
    streams[2][10] ^= 1
    streams[7][0] ^= 1
    streams[7][59] ^= 1
    assert compare_streams(streams, sent, range(0, 40))["errors"] == 3


def test_swapped_streams_fail_interleave():
    print("two streams that carry the same phase cannot both be right")
    sent = prbs7(600)
    streams = [stream[:60] for stream in split(sent, 8, 3)]
    streams[4] = streams[3]
    result = compare_streams(streams, sent, range(0, 40))
    assert not result["interleaved"]
    assert result["errors"] == result["bits"]


def test_streams_in_a_stated_order_pass_and_a_wrong_order_fails():
    print("streams placed in the order 4 0 6 2 5 1 7 3 pass with that order and fail with their natural one")
    order = (4, 0, 6, 2, 5, 1, 7, 3)
    sent = prbs7(600)
    placed = [stream[:60] for stream in split(sent, 8, 9)]
    streams = [None] * 8
    for position, stream in enumerate(order):
        streams[stream] = placed[position]
    result = compare_streams(streams, sent, range(0, 40), order)
    assert result["interleaved"] and result["errors"] == 0 and result["bits"] == 480
    assert [result["lags"][stream] for stream in order] == list(range(9, 17))
    wrong = compare_streams(streams, sent, range(0, 40))
    assert not wrong["interleaved"] and wrong["errors"] == 480
    with pytest.raises(MeasurementError):
        compare_streams(streams, sent, range(0, 40), (0, 1, 2, 3, 4, 5, 6, 6))


def test_inverted_stream_is_all_wrong():
    sent = prbs7(600)
    streams = [stream[:60] for stream in split(sent, 8, 3)]
    lag, errors, compared = align_stream(1 - streams[0], sent, 8, [3])
    assert errors == compared == 60


def test_garbled_stream_fails():
    sent = prbs7(300)
    with pytest.raises(MeasurementError):
        align_stream(np.array([0, 1, 2, 1]), sent, 8, range(8))
    with pytest.raises(MeasurementError):
        align_stream(np.array([]), sent, 8, range(8))
    with pytest.raises(MeasurementError):
        compare_streams([], sent, range(8))


def test_eye_of_clean_nrz():
    print("clean NRZ: 0.3 V height, full width")
    bits = prbs7(127)
    unit = 100e-12
    time, value = nrz(bits, unit, 0.15, -0.15)
    eye = eye_opening(time, value, bits[1:-1], 1.5 * unit, unit)
    assert eye["height"] == pytest.approx(0.3)
    assert eye["width"] > 0.9


def test_eye_height_halves_with_amplitude():
    bits = prbs7(127)
    unit = 100e-12
    time, value = nrz(bits, unit, 0.15, -0.15)
    full = eye_opening(time, value, bits[1:-1], 1.5 * unit, unit)["height"]
    half = eye_opening(time, value / 2, bits[1:-1], 1.5 * unit, unit)["height"]
    assert half == pytest.approx(full / 2)


def skewed_nrz(bits, unit, skew, rising=True):
    time = np.arange(0, bits.size * unit, 1e-12)
    index = np.minimum((time / unit).astype(int), bits.size - 1)
    previous = bits[np.maximum(index - 1, 0)]
    late = (bits[index] == 1) & (previous == 0) if rising else (bits[index] == 0) & (previous == 1)
    level = np.where(late & (time - index * unit < skew * unit), previous, bits[index])
    return time, 2.0 * level - 1.0


@pytest.mark.parametrize("rising", [True, False])
def test_eye_width_with_skewed_edges(rising):
    print("edges of one direction 0.25 UI late leave a 0.75 UI eye centred 0.125 UI late")
    bits = prbs7(127)
    unit = 100e-12
    time, value = skewed_nrz(bits, unit, 0.25, rising)
    eye = eye_opening(time, value, bits[2:-2], 2.5 * unit, unit, steps=200)
    assert eye["width"] == pytest.approx(0.75, abs=0.01)
    assert eye["height"] == pytest.approx(2.0)
    assert eye["middle_offset"] == pytest.approx(0.125 * unit, abs=0.01 * unit)


def test_inverted_eye_is_closed():
    bits = prbs7(127)
    unit = 100e-12
    time, value = nrz(bits, unit, 0.15, -0.15)
    eye = eye_opening(time, -value, bits[1:-1], 1.5 * unit, unit)
    assert eye["height"] < 0
    assert eye["width"] == 0


def test_eye_needs_both_levels():
    unit = 100e-12
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        eye_opening(time, np.ones_like(time), np.ones(5, dtype=int), 1.5 * unit, unit)


def test_sampling_outside_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        sample_waveform(time, time, [2e-9])
    with pytest.raises(MeasurementError):
        sample_waveform(time[:1], time[:1], [0])
    with pytest.raises(MeasurementError):
        sample_waveform(time[::-1], time, [0.5e-9])


def test_latency_found_and_sign_kept():
    print("a 230 ps delay is found; an inverted copy does not match it")
    bits = prbs7(127)
    unit = 100e-12
    time, value = nrz(bits, unit, 1.0, -1.0)
    delayed = np.interp(time - 230e-12, time, value)
    search = np.arange(0, 500e-12, 10e-12)
    delay, score = find_latency(time, delayed, bits[:100], 0.5 * unit, unit, search)
    assert delay == pytest.approx(230e-12, abs=15e-12)
    assert score > 0
    with pytest.raises(MeasurementError):
        find_latency(time, -delayed, bits[:100], 0.5 * unit, unit, [delay])


@pytest.mark.parametrize("delay", [230e-12, 470e-12])
def test_window_eye_middle_follows_the_delay(delay):
    print("NRZ sent from 0 and delayed: the eye's middle lies half a UI after the delay")
    bits = prbs7(300)
    unit = 100e-12
    time, value = nrz(bits, unit, 0.2, -0.2)
    delayed = np.interp(time - delay, time, value)
    eye = window_eye(time, delayed, bits, 0.0, 10 * unit, time[-1], unit, np.arange(0, 1e-9, 10e-12))
    assert eye["height"] == pytest.approx(0.4)
    assert eye["middle"] == pytest.approx(delay + unit / 2, abs=3e-12)
    assert window_eye(time, -delayed, bits, 0.0, 10 * unit, time[-1], unit, np.arange(0, 1e-9, 10e-12))["height"] < 0
    with pytest.raises(MeasurementError):
        window_eye(time, delayed, bits[:0], 0.0, 10 * unit, time[-1], unit, np.arange(0, 1e-9, 10e-12))


def test_window_mean():
    time = np.linspace(0, 10, 1001)
    assert window_stats(time, 2 * time, 0, 10) == pytest.approx(10)
    assert window_stats(time, 2 * time, 5, 10) == pytest.approx(15)
    with pytest.raises(MeasurementError):
        window_stats(time, time, 20, 30)
