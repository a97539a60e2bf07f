"""Known answers of the channel sweep (model/sweep.py): its channels, how a case ended and whether it
met the aim, and its table."""
import numpy as np
import pytest

from model import channel, sweep
from model.icarus import LogicError
from model.measure import MeasurementError


@pytest.mark.parametrize("loss_db, share", [(4, 0.9), (16, 0.6), (30, 0.3)])
def test_a_sweep_channel_reaches_its_loss_and_skin_share(loss_db, share):
    print(f"{loss_db} dB at 5 GHz with {100 * share:g} % in skin effect: the ladder within 0.05 dB and 0.01 of "
          f"its share, the fit within 0.06 dB")
    built = sweep.sweep_channel(loss_db, share)
    assert sweep.ladder_loss_db(built, 5e9) == pytest.approx(loss_db, abs=0.05)
    assert sweep.skin_share_of(built) == pytest.approx(share, abs=0.01)
    fit = sweep.fit_sweep_channel(built, loss_db, share)
    assert channel.loss_db(fit) == pytest.approx(loss_db, abs=0.06)


def test_sweep_channels_are_built_as_the_long_one():
    print("16 dB at 62.6 % skin is the long channel's C(f): its coefficients, 20 sections and 100 ps; "
          "4 dB keeps the short channel's 8 sections and 1 ns")
    long = sweep.LONG
    nepers = 16 / channel.NEPER_DB
    built = sweep.sweep_channel(16, long["skin"] * np.sqrt(5e9) / nepers)
    assert built["skin"] == pytest.approx(long["skin"], rel=0.01)
    assert built["dielectric"] == pytest.approx(long["dielectric"], rel=0.01)
    assert (built["sections"], built["ladder_delay"], built["total_delay"]) == pytest.approx((20, 100e-12, 3e-9))
    small = sweep.sweep_channel(4, 0.3)
    assert (small["sections"], small["ladder_delay"], small["total_delay"]) == pytest.approx((8, 40e-12, 1e-9))
    # the skin share is the part that grows as sqrt(f): all skin loses half at a quarter of 5 GHz
    assert sweep.ladder_loss_db(sweep.sweep_channel(10, 1.0), 1.25e9) == pytest.approx(5.0, abs=0.05)
    assert sweep.ladder_loss_db(sweep.sweep_channel(10, 0.0), 1.25e9) == pytest.approx(2.5, abs=0.05)


def test_a_garbled_channel_fails():
    for loss_db, share in ((0, 0.5), (-4, 0.5), (float("nan"), 0.5), (10, 1.5), (10, -0.1), (10, float("nan"))):
        with pytest.raises(channel.ChannelFitError):
            sweep.sweep_channel(loss_db, share)
    # a ladder that misses its stated loss or share is refused
    built = sweep.sweep_channel(10, 0.6)
    with pytest.raises(channel.ChannelFitError, match="loses"):
        sweep.fit_sweep_channel(built, 10.5, 0.6)
    with pytest.raises(channel.ChannelFitError, match="skin effect"):
        sweep.fit_sweep_channel(built, 10, 0.3)


def result(**changes):
    return dict(ready=1, lock=1, oor=0, timeout=0, codes=[31, 12, 0], faults=[]) | changes


def test_how_a_case_ended():
    assert sweep.ending(result()) == "ready"
    assert sweep.ending(result(ready=1, lock=0)) == "other"
    assert sweep.ending(result(ready=0, oor=1)) == "out_of_reach"
    assert sweep.ending(result(ready=0, timeout=1)) == "timeout"
    broken = result()
    del broken["lock"]
    with pytest.raises(LogicError, match="no lock"):
        sweep.ending(broken)


def test_the_aim():
    good, best = (0.2, 0.6), (0.21, 0.62)
    assert sweep.misses("ready", good, best) == []
    assert sweep.misses("out_of_reach", None, best) == []
    assert sweep.misses("timeout", None, best) == ["ended timeout"]
    # below the rows' limits, within 10 % of the best
    assert sweep.misses("ready", (0.039, 0.6), (0.04, 0.6)) == ["eye at the codes found below 40 mV or 0.3 UI"]
    assert sweep.misses("ready", (0.2, 0.29), (0.2, 0.3)) == ["eye at the codes found below 40 mV or 0.3 UI"]
    # more than 10 % below the best, in height or in width, and not the other way round
    far = ["eye at the codes found more than 10 % below the best reachable codes'"]
    assert sweep.misses("ready", (0.17, 0.6), (0.2, 0.6)) == far
    assert sweep.misses("ready", (0.2, 0.5), (0.2, 0.6)) == far
    assert sweep.misses("ready", (0.2, 0.6), (0.17, 0.5)) == []
    closed = sweep.misses("ready", (-0.01, 0.0), (0.1, 0.5))
    assert closed[0] == "ready with a closed eye" and len(closed) == 2
    assert sweep.misses("out_of_reach", None, best, ["stage 2 has no simulated transfer at code 3"])
    for garbled in (None, (float("nan"), 0.5), (0.1,)):
        with pytest.raises(MeasurementError, match="missing or not finite"):
            sweep.misses("ready", garbled, best)


def test_table_lists_every_case_and_each_miss():
    rows = [dict(loss_db=4, skin_share=0.3, fit_loss_db=3.995, ended="ready", codes=(9, 0, 0), eye=(0.5, 0.8),
                 best_codes=(9, 0, 0), best=(0.5, 0.8), misses=[]),
            dict(loss_db=30, skin_share=0.9, fit_loss_db=29.99, ended="ready", codes=(31, 31, 31), eye=(0.01, 0.1),
                 best_codes=(31, 31, 31), best=(0.01, 0.1), misses=["eye at the codes found below 40 mV or 0.3 UI"])]
    text = sweep.table(rows, "### tt")
    assert "| 4 | 30 | 3.995 | ready | 9,0,0 | 500.0, 0.800 | 9,0,0 | 500.0, 0.800 | met |" in text
    assert "| 30 | 90 | 29.990 | ready | 31,31,31 | 10.0, 0.100 | 31,31,31 | 10.0, 0.100 | MISSED |" in text
    assert "Cases that miss the aim: 1 of 2." in text
    assert "- 30 dB, 90 % skin: eye at the codes found below 40 mV or 0.3 UI" in text


def test_a_sweep_around_a_flat_front_end(tmp_path, monkeypatch):
    """Two channels through scire_ctrl in Icarus around a front end of unit gain at every code. A flat
    channel (test_adaptation's flat case): stage 1 steps from 31 to 0 and it is ready at (0, 0, 0),
    which are also the best reachable codes, as every code gives the same eye, so the aim is met. The
    4 dB channel at 90 % skin, which no code equalises here: its high-frequency power reads below the
    reference at full codes, and it ends out of reach, within the aim, though its eye is open: it is
    listed apart. The noise runs once for each set of codes."""
    from types import SimpleNamespace

    from test_adaptation import FIGURES
    from test_lane_adaptation import unit_response

    from model import adapt_bench, adaptation, blocks
    noise_runs = []
    monkeypatch.setattr(adapt_bench, "model_inputs", lambda corner: dict(
        fits={}, response=unit_response(blocks.CODES), noise=4.5e-3,
        figures=FIGURES | {"det_cmp_decision_2mv_swap0_ns": 31.0, "det_cmp_decision_2mv_swap1_ns": 31.5}))
    monkeypatch.setattr(sweep.blocks, "front_noise", lambda corner, codes, label: noise_runs.append(codes) or 2e-3)
    fitted = sweep.fit_sweep_channel
    monkeypatch.setattr(sweep, "fit_sweep_channel", lambda built, loss_db, share: adaptation.Flat(1.0) if share < 0.5
                        else fitted(built, loss_db, share))
    rows, figures = sweep.run_sweep(SimpleNamespace(name="tt", folder=tmp_path), losses=(4,), shares=(0.3, 0.9))
    flat, lossy = rows
    assert (flat["ended"], flat["codes"], flat["best_codes"], flat["misses"]) == ("ready", (0, 0, 0), (0, 0, 0), [])
    assert flat["eye"] == flat["best"] and flat["eye"][0] > 1.0 and flat["eye"][1] > 0.8
    assert (lossy["ended"], lossy["codes"], lossy["eye"], lossy["misses"]) == ("out_of_reach", (31, 31, 31), None, [])
    assert lossy["best"][0] > 0.5
    assert figures == dict(cases=2, ready=1, out_of_reach=1, missed=0, ready_closed=0, out_of_reach_open=1,
                           noise_runs=1)
    assert noise_runs == [(0, 0, 0)]
    text = sweep.table(rows, "### tt")
    assert "Cases that miss the aim: 0 of 2." in text
    assert "Out of reach though the best reachable codes open the eye to 40 mV and 0.3 UI: 1 of 2." in text
