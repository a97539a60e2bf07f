"""Tests of the model's block runs and its lane prediction arithmetic."""
import shutil
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from model import bench, blocks, eyes
from model.measure import MeasurementError
from model import spice
from model.spice import Corner, printed_figures, refuse_failed_operating_point, simulate


def test_rising_zero_of_a_line():
    print("y = 2 (x - 0.003) rises through zero at 3 mV")
    x = np.linspace(-0.02, 0.02, 41)
    assert blocks.rising_zero(x, 2 * (x - 0.003), "line") == pytest.approx(0.003, abs=1e-9)
    assert blocks.rising_zero(x, 2 * (x + 0.003), "line") == pytest.approx(-0.003, abs=1e-9)


def test_rising_zero_refuses_a_falling_or_missing_crossing():
    x = np.linspace(-0.02, 0.02, 41)
    with pytest.raises(MeasurementError):
        blocks.rising_zero(x, -(x - 0.003), "falling")
    with pytest.raises(MeasurementError):
        blocks.rising_zero(x, x + 1, "above")
    with pytest.raises(MeasurementError):
        blocks.rising_zero(x, np.sin(400 * x), "several")
    with pytest.raises(MeasurementError):
        blocks.rising_zero(x, np.full_like(x, np.nan), "garbled")
    with pytest.raises(MeasurementError):
        blocks.rising_zero(x[:1], x[:1], "short")


def test_cascade_multiplies_the_stages_at_their_codes():
    print("stage gains 2, 3 and 5 at their codes, input 0.5 and obuf 4 give 60")
    ones = np.ones(3, dtype=complex)
    response = {"frequency": np.array([1e6, 1e9, 1e10]), "obuf": 4 * ones,
                "input": {31: 0.5 * ones, 0: 0.1 * ones},
                "stages": {1: {31: 2 * ones, 0: 9 * ones}, 2: {16: 3 * ones, 0: 9 * ones},
                           3: {0: 5 * ones, 16: 9 * ones}}}
    assert blocks.cascade(response, (31, 16, 0)) == pytest.approx(60 * ones)
    with pytest.raises(KeyError):
        blocks.cascade(response, (31, 31, 0))


def test_boost_is_gain_at_5_ghz_against_10_mhz():
    frequency = np.logspace(6, 10, 81)
    gain = np.where(frequency < 1e9, 1.0, 4.0)
    response = {"frequency": frequency, "stages": {1: {31: gain.astype(complex)}}}
    assert blocks.boost_db(response, 1, 31) == pytest.approx(20 * np.log10(4), abs=1e-9)


def test_held_transfer_is_flat_below_and_zero_above_the_grid():
    frequency = np.array([1e6, 1e9, 2e9])
    values = np.array([2.0, 2.0j, -2.0])
    f = np.array([0.0, 1e6, 1.5e9, 2e9, 3e9])
    held = eyes.held(frequency, values, f)
    assert held[0] == pytest.approx(2.0)
    assert held[2] == pytest.approx(2.0 * np.exp(0.75j * np.pi))
    assert held[3] == pytest.approx(-2.0)
    assert held[4] == 0


def test_printed_figures_read_and_garbled():
    assert printed_figures("noise_uv = 4.2e+03\nnoise_uv2 = 1, 2\nNote: x = y z\n") == {"noise_uv": 4200.0,
                                                                                       "noise_uv2": 1.0}
    with pytest.raises(MeasurementError):
        printed_figures("noise_uv = nan-ish\n")


def test_corner_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError):
        Corner()


def test_mismatch_models_name_the_mismatch_sections(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerHBT.lib hbt_wcs\n.lib /kit/cornerDIO.lib dio_ss\n.option seed=1 \n.temp 125\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    corner = Corner(tmp_path)
    assert corner.models(seed=7).splitlines() == [".lib /kit/cornerHBT.lib hbt_wcs_mismatch",
                                                   ".lib /kit/cornerDIO.lib dio_ss", ".temp 125", ".option seed=7"]
    assert corner.models().splitlines()[:3] == [".lib /kit/cornerHBT.lib hbt_wcs", ".lib /kit/cornerDIO.lib dio_ss",
                                                ".option seed=1 "]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_run_that_writes_no_result_fails(tmp_path):
    with pytest.raises(MeasurementError):
        simulate(tmp_path, "empty.sp", "no result\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n", "absent.raw")


FAILED_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small

Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!
"""

RECOVERED_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_a_failed_operating_point_is_refused_and_a_recovered_one_kept():
    with pytest.raises(MeasurementError, match="^2 failed operating point"):
        refuse_failed_operating_point(RECOVERED_LOG + FAILED_LOG + FAILED_LOG, "front_ac.sp")
    with pytest.raises(MeasurementError, match="^1 failed operating point"):
        refuse_failed_operating_point(RECOVERED_LOG + "\nAC operating point failed -\n", "front_ac.sp")
    refuse_failed_operating_point(RECOVERED_LOG, "front_ac.sp")


def test_simulate_refuses_a_raw_file_written_after_a_failed_operating_point(tmp_path, monkeypatch):
    def fake_run(folder, deck, label="model"):
        (folder / "ac31.raw").write_text("not read")
        (folder / deck.replace(".sp", ".log")).write_text(FAILED_LOG)
        return subprocess.CompletedProcess(["ngspice"], 0, "", "")

    monkeypatch.setattr(spice, "run_ngspice", fake_run)
    with pytest.raises(MeasurementError, match="operating point"):
        simulate(tmp_path, "front_ac.sp", "deck\n", "ac31.raw")


def test_a_chain_whose_last_analysis_failed_is_kept_only_for_a_caller_that_parses_it(tmp_path, monkeypatch):
    print("exit 1 after a failed last operating point: kept with refuse=False, refused otherwise")
    def fake_run(folder, deck, label="model", log=FAILED_LOG, code=1):
        (folder / "ac16.raw").write_text("not read")
        (folder / deck.replace(".sp", ".log")).write_text(log)
        return subprocess.CompletedProcess(["ngspice"], code, "", "")

    monkeypatch.setattr(spice, "read_raw", lambda path: {"path": path})
    monkeypatch.setattr(spice, "run_ngspice", fake_run)
    assert simulate(tmp_path, "front_ac.sp", "deck\n", "ac16.raw", refuse=False)["path"].name == "ac16.raw"
    with pytest.raises(MeasurementError, match="exit 1"):
        simulate(tmp_path, "front_ac.sp", "deck\n", "ac16.raw")
    monkeypatch.setattr(spice, "run_ngspice", lambda folder, deck, label="model": fake_run(folder, deck, label, RECOVERED_LOG))
    with pytest.raises(MeasurementError, match="exit 1"):
        simulate(tmp_path, "front_ac.sp", "deck\n", "ac16.raw", refuse=False)
    monkeypatch.setattr(spice, "run_ngspice", lambda folder, deck, label="model": fake_run(folder, deck, label, code=2))
    with pytest.raises(MeasurementError, match="exit 2"):
        simulate(tmp_path, "front_ac.sp", "deck\n", "ac16.raw", refuse=False)


def test_front_codes_run_in_gray_order():
    print("Gray order of the 32 codes: one DAC bit flips a step")
    order = sorted(range(32), key=blocks.gray_rank)
    assert order[:8] == [0, 1, 3, 2, 6, 7, 5, 4] and order[-1] == 16
    assert sorted(order) == list(range(32))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))
    assert [blocks.gray_rank(code) for code in (2, 3, 16, 31)] == [3, 2, 31, 21]


def chain_log(failed, codes):
    """An ngspice log of a chain of AC runs in which the codes in `failed` lost their operating point."""
    out, err = [], []
    for code in codes:
        if code in failed:
            out.append("AC operating point failed -\n\nLast Node Voltages\n")
            err.append("Error: The operating point could not be simulated successfully.\n")
        out.append(f'No. of Data Rows : 185\nbinary raw file "ac{code}.raw"\n')
    return "".join(out) + "".join(err)


def test_failed_codes_of_a_chain_in_both_orders():
    print("failures at codes 10 and 17 of a chain are found at those codes, and at 24 alone")
    codes = list(range(32))
    assert blocks.failed_codes(chain_log({10, 17}, codes), "ac") == [10, 17]
    assert blocks.failed_codes(chain_log({24}, codes[::-1]), "ac") == [24]
    assert blocks.failed_codes(chain_log(set(), codes), "ac") == []


def test_a_failure_that_belongs_to_no_code_is_refused():
    log = chain_log({3}, range(8)) + "AC operating point failed -\n"
    with pytest.raises(MeasurementError):
        blocks.failed_codes(log, "ac")
    with pytest.raises(MeasurementError):
        blocks.failed_codes(chain_log({3}, range(8)) + "Error: The operating point could not be simulated successfully.\n", "ac")


def flat_response(stage1_gain):
    frequency = np.logspace(6, 11, 51)
    ones = np.ones(frequency.size, dtype=complex)
    stages = {1: {code: stage1_gain(code) * ones for code in blocks.CODES},
              2: {code: ones for code in blocks.CODES}, 3: {code: ones for code in blocks.CODES}}
    return {"frequency": frequency, "obuf": ones, "input": {code: ones for code in blocks.CODES}, "stages": stages}


@pytest.mark.parametrize("rising", [True, False])
def test_best_codes_pick_the_widest_opening_in_both_orders(rising):
    print("flat stages: the code with the largest gain opens the eye most, 2 x 0.8 V x gain")
    gain = (lambda code: 1 + code / 31) if rising else (lambda code: 2 - code / 31)
    codes, opening = eyes.best_codes(lambda f: np.ones(np.shape(f)), flat_response(gain))
    assert codes == ((31, 0, 0) if rising else (0, 0, 0))
    assert opening == pytest.approx(2 * 0.8 * 2, rel=1e-3)


def test_worst_case_opening_of_two_cursors():
    print("a main cursor of 0.3 V and a post cursor of 0.1 V leave 2 x 0.2 V")
    step = 100e-12 / 64
    time = np.arange(-512, 1024) * step
    pulse = 0.3 * np.clip(1 - np.abs(time) / 100e-12, 0, None) + 0.1 * np.clip(1 - np.abs(time - 100e-12) / 100e-12,
                                                                               0, None)
    assert eyes.worst_case_opening(time, pulse) == pytest.approx(0.4, rel=1e-6)
    assert eyes.worst_case_opening(time, 2 * pulse) == pytest.approx(0.8, rel=1e-6)


def spike_pulse():
    """A 0.5 V spike 20 ps wide at t = 0 on a 0.4 V triangle centred 80 ps later: the peak is the spike,
    while the cleanest sample lies near 0.8 UI after it."""
    step = 100e-12 / 64
    time = np.arange(-512, 1024) * step
    pulse = 0.5 * np.clip(1 - np.abs(time) / 20e-12, 0, None) + 0.4 * np.clip(1 - np.abs(time - 80e-12) / 100e-12, 0, None)
    return time, pulse


def test_worst_case_opening_searches_half_a_ui_about_the_peak():
    print("at the spike 2 (0.58 - 0.32) = 0.52 V; 0.8 UI later, outside the search, 0.79 V would open")
    time, pulse = spike_pulse()
    assert eyes.worst_case_opening(time, pulse) == pytest.approx(0.52, rel=1e-6)


def test_neighbours_one_bit_away_engaged_stages_last_first():
    print("(13, 0, 0): stage 1's five bits first, then the idle stages; (10, 10, 10) with bit 2 first")
    assert list(blocks.neighbours((13, 0, 0)))[:5] == [(12, 0, 0), (15, 0, 0), (9, 0, 0), (5, 0, 0), (29, 0, 0)]
    assert list(blocks.neighbours((10, 10, 10), [2]))[:3] == [(10, 10, 14), (10, 10, 11), (10, 10, 8)]
    found = list(blocks.neighbours((31, 31, 0)))
    assert len(found) == 15 and found[0] == (31, 30, 0) and found[5] == (30, 31, 0)
    assert all(sum(bin(a ^ b).count("1") for a, b in zip(codes, (31, 31, 0))) == 1 for codes in found)


def test_a_missing_code_is_refused_by_name_where_the_logic_drives_it():
    print("a response without code 10, as when its operating point failed: the adaptation's front end, "
          "driven at a1 = 10, raises an error that names the code, and a ValueError, as the cocotb cases catch")
    from model import adaptation
    from tests.test_adaptation import FIGURES
    import pickle
    frequency = np.logspace(6, 10.6, 60)
    ones = np.ones(frequency.size, dtype=complex)
    kept = [code for code in blocks.CODES if code != 10]
    response = {"frequency": frequency, "obuf": ones,
                "input": blocks.Transfers("the input network", [(code, ones) for code in kept]),
                "stages": {stage: blocks.Transfers(f"stage {stage}", [(code, ones) for code in kept]) for stage in (1, 2, 3)}}
    response = pickle.loads(pickle.dumps(response))
    front = adaptation.FrontEnd(lambda f: 0.5 * np.ones(np.shape(f), dtype=complex), response, FIGURES)
    driven = dict(a1=0, a2=0, a3=0, en2=0, en3=0, sw=5, swen=1, lf=0, cal=0, trim=0, swap=0)
    front.compare(driven)
    with pytest.raises(MeasurementError, match="no simulated transfer at code 10") as refused:
        front.compare(driven | {"a1": 10})
    assert isinstance(refused.value, ValueError) and not isinstance(refused.value, KeyError)
    with pytest.raises(MeasurementError, match="stage 2 has no simulated transfer at code 10"):
        blocks.cascade(response, (0, 10, 0))


def test_nodeset_lines_hold_circuit_nodes_only():
    run = {"v(x1.dp)": np.array([2.25 + 0j]), "v(n.x1.xm1.nsg13_lv_nmos#gp)": np.array([0.5]),
           "i(vsupply)": np.array([-0.03])}
    assert blocks.nodeset_lines(run) == ".nodeset v(x1.dp)=2.25"


def test_each_ven_follows_a_nonzero_code_in_the_alter_lines_and_the_sources():
    print("stage 2 and 3's ctle enable is on at every code but 0, in blocks.code_levels and in top.sources")
    from model import top
    corner = SimpleNamespace(vdd_lv=1.2)
    for stage in (2, 3):
        for code in blocks.CODES:
            lines = [line for line in blocks.code_levels(corner, code, stage) if line.startswith("alter ven")]
            assert lines == [f"alter ven{stage} dc = {1.2 if code else 0}"], (stage, code)
    assert not any("ven" in line for line in blocks.code_levels(corner, 5, 1))
    for codes in ((0, 0, 0), (13, 0, 0), (31, 16, 0), (31, 31, 1), (0, 7, 0)):
        lines = top.sources(codes).splitlines()
        for stage in (2, 3):
            expected = f"ven{stage} en{stage} 0 {{{'vdd_lv' if codes[stage - 1] else 0}}}"
            assert [line for line in lines if line.startswith(f"ven{stage} ")] == [expected], (codes, stage)


def test_corner_runs_in_the_signoff_folder(tmp_path, monkeypatch):
    print("with SIGNOFF_DIR set, the corner's decks go to that folder, so parallel corners keep apart")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    for name in ("ss_hot", "ff_cold"):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / name))
        corner = Corner()
        assert corner.folder == tmp_path / name and corner.folder.is_dir()


def test_offsets_taken_out_of_the_eye():
    print("path sigma 3 mV and slicer sigma 4 mV: 4 sigma together 20 mV, so a 300 mV eye keeps 260 mV")
    rng = np.random.default_rng(1)
    path, slicer = rng.standard_normal(30), rng.standard_normal(30)
    path = 3e-3 * (path - path.mean()) / path.std(ddof=1)
    slicer = 4e-3 * (slicer - slicer.mean()) / slicer.std(ddof=1) + 1e-3
    assert bench.offset_4sigma(path, slicer) == pytest.approx(20e-3, rel=1e-9)
    assert bench.height_with_offset(300.0, 20.0) == pytest.approx(260.0)
    with pytest.raises(MeasurementError):
        bench.offset_4sigma(path[:1], slicer)
    with pytest.raises(MeasurementError):
        bench.offset_4sigma(np.append(path, np.nan), slicer)


def test_path_offsets_one_deck_a_seed_and_set_from_the_nominal_point(tmp_path, monkeypatch):
    print("three seeds at two sets of codes, each from its nominal point; seed 2's first deck fails and runs "
          "again plain; a deck that fails both ways fails the bench")
    decks = {}

    def fake_run_printed(corner, deck, text, refuse=False):
        assert refuse
        decks[deck] = text
        if deck == "path_offset_2_0.sp" or "fails" in text:
            raise MeasurementError(f"1 failed operating point message(s) in the log of {deck}")
        seed, index = int(deck.split("_")[2]), int(deck.split("_")[3][0])
        return {"offset": 1e-3 * (seed + 10 * index)}

    monkeypatch.setattr(blocks, "run_printed", fake_run_printed)
    monkeypatch.setattr(blocks, "operating_point",
                        lambda corner, codes, label, signal: f".nodeset v(x1.dp)={sum(codes)} * {signal}")
    corner = SimpleNamespace(folder=tmp_path, models=lambda seed=None: f"* models seed {seed}", netlist="cells.spice",
                             vdd=2.5, vdd_lv=1.2)
    found = blocks.path_offsets(corner, [(31, 31, 0), (13, 0, 0), (31, 31, 0)], samples=3)
    assert ".include data_path.sp" in decks["path_offset_1_0.sp"] and "data_path.sp" in decks["path_offset_1_0.sp"]
    path = (tmp_path / "data_path.sp").read_text()
    assert "xslicer1" in path and "xobuf" in path and "xdetsig" not in path and "xlimamp" not in path
    assert list(found) == [(31, 31, 0), (13, 0, 0)]
    assert found[(31, 31, 0)] == pytest.approx([1e-3, 2e-3, 3e-3])
    assert found[(13, 0, 0)] == pytest.approx([11e-3, 12e-3, 13e-3])
    assert ".nodeset v(x1.dp)=13" in decks["path_offset_3_1.sp"] and "* models seed 3" in decks["path_offset_3_1.sp"]
    assert ".nodeset" not in decks["path_offset_2_0_plain.sp"] and "* models seed 2" in decks["path_offset_2_0_plain.sp"]
    assert decks["path_offset_1_0.sp"].count("\nop\n") == 1

    corner.models = lambda seed=None: "* models that fails" if seed == 2 else f"* models seed {seed}"
    with pytest.raises(MeasurementError, match="path_offset_2_0_plain"):
        blocks.path_offsets(corner, [(31, 31, 0)], samples=3)
    monkeypatch.setattr(blocks, "operating_point", lambda corner, codes, label, signal: None)
    with pytest.raises(MeasurementError, match="operating point at codes"):
        blocks.path_offsets(corner, [(31, 31, 0)], samples=3)


def test_a_noise_deck_whose_operating_point_fails_runs_again_from_a_neighbour(tmp_path, monkeypatch):
    print("noise at (13, 0, 0) fails, (12, 0, 0)'s operating point fails too, and from (15, 0, 0) it runs")
    decks = []

    def fake_run_printed(corner, deck, text, refuse=False):
        decks.append(deck)
        assert refuse
        if deck != "noise_short_retry2.sp":
            raise MeasurementError(f"1 failed operating point message(s) in the log of {deck}")
        assert ".nodeset v(x1.dp)=15" in text and "alter va1_0 dc = 1.2" in text and "alter va1_1 dc = 0" in text
        return {"noise_uv": 2400.0}

    points = {(12, 0, 0): None, (15, 0, 0): ".nodeset v(x1.dp)=15"}
    monkeypatch.setattr(blocks, "run_printed", fake_run_printed)
    monkeypatch.setattr(blocks, "operating_point", lambda corner, codes, label: points[codes])
    corner = SimpleNamespace(folder=tmp_path, models=lambda seed=None: "* models", netlist="cells.spice", vdd=2.5,
                             vdd_lv=1.2)
    assert blocks.front_noise(corner, (13, 0, 0), "short") == pytest.approx(2.4e-3)
    assert decks == ["noise_short.sp", "noise_short_retry2.sp"]
    assert blocks.FRONT_RETRIED_NOISE[(13, 0, 0)] == (15, 0, 0)
    points[(15, 0, 0)] = None
    points |= {(9, 0, 0): None, (5, 0, 0): None}
    with pytest.raises(MeasurementError, match="failed, and again from each"):
        blocks.front_noise(corner, (13, 0, 0), "short")


def test_both_slicers_track_in_the_front_ends_decks(monkeypatch):
    print("the front end's decks clock the second slicer like the first; a top wired otherwise is refused")
    lines = [line for line in blocks.front_subckt().splitlines() if line.startswith("xslicer")]
    assert [line.split()[3:5] for line in lines] == [["kp", "kn"], ["kp", "kn"]]
    monkeypatch.setattr(blocks, "cut_subckt", lambda name, kept: "xslicer1 dp dn kp kn e1p e1n ib12 vcc vee slicer\n")
    with pytest.raises(MeasurementError, match="second slicer"):
        blocks.front_subckt()


def test_loop_only_sets_the_switch_of_the_benches_that_have_one(tmp_path, monkeypatch):
    corner = SimpleNamespace(folder=tmp_path, netlist=tmp_path / "cells.spice", models=lambda: "* models")
    decks = {}
    monkeypatch.setattr(blocks, "run_printed", lambda corner, deck, text: decks.setdefault(deck, text) and {})
    for name in ("pwrdet", "det_trim"):
        print(f"bench {name}: loop_only=1 in the model's run, its own default 0 otherwise")
        blocks.block_bench(corner, name, loop_only=True)
        lines = decks.pop(f"block_{name}.sp").splitlines()
        assert lines.count(".param loop_only=1") == 1 and ".param loop_only=0" not in lines
        blocks.block_bench(corner, name)
        lines = decks.pop(f"block_{name}.sp").splitlines()
        assert lines.count(".param loop_only=0") == 1 and ".param loop_only=1" not in lines
    print("bench det_cmp has no switch, so a loop_only run of it fails")
    with pytest.raises(MeasurementError, match="loop_only"):
        blocks.block_bench(corner, "det_cmp", loop_only=True)
