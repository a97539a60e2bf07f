"""The adaptation's front end: what det_cmp answers to the logic's analog controls.

The logic sets codes (a1, a2, a3), stage enables, the swing code, `lf`, `cal`, `swap` and the trim;
this model gives `compare` for those settings once the detectors have settled.

Signal. The transmitter sends NRZ of +-0.8 V (open circuit) with 50 ps edges. PRBS7 repeats every
127 UI, so its spectrum is lines at f_k = k / (127 UI):

    c_k = A P(f_k) / (127 UI) * sum_n s_n exp(-j 2 pi k n / 127),   s_n = +-1,
    P(f) = UI sinc(f UI) sinc(f t_edge)                               (a trapezoid bit)

and obuf's output is y_k = c_k H_ch(f_k) H_front(f_k; a1, a2, a3). PRBS31 is taken as random bits,
a continuous spectrum A^2 |P(f)|^2 / UI. The DC line is dropped: the board is AC coupled.

Detectors. Each detector filters its input and rectifies it. In high-pass mode it reads

    p_hf = sum_k 2 |y_k|^2 W_hf(f_k),   W_hf = (f/f_h)^2 / (1 + (f/f_h)^2),

and in `lf` mode the same with W_lf = 1 / (1 + (f/f_l)^2): first-order filters at the corners f_h and
f_l that the pwrdet bench prints (hf_corner_mhz, lf_corner_mhz). The detector is not logarithmic.
Its output is read from the pwrdet bench's curve: the outputs for a clean PRBS7 of 50 to 750 mV
differential peak with 30 ps edges, driven as obuf drives it. An input is given the amplitude of the
bench's PRBS7 that has the same filtered power, a_eq = sqrt(p / p_unit), and its output is the curve
at a_eq: linear in dB between the bench's points, square law (V - V0 proportional to a^2) from the
zero-input output V0 to 50 mV, and the last segment's mV/dB beyond 750 mV.

Reference. The limiter's output is full-swing NRZ of the same bits, the differential peak from the
limamp bench at the swing code, with the bench stimulus's 30 ps edges. With `swen` low swing_dac is
off and the limiter's output rests at zero, so a detector on it reads its own zero. With no signal the
signal detector reads the front end's noise n, Gaussian of sigma from .noise and white to 10 GHz, and
the limiter's output is one of three (`limiter`):

    limited   full-swing random NRZ at 10 GBd (a limiter of unbounded gain on zero-mean noise)
    gain      y = S tanh(G (n + V) / S)  at the limamp bench's small-signal gain G, swing S, offset V
    static    a constant level, which neither detector passes

A differential pair's output follows the tanh law. Both detectors are AC coupled in both modes (the
high-pass, and the lf path's coupling capacitors near 9 MHz), so a DC level reads nothing: `gain`
reads only its fluctuation, of variance E[y^2] - E[y]^2 taken over n by Gauss-Hermite quadrature and
white to 10 GHz like its input, and `static` reads its zero.

Selectors. Each detector reads its input through a det_sel. The reference's is fixed on the limiter
through its b input, as the signal's det_sel passes the limiter with `cal` high, so both detectors
see b's gain G_b(f) from the det_sel bench, its insertion. With `cal` low the signal passes the a
input, whose gain is b's less the bench's b-minus-a difference D (diff_*_db). The insertion, common
to both detectors, cancels in the comparison (it only moves both along their curves), and D enters
as a loss of the signal detector's path in normal operation, which the trim, taken with `cal` high,
does not see. (With the reference's det_sel on its a input instead, the trim would take up D: the
same to first order.) The bench's gains at 100 MHz, 1 GHz and 5 GHz are joined linearly in dB over
log f and held beyond the ends.

Errors. The signal detector reads its input mismatch_db higher than the reference detector would
(one value per mode), its output zero_offset higher at every input, and det_trim adds its shift to the reference detector's output (a positive code
makes the reference read more): step_mv a code from the det_trim bench over the RTL's codes -128 to
127, held within the bench's range_low_mv to range_high_mv. The comparator is high when V_sig - V_ref
exceeds its trip point at the present `swap`, from the det_cmp bench, plus an extra offset whose sign
follows `swap`.

Trims and reach. The zero trim balances both detectors on the limiter's rest (`swen` low, `cal`
high, `lf`), and the signal check's threshold lies THRESHOLD_CODES above it. The swing match ends at
the largest swing code whose `lf` reference reads less than the signal at codes 0, or at code 0 (the
floor) when none does. A channel's excess is its high-frequency power at codes (31, 31, 31) over the
reference's, and the reach step gives up stage 3's loss from 31 to the reach code:

    excess = 20 log10(a_sig(31, 31, 31) / a_ref),   loss(c) = 20 log10(a_sig(31, 31, 31) / a_sig(31, 31, c))

(a the equivalent amplitudes in high-pass mode, the detectors matched); the reach step passes while
excess - loss(c) > 0.
"""
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

UI = 100e-12
TRANSMIT_AMPLITUDE = 0.8        # V, open-circuit differential peak
TRANSMIT_EDGE = 50e-12          # 0 to 100 %
BENCH_EDGE = 30e-12             # the pwrdet bench's PRBS7 and the assumed limiter edge, 0 to 100 %
NOISE_BANDWIDTH = 10e9          # Hz, front-end noise taken as white to here
CURVE_LEVELS_MV = (50, 100, 200, 400, 750)
TRIM_CODES = (-128, 127)        # the logic's 8-bit two's complement trim code
THRESHOLD_CODES = 27            # the signal check's threshold above the zero trim, 17 to 19.5 mV at tt
FULL = (31, 31, 31)
CONTROLS = ("a1", "a2", "a3", "en2", "en3", "sw", "swen", "lf", "cal", "swap", "trim")
LIMITERS = ("limited", "gain", "static")
QUADRATURE_POINTS = 64
SELECT_POINTS = {"100m": 100e6, "1g": 1e9, "5g": 5e9}   # det_sel bench's frequencies
# The detector pair's mismatch, one sigma, per mode, at the pair's 0.45 dB budget. Bench pwrdet_trim
# measured 0.47 dB high-pass and 0.93 to 1.15 dB lf on the placed pair, which stands open.
MISMATCH_SIGMA_HF_DB = 0.45
MISMATCH_SIGMA_LF_DB = 0.45
MISMATCH_SIGMA_DB = {"hf": MISMATCH_SIGMA_HF_DB, "lf": MISMATCH_SIGMA_LF_DB}
NOISE_MV = 4.5                  # front-end noise at obuf's output, if not measured

# figures of the adaptation's block benches that the loop model needs; the benches of LOOP_ONLY_BENCHES
# run with their loop_only switch set, which leaves out what the loop does not read (pwrdet's
# reference-side detectors, slopes and selectivity, det_trim's sweep of every code)
ADAPTATION_BENCHES = {
    "limamp": tuple(f"swing_code{code}_mv" for code in range(16)) + ("gain_db", "largest_vce_v"),
    "pwrdet": ("hf_zero_v", "lf_zero_v", "tau_us", "tau_lf_us", "hf_corner_mhz", "lf_corner_mhz")
    + tuple(f"{mode}_out_{level}mv_v" for mode in ("hf", "lf") for level in (50, 100, 200, 400, 750)),
    "det_cmp": ("offset_swap0_mv", "offset_swap1_mv", "decision_2mv_swap0_ns", "decision_2mv_swap1_ns"),
    "det_trim": ("range_low_mv", "range_high_mv", "step_mv"),
    "det_sel": tuple(f"{side}_gain_{band}_db" for side in "ab" for band in ("100m", "1g", "5g"))
    + tuple(f"diff_{band}_db" for band in ("100m", "1g", "5g")),
}
LOOP_ONLY_BENCHES = ("pwrdet", "det_trim")


class AdaptationError(ValueError):
    pass


def prbs_bits(order=7):
    """One period of PRBS7 (x^7 + x^6 + 1) as 0/1."""
    if order != 7:
        raise AdaptationError("only PRBS7 repeats within a line spectrum; PRBS31 is taken as random bits")
    state = [1] * 7
    bits = []
    for _ in range(127):
        bit = state[-6] ^ state[-7]
        state = state[1:] + [bit]
        bits.append(bit)
    return np.array(bits)


def bit_spectrum(f, edge):
    """Fourier transform of one bit: a trapezoid one UI wide at half height with linear edges."""
    return UI * np.sinc(f * UI) * np.sinc(f * edge)


@lru_cache(maxsize=None)
def _lines():
    """PRBS7's line frequencies to 40 GHz and the bits' own factor sum_n s_n exp(-j 2 pi k n / 127)."""
    symbols = 2.0 * prbs_bits() - 1
    k = np.arange(1, 127 * 4 + 1)
    sums = np.fft.fft(symbols)
    return k / (127 * UI), sums[k % 127]


def pattern_power(pattern, edge, amplitude=1.0):
    """Frequencies and one-sided power (V^2) of NRZ at that edge and amplitude, before any transfer."""
    if pattern == "prbs7":
        f, sums = _lines()
        c = amplitude * bit_spectrum(f, edge) / (127 * UI) * sums
        return f, 2 * np.abs(c) ** 2
    if pattern in ("prbs31", "random"):
        f = np.arange(5e6, 40e9, 10e6)
        return f, 2 * amplitude ** 2 * np.abs(bit_spectrum(f, edge)) ** 2 / UI * 10e6
    raise AdaptationError(f"unknown pattern {pattern!r}")


def weight(f, mode, corners):
    """The detector's first-order filter in `mode`, |W|^2, at its corners (Hz)."""
    if mode == "hf":
        return (f / corners["hf"]) ** 2 / (1 + (f / corners["hf"]) ** 2)
    if mode == "lf":
        return 1 / (1 + (f / corners["lf"]) ** 2)
    raise AdaptationError(f"unknown detector mode {mode!r}")


def filtered(f, power, mode, corners, transfer=None):
    """Filtered power p = sum |y|^2 W(f)."""
    gain = 1.0 if transfer is None else np.abs(transfer) ** 2
    return float(np.sum(power * gain * weight(f, mode, corners)))


def figure(figures, name):
    """A finite block figure, or a clear error."""
    if name not in figures:
        raise AdaptationError(f"the block figure {name!r} is missing")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise AdaptationError(f"the block figure {name!r} is not a number: {figures[name]!r}") from None
    if not np.isfinite(value):
        raise AdaptationError(f"the block figure {name!r} is not finite: {value}")
    return value


def corners_from(figures):
    """Both detector filters' corners (Hz) from the pwrdet bench."""
    corners = {mode: 1e6 * figure(figures, f"pwrdet_{mode}_corner_mhz") for mode in ("hf", "lf")}
    if min(corners.values()) <= 0:
        raise AdaptationError(f"a detector filter's corner is not positive: {corners}")
    return corners


@dataclass
class Trim:
    """det_trim from its end codes: the mean step a code and the shifts at its end codes (V)."""
    step: float
    low: float
    high: float

    def __post_init__(self):
        if not self.step > 0:
            raise AdaptationError(f"det_trim's step {1e3 * self.step:g} mV is not positive")
        if not self.low < 0 < self.high:
            raise AdaptationError(f"det_trim's range {1e3 * self.low:g} to {1e3 * self.high:g} mV does not span 0")

    def shift(self, code):
        """The reference detector's output shift (V) at a code of the logic's 8 bits."""
        if not TRIM_CODES[0] <= code <= TRIM_CODES[1]:
            raise AdaptationError(f"trim code {code} outside {TRIM_CODES[0]}..{TRIM_CODES[1]}")
        return min(max(code * self.step, self.low), self.high)


def trim_from(figures):
    """det_trim's step and range from its bench."""
    mv = {name: 1e-3 * figure(figures, f"det_trim_{name}_mv") for name in ("step", "range_low", "range_high")}
    return Trim(mv["step"], mv["range_low"], mv["range_high"])


@dataclass
class Selector:
    """The det_sel bench's gains (dB) at SELECT_POINTS: b (the limiter's, ahead of both detectors) and
    the difference b - a (the signal's path in normal operation reads it less)."""
    b_db: tuple
    diff_db: tuple

    def gain(self, f, through):
        """|G|(f) of the path `through` "b" (the reference, and the signal with cal high) or "a"."""
        db = np.array(self.b_db) - (np.array(self.diff_db) if through == "a" else 0.0)
        x = np.log10(np.maximum(np.asarray(f, float), 1.0))
        return 10 ** (np.interp(x, np.log10(list(SELECT_POINTS.values())), db) / 20)


def selector_from(figures):
    """det_sel's b gain and b-minus-a difference; its printed a gain must agree with them."""
    gains = {(side, band): figure(figures, f"det_sel_{side}_gain_{band}_db") for side in "ab" for band in SELECT_POINTS}
    diff = tuple(figure(figures, f"det_sel_diff_{band}_db") for band in SELECT_POINTS)
    for band, d in zip(SELECT_POINTS, diff):
        if abs(gains["b", band] - gains["a", band] - d) > 0.01:
            raise AdaptationError(f"det_sel's diff_{band}_db {d:+.3f} dB is not b minus a "
                                  f"({gains['b', band]:+.3f} - {gains['a', band]:+.3f} dB)")
    return Selector(tuple(gains["b", band] for band in SELECT_POINTS), diff)


@dataclass
class Detector:
    """The pwrdet bench's curve in one mode: output (V) against PRBS7 amplitude (mV)."""
    zero: float
    outputs: tuple          # at CURVE_LEVELS_MV

    def __post_init__(self):
        levels = np.array((self.zero,) + tuple(self.outputs))
        if len(self.outputs) != len(CURVE_LEVELS_MV) or not np.all(np.isfinite(levels)):
            raise AdaptationError(f"a detector curve needs its zero and {len(CURVE_LEVELS_MV)} finite outputs")
        if np.any(np.diff(levels) <= 0):
            raise AdaptationError(f"the detector's curve is not rising: {levels}")

    def output(self, amplitude_mv):
        """V at an equivalent PRBS7 amplitude."""
        a = float(amplitude_mv)
        if a <= CURVE_LEVELS_MV[0]:
            return self.zero + (self.outputs[0] - self.zero) * (a / CURVE_LEVELS_MV[0]) ** 2
        db = 20 * np.log10(np.array(CURVE_LEVELS_MV))
        x = 20 * np.log10(a)
        if x >= db[-1]:
            slope = (self.outputs[-1] - self.outputs[-2]) / (db[-1] - db[-2])
            return self.outputs[-1] + slope * (x - db[-1])
        return float(np.interp(x, db, self.outputs))

    def slope_mv_per_db(self, amplitude_mv):
        return 1e3 * (self.output(amplitude_mv * 10 ** 0.05) - self.output(amplitude_mv)) / 1.0


def detectors_from(figures):
    """Both modes' curves from the pwrdet bench's figures (names as ADAPTATION_BENCHES keeps them)."""
    try:
        return {mode: Detector(figures[f"pwrdet_{mode}_zero_v"],
                               tuple(figures[f"pwrdet_{mode}_out_{level}mv_v"] for level in CURVE_LEVELS_MV))
                for mode in ("hf", "lf")}
    except KeyError as missing:
        raise AdaptationError(f"the block figure {missing} is missing") from None


def swings_from(figures):
    """The limiter's differential peak (V) at each swing code."""
    try:
        swings = np.array([figures[f"limamp_swing_code{code}_mv"] for code in range(16)]) * 1e-3
    except KeyError as missing:
        raise AdaptationError(f"the block figure {missing} is missing") from None
    if np.any(np.diff(swings) <= 0):
        raise AdaptationError("the limiter's swing does not rise with its code")
    return swings


def limiter_gain(figures):
    """The limiter's small-signal gain G (V/V) from the limamp bench's gain_db."""
    return 10 ** (figure(figures, "limamp_gain_db") / 20)


def tanh_fluctuation(swing, gain, sigma, offset):
    """Variance (V^2) of y = S tanh(G (n + V) / S) about its mean, n Gaussian of that sigma."""
    t, w = np.polynomial.hermite.hermgauss(QUADRATURE_POINTS)
    y = swing * np.tanh(gain * (offset + np.sqrt(2) * sigma * t) / swing)
    mean = np.sum(w * y) / np.sqrt(np.pi)
    return float(np.sum(w * y ** 2) / np.sqrt(np.pi) - mean ** 2)


def trip_points(figures):
    """det_cmp's trip point (V) at swap 0 and 1."""
    try:
        return (1e-3 * figures["det_cmp_offset_swap0_mv"], 1e-3 * figures["det_cmp_offset_swap1_mv"])
    except KeyError as missing:
        raise AdaptationError(f"the block figure {missing} is missing") from None


def held(frequency, values, f):
    """A measured transfer on f: magnitude linear in frequency, held below the first point, zero above
    the last (as ADAPTATION_BENCHES names it)."""
    magnitude = np.interp(f, frequency, np.abs(values), right=0.0)
    phase = np.interp(f, frequency, np.unwrap(np.angle(values)))
    return magnitude * np.exp(1j * phase)


@dataclass
class Flat:
    """A channel of one gain at every frequency, for tests."""
    gain: float = 1.0

    def __call__(self, f):
        return np.full(np.shape(f), self.gain, dtype=complex)


@dataclass
class FrontEnd:
    """Channel, cascade, limiter, detectors and comparator; `compare(settings)` is det_cmp's output.

    `channel(f)` is the fitted S21 and `response` the model's front-end transfers (blocks.front_response)
    or None for a flat front end of unit gain at every code."""
    channel: object
    response: object
    figures: dict
    mismatch_db: dict = field(default_factory=lambda: {"hf": 0.0, "lf": 0.0})
    offset: float = 0.0                 # V, extra comparator offset, sign follows swap
    pattern: str = "prbs7"
    present: bool = True
    noise: float = 1e-3 * NOISE_MV      # V rms at obuf's output with no signal
    edge: float = TRANSMIT_EDGE         # the transmitter's edge, 0 to 100 %
    swing_db: float = 0.0               # the limiter's swing at every code moved by this much
    lf_corner_factor: float = 1.0       # the lf filter's corner times this
    select_db: float = 0.0              # det_sel's b - a moved by this at every frequency
    zero_offset: float = 0.0            # V, the signal detector's output above the reference's at every input
    limiter: str = "limited"            # the limiter's output with no signal (LIMITERS)
    limiter_offset: float = 0.0         # V, offset at the limiter's input for limiter "gain"

    def __post_init__(self):
        self.detector = detectors_from(self.figures)
        self.swings = swings_from(self.figures) * 10 ** (self.swing_db / 20)
        self.trips = trip_points(self.figures)
        self.corners = corners_from(self.figures)
        self.corners["lf"] *= self.lf_corner_factor
        self.trim = trim_from(self.figures)
        self.selector = selector_from(self.figures)
        self.selector.diff_db = tuple(d + self.select_db for d in self.selector.diff_db)
        self.gain = limiter_gain(self.figures)
        if set(self.mismatch_db) != {"hf", "lf"}:
            raise AdaptationError("the mismatch needs an hf and an lf value")
        if self.limiter not in LIMITERS:
            raise AdaptationError(f"unknown limiter {self.limiter!r}, not one of {', '.join(LIMITERS)}")
        if not self.lf_corner_factor > 0:
            raise AdaptationError(f"the lf corner's factor {self.lf_corner_factor} is not positive")
        self.f, self.source = pattern_power(self.pattern, self.edge, TRANSMIT_AMPLITUDE)
        self.unit = {mode: filtered(*pattern_power("prbs7", BENCH_EDGE), mode, self.corners) for mode in ("hf", "lf")}
        self._signal = {}

    def front(self, codes):
        if self.response is None:
            return np.ones_like(self.f)
        transfer = self.response["input"][codes[0]] * self.response["obuf"]
        for stage, code in enumerate(codes, start=1):
            transfer = transfer * self.response["stages"][stage][code]
        return held(self.response["frequency"], transfer, self.f)

    def equivalent_mv(self, power, mode):
        """Amplitude of the pwrdet bench's PRBS7 with the same filtered power."""
        return 1e3 * np.sqrt(power / self.unit[mode])

    def signal_mv(self, codes, mode):
        """Equivalent amplitude at the signal detector's input from obuf's output, through det_sel's a."""
        key = (tuple(codes), mode)
        if key not in self._signal:
            if self.present:
                transfer = self.channel(self.f) * self.front(codes) * self.selector.gain(self.f, "a")
                power = filtered(self.f, self.source, mode, self.corners, transfer)
                self._signal[key] = self.equivalent_mv(power, mode)
            else:
                self._signal[key] = self.white_mv(self.noise ** 2, mode, "a")
        return self._signal[key]

    def white_mv(self, variance, mode, through):
        """Equivalent amplitude of noise of that variance (V^2), white to NOISE_BANDWIDTH, through det_sel."""
        grid = np.linspace(0, NOISE_BANDWIDTH, 2001)[1:]
        power = variance * np.mean(weight(grid, mode, self.corners) * self.selector.gain(grid, through) ** 2)
        return self.equivalent_mv(power, mode)

    def limiter_mv(self, amplitude, mode):
        """Equivalent amplitude of the limiter's output of that differential peak (V) through det_sel's b."""
        if not self.present and self.limiter == "static":
            return 0.0
        if not self.present and self.limiter == "gain":
            variance = tanh_fluctuation(amplitude, self.gain, self.noise, self.limiter_offset)
            return self.white_mv(variance, mode, "b")
        pattern = self.pattern if self.present else "random"
        f, power = pattern_power(pattern, BENCH_EDGE, amplitude)
        return self.equivalent_mv(filtered(f, power, mode, self.corners, self.selector.gain(f, "b")), mode)

    def reference_mv(self, swing_code, mode, enabled=True):
        """Equivalent amplitude of the limiter's output at a swing code; with swing_dac off, its rest."""
        return self.limiter_mv(self.swings[swing_code], mode) if enabled else 0.0

    def readings(self, s):
        """Both detectors' outputs (V): signal, reference. s holds a1..a3, en2, en3, sw, swen, lf, cal, trim."""
        missing = [name for name in CONTROLS if name != "swap" and name not in s]
        if missing:
            raise AdaptationError(f"the settings lack {', '.join(missing)}")
        for stage in (2, 3):
            if bool(s[f"en{stage}"]) != bool(s[f"a{stage}"]):
                raise AdaptationError(f"stage {stage} at code {s[f'a{stage}']} with enable {s[f'en{stage}']}: the "
                                      "model's transfers have the ctle off exactly at code 0")
        shift = self.trim.shift(s["trim"])
        mode = "lf" if s["lf"] else "hf"
        reference = self.reference_mv(s["sw"], mode, bool(s["swen"]))
        if s["cal"]:                    # the limiter through both detectors' b inputs
            signal = reference
        else:
            signal = self.signal_mv((s["a1"], s["a2"], s["a3"]), mode)
        signal *= 10 ** (self.mismatch_db[mode] / 20)
        v_sig = self.detector[mode].output(signal) + self.zero_offset
        v_ref = self.detector[mode].output(reference) + shift
        return v_sig, v_ref

    def compare(self, s):
        v_sig, v_ref = self.readings(s)
        trip = self.trips[s["swap"]] + (self.offset if s["swap"] == 0 else -self.offset)
        return int(v_sig - v_ref > trip)

    def trim_code(self, mode, swing_code, enabled=True):
        """The trim code that balances the detectors with `cal` high: (V_sig - V_ref) / step, rounded,
        whether or not the trim reaches it. With swing_dac off (enabled False), the zero trim."""
        s = dict(a1=0, a2=0, a3=0, en2=0, en3=0, sw=swing_code, swen=int(enabled), lf=mode == "lf", cal=1, trim=0)
        v_sig, v_ref = self.readings(s)
        return int(round((v_sig - v_ref) / self.trim.step))

    def threshold_code(self):
        """The signal check's trim code: the zero trim's plus THRESHOLD_CODES."""
        return self.trim_code("lf", 0, enabled=False) + THRESHOLD_CODES

    def signal_margin(self):
        """V by which the signal at codes 0 reads above the threshold (`lf`, `cal` low, swing_dac off)."""
        s = dict(a1=0, a2=0, a3=0, en2=0, en3=0, sw=0, swen=0, lf=1, cal=0,
                 trim=min(max(self.threshold_code(), TRIM_CODES[0]), TRIM_CODES[1]))
        v_sig, v_ref = self.readings(s)
        return v_sig - v_ref

    def matched_swing(self):
        """The limiter's differential peak (mV) that balances the signal at codes 0 in `lf` mode, each
        through its own det_sel input."""
        return self.signal_mv((0, 0, 0), "lf") / self.limiter_mv(1e-3, "lf")

    def matched_code(self):
        """(code, floor): the swing code at which the match ends, the detectors matched, and whether the
        signal reads less than the reference even at code 0."""
        signal = self.signal_mv((0, 0, 0), "lf")
        below = [code for code in range(len(self.swings)) if self.reference_mv(code, "lf") < signal]
        return (max(below), False) if below else (0, True)

    def reach_swing_code(self):
        """(code, reached): the swing code at the reach step, the match's moved one code up or down by the
        `lf` decision of each stage's engagement at (31, 0, 0), (31, 31, 0) and (31, 31, 31), and whether
        the search gets there, as the next stage engages only while the last one at 31 reads less in
        high-pass mode than the reference; the detectors matched."""
        code, _ = self.matched_code()
        for stage, codes in enumerate(((31, 0, 0), (31, 31, 0), FULL), start=1):
            if self.signal_mv(codes, "lf") > self.reference_mv(code, "lf"):
                code = min(code + 1, len(self.swings) - 1)
            else:
                code = max(code - 1, 0)
            if stage < 3 and self.signal_mv(codes, "hf") > self.reference_mv(code, "hf"):
                return code, False
        return code, True

    def excess_db(self, codes=FULL, swing_code=None):
        """High-frequency power of the signal at `codes` over the reference, dB, the detectors matched:
        the reference at the lf-matched swing, or at a swing code."""
        if swing_code is None:
            reference = self.limiter_mv(1e-3 * self.matched_swing(), "hf")
        else:
            reference = self.reference_mv(swing_code, "hf")
        return float(20 * np.log10(self.signal_mv(codes, "hf") / reference))

    def reach_loss_db(self, code):
        """High-frequency power that stage 3 gives up from 31 to `code`, stages 1 and 2 at 31, dB."""
        return float(20 * np.log10(self.signal_mv(FULL, "hf") / self.signal_mv(FULL[:2] + (code,), "hf")))


def assumptions(front):
    """Lines that say what the model assumes."""
    d, trim, select = front.detector, front.trim, front.selector
    bands = "100 MHz, 1 GHz and 5 GHz"
    return [
        f"adaptation model: {front.pattern}, transmitter {1e3 * TRANSMIT_AMPLITUDE:g} mV open-circuit peak with "
        f"{1e12 * front.edge:g} ps edges; limiter output full-swing NRZ with {1e12 * BENCH_EDGE:g} ps edges",
        f"adaptation model: detector filters first order at bench pwrdet's corners, high-pass "
        f"{front.corners['hf'] / 1e6:.4g} MHz, lf low-pass {front.corners['lf'] / 1e6:.4g} MHz; outputs from the "
        f"pwrdet curve (hf {d['hf'].slope_mv_per_db(200):.1f}, lf {d['lf'].slope_mv_per_db(200):.1f} mV/dB at "
        f"200 mV; not logarithmic)",
        f"adaptation model: det_sel from bench det_sel at {bands}: the limiter through b "
        f"({', '.join(f'{g:+.2f}' for g in select.b_db)} dB) ahead of both detectors, common to both; the signal "
        f"in normal operation through a, reading b - a = {', '.join(f'{g:+.3f}' for g in select.diff_db)} dB less "
        f"than the trim with cal high saw",
        f"adaptation model: det_trim from bench det_trim: {1e3 * trim.step:.4g} mV a code over the logic's codes "
        f"{TRIM_CODES[0]}..{TRIM_CODES[1]}, held within {1e3 * trim.low:+.1f} to {1e3 * trim.high:+.1f} mV, taken "
        f"as uniform from its end codes (the bench's sweep of every code runs outside the loop)",
        f"adaptation model: mismatch hf {front.mismatch_db['hf']:+.2f} dB, lf {front.mismatch_db['lf']:+.2f} dB "
        f"(one sigma {MISMATCH_SIGMA_DB['hf']} and {MISMATCH_SIGMA_DB['lf']} dB, the plan's bound for the pair; "
        f"bench pwrdet_trim measures it)",
        f"adaptation model: comparator trip {1e3 * front.trips[0]:+.3f} mV (swap 0), {1e3 * front.trips[1]:+.3f} mV "
        f"(swap 1), extra offset {1e3 * front.offset:+.2f} mV; limiter swing moved {front.swing_db:+.1f} dB; "
        f"lf corner times {front.lf_corner_factor:g}; det_sel b - a moved {front.select_db:+.2f} dB; signal "
        f"detector's zero {1e3 * front.zero_offset:+.2f} mV above the reference's",
        f"adaptation model: swing_dac off: the limiter's output rests at zero; the signal check's threshold "
        f"{THRESHOLD_CODES} codes ({1e3 * THRESHOLD_CODES * trim.step:.1f} mV) above the zero trim",
        f"adaptation model: no signal: front-end noise {1e3 * front.noise:.2f} mV rms white to "
        f"{NOISE_BANDWIDTH / 1e9:g} GHz; limiter output {NO_SIGNAL_LIMITER[front.limiter](front)}",
    ]


NO_SIGNAL_LIMITER = {
    "limited": lambda front: "random full-swing NRZ at 10 GBd",
    "gain": lambda front: (f"S tanh(G (n + V) / S) at G {20 * np.log10(front.gain):.1f} dB (bench limamp), V "
                           f"{1e3 * front.limiter_offset:+.2f} mV, its fluctuation white to "
                           f"{NOISE_BANDWIDTH / 1e9:g} GHz"),
    "static": lambda front: "static, which the AC-coupled detectors read as their zero",
}
