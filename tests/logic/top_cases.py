"""cocotb cases of the logic's top, scire_ctrl, with the front-end stand-in of control_cases.py.

A stand-in clkdiv4 runs clk_par and clk_word only while the bias is on and its reset is released,
and feeds par with PRBS7 in the gearbox's order (datapath_cases.py), one 32-bit word after each
clk_par rise, so the checker inside the top sees the lane's data and its lock and count come back
through the crossings and the register bus.
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles

from model import bus

from control_cases import CTRL, PRBS_ERRORS, ST_HALT, ST_READY, T_REF, Bench, Channel
from datapath_cases import PAR_HALF_NS, TAPS, WORD_LEAD_NS, par_word

HALF_PS, LEAD_PS = round(1000 * PAR_HALF_NS), round(1000 * WORD_LEAD_NS)


class TopBench(Bench):
    """Bench of control_cases.py with the word clocks and the data of the top."""

    def __init__(self, dut, ch, poly=7):
        super().__init__(dut, ch)
        self.a, self.b = TAPS[poly]
        self.history = [1] * 31           # the generator's bits, oldest first
        self.flips = 0                    # line errors to put into the next words, one a word
        self.sent = 0                     # par words sent

    async def start(self, bias=100):
        dut = self.dut
        dut.rst_n.value = 0
        dut.compare.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.wr.value = 0
        dut.clk_par.value = 0
        dut.clk_word.value = 0
        dut.par.value = 0
        Clock(dut.clk_ref, T_REF, unit="ns").start()
        await ClockCycles(dut.clk_ref, 4)
        dut.rst_n.value = 1
        cocotb.start_soon(self.front_end())
        cocotb.start_soon(self.clkdiv4())

    def next_par(self):
        bits = []
        for _ in range(32):
            bit = self.history[-self.a] ^ self.history[-self.b]
            self.history = self.history[1:] + [bit]
            bits.append(bit)
        if self.flips:                    # a line error: the bit sent, not the sequence, is wrong
            bits[13] ^= 1
            self.flips -= 1
        self.sent += 1
        return par_word(bits)

    async def clkdiv4(self):
        """clk_word leads each clk_par rise by WORD_LEAD_NS; both stand still while the bias is off
        or clkdiv4's reset is high."""
        await bus.clkdiv4(self.dut, lambda: not self.word_stopped, self.next_par, HALF_PS, LEAD_PS, HALF_PS // 2)

    async def errors_read(self, settle=40):
        """PRBS_ERRORS over the bus once the count has had settle clk_ref cycles to cross."""
        await ClockCycles(self.dut.clk_ref, settle)
        return await self.read(PRBS_ERRORS)


@cocotb.test()
async def top_bring_up_prbs7(dut):
    """Short channel through the top: ready and locked with no errors; then one line error reads 1
    in PRBS_ERRORS (the locked checker counts each wrong bit once), two more read 3, and a
    restart clears the count and locks again."""
    b = TopBench(dut, Channel(loss_db=4.0))
    await b.start()
    n = await b.wait_state((ST_READY, ST_HALT), b.limit)
    st, c = await b.status(), await b.codes()
    dut._log.info("ended after %d clk_ref cycles: %s; codes %s swing %d; %d par words sent",
                  n, st, c["alpha"], c["sw"], b.sent)
    assert st["ready"] and st["lock"] and st["wclk"] and not st["lost"] and not st["timeout"], st
    assert c["alpha"] == (13, 0, 0), c            # as control_cases.stage1_only
    assert not b.errors, b.errors[:3]
    assert await b.errors_read(200) == 0
    b.flips = 1
    assert await b.errors_read() == 1
    b.flips = 2
    errors = await b.errors_read()
    dut._log.info("PRBS_ERRORS after one and then two more line errors: %d", errors)
    assert errors == 3
    st = await b.status()
    assert st["ready"] and st["lock"], st         # single errors do not drop lock
    await b.write(CTRL, 0b0011)                   # restart: the checker starts afresh
    await ClockCycles(dut.clk_ref, 2)
    await b.wait_state((ST_READY, ST_HALT), b.limit)
    st = await b.status()
    assert st["ready"] and st["lock"], st
    assert await b.errors_read() == 0
