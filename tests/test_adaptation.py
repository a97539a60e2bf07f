"""Known answers of the adaptation's front-end model (model/adaptation.py)."""
from types import SimpleNamespace

import numpy as np
import pytest

from model import adaptation

# block figures shaped like the tt benches' (pwrdet not logarithmic, limamp 37 mV a code)
FIGURES = {f"limamp_swing_code{code}_mv": 166.0 + 38.0 * code for code in range(16)}
FIGURES |= {"pwrdet_hf_zero_v": 1.282, "pwrdet_lf_zero_v": 1.287,
            "det_cmp_offset_swap0_mv": -0.03, "det_cmp_offset_swap1_mv": 0.03}
FIGURES |= {f"pwrdet_hf_out_{mv}mv_v": v for mv, v in zip((50, 100, 200, 400, 750), (1.290, 1.308, 1.357, 1.467, 1.639))}
FIGURES |= {f"pwrdet_lf_out_{mv}mv_v": v for mv, v in zip((50, 100, 200, 400, 750), (1.295, 1.312, 1.353, 1.412, 1.448))}
# filter corners, det_trim as the 8-bit cell is sized, det_sel of equal gains from both inputs
FIGURES |= {"pwrdet_hf_corner_mhz": 1000.0, "pwrdet_lf_corner_mhz": 200.0}
FIGURES |= {"det_trim_step_mv": 0.5625, "det_trim_range_low_mv": -72.0, "det_trim_range_high_mv": 71.4,
            "det_trim_largest_step_mv": 0.9, "det_trim_smallest_step_mv": 0.3, "det_trim_monotonic": 1}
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
    s = dict(a1=0, a2=0, a3=0, en2=0, en3=0, sw=0, lf=1, cal=0, trim=0, swap=0)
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
    for name in ("pwrdet_lf_out_200mv_v", "limamp_swing_code7_mv", "det_cmp_offset_swap1_mv", "pwrdet_hf_corner_mhz",
                 "pwrdet_lf_corner_mhz", "det_trim_step_mv", "det_trim_range_low_mv", "det_trim_range_high_mv",
                 "det_trim_monotonic", "det_sel_diff_5g_db", "det_sel_a_gain_1g_db", "det_sel_b_gain_100m_db"):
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
    assert len(names) == len(set(names)) == 4 + 16 + 6 + 6
    signs = {(spec["channel"], np.sign(spec["mismatch_hf_db"]), np.sign(spec["mismatch_lf_db"]),
              round(abs(spec["mismatch_lf_db"]) / adaptation.MISMATCH_SIGMA_LF_DB)) for spec in adapt_bench.CASES[4:20]}
    assert len(signs) == 16


def test_logic_around_a_flat_front_end(tmp_path):
    """scire_ctrl in Icarus around a flat channel and front end (alpha moves nothing) at the short
    waits: the 800 mV signal lies 0.8 dB above the limiter's largest swing, so the swing bisects to 15
    and the high-frequency power stays 0.35 dB above the reference's (less the 0.4 dB of the slower
    edges): stage 1 steps from 31 to 0 and the lane is ready at (0, 0, 0), the lf trim at the
    mismatch's code; with no signal the adaptation times out"""
    from model import adapt_bench
    inputs = dict(fits={"long": adaptation.Flat(1.0)}, response=None, figures=FIGURES | {
        "det_cmp_decision_2mv_swap0_ns": 31.0}, noise=4.5e-3)
    cases = [adapt_bench.case("flat", "long", "ready", lf=1.3, eye_kind=None),
             adapt_bench.case("flat_quiet", "long", "timeout", present=False, eye_kind=None)]
    done = {r["name"]: r for r in adapt_bench.run(tmp_path, cases, inputs, corner=object())}
    front = adaptation.FrontEnd(adaptation.Flat(1.0), None, FIGURES, mismatch_db={"hf": 0.0, "lf": 1.3})
    assert done["flat"]["passed"] and done["flat"]["codes"] == [0, 0, 0], done["flat"]
    assert done["flat"]["swing"] == 15 and done["flat"]["decisions"] == 8 + 8 + 1 + 4 + 8 + 1 + 32, done["flat"]
    assert front.excess_db() == pytest.approx(-0.43, abs=0.05)
    assert abs(done["flat"]["trim_lf"] - front.trim_code("lf", 4)) <= 1, done["flat"]
    assert done["flat_quiet"]["passed"] and not done["flat_quiet"]["ready"], done["flat_quiet"]


def test_garbled_block_figure_fails():
    for changes, match in (({"det_trim_step_mv": "x"}, "not a number"), ({"pwrdet_hf_corner_mhz": float("nan")}, "finite"),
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
    monkeypatch.setattr(adapt_bench.blocks, "block_bench", lambda corner, name: printed[name])
    inputs = adapt_bench.model_inputs(SimpleNamespace(name="tt"))
    front = adaptation.FrontEnd(flat, None, inputs["figures"])
    assert front.trim.step == pytest.approx(0.5625e-3) and front.corners["lf"] == pytest.approx(200e6)
    for drop, bench_name, figure in (("det_trim_range_high_mv", "det_trim", "range_high_mv"),
                                     ("det_sel_diff_1g_db", "det_sel", "diff_1g_db"),
                                     ("pwrdet_hf_corner_mhz", "pwrdet", "hf_corner_mhz")):
        printed = printed_benches(drop)
        with pytest.raises(MeasurementError, match=f"bench {bench_name} printed no {figure}"):
            adapt_bench.model_inputs(SimpleNamespace(name="tt"))
