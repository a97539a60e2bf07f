"""scire_ctrl's adaptation in Icarus, closed by cocotb around the front-end model at the corner.

`model_inputs` runs the model's ngspice parts at the corner (front-end AC at every code, noise at
codes 0, and the block benches of limamp, pwrdet, det_cmp, det_trim and det_sel) and fits the channels; `run` builds the
top, runs each case in a simulation of its own (model/adapt_cases.py), judges it and prints it.
"""
import json
import os
import pickle

from model import adaptation, blocks, channel, eye, eyes
from model.icarus import ROOT, TIMESCALE, TOP, LogicError, build, cpu_seconds
from model.measure import MeasurementError
from model.spice import Corner

T_REF_US = 6.4e-3
SETTLE_LIMIT_US = 400.0               # rows settle_long and settle_short
EYE_HEIGHT, EYE_WIDTH = 40e-3, 0.3    # the model eye rows
CHANNELS = ("long", "short", "20db", "30db")
SIGMA = adaptation.MISMATCH_SIGMA_DB
# Waits. The cases whose settling time is a row (long, short, 30 dB, the comparator offset) run at the
# RTL's own waits, SETTLE 407 and CMP_WAIT 20 clk_ref cycles, a decision 450 cycles. The mismatch and
# no-signal cases run at a tenth, SETTLE 41 and CMP_WAIT 4 (52 cycles), with the adaptation's time-out
# scaled alike, and their settling times are scaled back by 450/52. The model's readings do not depend
# on the wait (the detectors are taken as settled), so the codes found are the same.
DECISION_REAL = 407 + 2 * 20 + 3
SHORT = dict(SETTLE=41, CMP_WAIT=4)
SHORT["T_ADAPT"] = -(-61200 * (SHORT["SETTLE"] + 2 * SHORT["CMP_WAIT"] + 3) // DECISION_REAL)
WAITS = {"real": {}, "short": SHORT}


def case(name, channel_name, expect, hf=0.0, lf=0.0, present=True, eye_kind="worst", waits="short"):
    return dict(name=name, channel=channel_name, expect=expect, mismatch_hf_db=hf, mismatch_lf_db=lf,
                present=present, eye=eye_kind, waits=waits)


CASES = [case("long", "long", "ready", eye_kind="statistical", waits="real"),
         case("short", "short", "ready", eye_kind="statistical", waits="real"),
         case("30db", "30db", "out_of_reach", eye_kind=None, waits="real"),
         case("no_signal", "long", "timeout", present=False, eye_kind=None, waits="real")]
for _name in ("long", "short"):
    for _k in (1, 3):
        for _shf in (1, -1):
            for _slf in (1, -1):
                CASES.append(case(f"{_name}_hf{_shf * _k:+d}s_lf{_slf * _k:+d}s", _name, "ready",
                                  hf=_shf * _k * SIGMA["hf"], lf=_slf * _k * SIGMA["lf"]))
# the 20 dB channel, which the reach step must pass
CASES.append(case("20db", "20db", "ready"))
# the 30 dB channel and no signal with the pair at +-3 sigma (design review 26, 27 and 33), and a
# comparator offset of about one alpha code's high-frequency step, 0.11 dB at 18 mV/dB (review 4)
for _s in (1, -1):
    CASES.append(case(f"30db_hf{3 * _s:+d}s_lf{3 * _s:+d}s", "30db", "out_of_reach", hf=3 * _s * SIGMA["hf"],
                      lf=3 * _s * SIGMA["lf"], eye_kind=None))
for _s in (1, -1):
    CASES.append(case(f"no_signal_hf{3 * _s:+d}s_lf{3 * _s:+d}s", "long", "timeout", hf=3 * _s * SIGMA["hf"],
                      lf=3 * _s * SIGMA["lf"], present=False, eye_kind=None))
CASES.append(dict(case("long_comparator_2mv", "long", "ready", waits="real"), offset_mv=2.0))
# the limiter's swing at every code moved by -8.5, -4 and +4 dB (design review 4): the swing match takes
# up what lies within the swing code's range
for _name in ("long", "short"):
    for _db in (-8.5, -4.0, 4.0):
        CASES.append(dict(case(f"{_name}_swing{_db:+g}db", _name, "ready"), swing_db=_db))


# the cases that bench model runs at its corner; bench logic runs all of CASES at tt
MODEL_CASES = ("long", "short", "30db")


def model_inputs(corner):
    """The model's parts at the corner that the adaptation needs."""
    fits = {name: channel.fit_channel(name) for name in CHANNELS}
    print(f"logic: {corner.name}, AC of the front end at every code", flush=True)
    response = blocks.front_response(corner)
    figures = {}
    for name in adaptation.ADAPTATION_BENCHES:
        printed = blocks.block_bench(corner, name)
        missing = [figure for figure in adaptation.ADAPTATION_BENCHES[name] if figure not in printed]
        if missing:
            raise MeasurementError(f"bench {name} printed no {', '.join(missing)}")
        figures |= {f"{name}_{figure}": printed[figure] for figure in adaptation.ADAPTATION_BENCHES[name]}
    noise = blocks.front_noise(corner, (0, 0, 0), "codes0")
    return dict(fits=fits, response=response, figures=figures, noise=noise)


def print_model(inputs):
    """The model's assumptions and each channel's excess high-frequency power at full codes."""
    front = None
    for name in inputs["fits"]:
        front = adaptation.FrontEnd(inputs["fits"][name], inputs["response"], inputs["figures"],
                                    noise=inputs["noise"])
        print(f"logic: {name} channel: the limiter's swing that matches its lf level at codes 0 "
              f"{front.matched_swing():.1f} mV, high-frequency excess at codes 31,31,31 {front.excess_db():+.2f} dB "
              f"over the lf-matched reference", flush=True)
    for line in adaptation.assumptions(front):
        print(f"logic: {line}", flush=True)


def eye_at(corner, inputs, name, codes, kind):
    """(height V, width UI) at the codes: the statistical eye, or the noise-free worst case (width None)."""
    fit, response = inputs["fits"][name], inputs["response"]
    if kind == "statistical":
        result, _ = eyes.model_eye(corner, fit, response, tuple(codes), f"{name}_{'_'.join(map(str, codes))}")
        return result.height, result.width
    time, pulse = eye.pulse_response(eyes.lane_transfer(fit, response, tuple(codes)))
    return eyes.worst_case_opening(time, pulse), None


def judge(result, spec, scale):
    """Reasons the case failed; none when it passed."""
    reasons = []
    if not result.get("complete"):
        return ["no result"]
    if result["faults"]:
        reasons.append(f"model driven at settings it has no transfer for: {result['faults'][0]}")
    status = ("ready" if result["ready"] and result["lock"] else "out_of_reach" if result["oor"]
              else "timeout" if result["timeout"] and result["to_state"] == 3 else "other")
    if status != spec["expect"]:
        reasons.append(f"ended {status}, expected {spec['expect']}")
    if result["ready"] and result["settle_cycles"] * T_REF_US * scale > SETTLE_LIMIT_US:
        reasons.append("settled after more than 400 us")
    return reasons


def run(folder, cases, inputs=None, corner=None):
    """Build scire_ctrl, run the cases, print each, and return their results with `passed`."""
    cases = list(cases)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corner = corner or Corner(folder / "model")
        inputs = inputs or model_inputs(corner)
        print_model(inputs)
    except (MeasurementError, channel.ChannelFitError, eye.EyeError, adaptation.AdaptationError) as error:
        raise LogicError(f"the model at the corner failed: {error}") from error
    runners, scales = {}, {}
    for waits in sorted({spec["waits"] for spec in cases}):
        parameters = WAITS[waits]
        runners[waits] = build(folder / f"sim_{waits}", parameters=parameters)
        settle, cmp_wait = parameters.get("SETTLE", 407), parameters.get("CMP_WAIT", 20)
        scales[waits] = DECISION_REAL / (settle + 2 * cmp_wait + 3)
        print(f"logic: {waits} waits: SETTLE {settle}, CMP_WAIT {cmp_wait}, T_ADAPT "
              f"{parameters.get('T_ADAPT', 61200)} clk_ref cycles; settling times scaled by {scales[waits]:.3f}",
              flush=True)
    best = {}
    results = []
    for spec in cases:
        name = spec["name"]
        inputs_file = folder / f"{spec['channel']}.pkl"
        if not inputs_file.exists():
            with open(inputs_file, "wb") as handle:
                pickle.dump(dict(fit=inputs["fits"][spec["channel"]], response=inputs["response"],
                                 figures=inputs["figures"], noise=inputs["noise"]), handle)
        out = folder / f"{name}.json"
        out.unlink(missing_ok=True)
        env = {"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
               "ADAPT_INPUTS": str(inputs_file), "ADAPT_CASE": json.dumps(spec), "ADAPT_RESULT": str(out),
               "COCOTB_LOG_LEVEL": "WARNING", "GPI_LOG_LEVEL": "WARNING"}
        start = cpu_seconds()
        print(f"logic: case {name} ({spec['channel']} channel, mismatch hf {spec['mismatch_hf_db']:+.2f} dB, "
              f"lf {spec['mismatch_lf_db']:+.2f} dB, comparator offset {spec.get('offset_mv', 0.0):+.1f} mV, "
              f"limiter swing {spec.get('swing_db', 0.0):+.1f} dB"
              f"{', no signal' if not spec['present'] else ''}, {spec['waits']} waits) simulating",
              flush=True)
        try:
            runners[spec["waits"]].test(test_module="model.adapt_cases", hdl_toplevel=TOP,
                        testcase="adaptation_case", build_dir=folder / f"sim_{spec['waits']}", test_dir=folder, extra_env=env,
                        results_xml=str(folder / f"{name}.xml"), timescale=TIMESCALE)
        except (RuntimeError, OSError, SystemExit) as error:
            raise LogicError(f"case {name}: the simulation failed ({error})") from error
        if not out.exists():
            raise LogicError(f"case {name}: the simulation ended without its result")
        result = json.loads(out.read_text())
        reasons = judge(result, spec, scales[spec["waits"]])
        result["settle_us"] = result["settle_cycles"] * T_REF_US * scales[spec["waits"]]
        line = (f"logic: case {name}: state {result['state']}, ready {result['ready']}, out of reach {result['oor']}, "
                f"time-out {result['timeout']}; codes {tuple(result['codes'])}, swing {result['swing']}, trim lf "
                f"{result['trim_lf']} hf {result['trim_hf']} (at a limit: {result['trim_lim']}), "
                f"{result['decisions']} decisions, adaptation {result['settle_us']:.1f} us")
        failed_eye = None
        if spec["eye"] and result["ready"]:
            try:
                height, width = eye_at(corner, inputs, spec["channel"], result["codes"], spec["eye"])
                key = (spec["channel"], spec["eye"])
                if key not in best:
                    codes, _ = eyes.best_codes(inputs["fits"][spec["channel"]], inputs["response"])
                    best[key] = (codes,) + eye_at(corner, inputs, spec["channel"], codes, spec["eye"])
            except (MeasurementError, eye.EyeError) as error:
                # the case fails, and the other cases and the bench's figures still stand
                failed_eye = str(error)
                reasons.append(f"the model eye at the codes found could not be computed: {error}")
        if spec["eye"] and result["ready"] and failed_eye is None:
            result["eye"] = (height, width)
            b_codes, b_height, b_width = best[key]
            kind = "statistical eye at 1e-12" if spec["eye"] == "statistical" else "noise-free worst-case opening"
            line += (f"; {kind} {1e3 * height:.1f} mV{f', {width:.3f} UI' if width is not None else ''} against "
                     f"{1e3 * b_height:.1f} mV{f', {b_width:.3f} UI' if b_width is not None else ''} at the best "
                     f"reachable codes {b_codes}")
            if height < EYE_HEIGHT or (width is not None and width < EYE_WIDTH):
                reasons.append("eye at the codes found below 40 mV or 0.3 UI")
        result["passed"] = not reasons
        print(line, flush=True)
        print(f"logic: case {name} {'passed' if not reasons else 'FAILED: ' + '; '.join(reasons)} after "
              f"{cpu_seconds() - start:.1f} CPU seconds", flush=True)
        results.append(result)
    return results
