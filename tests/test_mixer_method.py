import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def test_ideal_mixer_conversion(tmp_path):
    # The chain bench's Fourier window on an ideal four-phase 25 % mixer must give sqrt(2)/(2 pi).
    done = subprocess.run(["ngspice", "-b", str(CASES / "ideal_mixer.sp")], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = re.findall(r"(?m)^conversion = (\S+)$", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    assert float(found[0]) == pytest.approx(0.2251, rel=0.01)


def run_case(name, folder):
    done = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def test_compression_read_of_an_ideal_cubic(tmp_path):
    # I1 = g1 A + 3/4 g3 A^3: 9.976e-5 A at 0.02 V and 4.700e-4 A at 0.1 V, worked by hand.
    found = dict(re.findall(r"(?m)^compression (\S+) (\S+)$", run_case("ideal_cubic_compression.sp", tmp_path)))
    assert float(found["0.02"]) == pytest.approx(9.976e-5, rel=0.002)
    assert float(found["0.1"]) == pytest.approx(4.700e-4, rel=0.002)


def test_two_tone_read_of_an_ideal_cubic(tmp_path):
    # 3/4 x (-5e6) x (20 uA)^2 x 20 uA = -3.0e-8 A at 2 MHz, in antiphase; the 0.2 ns steps read it
    # about 4 % low.
    output = run_case("ideal_cubic_two_tone.sp", tmp_path)
    real = float(re.findall(r"(?m)^product_re = (\S+)$", output)[0])
    imaginary = float(re.findall(r"(?m)^product_im = (\S+)$", output)[0])
    assert real == pytest.approx(-3.0e-8, rel=0.06)
    assert abs(imaginary) < 0.01 * abs(real)


def test_input_impedance_read_of_a_known_load(tmp_path):
    # The noise bench's own zin_ohm lines on 300 ohm per input behind a ring: the ring's current
    # must not count, so the answer is 300 ohm.
    bench = (Path(__file__).parent.parent / "benches" / "noise.sp").read_text()
    lines = re.findall(r"(?m)^(ac lin 1 2meg 2meg|let zin_ohm = .*|echo \"zin_ohm = .*)$", bench)
    assert len(lines) == 3, lines
    deck = (CASES / "zin_known.sp").read_text().replace(".end", ".control\n" + "\n".join(lines) + "\n.endc\n.end")
    (tmp_path / "zin.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "zin.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = re.findall(r"(?m)^zin_ohm = (\S+)$", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    assert float(found[0]) == pytest.approx(300, rel=1e-3)
