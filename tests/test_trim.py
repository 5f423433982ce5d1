import math
import shutil

import pytest

from hayrick import spice, trim

from cases.make_cases import TRIM_CENTRES_MHZ, TRIM_HALF_BAND_MHZ

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def responses():
    return {code: trim.read_response(CASES / "trim_pole", code) for code in trim.CODES}


def expected_rejection_db(centre_mhz):
    wanted = 1 / (1 + ((2 - centre_mhz) / TRIM_HALF_BAND_MHZ) ** 2)
    image = 1 / (1 + ((2 + centre_mhz) / TRIM_HALF_BAND_MHZ) ** 2)
    return 10 * math.log10(wanted / image)


def test_known_complex_pole():
    result = trim.search(responses())
    assert result.code == 3
    assert result.centre_hz == pytest.approx(TRIM_CENTRES_MHZ[3] * 1e6, rel=0.01)
    assert result.untrimmed_hz == pytest.approx(TRIM_CENTRES_MHZ[4] * 1e6, rel=0.01)
    assert result.rejection_db == pytest.approx(expected_rejection_db(TRIM_CENTRES_MHZ[3]), rel=0.01)


def test_mirrored_pole_peaks_at_the_edge_and_rejects_the_wanted_channel():
    # The load's I/Q coupling with the wrong polarity: the sequences change places.
    swapped = {code: trim.Response(item.frequency, item.image, item.wanted) for code, item in responses().items()}
    result = trim.search(swapped)
    assert result.edges == list(trim.CODES)
    assert result.code == 0
    assert result.centre_hz == pytest.approx(0.2e6, rel=1e-6)
    assert result.rejection_db == pytest.approx(-expected_rejection_db(TRIM_CENTRES_MHZ[0]), rel=0.01)


def test_unequal_codes_in_both_orders():
    found = responses()
    forward = {code: found[code] for code in sorted(found)}
    backward = {code: found[code] for code in sorted(found, reverse=True)}
    assert trim.search(forward).code == trim.search(backward).code == 3


def test_missing_table_fails(tmp_path):
    for path in (CASES / "trim_pole").glob("trim_code*"):
        shutil.copy(path, tmp_path)
    (tmp_path / "trim_code6_image.txt").unlink()
    with pytest.raises(spice.DataError, match="missing"):
        trim.read_response(tmp_path, 6)


def test_garbled_table_fails(tmp_path):
    for path in (CASES / "trim_pole").glob("trim_code*"):
        shutil.copy(path, tmp_path)
    target = tmp_path / "trim_code2_wanted.txt"
    lines = target.read_text().splitlines()
    lines[40] = "1.0e+06 nan? 3"
    target.write_text("\n".join(lines))
    with pytest.raises(spice.DataError, match="cannot read"):
        trim.read_response(tmp_path, 2)


def test_code_commands_set_each_bit():
    assert trim.code_commands(6) == ["alterparam b0=0", "alterparam b1=1", "alterparam b2=1", "reset"]
    assert trim.code_commands(1)[:3] == ["alterparam b0=1", "alterparam b1=0", "alterparam b2=0"]


def test_search_writes_each_codes_transimpedance():
    lines = trim.search_commands()
    for code in trim.CODES:
        for sequence in (trim.WANTED, trim.IMAGE):
            assert any(line.startswith("wrdata") and trim.transimpedance_name(code, sequence) in line for line in lines)
    assert trim.transimpedance_name(5, trim.IMAGE) == "trim_code5_image_zt.txt"


# Z_T FROM THE SEARCH'S TABLES
def write_transimpedance(folder, code, rows, sequence=trim.WANTED):
    lines = [" frequency zt_re zt_im share"] + [" ".join(str(value) for value in row) for row in rows]
    (folder / trim.transimpedance_name(code, sequence)).write_text("\n".join(lines) + "\n")


def test_transimpedance_between_points(tmp_path):
    # |Z_T| is 400 kohm at 1 MHz and 100 kohm at 4 MHz. 2 MHz lies halfway in log frequency, so
    # log-log interpolation gives sqrt(400 x 100) = 200 kohm. The image table is not read.
    write_transimpedance(tmp_path, 4, [(1e6, 2.4e5, 3.2e5, 0.8), (4e6, 6e4, -8e4, 0.8)])
    write_transimpedance(tmp_path, 4, [(1e6, 1e3, 0, 0.8), (4e6, 1e3, 0, 0.8)], trim.IMAGE)
    assert trim.transimpedance_at(tmp_path, 4) == pytest.approx(2e5, rel=1e-9)


def test_transimpedance_on_a_point(tmp_path):
    # 300 + j 400 kohm at 2 MHz is 500 kohm.
    write_transimpedance(tmp_path, 2, [(1e6, 1e5, 0, 0.8), (2e6, 3e5, 4e5, 0.8), (4e6, 1e5, 0, 0.8)])
    assert trim.transimpedance_at(tmp_path, 2) == pytest.approx(5e5, rel=1e-9)


def test_transimpedance_missing_garbled_or_short_table_fails(tmp_path):
    with pytest.raises(spice.DataError, match="missing"):
        trim.transimpedance_at(tmp_path, 4)
    write_transimpedance(tmp_path, 4, [(1e6, 2.4e5, 3.2e5, 0.8), (4e6, "6e4?", -8e4, 0.8)])
    with pytest.raises(spice.DataError, match="cannot read"):
        trim.transimpedance_at(tmp_path, 4)
    write_transimpedance(tmp_path, 4, [(1e6, 2.4e5, 3.2e5), (4e6, 6e4, -8e4)])
    with pytest.raises(spice.DataError, match="columns"):
        trim.transimpedance_at(tmp_path, 4)
    write_transimpedance(tmp_path, 4, [(2.5e6, 2.4e5, 3.2e5, 0.8), (4e6, 6e4, -8e4, 0.8)])
    with pytest.raises(spice.DataError, match="outside"):
        trim.transimpedance_at(tmp_path, 4)
    write_transimpedance(tmp_path, 4, [(4e6, 6e4, -8e4, 0.8), (1e6, 2.4e5, 3.2e5, 0.8)])
    with pytest.raises(spice.DataError, match="rise"):
        trim.transimpedance_at(tmp_path, 4)
    write_transimpedance(tmp_path, 4, [(1e6, 0, 0, 0.8), (4e6, 6e4, -8e4, 0.8)])
    with pytest.raises(spice.DataError, match="not positive"):
        trim.transimpedance_at(tmp_path, 4)


# I/Q AMPLITUDE IMBALANCE
def write_phasors(folder, code, rows, sequence=trim.WANTED, place=trim.FIRST):
    lines = [" frequency vi_re vi_im vq_re vq_im"] + [" ".join(str(value) for value in row) for row in rows]
    (folder / trim.phasor_name(code, sequence, place)).write_text("\n".join(lines) + "\n")


def test_imbalance_reads_the_first_stage(tmp_path):
    # Balanced at the first stage, 6 dB apart at the outputs: the first stage's figure is read.
    write_phasors(tmp_path, 4, [(1e6, 1, 0, 0, 1), (4e6, 1, 0, 0, 1)])
    write_phasors(tmp_path, 4, [(1e6, 2, 0, 0, 1), (4e6, 2, 0, 0, 1)], place=trim.OUTPUT)
    assert trim.imbalance_db(tmp_path, 4) == pytest.approx(0, abs=1e-9)


def test_imbalance_of_a_known_pair(tmp_path):
    # |V_I| = 5 (3 + j4) and |V_Q| = 2.5 at 2 MHz: 20 log10(2) = 6.0206 dB, and -6.0206 dB with
    # I and Q exchanged.
    write_phasors(tmp_path, 4, [(1e6, 1, 0, 1, 0), (2e6, 3, 4, 0, 2.5), (4e6, 1, 0, 1, 0)])
    assert trim.imbalance_db(tmp_path, 4) == pytest.approx(6.0206, abs=1e-4)
    write_phasors(tmp_path, 4, [(1e6, 1, 0, 1, 0), (2e6, 0, 2.5, 3, 4), (4e6, 1, 0, 1, 0)])
    assert trim.imbalance_db(tmp_path, 4) == pytest.approx(-6.0206, abs=1e-4)


def test_imbalance_between_points(tmp_path):
    # |V_I| 4 and 1 at 1 and 4 MHz gives 2 at 2 MHz; |V_Q| is 1 throughout: 6.0206 dB.
    write_phasors(tmp_path, 1, [(1e6, 0, 4, 1, 0), (4e6, 1, 0, 0, -1)])
    assert trim.imbalance_db(tmp_path, 1) == pytest.approx(6.0206, abs=1e-4)


def test_imbalance_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(spice.DataError, match="missing"):
        trim.imbalance_db(tmp_path, 4)
    write_phasors(tmp_path, 4, [(1e6, 1, 0, 1, 0), (4e6, 1, "x", 1, 0)])
    with pytest.raises(spice.DataError, match="cannot read"):
        trim.imbalance_db(tmp_path, 4)
    write_phasors(tmp_path, 4, [(1e6, 1, 0, 1), (4e6, 1, 0, 1)])
    with pytest.raises(spice.DataError, match="columns"):
        trim.imbalance_db(tmp_path, 4)


# WANTED-SEQUENCE LEAK
def test_leak_of_a_known_imbalance(tmp_path):
    # Wanted drive: V_I = 1, V_Q = j, so (V_I - j V_Q) / 2 = 1. Image drive: V_I = 1, V_Q = -0.9 j,
    # so (1 - 0.9) / 2 = 0.05 stays in the wanted sequence: 20 log10(1 / 0.05) = 26.021 dB.
    write_phasors(tmp_path, 2, [(1e6, 1, 0, 0, 1), (4e6, 1, 0, 0, 1)], place=trim.OUTPUT)
    write_phasors(tmp_path, 2, [(1e6, 1, 0, 0, -0.9), (4e6, 1, 0, 0, -0.9)], trim.IMAGE, trim.OUTPUT)
    assert trim.leak_db(tmp_path, 2) == pytest.approx(26.021, abs=1e-3)
    # A balanced image drive (V_Q = -j V_I) leaves nothing, so the leak has no finite figure.
    write_phasors(tmp_path, 2, [(1e6, 1, 0, 0, -1), (4e6, 1, 0, 0, -1)], trim.IMAGE, trim.OUTPUT)
    with pytest.raises(spice.DataError, match="not positive"):
        trim.leak_db(tmp_path, 2)


def test_leak_missing_table_fails(tmp_path):
    write_phasors(tmp_path, 2, [(1e6, 1, 0, 0, 1), (4e6, 1, 0, 0, 1)], place=trim.OUTPUT)
    with pytest.raises(spice.DataError, match="missing"):
        trim.leak_db(tmp_path, 2)


def test_search_writes_both_places():
    lines = trim.search_commands()
    for name in (trim.table_name(3, trim.IMAGE, trim.FIRST), trim.first_transimpedance_name(3, trim.IMAGE),
                 trim.first_phasor_name(3, trim.WANTED), trim.phasor_name(3, trim.WANTED), trim.table_name(3, trim.IMAGE)):
        assert any(line.startswith("wrdata") and line.split()[1] == name for line in lines)
    assert "let vi = v(first_ip) - v(first_in)" in lines and "let vi = v(out_ip) - v(out_in)" in lines


# PASSBAND RIPPLE
def test_ripple_of_a_known_response():
    # Wanted power 1 at 1.5 MHz, 4 at 2 MHz and 2 at 2.5 MHz on a log-spaced sweep that holds all
    # three: 10 log10(4 / 1) = 6.0206 dB. Points outside the band do not count.
    response = trim.Response([1e6, 1.5e6, 2e6, 2.5e6, 3e6], [100, 1, 4, 2, 0.01], [1, 1, 1, 1, 1])
    assert trim.ripple_db(response) == pytest.approx(6.0206, abs=1e-4)


def test_ripple_interpolates_the_band_edges():
    # Power 1 at 1 MHz and 4 at 4 MHz, so 1.5 and 2.5 MHz read 1.5^(log 4 / log 4) = 1.5 and 2.5:
    # 10 log10(2.5 / 1.5) = 2.2185 dB.
    response = trim.Response([1e6, 4e6], [1, 4], [1, 1])
    assert trim.ripple_db(response) == pytest.approx(2.2185, abs=1e-4)


def test_ripple_outside_the_sweep_fails():
    with pytest.raises(spice.DataError, match="outside"):
        trim.ripple_db(trim.Response([1.6e6, 4e6], [1, 4], [1, 1]))
