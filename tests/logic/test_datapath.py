"""Builds the logic data path in Icarus and runs its cocotb cases; synthesises each module in Yosys."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "logic"
sys.path.insert(0, str(HERE))

import datapath_cases as cases  # noqa: E402

MODULES = ["gearbox", "prbs_gen", "prbs_chk"]
TOPS = {
    "gearbox": ("gearbox_", [RTL / "gearbox.sv"]),
    "prbs_gen": ("gen_", [RTL / "prbs_gen.sv"]),
    "prbs_chk": ("chk_", [RTL / "prbs_chk.sv"]),
    "datapath_top": ("datapath_", [RTL / "gearbox.sv", RTL / "prbs_chk.sv", HERE / "datapath_top.sv"]),
}


def run_cases(top, pattern, label):
    """build top in Icarus and run the cases whose names match pattern; all of them must pass."""
    sources = TOPS[top][1]
    text = (HERE / "datapath_cases.py").read_text()
    names = [name for name in re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)", text, re.M)
             if re.match(pattern, name)]
    assert names, f"no cases for {top} match {pattern}"
    runner = get_runner("icarus")
    build = BUILD / f"{top}_{label}"
    runner.build(sources=sources, hdl_toplevel=top, build_dir=build, always=True, timescale=("1ns", "1ps"))
    results = runner.test(hdl_toplevel=top, test_module="datapath_cases", build_dir=build, test_dir=build,
                          test_filter=rf"^datapath_cases\.{pattern}", extra_env={"PYTHONPATH": str(HERE)})
    ran, failed = get_results(results)
    assert (ran, failed) == (len(names), 0), f"{top}: {failed} of {ran} cases failed, {len(names)} written"


@pytest.mark.parametrize("top", TOPS)
def test_cocotb_cases(top):
    run_cases(top, rf"{TOPS[top][0]}(?!reset)", "cases")


@pytest.mark.parametrize("top", TOPS)
def test_reset_with_clocks_held(top):
    """a simulation of its own, so that nothing but the reset can have set a flip-flop"""
    run_cases(top, rf"{TOPS[top][0]}reset", "reset")


@pytest.mark.parametrize("top", MODULES)
def test_synthesis(top):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is missing from this machine"
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / f"synth_{top}.log"
    script = (f"read_slang {RTL / (top + '.sv')}; synth -top {top}; check -assert; "
              "select -assert-none t:$*latch* t:$_DLATCH* t:$_SR_* t:$sr; "
              # every flip-flop has its asynchronous reset (design review 29)
              "select -assert-none t:$_DFF_?_ t:$_DFFE_??_ t:$_SDFF* t:$_ALDFF* t:$_DFFSR*; stat")
    done = subprocess.run([yosys, "-l", str(log), "-p", script], capture_output=True, text=True)
    text = log.read_text() if log.exists() else done.stdout + done.stderr
    assert done.returncode == 0, text[-3000:]
    assert "Latch inferred" not in text and not re.search(r"^Warning", text, re.M), "warnings in synthesis"
    cells = re.findall(r"^\s+(\d+) cells$", text, re.M)
    assert cells and int(cells[-1]) > 0
    print(f"{top}: {cells[-1]} cells")


# the reference itself, known answers without a simulator

def test_reference_prbs7_is_the_lanes():
    from model.measure import prbs7
    lane = [int(bit) for bit in prbs7(300)]
    ours = cases.prbs(7, 127 + 100)
    assert cases.find(ours[100:], lane), "the lane's PRBS7 breaks the checker's recurrence"
    assert sum(ours[:127]) == 64 and ours[:100] == ours[127:]


def test_reference_checker_counts():
    for poly in (7, 31):
        bits = cases.stream(poly, 64 * 30)
        clean = cases.model_run(poly, bits)
        assert clean[-1] == (True, 0)
        first = next(index for index, (locked, _) in enumerate(clean) if locked)
        assert first == cases.LIVE_WAIT + cases.LOCK_WORDS - 1, first
        assert cases.model_run(poly, cases.flip(bits, [64 * 12 + 5]))[-1] == (True, 1)
        assert cases.model_run(poly, cases.flip(bits, [64 * 12 + 5, 64 * 20]))[-1] == (True, 2)
        assert cases.model_run(poly, cases.flip(bits, range(64 * 12, 64 * 13)))[-1] == (True, 64)
        dead = cases.model_run(poly, [0] * 64 * 10)
        assert dead == [(False, 0)] * 3 + [(False, count) for count in range(1, 6)], dead
        # zeros before lock refuse it; locked, they count the ones they replace
        late = cases.model_run(poly, bits[:64 * 5] + [0] * poly + bits[64 * 5 + poly:])
        assert not late[5][0] and late[-1][0]
        ones = sum(bits[64 * 15:64 * 15 + poly])
        later = cases.model_run(poly, bits[:64 * 15] + [0] * poly + bits[64 * 15 + poly:])
        assert all(locked for locked, _ in later[10:]) and later[-1] == (True, ones)
        # inverted after lock: four words of 64 wrong re-seed and set lost; no lock again
        inverted = bits[:64 * 12] + [1 - bit for bit in bits[64 * 12:]]
        lost = cases.lost_run(poly, inverted)
        result = cases.model_run(poly, inverted)
        assert not any(lost[:14]) and lost[-1] and not result[-1][0]
        assert result[-1][1] >= 64 * 4
        # three such words, then clean: no re-seed
        three = bits[:64 * 12] + [1 - bit for bit in bits[64 * 12:64 * 15]] + bits[64 * 15:]
        assert not any(cases.lost_run(poly, three)) and cases.model_run(poly, three)[-1] == (True, 64 * 3)


def test_reference_gearbox_order():
    bits = [(index * 37 + index // 5) % 2 for index in range(32)]
    word = cases.par_word(bits)
    assert (word >> 16) & 1 == bits[0]          # t = 0 is w[4 * 4 + 0]
    assert (word >> 15) & 1 == bits[31]         # t = 31 is w[4 * 3 + 3]
    assert sorted(4 * cases.ORDER[t % 8] + t // 8 for t in range(32)) == list(range(32))
    assert cases.par_word(bits, swap=(0, 1)) != word
