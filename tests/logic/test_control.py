"""Control logic: cocotb cases in Icarus (control_cases.py) and synthesis in Yosys."""
import re
import subprocess
import sys
from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "logic"

# shortened waits (control_cases.py): 36-cycle decisions, adapt time-out of 136 of them
PARAMS = dict(SETTLE=24, CMP_WAIT=6, T_BIAS=100, T_CLK=80, T_ADAPT=136 * 36, T_LOCK=200)
MODULES = ["clk_flag", "count_cross", "decide", "adapt", "sequencer", "regs"]

# sources of each module with what it instantiates
DEPS = {"sync2": [], "clk_flag": [], "count_cross": ["sync2"], "decide": ["sync2"],
        "adapt": ["sync2", "decide"], "sequencer": ["sync2"], "regs": []}


def build(name, sync, params=PARAMS):
    runner = get_runner("icarus")
    runner.build(sources=[RTL / f"{m}.sv" for m in MODULES] + [sync, HERE / "tb_ctrl.sv"],
                 hdl_toplevel="tb_ctrl", parameters=params, build_dir=BUILD / name,
                 timescale=("1ns", "1ps"), always=True)
    return runner


@pytest.fixture(scope="module")
def plain():
    return build("plain", RTL / "sync2.sv")


@pytest.fixture(scope="module")
def jitter():
    return build("jitter", HERE / "sync2_jitter.sv")


@pytest.fixture(scope="module")
def real():
    """the waits and time-outs of the RTL's own defaults"""
    return build("real", RTL / "sync2.sv", {})


def run(runner, name, case):
    xml = runner.test(test_module="control_cases", hdl_toplevel="tb_ctrl", testcase=case,
                      build_dir=BUILD / name, test_dir=BUILD / name,
                      extra_env={"PYTHONPATH": str(HERE)}, results_xml=str(BUILD / name / f"{case}.xml"),
                      timescale=("1ns", "1ps"))
    total, failed = get_results(xml)
    assert total == 1 and failed == 0, f"{case}: {failed} of {total} failed"


@pytest.mark.parametrize("case", ["stage1_only", "three_stages", "offset_one_step", "mismatch_signs", "swing_levels", "no_signal", "out_of_reach",
                                  "trim_at_limit", "reset_outputs_known", "clock_lost", "registers",
                                  "swing_limit", "signal_threshold"])
def test_case(plain, case):
    run(plain, "plain", case)


@pytest.mark.parametrize("case", ["three_stages", "no_signal"])
def test_case_real_waits(real, case):
    run(real, "real", case)


def test_count_crossing(jitter):
    run(jitter, "jitter", "count_crossing")


def synth(module):
    srcs = [str(RTL / f"{m}.sv") for m in DEPS[module] + [module]]
    script = f"read_slang {' '.join(srcs)}; synth -flatten -top {module}; check -assert; stat"
    out = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    return out.returncode, out.stdout + out.stderr


def problems(code, log):
    """Yosys failed (read_slang's error, or check -assert: an always_comb that
    would hold a value becomes a logic loop) or a latch cell was inferred."""
    found = [] if code == 0 else ["yosys failed: " + log[-2000:]]
    if re.search(r"latch", log.split("Printing statistics")[-1], re.I):
        found.append("latch inferred")
    return found


@pytest.mark.parametrize("module", list(DEPS))
def test_synthesis(module):
    code, log = synth(module)
    assert not problems(code, log)
    cells = re.findall(r"^\s+(\d+) cells$", log, re.M)
    assert cells and int(cells[-1]) > 0, "no cell count"
    print(f"{module}: {cells[-1]} cells")


@pytest.mark.parametrize("body", ["always_comb if (e) q = d;", "always @* if (e) q = d;"])
def test_synthesis_refuses_latch(tmp_path, body, monkeypatch):
    """The check bites on both forms of a latch."""
    (tmp_path / "bad.sv").write_text(f"module bad(input logic e, d, output logic q);\n  {body}\nendmodule\n")
    monkeypatch.setattr(sys.modules[__name__], "RTL", tmp_path)
    monkeypatch.setitem(DEPS, "bad", [])
    assert problems(*synth("bad"))
