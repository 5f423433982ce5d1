import cmath
import math
import shutil
from pathlib import Path

import pytest

from hayrick import model, spice, trim

from cases.make_cases import stage_case, two_poles

CASES = Path(__file__).parent / "cases"

# A first-order complex pole, H(f) = K / (1 + j (f - fc) / B), with K = 1e5 at 0.3 rad.
K = cmath.rect(1e5, 0.3)
CENTRE_HZ = 2.0e6
HALF_HZ = 0.8e6
FREQUENCIES = [1e6 + step * 0.25e6 for step in range(9)]
# Points outside the fit band carry a second pole that the fit must not see.
OUTSIDE = [0.5e6, 5e6]


def pole(frequency, centre=CENTRE_HZ):
    return K / (1 + 1j * (frequency - centre) / HALF_HZ)


def write_pole_tables(folder, code, centre=CENTRE_HZ, share=0.8, conjugate_image=True,
                      naming=trim.first_transimpedance_name):
    """The search's transimpedance tables at the first stage's outputs, or those that naming gives:
    v_I / i_d,I for Q leading I (H(+f)) and for Q lagging, whose I phasor is the conjugate of H(-f)."""
    for sequence, name in ((trim.WANTED, "wanted"), (trim.IMAGE, "image")):
        lines = [" frequency zt_re zt_im share"]
        for frequency in sorted(FREQUENCIES + OUTSIDE):
            value = pole(frequency, centre) if sequence == trim.WANTED else pole(-frequency, centre)
            if frequency in OUTSIDE:
                value *= 2
            if sequence == trim.IMAGE and conjugate_image:
                value = value.conjugate()
            lines.append(f"{frequency:.6e} {value.real:.9e} {value.imag:.9e} {share:.6f}")
        (Path(folder) / naming(code, sequence)).write_text("\n".join(lines) + "\n")


# COMPLEX POLE
def test_known_pole_from_its_tables(tmp_path):
    write_pole_tables(tmp_path, 3)
    fitted = model.fit_pole(model.read_pole(tmp_path, 3))
    assert fitted.centre_hz == pytest.approx(2.0e6, rel=1e-6)
    assert fitted.half_bandwidth_hz == pytest.approx(0.8e6, rel=1e-6)
    assert fitted.zt_ohm == pytest.approx(1e5, rel=1e-6)


def test_pole_is_read_at_the_first_stage(tmp_path):
    # The IP's outputs carry a pole at 2.5 MHz that the first stage's fit must not see.
    write_pole_tables(tmp_path, 3)
    write_pole_tables(tmp_path, 3, centre=2.5e6, naming=trim.transimpedance_name)
    fitted = model.fit_pole(model.read_pole(tmp_path, 3))
    assert fitted.centre_hz == pytest.approx(2.0e6, rel=1e-6)


def test_mirrored_pole_has_a_negative_centre(tmp_path):
    write_pole_tables(tmp_path, 0, centre=-2.0e6)
    fitted = model.fit_pole(model.read_pole(tmp_path, 0))
    assert fitted.centre_hz == pytest.approx(-2.0e6, rel=1e-6)
    assert fitted.half_bandwidth_hz == pytest.approx(0.8e6, rel=1e-6)


def test_image_phasors_taken_as_they_are_give_no_stable_pole(tmp_path):
    # Without the conjugate the image points lie on another pole's line, and the fit fails.
    write_pole_tables(tmp_path, 1, conjugate_image=False)
    with pytest.raises(spice.DataError, match="not stable"):
        model.fit_pole(model.read_pole(tmp_path, 1))


def test_growing_response_is_not_a_stable_pole():
    points = [(frequency, K / (1 - 1j * (frequency - CENTRE_HZ) / HALF_HZ)) for frequency in FREQUENCIES]
    with pytest.raises(spice.DataError, match="not stable"):
        model.fit_pole(points)


def test_two_points_do_not_fix_a_pole():
    with pytest.raises(spice.DataError):
        model.fit_pole([(1e6, pole(1e6)), (2e6, pole(2e6))])


def test_share_at_the_wanted_channel(tmp_path):
    write_pole_tables(tmp_path, 4, share=0.837, naming=trim.transimpedance_name)
    assert model.read_share(tmp_path, 4) == pytest.approx(0.837, abs=1e-6)


def test_share_between_points(tmp_path):
    # 0.80 at 1.9 MHz and 0.84 at 2.1 MHz give 0.82 at 2 MHz.
    (tmp_path / "trim_code4_wanted_zt.txt").write_text(
        " frequency zt_re zt_im share\n1.9e6 1e5 0 0.80\n2.1e6 1e5 0 0.84\n")
    assert model.read_share(tmp_path, 4) == pytest.approx(0.82, abs=1e-9)
    (tmp_path / "trim_code4_wanted_zt.txt").write_text(" frequency zt_re zt_im share\n2.1e6 1e5 0 0.84\n2.3e6 1e5 0 0.85\n")
    with pytest.raises(spice.DataError, match="span"):
        model.read_share(tmp_path, 4)


def test_share_above_one_fails(tmp_path):
    write_pole_tables(tmp_path, 4, share=2.0, naming=trim.transimpedance_name)
    with pytest.raises(spice.DataError):
        model.read_share(tmp_path, 4)


def test_missing_and_garbled_pole_tables_fail(tmp_path):
    write_pole_tables(tmp_path, 2)
    (tmp_path / "trim_code2_image_first_zt.txt").unlink()
    with pytest.raises(spice.DataError, match="missing"):
        model.read_pole(tmp_path, 2)
    write_pole_tables(tmp_path, 2)
    target = tmp_path / "trim_code2_wanted_first_zt.txt"
    target.write_text(target.read_text().replace("0.800000", "0.8o0000", 1))
    with pytest.raises(spice.DataError, match="cannot read"):
        model.read_pole(tmp_path, 2)


# SECOND-ORDER STAGE
# stage_two_pole holds, for code 3, 1/H2 = (-7 - 4j) + (8 + 2j) f - 2 f^2 with f in MHz, worked by
# hand in make_cases.py into poles 1.5 + 0.5j and 2.5 + 0.5j MHz and K = 2.
STAGE = CASES / "stage_two_pole"


def assert_stage(stage, pole1, pole2, gain):
    assert stage.pole1_centre_hz == pytest.approx(pole1[0], abs=10)
    assert stage.pole1_half_bandwidth_hz == pytest.approx(pole1[1], abs=10)
    assert stage.pole2_centre_hz == pytest.approx(pole2[0], abs=10)
    assert stage.pole2_half_bandwidth_hz == pytest.approx(pole2[1], abs=10)
    assert stage.gain.real == pytest.approx(gain.real, abs=1e-6)
    assert stage.gain.imag == pytest.approx(gain.imag, abs=1e-6)


def copy_case(source, folder):
    for path in source.iterdir():
        shutil.copy(path, folder)


def test_known_stage_from_its_tables():
    stage = model.fit_stage(model.read_stage(STAGE, 3))
    assert_stage(stage, (1.5e6, 0.5e6), (2.5e6, 0.5e6), 2)


def test_each_sequence_alone_gives_the_stage():
    # The image half is H2(-f), conjugated back from the table; 1 to 3 MHz gives 12 points a side.
    points = model.read_stage(STAGE, 3)
    wanted = [point for point in points if point[0] > 0]
    image = [point for point in points if point[0] < 0]
    assert len(wanted) == len(image) == 12
    for half in (wanted, image):
        assert_stage(model.fit_stage(half), (1.5e6, 0.5e6), (2.5e6, 0.5e6), 2)


def test_other_sequence_from_the_first_stage_is_left_out():
    # stage_leak: the first stage passes 0.1 at 30 degrees of the other sequence. At 2 MHz H2 = 1,
    # yet v_I at the outputs over v_I at the inputs is off by about 10 %, so v_I alone would fit another stage.
    frequency, in_phase, _ = trim.read_phasors(CASES / "stage_leak", trim.first_phasor_name(3, trim.WANTED))
    _, out_phase, _ = trim.read_phasors(CASES / "stage_leak", trim.phasor_name(3, trim.WANTED))
    at = frequency.index(min(frequency, key=lambda value: abs(value - 2e6)))
    assert frequency[at] == pytest.approx(2e6, rel=1e-9)
    assert abs(out_phase[at] / in_phase[at] - 1) > 0.05
    stage = model.fit_stage(model.read_stage(CASES / "stage_leak", 3))
    assert_stage(stage, (1.5e6, 0.5e6), (2.5e6, 0.5e6), 2)


@pytest.mark.parametrize("poles", [((1.5e6, 0.4e6), (2.5e6, 0.6e6)), ((2.5e6, 0.6e6), (1.5e6, 0.4e6))])
def test_unequal_poles_in_both_orders(tmp_path, poles):
    # Pole 1 is the one of lower centre, whichever way the stage lists them.
    gain = cmath.rect(1.5, -0.7)
    stage_case(tmp_path, 5, two_poles(poles, gain))
    stage = model.fit_stage(model.read_stage(tmp_path, 5))
    assert_stage(stage, (1.5e6, 0.4e6), (2.5e6, 0.6e6), gain)


def test_mirrored_stage_has_negative_centres(tmp_path):
    # The stage's own I/Q coupling of the wrong polarity turns both poles to -1.5 and -2.5 MHz.
    stage_case(tmp_path, 2, two_poles(((-1.5e6, 0.5e6), (-2.5e6, 0.5e6)), 2))
    stage = model.fit_stage(model.read_stage(tmp_path, 2))
    assert_stage(stage, (-2.5e6, 0.5e6), (-1.5e6, 0.5e6), 2)


@pytest.mark.parametrize("poles", [((1.5e6, -0.5e6), (2.5e6, 0.5e6)), ((1.5e6, 0.5e6), (2.5e6, -0.5e6))])
def test_unstable_pole_fails(tmp_path, poles):
    stage_case(tmp_path, 1, two_poles(poles, 2))
    with pytest.raises(spice.DataError, match="not stable"):
        model.fit_stage(model.read_stage(tmp_path, 1))


def test_first_order_response_is_not_a_stage():
    # One pole at 2.1 MHz, 0.57 MHz wide: the second root of the fit lies far off or is missing.
    frequencies = [1e6 + step * 0.11e6 for step in range(19)]
    points = [(sign * frequency, 1.7 / (1 + 1j * (sign * frequency - 2.1e6) / 0.57e6))
              for frequency in frequencies for sign in (1, -1)]
    with pytest.raises(spice.DataError, match="not second order"):
        model.fit_stage(points)


def test_three_points_do_not_fix_a_stage():
    response = two_poles(((1.5e6, 0.5e6), (2.5e6, 0.5e6)), 2)
    with pytest.raises(spice.DataError, match="3 points"):
        model.fit_stage([(frequency, response(frequency)) for frequency in (1e6, 2e6, 3e6)])


def garble(path, row, replace):
    """Replace a data row of a table (row counts from the first data line)."""
    lines = path.read_text().splitlines()
    data = [index for index, line in enumerate(lines) if line and line[0].isdigit()]
    lines[data[row]] = replace(lines[data[row]])
    path.write_text("\n".join(lines) + "\n")


# Row 25 of the 25-a-decade sweep from 0.2 MHz is 2 MHz, inside the fit band.
def test_zero_response_fails(tmp_path):
    copy_case(STAGE, tmp_path)
    garble(tmp_path / trim.phasor_name(3, trim.IMAGE), 25, lambda line: line.split()[0] + " 0 0 0 0")
    with pytest.raises(spice.DataError, match="zero"):
        model.fit_stage(model.read_stage(tmp_path, 3))


def test_no_signal_at_the_stage_inputs_fails(tmp_path):
    copy_case(STAGE, tmp_path)
    garble(tmp_path / trim.first_phasor_name(3, trim.WANTED), 25, lambda line: line.split()[0] + " 0 0 0 0")
    with pytest.raises(spice.DataError, match="no signal"):
        model.read_stage(tmp_path, 3)


@pytest.mark.parametrize("name", [trim.first_phasor_name(3, trim.WANTED), trim.first_phasor_name(3, trim.IMAGE),
                                  trim.phasor_name(3, trim.WANTED), trim.phasor_name(3, trim.IMAGE)])
def test_missing_stage_table_fails(tmp_path, name):
    copy_case(STAGE, tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(spice.DataError, match="missing"):
        model.read_stage(tmp_path, 3)


def test_garbled_stage_table_fails(tmp_path):
    copy_case(STAGE, tmp_path)
    garble(tmp_path / trim.phasor_name(3, trim.WANTED), 25, lambda line: line.replace("e", "x", 1))
    with pytest.raises(spice.DataError, match="cannot read"):
        model.read_stage(tmp_path, 3)
    copy_case(STAGE, tmp_path)
    garble(tmp_path / trim.first_phasor_name(3, trim.IMAGE), 25, lambda line: " ".join(line.split()[:4]))
    with pytest.raises(spice.DataError, match="columns"):
        model.read_stage(tmp_path, 3)


def test_stage_tables_of_other_sweeps_fail(tmp_path):
    copy_case(STAGE, tmp_path)
    garble(tmp_path / trim.phasor_name(3, trim.IMAGE), 25, lambda line: "2.01e6 " + " ".join(line.split()[1:]))
    with pytest.raises(spice.DataError, match="differ in frequency"):
        model.read_stage(tmp_path, 3)


# BOTH STAGES OF EVERY CODE
# model_total: every code's first stage is a pole at 2 MHz, 1 MHz wide, of 100 kohm; the stage of
# code 4 has poles at 1 and 3 MHz, both 1 MHz wide, and K = 2, every other code's lie 0.5 MHz higher.
TOTAL = CASES / "model_total"


def test_image_run_parameters():
    parameters = model.image_parameters(TOTAL, 4, 300.0)
    assert parameters["code"] == 4
    assert parameters["temperature_k"] == 300.0
    assert parameters["load_centre_hz_4"] == pytest.approx(2e6, rel=1e-6)
    assert parameters["load_half_bandwidth_hz_4"] == pytest.approx(1e6, rel=1e-6)
    assert parameters["load_zt_ohm_4"] == pytest.approx(1e5, rel=1e-6)
    assert parameters["stage_pole1_centre_hz_4"] == pytest.approx(1e6, abs=10)
    assert parameters["stage_pole2_centre_hz_4"] == pytest.approx(3e6, abs=10)
    assert parameters["stage_pole1_centre_hz_7"] == pytest.approx(1.5e6, abs=10)
    assert parameters["stage_pole2_half_bandwidth_hz_0"] == pytest.approx(1e6, abs=10)
    assert parameters["stage_gain_re_4"] == pytest.approx(2, abs=1e-6)
    assert parameters["stage_gain_im_4"] == pytest.approx(0, abs=1e-6)
    for name, value in model.PLACEHOLDERS.items():
        assert parameters[name] == value
    assert len(parameters) == 10 + 9 * 8


def test_missing_table_names_its_code(tmp_path):
    copy_case(TOTAL, tmp_path)
    (tmp_path / trim.phasor_name(6, trim.WANTED)).unlink()
    with pytest.raises(spice.DataError, match="code 6: .*missing"):
        model.baseband_parameters(tmp_path)
    copy_case(TOTAL, tmp_path)
    (tmp_path / trim.first_transimpedance_name(2, trim.IMAGE)).unlink()
    with pytest.raises(spice.DataError, match="code 2: .*missing"):
        model.baseband_parameters(tmp_path)


# LNTA
def test_roll_off_about_the_lo():
    # G0 = 5 mS and B = 300 MHz: G(f) = G0 / sqrt(1 + (f / B)^2).
    gains = [(offset, 5e-3 / math.sqrt(1 + (offset / 300e6) ** 2)) for offset in (-198e6, -100e6, 2e6, 100e6, 198e6)]
    assert model.rf_bandwidth(gains) == pytest.approx(300e6, rel=1e-6)
    assert model.rf_bandwidth(list(reversed(gains))) == pytest.approx(300e6, rel=1e-6)


def test_flat_gain_has_no_roll_off():
    gains = [(offset, 5e-3) for offset in (-198e6, -100e6, 2e6, 100e6, 198e6)]
    assert model.rf_bandwidth(gains) == model.FLAT_HZ


def test_zero_gain_fails():
    with pytest.raises(spice.DataError):
        model.rf_bandwidth([(-100e6, 5e-3), (2e6, 0.0), (100e6, 5e-3)])


def test_compression_of_a_known_cubic():
    # g1 = 5 mS and g3 = -0.04 A/V^3: I1 = g1 A + 3/4 g3 A^3, so g3 / g1 = -8 per V^2.
    rows = [(amplitude, 5e-3 * amplitude - 0.03 * amplitude ** 3) for amplitude in (0.02, 0.06, 0.1)]
    assert model.compression_ratio(rows) == pytest.approx(-8.0, rel=1e-6)
    assert model.compression_ratio(list(reversed(rows))) == pytest.approx(-8.0, rel=1e-6)


def test_compression_needs_two_amplitudes():
    with pytest.raises(spice.DataError):
        model.compression_ratio([(0.05, 2.5e-4), (0.05, 2.5e-4)])


def test_compression_table_read_and_garbled(tmp_path):
    table = tmp_path / "model_rf_compression.txt"
    table.write_text("compression 0.02 9.65531E-05\ncompression 0.06 0.000284404\n")
    assert model.read_compression(table) == [(0.02, 9.65531e-05), (0.06, 0.000284404)]
    table.write_text("compression 0.02 9.65531E-05\ncompression 0.06\n")
    with pytest.raises(spice.DataError, match="cannot read"):
        model.read_compression(table)
    with pytest.raises(spice.DataError, match="missing"):
        model.read_compression(tmp_path / "absent.txt")


# TIA INPUTS
def two_tone(product):
    # Z_II = 200 kohm, both tones 20 uA at zero phase.
    return {"zii_re": "2e5", "zii_im": "0", "first_re": "2e-5", "first_im": "0", "second_re": "2e-5",
            "second_im": "0", "product_re": str(product.real), "product_im": str(product.imag)}


def test_tia_cubic_of_a_known_product():
    # c3 = -5e6 per A^2: 3/4 x 5e6 x 2e5 x (2e-5)^2 x 2e-5 = 6e-3 V at 2 MHz, in antiphase.
    c3, phase = model.tia_c3(two_tone(complex(-6e-3, 0)))
    assert c3 == pytest.approx(-5e6, rel=1e-6)
    assert abs(phase) == pytest.approx(180, abs=1e-6)


def test_tia_cubic_keeps_the_compressing_sign():
    c3, phase = model.tia_c3(two_tone(complex(0, 6e-3)))
    assert c3 == pytest.approx(-5e6, rel=1e-6)
    assert phase == pytest.approx(90, abs=1e-6)


def test_tia_cubic_missing_figure_fails():
    found = two_tone(complex(-6e-3, 0))
    del found["second_im"]
    with pytest.raises(spice.DataError):
        model.tia_c3(found)


# NOISE
def test_noise_of_a_matched_attenuator():
    # Loss 2 at 290 K: the EMF sees twice the source's 4 k 290 K 50 ohm = 8.0078e-19 V^2/Hz.
    lnta, baseband = model.noise_densities(CASES / "nf_attenuator_290", 290.0)
    assert lnta == pytest.approx(8.0078e-19, rel=1e-4)
    assert baseband == 0


def test_baseband_noise_at_i_d():
    # 3.2454e-15 V^2/Hz at the output over |Z_T|^2 = 4e10 is 8.1135e-26 A^2/Hz.
    lnta, baseband = model.noise_densities(CASES / "nf_baseband_known", 290.0)
    assert lnta == pytest.approx(0, abs=1e-24)
    assert baseband == pytest.approx(8.1135e-26, rel=1e-4)


def test_noise_below_the_source_fails():
    with pytest.raises(spice.DataError, match="below"):
        model.noise_densities(CASES / "nf_attenuator_290", 700.0)


def test_missing_noise_table_fails(tmp_path):
    for path in (CASES / "nf_baseband_known").iterdir():
        shutil.copy(path, tmp_path)
    (tmp_path / "if_noise.txt").unlink()
    with pytest.raises(spice.DataError, match="missing"):
        model.noise_densities(tmp_path, 290.0)


def write_spot_tables(folder, rf_frequency=2.442e9):
    # One point each, as the model's short noise run writes them.
    (folder / "rf_noise.txt").write_text(f" frequency density\n{rf_frequency:.8e} 3.0e-18\n")
    (folder / "if_ac_wanted.txt").write_text(" frequency wanted\n2.0e+06 1.0e10\n")
    (folder / "if_noise.txt").write_text(" frequency density\n2.0e+06 2.0e-14\n")


def test_noise_from_one_point_tables(tmp_path):
    # 3.0e-18 V^2/Hz at the EMF less the source's 8.0078e-19 at 290 K is 2.1992e-18 V^2/Hz, and
    # 2e-14 V^2/Hz over |Z_T|^2 = 1e10 is 2e-24 A^2/Hz.
    write_spot_tables(tmp_path)
    lnta, baseband = model.noise_densities(tmp_path, 290.0)
    assert lnta == pytest.approx(2.1992e-18, rel=1e-4)
    assert baseband == pytest.approx(2e-24, rel=1e-9)


def test_noise_point_off_the_wanted_channel_fails(tmp_path):
    write_spot_tables(tmp_path, rf_frequency=2.44e9)
    with pytest.raises(spice.DataError, match="no point"):
        model.noise_densities(tmp_path, 290.0)


def test_short_noise_run_writes_the_tables_that_are_read():
    lines = model.noise_commands()
    for name in ("rf_noise.txt", "if_ac_wanted.txt", "if_noise.txt"):
        assert any(line.startswith("wrdata " + name) for line in lines)
    assert 'echo "tia_level_v = $level"' in lines
    assert "noise v(sense) vemf lin 1 2.442000e+09 2.442000e+09" in lines


def test_short_noise_deck_keeps_the_circuit_and_drops_the_sweeps(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    template = tmp_path / "noise.sp"
    template.write_text("* noise template\nr1 a 0 50\n.control\nnoise v(a) v1 lin 13 1g 2g\n.endc\n.end\n")
    deck = spice.write_deck(template, tmp_path, ["op"], ["alterparam b0=1"], name="short", own_control=False)
    text = deck.read_text()
    assert "r1 a 0 50" in text and "lin 13" not in text
    assert text.count(".control") == 2 and "\nop\n" in text and "alterparam b0=1" in text


# PARAMETER FILE
def test_parameter_file_lines(tmp_path):
    path = tmp_path / "model.params"
    model.write_parameters(path, {"lnta_gm_s": 4.87e-3, "code": 4})
    assert path.read_text() == "lnta_gm_s 4.870000000e-03\ncode 4\n"


# CORNER
def test_corner_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert spice.corner_kelvin() == pytest.approx(233.15)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(spice.SimulationError):
        spice.corner_kelvin()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(spice.SimulationError):
        spice.corner_kelvin()
