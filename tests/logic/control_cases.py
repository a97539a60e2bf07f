"""cocotb cases of the control logic (tests/logic/tb_ctrl.sv).

The analog front end is a small stand-in: detector readings in dB as simple
functions of the codes, a detector mismatch in each mode that det_trim
cancels, and a comparator whose offset changes sign with swap. Most builds
shorten the waits (test_control.py passes the parameters): 24 cycles to
settle, 6 before each comparison, so a decision takes 36 clk_ref cycles, not
447; the stand-in reads the build's own parameters, so the same cases run at
the real waits too.
"""
import math
import random
from collections import deque
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from model import bus

T_REF = 6.4        # clk_ref period, ns
DECISION_REAL = 407 + 2 * 20     # cycles of a decision at the real parameters

CTRL, STATUS, ALPHA1, ALPHA2, ALPHA3, SWING, TRIM_HF, TRIM_LF, STAGE_EN, PRBS_ERRORS, SETTLE_R = range(11)
ST_BIAS, ST_CLKCHK, ST_ADAPT, ST_LOCK, ST_READY, ST_HALT = 1, 2, 3, 4, 5, 6
OUTPUTS = ["rst", "en", "en2", "en3", "lf", "swap", "cal", "swen", "a1", "a2", "a3", "sw", "trim", "rdata", "errors"]
ZERO_DB = 30.0     # detector reading with zero input: swing_dac off, or no signal but noise
MARGIN = 27        # adapt.sv SIG_MARGIN: the signal check's trim codes above the zero trim
REACH_CODE = 10    # adapt.sv: stage 3's code at the reach check
# adapt.sv's states, by number
A_IDLE, A_ZERO, A_LF, A_SIGNAL, A_SWING, A_FLOOR, A_HF, A_ENGAGE, A_REACH, A_SEARCH, A_DONE = range(11)


def swing_db(code):
    """Limiter swing in dB(mV): 159 mV + 37 mV a code."""
    return 20 * math.log10(159 + 37 * code)


@dataclass
class Channel:
    """Detector readings in dB: the reference is the limiter's swing plus the
    trim, or ZERO_DB plus the trim with swing_dac off; the signal's lf level
    sits lf_db above swing code 5 and falls a little with boost; its high-pass
    level is that plus the boost less the channel's high-frequency loss; with
    no signal it reads noise_db above ZERO_DB."""
    loss_db: float = 4.0
    lf_db: float = 0.5                 # signal lf level above swing code 5
    boost_db: tuple = (10.0, 8.0, 6.0) # each stage at code 31
    lf_per_code: float = 0.005         # lf level lost a code of alpha
    mis_lf: float = 0.8                # signal detector reads this much more, lf
    mis_hf: float = -0.6               # and high-pass
    trim_step: float = 0.05            # dB a trim code (positive raises the reference), lf
    trim_step_hf: float = 0.05         # and high-pass
    cmp_off: float = 0.05              # comparator offset, sign follows swap
    present: bool = True
    noise_db: float = 0.6              # no signal: noise over ZERO_DB, under the margin's 1.35 dB

    def diff(self, s):
        """Signal minus reference reading (dB) at settings s."""
        step = self.trim_step if s["lf"] else self.trim_step_hf
        limiter = swing_db(s["sw"]) if s["swen"] else ZERO_DB
        ref = limiter + s["trim"] * step
        mis = self.mis_lf if s["lf"] else self.mis_hf
        if s["cal"]:                      # both detectors read the limiter
            return limiter + mis - ref
        if not self.present:
            return ZERO_DB + self.noise_db + mis - ref
        codes = (s["a1"], s["a2"], s["a3"])
        sig = swing_db(5) + self.lf_db + mis
        if s["lf"]:
            sig -= self.lf_per_code * sum(codes)
        else:
            on = (1, s["en2"], s["en3"])
            sig += sum(b * a / 31 * e for b, a, e in zip(self.boost_db, codes, on)) - self.loss_db
        return sig - ref


def signed8(v):
    return v - 256 if v & 128 else v


class Bench:
    """Clocks, the front-end stand-in, the word clock and the PRBS lock."""

    def __init__(self, dut, ch):
        self.dut, self.ch = dut, ch
        self.word_stopped = False
        self.errors = []                  # stages enabled wrongly, and so on
        # the stand-in detectors follow the codes 4 cycles before the logic decides
        self.hist = deque(maxlen=int(dut.SETTLE.value) - 4)
        self.limit = int(dut.T_BIAS.value) + int(dut.T_CLK.value) + int(dut.T_ADAPT.value) + 2000
        self.swaps = 0
        self.states = set()               # adapt's states visited
        self.signal_trims = set()         # det_trim codes driven through the signal check
        self.reach_a3 = set()             # stage 3's codes through the reach check

    async def start(self, bias=100):
        dut = self.dut
        dut.rst_n.value = 0
        dut.compare.value = 0
        dut.lock_w.value = 0
        dut.lost_w.value = 0
        dut.count_on.value = 0
        dut.errs_w.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.wr.value = 0
        dut.clk_word.value = 0
        Clock(dut.clk_ref, T_REF, unit="ns").start()
        await ClockCycles(dut.clk_ref, 4)
        dut.rst_n.value = 1
        cocotb.start_soon(self.front_end())
        cocotb.start_soon(self.word_clock())

    def settings(self):
        d = self.dut
        s = {n: int(getattr(d, n).value) for n in ("a1", "a2", "a3", "en2", "en3", "sw", "swen", "lf", "cal")}
        s["trim"] = signed8(int(d.trim.value))
        return s

    async def front_end(self):
        """compare from the settings DET_DELAY cycles ago, and the swap now."""
        d = self.dut
        last_swap = 0
        state = A_IDLE
        while True:
            await FallingEdge(d.clk_ref)
            s = self.settings()
            # swen follows adapt's state one cycle late: low in the zero trim and the signal check
            if s["swen"] != (state not in (A_ZERO, A_SIGNAL)) and len(self.errors) < 10:
                self.errors.append(f"swen {s['swen']} one cycle after adapt state {state}")
            previous, state = state, int(d.u_adapt.st.value)
            self.states.add(state)
            if state == previous == A_SIGNAL:
                self.signal_trims.add(s["trim"])
            if state == previous == A_REACH:
                self.reach_a3.add(s["a3"])
            for k in (2, 3):
                if s[f"a{k}"] and not s[f"en{k}"] and len(self.hist) and self.hist[0][f"a{k}"]:
                    self.errors.append(f"stage {k} at code {s[f'a{k}']} with its ctle off")
            self.hist.append(s)
            swap = int(d.swap.value)
            self.swaps += swap != last_swap
            last_swap = swap
            off = self.ch.cmp_off if swap == 0 else -self.ch.cmp_off
            d.compare.value = int(self.ch.diff(self.hist[0]) + off > 0)

    async def word_clock(self):
        """clk_word runs only while the bias is on and clkdiv4 is released;
        the PRBS checker's lock follows the adaptation's end."""
        d = self.dut
        run = 0
        while True:
            await Timer(3.2, unit="ns")
            if int(d.en.value) and not int(d.rst.value) and not self.word_stopped:
                d.clk_word.value = 1 - int(d.clk_word.value)
                if int(d.clk_word.value):
                    run += 1
                    d.lock_w.value = int(run > 8 and int(d.u_seq.st.value) >= ST_LOCK)
            else:
                run = 0

    async def read(self, addr):
        return await bus.bus_read(self.dut, addr)

    async def write(self, addr, data):
        await bus.bus_write(self.dut, addr, data)

    async def wait_state(self, states, limit):
        """clk_ref cycles until the sequencer is in one of states."""
        for n in range(limit):
            await RisingEdge(self.dut.clk_ref)
            if int(self.dut.u_seq.st.value) in states:
                return n
        raise AssertionError(f"sequencer still in state {int(self.dut.u_seq.st.value)} after {limit} cycles")

    async def status(self):
        v = await self.read(STATUS)
        return dict(state=v & 7, ready=v >> 3 & 1, oor=v >> 4 & 1, timeout=v >> 5 & 1, wclk=v >> 6 & 1,
                    lost=v >> 7 & 1, trim_lim=v >> 8 & 1, lock=v >> 9 & 1, sw_lim=v >> 10 & 1,
                    lock_lost=v >> 11 & 1, to_state=v >> 12 & 7)

    async def codes(self):
        a = [await self.read(r) for r in (ALPHA1, ALPHA2, ALPHA3)]
        st = await self.read(SETTLE_R)
        return dict(alpha=tuple(a), sw=await self.read(SWING), stage_en=await self.read(STAGE_EN),
                    trim_lf=signed8(await self.read(TRIM_LF)), trim_hf=signed8(await self.read(TRIM_HF)),
                    settle=st & 0xFFFFFF, decisions=st >> 24)


async def bring_up(dut, ch):
    """Reset, run to ready, out of reach or a time-out; return the bench and its figures."""
    b = Bench(dut, ch)
    await b.start()
    n = await b.wait_state((ST_READY, ST_HALT), b.limit)
    st, c = await b.status(), await b.codes()
    dut._log.info("ended after %d clk_ref cycles (%.1f us): %s", n, n * T_REF / 1000, st)
    dut._log.info("codes %s swing %d stage_en %s trim lf %d hf %d; %d decisions, %d swap toggles, "
                  "adaptation %d cycles here (%.0f us at the real waits)", c["alpha"], c["sw"],
                  bin(c["stage_en"]), c["trim_lf"], c["trim_hf"], c["decisions"], b.swaps, c["settle"],
                  c["decisions"] * DECISION_REAL * T_REF / 1000)
    assert not b.errors, b.errors[:3]
    return b, st, c


def check_trims(c, ch):
    """Both trims within one code of the mismatch they cancel."""
    for name, mis, step in (("trim_lf", ch.mis_lf, ch.trim_step), ("trim_hf", ch.mis_hf, ch.trim_step_hf)):
        want = round(mis / step)
        assert abs(c[name] - want) <= 1, f"{name} {c[name]}, mismatch wants {want}"


@cocotb.test()
async def stage1_only(dut):
    """Short channel: stage 1 stops at code 13, stages 2 and 3 off."""
    ch = Channel(loss_db=4.0)
    b, st, c = await bring_up(dut, ch)
    assert st["ready"] and st["lock"] and not st["lost"] and not st["timeout"] and not st["oor"], st
    check_trims(c, ch)
    # swing 5 from the match, 6 after the lf decision at engagement; then the
    # signal reads more from code 14 up (0.3226 dB a code against 4.39 dB)
    assert c["sw"] == 6, c
    assert c["alpha"] == (13, 0, 0) and c["stage_en"] == 0b001, c
    # the zero and lf trims balance at their fourth trial (0, 64, 32, 16) and the
    # high-pass trim at its sixth (0, -64, -32, -16, -8, -12); then signal,
    # swing, one lf decision, 31 down to 13
    assert c["decisions"] == 4 + 4 + 1 + 4 + 6 + 1 + 19, c
    assert c["decisions"] == b.swaps


@cocotb.test()
async def three_stages(dut):
    """Long channel: all three stages engaged, stage 3 stepped down to 2."""
    ch = Channel(loss_db=18.9)
    b, st, c = await bring_up(dut, ch)
    assert st["ready"] and not st["lost"] and not st["timeout"] and not st["oor"], st
    check_trims(c, ch)
    assert c["alpha"] == (31, 31, 2) and c["stage_en"] == 0b111, c
    assert b.reach_a3 == {REACH_CODE}, b.reach_a3     # the reach check at stage 3's reach code
    # 19 to match (as stage1_only), then 2 + 2 for stages 1 and 2, lf + reach + 30 for stage 3
    assert c["decisions"] == 19 + 2 + 2 + 2 + 30, c
    t_us = c["decisions"] * DECISION_REAL * T_REF / 1000
    dut._log.info("settling at the real waits: %.0f us against the adapt time-out of 412 us", t_us)
    assert t_us < 400


@cocotb.test()
async def offset_one_step(dut):
    """Comparator offset as large as one stage-1 code's step (0.32 dB): the
    searches end on disagreeing comparisons and the sequencer reports ready."""
    ch = Channel(loss_db=4.0, cmp_off=0.33)
    b, st, c = await bring_up(dut, ch)
    assert st["ready"] and not st["timeout"], st
    assert 11 <= c["alpha"][0] <= 15 and c["alpha"][1:] == (0, 0), c


@cocotb.test()
async def mismatch_signs(dut):
    """Detector mismatch at +-1 and +-3 sigma of the one-instance pair (1.3 dB
    lf, 0.9 dB high-pass) in all four sign combinations, trim steps of 0.05 dB,
    so that the lf trim at 3 sigma asks for 78 codes, more than 7 bits hold:
    each bring-up, begun by a CTRL restart, trims it out and stops stage 1
    within a code of 13, its code with no mismatch."""
    b = Bench(dut, Channel(loss_db=4.0))
    await b.start()
    for k in (1, 3):
        for slf in (1, -1):
            for shf in (1, -1):
                ch = Channel(loss_db=4.0, mis_lf=slf * k * 1.3, mis_hf=shf * k * 0.9)
                b.ch = ch
                await b.write(CTRL, 0b0011)
                await ClockCycles(dut.clk_ref, 2)
                await b.wait_state((ST_READY, ST_HALT), b.limit)
                st, c = await b.status(), await b.codes()
                dut._log.info("mismatch %+.1f lf, %+.1f dB hf: trims %d, %d; codes %s; %s", ch.mis_lf, ch.mis_hf,
                              c["trim_lf"], c["trim_hf"], c["alpha"], "ready" if st["ready"] else st)
                assert st["ready"] and not st["trim_lim"], st
                check_trims(c, ch)
                assert abs(c["alpha"][0] - 13) <= 1 and c["alpha"][1:] == (0, 0), c
    assert not b.errors, b.errors[:3]


def expected_stop(ch, c):
    """Stage 1's stop from 31 down at the logic's final swing and trims: the
    first code at which the two chopped comparisons do not both read more."""
    for code in range(31, -1, -1):
        s = dict(a1=code, a2=0, a3=0, en2=0, en3=0, sw=c["sw"], swen=1, lf=0, cal=0, trim=c["trim_hf"])
        if ch.diff(s) - ch.cmp_off <= 0:
            return code
    return 0


@cocotb.test()
async def swing_levels(dut):
    """The signal's level 3 dB under, 0.5 dB over and 4 dB over swing code 5:
    the swing matches below the signal (codes 2, 5, 10), one code more at the lf
    decision of stage 1, and stage 1 stops where the stand-in says it must."""
    b = Bench(dut, Channel(loss_db=4.0))
    await b.start()
    for lf_db, sw in ((-3.0, 3), (0.5, 6), (4.0, 11)):
        b.ch = ch = Channel(loss_db=4.0, lf_db=lf_db)
        await b.write(CTRL, 0b0011)
        await ClockCycles(dut.clk_ref, 2)
        await b.wait_state((ST_READY, ST_HALT), b.limit)
        st, c = await b.status(), await b.codes()
        want = expected_stop(ch, c)
        dut._log.info("signal %+.1f dB on swing code 5: swing %d, codes %s (stand-in %d), %d decisions, %s",
                      lf_db, c["sw"], c["alpha"], want, c["decisions"], "ready" if st["ready"] else st)
        assert st["ready"] and c["sw"] == sw and c["alpha"] == (want, 0, 0) and not st["sw_lim"], (st, c)
    assert not b.errors, b.errors[:3]


@cocotb.test()
async def no_signal(dut):
    """The signal always reads less: adapt waits at the signal check until its time-out."""
    ch = Channel(present=False)
    b = Bench(dut, ch)
    await b.start()
    for n in range(b.limit):
        await RisingEdge(dut.clk_ref)
        assert int(dut.u_seq.st.value) != ST_READY, "ready without a signal"
        if int(dut.u_seq.st.value) == ST_HALT:
            break
    st = await b.status()
    c = await b.codes()
    dut._log.info("halted after %d cycles (%.1f us): %s, %d decisions, swing %d", n, n * T_REF / 1000, st,
                  c["decisions"], c["sw"])
    assert st["timeout"] and st["to_state"] == ST_ADAPT and not st["ready"] and not st["oor"], st
    assert c["alpha"] == (0, 0, 0) and c["sw"] == 0 and c["stage_en"] == 1, c
    assert c["decisions"] > 100          # at most 8 for the trim, the rest at the signal check


@cocotb.test()
async def out_of_reach(dut):
    """A 30 dB-like channel: at full codes the signal is 0.5 dB over the reference,
    under the 4.06 dB that stage 3 gives up at its reach code (6 dB x 21/31):
    out of reach, with stage 3 back at 31."""
    ch = Channel(loss_db=24.0)
    b, st, c = await bring_up(dut, ch)
    assert st["oor"] and st["state"] == ST_HALT and not st["ready"] and not st["timeout"], st
    assert c["alpha"] == (31, 31, 31) and c["sw"] == 5, c
    assert b.reach_a3 == {REACH_CODE}, b.reach_a3


@cocotb.test()
async def trim_at_limit(dut):
    """An lf mismatch of +7 dB asks for 140 trim codes: TRIM_LF rails at +127
    and STATUS says so; -7 dB rails it at -128; a trim inside its range (the
    high-pass one here, and both after a restart at the default mismatch)
    leaves the flag clear."""
    ch = Channel(loss_db=4.0, mis_lf=7.0)
    b, st, c = await bring_up(dut, ch)
    assert c["trim_lf"] == 127 and st["trim_lim"], (st, c)
    assert abs(c["trim_hf"] - round(ch.mis_hf / ch.trim_step_hf)) <= 1, c
    for mis_lf, want in ((-7.0, -128), (0.8, 16)):
        b.ch = ch = Channel(loss_db=4.0, mis_lf=mis_lf)
        await b.write(CTRL, 0b0011)
        await ClockCycles(dut.clk_ref, 2)
        await b.wait_state((ST_READY, ST_HALT), b.limit)
        st, c = await b.status(), await b.codes()
        dut._log.info("lf mismatch %+.1f dB: trims lf %d, hf %d; %s", mis_lf, c["trim_lf"], c["trim_hf"], st)
        assert c["trim_lf"] == want and st["trim_lim"] == (abs(mis_lf) > 6.4), (st, c)
        assert abs(c["trim_hf"] - round(ch.mis_hf / ch.trim_step_hf)) <= 1, c


@cocotb.test()
async def reset_outputs_known(dut):
    """Reset with clk_word held: every output and every word-side flop known."""
    b = Bench(dut, Channel())
    dut.clk_word.value = 0
    b.word_stopped = True
    await b.start()
    inner = [dut.u_flag.tog, dut.u_cross.hold, dut.u_cross.req, dut.u_cross.u_ack.q]
    for n in range(300):                 # through the bias wait into the clock check
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        for h in [getattr(dut, o) for o in OUTPUTS] + inner:
            assert h.value.is_resolvable, f"{h._name} = {h.value} at cycle {n}"
    for r in range(11):
        v = await b.read(r)
        dut._log.info("register %d reads 0x%08x", r, v)
    dut._log.info("300 cycles after reset with clk_word held: %d signals known", len(OUTPUTS) + len(inner))
    assert int(dut.rst.value) == 0 and int(dut.en.value) == 1   # released after the bias wait


@cocotb.test()
async def clock_lost(dut):
    """clk_word stops after ready: ready and lock clear and clock lost sets;
    a restart clears it and a clean bring-up (bias wait 100 > 64) ends ready;
    clk_word stopped while adapting halts the adaptation too."""
    ch = Channel(loss_db=4.0)
    b, st, c = await bring_up(dut, ch)
    assert st["ready"] and st["lock"] and st["wclk"] and not st["lost"], st
    b.word_stopped = True
    n = await b.wait_state((ST_HALT,), 200)
    st = await b.status()
    dut._log.info("clk_word stopped: halted %d cycles later, %s", n, st)
    assert not st["ready"] and not st["lock"] and st["lost"] and not st["wclk"], st
    assert n <= 70                       # 64 cycles from the last toggle, one every 16
    await b.write(CTRL, 0b0011)          # restart, word clock still stopped
    await ClockCycles(dut.clk_ref, 20)
    st = await b.status()
    assert not st["lost"] and not st["wclk"] and st["state"] == ST_BIAS, st
    b.word_stopped = False
    n = await b.wait_state((ST_READY, ST_HALT), b.limit)
    st = await b.status()
    dut._log.info("after restart: %s", st)
    assert st["ready"] and not st["lost"], st
    await b.write(CTRL, 0b0011)          # restart, and stop clk_word during the adaptation
    await b.wait_state((ST_ADAPT,), 1000)
    await ClockCycles(dut.clk_ref, 100)
    b.word_stopped = True
    n = await b.wait_state((ST_HALT,), 200)
    await ClockCycles(dut.clk_ref, 5)
    st = await b.status()
    dut._log.info("clk_word stopped while adapting: halted %d cycles later, %s", n, st)
    assert st["lost"] and not st["ready"] and int(dut.u_adapt.st.value) == 0, st   # adapt stopped
    b.word_stopped = False
    await b.write(CTRL, 0b0011)
    await b.wait_state((ST_READY,), b.limit)
    assert not (await b.status())["lost"]


@cocotb.test()
async def registers(dut):
    """Every register: read-write fields read back, read-only fields ignore
    writes and read the live value; manual alpha codes reach the outputs."""
    ch = Channel(loss_db=4.0)
    b = Bench(dut, ch)
    await b.start()
    assert await b.read(CTRL) == 0b0001                 # enabled from reset
    await b.write(CTRL, 0b1101)                         # manual, PRBS31
    assert await b.read(CTRL) == 0b1101
    assert int(dut.u_regs.prbs31.value) == 1
    for r, v in ((ALPHA1, 5), (ALPHA2, 17), (ALPHA3, 0)):
        await b.write(r, 0xFFFFFFE0 | v)
    assert (await b.read(ALPHA1), await b.read(ALPHA2)) == (0, 0)   # codes driven, not yet the manual ones
    await b.write(CTRL, 0b1111)                         # restart in manual mode
    assert await b.read(CTRL) == 0b1101                 # restart reads 0
    await b.wait_state((ST_READY, ST_HALT), b.limit)
    st, c = await b.status(), await b.codes()
    dut._log.info("manual bring-up: %s %s", st, c)
    assert st["ready"] and c["alpha"] == (5, 17, 0) and c["stage_en"] == 0b011, (st, c)
    assert c["decisions"] == 19                         # no alpha search
    await b.write(ALPHA1, 9)
    await ClockCycles(dut.clk_ref, 2)
    assert await b.read(ALPHA1) == 9 and int(dut.a1.value) == 9
    dut.errs_w.value = 0x12345678
    await ClockCycles(dut.clk_ref, 20)
    live = {STATUS: None, SWING: int(dut.sw.value), TRIM_HF: int(dut.u_adapt.trim_hf.value),
            TRIM_LF: int(dut.u_adapt.trim_lf.value), STAGE_EN: 0b011, PRBS_ERRORS: 0x12345678,
            SETTLE_R: int(dut.u_seq.settle.value) | int(dut.u_adapt.decisions.value) << 24}
    for r, want in live.items():
        before = await b.read(r)
        await b.write(r, 0xFFFFFFFF)
        after = await b.read(r)
        dut._log.info("register %d: 0x%08x, after writing ones 0x%08x", r, before, after)
        assert after == before, r
        if want is not None:
            assert after == want, (r, after, want)
    assert await b.read(11) == 0 and await b.read(15) == 0
    await b.write(CTRL, 0b0000)                         # disable: bias off, clkdiv4 held
    await ClockCycles(dut.clk_ref, 4)
    assert int(dut.en.value) == 0 and int(dut.rst.value) == 1 and (await b.status())["state"] == 0
    await b.write(CTRL, 0b0001)
    await ClockCycles(dut.clk_ref, 4)
    assert int(dut.en.value) == 1 and (await b.status())["state"] == ST_BIAS


@cocotb.test()
async def count_crossing(dut):
    """Error count across clocks, every synchronised bit a random extra cycle
    late (sync2_jitter.sv): read every clk_ref cycle, it never falls and never
    exceeds the true count, and it ends at the true count."""
    rng = random.Random(7)
    d = dut
    assert hasattr(d.u_cross.u_req, "late"), "built without the jittered synchroniser"
    d.rst_n.value = 0
    d.errs_w.value = 0
    d.compare.value = 0
    d.lock_w.value = 0
    d.lost_w.value = 0
    d.count_on.value = 1
    d.wr.value = 0
    d.addr.value = 0
    d.wdata.value = 0
    Clock(d.clk_ref, T_REF, unit="ns").start()
    Clock(d.clk_word, 6.37, unit="ns").start(start_high=False)   # a slow walk of the phase
    await ClockCycles(d.clk_ref, 3)
    d.rst_n.value = 1
    true = [0]

    async def errors_source():
        """two single errors and a 64-error burst, then random steps and gaps,
        a step on every word cycle among them"""
        steps = [(1, 20), (1, 9), (64, 11)] + [(rng.choice((1, 3, 64)), rng.choice((0, 0, 1, 2, 5, 12)))
                                               for _ in range(200)]
        for s, gap in steps:
            for _ in range(gap):
                await RisingEdge(d.clk_word)
            true[0] += s
            d.errs_w.value = true[0]
            await RisingEdge(d.clk_word)
        for _ in range(40):
            await RisingEdge(d.clk_word)
        return sum(s for s, _ in steps)

    src = cocotb.start_soon(errors_source())
    last, reads, changes, late = 0, 0, 0, 0
    while not src.done():
        await RisingEdge(d.clk_ref)
        await ReadOnly()
        v = int(d.errors.value)
        reads += 1
        assert v >= last, f"count fell from {last} to {v}"
        assert v <= true[0], f"count {v} above the true {true[0]}"
        changes += v != last
        late += int(d.u_cross.u_req.late.value)
        last = v
    dut._log.info("%d reads, %d changes, %d requests held a cycle late, ended at %d of %d",
                  reads, changes, late, last, true[0])
    assert late > 5
    assert last == true[0] == src.result()


@cocotb.test()
async def swing_limit(dut):
    """The signal's lf level under the swing's code 0 and over its code 15: the
    swing ends at 0 (one more decision, at code 0) or 15, STATUS sets the swing
    at its limit and the adaptation goes on; a level between clears it again."""
    b = Bench(dut, Channel(loss_db=4.0))
    await b.start()
    for lf_db, sw, limit, swing_decisions in ((-7.0, 0, 1, 5), (8.0, 15, 1, 4), (0.5, 5, 0, 4)):
        b.ch = Channel(loss_db=4.0, lf_db=lf_db)
        await b.write(CTRL, 0b0011)
        await ClockCycles(dut.clk_ref, 2)
        matched = None
        for _ in range(b.limit):
            await RisingEdge(dut.clk_ref)
            if int(dut.u_adapt.st.value) == A_HF and matched is None:
                matched = (int(dut.sw.value), int(dut.u_adapt.decisions.value))
            if int(dut.u_seq.st.value) in (ST_READY, ST_HALT):
                break
        st, c = await b.status(), await b.codes()
        dut._log.info("signal %+.1f dB on swing code 5: swing matched at %s after %s decisions, swing at its "
                      "limit %d, ended %s with codes %s", lf_db, matched and matched[0], matched and matched[1],
                      st["sw_lim"], "ready" if st["ready"] else st, c["alpha"])
        assert matched == (sw, 4 + 4 + 1 + swing_decisions), matched      # zero and lf trims at 4 each
        assert st["sw_lim"] == limit and not st["timeout"], st
    assert not b.errors, b.errors[:3]


@cocotb.test()
async def signal_threshold(dut):
    """The signal check's trim is the zero trim plus 27 codes (1.35 dB here): a
    signal 1.0 dB above the detectors' zero waits there until the time-out, one
    1.7 dB above passes, with the lf mismatch at 0 and +-3.9 dB; the zero trim
    at +120 saturates the check's trim at +127 and at -128 gives -101."""
    b = Bench(dut, Channel(loss_db=4.0))
    await b.start()
    for mis_lf in (0.0, 3.9, -3.9):
        for above, passes in ((1.0, False), (1.7, True)):
            b.ch = Channel(loss_db=4.0, mis_lf=mis_lf, lf_db=ZERO_DB + above - swing_db(5))
            b.states.clear()
            b.signal_trims.clear()
            await b.write(CTRL, 0b0011)
            await ClockCycles(dut.clk_ref, 2)
            await b.wait_state((ST_READY, ST_HALT), b.limit)
            st = await b.status()
            zero = signed8(int(dut.u_adapt.trim_zero.value))
            dut._log.info("lf mismatch %+.1f dB, signal %.1f dB above zero: zero trim %d, check's trim %s, "
                          "passed %s, %s", mis_lf, above, zero, sorted(b.signal_trims), A_SWING in b.states,
                          "time-out in state %d" % st["to_state"] if st["timeout"] else st)
            assert abs(zero - round(mis_lf / b.ch.trim_step)) <= 1, zero
            assert b.signal_trims == {zero + MARGIN}, b.signal_trims
            assert (A_SWING in b.states) == passes, sorted(b.states)
            if not passes:
                assert st["timeout"] and st["to_state"] == ST_ADAPT and not st["ready"], st
    for mis_lf, want in ((6.0, 127), (-7.0, -101)):
        b.ch = Channel(loss_db=4.0, mis_lf=mis_lf)
        b.signal_trims.clear()
        await b.write(CTRL, 0b0011)
        await ClockCycles(dut.clk_ref, 2)
        await b.wait_state((ST_READY, ST_HALT), b.limit)
        zero = signed8(int(dut.u_adapt.trim_zero.value))
        dut._log.info("lf mismatch %+.1f dB: zero trim %d, check's trim %s", mis_lf, zero, sorted(b.signal_trims))
        assert b.signal_trims == {want}, (zero, b.signal_trims)
    assert not b.errors, b.errors[:3]
