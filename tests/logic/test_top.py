"""The logic's top, scire_ctrl: the logic bench's reset test (model/logic.py) in Icarus, a bring-up
through the top (top_cases.py) and synthesis in Yosys."""
import re
import shutil
import subprocess

import pytest
from cocotb_tools.runner import get_results

from model import icarus, logic

from test_control import PARAMS

RTL = logic.RTL
BUILD = logic.ROOT / "build" / "logic"
HERE = logic.ROOT / "tests" / "logic"
OUTPUTS = ["rdata", "rst", "en", "en2", "en3", "a1", "a2", "a3", "sw", "swen", "lf", "swap", "cal", "trim", "word"]


def test_output_ports():
    assert logic.output_ports(RTL / "scire_ctrl.sv") == OUTPUTS


def test_output_ports_of_a_module_without_parameters(tmp_path):
    source = tmp_path / "m.sv"
    source.write_text("module m (\n  input logic a, // x\n  output logic [3:0] b, c,\n  input logic d,\n"
                      "  output logic e\n);\nendmodule\n")
    assert logic.output_ports(source) == ["b", "c", "e"]
    source.write_text("module m (input logic a);\nendmodule\n")
    with pytest.raises(logic.LogicError):
        logic.output_ports(source)


def test_reset_outputs_known():
    """both reset cases, clocks held and running: no output unknown"""
    found = logic.reset_test(BUILD / "top_reset")
    assert set(found) == set(logic.CASES)
    assert found == {case: [] for case in logic.CASES}, found


def test_reset_counts_a_word_flop_without_reset(tmp_path):
    """the gearbox's output register without its reset: word, and only word, is unknown in both cases"""
    for source in RTL.glob("*.sv"):
        shutil.copy(source, tmp_path)
    gearbox = tmp_path / "gearbox.sv"
    text = gearbox.read_text()
    planted = text.replace("always_ff @(posedge clk_word or negedge rst_n)\n    if (!rst_n) word <= '0;\n"
                           "    else        word <= {newer, older};",
                           "always_ff @(posedge clk_word)\n    word <= {newer, older};")
    assert planted != text, "the gearbox's output register is no longer written as the plant expects"
    gearbox.write_text(planted)
    found = logic.reset_test(tmp_path / "build", sources=sorted(tmp_path.glob("*.sv")))
    assert found == {case: ["word"] for case in logic.CASES}, found


def test_reset_case_without_result_fails(tmp_path):
    """a case that stops before writing its result (here: a port that the top lacks) is an error"""
    runner = logic.build(tmp_path)
    with pytest.raises(logic.LogicError, match="without its result|simulation failed"):
        logic.reset_case(runner, tmp_path, "reset_clocks_held", ["rdata", "no_such_port"])


def test_bench_without_icarus_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(icarus.shutil, "which", lambda tool: None if tool == "iverilog" else shutil.which(tool))
    assert logic.main(["--build", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert "unknown_outputs" not in out.out and "iverilog is missing" in out.err


def test_bench_with_a_broken_build_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "rtl"
    broken.mkdir()
    for source in RTL.glob("*.sv"):
        shutil.copy(source, broken)
    (broken / "sync2.sv").write_text("module sync2 (\n")
    monkeypatch.setattr(logic, "RTL", broken)
    assert logic.main(["--build", str(tmp_path / "build")]) == 1
    out = capsys.readouterr()
    assert "unknown_outputs" not in out.out and "build failed" in out.err


def test_bench_prints_its_figure(tmp_path, capsys):
    assert logic.main(["--build", str(tmp_path), "--reset-only"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^unknown_outputs = 0$", out, re.M), out
    assert re.search(r"CPU seconds", out)
    assert "failures" not in out


def test_bench_without_the_model_fails(tmp_path, capsys, monkeypatch):
    """outside signoff the model has no corner: the bench exits 1 and prints no figure"""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert logic.main(["--build", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert " = " not in out.out and "SIGNOFF_HEADER" in out.err


def bring_up(folder, sources=None):
    """the bring-up case through the top; (cases, failed)"""
    runner = logic.build(folder, sources=sources, parameters=PARAMS)
    try:
        xml = runner.test(test_module="top_cases", hdl_toplevel="scire_ctrl", testcase="top_bring_up_prbs7",
                          build_dir=folder, test_dir=folder, extra_env={"PYTHONPATH": str(HERE)},
                          results_xml=str(folder / "top_bring_up_prbs7.xml"), timescale=logic.TIMESCALE)
    except SystemExit:                    # the runner exits on a failed case under pytest
        return 1, 1
    return get_results(xml)


def test_bring_up_through_the_top():
    assert bring_up(BUILD / "top_bring_up") == (1, 0)


def test_bring_up_fails_with_the_checker_enabled_from_reset(tmp_path):
    """the checker enabled from reset counts the gearbox's reset words of zeros as a dead lane, so
    the bring-up reads errors before any line error: the case must fail"""
    for source in RTL.glob("*.sv"):
        shutil.copy(source, tmp_path)
    top = tmp_path / "scire_ctrl.sv"
    text = top.read_text()
    planted = text.replace(".enable(chk_en_w)", ".enable(1'b1)")
    assert planted != text
    top.write_text(planted)
    assert bring_up(tmp_path / "build", sorted(tmp_path.glob("*.sv"))) == (1, 1)


def test_synthesis():
    """every rtl/*.sv through read_slang, scire_ctrl on top: no latch, every flip-flop with its
    asynchronous reset, check -assert clean"""
    yosys = shutil.which("yosys")
    assert yosys, "yosys is missing from this machine"
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / "synth_scire_ctrl.log"
    sources = " ".join(str(source) for source in sorted(RTL.glob("*.sv")))
    script = (f"read_slang {sources}; synth -top scire_ctrl; check -assert; "
              "select -assert-none t:$*latch* t:$_DLATCH* t:$_SR_* t:$sr; "
              "select -assert-none t:$_DFF_?_ t:$_DFFE_??_ t:$_SDFF* t:$_ALDFF* t:$_DFFSR*; stat")
    done = subprocess.run([yosys, "-l", str(log), "-p", script], capture_output=True, text=True)
    text = log.read_text() if log.exists() else done.stdout + done.stderr
    assert done.returncode == 0, text[-3000:]
    assert "Latch inferred" not in text
    cells = re.findall(r"^\s+(\d+) cells$", text, re.M)
    assert cells and int(cells[-1]) > 1000, "scire_ctrl synthesised to almost nothing"
    print(f"scire_ctrl: {cells[-1]} cells")
