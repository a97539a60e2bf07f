"""cocotb cases of the receiver's logic data path: gearbox, PRBS generator and PRBS checker.

Each case checks the RTL against the plain Python reference below: PRBS by its recurrence, the
gearbox's bit order by the ORDER map, and the checker one bit at a time. A case's name starts with
the toplevel it runs on (gearbox_, gen_, chk_, datapath_).
"""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ORDER = (4, 0, 6, 2, 5, 1, 7, 3)      # deserialiser at each time position of 8 UI
TAPS = {7: (6, 7), 31: (28, 31)}      # b[n] = b[n-a] ^ b[n-b]
LOCK_WORDS = 4                        # prbs_chk's clean words for lock
LIVE_WAIT = 4                         # and its cycles of enable before a word counts towards lock
BAD_WORDS, BAD_BITS = 4, 48           # words in a row with more than BAD_BITS wrong re-seed
FULL = 2**32 - 1
WORD_NS = 6.4                         # clk_word period
PAR_HALF_NS = 1.6                     # clk_par half period
WORD_LEAD_NS = 0.08                   # clk_word leads clk_par (62 ps tt, 95 ps ss_hot in bench deser)


# reference

def prbs(poly, count, history=None):
    """count bits of PRBS7 or PRBS31 by the recurrence, after history (oldest first, 31 ones by default)."""
    a, b = TAPS[poly]
    bits = list(history) if history is not None else [1] * 31
    start = len(bits)
    for _ in range(count):
        bits.append(bits[-a] ^ bits[-b])
    return bits[start:]


def rewind(poly, window, count):
    """the count bits that come before window (its first b bits) in the sequence, then window."""
    a, b = TAPS[poly]
    bits = list(window)
    for _ in range(count):
        bits.insert(0, bits[b - 1] ^ bits[b - 1 - a])   # b[n-b] = b[n] ^ b[n-a]
    return bits


def stream(poly, count, skip=1000):
    """count bits of a sequence, past its first skip bits."""
    return prbs(poly, skip + count)[skip:]


def pack(bits):
    return sum(bit << index for index, bit in enumerate(bits))


def unpack(value, width):
    return [(value >> index) & 1 for index in range(width)]


def words_of(bits, width=64):
    return [pack(bits[index:index + width]) for index in range(0, len(bits) - width + 1, width)]


def par_word(bits32, swap=None):
    """the deserialisers' outputs w0..w31 for 32 bits in time order; swap=(d, e) exchanges two groups."""
    order = list(ORDER)
    if swap:
        d, e = swap
        order = [e if x == d else d if x == e else x for x in order]
    value = 0
    for t, bit in enumerate(bits32):
        value |= bit << (4 * order[t % 8] + t // 8)
    return value


def runs(bits, value=0):
    """(start, length) of each run of value."""
    found, start = [], None
    for index, bit in enumerate(list(bits) + [1 - value]):
        if bit == value and start is None:
            start = index
        elif bit != value and start is not None:
            found.append((start, index - start))
            start = None
    return found


class CheckerModel:
    """prbs_chk edge by edge: stage 1 takes a word (self-seeded prediction and zero runs on the received
    bits, the free-running reference's wrong bits, lock); stage 3 sums two edges later and re-seeds."""

    def __init__(self, poly):
        self.poly = poly
        self.a, self.b = TAPS[poly]
        self.history = [1] * 31           # the RTL's reset history
        self.ref = [1] * 31               # the reference's last 31 bits
        self.lk = False
        self.good = 0
        self.live = 0
        self.pipe1 = (False, False, 0)    # stage 1 out: compared locked, zero run counted, wrong bits
        self.pipe2 = (False, False, 0)
        self.bad = 0
        self.reseed = False
        self.locked = False
        self.lost = False
        self.errors = 0

    def edge(self, bits, enable=True, deposit=None):
        """one clk_word edge that takes the word bits; returns (locked, errors) after it."""
        # stage 1 from the values before the edge
        history, miss, run, zeros = list(self.history), 0, 0, False
        for bit in history[-self.poly:]:
            run = run + 1 if bit == 0 else 0
        for bit in bits:
            miss += bit ^ history[-self.a] ^ history[-self.b]
            run = run + 1 if bit == 0 else 0
            zeros |= run >= self.poly
            history.append(bit)
        expected = prbs(self.poly, 64, self.ref)
        wrong = sum(bit ^ want for bit, want in zip(bits, expected))
        clean = miss == 0 and not zeros
        pipe1 = (self.lk and enable, zeros and not self.lk and enable and self.live == LIVE_WAIT, wrong)
        received = history[-31:]
        if not enable:
            lk, good, live, ref = False, 0, 0, received
        else:
            live = min(self.live + 1, LIVE_WAIT)
            if self.lk and not self.reseed:
                lk, good, ref = True, 0, (self.ref + expected)[-31:]
            else:
                lk, ref = False, received
                if self.lk or not clean or self.live != LIVE_WAIT:
                    good = 0
                else:
                    good = min(self.good + 1, LOCK_WORDS)
                    lk = self.good >= LOCK_WORDS - 1
        # stage 3 from stage 2's registers
        lk_qq, zeros_qq, wrong_qq = self.pipe2
        errors = self.errors if deposit is None else deposit
        bad, reseed, locked, lost = self.bad, False, self.locked, self.lost
        if not enable:
            bad, locked, lost, errors = 0, False, False, 0
        else:
            errors = min(FULL, errors + (wrong_qq if lk_qq else 0) + int(zeros_qq))
            locked = lk_qq
            if not lk_qq or wrong_qq <= BAD_BITS:
                bad = 0
            elif self.bad == BAD_WORDS - 1 and not self.reseed:
                bad, reseed, lost = 0, True, True
            elif not self.reseed:
                bad = self.bad + 1
        self.history, self.ref, self.lk, self.good, self.live = received, ref, lk, good, live
        self.pipe1, self.pipe2 = pipe1, self.pipe1
        self.bad, self.reseed, self.locked, self.lost, self.errors = bad, reseed, locked, lost, errors
        return self.locked, self.errors


def model_run(poly, bits, deposits=None, enables=None):
    """the checker model's (locked, errors) for each 64-bit word k, as the outputs read after the edge
    that takes word k + 2 (the checker has three stages); the last two words give none. deposits {k: n}
    sets errors before word k is summed; enables[k] is enable at that edge. As in the benches, one edge
    takes the word of ones that restart leaves on the bus before the first word."""
    model, results = CheckerModel(poly), []
    model.edge([1] * 64)
    words = words_of(bits)
    for index, word in enumerate(words):
        enable = enables[index - 2] if enables and index >= 2 else True
        deposit = deposits.get(index - 2) if deposits else None
        out = model.edge(unpack(word, 64), enable, deposit)
        if index >= 2:
            results.append(out)
    return results


def lost_run(poly, bits):
    """the model's lost flag after each word's sum, as model_run counts the words."""
    model, results = CheckerModel(poly), []
    model.edge([1] * 64)
    for index, word in enumerate(words_of(bits)):
        model.edge(unpack(word, 64))
        if index >= 2:
            results.append(model.lost)
    return results


def flip(bits, positions):
    out = list(bits)
    for position in positions:
        out[position] ^= 1
    return out


def known(value):
    return value.is_resolvable


# benches

async def reset(dut, clock):
    """asynchronous reset between two edges of clock."""
    await FallingEdge(clock)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    dut.rst_n.value = 1


def start_clock(dut):
    cocotb.start_soon(Clock(dut.clk_word, WORD_NS, unit="ns").start())


async def restart(dut, poly, first=2**64 - 1):
    """prbs_chk enabled for poly, from reset, between two edges of clk_word; first is the next word."""
    await FallingEdge(dut.clk_word)
    dut.enable.value = 1
    dut.mode31.value = int(poly == 31)
    dut.word.value = first              # by default ones: the state that reset leaves
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    dut.rst_n.value = 1


async def check_words(dut, poly, bits, deposits=None, enables=None):
    """drive bits into prbs_chk 64 a clock and compare each result with the model; returns them.

    The checker has three stages, so the outputs after the edge that takes word k show word k - 2.
    A deposit {k: n} writes n into the count so that the sum of word k starts from it; enables[k] is
    enable at the edge where word k reaches the last stage.
    """
    words = words_of(bits)
    expected = model_run(poly, bits, deposits, enables)
    seen = []
    for index, word in enumerate(words):
        await FallingEdge(dut.clk_word)
        if deposits and index - 2 in deposits:
            dut.errors.value = deposits[index - 2]
        if enables and index >= 2:
            dut.enable.value = int(enables[index - 2])
        dut.word.value = word
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        seen.append((bool(dut.locked.value), int(dut.errors.value)))
    for index in range(2, len(words)):
        assert seen[index] == expected[index - 2], \
            f"word {index - 2}: RTL locked, errors {seen[index]}, model {expected[index - 2]}"
    counts = [errors for _, errors in seen]
    cleared = [index for index in range(2, len(words)) if enables and not enables[index - 2]]
    assert all(later >= earlier for index, (earlier, later) in enumerate(zip(counts, counts[1:]))
               if index + 1 not in cleared), f"the count fell: {counts}"
    return expected[:len(words) - 2]


async def start_par_clocks(dut, phase):
    """clk_par and clk_word as clkdiv4 gives them: clk_word toggles WORD_LEAD_NS before each clk_par rise.

    Returns once the next reset is phase clk_par cycles after a clk_word rise: phase 0 or 1 gives
    either word boundary of the par words that follow (clkdiv4 starts in either state).
    """
    dut.clk_par.value = 0
    dut.clk_word.value = 0

    async def run():
        word = 0
        while True:
            await Timer(PAR_HALF_NS - WORD_LEAD_NS, unit="ns")
            word = 1 - word
            dut.clk_word.value = word
            await Timer(WORD_LEAD_NS, unit="ns")
            dut.clk_par.value = 1
            await Timer(PAR_HALF_NS, unit="ns")
            dut.clk_par.value = 0

    task = cocotb.start_soon(run())
    await RisingEdge(dut.clk_word)
    for _ in range(phase):
        await FallingEdge(dut.clk_par)
    return task


async def drive_par(dut, bits, swap=None, enable_at=None):
    """drive 32 bits a clk_par cycle, collecting the word after each clk_word rise.

    enable_at: the par word at which the checker's enable rises, as the sequencer raises it once
    words flow (the gearbox's reset words are zeros, which the checker counts as a dead lane).
    """
    collected = []

    async def collect():
        while True:
            await RisingEdge(dut.clk_word)
            await ReadOnly()
            collected.append(dut.word.value)

    watcher = cocotb.start_soon(collect())
    for index in range(0, len(bits) - 31, 32):
        await FallingEdge(dut.clk_par)
        dut.par.value = par_word(bits[index:index + 32], swap)
        if enable_at is not None and index == 32 * enable_at:
            dut.enable.value = 1
    await FallingEdge(dut.clk_par)
    watcher.cancel()
    return collected


def find(needle, haystack):
    """positions of needle in haystack (lists of bits)."""
    size = len(needle)
    return [index for index in range(len(haystack) - size + 1) if haystack[index:index + size] == needle]


async def reset_held(dut, clocks, outputs):
    """reset with every clock held still: every output known during reset and after its release."""
    for clock in clocks:
        getattr(dut, clock).value = 0
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    for name in outputs:
        value = getattr(dut, name).value
        assert known(value), f"{name} is {value} in reset with the clocks held"
    dut.rst_n.value = 1
    await Timer(20, unit="ns")
    for name in outputs:
        value = getattr(dut, name).value
        assert known(value), f"{name} is {value} after reset with the clocks held"
        dut._log.info(f"{name} = {value} after reset, clocks held")


# gearbox

async def gearbox_order(dut, phase):
    rng = random.Random(7 + phase)
    bits = [rng.randrange(2) for _ in range(32 * 40)]
    dut.rst_n.value = 0
    dut.par.value = 0
    clocks = await start_par_clocks(dut, phase)
    await reset(dut, dut.clk_par)
    words = await drive_par(dut, bits)
    clocks.cancel()
    out = sum((unpack(int(word), 64) for word in words[3:]), [])
    where = find(out[:64], bits)
    assert len(where) == 1 and where[0] % 32 == 0, f"the first word sits at {where} in the sequence"
    start = where[0]
    assert len(out) >= 64 * 15
    assert out == bits[start:start + len(out)], "the words do not carry the sequence in time order"
    dut._log.info(f"clk_word phase {phase}: {len(out) // 64} words in order, boundary at bit {start % 64}")
    return start % 64


@cocotb.test()
async def gearbox_time_order_both_phases(dut):
    """32-bit words built through ORDER come out as the sequence, 64 bits a word, at either divider phase."""
    boundaries = {await gearbox_order(dut, 0)}
    boundaries.add(await gearbox_order(dut, 1))
    assert boundaries == {0, 32}, f"the two phases gave boundaries {boundaries}"


@cocotb.test()
async def gearbox_swapped_groups_break_the_sequence(dut):
    """d0's and d1's groups swapped: the words no longer carry the sequence, but the sequence with the
    two time positions of those deserialisers exchanged in every 8 UI."""
    rng = random.Random(11)
    bits = [rng.randrange(2) for _ in range(32 * 24)]
    dut.rst_n.value = 0
    dut.par.value = 0
    clocks = await start_par_clocks(dut, 0)
    await reset(dut, dut.clk_par)
    words = await drive_par(dut, bits, swap=(0, 1))
    clocks.cancel()
    out = sum((unpack(int(word), 64) for word in words[3:]), [])
    assert len(out) >= 64 * 8
    assert not find(out, bits), "the words with two groups swapped still carry the sequence"
    one, five = ORDER.index(0), ORDER.index(1)
    moved = list(bits)
    for group in range(0, len(bits), 8):
        moved[group + one], moved[group + five] = bits[group + five], bits[group + one]
    where = find(out, moved)
    assert len(where) == 1 and where[0] % 32 == 0, "the swap did not move the bits that it should"


@cocotb.test()
async def gearbox_reset_with_clocks_held(dut):
    await reset_held(dut, ["clk_par", "clk_word"], ["word"])


# generator

def gen_model(modes):
    """prbs_gen's words for one mode a clock (True: PRBS31), from the reset seed."""
    history, words = [1] * 31, []
    for mode31 in modes:
        poly = 31 if mode31 else 7
        if not any(history[-poly:]):
            history = [1] * 31                   # the RTL restarts a stuck history from its seed
        bits = prbs(poly, 64, history)
        history = (history + bits)[-31:]
        words.append(pack(bits))
    return words


async def gen_run(dut, modes):
    dut.mode31.value = int(modes[0])
    dut.rst_n.value = 0
    await reset(dut, dut.clk_word)
    seen = []
    for mode31 in modes:
        dut.mode31.value = int(mode31)
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        seen.append(int(dut.word.value))
        await FallingEdge(dut.clk_word)
    expected = gen_model(modes)
    for index, (got, want) in enumerate(zip(seen, expected)):
        assert got == want, f"word {index}: RTL {got:016x}, recurrence {want:016x}"


@cocotb.test()
async def gen_prbs7_and_prbs31_by_recurrence(dut):
    """the generator's words are the recurrence's bits, 64 a clock, bit 0 the oldest."""
    cocotb.start_soon(Clock(dut.clk_word, WORD_NS, unit="ns").start())
    for mode31 in (False, True):
        await gen_run(dut, [mode31] * 300)
    bits7 = sum((unpack(word, 64) for word in gen_model([False] * 4)), [])
    assert bits7[:127] == bits7[127:254] and sum(bits7[:127]) == 64, "PRBS7 reference is not an m-sequence"


@cocotb.test()
async def gen_mode_switch_and_stuck_restart(dut):
    """switches between the polynomials, one onto an all-zero PRBS7 history, which restarts from the seed."""
    cocotb.start_soon(Clock(dut.clk_word, WORD_NS, unit="ns").start())
    words31 = gen_model([True] * 2000)
    stuck = next(index for index, word in enumerate(words31) if word >> 57 == 0)
    modes = [True] * (stuck + 1) + [False] * 20 + [True] * 10 + [False] * 10
    restarted = gen_model(modes)[stuck + 1]
    assert restarted == pack(prbs(7, 64)), "the reference did not restart from the seed"
    await gen_run(dut, modes)


@cocotb.test()
async def gen_reset_with_clock_held(dut):
    await reset_held(dut, ["clk_word"], ["word"])


# checker

@cocotb.test()
async def chk_locks_at_every_boundary(dut):
    """the sequence started at bit offsets 0..63: lock with no slip and no error, both polynomials."""
    start_clock(dut)
    for poly in (7, 31):
        await restart(dut, poly)
        base = stream(poly, 64 * 16 + 64)
        lock_words = []
        for offset in range(64):
            await restart(dut, poly)
            results = await check_words(dut, poly, base[offset:offset + 64 * 16], None)
            first = next(index for index, (locked, _) in enumerate(results) if locked)
            assert all(locked and errors == 0 for locked, errors in results[first:]), f"offset {offset}"
            assert first <= LIVE_WAIT + LOCK_WORDS, f"offset {offset}: lock after {first + 1} words"
            lock_words.append(first + 1)
        dut._log.info(f"PRBS{poly}: locked at all 64 offsets after {min(lock_words)} to {max(lock_words)} words")


async def locked_stream_case(dut, poly, bits, expect_added, label):
    await restart(dut, poly)
    results = await check_words(dut, poly, bits)
    assert results[-1][0], f"{label}: not locked at the end"
    assert results[-1][1] == expect_added, f"{label}: counted {results[-1][1]}, expected {expect_added}"
    dut._log.info(f"PRBS{poly} {label}: counted {results[-1][1]}")
    return results


@cocotb.test()
async def chk_injected_errors(dut):
    """one single error, two far apart and a 64-bit burst, each wrong bit counted once, both polynomials."""
    start_clock(dut)
    for poly in (7, 31):
        bits = stream(poly, 64 * 40)
        start = 64 * 12 + 5                                   # well after lock
        await locked_stream_case(dut, poly, flip(bits, [start]), 1, "one single error")
        await locked_stream_case(dut, poly, flip(bits, [start, start + 64 * 10 + 17]), 2, "two single errors")
        await locked_stream_case(dut, poly, flip(bits, [start, start + 1, start + TAPS[poly][0]]), 3,
                                 "three errors a tap apart")
        await locked_stream_case(dut, poly, flip(bits, range(start, start + 64)), 64, "64-bit burst")


@cocotb.test()
async def chk_burst_over_the_seven_ones(dut):
    """PRBS7: a 64-bit burst that inverts the run of 7 ones makes 7 zeros: locked, the checker counts its
    64 wrong bits and no more, and keeps lock."""
    poly = 7
    start_clock(dut)
    await restart(dut, poly)
    bits = stream(poly, 64 * 40)
    seven = next(r for r, length in runs(bits, 1) if length == 7 and r > 64 * 12)
    results = await check_words(dut, poly, flip(bits, range(seven - 20, seven + 44)))
    first = next(index for index, (locked, _) in enumerate(results) if locked)
    assert all(locked for locked, _ in results[first:]), "lock dropped over 7 zeros"
    assert results[-1] == (True, 64), results[-1]
    dut._log.info(f"burst over the 7 ones: counted {results[-1][1]}, lock held")


@cocotb.test()
async def chk_zero_runs(dut):
    """7 or 31 zeros refuse lock and count one error a word; locked, they count as the wrong bits they
    hold; 6 or 30 zeros inside a real sequence do not trip the checker, across borders too."""
    start_clock(dut)
    for poly in (7, 31):
        # a dead lane: never locked, one error a word
        await restart(dut, poly)
        results = await check_words(dut, poly, [0] * 64 * 20)
        assert not any(locked for locked, _ in results)
        counts = [errors for _, errors in results]
        assert counts == [0] * (LIVE_WAIT - 1) + list(range(1, len(results) - LIVE_WAIT + 2)), counts
        # exactly poly zeros inside a locked sequence, within a word and across a border
        bits = stream(poly, 64 * 30)
        for start in (64 * 12 + 20, 64 * 14 - 3):
            cut = list(bits)
            cut[start - 1], cut[start + poly] = 1, 1
            cut[start:start + poly] = [0] * poly
            await restart(dut, poly)
            results = await check_words(dut, poly, cut)
            word = start // 64
            assert results[word - 1] == (True, 0), "not locked and clean before the zeros"
            wrong = sum(x != y for x, y in zip(cut, bits))
            assert all(locked for locked, _ in results[word:]), f"{poly} zeros at {start} dropped lock"
            assert results[-1] == (True, wrong), f"{poly} zeros at {start}: {results[-1]}, {wrong} bits wrong"
        # exactly poly zeros before lock: refused and counted once
        cut = list(bits)
        start = 64 * 5 + 20
        cut[start - 1], cut[start + poly] = 1, 1
        cut[start:start + poly] = [0] * poly
        await restart(dut, poly)
        results = await check_words(dut, poly, cut[:64 * 10])
        assert not any(locked for locked, _ in results) and results[-1][1] == 1, results
        # the longest real run, poly - 1 zeros, ends in a word and crosses a border
        if poly == 7:
            real = stream(7, 64 * 140)         # 70 periods: the run visits every position in a word
        else:
            window = [1] + [0] * 30                         # the one state before 30 zeros
            real = rewind(31, window, 64 * 10 - 5) + prbs(31, 64 * 6, window)
        longest = [r for r, length in runs(real) if length == poly - 1]
        assert longest and max(length for _, length in runs(real)) == poly - 1
        assert any(r // 64 != (r + poly - 2) // 64 for r in longest), "no run crosses a word border"
        await restart(dut, poly)
        results = await check_words(dut, poly, real)
        first = next(index for index, (locked, _) in enumerate(results) if locked)
        assert any(r // 64 > first and r // 64 != (r + poly - 2) // 64 for r in longest), "no crossing run after lock"
        assert all(result == (True, 0) for result in results[first:]), f"{poly - 1} zeros tripped the checker"


@cocotb.test()
async def chk_longest_run_first_after_reset(dut):
    """the first word after reset opens with the longest real run: no zero run is made of the reset state."""
    start_clock(dut)
    for poly in (7, 31):
        if poly == 7:
            bits = stream(7, 64 * 20 + 127)
            six = next(r for r, length in runs(bits) if length == 6)
            bits = bits[six:six + 64 * 20]
        else:
            bits = [0] * 30 + prbs(31, 64 * 20 - 30, [1] + [0] * 30)
        words = words_of(bits)
        await restart(dut, poly, first=words[0])
        seen = []
        for word in words[1:]:
            await FallingEdge(dut.clk_word)
            dut.word.value = word
            await ReadOnly()
            seen.append((int(dut.locked.value), int(dut.errors.value)))
        assert all(errors == 0 for _, errors in seen) and seen[-1] == (1, 0), f"PRBS{poly}: {seen}"


@cocotb.test()
async def chk_random_errors_and_enable(dut):
    """random single errors, pairs a tap apart, short bursts and runs of zeros, with enable dropped now
    and then: every word's lock and count as the model gives them."""
    rng = random.Random(29)
    start_clock(dut)
    for poly in (7, 31):
        a, b = TAPS[poly]
        bits = stream(poly, 64 * 400)
        for word in range(8, 400):
            kind = rng.randrange(12)
            at = 64 * word + rng.randrange(64)
            if kind == 0:
                bits = flip(bits, [at])
            elif kind == 1:
                bits = flip(bits, [at, min(at + rng.choice((1, a, b, b - a)), len(bits) - 1)])
            elif kind == 2:
                bits = flip(bits, range(at, min(at + rng.randrange(2, 40), len(bits))))
            elif kind == 3 and rng.random() < 0.3:
                length = rng.choice((poly - 1, poly, poly + 3))
                bits[at:at + length] = [0] * length
                bits = bits[:64 * 400]
        enables = [rng.random() > 0.02 for _ in range(400)]
        await restart(dut, poly)
        results = await check_words(dut, poly, bits, enables=enables)
        dut._log.info(f"PRBS{poly}: {len(results)} words as the model, count {results[-1][1]}, "
                      f"locked in {sum(locked for locked, _ in results)}")


@cocotb.test()
async def chk_reseed_sets_lost(dut):
    """locked, four words in a row with more than 48 of 64 bits wrong re-seed and set lost, and an
    inverted lane never locks again; three such words, or words of random data, do not; enable low
    clears lost. Lock, count and lost word by word as the model gives them."""
    rng = random.Random(41)
    start_clock(dut)
    for poly in (7, 31):
        bits = stream(poly, 64 * 40)
        cases = {"inverted": bits[:64 * 12] + [1 - bit for bit in bits[64 * 12:]],
                 "three heavy words": bits[:64 * 12] + [1 - bit for bit in bits[64 * 12:64 * 15]] + bits[64 * 15:],
                 "49 of 64 wrong": bits[:64 * 12] + sum(([1 - bit for bit in bits[64 * w:64 * w + 49]]
                                                        + bits[64 * w + 49:64 * w + 64] for w in range(12, 40)), []),
                 "48 of 64 wrong": bits[:64 * 12] + sum(([1 - bit for bit in bits[64 * w:64 * w + 48]]
                                                        + bits[64 * w + 48:64 * w + 64] for w in range(12, 40)), []),
                 "random data": bits[:64 * 12] + [rng.randrange(2) for _ in range(64 * 28)]}
        for label, lane in cases.items():
            await restart(dut, poly)
            expected = lost_run(poly, lane)
            results = await check_words(dut, poly, lane)
            assert bool(dut.lost.value) == expected[-1], f"PRBS{poly} {label}: lost {dut.lost.value}"
            dut._log.info(f"PRBS{poly} {label}: lost {expected[-1]}, locked {results[-1][0]}, "
                          f"counted {results[-1][1]}")
            want = label in ("inverted", "49 of 64 wrong")
            assert expected[-1] == want, f"PRBS{poly} {label}: the model's lost is {expected[-1]}"
        await FallingEdge(dut.clk_word)
        dut.enable.value = 0
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        assert dut.lost.value == 0 and dut.locked.value == 0 and int(dut.errors.value) == 0


@cocotb.test()
async def chk_count_saturates(dut):
    """the count stops at all ones and never wraps, on a step with a carry out of the low byte or without."""
    poly = 31
    start_clock(dut)
    bits = stream(poly, 64 * 40)
    # pairs of errors (2 each) from 9 below full: steps to one below, then saturates
    await restart(dut, poly)
    pairs = sum(([64 * k + 9, 64 * k + 40] for k in range(12, 36, 2)), [])
    results = await check_words(dut, poly, flip(bits, pairs), {10: FULL - 9})
    counts = [count for _, count in results]
    assert FULL - 1 in counts and counts[-1] == FULL, [hex(count) for count in counts[-16:]]
    # 64-bit bursts from 0xFFFFFEF0: a carry into the high bits, then saturation on a carry
    await restart(dut, poly)
    bursts = sum((list(range(64 * k + 9, 64 * k + 73)) for k in range(12, 36, 3)), [])
    results = await check_words(dut, poly, flip(bits, bursts), {10: 0xFFFF_FEF0})
    counts = [count for _, count in results]
    assert any(0xFFFF_FF00 <= count < FULL for count in counts), "no step into the top byte"
    assert counts[-1] == FULL and counts.count(FULL) >= 5, [hex(count) for count in counts[-16:]]
    dut._log.info("count saturated at 0xFFFFFFFF from both starts")


@cocotb.test()
async def chk_enable_clears(dut):
    """enable low clears lock and count; high again, it locks again."""
    poly = 31
    start_clock(dut)
    await restart(dut, poly)
    bits = stream(poly, 64 * 40)
    await check_words(dut, poly, flip(bits[:64 * 12], [64 * 8 + 5]))
    assert dut.locked.value == 1 and int(dut.errors.value) > 0
    await FallingEdge(dut.clk_word)
    dut.enable.value = 0
    await RisingEdge(dut.clk_word)
    await ReadOnly()
    assert dut.locked.value == 0 and int(dut.errors.value) == 0
    await FallingEdge(dut.clk_word)
    dut.enable.value = 1
    for word in words_of(bits[64 * 12:64 * 24]):
        await FallingEdge(dut.clk_word)
        dut.word.value = word
    await ReadOnly()
    assert dut.locked.value == 1 and int(dut.errors.value) == 0


@cocotb.test()
async def chk_reset_with_clock_held(dut):
    await reset_held(dut, ["clk_word"], ["locked", "lost", "errors"])


# gearbox and checker together

@cocotb.test()
async def datapath_locks_at_every_boundary(dut):
    """through the gearbox: every start offset in 32 bits at both clk_word phases locks, no errors."""
    for poly in (7, 31):
        await Timer(1, unit="ns")
        dut.mode31.value = int(poly == 31)
        base = stream(poly, 32 * 40 + 32)
        for phase in (0, 1):
            clocks = await start_par_clocks(dut, phase)
            for offset in range(32):
                await reset(dut, dut.clk_par)
                dut.enable.value = 0
                await drive_par(dut, base[offset:offset + 32 * 40], enable_at=16)
                await ReadOnly()
                assert dut.locked.value == 1 and int(dut.errors.value) == 0, \
                    f"PRBS{poly}, phase {phase}, offset {offset}: locked {dut.locked.value}, errors {dut.errors.value}"
            clocks.cancel()
            await Timer(1, unit="ns")
        dut._log.info(f"PRBS{poly}: locked at all 64 boundary states through the gearbox")


@cocotb.test()
async def datapath_swapped_streams_never_lock(dut):
    """two deserialisers' groups swapped: the checker never locks (the sequencer then times out)."""
    for poly in (7, 31):
        await Timer(1, unit="ns")
        dut.mode31.value = int(poly == 31)
        dut.enable.value = 0
        clocks = await start_par_clocks(dut, 0)
        await reset(dut, dut.clk_par)
        bits = stream(poly, 32 * 200)
        watched = []

        async def watch():
            while True:
                await RisingEdge(dut.clk_word)
                await ReadOnly()
                watched.append(int(dut.locked.value))

        watcher = cocotb.start_soon(watch())
        await drive_par(dut, bits, swap=(2, 6), enable_at=16)
        watcher.cancel()
        clocks.cancel()
        assert len(watched) >= 90 and not any(watched), f"PRBS{poly} locked with two streams swapped"


@cocotb.test()
async def datapath_reset_with_clocks_held(dut):
    await reset_held(dut, ["clk_par", "clk_word"], ["word", "locked", "errors"])
