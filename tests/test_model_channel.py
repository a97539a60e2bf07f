"""Known-answer tests of the channel fits."""
import numpy as np
import pytest

from model import channel as model
from model.channel import ChannelFitError

GRID = np.geomspace(10e6, 20e9, 300)

# two real poles, one complex pair, rad/s
REAL_POLES = -2 * np.pi * np.array([0.3e9, 3e9])
REAL_RESIDUES = 2 * np.pi * np.array([0.1e9, 0.8e9])
PAIR_POLE = 2 * np.pi * (-1e9 + 5e9j)
PAIR_RESIDUE = 2 * np.pi * (0.2e9 - 0.1e9j)
CONSTANT = 0.05


def known_rational(f):
    s = 2j * np.pi * f
    pair = PAIR_RESIDUE / (s - PAIR_POLE) + np.conj(PAIR_RESIDUE) / (s - np.conj(PAIR_POLE))
    return CONSTANT + np.sum(REAL_RESIDUES / (s[:, None] - REAL_POLES), axis=1) + pair


@pytest.fixture(scope="module")
def fits():
    return {name: model.fit_channel(name) for name in model.CHANNELS}


def test_known_rational_is_recovered():
    fit = model.vector_fit(GRID, known_rational(GRID), real_poles=2, complex_poles=1)
    print(f"known rational: poles {np.sort_complex(fit.poles) / (2 * np.pi * 1e9)} GHz")
    wanted = np.sort_complex(np.concatenate([REAL_POLES, [PAIR_POLE]]))
    assert fit.order == 4
    assert np.allclose(np.sort_complex(fit.poles), wanted, rtol=1e-6)
    assert fit.constant == pytest.approx(CONSTANT, abs=1e-6)
    wide = np.concatenate([[0.0], np.geomspace(1e6, 100e9, 500)])
    assert np.abs(fit(wide) - known_rational(wide)).max() < 1e-6
    assert fit(np.array([0.0]))[0] == pytest.approx(CONSTANT - np.sum(REAL_RESIDUES / REAL_POLES)
                                                    - 2 * np.real(PAIR_RESIDUE / PAIR_POLE), abs=1e-6)


def test_scaled_channels_follow_the_long_one():
    long = model.CHANNELS["long"]
    for name, loss in (("short", 4), ("long", 16), ("20db", 20), ("30db", 30)):
        channel = model.CHANNELS[name]
        assert model.target_loss_db(channel, np.array([5e9]))[0] == pytest.approx(loss, abs=0.05)
    assert model.CHANNELS["30db"]["skin"] == pytest.approx(long["skin"] * 30 / 16)
    assert model.CHANNELS["20db"]["ladder_delay"] == pytest.approx(long["ladder_delay"] * 20 / 16)


@pytest.mark.parametrize("name, loss", [("short", 4), ("long", 16), ("20db", 20), ("30db", 30)])
def test_loss_at_5ghz(fits, name, loss):
    print(f"{name}: loss at 5 GHz {model.loss_db(fits[name]):.3f} dB")
    assert model.loss_db(fits[name]) == pytest.approx(loss, abs=0.1)


def test_fit_error_within_limit(fits):
    errors = {name: model.channel_error_db(model.CHANNELS[name], fits[name]) for name in model.CHANNELS}
    print(f"fit errors {errors}")
    assert model.fit_error_db(errors) < 0.25
    assert max(errors.values()) < 0.25


def test_fit_error_picks_the_worst_in_both_orders():
    assert model.fit_error_db({"short": 0.1, "long": 0.2, "20db": 9, "30db": 9}) == 0.2
    assert model.fit_error_db({"short": 0.2, "long": 0.1, "20db": 9, "30db": 9}) == 0.2
    with pytest.raises(KeyError):
        model.fit_error_db({"short": 0.1})


def test_channel_error_of_known_offsets():
    channel = model.CHANNELS["long"]

    def response(high, low):
        return lambda f: model.ladder.target_response(f, channel["skin"], channel["dielectric"]) * np.where(
            f < 1e9, 10 ** (high / 20), 10 ** (low / 20))

    assert model.channel_error_db(channel, response(0.1, -0.3)) == pytest.approx(0.3)
    assert model.channel_error_db(channel, response(-0.3, 0.1)) == pytest.approx(0.3)
    assert model.channel_error_db(channel, response(20 * np.log10(2), 0)) == pytest.approx(6.02, abs=0.01)


def test_response_at_dc_and_delay(fits):
    for name, delay in (("short", 40e-12), ("long", 100e-12)):
        at_dc = fits[name](np.array([0.0, 1e6]))
        assert fits[name].delay == pytest.approx(delay)
        assert at_dc[0].imag == pytest.approx(0, abs=1e-12)
        assert abs(at_dc[0]) == pytest.approx(1, abs=0.03)
        assert abs(at_dc[1]) == pytest.approx(abs(at_dc[0]), abs=0.01)

    # Compare with the short ladder line, its 40 ps taken out by hand
    f = np.array([1e9, 5e9])
    channel = model.CHANNELS["short"]
    weights = model.ladder.design(channel)
    line = model.ladder.s21(model.ladder.line_abcd(f, weights, channel["sections"], channel["ladder_delay"]))
    assert np.abs(fits["short"](f) - line * np.exp(2j * np.pi * f * 40e-12)).max() < 0.005


@pytest.mark.parametrize("fault", ["nan sample", "empty", "not increasing", "mismatched", "negative"])
def test_garbled_input_raises(fault):
    f, samples = GRID.copy(), known_rational(GRID)
    if fault == "nan sample":
        samples[10] = np.nan
    elif fault == "empty":
        f, samples = np.array([]), np.array([])
    elif fault == "not increasing":
        f[[20, 21]] = f[[21, 20]]
    elif fault == "mismatched":
        samples = samples[:-1]
    elif fault == "negative":
        f = f - f[5]
    with pytest.raises(ChannelFitError):
        model.vector_fit(f, samples, real_poles=2, complex_poles=1)


def test_response_at_garbled_frequencies_raises(fits):
    with pytest.raises(ChannelFitError):
        fits["short"](np.array([0.0, np.nan]))


def test_fit_that_does_not_converge_raises(monkeypatch):
    monkeypatch.setattr(model, "MAX_ITERATIONS", 1)
    with pytest.raises(ChannelFitError):
        model.fit_channel("long")
