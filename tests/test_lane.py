"""Known-answer tests of the lane bench's stimulus and word reading."""
import numpy as np
import pytest

from model import lane
from model.lane import (EDGE_FULL, GEARBOX_ORDER, STREAMS, UNIT_INTERVAL, WORD_BITS, crossings, pwl_pattern, read_words,
                        streams_from_words)
from model.measure import MeasurementError, compare_streams, prbs7


def test_pattern_levels_and_edges():
    print("edges of 50 ps from 0 to 100 %, so 30 ps from 20 to 80 %")
    points = np.array(pwl_pattern([1, 0, 0, 1], 1e-9, 0.4))
    time, volts = points[:, 0], points[:, 1]
    assert np.all(np.diff(time) >= 0)
    assert volts.max() == pytest.approx(0.4) and volts.min() == pytest.approx(-0.4)
    level = np.interp(1e-9 + 0.5 * UNIT_INTERVAL, time, volts)
    assert level == pytest.approx(0.4)
    assert np.interp(1e-9 + 1.5 * UNIT_INTERVAL, time, volts) == pytest.approx(-0.4)
    edge = crossings(time, volts, 0.0, rising=False)
    assert edge[0] == pytest.approx(1e-9 + UNIT_INTERVAL, abs=1e-13)
    low, high = crossings(time, volts, -0.24, rising=False), crossings(time, volts, 0.24, rising=False)
    assert (low[0] - high[0]) == pytest.approx(0.6 * EDGE_FULL, rel=1e-6)


def test_crossings_direction():
    time = np.linspace(0, 4, 401)
    value = -np.cos(2 * np.pi * time / 2)
    rising = crossings(time, value, 0.0)
    falling = crossings(time, value, 0.0, rising=False)
    assert rising == pytest.approx([0.5, 2.5], abs=1e-3)
    assert falling == pytest.approx([1.5, 3.5], abs=1e-3)


def synthetic_outputs(bits, period, vdd, delay):
    """32 outputs that change `delay` after each clk_par rising edge, bit order as the deserialisers give."""
    step = 10e-12
    words = len(bits) // (STREAMS * WORD_BITS)
    time = np.arange(0, words * period, step)
    vectors = {"time": time, "v(clk_par)": vdd * ((time % period) < period / 2)}
    index = np.clip(((time - delay) // period).astype(int), 0, words - 1)
    for place, stream in enumerate(GEARBOX_ORDER):
        for slot in range(WORD_BITS):
            # the stream at place p in the gearbox's order holds bits p, p + 8, ...; slot 0 is the oldest
            position = index * STREAMS * WORD_BITS + slot * STREAMS + place
            vectors[f"v(w{WORD_BITS * stream + slot})"] = vdd * bits[position]
    return vectors


def test_words_read_back_without_errors():
    print("synthetic outputs changing 0.4 ns after clk_par read back with no error")
    bits = prbs7(32 * 12)
    vectors = synthetic_outputs(bits, 3.2e-9, 1.2, 0.4e-9)
    words, instants = read_words(vectors, 1.2, 0.0)
    assert words.shape[1] == 32 and len(words) >= 10
    result = compare_streams(streams_from_words(words), bits, range(0, 64), GEARBOX_ORDER)
    assert result["interleaved"]
    assert result["errors"] == 0


def test_two_swapped_deserialisers_fail_the_gearbox_order():
    print("deserialisers 2 and 6 swapped: every lag still differs modulo 8, but the order is broken")
    bits = prbs7(32 * 12)
    vectors = synthetic_outputs(bits, 3.2e-9, 1.2, 0.4e-9)
    for slot in range(WORD_BITS):
        a, b = f"v(w{WORD_BITS * 2 + slot})", f"v(w{WORD_BITS * 6 + slot})"
        vectors[a], vectors[b] = vectors[b], vectors[a]
    words, _ = read_words(vectors, 1.2, 0.0)
    streams = streams_from_words(words)
    result = compare_streams(streams, bits, range(0, 64), GEARBOX_ORDER)
    assert not result["interleaved"]
    assert result["errors"] == result["bits"] > 0
    lags = result["lags"]
    assert sorted(lag % STREAMS for lag in lags) == list(range(STREAMS))


def test_sampling_avoids_the_change():
    bits = prbs7(32 * 12)
    for delay in (0.2e-9, 1.9e-9):
        vectors = synthetic_outputs(bits, 3.2e-9, 1.2, delay)
        _, instants = read_words(vectors, 1.2, 0.0)
        phase = (instants - delay) % 3.2e-9
        assert np.all(np.abs(phase - 1.6e-9) < 0.2e-9)


def test_missing_word_clock_fails():
    vectors = {"time": np.linspace(0, 1e-8, 100), "v(clk_par)": np.zeros(100)}
    with pytest.raises(MeasurementError):
        read_words(vectors, 1.2, 0.0)


def test_clock_placement_from_the_predicted_middle():
    print("an eye middle at 5.126 ns, a 10 ps source crossing and a 6 ps buffer put the clock at 107 ps")
    predicted = {"centre": 5.126e-9, "source_crossing": 10e-12, "clock_delay": 6e-12}
    assert lane.clock_placement(predicted) == pytest.approx(107e-12, abs=1e-15)
    later = dict(predicted, clock_delay=16e-12)
    assert lane.clock_placement(later) == pytest.approx(97e-12, abs=1e-15)
    wrapped = dict(predicted, centre=5.020e-9)
    assert lane.clock_placement(wrapped) == pytest.approx(1e-12, abs=1e-15)


def lagged_words(first_lag, swap=None):
    """Words whose first stream in the gearbox's order sits at `first_lag` in PRBS7, as the deserialisers
    give them (slot 0 the oldest), with two deserialisers' outputs swapped."""
    bits = prbs7(32 * 18)
    words = np.zeros((12, 32), dtype=np.uint8)
    for place, stream in enumerate(GEARBOX_ORDER):
        for slot in range(WORD_BITS):
            words[:, WORD_BITS * stream + slot] = bits[first_lag + np.arange(12) * 32 + slot * STREAMS + place]
    if swap:
        a, b = (slice(WORD_BITS * stream, WORD_BITS * (stream + 1)) for stream in swap)
        words[:, a], words[:, b] = words[:, b].copy(), words[:, a].copy()
    return words, bits


def test_a_clean_lane_at_first_lag_122_passes():
    print("first stream at lag 122: the later ones sit at 123 to 126, then 0, 1 and 2, modulo 127")
    words, bits = lagged_words(122)
    result = lane.compare_words(words, bits)
    assert [result["lags"][stream] for stream in GEARBOX_ORDER] == [122, 123, 124, 125, 126, 0, 1, 2]
    assert result["interleaved"] and result["errors"] == 0 and result["bits"] > 300


@pytest.mark.parametrize("swap", [(2, 6), (4, 0), (1, 5)])
def test_swapped_streams_at_first_lag_122_still_fail(swap):
    print(f"deserialisers {swap} swapped with the first stream at lag 122: every bit counts as wrong")
    words, bits = lagged_words(122, swap)
    result = lane.compare_words(words, bits)
    assert not result["interleaved"]
    assert result["errors"] == result["bits"] > 0


def test_a_plain_lag_test_fails_the_clean_lane_at_122():
    print("without the period, a clean lane at lag 122 reads every bit wrong")
    words, bits = lagged_words(122)
    plain = compare_streams(streams_from_words(words), bits, range(0, len(bits) - 32), GEARBOX_ORDER)
    assert not plain["interleaved"] and plain["errors"] == plain["bits"]
    with pytest.raises(MeasurementError):
        compare_streams(streams_from_words(words), bits, range(0, 8), GEARBOX_ORDER, period=4)
