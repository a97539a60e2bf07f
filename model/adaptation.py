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

    p_hf = sum_k 2 |y_k|^2 W_hf(f_k),   W_hf = (f/f_h)^2 / (1 + (f/f_h)^2),  f_h = 1 GHz,

and in `lf` mode the same with W_lf = 1 / (1 + (f/f_l)^2), f_l = 200 MHz: first-order filters at the
plan's corners (the pwrdet bench does not print its filter's shape). The detector is not logarithmic.
Its output is read from the pwrdet bench's curve: the outputs for a clean PRBS7 of 50 to 750 mV
differential peak with 30 ps edges, driven as obuf drives it. An input is given the amplitude of the
bench's PRBS7 that has the same filtered power, a_eq = sqrt(p / p_unit), and its output is the curve
at a_eq: linear in dB between the bench's points, square law (V - V0 proportional to a^2) from the
zero-input output V0 to 50 mV, and the last segment's mV/dB beyond 750 mV.

Reference. The limiter's output is full-swing NRZ of the same bits, the differential peak from the
limamp bench at the swing code, with the bench stimulus's 30 ps edges. With no signal it is the
limiter's limited noise, taken as full-swing random NRZ at 10 GBd, and the signal detector reads the
front end's noise, taken as white to 10 GHz.

Errors. The signal detector reads its input mismatch_db higher than the reference detector would
(one value per mode), det_sel's path adds select_db with `cal` high, and det_trim adds trim * step
to the reference detector's output (a positive code makes the reference read more). The comparator
is high when V_sig - V_ref exceeds its trip point at the present `swap`, from the det_cmp bench, plus
an extra offset whose sign follows `swap`.
"""
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

UI = 100e-12
TRANSMIT_AMPLITUDE = 0.8        # V, open-circuit differential peak
TRANSMIT_EDGE = 50e-12          # 0 to 100 %
BENCH_EDGE = 30e-12             # the pwrdet bench's PRBS7 and the assumed limiter edge, 0 to 100 %
HIGH_PASS = 1e9                 # Hz, the detector's high-pass corner
LOW_PASS = 200e6                # Hz, its `lf` corner
NOISE_BANDWIDTH = 10e9          # Hz, front-end noise taken as white to here
CURVE_LEVELS_MV = (50, 100, 200, 400, 750)
TRIM_STEP_MV = 1.0              # det_trim as the plan sizes it
TRIM_RANGE = (-64, 63)
MISMATCH_SIGMA_DB = {"hf": 0.9, "lf": 1.3}   # the plan's one sigma
NOISE_MV = 4.5                  # front-end noise at obuf's output (design review 27), if not measured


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


def weight(f, mode):
    if mode == "hf":
        return (f / HIGH_PASS) ** 2 / (1 + (f / HIGH_PASS) ** 2)
    if mode == "lf":
        return 1 / (1 + (f / LOW_PASS) ** 2)
    raise AdaptationError(f"unknown detector mode {mode!r}")


def filtered(f, power, mode, transfer=None):
    """Filtered power p = sum |y|^2 W(f)."""
    gain = 1.0 if transfer is None else np.abs(transfer) ** 2
    return float(np.sum(power * gain * weight(f, mode)))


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
    """Both modes' curves from the pwrdet bench's figures (names as model/bench.py keeps them)."""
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


def trip_points(figures):
    """det_cmp's trip point (V) at swap 0 and 1."""
    try:
        return (1e-3 * figures["det_cmp_offset_swap0_mv"], 1e-3 * figures["det_cmp_offset_swap1_mv"])
    except KeyError as missing:
        raise AdaptationError(f"the block figure {missing} is missing") from None


def held(frequency, values, f):
    """A measured transfer on f: magnitude linear in frequency, held below the first point, zero above
    the last (as model/bench.py reads it)."""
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
    select_db: float = 0.0
    trim_step: float = 1e-3 * TRIM_STEP_MV
    offset: float = 0.0                 # V, extra comparator offset, sign follows swap
    pattern: str = "prbs7"
    present: bool = True
    noise: float = 1e-3 * NOISE_MV      # V rms at obuf's output with no signal
    edge: float = TRANSMIT_EDGE         # the transmitter's edge, 0 to 100 %
    swing_db: float = 0.0               # the limiter's swing at every code moved by this much

    def __post_init__(self):
        self.detector = detectors_from(self.figures)
        self.swings = swings_from(self.figures) * 10 ** (self.swing_db / 20)
        self.trips = trip_points(self.figures)
        if set(self.mismatch_db) != {"hf", "lf"}:
            raise AdaptationError("the mismatch needs an hf and an lf value")
        self.f, self.source = pattern_power(self.pattern, self.edge, TRANSMIT_AMPLITUDE)
        self.unit = {mode: filtered(*pattern_power("prbs7", BENCH_EDGE), mode) for mode in ("hf", "lf")}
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
        """Equivalent amplitude at the signal detector's input from obuf's output."""
        key = (tuple(codes), mode)
        if key not in self._signal:
            if self.present:
                transfer = self.channel(self.f) * self.front(codes)
                power = filtered(self.f, self.source, mode, transfer)
            else:
                grid = np.linspace(0, NOISE_BANDWIDTH, 2001)[1:]
                power = self.noise ** 2 * np.mean(weight(grid, mode))
            self._signal[key] = self.equivalent_mv(power, mode)
        return self._signal[key]

    def reference_mv(self, swing_code, mode):
        """Equivalent amplitude of the limiter's output at a swing code."""
        pattern = self.pattern if self.present else "random"
        f, power = pattern_power(pattern, BENCH_EDGE, self.swings[swing_code])
        return self.equivalent_mv(filtered(f, power, mode), mode)

    def readings(self, s):
        """Both detectors' outputs (V): signal, reference. s holds a1..a3, en2, en3, sw, lf, cal, trim."""
        for stage in (2, 3):
            if bool(s[f"en{stage}"]) != bool(s[f"a{stage}"]):
                raise AdaptationError(f"stage {stage} at code {s[f'a{stage}']} with enable {s[f'en{stage}']}: the "
                                      "model's transfers have the ctle off exactly at code 0")
        if not TRIM_RANGE[0] <= s["trim"] <= TRIM_RANGE[1]:
            raise AdaptationError(f"trim code {s['trim']} outside {TRIM_RANGE}")
        mode = "lf" if s["lf"] else "hf"
        reference = self.reference_mv(s["sw"], mode)
        if s["cal"]:
            signal = reference * 10 ** (self.select_db / 20)
        else:
            signal = self.signal_mv((s["a1"], s["a2"], s["a3"]), mode)
        signal *= 10 ** (self.mismatch_db[mode] / 20)
        v_sig = self.detector[mode].output(signal)
        v_ref = self.detector[mode].output(reference) + s["trim"] * self.trim_step
        return v_sig, v_ref

    def compare(self, s):
        v_sig, v_ref = self.readings(s)
        trip = self.trips[s["swap"]] + (self.offset if s["swap"] == 0 else -self.offset)
        return int(v_sig - v_ref > trip)

    def trim_code(self, mode, swing_code):
        """The trim code that balances the detectors with `cal` high: (V_sig - V_ref) / step, rounded."""
        s = dict(a1=0, a2=0, a3=0, en2=0, en3=0, sw=swing_code, lf=mode == "lf", cal=1, trim=0)
        v_sig, v_ref = self.readings(s)
        return int(round((v_sig - v_ref) / self.trim_step))

    def matched_swing(self):
        """Equivalent amplitude (mV) of the signal in `lf` mode at codes 0: the swing that balances it."""
        return self.signal_mv((0, 0, 0), "lf")

    def excess_db(self, codes=(31, 31, 31)):
        """High-frequency power of the signal at `codes` over the reference at the lf-matched swing, dB,
        the detectors matched (plan, Reach)."""
        matched = self.matched_swing() * 1e-3
        f, power = pattern_power(self.pattern, BENCH_EDGE, matched)
        reference = self.equivalent_mv(filtered(f, power, "hf"), "hf")
        return float(20 * np.log10(self.signal_mv(codes, "hf") / reference))


def assumptions(front):
    """Lines that say what the model assumes."""
    d = front.detector
    return [
        f"adaptation model: {front.pattern}, transmitter {1e3 * TRANSMIT_AMPLITUDE:g} mV open-circuit peak with "
        f"{1e12 * front.edge:g} ps edges; limiter output full-swing NRZ with {1e12 * BENCH_EDGE:g} ps edges",
        f"adaptation model: detector filters first order, high-pass {HIGH_PASS / 1e9:g} GHz, lf low-pass "
        f"{LOW_PASS / 1e6:g} MHz; outputs from the pwrdet curve (hf {d['hf'].slope_mv_per_db(200):.1f}, "
        f"lf {d['lf'].slope_mv_per_db(200):.1f} mV/dB at 200 mV; not logarithmic)",
        f"adaptation model: mismatch hf {front.mismatch_db['hf']:+.2f} dB, lf {front.mismatch_db['lf']:+.2f} dB "
        f"(one sigma {MISMATCH_SIGMA_DB['hf']} and {MISMATCH_SIGMA_DB['lf']} dB), det_sel {front.select_db:+.2f} dB, "
        f"trim {1e3 * front.trim_step:g} mV a code over {TRIM_RANGE[0]}..{TRIM_RANGE[1]}",
        f"adaptation model: comparator trip {1e3 * front.trips[0]:+.3f} mV (swap 0), {1e3 * front.trips[1]:+.3f} mV "
        f"(swap 1), extra offset {1e3 * front.offset:+.2f} mV; limiter swing moved {front.swing_db:+.1f} dB",
        f"adaptation model: no signal: front-end noise {1e3 * front.noise:.2f} mV rms white to "
        f"{NOISE_BANDWIDTH / 1e9:g} GHz, limiter output random full-swing NRZ at 10 GBd",
    ]
