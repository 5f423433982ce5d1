import shutil
from pathlib import Path

import pytest

from hayrick import noise, spice

CASES = Path(__file__).parent / "cases"


def read(folder):
    return noise.read_rf(folder), noise.read_baseband(folder)


def test_flat_case_spot_equals_integrated():
    # Noiseless LNTA and a flat baseband noise, worked by hand to F = 3.00 at every offset.
    rf, baseband = read(CASES / "nf_baseband_known")
    spots = noise.spot_factors(rf, baseband, 290.0)
    assert len(spots) == 21
    assert spots[0][0] == pytest.approx(1.5e6)
    assert spots[-1][0] == pytest.approx(2.5e6)
    for _, value in spots:
        assert value == pytest.approx(3.0, rel=0.005)
    integrated, _ = noise.noise_factor(rf, baseband, 290.0)
    assert integrated == pytest.approx(3.0, rel=0.005)


def test_attenuator_spot_at_358_k():
    # Loss 2 at 358 K, source referred to 290 K: F = 1 + 358/290 = 2.2345.
    for _, value in noise.spot_factors(*read(CASES / "nf_attenuator_358"), 358.0):
        assert value == pytest.approx(2.2345, rel=0.001)


def test_one_raised_point(tmp_path):
    # Twice the baseband noise at 2.0 MHz alone: the spot F there is 1 + 2 x 2.00 = 5.00, its
    # neighbours stay at 3.00, and the trapezoid adds 2.00 x 0.05 MHz / 1 MHz = 0.10 to the integral.
    for path in (CASES / "nf_baseband_known").iterdir():
        shutil.copy(path, tmp_path)
    table = tmp_path / "if_noise.txt"
    lines = [line.replace("3.2454000000e-15", "6.4908000000e-15") if line.startswith("2.0000000000e+06") else line
             for line in table.read_text().splitlines()]
    table.write_text("\n".join(lines) + "\n")
    rf, baseband = read(tmp_path)
    spots = dict(noise.spot_factors(rf, baseband, 290.0))
    assert spots[2.0e6] == pytest.approx(5.0, rel=0.005)
    assert spots[1.95e6] == pytest.approx(3.0, rel=0.005)
    assert spots[2.05e6] == pytest.approx(3.0, rel=0.005)
    integrated, _ = noise.noise_factor(rf, baseband, 290.0)
    assert integrated == pytest.approx(3.1, rel=0.005)


def test_band_not_covered_fails(tmp_path):
    for path in (CASES / "nf_baseband_known").iterdir():
        shutil.copy(path, tmp_path)
    for name in ("if_noise.txt", "if_ac_wanted.txt", "if_ac_image.txt"):
        table = tmp_path / name
        kept = [line for line in table.read_text().splitlines() if not line.startswith("2.5000000000e+06")]
        table.write_text("\n".join(kept) + "\n")
    with pytest.raises(spice.DataError, match="does not cover"):
        noise.spot_factors(*read(tmp_path), 290.0)
