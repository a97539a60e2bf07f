"""SCIRE model bench: channels, block responses at the corner and statistical eyes."""
import sys

import numpy as np

from model import adapt_bench, adaptation, blocks, channel, eye
from model.eyes import (DETERMINISTIC_JITTER, ERROR_RATE, FULL, RANDOM_JITTER, best_codes, lane_transfer,
                        model_eye)
from model.icarus import LogicError
from model.measure import MeasurementError, window_eye
from model.spice import CPU_SECONDS, Corner

# offsets taken out of each eye height, in sigmas
OFFSET_SIGMAS = 4

# channels of the statistical eye, and those whose rows take the data path's offset out
EYE_CHANNELS = ("short", "long", "20db", "30db")
OFFSET_CHANNELS = ("short", "long")
PLOTTED = ("short", "long")
# channels whose eye rows are taken at the codes that the logic's adaptation found at the corner; the
# others' at the best reachable codes
FOUND_CHANNELS = ("short", "long")


def offset_4sigma(path_offsets, slicer_offsets):
    """4 sigma of the data path's and the slicer's offsets together, from their mismatch samples."""
    for name, offsets in (("data path", path_offsets), ("slicer", slicer_offsets)):
        if np.size(offsets) < 2 or not np.all(np.isfinite(offsets)):
            raise MeasurementError(f"the {name}'s offset needs two or more finite samples")
    return OFFSET_SIGMAS * float(np.hypot(np.std(path_offsets, ddof=1), np.std(slicer_offsets, ddof=1)))


def height_with_offset(height, offset):
    """The eye height left with an offset of `offset` either way at the slicer."""
    # an offset x moves the threshold off the eye's middle, leaving height - 2|x| open on both sides of it
    return height - 2 * offset


def lane_waveform(name, fit, response, codes, bits, start):
    """The model's slicer-input waveform for the lane's bits sent from `start`, with the whole delay
    of the lane's channel (ladder and T line), on the lane's own time axis."""
    delay = channel.CHANNELS[name]["total_delay"]
    time, pulse = eye.pulse_response(lane_transfer(fit, response, codes, delay))
    waveform_time, waveform = eye.superpose(time, pulse, bits)
    return waveform_time + start + eye.UNIT_INTERVAL / 2, waveform


def lane_prediction(corner, name, codes, bits, start, settle, fit=None, response=None):
    """The model's slicer-input eye for the lane's own bits and window, without noise or jitter as
    ngspice's devices are silent, where the bench clock must sit to sample its centre, and the
    waveform itself, so that `prediction_eye` can measure it again over the lane's own bits.

    The latency and eye are measured as the lane measures its transistors' waveform. The clock's
    rising crossing at the slicers lies the clock buffer's delay after the bench source's, which
    crosses 10 ps into its 20 ps edge. The channel's fit and the front end's transfers are made here
    unless given (the lane gives those that its adaptation ran on).
    """
    fit = channel.fit_channel(name) if fit is None else fit
    response = blocks.front_response(corner, sorted(set(codes))) if response is None else response
    time, waveform = lane_waveform(name, fit, response, codes, bits, start)
    stop = start + (bits.size - 1) * eye.UNIT_INTERVAL
    opening = window_eye(time, waveform, bits, start, settle, stop, eye.UNIT_INTERVAL)
    return {"height": opening["height"], "width": opening["width"], "latency": opening["latency"],
            "centre": opening["middle"], "span": opening["span"], "clock_delay": blocks.clock_delay(corner),
            "source_crossing": 10e-12, "time": time, "waveform": waveform, "start": start, "stop": stop}


def prediction_eye(predicted, bits, settle, span):
    """The model's eye of `lane_prediction` over the bits [first, last) of `span`, which the lane's own
    eye took: both eyes then hold the same bits, each at its own latency."""
    return window_eye(predicted["time"], predicted["waveform"], bits, predicted["start"], settle, predicted["stop"],
                      eye.UNIT_INTERVAL, span=span)


def eye_code_sets(name, found, best):
    """The codes of a channel's eyes by the suffix of their figures: a channel of FOUND_CHANNELS has its
    rows ("") at the codes that the logic found there, none when it did not end ready, and "best" at the
    best reachable codes; any other channel has its rows at the best reachable codes."""
    if name not in FOUND_CHANNELS:
        return {"": tuple(best)}
    return ({"": tuple(found[name])} if name in found else {}) | {"best": tuple(best)}


def main():
    try:
        corner = Corner()
        figures = {}
        print(f"model: {corner.name}, fitting the channels", flush=True)
        fits = {name: channel.fit_channel(name) for name in EYE_CHANNELS}
        errors = {name: channel.channel_error_db(channel.CHANNELS[name], fits[name]) for name in EYE_CHANNELS}
        figures["fit_error_db"] = channel.fit_error_db(errors)
        # the error against the ladder up to the top of the front end's AC grid, and the DC gain
        figures |= channel.wide_figures(fits)
        figures["short_loss_db"] = channel.loss_db(fits["short"])
        figures["long_loss_db"] = channel.loss_db(fits["long"])
        for name in ("20db", "30db"):
            figures[f"channel_{name}_loss_db"] = channel.loss_db(fits[name])

        print(f"model: {corner.name}, AC of the front end at every code", flush=True)
        response = blocks.front_response(corner)
        # the bench fails above when a code's transfer could not be simulated, so this is 0 when printed
        figures["front_failed_codes"] = len(blocks.FRONT_FAILED_CODES)
        figures["front_retried_codes"] = len(blocks.FRONT_RETRIED_CODES)
        for stage in range(1, blocks.STAGES + 1):
            figures[f"stage{stage}_boost_db"] = blocks.boost_db(response, stage, FULL)

        # the adaptation's blocks, for the loop that the logic closes
        figures |= adapt_bench.block_figures(corner, "model")

        # the logic's adaptation around the model at this corner (model/adapt_bench.py), whose codes the
        # eye rows of FOUND_CHANNELS are taken at
        print(f"model: {corner.name}, the logic's adaptation on the {', '.join(adapt_bench.MODEL_CASES)} cases",
              flush=True)
        inputs = dict(fits=fits, response=response, figures=figures,
                      noise=blocks.front_noise(corner, (0, 0, 0), "codes0"))
        for name in EYE_CHANNELS:
            front = adaptation.FrontEnd(fits[name], response, figures, noise=inputs["noise"])
            figures[f"excess_hf_{name}_db"] = front.excess_db()
        cases = {spec["name"]: spec for spec in adapt_bench.CASES if spec["name"] in adapt_bench.MODEL_CASES}
        ended = {r["name"]: r for r in adapt_bench.run(corner.folder / "adapt", cases.values(), inputs, corner)}
        found = {}
        for name in FOUND_CHANNELS:
            if ended[name]["ready"] and ended[name]["lock"]:
                figures[f"settle_{name}_us"] = ended[name]["settle_us"]
                found[name] = tuple(int(code) for code in ended[name]["codes"])
            else:
                print(f"model: the {name} channel's adaptation did not end ready, so it has no settling time and "
                      f"no eye rows at the codes found", flush=True)
        figures["out_of_reach_30db"] = int(ended["30db"]["oor"] == 1 and not ended["30db"]["ready"])
        figures["adaptation_cases_failed"] = sum(not r["passed"] for r in ended.values())

        # the eyes: the rows of FOUND_CHANNELS at the codes found, the best reachable codes' eye beside
        run = f"model from schematic blocks at {corner.name}\nmade by signoff sim signoff/scire.toml model --corner {corner.name}"
        eye_codes = {}
        for name in EYE_CHANNELS:
            best, opening = best_codes(fits[name], response)
            print(f"model: {name} channel, best reachable codes {best} open {1e3 * opening:.1f} mV without noise",
                  flush=True)
            for suffix, codes in eye_code_sets(name, found, best).items():
                tag = f"_{suffix}" if suffix else ""
                result, noise = model_eye(corner, fits[name], response, codes, f"{name}{tag}")
                figures[f"eye_height_{name}{tag}_mv"] = 1e3 * result.height
                figures[f"eye_width_{name}{tag}_ui"] = result.width
                figures[f"noise_{name}{tag}_mv"] = 1e3 * noise
                for stage, code in enumerate(codes, start=1):
                    figures[f"alpha{stage}_{name}{tag}"] = code
                if suffix:
                    continue
                eye_codes[name] = codes
                if name in PLOTTED:
                    title = f"{name} channel, codes {codes}{' found by the logic' if name in found else ''}, {run}"
                    eye.plot_eye(result, corner.folder / f"eye_{name}.png", title)
                    if name == "long":
                        eye.plot_bathtub(result, corner.folder / "bathtub_long.png", title)

        print(f"model: {corner.name}, slicer offsets", flush=True)
        offsets = blocks.slicer_offsets(corner)
        figures["slicer_offset_sigma_mv"] = 1e3 * float(np.std(offsets, ddof=1))

        # the data path's offset at the codes of each eye row, and both offsets taken out of its height
        print(f"model: {corner.name}, data path offsets at the eye rows' codes", flush=True)
        offset_channels = [name for name in OFFSET_CHANNELS if name in eye_codes]
        paths = blocks.path_offsets(corner, [eye_codes[name] for name in offset_channels])
        for name in offset_channels:
            codes = eye_codes[name]
            offset = offset_4sigma(paths[codes], offsets)
            figures[f"path_offset_4sigma_{name}_mv"] = 1e3 * OFFSET_SIGMAS * float(np.std(paths[codes], ddof=1))
            figures[f"path_offset_mean_{name}_mv"] = 1e3 * float(np.mean(paths[codes]))
            figures[f"offset_4sigma_{name}_mv"] = 1e3 * offset
            figures[f"eye_height_{name}_with_offset_mv"] = height_with_offset(figures[f"eye_height_{name}_mv"],
                                                                              1e3 * offset)
        figures["noise_retried_decks"] = len(blocks.FRONT_RETRIED_NOISE)
    except (MeasurementError, channel.ChannelFitError, eye.EyeError, adaptation.AdaptationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    except LogicError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures |= {f"cpu_{run}_s": seconds for run, seconds in CPU_SECONDS.items()}
    print(f"model: the short and long channels' eyes at the codes that the logic's adaptation found, the others' "
          f"and the _best figures at the reachable codes that open them most, at {ERROR_RATE:g}, with the front "
          f"end's noise from .noise at those codes and assumed jitter of {1e12 * RANDOM_JITTER:g} ps rms and "
          f"{1e12 * DETERMINISTIC_JITTER:g} ps dual-Dirac; the _with_offset heights are each eye's less twice the "
          f"{OFFSET_SIGMAS} sigma of the data path's and the slicer's offsets together", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
