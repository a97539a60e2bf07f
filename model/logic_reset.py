"""cocotb reset cases of the logic's top, scire_ctrl, for the logic bench (model/logic.py).

Each case runs in a simulation of its own, so that nothing but the reset can have set a flip-flop.
The reset is asserted at t = 0 for four clk_ref cycles; every output port is read 1 ns into the
reset and then at every clk_ref cycle until the sequencer has passed its bias wait and its clock
check. With clk_par and clk_word held still the sequencer halts on the clock check's time-out;
with them running from t = 0 (PRBS7 on par) it goes on into the adaptation. The case measures and
does not judge: it writes the ports that were ever unknown, with the cycles read and the last
state, to the JSON file named by LOGIC_RESULT, and the bench counts them.
"""
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

T_REF_NS = 6.4                 # clk_ref
HALF_PS = 1600                 # clk_par half period
LEAD_PS = 80                   # clk_word leads clk_par (bench deser: 62 to 95 ps)
ORDER = (4, 0, 6, 2, 5, 1, 7, 3)   # gearbox.sv: the deserialiser at each time position of 8 UI
RESET_CYCLES = 4
AFTER = 100                    # clk_ref cycles past the bias wait and the clock check


def prbs7_words():
    """PRBS7 (b[n] = b[n-6] ^ b[n-7]) as par words in the gearbox's order, for ever."""
    bits = [1] * 7
    while True:
        for _ in range(32):
            bits.append(bits[-6] ^ bits[-7])
        timed, bits = bits[-32:], bits[-7:]
        yield sum(bit << (4 * ORDER[t % 8] + t // 8) for t, bit in enumerate(timed))


async def par_clocks(dut):
    """clk_word and clk_par as clkdiv4 gives them, a new par word after each clk_par rise."""
    words = prbs7_words()
    level = 0
    while True:
        await Timer(HALF_PS - LEAD_PS, unit="ps")
        level = 1 - level
        dut.clk_word.value = level
        await Timer(LEAD_PS, unit="ps")
        dut.clk_par.value = 1
        await Timer(HALF_PS // 2, unit="ps")
        dut.par.value = next(words)
        await Timer(HALF_PS // 2, unit="ps")
        dut.clk_par.value = 0


async def reset_and_read(dut, running):
    names = [name for name in os.environ["LOGIC_OUTPUTS"].split(",") if name]
    assert names, "no output ports named"
    ports = {name: getattr(dut, name) for name in names}
    unknown, reads, cycles = set(), 0, 0
    result = {"case": "running" if running else "held", "outputs": names, "complete": False}

    def read_all():
        nonlocal reads
        for name, handle in ports.items():
            if not handle.value.is_resolvable:
                if name not in unknown:
                    dut._log.info("%s = %s at clk_ref cycle %d", name, handle.value, cycles)
                unknown.add(name)
        reads += 1

    dut.rst_n.value = 0
    dut.clk_par.value = 0
    dut.clk_word.value = 0
    dut.compare.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.wr.value = 0
    dut.par.value = 0
    Clock(dut.clk_ref, T_REF_NS, unit="ns").start()
    if running:
        cocotb.start_soon(par_clocks(dut))
    await Timer(1, unit="ns")
    read_all()
    total = RESET_CYCLES + int(dut.T_BIAS.value) + int(dut.T_CLK.value) + AFTER
    for cycles in range(1, total + 1):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        read_all()
        await Timer(1, unit="ns")
        if cycles == RESET_CYCLES:
            dut.rst_n.value = 1
        dut.addr.value = cycles % 16          # every register onto rdata in turn
    state = dut.u_seq.st.value
    result.update(complete=True, unknown=sorted(unknown), reads=reads, cycles=cycles,
                  state=int(state) if state.is_resolvable else str(state))
    dut._log.info("%s clocks: %d of %d outputs unknown in %d reads over %d clk_ref cycles; sequencer in state %s",
                  result["case"], len(unknown), len(names), reads, cycles, result["state"])
    with open(os.environ["LOGIC_RESULT"], "w") as file:
        json.dump(result, file)


@cocotb.test()
async def reset_clocks_held(dut):
    """clkdiv4 held: clk_par and clk_word never move."""
    await reset_and_read(dut, running=False)


@cocotb.test()
async def reset_clocks_running(dut):
    """clk_par and clk_word running from t = 0, through the reset."""
    await reset_and_read(dut, running=True)
