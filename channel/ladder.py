# Channel ladder element values
import sys

import numpy as np
from scipy.optimize import nnls

Z0 = 50.0
COUPLING = 100e-9
FIT_BAND = (1e6, 20e9)
CHECK_BAND = (10e6, 10e9)
CORNERS = np.logspace(np.log10(3e5), 11, 12)

CHANNELS = {
    "short": dict(skin=2.61e-6, dielectric=5.53e-11, sections=8, ladder_delay=40e-12, total_delay=1e-9),
    "long": dict(skin=1.63e-5, dielectric=1.38e-10, sections=20, ladder_delay=100e-12, total_delay=3e-9),
}


# C(f,l) = exp(-ks*l*(1+j)*sqrt(f) - kd*l*f)
def target_loss(f, skin, dielectric):
    return skin * np.sqrt(f) + dielectric * f


def target_response(f, skin, dielectric):
    return np.exp(-skin * (1 + 1j) * np.sqrt(f) - dielectric * f)


# H(s) = sum of a_k * s*tau_k / (1 + s*tau_k)
def highpass_terms(f, corners):
    s_tau = 1j * np.outer(f, 1 / corners)
    return s_tau / (1 + s_tau)


def line_abcd(f, weights, sections, ladder_delay):
    # Each pi section has series Z0*h and shunt h/Z0, with h = (H + s*tau)/sections. The line
    # impedance stays Z0 at every frequency, so the matched loss is Re H alone.
    s = 2j * np.pi * f
    h = (highpass_terms(f, CORNERS) @ weights + s * ladder_delay) / sections
    series, shunt = Z0 * h, h / Z0
    section = np.empty((f.size, 2, 2), dtype=complex)
    section[:, 0, 0] = 1 + series * shunt / 2
    section[:, 0, 1] = series
    section[:, 1, 0] = shunt * (1 + series * shunt / 4)
    section[:, 1, 1] = 1 + series * shunt / 2
    return np.linalg.matrix_power(section, sections)


def channel_abcd(f, weights, channel):
    beta = 2 * np.pi * f * (channel["total_delay"] - channel["ladder_delay"])
    tline = np.empty((f.size, 2, 2), dtype=complex)
    tline[:, 0, 0] = tline[:, 1, 1] = np.cos(beta)
    tline[:, 0, 1] = 1j * Z0 * np.sin(beta)
    tline[:, 1, 0] = 1j * np.sin(beta) / Z0
    coupling = np.zeros((f.size, 2, 2), dtype=complex)
    coupling[:, 0, 0] = coupling[:, 1, 1] = 1
    coupling[:, 0, 1] = 1 / (2j * np.pi * f * COUPLING)
    return tline @ line_abcd(f, weights, channel["sections"], channel["ladder_delay"]) @ coupling


def s21(abcd):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def design(channel, rounds=6):
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 400)
    wanted = target_loss(f, channel["skin"], channel["dielectric"])
    goal = wanted.copy()

    # refit until the lumped line meets the distributed loss
    for _ in range(rounds):
        weights = nnls(highpass_terms(f, CORNERS).real, goal)[0]
        line = line_abcd(f, weights, channel["sections"], channel["ladder_delay"])
        goal -= -np.log(np.abs(s21(line))) - wanted
    return weights


def fit_error_db(f, weights, channel):
    response = s21(channel_abcd(f, weights, channel))
    target = target_response(f, channel["skin"], channel["dielectric"])
    return 20 * np.log10(np.abs(response) / np.abs(target))


def element_values(weights, sections, ladder_delay):
    # series arm: a_k*Z0/sections across L, shunt arm: Z0*sections/a_k in series with C
    used = weights > 0
    taus = 1 / (2 * np.pi * CORNERS[used])
    series_resistance = Z0 * weights[used] / sections
    shunt_resistance = Z0 * sections / weights[used]
    return dict(
        inductance=Z0 * ladder_delay / sections,
        capacitance=ladder_delay / (Z0 * sections),
        series=[(r, r * tau) for r, tau in zip(series_resistance, taus)],
        shunt=[(r, tau / r) for r, tau in zip(shunt_resistance, taus)],
    )


def section_netlist(name, values):
    lines = [f".subckt channel_{name}_series a b", f"l0 a 1 {values['inductance']:.6g}"]
    last = len(values["series"])
    for k, (resistance, inductance) in enumerate(values["series"], start=1):
        end = "b" if k == last else k + 1
        lines += [f"r{k} {k} {end} {resistance:.6g}", f"l{k} {k} {end} {inductance:.6g}"]
    lines += [".ends", "", f".subckt channel_{name}_shunt a params: share=1",
              f"c0 a 0 {{{values['capacitance']:.6g}*share}}"]
    for k, (resistance, capacitance) in enumerate(values["shunt"], start=1):
        lines += [f"r{k} a {k} {{{resistance:.6g}/share}}", f"c{k} {k} 0 {{{capacitance:.6g}*share}}"]
    return "\n".join(lines + [".ends"])


def main(names):
    check = np.logspace(np.log10(CHECK_BAND[0]), np.log10(CHECK_BAND[1]), 600)
    for name in names:
        channel = CHANNELS[name]
        print(f"{name}: fitting {len(CORNERS)} corners over {channel['sections']} sections", file=sys.stderr)
        weights = design(channel)
        error = fit_error_db(check, weights, channel)
        loss = -20 * np.log10(np.abs(s21(channel_abcd(np.array([5e9]), weights, channel))))[0]
        print(f"{name}: loss at 5 GHz {loss:.3f} dB, worst error {np.abs(error).max():.3f} dB "
              f"from 10 MHz to 10 GHz, T line {(channel['total_delay'] - channel['ladder_delay']) * 1e9:.3g} ns",
              file=sys.stderr)
        print(f"* {name} sections")
        print(section_netlist(name, element_values(weights, channel["sections"], channel["ladder_delay"])))


if __name__ == "__main__":
    main(sys.argv[1:] or list(CHANNELS))
