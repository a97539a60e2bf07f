# Channel ladders against C(f,l)
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHANNELS = {
    "short": dict(skin=2.61e-6, dielectric=5.53e-11, loss_db=4.0),
    "long": dict(skin=1.63e-5, dielectric=1.38e-10, loss_db=16.0),
}

# pulse of 1 V differential behind 50 ohm per side, 100 ps wide at half height
PULSE_START, PULSE_EDGE, PULSE_WIDTH = 100e-12, 10e-12, 100e-12
PULSE_STOP = 10e-9
SPECTRUM_STEP = 50e6
SPECTRUM_POINTS = 2000
PULSE_TOLERANCE = 0.01


class ChannelSimulationError(RuntimeError):
    pass


@pytest.fixture
def report(capsys):
    def write(message):
        with capsys.disabled():
            print(f"\n  channel: {message}", end="", flush=True)
    return write


def channel_deck(netlist, name, analysis):
    return f"""channel {name} bench
.include {netlist}
vpositive sourcep 0 {analysis['positive']}
vnegative sourcen 0 {analysis['negative']}
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xchannel inp inn outp outn channel_{name}
rloadp outp 0 50
rloadn outn 0 50
.control
{analysis['command']}
let gain = 2*(v(outp)-v(outn))
{analysis['vectors']}
set wr_singlescale
set wr_vecnames
wrdata data.txt {analysis['write']}
.endc
.end
"""


def run_ngspice(deck, workdir, columns):
    """Run one deck that writes its vectors to data.txt in workdir, and return them."""
    workdir = Path(workdir)
    data = workdir / "data.txt"
    data.unlink(missing_ok=True)
    (workdir / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        raise ChannelSimulationError(f"ngspice failed (exit {result.returncode}):\n{log[-2000:]}")
    if not data.exists():
        raise ChannelSimulationError("ngspice wrote no data")
    values = np.loadtxt(data, skiprows=1, ndmin=2)
    if values.shape[0] < 10 or values.shape[1] != columns or not np.isfinite(values).all():
        raise ChannelSimulationError(f"ngspice data has shape {values.shape} or holds non-finite values")
    return values


def simulate_s21(netlist, name, workdir, frequencies):
    """Differential S21 of one channel between 100 ohm terminations, at the given linear or log sweep."""
    analysis = dict(positive="dc 0 ac 0.5", negative="dc 0 ac -0.5", command=frequencies,
                    vectors="let gain_re = real(gain)\nlet gain_im = imag(gain)", write="gain_re gain_im")
    values = run_ngspice(channel_deck(netlist, name, analysis), workdir, 3)
    return values[:, 0], values[:, 1] + 1j * values[:, 2]


def simulate_pulse(netlist, name, workdir):
    """Differential output for a 1 V pulse, sampled at 1 ps."""
    rise_end = PULSE_WIDTH - PULSE_EDGE
    shape = f"{PULSE_START} {PULSE_EDGE} {PULSE_EDGE} {rise_end} 1"
    analysis = dict(positive=f"pulse(0 0.5 {shape})", negative=f"pulse(0 -0.5 {shape})",
                    command=f"tran 1p {PULSE_STOP} 0 1p", vectors="linearize gain", write="gain")
    values = run_ngspice(channel_deck(netlist, name, analysis), workdir, 2)
    return values[:, 0], values[:, 1]


def pulse_spectrum(f):
    centre = PULSE_START + PULSE_EDGE / 2 + PULSE_WIDTH / 2
    return PULSE_WIDTH * np.sinc(f * PULSE_WIDTH) * np.sinc(f * PULSE_EDGE) * np.exp(-2j * np.pi * f * centre)


def pulse_from_s21(f, s21):
    """Inverse FFT of S21 times the pulse spectrum, for a sweep f = k*df, k = 1..N."""
    step = f[0]
    if not np.allclose(np.diff(f), step, rtol=1e-6):
        raise ValueError("the sweep is not a linear grid starting at its step")
    # The DC bin takes the lowest bin's magnitude, because the board coupling is open at DC
    # while its 10 us time constant is far longer than the window.
    bins = np.concatenate([[0.0], f])
    gains = np.concatenate([[np.abs(s21[0])], s21])
    count = 2 * f.size
    interval = 1 / (step * count)
    return np.arange(count) * interval, np.fft.irfft(gains * pulse_spectrum(bins), count) / interval


@pytest.fixture(params=list(CHANNELS))
def channel(request):
    return request.param, ROOT / "channel" / f"{request.param}.sp"


def test_loss_at_5ghz_and_fit(channel, tmp_path, report):
    name, netlist = channel
    wanted = CHANNELS[name]
    report(f"{name}: AC sweep 10 MHz to 10 GHz")
    f, s21 = simulate_s21(netlist, name, tmp_path, "ac dec 50 10meg 10g")
    loss = -20 * np.log10(np.abs(s21))
    at_5g = np.interp(5e9, f, loss)
    target = (wanted["skin"] * np.sqrt(f) + wanted["dielectric"] * f) * 20 / np.log(10)
    worst = np.abs(loss - target).max()
    report(f"{name}: loss at 5 GHz {at_5g:.3f} dB, worst error against C(f,l) {worst:.3f} dB")
    assert at_5g == pytest.approx(wanted["loss_db"], abs=0.1)
    assert worst <= 0.25


def test_pulse_matches_s21(channel, tmp_path, report):
    name, netlist = channel
    report(f"{name}: AC sweep on a {SPECTRUM_STEP / 1e6:.0f} MHz grid")
    f, s21 = simulate_s21(netlist, name, tmp_path, f"ac lin {SPECTRUM_POINTS} {SPECTRUM_STEP} "
                                                   f"{SPECTRUM_STEP * SPECTRUM_POINTS}")
    report(f"{name}: transient of a 100 ps pulse")
    time, pulse = simulate_pulse(netlist, name, tmp_path)
    grid, predicted = pulse_from_s21(f, s21)
    inside = grid <= time[-1]
    simulated = np.interp(grid[inside], time, pulse)
    peak = predicted.max()
    worst = np.abs(simulated - predicted[inside]).max()
    report(f"{name}: pulse peak {peak * 1e3:.1f} mV at {grid[np.argmax(predicted)] * 1e9:.3f} ns, "
           f"worst difference {worst / peak * 100:.2f}% of the peak")
    assert peak > 0.05
    assert worst <= PULSE_TOLERANCE * peak


def test_pulse_check_catches_a_wrong_delay():
    f = SPECTRUM_STEP * np.arange(1, SPECTRUM_POINTS + 1)
    grid, reference = pulse_from_s21(f, np.exp(-2j * np.pi * f * 1e-9))
    _, shifted = pulse_from_s21(f, np.exp(-2j * np.pi * f * 1.05e-9))
    _, halved = pulse_from_s21(f, 0.5 * np.exp(-2j * np.pi * f * 1e-9))
    assert reference.max() == pytest.approx(1.0, abs=0.02)
    assert np.sum(grid * reference) / np.sum(reference) == pytest.approx(1.155e-9, abs=2e-12)
    assert np.abs(shifted - reference).max() > PULSE_TOLERANCE * reference.max()
    assert np.abs(halved - reference).max() > PULSE_TOLERANCE * reference.max()


def garbled(netlist, path):
    lines = netlist.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(".ends")) + "\n")
    return path


@pytest.mark.parametrize("fault", ["missing", "garbled", "empty"])
def test_broken_netlist_fails(fault, tmp_path, report):
    netlist = ROOT / "channel" / "short.sp"
    broken = {
        "missing": tmp_path / "absent.sp",
        "garbled": garbled(netlist, tmp_path / "garbled.sp"),
        "empty": tmp_path / "empty.sp",
    }[fault]
    if fault == "empty":
        broken.write_text("")
    report(f"{fault} netlist must fail")
    with pytest.raises(ChannelSimulationError):
        simulate_s21(broken, "short", tmp_path, "ac dec 10 10meg 10g")
