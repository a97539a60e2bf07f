"""Known-answer tests of the model's lane prediction and its agreement with the lane, on synthetic
responses (pure gains and delays) that need no ngspice."""
from types import SimpleNamespace

import numpy as np
import pytest

from model import bench, blocks, eyes, lane
from model.eye import AMPLITUDE, UNIT_INTERVAL
from model.measure import MeasurementError, eye_bits, prbs7, window_eye

GRID = np.geomspace(blocks.AC_START, blocks.AC_STOP, 185)
FRONT_DELAY = 123e-12       # input network, three stages and obuf together
FRONT_GAIN = 0.75


def delay(f, seconds):
    return np.exp(-2j * np.pi * np.asarray(f) * seconds)


def flat_channel(f):
    return np.ones(np.shape(f), dtype=complex)


def pure_delay_response(codes=blocks.CODES):
    """A front end whose input, stages and obuf are pure gains and delays: gain FRONT_GAIN and delay
    FRONT_DELAY at every code, stage 2 at 1.5 and stage 3 at 1/1.5 so that an inverted stage shows."""
    stages = {1: (1.0, 20e-12), 2: (1.5, 30e-12), 3: (1 / 1.5, 40e-12)}
    response = {"frequency": GRID, "input": {code: FRONT_GAIN * delay(GRID, 10e-12) for code in codes},
                "stages": {stage: {code: gain * delay(GRID, seconds) for code in codes}
                           for stage, (gain, seconds) in stages.items()},
                "obuf": delay(GRID, FRONT_DELAY - 100e-12)}
    return response


def test_lane_transfer_puts_the_delay_back():
    print("a channel of 0.5, a front end of 0.75 and 123 ps, and 1 ns put back: 0.375 behind 1.123 ns")
    transfer = eyes.lane_transfer(lambda f: 0.5 * flat_channel(f), pure_delay_response(), (31, 16, 0), 1e-9)
    f = GRID[GRID < 30e9][::20]
    assert transfer(f) == pytest.approx(0.5 * FRONT_GAIN * delay(f, 1e-9 + FRONT_DELAY), rel=1e-9)
    dense = np.linspace(1e9, 30e9, 2901)
    group = -np.gradient(np.unwrap(np.angle(transfer(dense))), 2 * np.pi * dense)
    assert group == pytest.approx(np.full(dense.size, 1e-9 + FRONT_DELAY), rel=1e-6)


def test_lane_waveform_of_a_pure_delay():
    print("each bit sent from 2 ns reaches the slicer 3 ns (channel) + 123 ps later at +-0.8 V x 0.75")
    bits = prbs7(300, seed=lane.PRBS_SEED)
    start = 2e-9
    time, waveform = bench.lane_waveform("long", flat_channel, pure_delay_response(), (31, 16, 0), bits, start)
    arrival = start + 3e-9 + FRONT_DELAY
    index = np.arange(bits.size)
    centres = np.interp(arrival + (index + 0.5) * UNIT_INTERVAL, time, waveform)
    assert centres == pytest.approx((2.0 * bits - 1) * AMPLITUDE * FRONT_GAIN, abs=0.01 * AMPLITUDE)
    # the edges between unequal bits cross zero
    changes = np.flatnonzero(np.diff(bits)) + 1
    edges = np.interp(arrival + changes * UNIT_INTERVAL, time, waveform)
    assert np.abs(edges).max() < 0.02 * AMPLITUDE


def stub_prediction(monkeypatch, clock_delay=6e-12):
    monkeypatch.setattr(bench.channel, "fit_channel", lambda name: flat_channel)
    monkeypatch.setattr(bench.blocks, "front_response", lambda corner, codes: pure_delay_response(codes))
    monkeypatch.setattr(bench.blocks, "clock_delay", lambda corner: clock_delay)


def test_lane_prediction_of_a_pure_delay(monkeypatch):
    print("the lane's 581 bits from 2 ns: latency 3.173 ns (delay and half a UI), the middle of bit 0 at "
          "5.173 ns, a full-height eye 1.2 V high and about 1 UI wide over bits 160 to 545")
    stub_prediction(monkeypatch)
    bits = prbs7(581, seed=lane.PRBS_SEED)
    predicted = bench.lane_prediction(None, "long", (31, 16, 0), bits, 2e-9, 16e-9)
    assert predicted["latency"] == pytest.approx(3e-9 + FRONT_DELAY + UNIT_INTERVAL / 2, abs=2e-12)
    assert predicted["centre"] == pytest.approx(2e-9 + 3e-9 + FRONT_DELAY + UNIT_INTERVAL / 2, abs=2e-12)
    assert predicted["height"] == pytest.approx(2 * AMPLITUDE * FRONT_GAIN, rel=0.01)
    assert predicted["width"] > 0.95
    assert predicted["span"] == (160, 546)
    assert predicted["clock_delay"] == 6e-12 and predicted["source_crossing"] == 10e-12
    # the bench clock then sits 3 ps early at the middle: 5.173 ns less 3, 10 and 6 ps, modulo 200 ps
    assert lane.clock_placement(predicted) == pytest.approx((5.173e-9 - 19e-12) % 200e-12, abs=2e-12)


def synthetic_ac_runs(codes):
    """AC runs of the front end as ngspice would write them, from known transfers at every code."""
    def gains(code):
        return {"input": 0.5 * delay(GRID, 10e-12), 1: (1 + code / 31) * delay(GRID, 7e-12),
                2: (1 + 2 * code / 31) * delay(GRID, 14e-12), 3: (3 - code / 31) * delay(GRID, 21e-12),
                "obuf": 2 * delay(GRID, 5e-12)}

    runs = []
    for code in codes:
        known = gains(code)
        nodes = {"in": known["input"]}
        nodes["s1"] = nodes["in"] * known[1]
        nodes["s2"] = nodes["s1"] * known[2]
        nodes["s3"] = nodes["s2"] * known[3]
        nodes["d"] = nodes["s3"] * known["obuf"]
        run = {"frequency": GRID.astype(complex)}
        for node, value in nodes.items():
            run[f"v(x1.{node}p)"], run[f"v(x1.{node}n)"] = 0.5 * value, -0.5 * value
        runs.append(run)
    return runs, gains


@pytest.mark.parametrize("codes", [(0, 16, 31), (7,)])
def test_front_response_divides_each_node_by_the_one_before(tmp_path, monkeypatch, codes):
    print("node voltages built from known stage transfers give those transfers back, code by code")
    runs, gains = synthetic_ac_runs(codes)
    decks = []

    def fake_simulate(folder, deck, text, raws, refuse=True):
        (folder / deck.replace(".sp", ".log")).write_text("")
        decks.append(text)
        assert list(raws) == [f"ac{code}.raw" for code in codes]
        return runs[0] if len(runs) == 1 else runs

    monkeypatch.setattr(blocks, "simulate", fake_simulate)
    corner = SimpleNamespace(folder=tmp_path, models=lambda seed=None: "* models", netlist="cells.spice", vdd=2.5,
                             vdd_lv=1.2)
    response = blocks.front_response(corner, codes)
    for code in codes:
        known = gains(code)
        assert response["input"][code] == pytest.approx(known["input"], rel=1e-12)
        for stage in (1, 2, 3):
            assert response["stages"][stage][code] == pytest.approx(known[stage], rel=1e-12)
        assert response["obuf"] == pytest.approx(known["obuf"], rel=1e-12)
    # each code's AC follows the alter lines that set its bits
    control = decks[0].split("\n")
    for code in codes:
        write = control.index(next(line for line in control if line.startswith(f"write ac{code}.raw")))
        bit4 = [line for line in control[:write] if line.startswith("alter va1_4")][-1]
        assert bit4.endswith(f"= {1.2 if code & 16 else 0}")


def test_front_response_refuses_a_dead_node(tmp_path, monkeypatch):
    runs, _ = synthetic_ac_runs((3,))
    runs[0]["v(x1.s2p)"] = runs[0]["v(x1.s2n)"] = np.zeros(GRID.size, dtype=complex)
    def fake_simulate(folder, deck, text, raws, refuse=True):
        (folder / deck.replace(".sp", ".log")).write_text("")
        return runs[0]

    monkeypatch.setattr(blocks, "simulate", fake_simulate)
    corner = SimpleNamespace(folder=tmp_path, models=lambda seed=None: "", netlist="cells.spice", vdd=2.5, vdd_lv=1.2)
    with pytest.raises(MeasurementError):
        blocks.front_response(corner, (3,))


def marked_nrz(bits, unit, level, seconds, marks, points=20):
    """NRZ of +-level delayed by `seconds`, with the bits in `marks` sent at their own level instead."""
    time = np.arange(bits.size * points) * unit / points
    index = np.clip(((time - seconds) // unit).astype(int), 0, bits.size - 1)
    levels = np.full(bits.size, level)
    for bit, mark in marks.items():
        levels[bit] = mark
    return time, (2.0 * bits[index] - 1) * levels[index]


def test_eye_bits_of_a_known_window():
    print("settle 1 ns, a 29.995 ns record and 280 ps latency: bits 10 to 294, none in the last two UI")
    assert eye_bits(0.0, 1e-9, 29.995e-9, 280e-12, 100e-12) == (10, 295)
    assert eye_bits(2e-9, 16e-9, 60e-9, 3.173e-9, 100e-12) == (160, 546)
    with pytest.raises(MeasurementError):
        eye_bits(0.0, 10e-9, 10e-9, 0.0, 100e-12)


def test_window_holds_its_first_and_last_bits_and_no_more():
    print("bits 10 and 294 sent weak (0.15 and 0.12 V) lower the eye to 0.27 V; bits 9 and 295, weaker "
          "still, lie outside the window")
    bits = prbs7(300)
    marks = {10: 0.15, 294: 0.12, 9: 0.02, 295: 0.03}
    time, value = marked_nrz(bits, 100e-12, 0.2, 230e-12, marks)
    eye = window_eye(time, value, bits, 0.0, 1e-9, time[-1], 100e-12, np.arange(0, 1e-9, 10e-12))
    assert eye["span"] == (10, 295)
    assert eye["height"] == pytest.approx(0.27, abs=1e-9)
    # the same waveform over a span that it is given
    assert window_eye(time, value, bits, 0.0, 1e-9, time[-1], 100e-12, np.arange(0, 1e-9, 10e-12),
                      span=(11, 294))["height"] == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(MeasurementError):
        window_eye(time, value, bits, 0.0, 1e-9, time[-1], 100e-12, np.arange(0, 1e-9, 10e-12), span=(10, 301))


def test_model_error_is_in_percent_of_the_lanes_height():
    print("a model eye of 110 or 90 mV against the lane's 100 mV is 10 % off; 0.9 against 1 V is 10 % too")
    assert lane.model_error_pct(0.110, 0.100) == pytest.approx(10.0)
    assert lane.model_error_pct(0.090, 0.100) == pytest.approx(10.0)
    assert lane.model_error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert lane.model_error_pct(0.4447, 0.4408) == pytest.approx(0.885, abs=0.001)
    with pytest.raises(MeasurementError):
        lane.model_error_pct(0.1, 0.0)
    with pytest.raises(MeasurementError):
        lane.model_error_pct(np.nan, 0.1)


def test_agreement_measures_both_eyes_over_the_lanes_bits():
    print("model 230 ps and lane 330 ps behind: their own windows end at bits 295 and 294; bit 294, weak in "
          "both, lies in the lane's window only, and the model's eye is measured over the lane's")
    bits = prbs7(300)
    unit = 100e-12
    marks = {294: 0.05}
    time, model_wave = marked_nrz(bits, unit, 0.2, 230e-12, marks)
    _, lane_wave = marked_nrz(bits, unit, 0.2, 330e-12, marks)
    search = np.arange(0, 1e-9, 10e-12)
    lane_eye = window_eye(time, lane_wave, bits, 0.0, 1e-9, time[-1], unit, search)
    own = window_eye(time, model_wave, bits, 0.0, 1e-9, time[-1], unit, search)
    assert lane_eye["span"] == (10, 294) and own["span"] == (10, 295)
    assert lane_eye["height"] == pytest.approx(0.4) and own["height"] == pytest.approx(0.25)

    predicted = {"time": time, "waveform": model_wave, "start": 0.0, "stop": time[-1]}
    figures = lane.agreement(predicted, lane_eye, bits, 1e-9)
    assert figures["model_eye_height_mv"] == pytest.approx(400.0)
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_closed_eyes_give_no_model_error():
    print("two closed eyes of -100 and -90 mV, or one closed eye, fail the comparison; an open pair passes")
    for model_height, lane_height in ((-0.100, -0.090), (0.1, -0.09), (-0.09, 0.1), (0.0, 0.1)):
        with pytest.raises(lane.ClosedEyeError, match="closed"):
            lane.model_error_pct(model_height, lane_height)
    assert lane.model_error_pct(0.09, 0.1) == pytest.approx(10.0)


@pytest.mark.parametrize("closed", ["lane", "model"])
def test_a_closed_eye_leaves_out_the_model_error_and_keeps_the_rest(closed, capsys):
    print(f"the {closed}'s eye closed at -100 mV by one bit sent at -0.3 V: no model_error_pct, a line says why, "
          "and the model's own eye is still given")
    bits = prbs7(300)
    unit = 100e-12
    search = np.arange(0, 1e-9, 10e-12)
    marks = {150: -0.3}
    time, model_wave = marked_nrz(bits, unit, 0.2, 230e-12, marks if closed == "model" else {})
    _, lane_wave = marked_nrz(bits, unit, 0.2, 330e-12, marks if closed == "lane" else {})
    lane_eye = window_eye(time, lane_wave, bits, 0.0, 1e-9, time[-1], unit, search)
    predicted = {"time": time, "waveform": model_wave, "start": 0.0, "stop": time[-1]}
    figures = lane.agreement(predicted, lane_eye, bits, 1e-9)
    assert "model_error_pct" not in figures
    assert figures["model_eye_height_mv"] == pytest.approx(-100.0 if closed == "model" else 400.0)
    assert f"no model_error_pct: the {closed} eye is closed" in capsys.readouterr().out


def chain_simulate(runs, codes, failed, retry):
    """A fake `simulate` for a chain of AC runs in which the codes in `failed` lose their operating
    point (their raw files hold the previous code's plot), with `retry(deck, text)` answering the runs
    from a neighbour's operating point."""
    def fake(folder, deck, text, raws, refuse=True):
        if deck == "front_ac.sp":
            log = "".join(("AC operating point failed -\n" if code in failed else "") + f'binary raw file "ac{code}.raw"\n'
                          for code in codes)
            (folder / deck.replace(".sp", ".log")).write_text(log)
            return [runs[index - 1] if code in failed else runs[index] for index, code in enumerate(codes)]
        return retry(deck, text)
    return fake


def test_a_failed_code_is_run_again_from_a_neighbours_operating_point(tmp_path, monkeypatch, capsys):
    print("code 16 fails after code 0 in the chain: it runs again from the operating point at (16, 16, 0), "
          "one bit away in the bit that the chain stepped, and its transfer is code 16's own, not code 0's")
    codes = (0, 16, 31)
    runs, gains = synthetic_ac_runs(codes)
    decks = {}

    def retry(deck, text):
        decks[deck] = text
        if deck == "front_ac16_op1.sp":
            return {"v(x1.dp)": np.array([2.2]), "v(x1.xslicer0.slatch)": np.array([1.9]), "i(vsupply)": np.array([1e-3]),
                    "v(q.x1.xstage1.xq1.qnpn13g2#collci)": np.array([1.0])}
        assert deck == "front_ac16_retry1.sp"
        return runs[1]

    monkeypatch.setattr(blocks, "simulate", chain_simulate(runs, codes, {16}, retry))
    corner = SimpleNamespace(folder=tmp_path, models=lambda seed=None: "* models", netlist="cells.spice", vdd=2.5,
                             vdd_lv=1.2)
    response = blocks.front_response(corner, codes)
    assert blocks.FRONT_FAILED_CODES == [] and blocks.FRONT_RETRIED_CODES == {16: (16, 16, 0)}
    for stage in (1, 2, 3):
        assert response["stages"][stage][16] == pytest.approx(gains(16)[stage], rel=1e-12)
    # the op at the neighbour sets stage 3 to 0, and the retry holds every circuit node at its value
    neighbour = decks["front_ac16_op1.sp"]
    assert "alter va3_4 dc = 0\n" in neighbour and "alter ven3 dc = 0" in neighbour and "alter va2_4 dc = 1.2" in neighbour
    retried = decks["front_ac16_retry1.sp"]
    assert ".nodeset v(x1.dp)=2.2\n.nodeset v(x1.xslicer0.slatch)=1.9" in retried
    assert "#collci" not in retried and "i(vsupply)" not in retried
    assert "alter va3_4 dc = 1.2" in retried and "alter va3_0 dc = 0" in retried
    assert "16 (converged from (16, 16, 0))" in capsys.readouterr().out


def test_a_code_that_fails_from_every_neighbour_fails_the_bench(tmp_path, monkeypatch):
    print("code 16 fails in the chain and again from four neighbours: front_response raises and names it")
    codes = (0, 16, 31)
    runs, _ = synthetic_ac_runs(codes)
    tried = []

    def retry(deck, text):
        tried.append(deck)
        raise MeasurementError("1 failed operating point message(s)")

    monkeypatch.setattr(blocks, "simulate", chain_simulate(runs, codes, {16}, retry))
    corner = SimpleNamespace(folder=tmp_path, models=lambda seed=None: "* models", netlist="cells.spice", vdd=2.5,
                             vdd_lv=1.2)
    with pytest.raises(MeasurementError, match=r"could not be simulated at codes \[16\]"):
        blocks.front_response(corner, codes)
    assert blocks.FRONT_FAILED_CODES == [16]
    assert tried == [f"front_ac16_op{index}.sp" for index in range(1, blocks.RETRY_NEIGHBOURS + 1)]
