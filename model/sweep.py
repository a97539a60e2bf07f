"""Channel sweep: the logic's adaptation around the model at the corner, on channels built as the
project builds its own, from 4 to 30 dB at 5 GHz with 30, 60 and 90 % of the loss in skin effect.

Each channel is a ladder of channel/ladder.py fitted as model/channel.py fits the project's channels.
The front end's AC, noise and block benches are run once at the corner (adapt_bench.model_inputs) and
serve every channel. Each case runs the logic's adaptation in Icarus at the short waits, which find
the same codes as the RTL's own (model/adapt_bench.py); the statistical eye is taken at the codes
found and at the best reachable codes, each with the front end's noise at its codes.
"""
import argparse
import pathlib
import subprocess
import sys
from dataclasses import replace

import numpy as np

from channel import ladder
from model import adapt_bench, adaptation, blocks, channel, eye, eyes
from model.icarus import LogicError, cpu_seconds
from model.measure import MeasurementError
from model.spice import CPU_SECONDS, Corner

LOSSES_DB = tuple(range(4, 31, 2))
SKIN_SHARES = (0.3, 0.6, 0.9)
LOSS_FREQUENCY = channel.LOSS_FREQUENCY
SHARE_FREQUENCY = LOSS_FREQUENCY / 4
# The ladders reach their stated loss within 0.02 dB and their fits within 0.05 dB (4 to 30 dB,
# every share); a channel further off is refused.
LOSS_TOLERANCE_DB = 0.1
SHARE_TOLERANCE = 0.02
# the aim: ready with the eye at the codes found open by the model eye rows' limits and within 10 %
# of the best reachable codes' eye, or out of reach
EYE_HEIGHT, EYE_WIDTH = adapt_bench.EYE_HEIGHT, adapt_bench.EYE_WIDTH
BEST_SHARE = 0.9

LONG, SHORT = ladder.CHANNELS["long"], ladder.CHANNELS["short"]
LONG_LOSS_DB = 16.0


def sweep_channel(loss_db, skin_share):
    """A channel of `loss_db` at 5 GHz with `skin_share` of it in skin effect: C(f) of channel/ladder.py,
    with the long channel's sections and delays scaled to its loss, and no fewer sections than the
    short channel's."""
    loss_db, skin_share = float(loss_db), float(skin_share)
    if not (np.isfinite(loss_db) and loss_db > 0):
        raise channel.ChannelFitError(f"a sweep channel needs a positive loss, not {loss_db} dB")
    if not (np.isfinite(skin_share) and 0 <= skin_share <= 1):
        raise channel.ChannelFitError(f"a sweep channel's skin share must lie in 0 to 1, not {skin_share}")
    nepers = loss_db / channel.NEPER_DB
    scale = loss_db / LONG_LOSS_DB
    sections = max(SHORT["sections"], round(LONG["sections"] * scale))
    return dict(skin=skin_share * nepers / np.sqrt(LOSS_FREQUENCY), dielectric=(1 - skin_share) * nepers / LOSS_FREQUENCY,
                sections=sections, ladder_delay=LONG["ladder_delay"] / LONG["sections"] * sections,
                total_delay=max(SHORT["total_delay"], LONG["total_delay"] * scale))


def ladder_loss_db(built, f):
    """The built ladder's loss (dB) at f."""
    return float(-20 * np.log10(np.abs(channel.ladder_s21(built, np.array([float(f)]))[0])))


def skin_share_of(built):
    """The share of the ladder's loss at 5 GHz that grows as sqrt(f), from its loss there and at a quarter
    of it: L(f) = a sqrt(f / 5 GHz) + b f / 5 GHz gives a = 4 L(1.25 GHz) - L(5 GHz)."""
    full, quarter = ladder_loss_db(built, LOSS_FREQUENCY), ladder_loss_db(built, SHARE_FREQUENCY)
    return (4 * quarter - full) / full


def fit_sweep_channel(built, loss_db, skin_share):
    """The vector fit of a built channel, refused when the ladder or its fit misses the stated loss or
    the ladder its skin share."""
    model = channel.vector_fit(channel.FIT_GRID, channel.ladder_s21(built, channel.FIT_GRID), channel.FIT_REAL_POLES,
                               dc_gain=channel.ladder_dc_gain(built))
    fit = channel.check_channel_fit(built, replace(model, delay=built["ladder_delay"]))
    for what, loss in (("ladder", ladder_loss_db(built, LOSS_FREQUENCY)), ("fit", channel.loss_db(fit))):
        if abs(loss - loss_db) > LOSS_TOLERANCE_DB:
            raise channel.ChannelFitError(f"the {what} of the {loss_db:g} dB channel loses {loss:.3f} dB at 5 GHz")
    share = skin_share_of(built)
    if abs(share - skin_share) > SHARE_TOLERANCE:
        raise channel.ChannelFitError(f"the {loss_db:g} dB channel's ladder has {100 * share:.1f} % of its loss in "
                                      f"skin effect, not {100 * skin_share:g} %")
    return fit


def name_of(loss_db, skin_share):
    return f"sweep_{loss_db:g}db_skin{round(100 * skin_share)}"


def ending(result):
    """How a case ended: ready (with lock), out_of_reach, timeout or other."""
    for key in ("ready", "lock", "oor", "timeout", "codes"):
        if key not in result:
            raise LogicError(f"the case's result has no {key}")
    if result["ready"] and result["lock"]:
        return "ready"
    if result["oor"]:
        return "out_of_reach"
    return "timeout" if result["timeout"] else "other"


def misses(status, found, best, faults=()):
    """Why a case misses the aim; none when it meets it. `found` and `best` are (height V, width UI)."""
    reasons = [f"the model was driven at settings it has no transfer for: {faults[0]}"] if faults else []
    if status == "out_of_reach":
        return reasons
    if status != "ready":
        return reasons + [f"ended {status}"]
    for label, value in (("codes found", found), ("best codes", best)):
        if value is None or len(value) != 2 or not np.all(np.isfinite(value)):
            raise MeasurementError(f"the eye at the {label} is missing or not finite: {value}")
    (height, width), (best_height, best_width) = found, best
    if height <= 0 or width <= 0:
        reasons.append("ready with a closed eye")
    elif height < EYE_HEIGHT or width < EYE_WIDTH:
        reasons.append("eye at the codes found below 40 mV or 0.3 UI")
    if height < BEST_SHARE * best_height or width < BEST_SHARE * best_width:
        reasons.append("eye at the codes found more than 10 % below the best reachable codes'")
    return reasons


class Eyes:
    """Statistical eyes at the corner, the front end's noise run once for each set of codes."""

    def __init__(self, corner, response):
        self.corner, self.response, self.noise = corner, response, {}

    def at(self, fit, codes):
        codes = tuple(int(code) for code in codes)
        if codes not in self.noise:
            self.noise[codes] = blocks.front_noise(self.corner, codes, "sweep_" + "_".join(map(str, codes)))
        time, pulse = eye.pulse_response(eyes.lane_transfer(fit, self.response, codes))
        result = eye.statistical_eye(time, pulse, self.noise[codes], eyes.RANDOM_JITTER, eyes.DETERMINISTIC_JITTER,
                                     eyes.ERROR_RATE)
        return result.height, result.width


def open_out_of_reach(status, best):
    """An out-of-reach ending on a channel whose best reachable codes open the eye to the rows' limits:
    within the aim, but the lane would not come up where it could."""
    return status == "out_of_reach" and best[0] >= EYE_HEIGHT and best[1] >= EYE_WIDTH


def table(rows, heading):
    """Markdown table of the cases and the list of those that miss the aim."""
    lines = [heading, "", "| loss dB | skin % | fit loss dB | ended | codes found | eye found mV, UI | best codes | "
             "best eye mV, UI | aim |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = f"{1e3 * row['eye'][0]:.1f}, {row['eye'][1]:.3f}" if row["eye"] else "none"
        best = f"{1e3 * row['best'][0]:.1f}, {row['best'][1]:.3f}"
        lines.append(f"| {row['loss_db']:g} | {100 * row['skin_share']:g} | {row['fit_loss_db']:.3f} | {row['ended']} | "
                     f"{','.join(map(str, row['codes']))} | {found} | {','.join(map(str, row['best_codes']))} | {best} | "
                     f"{'met' if not row['misses'] else 'MISSED'} |")
    missed = [row for row in rows if row["misses"]]
    lines += ["", f"Cases that miss the aim: {len(missed)} of {len(rows)}."]
    lines += [f"- {row['loss_db']:g} dB, {100 * row['skin_share']:g} % skin: {'; '.join(row['misses'])}" for row in missed]
    unreached = [row for row in rows if open_out_of_reach(row["ended"], row["best"])]
    lines += ["", f"Out of reach though the best reachable codes open the eye to 40 mV and 0.3 UI: {len(unreached)} "
              f"of {len(rows)}."]
    lines += [f"- {row['loss_db']:g} dB, {100 * row['skin_share']:g} % skin: best eye {1e3 * row['best'][0]:.1f} mV, "
              f"{row['best'][1]:.3f} UI at codes {','.join(map(str, row['best_codes']))}" for row in unreached]
    return "\n".join(lines) + "\n"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=adapt_bench.ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=adapt_bench.ROOT,
                           capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError("git gives no commit for the sweep's record")
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def run_sweep(corner, losses=LOSSES_DB, shares=SKIN_SHARES):
    """Every channel through the adaptation at the corner: the rows of `table` and the figures."""
    channels = {}
    for loss_db in losses:
        for share in shares:
            built = sweep_channel(loss_db, share)
            channels[name_of(loss_db, share)] = (loss_db, share, fit_sweep_channel(built, loss_db, share))
    print(f"sweep: {corner.name}, {len(channels)} channels built and fitted; the model's inputs at the corner",
          flush=True)
    inputs = adapt_bench.model_inputs(corner)
    inputs["fits"] = dict(inputs["fits"]) | {name: fit for name, (_, _, fit) in channels.items()}
    cases = [adapt_bench.case(name, name, "ready", eye_kind=None, waits="short") for name in channels]
    results = {result["name"]: result for result in adapt_bench.run(corner.folder / "adapt", cases, inputs, corner)}
    opened = Eyes(corner, inputs["response"])
    rows = []
    for name, (loss_db, share, fit) in channels.items():
        result = results[name]
        status = ending(result)
        best_codes, _ = eyes.best_codes(fit, inputs["response"])
        best = opened.at(fit, best_codes)
        found = opened.at(fit, result["codes"]) if status == "ready" else None
        row = dict(loss_db=loss_db, skin_share=share, fit_loss_db=channel.loss_db(fit), ended=status,
                   codes=tuple(result["codes"]), eye=found, best_codes=best_codes, best=best,
                   misses=misses(status, found, best, result.get("faults", ())))
        print(f"sweep: {name}: {status} at codes {row['codes']}"
              + (f", eye {1e3 * found[0]:.1f} mV {found[1]:.3f} UI" if found else "")
              + f"; best codes {best_codes}, eye {1e3 * best[0]:.1f} mV {best[1]:.3f} UI; "
              + ("aim met" if not row["misses"] else "MISSED: " + "; ".join(row["misses"]))
              + ("; out of reach though the best codes open the eye" if open_out_of_reach(status, best) else ""),
              flush=True)
        rows.append(row)
    figures = {"cases": len(rows), "ready": sum(row["ended"] == "ready" for row in rows),
               "out_of_reach": sum(row["ended"] == "out_of_reach" for row in rows),
               "missed": sum(bool(row["misses"]) for row in rows),
               "ready_closed": sum("ready with a closed eye" in row["misses"] for row in rows),
               "out_of_reach_open": sum(open_out_of_reach(row["ended"], row["best"]) for row in rows),
               "noise_runs": len(opened.noise)}
    return rows, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="markdown file for the corner's table (default: in the run folder)")
    arguments = parser.parse_args(argv)
    start = cpu_seconds()
    try:
        corner = Corner()
        record = commit()
        rows, figures = run_sweep(corner)
    except (MeasurementError, channel.ChannelFitError, eye.EyeError, adaptation.AdaptationError, LogicError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds() - start
    heading = (f"### {corner.name}\n\nRun: commit {record}, `signoff sim benches/sweep.toml sweep --corner "
               f"{corner.name}` (make sweep), the model from schematic blocks at {corner.name}; "
               f"{figures['cpu_s']:.0f} CPU seconds.")
    path = pathlib.Path(arguments.table or corner.folder / f"sweep_{corner.name}.md")
    path.write_text(table(rows, heading))
    print(f"sweep: table written to {path}", flush=True)
    figures |= {f"cpu_{run}_s": seconds for run, seconds in CPU_SECONDS.items() if run.startswith(("front_ac", "block"))}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
