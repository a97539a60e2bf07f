"""Known answers of the lane's adaptation ahead of its transient (model/lane.py) and of the codes that
bench model takes its eye rows at (model/bench.py)."""
from types import SimpleNamespace

import numpy as np
import pytest
from test_adaptation import FIGURES

from model import adapt_bench, adaptation, bench, blocks, lane
from model.icarus import LogicError
from model.measure import MeasurementError

GRID = np.geomspace(blocks.AC_START, blocks.AC_STOP, 185)


def unit_response(codes, obuf=1.0):
    """A front end of unit gain at every stage and code asked for, as blocks.front_response returns it."""
    ones = np.ones(GRID.size, dtype=complex)
    return {"frequency": GRID, "input": blocks.Transfers("the input network", [(code, ones) for code in codes]),
            "stages": {stage: blocks.Transfers(f"stage {stage}", [(code, ones) for code in codes])
                       for stage in range(1, blocks.STAGES + 1)}, "obuf": obuf * ones}


def flat_inputs():
    return dict(fits={"long": adaptation.Flat(1.0)}, response=None, noise=4.5e-3,
                figures=FIGURES | {"det_cmp_decision_2mv_swap0_ns": 31.0, "det_cmp_decision_2mv_swap1_ns": 31.5})


def test_the_lane_takes_the_codes_that_the_logic_finds(tmp_path, monkeypatch):
    """scire_ctrl in Icarus around a flat channel and front end, as in test_adaptation: stage 1 steps
    from 31 to 0, so the logic ends ready at (0, 0, 0), and those are the lane's codes."""
    inputs = flat_inputs() | {"response": unit_response(blocks.CODES)}
    monkeypatch.setattr(lane, "model_inputs", lambda corner, name: (inputs, 2.0))
    monkeypatch.setattr(adapt_bench, "CASES", [adapt_bench.case("long", "long", "ready", eye_kind=None)])
    codes, found_inputs, figures = lane.adaptation_codes(SimpleNamespace(name="flat"), "long", tmp_path)
    assert codes == (0, 0, 0) and found_inputs is inputs
    assert figures["adaptation_ac_cpu_s"] == 2.0 and figures["adaptation_settle_us"] > 0


def test_a_case_that_drove_the_model_without_a_transfer_fails_the_lane(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "model_inputs", lambda corner, name: ({}, 0.0))
    ended = {"faults": ["stage 1 has no simulated transfer at code 30"], "ready": 1, "lock": 1}
    monkeypatch.setattr(adapt_bench, "run", lambda folder, cases, inputs, corner: [ended])
    with pytest.raises(MeasurementError, match="no transfer for: stage 1 has no simulated transfer at code 30"):
        lane.adaptation_codes(SimpleNamespace(name="tt"), "long", tmp_path)


def test_an_adaptation_that_does_not_end_ready_fails_the_lane_with_no_figures(tmp_path, monkeypatch, capsys):
    print("the long case ends out of reach: the lane prints why and no figure, and exits 1")
    monkeypatch.setattr(lane, "Corner", lambda: SimpleNamespace(name="tt", folder=tmp_path, vdd=2.5, vdd_lv=1.2,
                                                                header="h", netlist="n"))
    monkeypatch.setattr(lane, "model_inputs", lambda corner, name: ({"response": unit_response(blocks.CODES)}, 0.0))
    ended = {"faults": [], "ready": 0, "lock": 0, "oor": 1, "timeout": 0, "codes": [31, 31, 31], "settle_us": 1.0}
    monkeypatch.setattr(adapt_bench, "run", lambda folder, cases, inputs, corner: [ended])
    monkeypatch.setattr(lane, "simulate", lambda *arguments, **keywords: pytest.fail("the lane simulated"))
    assert lane.main([]) == 1
    out, err = capsys.readouterr()
    assert "did not end ready" in err and "out of reach 1" in err
    assert " = " not in out


def test_cost_ratio():
    assert lane.cost_ratio(100.0, 400.0) == pytest.approx(0.25)
    assert lane.cost_ratio(500.0, 400.0) == pytest.approx(1.25)
    for adaptation_seconds, transient_seconds in ((100.0, 0.0), (float("nan"), 400.0), (-1.0, 400.0)):
        with pytest.raises(MeasurementError, match="no cost ratio"):
            lane.cost_ratio(adaptation_seconds, transient_seconds)


def test_missing_case_fails(monkeypatch):
    with pytest.raises(LogicError, match="no case 'nokit'"):
        lane.adaptation_codes(SimpleNamespace(name="tt"), "nokit", None)


def test_eye_rows_take_the_codes_found():
    print("long found (31, 12, 0), best (31, 31, 0): rows at the codes found, the best beside; short not "
          "ready: no rows, the best alone; 20 dB rows at its best")
    found = {"long": (31, 12, 0)}
    assert bench.eye_code_sets("long", found, (31, 31, 0)) == {"": (31, 12, 0), "best": (31, 31, 0)}
    assert bench.eye_code_sets("short", found, (14, 0, 0)) == {"best": (14, 0, 0)}
    assert bench.eye_code_sets("20db", found, (31, 31, 9)) == {"": (31, 31, 9)}


