"""Block responses of the model from ngspice at the corner."""
import re

import numpy as np

from model.measure import MeasurementError, crossings
from model.spice import printed_figures, refuse_failed_operating_point, run_ngspice, simulate
from model.top import PORTS, ROOT, cut_subckt, held_inputs

CODES = range(32)
STAGES = 3

# AC grid of the front end; the pulse response needs the transfer to about 40 GHz
AC_START, AC_STOP, AC_POINTS_PER_DECADE = 1e6, 40e9, 40

CLOCK_PERIOD = 200e-12
CLOCK_RUN = 1.4e-9

# slicer input operating point, as obuf drives it
SLICER_COMMON = 0.28        # below vcc
SLICER_SOURCE = 140.0       # ohm per side, obuf's two loads in parallel with its collector
OFFSET_SAMPLES = 30
OFFSET_SWEEP = 0.04         # volts differential either side of zero

# the blocks of the signal path, with the slicers and the adaptation blocks as obuf's load
SIGNAL_INSTANCES = ("xpadp", "xpadn", "xterm", "xbias", "xstage1", "xstage2", "xstage3", "xdac1", "xdac2",
                    "xdac3", "xobuf", "xclkbuf", "xslicer0", "xslicer1", "xlimamp", "xswing", "xselsig",
                    "xselref", "xdetsig", "xdetref", "xtrim", "xcompare")
NODES = ("inp", "inn", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "dp", "dn")


# The second slicer takes the first one's clock phase here, so that with the bench clock held both
# masters track, as the sampling slicer's does. With that slicer's master holding instead, its latch's
# operating point failed at several codes (a NaN in the self-heating of its HBTs, then gmin, source
# stepping and the transient fallback), and from neighbouring codes too.
SLICER_CLOCKS = ("xslicer1 dp dn kn kp ", "xslicer1 dp dn kp kn ")


# The data path's offset decks leave out the adaptation blocks, which load obuf only with base
# currents: at tt two seeds' offsets moved by 0.05 mV at most without them, and each mismatch deck took
# 1 to 4 CPU seconds against 36 on the stock ngspice build, most of it spent reading their devices.
ADAPTATION_INSTANCES = ("xlimamp", "xswing", "xselsig", "xselref", "xdetsig", "xdetref", "xtrim", "xcompare")
DATA_PATH_INSTANCES = tuple(name for name in SIGNAL_INSTANCES if name not in ADAPTATION_INSTANCES)


def front_subckt(instances=SIGNAL_INSTANCES):
    text = cut_subckt("scire_rx_signal", lambda word: word in instances)
    if text.count(SLICER_CLOCKS[0]) != 1:
        raise MeasurementError("the receiver top no longer clocks the second slicer as the model expects")
    return text.replace(*SLICER_CLOCKS)


def front_deck(corner, control, title, seed=None, nodeset="", signal="signal.sp"):
    """The signal path from a 1 V open-circuit differential source behind 50 ohm per side, coupled to
    the pads as the board couples the channel, with the bench clock held; with a mismatch seed, and
    with .nodeset lines to start its operating point from."""
    words = " ".join(f"w{index}" for index in range(32))
    return f"""SCIRE model, {title}
{corner.models(seed=seed)}
.include {corner.netlist}
.include {ROOT}/spice/eq_stage.sp
.include {signal}
.param vdd={corner.vdd} vdd_lv={corner.vdd_lv}
* 1 nS from every node to ground gives the common emitters of the held slicers' off pairs a DC level:
* at ff_cold they float, and the operating point failed with the eight-instance master (NaN through
* gmin and source stepping). It moves the slicer input by 0.2 mV and obuf's transfer by under 0.05 dB.
.option rshunt=1e9

* bench clock held with the master latches tracking, codes set by alter
{held_inputs((0, 0, 0))}

* transmitter and board coupling
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac -0.5
rsrcp srcp chp 50
rsrcn srcn chn 50
ccouplep chp pad_p 100n
ccouplen chn pad_n 100n

x1 {PORTS.format(words=words)} scire_rx_signal
{nodeset}
.control
set num_threads=1
set filetype=binary
{control}
.endc
.end
"""


def codes_levels(corner, codes):
    """alter lines that put the three stages at their codes."""
    return [line for stage, code in enumerate(codes, start=1) for line in code_levels(corner, code, stage)]


def code_levels(corner, code, stage):
    """alter lines that put one stage at a code, its ctle off at code 0 as the logic leaves it."""
    lines = [f"alter va{stage}_{bit} dc = {corner.vdd_lv if (code >> bit) & 1 else 0}" for bit in range(5)]
    if stage > 1:
        lines.append(f"alter ven{stage} dc = {corner.vdd_lv if code else 0}")
    return lines


def saved_nodes():
    return " ".join(f"v(x1.{node})" for node in NODES)


def failed_codes(log_text, prefix):
    """Codes whose AC operating point failed, from an ngspice log of a chain of AC runs: ngspice prints
    "AC operating point failed" before the `write` of that code's raw file (which then holds the
    previous plot). Every failure message must belong to one code, or the log is refused."""
    marks = list(re.finditer(rf'binary raw file "{prefix}(\d+)\.raw"', log_text))
    failed, start = [], 0
    for mark in marks:
        if "AC operating point failed" in log_text[start:mark.start()]:
            failed.append(int(mark.group(1)))
        start = mark.end()
    if log_text.count("AC operating point failed") != len(failed) or \
            log_text.count("operating point could not be simulated") not in (0, len(failed)):
        raise MeasurementError("an operating point failed that belongs to no code's AC run")
    return failed


def ac_chain(corner, codes, deck, prefix):
    """One ngspice run of the front end's AC at each code in turn, each operating point starting from
    the previous one's. Returns the runs in the order of `codes` and the codes whose operating point failed."""
    control = []
    for code in codes:
        for stage in range(1, STAGES + 1):
            control += code_levels(corner, code, stage)
        control += [f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}", f"write {prefix}{code}.raw {saved_nodes()}"]
    raws = [f"{prefix}{code}.raw" for code in codes]
    runs = simulate(corner.folder, f"{deck}.sp", front_deck(corner, "\n".join(control), "front end AC at every code"),
                    raws, refuse=False)
    runs = [runs] if len(raws) == 1 else runs
    return runs, failed_codes((corner.folder / f"{deck}.log").read_text(), prefix)


def gray_rank(code):
    """Place of a code in the reflected Gray sequence 0, 1, 3, 2, 6, ..., the inverse of i ^ (i >> 1)."""
    rank = 0
    while code:
        rank ^= code
        code >>= 1
    return rank


# Each code's operating point starts from the previous one's. Counted in binary, a step flips up to five
# DAC bits at once (15 to 16), and there the held slicers' operating point failed at ff_cold; in Gray
# order each step flips one bit.
GRAY_CODES = tuple(sorted(CODES, key=gray_rank))


# Neighbours whose operating point a failed deck is run again from. A failed operating point costs
# 65 to 100 CPU seconds in ngspice's fallbacks, a converged one 1 to 6.
RETRY_NEIGHBOURS = 4


def neighbours(codes, first_bits=()):
    """Codes one DAC bit away from `codes` in one stage: engaged stages first, the last one first, and
    within a stage the bits in `first_bits` first. At tt code 10 of the chain converged from
    (10, 10, 2), and never from (14, 14, 14), three stages away."""
    stages = sorted(range(len(codes)), key=lambda stage: (codes[stage] == 0, -stage))
    bits = list(dict.fromkeys(list(first_bits) + list(range(5))))
    for stage in stages:
        for bit in bits:
            neighbour = list(codes)
            neighbour[stage] ^= 1 << bit
            yield tuple(neighbour)


def nodeset_lines(run):
    """.nodeset lines holding every circuit node at its value in an operating point's raw file; the
    devices' internal nodes (named with #) take no nodeset."""
    return "\n".join(f".nodeset {name}={float(np.real(values[0])):.9g}" for name, values in run.items()
                     if name.startswith("v(") and "#" not in name)


def operating_point(corner, codes, label, signal="signal.sp"):
    """The signal path's operating point at three codes as .nodeset lines, or None when it fails."""
    control = codes_levels(corner, codes) + ["op", f"write {label}.raw all"]
    try:
        run = simulate(corner.folder, f"{label}.sp", front_deck(corner, "\n".join(control),
                                                                  f"operating point at codes {codes}", signal=signal),
                       f"{label}.raw")
    except MeasurementError:
        return None
    return nodeset_lines(run)


def from_neighbour(corner, codes, label, run, first_bits=()):
    """Run a deck whose operating point failed at `codes` again from the operating point of a neighbour
    (`neighbours`), up to RETRY_NEIGHBOURS of them. `run(nodeset, deck)` simulates the deck with those
    .nodeset lines and raises MeasurementError when it fails. Returns its result and the neighbour."""
    tried = []
    for neighbour in list(neighbours(codes, first_bits))[:RETRY_NEIGHBOURS]:
        tried.append(neighbour)
        nodeset = operating_point(corner, neighbour, f"{label}_op{len(tried)}")
        if nodeset is None:
            continue
        try:
            return run(nodeset, f"{label}_retry{len(tried)}"), neighbour
        except MeasurementError as error:
            print(f"model: {label} at codes {codes} failed again from codes {neighbour}: {error}", flush=True)
    raise MeasurementError(f"{label}: the operating point at codes {codes} failed, and again from each of the "
                           f"operating points at {tried}")


# codes whose transfer could not be simulated in the last front-end run, and the codes that needed a
# run from a neighbour's operating point with that neighbour, for the bench to print
FRONT_FAILED_CODES = []
FRONT_RETRIED_CODES = {}


def front_response(corner, codes=GRAY_CODES):
    """Each stage's transfer into its real load at every code, and the input network and obuf.

    One AC run per code, in the order given, sets every stage to that code, so stage k's load is the
    next stage at the same code. Returns frequency, the source-to-stage-1 transfer per code, the stage transfers per code and
    obuf's transfer.
    """
    (corner.folder / "signal.sp").write_text(front_subckt())
    codes = list(codes)
    runs, failed = ac_chain(corner, codes, "front_ac", "ac")
    FRONT_FAILED_CODES[:] = []
    FRONT_RETRIED_CODES.clear()
    # ngspice wrote the previous code's AC under a failed code's name, so each failed code runs again
    for code in failed:
        place = codes.index(code)
        first_bits = [(code ^ codes[place - 1]).bit_length() - 1] if place else []

        def ac_run(nodeset, deck, code=code):
            control = codes_levels(corner, (code,) * STAGES) + [
                f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}", f"write {deck}.raw {saved_nodes()}"]
            return simulate(corner.folder, f"{deck}.sp", front_deck(corner, "\n".join(control), f"front end AC at code "
                                                                   f"{code}", nodeset=nodeset), f"{deck}.raw")
        try:
            runs[place], neighbour = from_neighbour(corner, (code,) * STAGES, f"front_ac{code}", ac_run, first_bits)
        except MeasurementError as error:
            print(f"model: {error}", flush=True)
            FRONT_FAILED_CODES.append(code)
            continue
        FRONT_RETRIED_CODES[code] = neighbour
    if FRONT_RETRIED_CODES:
        print("model: the front end's operating point failed in the chain at codes "
              + ", ".join(f"{code} (converged from {neighbour})" for code, neighbour in FRONT_RETRIED_CODES.items()),
              flush=True)
    if FRONT_FAILED_CODES:
        raise MeasurementError(f"the front end's transfer could not be simulated at codes {FRONT_FAILED_CODES}")

    def difference(run, node):
        return run[f"v(x1.{node}p)"] - run[f"v(x1.{node}n)"]

    frequency = runs[0]["frequency"].real
    response = {"frequency": frequency, "input": Transfers("the input network"),
                "stages": {stage: Transfers(f"stage {stage}") for stage in range(1, STAGES + 1)}}
    for code, run in zip(codes, runs):
        if run["frequency"].size != frequency.size:
            raise MeasurementError(f"the AC run at code {code} has a different frequency grid")
        nodes = [run["v(x1.inp)"] - run["v(x1.inn)"], difference(run, "s1"), difference(run, "s2"),
                 difference(run, "s3"), run["v(x1.dp)"] - run["v(x1.dn)"]]
        if not all(np.all(np.isfinite(node)) and np.all(np.abs(node) > 0) for node in nodes):
            raise MeasurementError(f"the AC run at code {code} has a zero or non-finite node")
        response["input"][code] = nodes[0]
        for stage in range(1, STAGES + 1):
            response["stages"][stage][code] = nodes[stage] / nodes[stage - 1]
        response.setdefault("obuf", nodes[4] / nodes[3])
    response["input"] = Transfers("the input network", sorted(response["input"].items()))
    response["stages"] = {stage: Transfers(f"stage {stage}", sorted(values.items()))
                          for stage, values in response["stages"].items()}
    return response


class Transfers(dict):
    """Transfers by code; a code that was not simulated raises a MeasurementError that names it."""

    def __init__(self, name, items=()):
        super().__init__(items)
        self.name = name

    def __missing__(self, code):
        raise MeasurementError(f"{self.name} has no simulated transfer at code {code}")

    def __reduce__(self):
        return Transfers, (self.name, list(self.items()))


def cascade(response, codes):
    """Transfer from the open-circuit source to the slicer input at three stage codes."""
    transfer = response["input"][codes[0]] * response["obuf"]
    for stage, code in enumerate(codes, start=1):
        transfer = transfer * response["stages"][stage][code]
    return transfer


def boost_db(response, stage, code, at=5e9, reference=10e6):
    """A stage's gain at 5 GHz against 10 MHz."""
    frequency, transfer = response["frequency"], np.abs(response["stages"][stage][code])
    return float(20 * np.log10(np.interp(at, frequency, transfer) / np.interp(reference, frequency, transfer)))


def front_noise(corner, codes, label):
    """Integrated noise at the slicer input at three codes, from .noise (KLU off, as it breaks .noise).
    A failed operating point runs again from a neighbour's (`from_neighbour`)."""
    codes = tuple(codes)
    control = codes_levels(corner, codes) + [
        f"noise v(x1.dp,x1.dn) vsrcp dec 20 {AC_START:g} {AC_STOP:g}", "setplot noise2",
        "let noise_uv = 1e6 * onoise_total", "print noise_uv"]
    (corner.folder / "signal.sp").write_text(front_subckt())

    def noise_run(nodeset, deck):
        text = front_deck(corner, "\n".join(control), f"noise at codes {codes}", nodeset=nodeset)
        printed = run_printed(corner, f"{deck}.sp", text, refuse=True)
        if "noise_uv" not in printed:
            raise MeasurementError(f"{deck}.sp printed no integrated noise")
        return printed["noise_uv"] * 1e-6

    try:
        return noise_run("", f"noise_{label}")
    except MeasurementError as error:
        print(f"model: {error}; running it again from a neighbour's operating point", flush=True)
    noise, neighbour = from_neighbour(corner, codes, f"noise_{label}", noise_run)
    FRONT_RETRIED_NOISE[codes] = neighbour
    print(f"model: the noise at codes {codes} converged from the operating point at {neighbour}", flush=True)
    return noise


# noise decks that needed a neighbour's operating point, by codes
FRONT_RETRIED_NOISE = {}


def run_printed(corner, deck, text, refuse=False):
    """Run a deck that prints figures and return them; with `refuse`, a failed operating point in its
    log raises, because ngspice then prints the previous analysis's values."""
    (corner.folder / deck).write_text(text)
    done = run_ngspice(corner.folder, deck)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice failed on {deck} (exit {done.returncode})")
    if refuse:
        refuse_failed_operating_point(done.stdout + done.stderr, deck)
    return printed_figures(done.stdout)


def clock_delay(corner):
    """Delay from the bench clock source's rising crossing to the slicers' clock, from a short transient
    of the clock buffer with its lane loads (both slicers and the first divider) and the lane's drive.

    The source rises from t = 0 over 20 ps, so it crosses at 10 ps and every period after.
    """
    text = f"""SCIRE model, clock buffer delay
{corner.models()}
.include {corner.netlist}
.param vdd={corner.vdd} vdd_lv={corner.vdd_lv}
vsupply vcc 0 {{vdd}}
iclock vcc ibclock 100u
idivider vcc ibdivider 100u
vckp ckpo ckcm pulse(-0.25 0.25 0 20p 20p 80p {CLOCK_PERIOD * 1e12:g}p)
vckn ckno ckcm pulse(0.25 -0.25 0 20p 20p 80p {CLOCK_PERIOD * 1e12:g}p)
vckcm ckcm 0 {{vdd - 0.2}}
rckp ckpo ckp 50
rckn ckno ckn 50
xclock ckp ckn kp kn ibclock vcc 0 clkbuf
xdivider kp kn qip qin qqp qqn ibdivider vcc 0 div2
vdata data 0 {{vdd - {SLICER_COMMON}}}
.subckt clock_load dp dn ckp ckn vcc
ibias vcc ib 100u
xslicer dp dn ckp ckn qp qn ib vcc 0 slicer
.ends
xload0 data data kp kn vcc clock_load
xload1 data data kn kp vcc clock_load
* latches start in legal states
.nodeset v(ibclock)=0.9 v(ibdivider)=0.9 v(xload0.ib)=0.9 v(xload1.ib)=0.9
.nodeset v(qip)={{vdd}} v(qin)={{vdd - 0.36}} v(qqp)={{vdd}} v(qqn)={{vdd - 0.36}}
.nodeset v(xload0.qp)={{vdd}} v(xload0.qn)={{vdd - 0.35}} v(xload1.qp)={{vdd}} v(xload1.qn)={{vdd - 0.35}}
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set filetype=binary
tran 1p {CLOCK_RUN * 1e9:g}n 0 2p
write clock.raw v(ckpo) v(ckno) v(kp) v(kn)
.endc
.end
"""
    run = simulate(corner.folder, "clock_delay.sp", text, "clock.raw")
    time = run["time"]
    source = crossings(time, run["v(ckpo)"] - run["v(ckno)"], 0.0)
    slicer = crossings(time, run["v(kp)"] - run["v(kn)"], 0.0)
    source, slicer = source[source > CLOCK_RUN / 2], slicer[slicer > CLOCK_RUN / 2]
    if source.size < 2 or slicer.size < 2:
        raise MeasurementError("the clock buffer's transient has too few rising crossings")
    delays = np.mod(slicer[:, None] - source[None, :], CLOCK_PERIOD).min(axis=1)
    return float(np.median(delays))


def slicer_offsets(corner, samples=OFFSET_SAMPLES):
    """Track-mode input offset of the slicer in `samples` mismatch draws, one seeded run each.

    With the clock held low the master latch is a linear stage, so the offset is the input at which
    its output crosses zero. The latch pair's own mismatch, which adds while it regenerates, is not in
    this figure. One slicer a run, because a deck of thirty took minutes to converge at ss_hot.
    """
    offsets = []
    for seed in range(1, samples + 1):
        text = f"""SCIRE model, slicer offset in track mode, mismatch seed {seed}
{corner.models(seed=seed)}
.include {corner.netlist}
.param vdd={corner.vdd} vdd_lv={corner.vdd_lv}
vsupply vcc 0 {{vdd}}
vcm cm 0 {{vdd - {SLICER_COMMON}}}
vdiff dp cm dc 0
ediff dn cm dp cm -1
rdp dp sp {SLICER_SOURCE:g}
rdn dn sn {SLICER_SOURCE:g}
ibias vcc ib 100u
vlow ck_low 0 {{vdd - 0.45}}
vhigh ck_high 0 {{vdd - 0.2}}
xdut sp sn ck_low ck_high qp qn ib vcc 0 slicer

* The slave latch holds, so it starts in a legal state, and the bias and the tracking master start
* near their levels, because the latches fail the plain operating point under mismatch.
.nodeset v(qp)={{vdd}} v(qn)={{vdd - 0.35}} v(ib)=0.8 v(xdut.mp)={{vdd - 0.17}} v(xdut.mn)={{vdd - 0.17}}

.control
set num_threads=1
set filetype=binary
dc vdiff {-OFFSET_SWEEP / 2:g} {OFFSET_SWEEP / 2:g} 0.0005
write offset.raw v(dp) v(dn) v(xdut.mp) v(xdut.mn)
.endc
.end
"""
        sweep = simulate(corner.folder, f"slicer_offset_{seed}.sp", text, "offset.raw")
        offsets.append(rising_zero(sweep["v(dp)"] - sweep["v(dn)"], sweep["v(xdut.mp)"] - sweep["v(xdut.mn)"],
                                   f"slicer sample {seed}"))
    return np.array(offsets)


def path_offsets(corner, code_sets, samples=OFFSET_SAMPLES):
    """Offset at the slicer input, v(dp) - v(dn) with no input, of the signal path (pads, termination,
    bias, the three stages and their DACs, obuf with the slicers as its load) in `samples` mismatch
    draws, at each set of codes. Each seed and set is one deck, started from the
    operating point without mismatch at that set; one whose operating point still fails runs once more
    from ngspice's own start, and then the bench fails. Returns {codes: offsets in volts}."""
    code_sets = list(dict.fromkeys(tuple(codes) for codes in code_sets))
    (corner.folder / "data_path.sp").write_text(front_subckt(DATA_PATH_INSTANCES))

    def offset_of(deck, codes, seed, nodeset=""):
        control = codes_levels(corner, codes) + ["op", "let offset = v(x1.dp) - v(x1.dn)", "print offset"]
        text = front_deck(corner, "\n".join(control), f"data path offset at codes {codes}, mismatch seed {seed}", seed,
                          nodeset, signal="data_path.sp")
        printed = run_printed(corner, deck, text, refuse=True)
        if "offset" not in printed:
            raise MeasurementError(f"{deck} printed no offset at codes {codes}")
        return printed["offset"]

    # A deck of all the sets a seed, each operating point from the last, failed in a tenth of the seeds,
    # and each failure took 65 to 300 CPU seconds in ngspice's fallbacks; from the nominal point each
    # runs in about 7.
    nominal = {}
    for index, codes in enumerate(code_sets):
        nominal[codes] = operating_point(corner, codes, f"path_offset_op{index}", signal="data_path.sp")
        if nominal[codes] is None:
            raise MeasurementError(f"the signal path's operating point at codes {codes} failed")

    offsets = {codes: [] for codes in code_sets}
    for seed in range(1, samples + 1):
        for index, codes in enumerate(code_sets):
            deck = f"path_offset_{seed}_{index}"
            try:
                offsets[codes].append(offset_of(f"{deck}.sp", codes, seed, nominal[codes]))
            except MeasurementError as error:
                print(f"model: {error}; it runs again from ngspice's own start", flush=True)
                offsets[codes].append(offset_of(f"{deck}_plain.sp", codes, seed))
    return {codes: np.array(values) for codes, values in offsets.items()}


def rising_zero(x, y, name):
    """The x at which y rises through zero, interpolated; exactly one such crossing must exist."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2 or x.size != y.size or not np.all(np.isfinite(y)):
        raise MeasurementError(f"{name}: the sweep is missing, uneven or not finite")
    crossing = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if crossing.size != 1 or np.any((y[:-1] >= 0) & (y[1:] < 0)):
        raise MeasurementError(f"{name} does not rise through zero exactly once within the sweep")
    k = crossing[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


# the switch of a block bench that runs the loop's figures alone
LOOP_ONLY = (".param loop_only=0", ".param loop_only=1")


def block_bench(corner, bench, loop_only=False):
    """Run one of the project's block benches at the corner and return what it prints; with
    `loop_only`, with the bench's own loop_only switch set, which it must have exactly once.

    The bench deck instantiates cells by name and feeds them from {vdd}, so the corner's models and
    cells go in ahead of its body. Every figure that the model uses must be among those printed.
    """
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    if loop_only:
        if lines.count(LOOP_ONLY[0]) != 1:
            raise MeasurementError(f"bench {bench} has no single '{LOOP_ONLY[0]}' line to set")
        lines[lines.index(LOOP_ONLY[0])] = LOOP_ONLY[1]
    text = "\n".join([lines[0], corner.models(), f".include {corner.netlist}"] + lines[1:]) + "\n"
    return run_printed(corner, f"block_{bench}.sp", text)
