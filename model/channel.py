"""Channel responses and their vector fits."""
import argparse
import sys
import time
import warnings
from dataclasses import dataclass, replace

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

from channel import ladder

# The fit spans the front end's AC grid, which ends at 40 GHz, so the model's transfer is fitted
# wherever it is used.
FIT_GRID = np.geomspace(10e6, 40e9, 400)
CHECK_GRID = np.geomspace(10e6, 10e9, 2000)
WIDE_GRID = np.geomspace(10e6, 40e9, 2000)
PLOT_GRID = np.geomspace(10e6, 40e9, 300)
LOSS_FREQUENCY = 5e9
# With the DC gain held and no constant term, 15 real starting poles over 10 MHz to 40 GHz bring every
# channel within 0.06 dB of C(f,l) to 10 GHz; 13, 14 and 16 left the short one at 0.20, 0.04 and 0.06 dB
# and its error from 20 to 40 GHz at 16, 0.6 and 1.8 dB.
FIT_REAL_POLES = 15
# The fit's DC gain may differ from the ladder's by this much (the fit holds it to round-off)
DC_TOLERANCE = 0.002
MAX_ITERATIONS = 100
NEPER_DB = 20 * np.log10(np.e)


class ChannelFitError(ValueError):
    pass


# Scale a channel's length
def scaled(channel, factor):
    return dict(skin=channel["skin"] * factor, dielectric=channel["dielectric"] * factor,
                sections=round(channel["sections"] * factor), ladder_delay=channel["ladder_delay"] * factor,
                total_delay=channel["total_delay"] * factor)


CHANNELS = {
    "short": ladder.CHANNELS["short"],
    "long": ladder.CHANNELS["long"],
    "20db": scaled(ladder.CHANNELS["long"], 20 / 16),
    "30db": scaled(ladder.CHANNELS["long"], 30 / 16),
}


# |C(f,l)| in dB
def target_loss_db(channel, f):
    return NEPER_DB * ladder.target_loss(f, channel["skin"], channel["dielectric"])


# S21 of the ladder line times exp(+j*2*pi*f*delay)
def ladder_s21(channel, f):
    weights = ladder.design(channel)
    line = ladder.line_abcd(f, weights, channel["sections"], channel["ladder_delay"])
    return ladder.s21(line) * np.exp(2j * np.pi * f * channel["ladder_delay"])


# H(s) = d + e*s + sum of r_k/(s - p_k), conjugate pairs written once
@dataclass
class Rational:
    poles: np.ndarray
    residues: np.ndarray
    constant: float
    proportional: float
    delay: float = 0.0

    @property
    def order(self):
        return int(np.sum(np.where(self.poles.imag == 0, 1, 2)))

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        if not np.isfinite(f).all():
            raise ChannelFitError("frequencies must be finite")
        s = 2j * np.pi * f[..., None]
        pairs = self.poles.imag != 0
        terms = self.residues / (s - self.poles)
        conjugates = np.where(pairs, np.conj(self.residues) / (s - np.conj(self.poles)), 0)
        return self.constant + self.proportional * s[..., 0] + np.sum(terms + conjugates, axis=-1)


def check_samples(f, samples, real_poles, complex_poles):
    f, samples = np.asarray(f, dtype=float), np.asarray(samples, dtype=complex)
    if f.ndim != 1 or samples.shape != f.shape:
        raise ChannelFitError(f"{f.shape} frequencies against {samples.shape} samples")
    if f.size < 2 * (real_poles + 2 * complex_poles) + 2:
        raise ChannelFitError(f"{f.size} samples are too few for {real_poles + 2 * complex_poles} poles")
    if not (np.isfinite(f).all() and np.isfinite(samples).all()):
        raise ChannelFitError("frequencies and samples must be finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ChannelFitError("frequencies must be positive and increasing")
    return f, samples


def partial_fractions(f, poles):
    """Columns of the real unknowns of sum r_k/(s - p_k) at f: one a real pole, two (real and imaginary
    part of the residue) a complex pair written once."""
    s = 2j * np.pi * np.asarray(f, dtype=float)[:, None]
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns += [1 / (s - pole) + 1 / (s - np.conj(pole)), 1j / (s - pole) - 1j / (s - np.conj(pole))]
    return np.hstack(columns)


def residues_at_dc(f, samples, poles, dc_gain):
    """Residues of the given poles, with no constant term, that fit the samples in least squares
    while H(0) equals dc_gain exactly (the equality constraint solved with its Lagrange multiplier)."""
    matrix = partial_fractions(f, poles)
    rows, target = np.vstack((matrix.real, matrix.imag)), np.concatenate((samples.real, samples.imag))
    at_dc = partial_fractions(np.array([0.0]), poles).real[0]
    scale = np.linalg.norm(rows, axis=0)
    rows, at_dc = rows / scale, at_dc / scale
    size = rows.shape[1]
    system = np.block([[rows.T @ rows, at_dc[:, None]], [at_dc[None, :], np.zeros((1, 1))]])
    try:
        unknowns = np.linalg.solve(system, np.concatenate((rows.T @ target, [dc_gain])))[:size] / scale
    except np.linalg.LinAlgError as error:
        raise ChannelFitError(f"residues with the DC gain held failed: {error}") from error
    residues, column = [], 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(complex(unknowns[column]))
            column += 1
        else:
            residues.append(complex(unknowns[column], unknowns[column + 1]))
            column += 2
    return np.array(residues)


def vector_fit(f, samples, real_poles, complex_poles=0, dc_gain=None):
    """Vector fit of one response. With `dc_gain` the fit has no constant term, and its residues are
    solved again on scikit-rf's poles with H(0) held at dc_gain."""
    f, samples = check_samples(f, samples, real_poles, complex_poles)
    network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=samples.reshape(-1, 1, 1))
    fit = VectorFitting(network)
    fit.max_iterations = MAX_ITERATIONS

    # Fit S21 alone as a one-port response
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", RuntimeWarning)
            # scikit-rf's passivity note concerns S-matrices, not one S21
            warnings.filterwarnings("ignore", message=".*not passive.*", category=UserWarning)
            fit.vector_fit(n_poles_real=real_poles, n_poles_cmplx=complex_poles, init_pole_spacing="log",
                           fit_constant=dc_gain is None, enforce_dc=False)
    except (RuntimeWarning, np.linalg.LinAlgError) as error:
        raise ChannelFitError(f"vector fit failed: {error}") from error

    # Require two steps under the tolerance, the fit's own stopping rule
    history = fit.delta_max_history
    if len(history) < 2 or max(history[-2:]) >= fit.max_tol:
        raise ChannelFitError(f"vector fit did not converge in {len(history)} iterations")
    if dc_gain is None:
        model = Rational(fit.poles, fit.residues[0], fit.constant_coeff[0].real, fit.proportional_coeff[0].real)
    else:
        model = Rational(fit.poles, residues_at_dc(f, samples, fit.poles, dc_gain), 0.0, 0.0)
    if not all(np.isfinite(value).all() for value in (model.poles, model.residues, model.constant)):
        raise ChannelFitError("vector fit gave non-finite values")
    if np.any(model.poles.real >= 0):
        raise ChannelFitError("vector fit gave unstable poles")
    return model


def ladder_dc_gain(channel):
    return float(ladder_s21(channel, np.array([0.0]))[0].real)


def check_channel_fit(channel, model):
    """Refuse a channel fit that is free at DC or at infinite frequency: a constant or proportional
    term, or a DC gain more than DC_TOLERANCE from the ladder's."""
    if model.constant != 0 or model.proportional != 0:
        raise ChannelFitError(f"channel fit has a constant term {model.constant:.4g} or a proportional term "
                              f"{model.proportional:.4g}: its gain would not fall at high frequency")
    wanted, dc_gain = ladder_dc_gain(channel), model(np.array([0.0]))[0]
    if abs(dc_gain - wanted) > DC_TOLERANCE:
        raise ChannelFitError(f"channel fit's DC gain {dc_gain.real:.5f}{dc_gain.imag:+.5f}j differs from the "
                              f"ladder's {wanted:.5f} by more than {DC_TOLERANCE}")
    return model


def fit_channel(name):
    channel = CHANNELS[name]
    model = vector_fit(FIT_GRID, ladder_s21(channel, FIT_GRID), FIT_REAL_POLES, dc_gain=ladder_dc_gain(channel))
    return check_channel_fit(channel, replace(model, delay=channel["ladder_delay"]))


# Worst |fit| against |C(f,l)| in dB
def channel_error_db(channel, response):
    fitted = -20 * np.log10(np.abs(response(CHECK_GRID)))
    error = np.abs(fitted - target_loss_db(channel, CHECK_GRID))
    if not np.isfinite(error).all():
        raise ChannelFitError("fit error is not finite")
    return error.max()


def fit_error_db(errors):
    return max(errors["short"], errors["long"])


# Worst |fit| against |ladder S21| in dB, 10 MHz to 40 GHz, both with the ladder's delay taken out
def wide_error_db(channel, response):
    ladder_gain = np.abs(ladder_s21(channel, WIDE_GRID))
    error = np.abs(20 * np.log10(np.abs(response(WIDE_GRID)) / ladder_gain))
    if not np.isfinite(error).all():
        raise ChannelFitError("fit error to 40 GHz is not finite")
    return error.max()


# Largest |fit - ladder S21| from DC to 40 GHz against the ladder's DC gain, in dB: the part of the
# error that reaches the pulse response where the ladder's own gain is far below it
def residual_db(channel, response):
    f = np.concatenate(([0.0], WIDE_GRID))
    residual = np.abs(response(f) - ladder_s21(channel, f)).max() / abs(ladder_dc_gain(channel))
    if not np.isfinite(residual):
        raise ChannelFitError("fit residual to 40 GHz is not finite")
    return 20 * np.log10(max(residual, 1e-300))


def wide_figures(fits):
    """The short and long fits' worst error against the ladder to 40 GHz, their largest residual there
    against the DC gain, and every fit's largest DC gain error."""
    return {"fit_error_40ghz_db": max(wide_error_db(CHANNELS[name], fits[name]) for name in ("short", "long")),
            "fit_residual_40ghz_db": max(residual_db(CHANNELS[name], fits[name]) for name in ("short", "long")),
            "fit_dc_gain_error": max(abs(fits[name](np.array([0.0]))[0] - ladder_dc_gain(CHANNELS[name]))
                                     for name in fits)}


def loss_db(response, f=LOSS_FREQUENCY):
    return -20 * np.log10(np.abs(response(np.array([f]))[0]))


def plot(fits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for name, colour in (("short", "tab:blue"), ("long", "tab:red")):
        channel = CHANNELS[name]
        axes.plot(PLOT_GRID, target_loss_db(channel, PLOT_GRID), color=colour, lw=3, alpha=0.3,
                  label=f"{name}, C(f,l)")
        axes.plot(PLOT_GRID, -20 * np.log10(np.abs(ladder_s21(channel, PLOT_GRID))), color=colour, ls="--",
                  label=f"{name}, ladder")
        axes.plot(PLOT_GRID, -20 * np.log10(np.abs(fits[name](PLOT_GRID))), color="black", ls=":",
                  label=f"{name}, fit of {fits[name].order} poles, "
                        f"worst {channel_error_db(channel, fits[name]):.3f} dB to 10 GHz, "
                        f"{wide_error_db(channel, fits[name]):.2f} dB to 40 GHz")
    axes.set_xscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("loss (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Channel loss from the model: python3 -m model.channel --plot " + str(path), fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="PNG of the short and long channels' loss")
    arguments = parser.parse_args(argv)

    figures, errors, fits = {}, {}, {}
    try:
        for name in CHANNELS:
            start = time.process_time()
            print(f"channel: {name}, {CHANNELS[name]['sections']} sections, fitting {FIT_REAL_POLES} poles",
                  file=sys.stderr, flush=True)
            fits[name] = fit_channel(name)
            errors[name] = channel_error_db(CHANNELS[name], fits[name])
            print(f"channel: {name}, order {fits[name].order}, worst error {errors[name]:.4f} dB, "
                  f"{time.process_time() - start:.2f} CPU s", file=sys.stderr, flush=True)
        figures["fit_error_db"] = fit_error_db(errors)
        figures |= wide_figures(fits)
        for name in CHANNELS:
            label = name if name in ("short", "long") else f"channel_{name}"
            figures[f"{label}_fit_error_db"] = errors[name]
            figures[f"{label}_fit_error_40ghz_db"] = wide_error_db(CHANNELS[name], fits[name])
            figures[f"{label}_fit_order"] = fits[name].order
            figures[f"{label}_loss_db"] = loss_db(fits[name])
        if not np.isfinite(list(figures.values())).all():
            raise ChannelFitError(f"non-finite figures: {figures}")
        if arguments.plot:
            plot(fits, arguments.plot)
            print(f"channel: plot written to {arguments.plot}", file=sys.stderr)
    except ChannelFitError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
