"""SCIRE lane bench: PRBS7 through a channel into the transistor receiver, bits compared."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from model.measure import (MeasurementError, compare_streams, eye_opening, find_latency, prbs7,
                           sample_waveform, window_stats)
from model.rawfile import read_raw

ROOT = pathlib.Path(__file__).resolve().parent.parent
UNIT_INTERVAL = 100e-12
CLOCK_PERIOD = 2 * UNIT_INTERVAL
EDGE_FULL = 50e-12          # 0-100 % ramp, 30 ps from 20 to 80 %
TX_OPEN_CIRCUIT = 0.4       # volts per side behind 50 ohm, 800 mVppd into a matched load
CLOCK_SWING = 0.25          # volts per side, open circuit
SUPPLY_RAMP = 1e-9
WAKE = 300e-9               # the bias reference starts within 250 ns at every corner
RESET_END = WAKE + 2e-9
PATTERN_START = WAKE + 2e-9
SETTLE = 12e-9
STOP = PATTERN_START + SETTLE + 42e-9
PRBS_SEED = 0x5B
STREAMS = 8
WORD_BITS = 4

# Alpha codes of the three stages, fixed by hand until the logic finds them on the model. The long
# channel loses 16.3 dB at 5 GHz with the pad. Stage 1 at code 31 gives 11.3 dB and stage 2 at
# code 16 (alpha near 0.55) about 6 dB more. The short channel needs 4.3 dB, stage 1 near alpha 0.2.
CODES = {"long": (31, 16, 0), "short": (13, 0, 0)}

# The placement run starts the bench clock at CLOCK_START, then the lane moves it so that the slicer
# clock crosses 3 ps ahead of the eye centre at the slicer input, because the latch decides a few
# picoseconds after its clock crosses.
CLOCK_START = 0.0
SAMPLE_LEAD = -3e-12

# time order of the deserialiser's outputs within one group: oldest first
GROUP_ORDER = (0, 1, 2, 3)


def pwl_pattern(bits, start, level):
    """PWL points (time, volts) for NRZ bits from `start`, linear edges of EDGE_FULL."""
    points = [(0.0, 0.0), (start - EDGE_FULL, 0.0)]
    previous = 0.0
    for index, bit in enumerate(bits):
        target = level if bit else -level
        edge = start + index * UNIT_INTERVAL - EDGE_FULL / 2
        if target != previous:
            points += [(edge, previous), (edge + EDGE_FULL, target)]
            previous = target
    points.append((start + len(bits) * UNIT_INTERVAL, previous))
    return points


def pwl_text(points):
    return " ".join(f"{time * 1e12:.3f}p {volts:.4f}" for time, volts in points)


def code_bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


# The demultiplexers and the CMOS part keep ngspice's operating point from converging, so the lane
# starts from power-up. The input's common mode comes from an operating point of the front end, and
# the clock placement runs without the later blocks.
LATER_INSTANCES = ("xdemux", "xconv", "xclkdiv", "xdeser")
LATER_BIAS = {"demux12": range(15, 21), "cml2cmos": range(21, 30)}


def bias_diodes(netlist):
    """The diode that terminates `ibias` in each later block, as its cell netlist draws it."""
    diodes, cell = {}, None
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell in LATER_BIAS and len(words) > 5 and words[1:3] == ["ibias", "ibias"]:
            diodes[cell] = " ".join(words[3:])
    if set(diodes) != set(LATER_BIAS):
        raise MeasurementError(f"no ibias diode found in {sorted(set(LATER_BIAS) - set(diodes))}")
    return diodes


FRONT_INSTANCES = ("xpadp", "xpadn", "xterm", "xbias", "xstage1", "xdac1")


def front_subckt():
    """The receiver top cut down to pads, termination, bias and stage 1: the input's operating point."""
    lines, keep = [], False
    for line in (ROOT / "spice" / "scire_rx.sp").read_text().splitlines():
        if line.startswith("+"):
            if keep:
                lines.append(line)
            continue
        word = line.split()[0] if line.strip() else ""
        keep = not word.startswith("x") or word in FRONT_INSTANCES
        if keep:
            lines.append(line.replace(".subckt scire_rx", ".subckt scire_rx_front"))
    return "\n".join(lines) + "\n"


def start_subckt(diodes):
    """The receiver top without the blocks that the operating point leaves out.

    Each bias output of a block left out is terminated in a copy of that block's own ibias diode,
    so that the bias block's operating point is the one it has in the whole lane.
    """
    lines, keep = [], False
    for line in (ROOT / "spice" / "scire_rx.sp").read_text().splitlines():
        if line.startswith("+"):
            if keep:
                lines.append(line)
            continue
        word = line.split()[0] if line.strip() else ""
        keep = not word.startswith(LATER_INSTANCES)
        if keep and word == ".ends":
            lines += [f"xload{output} ib{output} ib{output} {diodes[cell]}" for cell, outputs in LATER_BIAS.items()
                      for output in outputs]
        if keep:
            lines.append(line.replace(".subckt scire_rx", ".subckt scire_rx_start"))
    return "\n".join(lines) + "\n"


def sources(codes, vdd_lv_name="vdd_lv"):
    """Code bits and stage enables as the logic would drive them."""
    lines = []
    for stage, code in enumerate(codes, start=1):
        for bit, value in zip((4, 3, 2, 1, 0), code_bits(code)):
            lines.append(f"va{stage}_{bit} a{stage}_{bit} 0 {{{vdd_lv_name if value else 0}}}")
    lines += [f"ven{stage} en{stage} 0 {{{vdd_lv_name if codes[stage - 1] else 0}}}" for stage in (2, 3)]
    return "\n".join(lines)


PORTS = """pad_p pad_n ck_p ck_n rst en en2 en3
+ a1_4 a1_3 a1_2 a1_1 a1_0 a2_4 a2_3 a2_2 a2_1 a2_0 a3_4 a3_3 a3_2 a3_1 a3_0
+ {words}
+ clk_par clk_word vcc vdd_lv 0"""


def start_deck(models, includes, channel, codes, clock_delay, vdd, vdd_lv):
    """Operating point of the input with the transmitter at 0 V: the common mode at the pads, which the
    board's coupling capacitors hold."""
    words = " ".join(f"w{index}" for index in range(32))
    return f"""SCIRE lane operating point
{models}
{chr(10).join(f".include {path}" for path in includes)}
.include front.sp
.include {ROOT}/channel/{channel}.sp
.param vdd={vdd} vdd_lv={vdd_lv}
vsupply vcc 0 {{vdd}}
vsupply_lv vdd_lv 0 {{vdd_lv}}
vtx txp txn 0
rtxp txp chp 50
rtxn txn chn 50
xchannel chp chn pad_p pad_n channel_{channel}
vckp ckpo 0 {{vdd - 0.2 - {CLOCK_SWING}}}
vckn ckno 0 {{vdd - 0.2 + {CLOCK_SWING}}}
rckp ckpo ck_p 50
rckn ckno ck_n 50
vrst rst 0 {{vdd_lv}}
ven en 0 {{vdd_lv}}
{sources(codes)}
x1 {PORTS.format(words=words)} scire_rx_front

.control
set num_threads=1
set filetype=binary
option sparse
op
write start.raw all
.endc
.end
"""


def deck_text(models, includes, channel, codes, clock_delay, bits, stop, vdd, vdd_lv, pad_common, top="scire_rx"):
    placing = top != "scire_rx"
    """The lane deck: power-up, transmitter, channel, bench clock, receiver, transient."""
    pattern = pwl_pattern(bits, PATTERN_START, TX_OPEN_CIRCUIT)
    negative = [(time, -volts) for time, volts in pattern]
    words = " ".join(f"w{index}" for index in range(32))
    ramp = f"{SUPPLY_RAMP * 1e12:.0f}p"
    saved = " ".join(["v(pad_p)", "v(pad_n)", "v(x1.dp)", "v(x1.dn)", "v(x1.kp)", "v(x1.kn)", "i(vsupply)",
                      "i(vsupply_lv)"] + ([] if placing else ["v(clk_par)"] + [f"v(w{index})" for index in range(32)]))
    # the placement run has no deserialiser behind its output ports
    loads = "\n".join(f"rport{index} {name} 0 1meg" for index, name in
                      enumerate([f"w{bit}" for bit in range(32)] + ["clk_par", "clk_word"])) if placing else ""
    return f"""SCIRE lane, PRBS7 through the {channel} channel
{models}
{chr(10).join(f".include {path}" for path in includes)}
.include {ROOT}/spice/scire_rx.sp
.include start.sp
.include {ROOT}/channel/{channel}.sp
.param vdd={vdd} vdd_lv={vdd_lv}

* Supplies ramp up, so every latch starts from power-up. The bias reference needs up to 250 ns to
* start, so the clock and the pattern wait for it, and the steps may grow to 50 ps meanwhile.
vsupply vcc 0 pwl(0 0 {ramp} {{vdd}})
vsupply_lv vdd_lv 0 pwl(0 0 {ramp} {{vdd_lv}})

* transmitter at 0 V differential until the pattern starts, 50 ohm per side
vtxp txp 0 pwl({pwl_text(pattern)})
vtxn txn 0 pwl({pwl_text(negative)})
rtxp txp chp 50
rtxn txn chn 50
xchannel chp chn chop chon channel_{channel}

* The board's coupling capacitors hold the input's common mode for 10 us and more, far longer than
* the run, so their charge stands as a source in series that rises with the supplies to the input's
* own operating point.
vholdp pad_p chop pwl(0 0 {ramp} {pad_common[0]:.6f})
vholdn pad_n chon pwl(0 0 {ramp} {pad_common[1]:.6f})

* bench clock, 5 GHz through 50 ohm per side, held until the bias runs
vckcm ckcm 0 pwl(0 0 {ramp} {{vdd - 0.2}})
vckp ckpo ckcm pulse({-CLOCK_SWING} {CLOCK_SWING} {(WAKE + clock_delay) * 1e12:.2f}p 20p 20p 80p 200p)
vckn ckno ckcm pulse({CLOCK_SWING} {-CLOCK_SWING} {(WAKE + clock_delay) * 1e12:.2f}p 20p 20p 80p 200p)
rckp ckpo ck_p 50
rckn ckno ck_n 50

* control from the logic
vrst rst 0 pwl(0 0 {ramp} {{vdd_lv}} {RESET_END * 1e12:.0f}p {{vdd_lv}} {RESET_END * 1e12 + 50:.0f}p 0)
ven en 0 pwl(0 0 {ramp} {{vdd_lv}})
{sources(codes)}

x1 {PORTS.format(words=words)} {top}

.control
set num_threads=1
set filetype=binary
option sparse method=gear
save {saved}
tran 5p {stop * 1e9:.1f}n {(WAKE - 2e-9) * 1e9:.1f}n 50p uic
write {top}.raw {saved}
.endc
.end
"""


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_words(vectors, vdd_lv, after):
    """Sample the 32 outputs once a word, half a word period after they change."""
    time = vectors["time"]
    edges = crossings(time, vectors["v(clk_par)"], vdd_lv / 2)
    if edges.size < 4:
        raise MeasurementError("clk_par has fewer than four rising edges")
    period = float(np.median(np.diff(edges)))
    changes = np.concatenate([np.concatenate([crossings(time, vectors[f"v(w{index})"], vdd_lv / 2, rising)
                                              for rising in (True, False)]) for index in range(32)])
    changes = changes[changes > after]
    if changes.size == 0:
        raise MeasurementError("no output bit changed after the settling time")
    phase = np.angle(np.mean(np.exp(2j * np.pi * (changes - edges[0]) / period))) / (2 * np.pi) * period
    first = edges[0] + phase + period / 2
    instants = first + period * np.arange(int((time[-1] - first) / period) + 1)
    instants = instants[(instants > after) & (instants < time[-1])]
    words = np.array([sample_waveform(time, vectors[f"v(w{index})"], instants) > vdd_lv / 2 for index in range(32)])
    return words.T.astype(np.uint8), instants


def streams_from_words(words):
    """Eight streams, each the time-ordered bits of one deserialiser."""
    return [words[:, [WORD_BITS * stream + slot for slot in GROUP_ORDER]].reshape(-1) for stream in range(STREAMS)]


def slicer_eye(vectors, bits, settle):
    """Eye at the slicer input, its latency from the transmitter, and where the slicer clock sits in it.

    The clock offset is the slicer clock's rising crossing less the eye centre, within half a UI.
    """
    time = vectors["time"]
    slicer_in = vectors["v(x1.dp)"] - vectors["v(x1.dn)"]
    search = np.arange(0, 8e-9, 2e-12)
    reference = min(300, int((time[-1] - PATTERN_START - search[-1]) / UNIT_INTERVAL) - 1)
    latency, _ = find_latency(time, slicer_in, bits[:reference], PATTERN_START, UNIT_INTERVAL, search)
    first_bit = int(np.ceil(settle / UNIT_INTERVAL))
    last_bit = int((time[-1] - PATTERN_START - latency) / UNIT_INTERVAL) - 2
    eye = eye_opening(time, slicer_in, bits[first_bit:last_bit], PATTERN_START + latency + first_bit * UNIT_INTERVAL,
                      UNIT_INTERVAL, steps=100)

    clock = vectors["v(x1.kp)"] - vectors["v(x1.kn)"]
    rising = crossings(time, clock, 0.0)
    rising = rising[rising > PATTERN_START + settle]
    if rising.size == 0:
        raise MeasurementError("the slicer clock has no rising edge in the window")
    centre = PATTERN_START + latency + eye["best_offset"]
    phase = (rising - centre) / UNIT_INTERVAL
    offset = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi) * UNIT_INTERVAL
    return eye | {"latency": latency, "clock_offset": float(offset)}


def analyse(vectors, bits, vdd, vdd_lv, codes, clock_delay, settle=SETTLE):
    """All lane figures from one run."""
    time = vectors["time"]
    figures = {}

    words, instants = read_words(vectors, vdd_lv, PATTERN_START + settle)
    result = compare_streams(streams_from_words(words), bits, range(0, len(bits) - STREAMS * WORD_BITS))
    figures["errors"] = result["errors"]
    figures["bits"] = result["bits"]
    figures["words"] = len(instants)
    figures["interleaved"] = int(result["interleaved"])

    eye = slicer_eye(vectors, bits, settle)
    figures["eye_height_mv"] = 1e3 * eye["height"]
    figures["eye_width_ui"] = eye["width"]
    figures["slicer_latency_ps"] = 1e12 * eye["latency"]
    figures["clock_offset_ps"] = 1e12 * eye["clock_offset"]

    # energy from both supplies
    start, stop = PATTERN_START + settle, time[-1]
    power = -vdd * window_stats(time, vectors["i(vsupply)"], start, stop) - vdd_lv * window_stats(
        time, vectors["i(vsupply_lv)"], start, stop)
    figures["power_mw"] = 1e3 * power
    figures["energy_pj_per_bit"] = 1e12 * power / (1 / UNIT_INTERVAL)

    # pad mean and common mode over the first and last 10 ns of the pattern
    pad_difference = vectors["v(pad_p)"] - vectors["v(pad_n)"]
    pad_common = (vectors["v(pad_p)"] + vectors["v(pad_n)"]) / 2
    for label, (begin, end) in {"first": (PATTERN_START, PATTERN_START + 10e-9), "last": (stop - 10e-9, stop)}.items():
        figures[f"pad_mean_{label}_mv"] = 1e3 * window_stats(time, pad_difference, begin, end)
        figures[f"pad_common_{label}_v"] = window_stats(time, pad_common, begin, end)

    for stage, code in enumerate(codes, start=1):
        figures[f"alpha{stage}"] = code
    figures["clock_delay_ps"] = 1e12 * clock_delay
    return figures


def run_ngspice(folder, deck):
    """One ngspice run in batch mode, its output kept beside the deck."""
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / deck.replace(".sp", ".log")).write_text(done.stdout + done.stderr)
    return done


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", default="long", choices=("long", "short"))
    parser.add_argument("--behavioural", action="store_true", help="development run on the stand-in cells")
    parser.add_argument("--stop", type=float, default=STOP, help="transient length in seconds")
    parser.add_argument("--settle", type=float, default=SETTLE, help="time from the pattern's start to the first bit compared")
    parser.add_argument("--clock-delay", type=float, help="bench clock delay in seconds")
    parser.add_argument("--codes", type=int, nargs=3, help="alpha codes of the three stages")
    parser.add_argument("--analyse-only", action="store_true", help="measure the last run again without simulating")
    arguments = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    parser_folder = os.environ.get("SIGNOFF_DIR") or os.environ.get("LANE_DIR") or ROOT / "build" / "lane"
    folder = pathlib.Path(parser_folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", 2.5))
    vdd_lv = float(os.environ.get("SIGNOFF_VDD_LV", 1.2))
    if arguments.behavioural:
        models, includes = "* no kit models", [ROOT / "spice" / "behavioural" / "cells.sp"]
    else:
        try:
            models = f".include {os.environ['SIGNOFF_HEADER']}"
            includes = [os.environ["SIGNOFF_NETLIST"], ROOT / "spice" / "eq_stage.sp"]
        except KeyError as missing:
            print(f"lane: {missing} is not set; run the lane through signoff", file=sys.stderr)
            return 2
    codes = tuple(arguments.codes) if arguments.codes else CODES[arguments.channel]
    clock_delay = CLOCK_START if arguments.clock_delay is None else arguments.clock_delay

    bits = prbs7(int((arguments.stop - PATTERN_START) / UNIT_INTERVAL) + 1, seed=PRBS_SEED)
    if not arguments.analyse_only:
        (folder / "scire_rx.raw").unlink(missing_ok=True)
        if arguments.behavioural:
            pad_common = (vdd - 0.2, vdd - 0.2)
        else:
            try:
                (folder / "start.sp").write_text(start_subckt(bias_diodes(os.environ["SIGNOFF_NETLIST"])))
            except MeasurementError as error:
                print(f"lane: {error}", file=sys.stderr)
                return 1
            (folder / "front.sp").write_text(front_subckt())
            (folder / "start_op.sp").write_text(start_deck(models, includes, arguments.channel, codes, clock_delay,
                                                          vdd, vdd_lv))
            print(f"lane: {corner}, operating point of the input", flush=True)
            (folder / "start.raw").unlink(missing_ok=True)
            done = run_ngspice(folder, "start_op.sp")
            if done.returncode != 0 or not (folder / "start.raw").exists():
                print(f"lane: the operating point failed; see {folder / 'start_op.log'}", file=sys.stderr)
                return 1
            try:
                operating = read_raw(folder / "start.raw")
                pad_common = (float(operating["v(pad_p)"][0]), float(operating["v(pad_n)"][0]))
            except (MeasurementError, KeyError) as error:
                print(f"lane: the operating point is unusable: {error}", file=sys.stderr)
                return 1
        if not arguments.behavioural and arguments.clock_delay is None:
            # place the clock at the eye centre found by a run without the later blocks
            placing_stop = PATTERN_START + 16e-9
            (folder / "place.sp").write_text(deck_text(models, includes, arguments.channel, codes, clock_delay, bits,
                                                       placing_stop, vdd, vdd_lv, pad_common, "scire_rx_start"))
            print(f"lane: {corner}, placing the clock on the slicer-input eye", flush=True)
            (folder / "scire_rx_start.raw").unlink(missing_ok=True)
            done = run_ngspice(folder, "place.sp")
            if done.returncode != 0 or not (folder / "scire_rx_start.raw").exists():
                print(f"lane: the placement run failed; see {folder / 'place.log'}", file=sys.stderr)
                return 1
            try:
                placed = slicer_eye(read_raw(folder / "scire_rx_start.raw"), bits, 4e-9)
            except MeasurementError as error:
                print(f"lane: the placement run is unusable: {error}", file=sys.stderr)
                return 1
            clock_delay = (clock_delay - placed["clock_offset"] + SAMPLE_LEAD) % CLOCK_PERIOD
            print(f"lane: placement eye {1e3 * placed['height']:.1f} mV, {placed['width']:.2f} UI, clock moved to "
                  f"{1e12 * clock_delay:.1f} ps", flush=True)
        deck = folder / "lane.sp"
        done = run_ngspice(folder, deck.name)
        if done.returncode != 0 or not (folder / "scire_rx.raw").exists():
            print(f"lane: ngspice failed (exit {done.returncode}); see {folder / 'lane.log'}", file=sys.stderr)
            return 1
    try:
        figures = analyse(read_raw(folder / "scire_rx.raw"), bits, vdd, vdd_lv, codes, clock_delay, arguments.settle)
    except MeasurementError as error:
        print(f"lane: measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
