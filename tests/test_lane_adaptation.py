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


def test_blocks_of_codes():
    print("codes 0, 12 and 31 lie in the blocks 0-7, 8-15 and 24-31, each one run of the Gray order")
    assert lane.block_of(0) == tuple(range(8)) and lane.block_of(12) == tuple(range(8, 16))
    assert lane.block_of(31) == tuple(range(24, 32)) and lane.FIRST_CODES == (0,) + tuple(range(24, 32))
    for start in range(0, 32, lane.AC_BLOCK):
        places = sorted(blocks.GRAY_CODES.index(code) for code in lane.block_of(start))
        assert places == list(range(places[0], places[0] + lane.AC_BLOCK))


def test_missing_code_of_a_fault():
    assert lane.missing_code("stage 2 has no simulated transfer at code 11") == 11
    assert lane.missing_code("the input network has no simulated transfer at code 3") == 3
    for garbled in ("stage 2 at code 5 with enable 0: the model's transfers have the ctle off exactly at code 0",
                    "stage 2 has no simulated transfer at code", ""):
        with pytest.raises(MeasurementError, match="no transfer for"):
            lane.missing_code(garbled)


def test_added_codes_join_the_first_run_and_keep_its_obuf(monkeypatch):
    asked = []

    def front_response(corner, codes):
        asked.append(list(codes))
        return unit_response(codes, obuf=1.0 + len(asked))
    monkeypatch.setattr(lane.blocks, "front_response", front_response)
    response = lane.add_codes(None, None, lane.FIRST_CODES)
    response = lane.add_codes(None, response, [16, 17, 18])
    assert asked == [sorted(lane.FIRST_CODES, key=blocks.gray_rank), sorted([16, 17, 18], key=blocks.gray_rank)]
    assert sorted(response["stages"][2]) == [0, 16, 17, 18] + list(range(24, 32))
    assert np.all(response["obuf"] == 2.0)
    with pytest.raises(MeasurementError, match="stage 3 has no simulated transfer at code 15"):
        response["stages"][3][15]
    monkeypatch.setattr(lane.blocks, "front_response", lambda corner, codes: unit_response(codes) | {"frequency": GRID[:-1]})
    with pytest.raises(MeasurementError, match="frequency grids"):
        lane.add_codes(None, response, [8])


def flat_inputs():
    return dict(fits={"long": adaptation.Flat(1.0)}, response=None, noise=4.5e-3,
                figures=FIGURES | {"det_cmp_decision_2mv_swap0_ns": 31.0, "det_cmp_decision_2mv_swap1_ns": 31.5})


def test_the_codes_found_block_by_block_are_those_of_every_code(tmp_path, monkeypatch):
    """scire_ctrl in Icarus around a flat channel and front end, as in test_adaptation: stage 1 steps
    from 31 to 0. With the AC at codes 0 and 24 to 31 first, the bench's look at the model (stage 3 at
    every code) or the logic's search reads codes outside it, and each adds its block: four rounds end
    ready at (0, 0, 0), the answer of the AC at every code, with the AC run once at every code."""
    asked = []

    def front_response(corner, codes):
        asked.append(tuple(sorted(codes)))
        return unit_response(codes)
    monkeypatch.setattr(lane.blocks, "front_response", front_response)
    spec = adapt_bench.case("flat", "long", "ready", eye_kind=None)

    every = flat_inputs() | {"response": unit_response(blocks.CODES)}
    whole, rounds = lane.adapt(object(), spec, every, tmp_path / "every")
    assert rounds == 1 and whole["ready"] and whole["codes"] == [0, 0, 0], whole

    inputs = flat_inputs() | {"response": lane.add_codes(None, None, lane.FIRST_CODES)}
    result, rounds = lane.adapt(object(), spec, inputs, tmp_path / "blocks")
    assert rounds == 4 and result["ready"] and result["codes"] == whole["codes"], result
    assert result["swing"] == whole["swing"] and result["decisions"] == whole["decisions"]
    assert asked[0] == lane.FIRST_CODES and len(asked) == 4
    assert sorted(asked[1:]) == [tuple(range(1, 8)), tuple(range(8, 16)), tuple(range(16, 24))]


def test_a_fault_that_names_a_simulated_code_fails(tmp_path):
    inputs = {"response": unit_response(lane.FIRST_CODES)}

    def run(folder, cases, inputs, corner):
        return [{"faults": ["stage 1 has no simulated transfer at code 30"]}]
    with pytest.raises(MeasurementError, match="read code 30, which was simulated"):
        lane.adapt(None, {}, inputs, tmp_path, run=run)


def test_an_adaptation_that_does_not_end_ready_fails_the_lane_with_no_figures(monkeypatch, capsys):
    print("the long case ends out of reach: the lane prints why and no figure, and exits 1")
    monkeypatch.setattr(lane, "Corner", lambda: SimpleNamespace(name="tt", folder=None, vdd=2.5, vdd_lv=1.2,
                                                                header="h", netlist="n"))
    monkeypatch.setattr(lane, "model_inputs", lambda corner, name: {"response": unit_response(blocks.CODES)})
    ended = {"faults": [], "ready": 0, "lock": 0, "oor": 1, "timeout": 0, "codes": [31, 31, 31], "settle_us": 1.0}
    monkeypatch.setattr(lane, "adapt", lambda corner, spec, inputs, folder: (ended, 1))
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


def test_a_code_that_the_bench_reads_before_the_case_adds_its_block(tmp_path, monkeypatch):
    print("the bench's look at the model reads code 9 without an AC run: block 8-15 is added, and the case "
          "runs again; a failure of another kind stops the lane")
    monkeypatch.setattr(lane.blocks, "front_response", lambda corner, codes: unit_response(codes))
    inputs = {"response": unit_response(lane.FIRST_CODES)}
    calls = []

    def run(folder, cases, inputs, corner):
        calls.append(folder.name)
        try:
            inputs["response"]["stages"][3][9]
        except MeasurementError as error:
            raise LogicError(f"the model at the corner failed: {error}") from error
        return [{"faults": [], "codes": [31, 31, 9]}]
    result, rounds = lane.adapt(None, {}, inputs, tmp_path, run=run)
    assert rounds == 2 and calls == ["adapt1", "adapt2"] and result["codes"] == [31, 31, 9]
    assert sorted(inputs["response"]["stages"][3]) == sorted(lane.FIRST_CODES + tuple(range(8, 16)))

    def broken(folder, cases, inputs, corner):
        raise LogicError("case long: the simulation failed")
    with pytest.raises(LogicError, match="simulation failed"):
        lane.adapt(None, {}, inputs, tmp_path, run=broken)
