"""cocotb case of scire_ctrl's adaptation closed around the front-end model (model/adaptation.py).

The bench (model/logic.py) builds the top and runs this one test once per case, each in a simulation
of its own. ADAPT_INPUTS names a pickle that the bench wrote in the same run: the channel's fit, the
front end's transfers and the block figures at the corner. ADAPT_CASE is the case as JSON (channel,
mismatch, offset, signal present, the limiter and detector changes). The case writes what the logic
ended with to ADAPT_RESULT, with its training trace (each decision's time, state, settings and
outcome), and measures without judging; the bench judges.

compare follows the settings: DET_DELAY after any change of the analog controls, det_cmp's output is
the model's reading at the settings present then (the detectors are taken as settled well within the
logic's wait of 6.7 time constants). clk_par and clk_word run from clkdiv4's release with PRBS7 on par
in the gearbox's order, so the checker locks when the sequencer gets there.
"""
import json
import os
import pickle
import re
from pathlib import Path

import cocotb
import cocotb.utils
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer

from model.adapt_bench import front_for
from model.adaptation import CONTROLS
from model.icarus import RTL

T_REF_NS = 6.4
HALF_PS, LEAD_PS = 1600, 80
ORDER = (4, 0, 6, 2, 5, 1, 7, 3)     # gearbox.sv: the deserialiser at each time position of 8 UI
ST_READY, ST_HALT = 5, 6


def adapt_states(source=RTL / "adapt.sv"):
    """The adaptation's state names in the order of their codes, from its enum."""
    text = re.sub(r"//[^\n]*", "", Path(source).read_text())
    found = re.search(r"typedef\s+enum[^{]*\{([^}]*)\}\s*st_t", text)
    if not found:
        raise RuntimeError(f"no state enum st_t in {source}")
    return tuple(name.strip() for name in found.group(1).split(","))


def signed8(value):
    return value - 256 if value & 128 else value


def prbs7_words():
    bits = [1] * 7
    while True:
        for _ in range(32):
            bits.append(bits[-6] ^ bits[-7])
        timed, bits = bits[-32:], bits[-7:]
        yield sum(bit << (4 * ORDER[t % 8] + t // 8) for t, bit in enumerate(timed))


def progress(name, text):
    print(f"logic: {name}: {text}", flush=True)


class Front:
    def __init__(self, dut, model, delay_ns):
        self.dut, self.model, self.delay_ns = dut, model, delay_ns
        self.faults = []
        self.missing = [name for name in CONTROLS if not hasattr(dut, name)]
        if self.missing:
            raise RuntimeError(f"scire_ctrl has no output {', '.join(self.missing)} for the front end")

    def settings(self):
        s = {name: int(getattr(self.dut, name).value) for name in CONTROLS}
        s["trim"] = signed8(s["trim"])
        return s

    async def run(self):
        d = self.dut
        edges = [getattr(d, name).value_change for name in CONTROLS]
        while True:
            await First(*edges)
            await Timer(round(1e3 * self.delay_ns), unit="ps")
            try:
                d.compare.value = self.model.compare(self.settings())
            except ValueError as error:
                if not self.faults:
                    self.faults.append(str(error))


async def clkdiv4(dut):
    """clk_par and clk_word from clkdiv4's release (the bias stays on in these cases), clk_word leading
    each clk_par rise by LEAD_PS; PRBS7 words on par, one after each clk_par rise, from the checker's
    enable (the words before it are never read)."""
    await FallingEdge(dut.rst)
    Clock(dut.clk_word, 4 * HALF_PS, unit="ps").start(start_high=True)
    await Timer(LEAD_PS, unit="ps")
    Clock(dut.clk_par, 2 * HALF_PS, unit="ps").start(start_high=True)
    await RisingEdge(dut.chk_en)
    words = prbs7_words()
    while True:
        await RisingEdge(dut.clk_par)
        await Timer(HALF_PS // 2, unit="ps")
        dut.par.value = next(words)


async def record(dut, front, begin, states, trace):
    """One line of the trace at each decision: the settings it was taken at and its outcome."""
    adapt = dut.u_adapt
    while True:
        await RisingEdge(adapt.d_done)
        s = front.settings()
        outcome = "more" if int(adapt.d_more.value) else "less" if int(adapt.d_less.value) else "equal"
        trace.append(dict(us=(cocotb.utils.get_sim_time("ns") - begin) / 1e3, state=states[int(adapt.st.value)],
                          decision=outcome, **{name: s[name] for name in CONTROLS if name != "swap"}))


@cocotb.test()
async def adaptation_case(dut):
    case = json.loads(os.environ["ADAPT_CASE"])
    with open(os.environ["ADAPT_INPUTS"], "rb") as handle:
        inputs = pickle.load(handle)
    name = case["name"]
    model = front_for(case, inputs["fit"], inputs["response"], inputs["figures"], inputs["noise"])
    states = adapt_states()
    delay_ns = inputs["figures"]["det_cmp_decision_2mv_swap0_ns"]
    settle, cmp_wait = int(dut.SETTLE.value), int(dut.CMP_WAIT.value)
    limit = int(dut.T_BIAS.value) + int(dut.T_CLK.value) + int(dut.T_ADAPT.value) + int(dut.T_LOCK.value) + 2000

    for port, value in (("rst_n", 0), ("compare", 0), ("addr", 0), ("wdata", 0), ("wr", 0), ("clk_par", 0),
                        ("clk_word", 0), ("par", 0)):
        getattr(dut, port).value = value
    Clock(dut.clk_ref, T_REF_NS, unit="ns").start()
    await ClockCycles(dut.clk_ref, 4)
    dut.rst_n.value = 1
    front = Front(dut, model, delay_ns)
    begin = cocotb.utils.get_sim_time("ns")
    trace = []
    cocotb.start_soon(front.run())
    cocotb.start_soon(clkdiv4(dut))
    cocotb.start_soon(record(dut, front, begin, states, trace))
    progress(name, f"started: SETTLE {settle}, CMP_WAIT {cmp_wait} clk_ref cycles")

    end = begin + limit * T_REF_NS
    while True:
        ast = int(dut.u_adapt.st.value)
        s = front.settings()
        now = cocotb.utils.get_sim_time("ns")
        progress(name, f"{(now - begin) / 1e3:7.1f} us adapt {states[ast]:9s} decisions "
                       f"{int(dut.u_adapt.decisions.value):3d} codes {s['a1']},{s['a2']},{s['a3']} swing {s['sw']} "
                       f"trim {s['trim']}")
        if int(dut.u_seq.st.value) in (ST_READY, ST_HALT) or now >= end:
            break
        await First(dut.u_adapt.st.value_change, dut.u_seq.st.value_change, Timer(round(end - now), unit="ns"))
        await RisingEdge(dut.clk_ref)
    cycles = round((cocotb.utils.get_sim_time("ns") - begin) / T_REF_NS)
    result = {
        "name": name, "cycles": cycles, "state": int(dut.u_seq.st.value), "ready": int(dut.u_seq.ready.value),
        "oor": int(dut.u_seq.oor.value), "timeout": int(dut.u_seq.timeout.value),
        "to_state": int(dut.u_seq.to_state.value), "lock": int(dut.u_seq.lock.value),
        "clk_lost": int(dut.u_seq.clk_lost.value),
        "codes": [int(dut.a1.value), int(dut.a2.value), int(dut.a3.value)], "swing": int(dut.sw.value),
        "trim_lf": signed8(int(dut.u_adapt.trim_lf.value)), "trim_hf": signed8(int(dut.u_adapt.trim_hf.value)),
        "trim_lim": int(dut.u_adapt.trim_lim.value), "sw_lim": int(dut.u_adapt.sw_lim.value),
        "trim_zero": signed8(int(dut.u_adapt.trim_zero.value)), "reach_code": int(dut.REACH_CODE.value),
        "settle_cycles": int(dut.u_seq.settle.value),
        "decisions": int(dut.u_adapt.decisions.value), "settle_param": settle, "cmp_wait_param": cmp_wait,
        "faults": front.faults, "trace": trace, "complete": True,
    }
    with open(os.environ["ADAPT_RESULT"], "w") as handle:
        json.dump(result, handle)
