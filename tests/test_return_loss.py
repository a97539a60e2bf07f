# Return-loss bench measurement on known loads
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "return_loss.sp"
LONE_PAD = 150e-15


class BenchError(RuntimeError):
    pass


@pytest.fixture
def report(capsys):
    def write(message):
        with capsys.disabled():
            print(f"\n  return loss: {message}", end="", flush=True)
    return write


def measurement(bench):
    """The bench's port and its .control block, which hold the whole measurement."""
    text = Path(bench).read_text()
    port = [line for line in text.splitlines() if re.match(r"(vsource|rsource|ccoupling)", line)]
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if len(port) != 6 or control is None:
        raise BenchError(f"{bench} has no port of six elements or no .control block")
    return "\n".join(port), control.group(0)


def measure(load, workdir, bench=BENCH):
    """Run the bench's measurement on a kit-free load between pad_p, pad_n and ground."""
    port, control = measurement(bench)
    lone = f"vlone lone 0 dc 0 ac 1\nclone lone 0 {LONE_PAD}"
    deck = f"return loss check\n{port}\n{load}\n{lone}\n{control}\n.end\n"
    (Path(workdir) / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True, text=True,
                            timeout=60)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower() or "failed" in log.lower():
        raise BenchError(f"ngspice failed (exit {result.returncode}):\n{log[-2000:]}")
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M))
    wanted = ["worst_db", "at_5g_db", "pin_5g_ff", "added_5g_ff", "differential_10m_ohm"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {missing}")
    return {name: float(figures[name]) for name in wanted}


def return_loss_db(impedance_per_side):
    reflection = (impedance_per_side - 50) / (impedance_per_side + 50)
    return -20 * np.log10(np.abs(reflection))


def test_capacitive_load_is_worst_at_5ghz(tmp_path, report):
    omega = 2 * np.pi * 5e9
    resistance, capacitance = 50.0, 400e-15
    load = (f"rloadp pad_p 0 {resistance}\nrloadn pad_n 0 {resistance}\n"
            f"cloadp pad_p 0 {capacitance}\ncloadn pad_n 0 {capacitance}")
    figures = measure(load, tmp_path)
    expected = return_loss_db(resistance / (1 + 1j * omega * resistance * capacitance))
    report(f"50 ohm with 400 fF: worst {figures['worst_db']:.3f} dB, expected {expected:.3f} dB")
    assert figures["worst_db"] == pytest.approx(expected, abs=0.02)
    assert figures["at_5g_db"] == pytest.approx(expected, abs=0.02)
    assert figures["pin_5g_ff"] == pytest.approx(400, rel=0.01)
    assert figures["added_5g_ff"] == pytest.approx(400 - LONE_PAD * 1e15, rel=0.01)
    assert figures["differential_10m_ohm"] == pytest.approx(100, rel=0.01)


def test_series_capacitor_is_worst_at_10mhz(tmp_path, report):
    omega = 2 * np.pi * 10e6
    capacitance = 20e-12
    load = (f"cseriesp pad_p mp {capacitance}\ncseriesn pad_n mn {capacitance}\n"
            "rloadp mp 0 50\nrloadn mn 0 50\nrleakp pad_p 0 1e9\nrleakn pad_n 0 1e9")
    figures = measure(load, tmp_path)
    expected = return_loss_db(50 + 1 / (1j * omega * capacitance))
    report(f"20 pF in series: worst {figures['worst_db']:.3f} dB, expected {expected:.3f} dB")
    assert figures["worst_db"] == pytest.approx(expected, abs=0.01)
    assert figures["at_5g_db"] > 20


def test_mismatched_resistance(tmp_path, report):
    figures = measure("rloadp pad_p 0 75\nrloadn pad_n 0 75", tmp_path)
    report(f"75 ohm a side: worst {figures['worst_db']:.3f} dB")
    assert figures["worst_db"] == pytest.approx(return_loss_db(75), abs=0.01)
    assert figures["differential_10m_ohm"] == pytest.approx(150, rel=0.01)


@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_broken_bench_fails(fault, tmp_path, report):
    bench = tmp_path / "bench.sp"
    if fault == "garbled":
        bench.write_text(BENCH.read_text().replace("let s11 =", "let s11 = (("))
    report(f"{fault} bench must fail")
    with pytest.raises((BenchError, FileNotFoundError)):
        measure("rloadp pad_p 0 50\nrloadn pad_n 0 50", tmp_path, bench)
