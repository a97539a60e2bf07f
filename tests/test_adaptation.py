"""Known answers of the adaptation's front-end model (model/adaptation.py)."""
import collections
from types import SimpleNamespace

import numpy as np
import pytest

from model import adaptation

# block figures shaped like the tt benches' (pwrdet not logarithmic, limamp 37 mV a code)
FIGURES = {f"limamp_swing_code{code}_mv": 166.0 + 38.0 * code for code in range(16)} | {"limamp_gain_db": 26.0}
FIGURES |= {"pwrdet_hf_zero_v": 1.282, "pwrdet_lf_zero_v": 1.287,
            "det_cmp_offset_swap0_mv": -0.03, "det_cmp_offset_swap1_mv": 0.03}
FIGURES |= {f"pwrdet_hf_out_{mv}mv_v": v for mv, v in zip((50, 100, 200, 400, 750), (1.290, 1.308, 1.357, 1.467, 1.639))}
FIGURES |= {f"pwrdet_lf_out_{mv}mv_v": v for mv, v in zip((50, 100, 200, 400, 750), (1.295, 1.312, 1.353, 1.412, 1.448))}
# filter corners, det_trim as the 8-bit cell is sized, det_sel of equal gains from both inputs
FIGURES |= {"pwrdet_hf_corner_mhz": 1000.0, "pwrdet_lf_corner_mhz": 200.0}
FIGURES |= {"det_trim_step_mv": 0.5625, "det_trim_range_low_mv": -72.0, "det_trim_range_high_mv": 71.4}
FIGURES |= {f"det_sel_{side}_gain_{band}_db": 0.0 for side in "ab" for band in ("100m", "1g", "5g")}
FIGURES |= {f"det_sel_diff_{band}_db": 0.0 for band in ("100m", "1g", "5g")}


def selector(b_db, diff_db):
    """det_sel figures with b's gains and b - a at 100 MHz, 1 GHz and 5 GHz"""
    out = {}
    for band, b, d in zip(("100m", "1g", "5g"), b_db, diff_db):
        out |= {f"det_sel_b_gain_{band}_db": b, f"det_sel_a_gain_{band}_db": b - d, f"det_sel_diff_{band}_db": d}
    return out


def flat(f):
    return np.ones_like(np.asarray(f, float), dtype=complex)


def settings(**changes):
    s = dict(a1=0, a2=0, a3=0, en2=0, en3=0, sw=0, swen=1, lf=1, cal=0, trim=0, swap=0)
    return s | changes


def test_flat_channel_reads_equal_to_a_reference_of_the_same_swing():
    """a flat channel and front end scaled to the limiter's swing, with the limiter's edges: both
    detectors read the same in both modes; the transmitter's slower edges read less in high-pass mode"""
    swing = FIGURES["limamp_swing_code5_mv"] * 1e-3
    channel = lambda f: flat(f) * swing / adaptation.TRANSMIT_AMPLITUDE
    front = adaptation.FrontEnd(channel, None, FIGURES, edge=adaptation.BENCH_EDGE)
    for lf in (1, 0):
        v_sig, v_ref = front.readings(settings(sw=5, lf=lf))
        assert abs(v_sig - v_ref) < 1e-9, (lf, v_sig, v_ref)
    assert front.signal_mv((0, 0, 0), "lf") == pytest.approx(1e3 * swing, rel=1e-9)
    slow = adaptation.FrontEnd(channel, None, FIGURES)
    v_sig, v_ref = slow.readings(settings(sw=5, lf=0))
    assert -15e-3 < v_sig - v_ref < -3e-3


def test_doubling_the_signal_moves_the_reading_by_the_slope():
    """+6.02 dB at 200 mV moves the output by the curve's segment from 200 to 400 mV"""
    one = adaptation.FrontEnd(lambda f: flat(f) * 0.2 / adaptation.TRANSMIT_AMPLITUDE, None, FIGURES)
    two = adaptation.FrontEnd(lambda f: flat(f) * 0.4 / adaptation.TRANSMIT_AMPLITUDE, None, FIGURES)
    for lf, mode in ((1, "lf"), (0, "hf")):
        low, _ = one.readings(settings(lf=lf))
        high, _ = two.readings(settings(lf=lf))
        want = FIGURES[f"pwrdet_{mode}_out_400mv_v"] - FIGURES[f"pwrdet_{mode}_out_200mv_v"]
        assert high - low == pytest.approx(want, rel=0.05)


def test_detector_is_square_law_below_its_first_point():
    det = adaptation.detectors_from(FIGURES)["hf"]
    assert det.output(25) - det.zero == pytest.approx((det.outputs[0] - det.zero) / 4)
    assert det.output(0) == det.zero


def test_mismatch_sign_moves_the_trim_code_the_other_way():
    """+1.3 dB lf mismatch at swing code 4 wants about +1.3 dB x 7 mV/dB of trim; -1.3 dB the opposite"""
    codes = {}
    for sign in (1, -1):
        front = adaptation.FrontEnd(flat, None, FIGURES, mismatch_db={"hf": 0.9 * sign, "lf": 1.3 * sign})
        codes[sign] = (front.trim_code("lf", 4), front.trim_code("hf", 4))
    assert codes[1][0] > 5 and codes[-1][0] < -5
    assert codes[1][1] > 5 and codes[-1][1] < -5
    assert abs(codes[1][0] + codes[-1][0]) <= 2


def test_trim_raises_the_reference_and_comparator_follows():
    front = adaptation.FrontEnd(flat, None, FIGURES, mismatch_db={"hf": 0.0, "lf": 1.0})
    code = front.trim_code("lf", 4)
    assert front.compare(settings(sw=4, cal=1, trim=code - 3)) == 1
    assert front.compare(settings(sw=4, cal=1, trim=code + 3)) == 0


def test_swap_flips_the_sign_of_an_extra_offset():
    front = adaptation.FrontEnd(flat, None, FIGURES, offset=5e-3)
    assert front.compare(settings(sw=4, cal=1, swap=0)) == 0
    assert front.compare(settings(sw=4, cal=1, swap=1)) == 1


def test_no_signal_reads_less_than_the_limited_noise():
    front = adaptation.FrontEnd(flat, None, FIGURES, present=False)
    assert front.compare(settings(sw=0, lf=1)) == 0
    assert front.compare(settings(sw=0, lf=0)) == 0


def test_missing_block_figure_fails():
    for name in ("pwrdet_lf_out_200mv_v", "limamp_swing_code7_mv", "limamp_gain_db", "det_cmp_offset_swap1_mv", "pwrdet_hf_corner_mhz",
                 "pwrdet_lf_corner_mhz", "det_trim_step_mv", "det_trim_range_low_mv", "det_trim_range_high_mv",
                 "det_sel_diff_5g_db", "det_sel_a_gain_1g_db", "det_sel_b_gain_100m_db"):
        figures = {key: value for key, value in FIGURES.items() if key != name}
        with pytest.raises(adaptation.AdaptationError, match=name):
            adaptation.FrontEnd(flat, None, figures)


def test_falling_curve_and_wrong_enable_fail():
    figures = FIGURES | {"pwrdet_hf_out_400mv_v": 1.30}
    with pytest.raises(adaptation.AdaptationError, match="not rising"):
        adaptation.FrontEnd(flat, None, figures)
    front = adaptation.FrontEnd(flat, None, FIGURES)
    with pytest.raises(adaptation.AdaptationError, match="enable"):
        front.readings(settings(a2=5, en2=0))


def test_judge_of_a_case():
    from model import adapt_bench
    spec = adapt_bench.case("long", "long", "ready")
    done = dict(complete=True, faults=[], ready=1, lock=1, oor=0, timeout=0, to_state=0, settle_cycles=20000)
    assert adapt_bench.judge(done, spec, 1.0) == []
    assert adapt_bench.judge(done | dict(settle_cycles=70000), spec, 1.0) == ["settled after more than 400 us"]
    assert adapt_bench.judge(done, spec, 4.0) == ["settled after more than 400 us"]
    assert "expected ready" in adapt_bench.judge(done | dict(ready=0, oor=1), spec, 1.0)[0]
    assert adapt_bench.judge(done | dict(faults=["x"]), spec, 1.0)
    assert adapt_bench.judge({}, spec, 1.0) == ["no result"]
    far = adapt_bench.case("30db", "30db", "out_of_reach")
    assert adapt_bench.judge(done | dict(ready=0, lock=0, oor=1), far, 1.0) == []
    quiet = adapt_bench.case("no_signal", "long", "timeout", present=False)
    assert adapt_bench.judge(done | dict(ready=0, lock=0, timeout=1, to_state=3), quiet, 1.0) == []
    assert adapt_bench.judge(done | dict(ready=0, lock=0, timeout=1, to_state=4), quiet, 1.0)


def test_cases_cover_both_channels_and_every_sign():
    from model import adapt_bench
    names = [spec["name"] for spec in adapt_bench.CASES]
    assert len(names) == len(set(names)) == 4 + 16 + 6 + 6 + 5 + 8
    signs = {(spec["channel"], np.sign(spec["mismatch_hf_db"]), np.sign(spec["mismatch_lf_db"]),
              round(abs(spec["mismatch_lf_db"]) / adaptation.MISMATCH_SIGMA_LF_DB)) for spec in adapt_bench.CASES[4:20]}
    assert len(signs) == 16


def test_logic_around_a_flat_front_end(tmp_path):
    """scire_ctrl in Icarus around a flat channel and front end (alpha moves nothing) at the short
    waits: the 800 mV signal lies 0.8 dB above the limiter's largest swing, so the swing bisects to 15
    (at its limit) and the high-frequency power stays 0.35 dB above the reference's (less the 0.4 dB
    of the slower edges): stage 1 steps from 31 to 0 and the lane is ready at (0, 0, 0), the zero trim
    at the detectors' 3 mV zero offset (code 5), the lf trim at the mismatch's code; with no signal
    the adaptation times out in the signal check, each decision in the trace"""
    from model import adapt_bench
    inputs = dict(fits={"long": adaptation.Flat(1.0)}, response=None, figures=FIGURES | {
        "det_cmp_decision_2mv_swap0_ns": 31.0, "det_cmp_decision_2mv_swap1_ns": 31.5}, noise=4.5e-3)
    cases = [adapt_bench.case("flat", "long", "ready", lf=1.3, eye_kind=None, zero_offset_mv=3.0),
             adapt_bench.case("flat_quiet", "long", "timeout", present=False, eye_kind=None)]
    done = {r["name"]: r for r in adapt_bench.run(tmp_path, cases, inputs, corner=object())}
    front = adaptation.FrontEnd(adaptation.Flat(1.0), None, FIGURES, mismatch_db={"hf": 0.0, "lf": 1.3},
                                zero_offset=3e-3)
    flat = done["flat"]
    assert flat["passed"] and flat["codes"] == [0, 0, 0], flat
    assert flat["swing"] == 15 and flat["sw_lim"] == 1, flat
    counts = collections.Counter(step["state"] for step in flat["trace"])
    assert {state: counts[state] for state in ("SIGNAL", "SWING", "ENGAGE", "SEARCH")} == dict(
        SIGNAL=1, SWING=4, ENGAGE=1, SEARCH=32), counts
    assert all(1 <= counts[state] <= 8 for state in ("ZERO_TRIM", "LF_TRIM", "HF_TRIM")), counts
    assert flat["decisions"] == sum(counts.values()), flat
    assert front.excess_db() == pytest.approx(-0.43, abs=0.05)
    assert abs(flat["trim_zero"] - 5) <= 1 and front.trim_code("lf", 0, enabled=False) == 5, flat
    assert abs(flat["trim_lf"] - front.trim_code("lf", 4)) <= 1, flat
    assert len(flat["trace"]) == flat["decisions"]
    zero, signal = counts["ZERO_TRIM"], counts["ZERO_TRIM"] + counts["LF_TRIM"]
    assert [step["state"] for step in flat["trace"][:zero + 1]] == ["ZERO_TRIM"] * zero + ["LF_TRIM"]
    assert all(step["swen"] == 0 for step in flat["trace"][:zero]) and flat["trace"][zero]["swen"] == 1
    assert flat["trace"][signal]["state"] == "SIGNAL" and flat["trace"][signal]["trim"] == flat["trim_zero"] + 27
    assert flat["trace"][signal]["swen"] == 0 and flat["trace"][signal]["cal"] == 0
    quiet = done["flat_quiet"]
    assert quiet["passed"] and not quiet["ready"], quiet
    first = next(index for index, step in enumerate(quiet["trace"]) if step["state"] == "SIGNAL")
    assert {step["state"] for step in quiet["trace"][first:]} == {"SIGNAL"} and len(quiet["trace"]) - first > 100


def test_garbled_block_figure_fails():
    for changes, match in (({"det_trim_step_mv": "x"}, "not a number"), ({"pwrdet_hf_corner_mhz": float("nan")}, "finite"),
                           ({"limamp_gain_db": "high"}, "not a number"),
                           ({"det_trim_step_mv": 0.0}, "not positive"), ({"det_trim_range_low_mv": 5.0}, "span"),
                           ({"pwrdet_lf_corner_mhz": -200.0}, "corner"), ({"det_sel_diff_1g_db": 0.5}, "b minus a")):
        with pytest.raises(adaptation.AdaptationError, match=match):
            adaptation.FrontEnd(flat, None, FIGURES | changes)


def test_trim_step_and_range_are_the_benchs():
    """a made-up det_trim of 0.37 mV a code, -40 to +30 mV: code c shifts the reference by exactly
    0.37 c mV, held at the range's ends; codes beyond the logic's 8 bits are refused"""
    figures = FIGURES | {"det_trim_step_mv": 0.37, "det_trim_range_low_mv": -40.0, "det_trim_range_high_mv": 30.0}
    front = adaptation.FrontEnd(flat, None, figures)
    _, zero = front.readings(settings(sw=4, cal=1, trim=0))
    for code, mv in ((1, 0.37), (10, 3.7), (-20, -7.4), (81, 29.97), (82, 30.0), (127, 30.0), (-108, -39.96),
                     (-109, -40.0), (-128, -40.0)):
        _, ref = front.readings(settings(sw=4, cal=1, trim=code))
        assert 1e3 * (ref - zero) == pytest.approx(mv, abs=1e-9), code
    for code in (128, -129):
        with pytest.raises(adaptation.AdaptationError, match="outside"):
            front.readings(settings(sw=4, cal=1, trim=code))
    mismatched = adaptation.FrontEnd(flat, None, figures, mismatch_db={"hf": 0.0, "lf": 1.0})
    v_sig, v_ref = mismatched.readings(settings(sw=4, cal=1, trim=0))
    assert mismatched.trim_code("lf", 4) == round((v_sig - v_ref) / 0.37e-3)
    text = " ".join(adaptation.assumptions(front))
    assert "0.37 mV a code" in text and "-128..127" in text and "-40.0 to +30.0 mV" in text


def test_filter_corners_are_the_benchs():
    """made-up corners of 1.5 GHz and 120 MHz: each filter passes half its power at its corner, and a
    higher high-pass corner reads the transmitter's slower edges less against the limiter's"""
    figures = FIGURES | {"pwrdet_hf_corner_mhz": 1500.0, "pwrdet_lf_corner_mhz": 120.0}
    front = adaptation.FrontEnd(flat, None, figures)
    assert front.corners == {"hf": 1.5e9, "lf": 120e6}
    assert adaptation.weight(np.array([1.5e9, 3e9]), "hf", front.corners) == pytest.approx([0.5, 0.8])
    assert adaptation.weight(np.array([120e6]), "lf", front.corners) == pytest.approx([0.5])
    swing = FIGURES["limamp_swing_code5_mv"] * 1e-3
    channel = lambda f: flat(f) * swing / adaptation.TRANSMIT_AMPLITUDE
    gaps = []
    for corners in (FIGURES, figures):
        v_sig, v_ref = adaptation.FrontEnd(channel, None, corners).readings(settings(sw=5, lf=0))
        gaps.append(v_sig - v_ref)
    assert gaps[1] < gaps[0] < 0
    assert "high-pass 1500 MHz, lf low-pass 120 MHz" in " ".join(adaptation.assumptions(front))


def test_selector_difference_is_a_gain_of_the_signal_path():
    """det_sel's b - a of +0.3 dB makes the signal read 0.3 dB less in normal operation and -0.3 dB
    0.3 dB more, at every frequency when flat; with cal high both detectors read the limiter through
    b, so the difference does not enter and an insertion common to both leaves them equal"""
    codes = (0, 0, 0)
    base = adaptation.FrontEnd(flat, None, FIGURES)
    for d in (0.3, -0.3):
        front = adaptation.FrontEnd(flat, None, FIGURES | selector((0.0, 0.0, 0.0), (d, d, d)))
        for mode, lf in (("hf", 0), ("lf", 1)):
            assert front.signal_mv(codes, mode) / base.signal_mv(codes, mode) == pytest.approx(10 ** (-d / 20))
            v_sig, v_ref = front.readings(settings(lf=lf))
            b_sig, b_ref = base.readings(settings(lf=lf))
            assert v_ref == b_ref
            assert np.sign(b_sig - v_sig) == np.sign(d) and abs(v_sig - b_sig) > 1e-3
            assert front.readings(settings(sw=4, lf=lf, cal=1)) == base.readings(settings(sw=4, lf=lf, cal=1))
    # a difference at 5 GHz only moves the high-pass reading far more than the lf one
    front = adaptation.FrontEnd(flat, None, FIGURES | selector((0.0, 0.0, 0.0), (0.0, 0.0, 0.5)))
    hf_db = 20 * np.log10(base.signal_mv(codes, "hf") / front.signal_mv(codes, "hf"))
    lf_db = 20 * np.log10(base.signal_mv(codes, "lf") / front.signal_mv(codes, "lf"))
    assert 0.1 < hf_db < 0.5 and 0 < lf_db < hf_db / 5
    # an insertion of 2 dB common to both: with cal high both still read alike, each lower
    common = adaptation.FrontEnd(flat, None, FIGURES | selector((-2.0, -2.0, -2.0), (0.0, 0.0, 0.0)))
    v_sig, v_ref = common.readings(settings(sw=4, cal=1))
    b_sig, b_ref = base.readings(settings(sw=4, cal=1))
    assert v_sig == pytest.approx(v_ref, abs=1e-12) and v_ref < b_ref - 1e-3
    assert common.signal_mv(codes, "lf") / base.signal_mv(codes, "lf") == pytest.approx(10 ** (-2 / 20))
    assert common.matched_swing() == pytest.approx(base.matched_swing())


def printed_benches(drop=None):
    """What the adaptation's block benches would print: FIGURES under the bench's own names, less drop"""
    printed = {}
    for name, figures in adaptation.ADAPTATION_BENCHES.items():
        printed[name] = {figure: FIGURES.get(f"{name}_{figure}", 1.0) for figure in figures
                         if f"{name}_{figure}" != drop}
    return printed


def test_model_inputs_take_every_figure_from_its_bench(monkeypatch):
    """the figures that bench.ADAPTATION_BENCHES names are those that the model reads; a bench that
    does not print one of them stops the model with its name"""
    from model import adapt_bench
    from model.measure import MeasurementError
    printed = printed_benches()
    monkeypatch.setattr(adapt_bench.channel, "fit_channel", lambda name: adaptation.Flat(1.0))
    monkeypatch.setattr(adapt_bench.blocks, "front_response", lambda corner: None)
    monkeypatch.setattr(adapt_bench.blocks, "front_noise", lambda corner, codes, label: 4.5e-3)
    monkeypatch.setattr(adapt_bench.blocks, "block_bench", lambda corner, name, loop_only: printed[name])
    inputs = adapt_bench.model_inputs(SimpleNamespace(name="tt"))
    front = adaptation.FrontEnd(flat, None, inputs["figures"])
    assert front.trim.step == pytest.approx(0.5625e-3) and front.corners["lf"] == pytest.approx(200e6)
    for drop, bench_name, figure in (("det_trim_range_high_mv", "det_trim", "range_high_mv"),
                                     ("det_sel_diff_1g_db", "det_sel", "diff_1g_db"),
                                     ("pwrdet_hf_corner_mhz", "pwrdet", "hf_corner_mhz")):
        printed = printed_benches(drop)
        with pytest.raises(MeasurementError, match=f"bench {bench_name} printed no {figure}"):
            adapt_bench.model_inputs(SimpleNamespace(name="tt"))


def flat_response(stage3_db_a_code=0.0):
    """A front end of unit gain at every code but stage 3, which loses stage3_db_a_code (dB) for
    every code from 30 down to 1, flat in frequency (code 0, the ctle off, at unit gain)"""
    f = np.array([1e6, 1e9, 20e9, 40e9])
    ones = {code: np.ones(f.size, complex) for code in range(32)}
    stage3 = {code: np.full(f.size, 10 ** (-(31 - code) * stage3_db_a_code / 20), complex) for code in range(1, 32)}
    stage3[0] = ones[0]
    return dict(frequency=f, input=ones, obuf=np.ones(f.size, complex), stages={1: ones, 2: ones, 3: stage3})


def test_swing_dac_off_leaves_the_reference_at_its_zero():
    """swen low: the reference detector reads its zero plus the trim, whatever the swing code, and with
    cal high so does the signal detector, plus its own zero offset"""
    front = adaptation.FrontEnd(flat, None, FIGURES, zero_offset=3e-3)
    for lf, mode in ((1, "lf"), (0, "hf")):
        zero = FIGURES[f"pwrdet_{mode}_zero_v"]
        for sw in (0, 9):
            v_sig, v_ref = front.readings(settings(sw=sw, swen=0, lf=lf, cal=1, trim=10))
            assert v_ref == pytest.approx(zero + 10 * 0.5625e-3, abs=1e-12)
            assert v_sig == pytest.approx(zero + 3e-3, abs=1e-12)
        _, on = front.readings(settings(sw=9, swen=1, lf=lf, cal=1))
        assert on > zero + 10e-3


def test_zero_trim_and_threshold_follow_the_zero_offset():
    """a signal detector 3 mV above the reference at zero input wants 3 / 0.5625 = 5.3, so code 5, and
    the threshold is 27 codes (15.2 mV) above it; -3 mV the other way"""
    for offset, code in ((3e-3, 5), (-3e-3, -5), (0.0, 0)):
        front = adaptation.FrontEnd(flat, None, FIGURES, zero_offset=offset)
        assert front.trim_code("lf", 0, enabled=False) == code
        assert front.threshold_code() == code + 27
    assert 1e3 * adaptation.THRESHOLD_CODES * 0.5625e-3 == pytest.approx(15.19, abs=0.01)


def test_signal_check_margin_separates_a_signal_from_noise():
    """at the threshold an 800 mV flat signal reads far above it; 4.5 mV of noise far below, at both
    signs of the pair's lf mismatch at 3 sigma"""
    for lf_db in (1.35, -1.35):
        mismatch = {"hf": 0.0, "lf": lf_db}
        assert adaptation.FrontEnd(flat, None, FIGURES, mismatch_db=mismatch).signal_margin() > 50e-3
        quiet = adaptation.FrontEnd(flat, None, FIGURES, mismatch_db=mismatch, present=False)
        assert -15.2e-3 < quiet.signal_margin() < -10e-3


def test_tanh_fluctuation_known_answers():
    """small gain: G sigma; unbounded gain without offset: the full swing; an offset of many swings
    over the gain leaves almost nothing; the offset's sign does not matter"""
    assert np.sqrt(adaptation.tanh_fluctuation(1.0, 10.0, 1e-3, 0.0)) == pytest.approx(10e-3, rel=1e-3)
    assert np.sqrt(adaptation.tanh_fluctuation(0.2, 1e5, 1e-3, 0.0)) == pytest.approx(0.2, rel=1e-2)
    assert np.sqrt(adaptation.tanh_fluctuation(0.2, 100.0, 1e-3, 20e-3)) < 1e-3
    assert adaptation.tanh_fluctuation(0.2, 20.0, 4e-3, 3e-3) == pytest.approx(
        adaptation.tanh_fluctuation(0.2, 20.0, 4e-3, -3e-3))
    assert adaptation.tanh_fluctuation(0.2, 20.0, 4e-3, 3e-3) < adaptation.tanh_fluctuation(0.2, 20.0, 4e-3, 0.0)


def test_no_signal_limiters_read_in_order():
    """with no signal the static limiter reads nothing, the gain limiter less with an offset than
    without, and a gain of 26 dB on 4.5 mV rms stays below the full-swing random reference; with a
    signal the limiter kind does not matter"""
    readings = {}
    for kind, offset in (("static", 0.0), ("gain", 7.75e-3), ("gain", 0.0), ("limited", 0.0)):
        front = adaptation.FrontEnd(flat, None, FIGURES, present=False, limiter=kind, limiter_offset=offset)
        readings[kind, offset] = [front.reference_mv(4, mode) for mode in ("lf", "hf")]
    assert readings["static", 0.0] == [0.0, 0.0]
    for mode in (0, 1):
        assert 0 < readings["gain", 7.75e-3][mode] < readings["gain", 0.0][mode] < readings["limited", 0.0][mode]
    fronts = [adaptation.FrontEnd(flat, None, FIGURES, limiter=kind) for kind in adaptation.LIMITERS]
    assert len({front.reference_mv(4, "lf") for front in fronts}) == 1
    with pytest.raises(adaptation.AdaptationError, match="unknown limiter"):
        adaptation.FrontEnd(flat, None, FIGURES, limiter="ideal")


def test_lf_corner_factor_and_selector_shift():
    """the lf corner at +25% is 250 MHz; det_sel's b - a moved by +0.1 dB makes the signal read 0.1 dB
    less in both modes and -0.1 dB 0.1 dB more"""
    assert adaptation.FrontEnd(flat, None, FIGURES, lf_corner_factor=1.25).corners["lf"] == pytest.approx(250e6)
    assert adaptation.FrontEnd(flat, None, FIGURES, lf_corner_factor=0.75).corners["hf"] == pytest.approx(1e9)
    with pytest.raises(adaptation.AdaptationError, match="not positive"):
        adaptation.FrontEnd(flat, None, FIGURES, lf_corner_factor=0.0)
    base = adaptation.FrontEnd(flat, None, FIGURES)
    for shift in (0.1, -0.1):
        moved = adaptation.FrontEnd(flat, None, FIGURES, select_db=shift)
        for mode in ("lf", "hf"):
            ratio_db = 20 * np.log10(moved.signal_mv((0, 0, 0), mode) / base.signal_mv((0, 0, 0), mode))
            assert ratio_db == pytest.approx(-shift, abs=1e-9)
        assert moved.reference_mv(4, "lf") == base.reference_mv(4, "lf")


def test_matched_code_and_floor():
    """a flat signal 1% above code 5's swing ends the match at 5; one 1% below code 0's at the floor"""
    for scale, want in ((1.01 * 204e-3 * 1.0, (1, False)), (1.01 * 356e-3, (5, False)), (0.99 * 166e-3, (0, True))):
        channel = lambda f, scale=scale: flat(f) * scale / adaptation.TRANSMIT_AMPLITUDE
        front = adaptation.FrontEnd(channel, None, FIGURES, edge=adaptation.BENCH_EDGE)
        assert front.matched_code() == want, scale


def test_reach_loss_is_stage_3s_own():
    """stage 3 losing 0.25 dB a code below 31 gives up exactly 0.25 (31 - c) dB; the excess at the
    reach code falls by that much"""
    front = adaptation.FrontEnd(flat, flat_response(0.25), FIGURES)
    for code in (31, 20, 13, 1):
        assert front.reach_loss_db(code) == pytest.approx(0.25 * (31 - code), abs=1e-9)
        assert front.excess_db() - front.excess_db((31, 31, code)) == pytest.approx(0.25 * (31 - code), abs=1e-9)


def test_reach_codes_part_the_channels():
    """20 dB 7 dB over and 30 dB 2 dB over, 0.25 dB a code: codes 4 to 22 part them, best 2.5 dB at 13;
    with the channels' excesses swapped no code does"""
    from model import adapt_bench
    loss = {c: 0.25 * (31 - c) for c in adapt_bench.STAGE3_CODES}
    table = {"20db": dict(excess_code_db=7.0, loss_db=loss), "30db": dict(excess_code_db=2.0, loss_db=loss)}
    codes = adapt_bench.reach_codes(table)
    assert sorted(codes) == list(range(4, 23))
    assert codes[13] == pytest.approx(2.5) and max(codes.values()) == pytest.approx(2.5)
    swapped = {"20db": table["30db"], "30db": table["20db"]}
    assert adapt_bench.reach_codes(swapped) == {}


def test_reach_table_at_a_known_front_end():
    """a flat 20 dB stand-in 1% above code 5's swing: matched at 5; the engagements' lf decisions read
    more, less and more, so the reach step sees code 6; its excess over code 6, less 0.5 dB a code at
    the reach code"""
    from model import adapt_bench
    scale = 1.01 * 356e-3 / adaptation.TRANSMIT_AMPLITUDE
    inputs = dict(fits={"20db": adaptation.Flat(scale)}, response=flat_response(0.5), figures=FIGURES, noise=4.5e-3)
    row = adapt_bench.reach_table(inputs, 20)["20db"]
    front = adaptation.FrontEnd(adaptation.Flat(scale), flat_response(0.5), FIGURES)
    assert (row["code"], row["floor"], row["reach_swing"]) == (5, False, 6)
    assert row["excess_code_db"] == pytest.approx(front.excess_db(swing_code=6))
    assert front.excess_db(swing_code=5) - front.excess_db(swing_code=6) == pytest.approx(20 * np.log10(394 / 356), abs=0.05)
    assert row["margin_db"] == pytest.approx(row["excess_code_db"] - 5.5)
    assert row["loss_db"][20] == pytest.approx(5.5)


def test_settings_without_swen_fail():
    front = adaptation.FrontEnd(flat, None, FIGURES)
    s = settings()
    del s["swen"]
    with pytest.raises(adaptation.AdaptationError, match="swen"):
        front.readings(s)


def test_rtl_parameter_reads_sized_literals(tmp_path):
    from model import adapt_bench
    from model.icarus import LogicError
    source = tmp_path / "top.sv"
    source.write_text("module top #(\n  parameter int SETTLE = 407,   // wait\n  parameter logic [4:0] REACH_CODE = 5'd18,\n"
                      "  parameter logic [7:0] MASK = 8'hA5, parameter B = 4'b1010\n) ();\nendmodule\n")
    assert adapt_bench.rtl_parameter("SETTLE", source) == 407
    assert adapt_bench.rtl_parameter("REACH_CODE", source) == 18
    assert adapt_bench.rtl_parameter("MASK", source) == 0xA5
    assert adapt_bench.rtl_parameter("B", source) == 10
    with pytest.raises(LogicError, match="no parameter T_ADAPT"):
        adapt_bench.rtl_parameter("T_ADAPT", source)


def test_adapt_states_come_from_the_enum(tmp_path):
    from model import adapt_cases
    source = tmp_path / "adapt.sv"
    source.write_text("typedef enum logic [3:0] {\n  IDLE, ZERO_TRIM, // first\n  SIGNAL\n} st_t;\n")
    assert adapt_cases.adapt_states(source) == ("IDLE", "ZERO_TRIM", "SIGNAL")
    source.write_text("module adapt; endmodule\n")
    with pytest.raises(RuntimeError, match="no state enum"):
        adapt_cases.adapt_states(source)


def test_case_refuses_an_unknown_change():
    from model import adapt_bench
    with pytest.raises(ValueError, match="unknown changes swing"):
        adapt_bench.case("x", "long", "ready", swing=4.0)


def test_model_cases_are_cases_and_expect_their_endings():
    from model import adapt_bench
    specs = {spec["name"]: spec for spec in adapt_bench.CASES}
    assert set(adapt_bench.MODEL_CASES) <= set(specs)
    for name in adapt_bench.MODEL_CASES:
        want = "out_of_reach" if specs[name]["channel"] == "30db" else "ready"
        assert specs[name]["expect"] == want, name
    assert specs["30db_lf_corner+25pct"]["lf_corner_factor"] == 1.25
    assert specs["30db_swing-8.5db"]["swing_db"] == -8.5 and specs["20db_swing+4db"]["swing_db"] == 4.0
    quiet = [spec for spec in adapt_bench.CASES if not spec["present"]]
    assert {spec["limiter"] for spec in quiet} == set(adaptation.LIMITERS)
    assert all(spec["expect"] == "timeout" for spec in quiet)


def test_trace_plot_and_its_missing_input(tmp_path):
    from model import adapt_trace
    steps = [dict(us=10.0 * k, state=("ZERO_TRIM", "SIGNAL", "SEARCH")[k % 3], decision=("more", "less", "equal")[k % 3],
                  a1=31 - k, a2=0, a3=0, en2=0, en3=0, sw=k % 16, swen=1, lf=1, cal=0, trim=k - 5) for k in range(12)]
    result = dict(ready=1, oor=0, timeout=0, codes=[20, 0, 0], decisions=12, trace=steps)
    for name in ("long", "short"):
        (tmp_path / f"{name}.json").write_text(__import__("json").dumps(result))
    out = tmp_path / "trace.png"
    assert adapt_trace.main([str(tmp_path), str(out), "--run", "test run"]) == 0
    assert out.stat().st_size > 1000
    (tmp_path / "short.json").write_text(__import__("json").dumps(result | dict(trace=[])))
    assert adapt_trace.main([str(tmp_path), str(out), "--run", "test run"]) == 1
    (tmp_path / "short.json").unlink()
    with pytest.raises(adapt_trace.TraceError, match="no result"):
        adapt_trace.load_trace(tmp_path, "short")
    (tmp_path / "long.json").write_text(__import__("json").dumps(result | dict(trace=steps[::-1])))
    with pytest.raises(adapt_trace.TraceError, match="time order"):
        adapt_trace.load_trace(tmp_path, "long")


def test_short_waits_cover_the_comparators_decision(tmp_path):
    """the short waits' CMP_WAIT of 10 cycles less the synchroniser's 2 leaves 51.2 ns after a swap: a
    comparator of 37 ns at either swap runs, one of 52 ns at swap 1 alone is refused before any build"""
    from model import adapt_bench
    from model.icarus import LogicError
    assert (adapt_bench.SHORT["CMP_WAIT"] - adapt_bench.SYNCHRONISER_CYCLES) * 6.4 == pytest.approx(51.2)
    slow = FIGURES | {"det_cmp_decision_2mv_swap0_ns": 37.0, "det_cmp_decision_2mv_swap1_ns": 52.0}
    inputs = dict(fits={"long": adaptation.Flat(1.0)}, response=None, figures=slow, noise=4.5e-3)
    with pytest.raises(LogicError, match="short waits: CMP_WAIT 10 clk_ref cycles leave det_cmp less than its 52.0 ns"):
        adapt_bench.run(tmp_path, [adapt_bench.case("flat", "long", "ready", eye_kind=None)], inputs, corner=object())
    assert not (tmp_path / "sim_short").exists()
