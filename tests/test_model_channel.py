"""Known-answer tests of the channel fits."""
import numpy as np
import pytest

from model import eye, eyes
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
        assert abs(at_dc[1]) == pytest.approx(abs(at_dc[0]), abs=0.01)

    # Compare with the short ladder line, its 40 ps taken out by hand
    f = np.array([1e9, 5e9])
    channel = model.CHANNELS["short"]
    weights = model.ladder.design(channel)
    line = model.ladder.s21(model.ladder.line_abcd(f, weights, channel["sections"], channel["ladder_delay"]))
    assert np.abs(fits["short"](f) - line * np.exp(2j * np.pi * f * 40e-12)).max() < 0.005


@pytest.mark.parametrize("name", list(model.CHANNELS))
def test_dc_gain_is_the_ladders_and_no_constant_term(fits, name):
    print("the ladder passes DC unattenuated; the fit must too, and fall with frequency")
    channel = model.CHANNELS[name]
    assert model.ladder_dc_gain(channel) == pytest.approx(1.0, abs=1e-12)
    assert abs(fits[name](np.array([0.0]))[0] - model.ladder_dc_gain(channel)) < 0.002
    assert fits[name].constant == 0 and fits[name].proportional == 0
    # a strictly proper fit falls as 1/f at least: far above the band it passes next to nothing
    far = np.abs(fits[name](np.array([1e14, 1e15])))
    assert far[1] < 1e-3 and far[1] < far[0] / 5


def test_error_to_40_ghz(fits):
    print("short and long fits against their ladders, 10 MHz to 40 GHz, delay taken out")
    wide = {name: model.wide_error_db(model.CHANNELS[name], fits[name]) for name in ("short", "long")}
    residual = {name: model.residual_db(model.CHANNELS[name], fits[name]) for name in ("short", "long")}
    print(f"worst error to 40 GHz {wide} dB; largest residual against the DC gain {residual} dB")
    # The short ladder is 27 dB down at 40 GHz, and the fit follows it within 1.5 dB. The long ladder is
    # 81 dB down there, where the fit's error in dB grows to about 27 dB, but its residual stays 54 dB
    # under the DC gain; under 40 dB for both.
    assert wide["short"] < 1.5
    assert wide["long"] < 30
    assert max(residual.values()) < -40
    figures = model.wide_figures(fits)
    assert figures["fit_error_40ghz_db"] == pytest.approx(max(wide.values()))
    assert figures["fit_residual_40ghz_db"] == pytest.approx(max(residual.values()))
    assert figures["fit_dc_gain_error"] < 0.002


def test_wide_error_and_residual_of_known_offsets():
    channel = model.CHANNELS["short"]

    def response(offset_db, high):
        return lambda f: model.ladder_s21(channel, f) * np.where(f > high, 10 ** (offset_db / 20), 1.0)

    assert model.wide_error_db(channel, response(0.5, 30e9)) == pytest.approx(0.5)
    assert model.wide_error_db(channel, response(0.5, 50e9)) == pytest.approx(0, abs=1e-12)
    # a tenfold error at 1 GHz and above: the residual is 9 times the gain there, which is 1 dB down
    assert model.residual_db(channel, response(20, 1e9)) == pytest.approx(
        20 * np.log10(9 * np.abs(model.ladder_s21(channel, np.array([1.0048e9]))[0])), abs=0.05)


@pytest.mark.parametrize("planted", ["constant", "proportional", "dc gain"])
def test_a_fit_free_at_dc_or_infinity_is_refused(monkeypatch, planted):
    print("a fit with a constant term (the short one once kept 0.44), or with a DC gain of 0.9816, is refused")
    honest = model.vector_fit

    def planted_fit(f, samples, real_poles, complex_poles=0, dc_gain=None):
        fit = honest(f, samples, real_poles, complex_poles, dc_gain)
        if planted == "constant":
            return model.replace(fit, constant=0.44)
        if planted == "proportional":
            return model.replace(fit, proportional=1e-12)
        return model.replace(fit, residues=fit.residues * 0.9816)

    monkeypatch.setattr(model, "vector_fit", planted_fit)
    with pytest.raises(ChannelFitError):
        model.fit_channel("short")


def test_constrained_residues_hold_the_dc_gain():
    print("residues refitted on known poles with H(0) held at 0.5 and at the rational's own value")
    poles = np.concatenate([REAL_POLES, [PAIR_POLE]])

    def strictly_proper(f):
        return known_rational(f) - CONSTANT

    own = strictly_proper(np.array([0.0]))[0].real
    residues = model.residues_at_dc(GRID, strictly_proper(GRID), poles, own)
    assert np.allclose(residues, np.concatenate([REAL_RESIDUES, [PAIR_RESIDUE]]), rtol=1e-6)
    held = model.Rational(poles, model.residues_at_dc(GRID, strictly_proper(GRID), poles, 0.5), 0.0, 0.0)
    assert held(np.array([0.0]))[0] == pytest.approx(0.5, abs=1e-12)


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


def synthetic_equaliser(zero):
    """A zero at `zero` Hz and poles at 8 and 20 GHz, passing nothing above 40 GHz as the model's
    front end does."""
    def transfer(f):
        f = np.asarray(f)
        return (1 + 1j * f / zero) / ((1 + 1j * f / 8e9) * (1 + 1j * f / 20e9)) * (f <= 40e9)
    return transfer


@pytest.mark.parametrize("name, zero", [("short", 3e9), ("long", 0.7e9), ("20db", 0.5e9), ("30db", 0.3e9)])
def test_fit_opens_the_eye_as_the_ladder_does(fits, name, zero):
    print("through one synthetic equaliser the fit's worst-case opening is the ladder's within 0.5 %; the fit "
          "free at DC and above 20 GHz read 3 to 15 % more on the long, 20 dB and 30 dB channels")
    channel, equaliser = model.CHANNELS[name], synthetic_equaliser(zero)
    openings = []
    for response in (fits[name], lambda f: model.ladder_s21(channel, f)):
        time, pulse = eye.pulse_response(lambda f: response(f) * equaliser(f), span=256e-10)
        openings.append(eyes.worst_case_opening(time, pulse))
    print(f"{name}: fit {1e3 * openings[0]:.1f} mV, ladder {1e3 * openings[1]:.1f} mV")
    assert openings[0] == pytest.approx(openings[1], rel=0.005)
