"""scire_ctrl's register bus and clkdiv4's clocks, as the cocotb cases drive them."""
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer


async def bus_read(dut, addr):
    """rdata of `addr`: the address set on a falling edge, read after the second rising edge."""
    await FallingEdge(dut.clk_ref)
    dut.addr.value = addr
    await RisingEdge(dut.clk_ref)
    await RisingEdge(dut.clk_ref)
    await ReadOnly()
    value = int(dut.rdata.value)
    await FallingEdge(dut.clk_ref)
    return value


async def bus_write(dut, addr, data):
    """one write cycle, wr high from a falling edge to the next."""
    await FallingEdge(dut.clk_ref)
    dut.addr.value, dut.wdata.value, dut.wr.value = addr, data, 1
    await FallingEdge(dut.clk_ref)
    dut.wr.value = 0


async def clkdiv4(dut, running, next_par, half_ps, lead_ps, par_ps):
    """clk_word toggling once a clk_par period and leading each clk_par rise by lead_ps; a new par word
    par_ps after each rise. Both stand still while the bias is off, clkdiv4's reset is high or
    running() is false."""
    level = 0
    while True:
        await Timer(half_ps - lead_ps, unit="ps")
        if not running() or not int(dut.en.value) or int(dut.rst.value):
            await Timer(lead_ps + half_ps, unit="ps")
            continue
        level = 1 - level
        dut.clk_word.value = level
        await Timer(lead_ps, unit="ps")
        dut.clk_par.value = 1
        await Timer(par_ps, unit="ps")
        dut.par.value = next_par()
        await Timer(half_ps - par_ps, unit="ps")
        dut.clk_par.value = 0
