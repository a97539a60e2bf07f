"""scire_ctrl's adaptation in Icarus, closed by cocotb around the front-end model at the corner.

`model_inputs` runs the model's ngspice parts at the corner (front-end AC at every code, noise at
codes 0, and the block benches of limamp, pwrdet, det_cmp, det_trim and det_sel) and fits the
channels; `print_model` prints what the model predicts for the swing match, the signal check and the
reach step at the RTL's reach code; `run` builds the top, runs each case in a simulation of its own
(model/adapt_cases.py), judges it and prints it.
"""
import json
import os
import pickle
import re

from model import adaptation, blocks, channel, eye, eyes
from model.icarus import RTL, ROOT, TIMESCALE, TOP, LogicError, build, cpu_seconds
from model.measure import MeasurementError
from model.spice import Corner

T_REF_US = 6.4e-3
SETTLE_LIMIT_US = 400.0               # rows settle_long and settle_short
EYE_HEIGHT, EYE_WIDTH = 40e-3, 0.3    # the model eye rows
CHANNELS = ("long", "short", "20db", "30db")
SIGMA = adaptation.MISMATCH_SIGMA_DB
STAGE3_CODES = range(31)              # candidate reach codes


def rtl_parameter(name, source=RTL / "scire_ctrl.sv"):
    """A parameter's default in the RTL, as an integer (plain or sized decimal, hex or binary)."""
    text = re.sub(r"//[^\n]*", "", source.read_text())
    found = re.search(rf"\bparameter\b[^=;]*?\b{name}\s*=\s*([0-9]*'[sS]?[dDhHbB][0-9a-fA-F_]+|[0-9_]+)", text)
    if not found:
        raise LogicError(f"{source.name} has no parameter {name}")
    value = found.group(1).replace("_", "")
    if "'" not in value:
        return int(value)
    digits = value.split("'")[1].lstrip("sS")
    return int(digits[1:], {"d": 10, "h": 16, "b": 2}[digits[0].lower()])


# Waits. The cases whose settling time is a row (long, short, 30 dB, the comparator offset) run at the
# RTL's own waits, SETTLE 407 and CMP_WAIT 20 clk_ref cycles, a decision 450 cycles. The other cases
# run at about a seventh, SETTLE 41 and CMP_WAIT 10 (64 cycles), with the adaptation's time-out scaled
# alike, and their settling times are scaled back. The model's readings do not depend on SETTLE (the
# detectors are taken as settled), so the codes found are the same. CMP_WAIT less the synchroniser's
# two cycles must still cover det_cmp's decision after each swap (37 ns at ss_hot).
SHORT = dict(SETTLE=41, CMP_WAIT=10)
SYNCHRONISER_CYCLES = 2


def decision_cycles(parameters):
    return parameters["SETTLE"] + 2 * parameters["CMP_WAIT"] + 3


def waits():
    """The RTL's own waits and the short ones, with the time-out of the short scaled from the RTL's."""
    real = {name: rtl_parameter(name) for name in ("SETTLE", "CMP_WAIT", "T_ADAPT")}
    short = dict(SHORT, T_ADAPT=-(-real["T_ADAPT"] * decision_cycles(SHORT) // decision_cycles(real)))
    return {"real": real, "short": short}


CHANGES = dict(offset_mv=0.0, swing_db=0.0, lf_corner_factor=1.0, select_db=0.0, limiter="limited",
               limiter_offset_mv=0.0, zero_offset_mv=0.0)


def case(name, channel_name, expect, hf=0.0, lf=0.0, present=True, eye_kind="worst", waits="short", **changes):
    """A case: its channel, the ending expected, the detector pair's mismatch (dB), and CHANGES."""
    unknown = set(changes) - set(CHANGES)
    if unknown:
        raise ValueError(f"case {name}: unknown changes {', '.join(sorted(unknown))}")
    return dict(name=name, channel=channel_name, expect=expect, mismatch_hf_db=hf, mismatch_lf_db=lf,
                present=present, eye=eye_kind, waits=waits) | CHANGES | changes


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
# the 30 dB channel and no signal with the pair at +-3 sigma, and a comparator offset of about one
# alpha code's high-frequency step, 0.11 dB at 18 mV/dB
for _s in (1, -1):
    CASES.append(case(f"30db_hf{3 * _s:+d}s_lf{3 * _s:+d}s", "30db", "out_of_reach", hf=3 * _s * SIGMA["hf"],
                      lf=3 * _s * SIGMA["lf"], eye_kind=None))
for _s in (1, -1):
    CASES.append(case(f"no_signal_hf{3 * _s:+d}s_lf{3 * _s:+d}s", "long", "timeout", hf=3 * _s * SIGMA["hf"],
                      lf=3 * _s * SIGMA["lf"], present=False, eye_kind=None))
CASES.append(case("long_comparator_2mv", "long", "ready", waits="real", offset_mv=2.0))
# the limiter's swing at every code moved by -8.5, -4 and +4 dB: the swing match takes up what lies
# within the swing code's range, and below it the swing stays at code 0 for the reach step to judge
for _name in ("long", "short"):
    for _db in (-8.5, -4.0, 4.0):
        CASES.append(case(f"{_name}_swing{_db:+g}db", _name, "ready", swing_db=_db))

# The corner-dependent cases, which bench model runs at each corner: the 30 dB channel with the
# limiter's swing moved and with the detectors' lf corner at +-25% stays out of reach, and the long
# and 20 dB channels with the swing 4 dB high stay ready.
for _db in (-8.5, 4.0):
    CASES.append(case(f"30db_swing{_db:+g}db", "30db", "out_of_reach", eye_kind=None, swing_db=_db))
for _pct in (-25, 25):
    CASES.append(case(f"30db_lf_corner{_pct:+d}pct", "30db", "out_of_reach", eye_kind=None,
                      lf_corner_factor=1 + _pct / 100))
CASES.append(case("20db_swing+4db", "20db", "ready", swing_db=4.0))

# No signal with the limiter's gain on the front end's noise, without an offset and with obuf's
# offset sigma at ff_cold (7.75 mV), and with a static limiter, each with the pair at +-3 sigma.
# det_sel's b - a at its 0.1 dB limit either way, with the pair at 3 sigma the same way: the 30 dB
# channel out of reach.
for _s in (1, -1):
    _mismatch = dict(hf=3 * _s * SIGMA["hf"], lf=3 * _s * SIGMA["lf"])
    _label = f"hf{3 * _s:+d}s_lf{3 * _s:+d}s"
    for _limiter, _offset in (("gain", 0.0), ("gain", 7.75), ("static", 0.0)):
        _kind = f"gain_offset{_offset:g}mv" if _limiter == "gain" else _limiter
        CASES.append(case(f"no_signal_{_kind}_{_label}", "long", "timeout", present=False, eye_kind=None,
                          limiter=_limiter, limiter_offset_mv=_offset, **_mismatch))
    CASES.append(case(f"30db_{_label}_select{-0.1 * _s:+.1f}db", "30db", "out_of_reach", eye_kind=None,
                      select_db=-0.1 * _s, **_mismatch))


# the cases that bench model runs at its corner; bench logic runs all of CASES at tt
MODEL_CASES = ("long", "short", "30db", "30db_swing-8.5db", "30db_swing+4db", "30db_lf_corner-25pct",
               "30db_lf_corner+25pct", "long_swing+4db", "20db_swing+4db")


def block_figures(corner, label="logic"):
    """The figures of the adaptation's block benches at the corner, each under its bench's name."""
    figures = {}
    for name in adaptation.ADAPTATION_BENCHES:
        print(f"{label}: {corner.name}, block bench {name}", flush=True)
        printed = blocks.block_bench(corner, name, loop_only=name in adaptation.LOOP_ONLY_BENCHES)
        missing = [figure for figure in adaptation.ADAPTATION_BENCHES[name] if figure not in printed]
        if missing:
            raise MeasurementError(f"bench {name} printed no {', '.join(missing)}")
        figures |= {f"{name}_{figure}": printed[figure] for figure in adaptation.ADAPTATION_BENCHES[name]}
    return figures


def model_inputs(corner):
    """The model's parts at the corner that the adaptation needs."""
    fits = {name: channel.fit_channel(name) for name in CHANNELS}
    print(f"logic: {corner.name}, AC of the front end at every code", flush=True)
    response = blocks.front_response(corner)
    figures = block_figures(corner)
    noise = blocks.front_noise(corner, (0, 0, 0), "codes0")
    return dict(fits=fits, response=response, figures=figures, noise=noise)


def front_for(spec, fit, response, figures, noise):
    """The front-end model of a case."""
    return adaptation.FrontEnd(fit, response, figures, mismatch_db={"hf": spec["mismatch_hf_db"], "lf": spec["mismatch_lf_db"]},
                               offset=1e-3 * spec["offset_mv"], present=spec["present"], noise=noise,
                               swing_db=spec["swing_db"], lf_corner_factor=spec["lf_corner_factor"],
                               select_db=spec["select_db"], limiter=spec["limiter"],
                               limiter_offset=1e-3 * spec["limiter_offset_mv"], zero_offset=1e-3 * spec["zero_offset_mv"])


def reach_row(front, reach_code):
    """A front end's swing match, signal check margin, excess at full codes, stage 3's loss at every
    candidate code and the reach step's margin at `reach_code` (dB, positive when the signal still
    reads more), the detectors matched."""
    code, floor = front.matched_code()
    reach_swing, reached = front.reach_swing_code()
    excess_code = front.excess_db(swing_code=reach_swing)
    loss = {c: front.reach_loss_db(c) for c in STAGE3_CODES}
    return dict(matched_mv=front.matched_swing(), code=code, floor=floor, reach_swing=reach_swing, reached=reached,
                signal_margin_mv=1e3 * front.signal_margin(), excess_db=front.excess_db(), excess_code_db=excess_code,
                loss_db=loss, margin_db=excess_code - loss[reach_code])


def reach_table(inputs, reach_code, specs=()):
    """reach_row of each channel at the corner, and of each case in specs by its name."""
    table = {}
    for name, fit in inputs["fits"].items():
        table[name] = reach_row(adaptation.FrontEnd(fit, inputs["response"], inputs["figures"], noise=inputs["noise"]),
                                reach_code)
    for spec in specs:
        front = front_for(spec, inputs["fits"][spec["channel"]], inputs["response"], inputs["figures"], inputs["noise"])
        table[spec["name"]] = reach_row(front, reach_code) | dict(expect=spec["expect"])
    return table


def reach_codes(table):
    """Stage 3 codes at which the 20 dB channel stays in reach and the 30 dB channel does not, with the
    smaller of the two margins (dB) at each."""
    codes = {}
    for c in STAGE3_CODES:
        inside = table["20db"]["excess_code_db"] - table["20db"]["loss_db"][c]
        outside = table["30db"]["loss_db"][c] - table["30db"]["excess_code_db"]
        if inside > 0 and outside > 0:
            codes[c] = min(inside, outside)
    return codes


def case_margin_db(row, code):
    """A case's margin at the reach step with stage 3 at `code`: how far a ready case's signal reads
    above the reference, or an out-of-reach case's below it; None when the search stops before it."""
    if not row["reached"]:
        return None
    margin = row["excess_code_db"] - row["loss_db"][code]
    return margin if row["expect"] == "ready" else -margin


def print_model(inputs):
    """The model's assumptions, and per channel the swing match, the signal check's margin, the excess
    high-frequency power at full codes and the reach step at stage 3's reach code."""
    reach_code = rtl_parameter("REACH_CODE")
    margin = rtl_parameter("SIG_MARGIN", RTL / "adapt.sv")
    if margin != adaptation.THRESHOLD_CODES:
        raise LogicError(f"the RTL's signal check lies {margin} codes above the zero trim, the model's "
                         f"{adaptation.THRESHOLD_CODES}")
    specs = [spec for spec in CASES if spec["name"] in MODEL_CASES and spec["name"] not in inputs["fits"]
             and spec["channel"] in inputs["fits"]]
    table = reach_table(inputs, reach_code, specs)
    for name, row in table.items():
        if "expect" in row:
            margin = case_margin_db(row, reach_code)
            print(f"logic: case {name}: swing matched at code {row['code']}{' (the floor)' if row['floor'] else ''}, "
                  + (f"{row['excess_code_db']:+.2f} dB over swing code {row['reach_swing']} at full codes, "
                     f"{margin:+.2f} dB on the {row['expect'].replace('_', ' ')} side of the reach step at code {reach_code}"
                     if margin is not None else "the search stops before stage 3 engages"), flush=True)
            continue
        print(f"logic: {name} channel: swing that matches its lf level at codes 0 {row['matched_mv']:.1f} mV, "
              f"matched at swing code {row['code']}{' (below the range: the floor)' if row['floor'] else ''}; "
              f"signal check {row['signal_margin_mv']:+.1f} mV above its threshold; high-frequency excess at codes "
              f"31,31,31 {row['excess_db']:+.2f} dB over the lf-matched reference, {row['excess_code_db']:+.2f} dB "
              f"over swing code {row['reach_swing']}, where the engagements' lf decisions leave it"
              f"{'' if row['reached'] else '; the search stops before stage 3 engages'}", flush=True)
        print(f"logic: {name} channel: stage 3's loss from 31 (dB) at codes "
              + ", ".join(f"{c} {row['loss_db'][c]:.2f}" for c in STAGE3_CODES), flush=True)
        print(f"logic: {name} channel: at reach code {reach_code} stage 3 gives up {row['loss_db'][reach_code]:.2f} dB; "
              f"the signal reads {row['margin_db']:+.2f} dB against the reference", flush=True)
    if "20db" in table and "30db" in table:
        codes = reach_codes(table)
        inside = table["20db"]["margin_db"]
        outside = -table["30db"]["margin_db"]
        print(f"logic: reach code {reach_code}: 20 dB channel in reach by {inside:+.2f} dB, 30 dB channel out by "
              f"{outside:+.2f} dB; codes that part them here: "
              + (", ".join(f"{c} ({m:.2f} dB)" for c, m in codes.items()) or "none"), flush=True)
    front = adaptation.FrontEnd(next(iter(inputs["fits"].values())), inputs["response"], inputs["figures"],
                                noise=inputs["noise"])
    quiet = adaptation.FrontEnd(front.channel, inputs["response"], inputs["figures"], noise=inputs["noise"],
                                present=False)
    print(f"logic: no signal: the front end's noise reads {1e3 * quiet.signal_margin():+.1f} mV against the "
          f"signal check's threshold", flush=True)
    for line in adaptation.assumptions(front):
        print(f"logic: {line}", flush=True)
    return table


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
    every = waits()
    decision_ns = max(inputs["figures"][f"det_cmp_decision_2mv_swap{swap}_ns"] for swap in (0, 1))
    for kind in sorted({spec["waits"] for spec in cases}):
        parameters = every[kind]
        if (parameters["CMP_WAIT"] - SYNCHRONISER_CYCLES) * T_REF_US * 1e3 <= decision_ns:
            raise LogicError(f"{kind} waits: CMP_WAIT {parameters['CMP_WAIT']} clk_ref cycles leave det_cmp less than "
                             f"its {decision_ns:.1f} ns decision after a swap")
        runners[kind] = build(folder / f"sim_{kind}", parameters=parameters if kind != "real" else None)
        scales[kind] = decision_cycles(every["real"]) / decision_cycles(parameters)
        print(f"logic: {kind} waits: SETTLE {parameters['SETTLE']}, CMP_WAIT {parameters['CMP_WAIT']}, T_ADAPT "
              f"{parameters['T_ADAPT']} clk_ref cycles; settling times scaled by {scales[kind]:.3f}", flush=True)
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
        quiet = ""
        if not spec["present"]:
            quiet = f", no signal, limiter {spec['limiter']}"
            if spec["limiter"] == "gain":
                quiet += f" with {spec['limiter_offset_mv']:g} mV of offset"
        print(f"logic: case {name} ({spec['channel']} channel, mismatch hf {spec['mismatch_hf_db']:+.2f} dB, "
              f"lf {spec['mismatch_lf_db']:+.2f} dB, comparator offset {spec['offset_mv']:+.1f} mV, "
              f"limiter swing {spec['swing_db']:+.1f} dB, lf corner times {spec['lf_corner_factor']:g}, det_sel b - a "
              f"{spec['select_db']:+.2f} dB{quiet}, {spec['waits']} waits) simulating", flush=True)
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
                f"time-out {result['timeout']}; codes {tuple(result['codes'])}, swing {result['swing']} (at a limit: "
                f"{result['sw_lim']}), trim zero {result['trim_zero']} lf {result['trim_lf']} hf {result['trim_hf']} "
                f"(at a limit: {result['trim_lim']}), reach code {result['reach_code']}, {result['decisions']} "
                f"decisions, adaptation {result['settle_us']:.1f} us")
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
        result["cpu_s"] = cpu_seconds() - start
        print(line, flush=True)
        print(f"logic: case {name} {'passed' if not reasons else 'FAILED: ' + '; '.join(reasons)} after "
              f"{cpu_seconds() - start:.1f} CPU seconds", flush=True)
        results.append(result)
    return results
