"""cocotb cases of the PRBS checker, the error count's crossing and the sequencer's ends, through the
logic's top, scire_ctrl, for the logic bench (model/logic.py) and the pytest cases (tests/logic).

Each case runs in a simulation of its own, on a build with shortened waits (PARAMETERS). The front
end is a stand-in that answers the adaptation at once (trims balance at code 2, the signal is
present, the swing matches at code 5, stage 1 stops at 12), so that the sequencer reaches its lock
state in about 2,000 clk_ref cycles. A stand-in clkdiv4 runs clk_par and clk_word only while the
bias is on and its reset released, a little faster than clk_ref so that their phase walks, and feeds
par from a lane model: the PRBS sequence in the gearbox's order, or a fault of the lane (dead,
inverted, a foreign pattern, two streams swapped, random data), with line errors and bursts put in
and every wrong bit counted. A monitor checks every copy of the count into clk_ref. Each case prints
progress lines and fails by assertion; the bench counts the failed cases.
"""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, First, ReadOnly, RisingEdge, Timer

from model import bus

T_REF_NS = 6.4
HALF_PS, LEAD_PS = 1597, 80          # clk_par half period; clk_word leads each clk_par rise
ORDER = (4, 0, 6, 2, 5, 1, 7, 3)     # gearbox.sv: the deserialiser at each time position of 8 UI
TAPS = {7: (6, 7), 31: (28, 31)}     # b[n] = b[n-a] ^ b[n-b]
CTRL, STATUS, PRBS_ERRORS = 0, 1, 9
ST_CLKCHK, ST_ADAPT, ST_LOCK, ST_READY, ST_HALT = 2, 3, 4, 5, 6
PARAMETERS = dict(SETTLE=24, CMP_WAIT=6, T_BIAS=100, T_CLK=80, T_ADAPT=136 * 38, T_LOCK=200)
CROSS_WAIT = 40                      # clk_ref cycles for a count to reach PRBS_ERRORS
STILL = 3                            # clk_ref cycles the held count must stand still before a copy
CASES = ("errors_prbs7", "errors_prbs31", "zero_runs", "bad_lanes_prbs7", "bad_lanes_prbs31",
         "swapped_streams", "word_clock_never_starts", "restart_after_errors")


def say(case, text):
    print(f"logic: checker {case}: {text}", flush=True)


def signed8(value):
    return value - 256 if value & 128 else value


class Lane:
    """The bits that reach the deserialisers. The sequence runs on whatever is sent; `kind` says what
    is sent in its place (clean, dead, inverted, foreign, random); `script` holds chunks to send
    first: ("flip", positions) flips bits of the next 64, ("random", words) sends random bits, ("run",
    length) sends a one, `length` zeros and a one within random bits whose zero runs stay under the
    polynomial's. `wrong` counts the bits sent that differ from the sequence."""

    def __init__(self, poly, seed):
        self.poly = poly
        self.history = [1] * 31
        self.kind = "clean"
        self.swap = None
        self.script = []
        self.rng = random.Random(seed)
        self.foreign = [1] * 31           # the other polynomial's history, for a foreign lane
        self.zeros = 0                    # zeros sent in a row
        self.fifo = []
        self.wrong = 0

    def sequence(self, count, history=None, poly=None):
        a, b = TAPS[poly or self.poly]
        bits = self.history if history is None else history
        out = []
        for _ in range(count):
            bit = bits[-a] ^ bits[-b]
            bits.append(bit)
            out.append(bit)
        del bits[:-31]
        return out

    def capped(self, count):
        """random bits whose zero runs stay under the polynomial's length"""
        out = []
        for _ in range(count):
            bit = self.rng.randrange(2) if self.zeros < self.poly - 1 else 1
            self.zeros = self.zeros + 1 if bit == 0 else 0
            out.append(bit)
        return out

    def chunk(self):
        true = self.sequence(64)
        item = self.script.pop(0) if self.script else None
        if item is None:
            kind = self.kind
            if kind == "clean":
                sent = true
            elif kind == "dead":
                sent = [0] * 64
            elif kind == "inverted":
                sent = [1 - bit for bit in true]
            elif kind == "foreign":
                sent = self.sequence(64, self.foreign, 31 if self.poly == 7 else 7)
            else:
                sent = self.capped(64)
        elif item[0] == "flip":
            sent = list(true)
            for position in item[1]:
                sent[position] ^= 1
        elif item[0] == "random":
            sent = [self.rng.randrange(2) for _ in range(64)]
            if item[1] > 1:
                self.script.insert(0, ("random", item[1] - 1))
        else:                             # ("run", length)
            length = item[1]
            head = self.capped(4)
            sent = head + [1] + [0] * length + [1]
            self.zeros = 0
            sent += self.capped(64 - len(sent))
        self.wrong += sum(x != y for x, y in zip(sent, true))
        return sent

    def par(self):
        """the next 32 bits as the deserialisers' outputs w0..w31"""
        if len(self.fifo) < 32:
            self.fifo += self.chunk()
        bits, self.fifo = self.fifo[:32], self.fifo[32:]
        order = list(ORDER)
        if self.swap:
            d, e = self.swap
            order = [e if x == d else d if x == e else x for x in order]
        return sum(bit << (4 * order[t % 8] + t // 8) for t, bit in enumerate(bits))


class Bench:
    """scire_ctrl with the front-end stand-in, the stand-in clkdiv4, the bus and the copy monitor."""

    def __init__(self, dut, case, lane, clocks=True):
        self.dut, self.case, self.lane, self.clocks = dut, case, lane, clocks
        self.copies, self.still, self.bad_copies = 0, None, []
        self.ready_seen = False
        self.limit = sum(int(getattr(dut, name).value) for name in ("T_BIAS", "T_CLK", "T_ADAPT", "T_LOCK")) + 500

    async def start(self):
        d = self.dut
        for port, value in (("rst_n", 0), ("compare", 0), ("addr", 0), ("wdata", 0), ("wr", 0),
                            ("clk_par", 0), ("clk_word", 0), ("par", 0)):
            getattr(d, port).value = value
        Clock(d.clk_ref, T_REF_NS, unit="ns").start()
        await ClockCycles(d.clk_ref, 4)
        d.rst_n.value = 1
        cocotb.start_soon(self.front_end())
        cocotb.start_soon(self.clkdiv4())
        cocotb.start_soon(self.monitor())

    def answer(self):
        d = self.dut
        if int(d.cal.value):
            return int(signed8(int(d.trim.value)) < 3)
        if not int(d.swen.value):
            return 1                      # a signal is present
        if int(d.lf.value):
            return int(int(d.sw.value) < 6)
        return int(int(d.a1.value) > 12)

    async def front_end(self):
        d = self.dut
        edges = [getattr(d, name).value_change for name in ("a1", "a2", "a3", "sw", "swen", "lf", "cal", "trim")]
        while True:
            d.compare.value = self.answer()
            await First(*edges)
            await Timer(20, unit="ns")

    async def clkdiv4(self):
        await bus.clkdiv4(self.dut, lambda: self.clocks, lambda: self.lane.par(), HALF_PS, LEAD_PS, HALF_PS // 2)

    async def monitor(self):
        """at every copy of the count (ack toggles, clr low): count_r is the held count, which stood
        still for STILL clk_ref cycles before the copy and stands at the copy"""
        d, cross = self.dut, self.dut.u_cross
        holds, ack, clr = [], 0, 1
        while True:
            await RisingEdge(d.clk_ref)
            await ReadOnly()
            hold = int(cross.hold.value)
            holds = (holds + [hold])[-(STILL + 2):]
            self.ready_seen |= bool(int(d.u_seq.ready.value))
            new_ack = int(cross.ack.value)
            if new_ack != ack and not clr:  # clr as the copy's edge found it
                self.copies += 1
                still = 0
                for value in reversed(holds[:-1]):
                    if value != hold:
                        break
                    still += 1
                self.still = still if self.still is None else min(self.still, still)
                count = int(cross.count_r.value)
                if (count != hold or still < STILL) and len(self.bad_copies) < 5:
                    self.bad_copies.append(f"copy {self.copies}: count_r {count}, held {hold}, "
                                           f"standing {still} cycles before")
            ack, clr = new_ack, int(cross.clr.value)

    async def read(self, addr):
        return await bus.bus_read(self.dut, addr)

    async def write(self, addr, data):
        await bus.bus_write(self.dut, addr, data)

    async def status(self):
        v = await self.read(STATUS)
        return dict(state=v & 7, ready=v >> 3 & 1, oor=v >> 4 & 1, timeout=v >> 5 & 1, lock=v >> 9 & 1,
                    lock_lost=v >> 11 & 1, to_state=v >> 12 & 7)

    async def errors(self, wait=CROSS_WAIT):
        await ClockCycles(self.dut.clk_ref, wait)
        return await self.read(PRBS_ERRORS)

    async def wait_state(self, states, limit=None):
        for n in range(limit or self.limit):
            await RisingEdge(self.dut.clk_ref)
            if int(self.dut.u_seq.st.value) in states:
                return n
        raise AssertionError(f"sequencer still in state {int(self.dut.u_seq.st.value)}")

    async def words(self, count):
        """wait until the lane has sent count more 64-bit words"""
        for _ in range(2 * count):
            await RisingEdge(self.dut.clk_par)

    async def bring_up(self, poly, restart=False):
        """on from the reset, or from a restart in PRBS7 or PRBS31; the status at ready or halt"""
        if restart:
            await self.write(CTRL, 0b0011 | (8 if poly == 31 else 0))
            await ClockCycles(self.dut.clk_ref, 2)
            self.ready_seen = False           # from here on
        n = await self.wait_state((ST_READY, ST_HALT))
        st = await self.status()
        say(self.case, f"bring-up with PRBS{poly} ended after {n} clk_ref cycles: state {st['state']}, ready "
                       f"{st['ready']}, lock {st['lock']}, time-out {st['timeout']} in state {st['to_state']}")
        return st

    def check_copies(self):
        say(self.case, f"{self.copies} copies of the count, each held count standing at least {self.still} "
                       f"clk_ref cycles before it was copied")
        assert self.copies > 0, "no copy of the count"
        assert not self.bad_copies, self.bad_copies


async def errors_case(dut, case, poly):
    """single errors and random bursts of 1 to 100 words after lock, each wrong bit counted once"""
    rng = random.Random(poly)
    lane = Lane(poly, seed=100 + poly)
    b = Bench(dut, case, lane)
    await b.start()
    st = await b.bring_up(poly, restart=poly == 31)
    assert st["ready"] and st["lock"], st
    assert await b.errors() == 0, "errors counted on a clean lane"
    lane.wrong = 0
    for k in range(20):                           # single errors, a few words apart
        lane.script += [None] * rng.randrange(1, 4) + [("flip", [rng.randrange(64)])]
    await b.words(120)
    got = await b.errors()
    say(case, f"20 single errors: PRBS_ERRORS {got}, wrong bits sent {lane.wrong}")
    assert got == lane.wrong == 20, (got, lane.wrong)
    for k in range(16):
        length = rng.randint(1, 100)
        lane.script += [("random", length)] + [None] * rng.randrange(2, 8)
        await b.words(length + 12)
        got = await b.errors()
        st = await b.status()
        say(case, f"burst {k + 1} of {length} random words: PRBS_ERRORS {got}, wrong bits sent {lane.wrong}, "
                  f"lock {st['lock']}, lock lost {st['lock_lost']}")
        assert got == lane.wrong, (got, lane.wrong)
        assert st["lock"] and not st["lock_lost"] and st["ready"], st
    b.check_copies()


@cocotb.test()
async def errors_prbs7(dut):
    await errors_case(dut, "errors_prbs7", 7)


@cocotb.test()
async def errors_prbs31(dut):
    await errors_case(dut, "errors_prbs31", 31)


@cocotb.test()
async def zero_runs(dut):
    """random data whose zero runs stay under the polynomial's: never locked, nothing counted; then
    each run of exactly 7 (PRBS7) or 31 (PRBS31) zeros counts one, and runs one shorter none"""
    for poly in (7, 31):
        lane = Lane(poly, seed=7 * poly)
        lane.kind = "random"
        if poly == 7:
            b = Bench(dut, "zero_runs", lane)
            await b.start()
        else:
            b.lane = lane
        st = await b.bring_up(poly, restart=poly == 31)
        assert st["timeout"] and st["to_state"] == ST_LOCK and not st["lock"], st
        before = await b.errors()
        assert before == 0, f"PRBS{poly}: {before} counted on random data without long zero runs"
        for length, want in ((poly - 1, 0), (poly, 5)):
            start = await b.errors(0)
            for _ in range(5):
                lane.script += [("run", length), None, None]
            await b.words(20)
            got = await b.errors() - start
            say("zero_runs", f"PRBS{poly}: 5 runs of {length} zeros counted {got}")
            assert got == want, (poly, length, got)
        st = await b.status()
        assert not st["lock"], st
    b.check_copies()


async def bad_lanes_case(dut, case, poly):
    """a dead, an inverted and a foreign-pattern lane: from a restart the checker never locks and the
    sequencer ends in its lock time-out; after lock the inverted lane sets lock lost, and none of the
    three reads error-free at any read"""
    lane = Lane(poly, seed=3 * poly)
    b = Bench(dut, case, lane)
    await b.start()
    for kind in ("dead", "inverted", "foreign"):
        lane.kind = kind
        st = await b.bring_up(poly, restart=True)
        reads = []
        for _ in range(4):
            errors, st = await b.errors(), await b.status()
            reads.append((st["lock"], errors))
        say(case, f"{kind} lane from a restart: ready seen {b.ready_seen}, time-out in state {st['to_state']}; "
                  f"(lock, PRBS_ERRORS) {reads}")
        assert not b.ready_seen and st["timeout"] and st["to_state"] == ST_LOCK, st
        assert not any(lock for lock, _ in reads), reads
        # after lock
        lane.kind = "clean"
        st = await b.bring_up(poly, restart=True)
        assert st["ready"] and st["lock"] and await b.errors() == 0, st
        lane.kind = kind
        reads = []
        for _ in range(4):
            await b.words(8)
            errors, st = await b.errors(), await b.status()
            reads.append((st["lock"], st["lock_lost"], errors))
        say(case, f"{kind} lane after lock: (lock, lock lost, PRBS_ERRORS) {reads}")
        assert all(errors > 0 for _, _, errors in reads), reads
        if kind == "inverted":            # re-seeded: unlocked, it counts only zero runs
            assert all(lost and not lock for lock, lost, _ in reads), reads
        else:                             # still locked to the free-running reference: about half wrong
            assert all(later[2] - earlier[2] > 16 * 8 for earlier, later in zip(reads, reads[1:])), reads
    lane.kind = "clean"
    b.check_copies()


@cocotb.test()
async def bad_lanes_prbs7(dut):
    await bad_lanes_case(dut, "bad_lanes_prbs7", 7)


@cocotb.test()
async def bad_lanes_prbs31(dut):
    await bad_lanes_case(dut, "bad_lanes_prbs31", 31)


@cocotb.test()
async def swapped_streams(dut):
    """two deserialisers' streams swapped, PRBS7 and PRBS31: the checker never locks, the sequencer
    ends in its lock time-out (state 4) and is never ready"""
    for poly in (7, 31):
        lane = Lane(poly, seed=11 * poly)
        lane.swap = (2, 6)
        if poly == 7:
            b = Bench(dut, "swapped_streams", lane)
            await b.start()
        else:
            b.lane = lane
        st = await b.bring_up(poly, restart=poly == 31)
        say("swapped_streams", f"PRBS{poly}, streams of deserialisers 2 and 6 swapped: ready seen {b.ready_seen}, "
                               f"time-out {st['timeout']} in state {st['to_state']}")
        assert not b.ready_seen and st["timeout"] and st["to_state"] == ST_LOCK and not st["lock"], st


@cocotb.test()
async def word_clock_never_starts(dut):
    """clkdiv4 never starts: the clock check's time-out (state 2), never ready"""
    lane = Lane(7, seed=5)
    b = Bench(dut, "word_clock_never_starts", lane, clocks=False)
    await b.start()
    st = await b.bring_up(7)
    await ClockCycles(dut.clk_ref, 200)
    st = await b.status()
    say("word_clock_never_starts", f"ready seen {b.ready_seen}, state {st['state']}, time-out {st['timeout']} "
                                   f"in state {st['to_state']}")
    assert not b.ready_seen and st["state"] == ST_HALT and st["timeout"] and st["to_state"] == ST_CLKCHK, st


@cocotb.test()
async def restart_after_errors(dut):
    """after line errors and a re-seed: from a restart PRBS_ERRORS reads 0 and lock and lock lost read
    low at every clk_ref cycle, until the checker locks again; then ready, lock, no errors"""
    lane = Lane(7, seed=13)
    b = Bench(dut, "restart_after_errors", lane)
    await b.start()
    st = await b.bring_up(7)
    assert st["ready"] and st["lock"], st
    lane.script += [("flip", [5]), None, ("flip", [40])]
    await b.words(10)
    lane.kind = "inverted"
    await b.words(10)
    lane.kind = "clean"
    await b.words(10)
    errors, st = await b.errors(), await b.status()
    say("restart_after_errors", f"before the restart: PRBS_ERRORS {errors}, lock {st['lock']}, "
                                f"lock lost {st['lock_lost']}")
    assert errors > 2 and st["lock_lost"] and st["lock"], (errors, st)
    d = dut
    await b.write(CTRL, 0b0011)
    regs = d.u_regs
    seen, locked_at, cycles = [], None, 0
    for cycles in range(b.limit):
        await RisingEdge(d.clk_ref)
        await ReadOnly()
        if cycles < 2:                    # the restart reaches the sequencer and the count
            continue
        lock, lost, count = int(regs.lock.value), int(regs.lock_lost.value), int(regs.errors.value)
        state = int(d.u_seq.st.value)
        if lock and locked_at is None:
            locked_at = (cycles, state, int(d.u_chk.locked.value))
        if (count or lost or (lock and state < ST_LOCK)) and len(seen) < 5:
            seen.append(f"cycle {cycles}: state {state}, lock {lock}, lock lost {lost}, PRBS_ERRORS {count}")
        if state in (ST_READY, ST_HALT):
            break
    st = await b.status()
    say("restart_after_errors", f"after the restart: lock first read at cycle, state, checker lock {locked_at}; "
                                f"ended in state {st['state']}, {len(seen)} reads of an old lock, lost or count")
    assert not seen, seen
    assert locked_at and locked_at[1] >= ST_LOCK and locked_at[2], locked_at
    assert st["ready"] and st["lock"] and not st["lock_lost"] and await b.errors() == 0, st
    b.check_copies()
