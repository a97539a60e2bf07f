"""Logic bench: the reset test of the logic's top, scire_ctrl, in Icarus.

Builds rtl/*.sv with scire_ctrl on top at the RTL's own parameters and runs the two reset cases of
model/logic_reset.py, each in a simulation of its own: clk_par and clk_word held still, and running.
It prints unknown_outputs, the number of output ports of scire_ctrl that were ever unknown (X or Z)
in either case, read 1 ns into the reset and at every clk_ref cycle after it. A missing tool, a build
that fails or a simulation that ends without its result exits non-zero and prints no figure.

Then the adaptation bench: the model at the corner that signoff gives (tt; channel fits, the front
end's transfers at every code and the block benches of limamp, pwrdet, det_cmp, det_trim and
det_sel), and scire_ctrl's adaptation closed around it in cocotb (model/adapt_cases.py,
model/adaptation.py), one simulation a case: the long and short channels, the 30 dB channel, no
signal, and the detector pair at +-1 and +-3 sigma in the four sign combinations on both channels.
After them the checker cases (model/checker_cases.py) through scire_ctrl with shortened waits and a
stand-in front end, one simulation a case: line errors and bursts counted exactly, dead, inverted and
foreign lanes, every copy of the count into clk_ref, swapped streams, a word clock that never starts
and a restart after errors. It prints failures, the cases failed of those run, the adaptation's and
the checker's together. An adaptation case fails when the sequencer ends otherwise
than expected (ready; out of reach for 30 dB; a time-out in the adaptation with no signal), when the
model was driven at settings it has no transfer for, when a ready case took more than 400 us, or
when the eye at the codes found is under 40 mV or 0.3 UI (statistical for the long and short cases,
noise-free worst case for the mismatch cases).

    python3 -m model.logic [--build DIR] [--reset-only]
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

from model import adapt_bench, checker_cases
from model.icarus import RTL, ROOT, TIMESCALE, TOP, LogicError, build, cpu_seconds

CASES = ("reset_clocks_held", "reset_clocks_running")


def output_ports(source):
    """names of the output ports declared in a module's source, in order."""
    text = re.sub(r"//[^\n]*", "", Path(source).read_text())
    header = re.search(r"\bmodule\s+\w+\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.S)
    if not header:
        raise LogicError(f"no port list in {source}")
    names = []
    for declaration in re.split(r"\b(?=input\b|output\b|inout\b)", header.group(1)):
        if declaration.startswith("output"):
            body = re.sub(r"^output\s+(logic|wire|reg)?\s*(\[[^\]]*\])?", "", declaration)
            names += [name for name in re.findall(r"\w+", body)]
    if not names:
        raise LogicError(f"no output ports in {source}")
    return names


def reset_case(runner, folder, case, outputs):
    """run one reset case in its own simulation; its result as the case wrote it."""
    result = folder / f"{case}.json"
    log = folder / f"{case}.log"
    result.unlink(missing_ok=True)
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
           "LOGIC_RESULT": str(result), "LOGIC_OUTPUTS": ",".join(outputs)}
    try:
        runner.test(test_module="model.logic_reset", hdl_toplevel=TOP, testcase=case, build_dir=folder,
                    test_dir=folder, extra_env=env, results_xml=str(folder / f"{case}.xml"),
                    timescale=TIMESCALE, log_file=log)
    except (RuntimeError, OSError, SystemExit) as error:
        raise LogicError(f"{case}: the simulation failed ({error}), see {log}") from error
    if not result.exists():
        raise LogicError(f"{case}: the simulation ended without its result, see {log}")
    data = json.loads(result.read_text())
    if not data.get("complete") or data.get("outputs") != list(outputs) or not data.get("reads"):
        raise LogicError(f"{case}: incomplete result {data}, see {log}")
    return data


def reset_test(folder, sources=None, top_source=None, label="logic"):
    """both reset cases; returns the unknown output ports of each case."""
    outputs = output_ports(top_source or RTL / f"{TOP}.sv")
    print(f"{label}: building {TOP} in Icarus ({len(outputs)} output ports)", flush=True)
    runner = build(folder, sources or sorted(RTL.glob("*.sv")))
    found = {}
    for case in CASES:
        start = cpu_seconds()
        print(f"{label}: {case} simulating", flush=True)
        data = reset_case(runner, folder, case, outputs)
        found[case] = data["unknown"]
        print(f"{label}: {case} ended after {cpu_seconds() - start:.1f} CPU seconds: {data['reads']} reads over "
              f"{data['cycles']} clk_ref cycles, sequencer in state {data['state']}, "
              f"{len(data['unknown'])} outputs unknown{': ' + ', '.join(data['unknown']) if data['unknown'] else ''}",
              flush=True)
    return found


def checker_bench(folder, sources=None, cases=checker_cases.CASES):
    """the checker cases, each in a simulation of its own; returns {case: passed}."""
    from cocotb_tools.runner import get_results
    print(f"logic: checker cases: building {TOP} with {checker_cases.PARAMETERS}", flush=True)
    runner = build(folder, sources, parameters=checker_cases.PARAMETERS)
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
           "COCOTB_LOG_LEVEL": "WARNING", "GPI_LOG_LEVEL": "WARNING"}
    passed = {}
    for case in cases:
        xml = folder / f"{case}.xml"
        xml.unlink(missing_ok=True)
        start = cpu_seconds()
        print(f"logic: checker case {case} simulating", flush=True)
        try:
            runner.test(test_module="model.checker_cases", hdl_toplevel=TOP, testcase=case, build_dir=folder,
                        test_dir=folder, extra_env=env, results_xml=str(xml), timescale=TIMESCALE)
        except (RuntimeError, OSError, SystemExit):
            pass                          # a failed case: its result file says so
        if not xml.exists():
            raise LogicError(f"checker case {case}: the simulation ended without its result")
        total, failed = get_results(xml)
        if total != 1:
            raise LogicError(f"checker case {case}: {total} results in {xml}")
        passed[case] = failed == 0
        print(f"logic: checker case {case} {'passed' if failed == 0 else 'FAILED'} after "
              f"{cpu_seconds() - start:.1f} CPU seconds", flush=True)
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", type=Path, default=None, help="build folder (default: $SIGNOFF_DIR/logic)")
    parser.add_argument("--reset-only", action="store_true", help="the reset test alone")
    args = parser.parse_args(argv)
    folder = args.build or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic"
    start = cpu_seconds()
    try:
        found = reset_test(folder.resolve())
        unknown = sorted(set().union(*found.values()))
        print(f"logic: reset test done in {cpu_seconds() - start:.1f} CPU seconds", flush=True)
        # the adaptation ahead of the checker, so that a model that can't run stops the bench first
        if not args.reset_only:
            results = adapt_bench.run(folder.resolve() / "adapt", adapt_bench.CASES)
            checked = checker_bench(folder.resolve() / "checker")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"unknown_outputs = {len(unknown)}")
    if not args.reset_only:
        adapt_failed = sum(not r["passed"] for r in results)
        checker_failed = sum(not passed for passed in checked.values())
        print(f"logic: {adapt_failed} of {len(results)} adaptation cases and {checker_failed} of {len(checked)} "
              f"checker cases failed", flush=True)
        print(f"failures = {adapt_failed + checker_failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
