import math
import shutil
from pathlib import Path

import pytest

from hayrick import noise, spice

CASES = Path(__file__).parent / "cases"


def factor(case, kelvin):
    value, _ = noise.noise_factor(noise.read_rf(CASES / case), noise.read_baseband(CASES / case), kelvin)
    return value


def test_matched_attenuator_at_290_k():
    assert 10 * math.log10(factor("nf_attenuator_290", 290.0)) == pytest.approx(10 * math.log10(2.0), abs=0.01)


def test_attenuator_at_358_k_referred_to_290_k():
    assert factor("nf_attenuator_358", 358.0) == pytest.approx(1 + 358.0 / 290.0, rel=0.001)


def test_baseband_noise_through_the_mixer_conversion():
    # The case's answer was worked by hand with the mixer's 0.2251; 0.450 would give F = 1.5.
    value, shares = noise.noise_factor(noise.read_rf(CASES / "nf_baseband_known"), noise.read_baseband(CASES / "nf_baseband_known"), 290.0)
    assert shares["baseband"] == pytest.approx(2.0, rel=0.005)
    assert value == pytest.approx(3.0, rel=0.005)


def test_mixer_conversion_constant():
    assert noise.MIXER_CONVERSION == pytest.approx(0.2251, abs=0.0001)


def test_implied_gain():
    # |g|^2 = 1e-6 and |Z_T|^2 = 4e10 with 0.2251^2 give 10 log10(2026.4) = 33.07 dB.
    case = CASES / "nf_baseband_known"
    assert noise.implied_gain_db(noise.read_rf(case), noise.read_baseband(case)) == pytest.approx(33.07, abs=0.01)


def test_missing_input_fails(tmp_path):
    for path in (CASES / "nf_attenuator_290").iterdir():
        shutil.copy(path, tmp_path)
    (tmp_path / "if_ac_image.txt").unlink()
    with pytest.raises(spice.DataError, match="missing"):
        noise.read_baseband(tmp_path)


def test_garbled_input_fails(tmp_path):
    for path in (CASES / "nf_attenuator_290").iterdir():
        shutil.copy(path, tmp_path)
    (tmp_path / "rf_noise.txt").write_text("frequency inoise\n2.44e9 1e-18\n2.4405e9 oops\n")
    with pytest.raises(spice.DataError, match="cannot read"):
        noise.read_rf(tmp_path)


def test_unknown_line_fails(tmp_path):
    for path in (CASES / "nf_attenuator_290").iterdir():
        shutil.copy(path, tmp_path)
    text = (tmp_path / "if_noise.txt").read_text().splitlines()
    text.insert(5, "Warning: singular matrix")
    (tmp_path / "if_noise.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(spice.DataError, match="cannot read"):
        noise.read_baseband(tmp_path)


def test_noise_below_the_source_fails(tmp_path):
    with pytest.raises(spice.DataError, match="below the source"):
        noise.noise_factor(noise.read_rf(CASES / "nf_attenuator_290"), noise.read_baseband(CASES / "nf_attenuator_290"), 600.0)
