"""Tests of the raw file reader on files that ngspice writes here."""
import shutil
import subprocess

import numpy as np
import pytest

from model.measure import MeasurementError
from model.rawfile import read_raw

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_deck(tmp_path, body):
    deck = tmp_path / "deck.sp"
    deck.write_text("raw reader test\n" + body + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "out.raw"


def test_ramp_through_divider(tmp_path):
    print("a 0 to 2 V ramp through a 1:3 divider reads 0.5 V at the end")
    raw = run_deck(tmp_path, """v1 a 0 pwl(0 0 1n 2)
r1 a b 3k
r2 b 0 1k
.control
set filetype=binary
tran 10p 1n
write out.raw v(a) v(b)
.endc""")
    vectors = read_raw(raw)
    assert set(vectors) >= {"time", "v(a)", "v(b)"}
    assert vectors["v(b)"][-1] == pytest.approx(0.5, rel=1e-6)
    assert vectors["v(a)"][-1] == pytest.approx(2.0, rel=1e-6)
    assert np.all(np.diff(vectors["time"]) >= 0)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\nBinary:\n" + b"\0" * 80)
    with pytest.raises(MeasurementError):
        read_raw(garbled)


def test_cut_short_file_fails(tmp_path):
    raw = run_deck(tmp_path, """v1 a 0 pwl(0 0 1n 2)
r1 a 0 1k
.control
set filetype=binary
tran 10p 1n
write out.raw v(a)
.endc""")
    whole = raw.read_bytes()
    raw.write_bytes(whole[:-64])
    with pytest.raises(MeasurementError):
        read_raw(raw)


def test_complex_plot_of_an_rc_low_pass(tmp_path):
    print("an RC low-pass reads -45 degrees and 1/sqrt(2) at its corner")
    raw = run_deck(tmp_path, """v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
.control
set filetype=binary
ac lin 3 79.5774715k 159.154943k
write out.raw v(b)
.endc""")
    vectors = read_raw(raw)
    corner = vectors["v(b)"][2]
    assert np.iscomplexobj(corner)
    assert vectors["frequency"][2].real == pytest.approx(159.154943e3, rel=1e-6)
    assert abs(corner) == pytest.approx(1 / np.sqrt(2), rel=1e-4)
    assert np.angle(corner, deg=True) == pytest.approx(-45, abs=0.01)
    assert abs(vectors["v(b)"][0]) == pytest.approx(1 / np.sqrt(1.25), rel=1e-4)
