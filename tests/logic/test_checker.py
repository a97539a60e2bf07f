"""The logic bench's checker cases (model/checker_cases.py) through scire_ctrl in Icarus, and the lane
model that they measure against."""
import shutil

import pytest

from model import checker_cases as cases
from model import logic

BUILD = logic.ROOT / "build" / "logic"
# a part of the bench's cases, so that the tests stay quick; bench logic runs them all
QUICK = ("errors_prbs31", "zero_runs", "bad_lanes_prbs7", "word_clock_never_starts", "restart_after_errors")


def recurrence_breaks(poly, bits):
    a, b = cases.TAPS[poly]
    return sum(bits[n] ^ bits[n - a] ^ bits[n - b] for n in range(b, len(bits)))


def longest_zero_run(bits):
    longest = run = 0
    for bit in bits:
        run = run + 1 if bit == 0 else 0
        longest = max(longest, run)
    return longest


@pytest.mark.parametrize("poly", (7, 31))
def test_lane_counts_what_it_sends(poly):
    lane = cases.Lane(poly, seed=1)
    clean = sum((lane.chunk() for _ in range(20)), [])
    assert recurrence_breaks(poly, clean) == 0 and lane.wrong == 0
    longest = longest_zero_run(clean)
    assert longest <= poly - 1 and (poly == 31 or longest == 6)   # PRBS7's longest run, 6 zeros
    lane.script += [("flip", [3, 60]), ("random", 3)]
    lane.chunk()
    assert lane.wrong == 2
    burst = sum((lane.chunk() for _ in range(3)), [])
    assert 16 * 3 < lane.wrong - 2 < 48 * 3 and len(burst) == 192     # about half the bits wrong
    lane.kind, lane.wrong = "inverted", 0
    lane.chunk()
    assert lane.wrong == 64
    lane.kind, lane.wrong = "dead", 0
    assert lane.chunk() == [0] * 64 and 16 < lane.wrong < 48


@pytest.mark.parametrize("poly", (7, 31))
def test_lane_zero_runs_exact(poly):
    lane = cases.Lane(poly, seed=2)
    lane.kind = "random"
    bits = sum((lane.chunk() for _ in range(200)), [])
    assert longest_zero_run(bits) <= poly - 1          # capped under the polynomial's
    lane.zeros = poly - 1
    assert lane.capped(1) == [1]
    lane.script += [("run", poly), None, ("run", poly - 1)]
    tail = sum((lane.chunk() for _ in range(3)), [])
    assert longest_zero_run(tail[:64]) == poly and longest_zero_run(tail[64:]) == poly - 1


def test_lane_par_order_and_swap():
    lane = cases.Lane(7, seed=3)
    lane.fifo = [1] + [0] * 31
    assert lane.par() == 1 << (4 * cases.ORDER[0])
    lane.fifo, lane.swap = [1] + [0] * 31, (4, 0)
    assert lane.par() == 1 << (4 * 0)


def test_checker_cases():
    passed = logic.checker_bench(BUILD / "checker", cases=QUICK)
    assert passed == {case: True for case in QUICK}, passed


def test_checker_case_fails_with_a_zero_run_of_eight(tmp_path):
    """the fault of tests/faults: PRBS7's zero-run window one bit wide too many; zero_runs must fail,
    the others that run here still pass"""
    for source in logic.RTL.glob("*.sv"):
        shutil.copy(source, tmp_path)
    checker = tmp_path / "prbs_chk.sv"
    text = checker.read_text()
    planted = text.replace("run7[n]  = seq[n+31 -: 7] == '0;", "run7[n]  = seq[n+31 -: 8] == '0;")
    assert planted != text, "the zero-run check is no longer written as the plant expects"
    checker.write_text(planted)
    passed = logic.checker_bench(tmp_path / "build", sources=sorted(tmp_path.glob("*.sv")),
                                 cases=("zero_runs", "word_clock_never_starts"))
    assert passed == {"zero_runs": False, "word_clock_never_starts": True}, passed


def test_checker_case_without_result_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.checker_bench(tmp_path, cases=("no_such_case",))
