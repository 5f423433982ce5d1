import math
from pathlib import Path

import pytest

from hayrick import rtl

KNOWN = Path(__file__).parent / "cases" / "model_known.params"

# HAND-WORKED ANSWERS
# Pole at 2 MHz, half bandwidth 1 MHz, zt 100 kohm at every code, g1 = 0.02 S, conversion 0.2251.
GAIN_DB = 53.0681                  # 20 log10(0.02 * 0.2251 * 1e5) = 20 log10(450.2)
REJECTION_DB = 12.3045             # 10 log10(1 + (4 MHz / 1 MHz)^2) = 10 log10(17)
# The LNTA density equals 4 k 290 K 50 ohm = 8.0078e-19 V^2/Hz, and the baseband density
# 3.246e-23 A^2/Hz over (0.2251 * 0.02)^2 = 2.0268e-5 S^2 is twice it, so F = 1 + 1 + 2.
NF_DB = 6.0206                     # 10 log10(4)
# g3 = -1 A/V^3: A^2 = (4/3) * 0.02 / 1 = 0.026667 V^2, and A^2 / (8 * 50 ohm) = 66.67 uW.
IIP3_DBM = -11.761
# Code 6 at zt 25 kohm is a quarter of the others: 20 log10(0.25) = -12.0412 dB.
CODE_SIX_GAIN_DB = 41.0269
# Sweep of code 4 at 1 MHz: wanted 1 MHz from the centre, 1 / (1 + 1); image 3 MHz, 1 / (1 + 9).
SWEEP_WANTED_1MHZ_DB = 50.0578     # 53.0681 - 3.0103
SWEEP_IMAGE_1MHZ_DB = 43.0681      # 53.0681 - 10


def variant(folder, name, replacements=(), drop=()):
    """The known parameter set with lines replaced or dropped, written to folder."""
    lines = []
    for line in KNOWN.read_text().splitlines():
        key = line.split()[0]
        if key in drop:
            continue
        lines.append(dict(replacements).get(key, line))
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    rtl.build_all(folder)
    return folder


@pytest.fixture(scope="module")
def cubic(tmp_path_factory):
    return variant(tmp_path_factory.mktemp("params"), "cubic.params", {"lnta_g3": "lnta_g3 -1"})


# FIGURES IN EACH SIMULATOR
@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_known_pole(built, simulator):
    figures = rtl.parse_figures(rtl.run(simulator, KNOWN, folder=built))
    assert figures["code"] == 4
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.001)
    assert figures["image_rejection_db"] == pytest.approx(REJECTION_DB, abs=0.001)
    assert figures["nf_db"] == pytest.approx(NF_DB, abs=0.001)
    assert figures["iip3_tone_dbm"] == -40
    assert figures["iip3_oob_dbm"] == math.inf


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_memoryless_cubic(built, cubic, simulator):
    figures = rtl.parse_figures(rtl.run(simulator, cubic, folder=built))
    assert figures["iip3_oob_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.001)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_trimmed_code_selects_its_load(built, tmp_path, simulator):
    params = variant(tmp_path, "code6.params", {"code": "code 6", "load_zt_ohm_6": "load_zt_ohm_6 2.5e4"})
    figures = rtl.parse_figures(rtl.run(simulator, params, folder=built))
    assert figures["code"] == 6
    assert figures["gain_db"] == pytest.approx(CODE_SIX_GAIN_DB, abs=0.001)
    assert figures["image_rejection_db"] == pytest.approx(REJECTION_DB, abs=0.001)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_mirrored_pole_passes_the_image(built, tmp_path, simulator):
    # The I/Q coupling of the wrong polarity: every centre at -2 MHz.
    params = variant(tmp_path, "mirrored.params", {f"load_centre_hz_{code}": f"load_centre_hz_{code} -2e6" for code in range(8)})
    figures = rtl.parse_figures(rtl.run(simulator, params, folder=built))
    assert figures["image_rejection_db"] == pytest.approx(-REJECTION_DB, abs=0.001)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_ring_share_scales_the_gain_and_not_the_noise(built, tmp_path, simulator):
    params = variant(tmp_path, "share.params", {"mixer_if_share": "mixer_if_share 0.5"})
    figures = rtl.parse_figures(rtl.run(simulator, params, folder=built))
    assert figures["gain_db"] == pytest.approx(GAIN_DB - 6.0206, abs=0.001)
    assert figures["nf_db"] == pytest.approx(NF_DB, abs=0.001)


def test_simulators_agree(built, cubic):
    figures = rtl.run_both(cubic, "figures", built)
    assert figures["iip3_oob_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)


# RECORDS
# Icarus takes about 30 s for the sweep, so the records run in Verilator alone here.
def test_image_sweep_record(built):
    rows = rtl.parse_rows(rtl.run("verilator", KNOWN, "ir_sweep", built), "ir_sweep")
    point = {(row[0], row[1]): row for row in rows}
    assert point[(4, 2e6)][4] == pytest.approx(REJECTION_DB, abs=0.001)
    assert point[(4, 2e6)][2] == pytest.approx(GAIN_DB, abs=0.001)
    assert point[(4, 1e6)][2] == pytest.approx(SWEEP_WANTED_1MHZ_DB, abs=0.001)
    assert point[(4, 1e6)][3] == pytest.approx(SWEEP_IMAGE_1MHZ_DB, abs=0.001)


def test_two_tone_record(built, cubic):
    rows = rtl.parse_rows(rtl.run("verilator", cubic, "two_tone", built), "two_tone")
    assert [row[0] for row in rows] == [-60 + 5 * step for step in range(11)]
    for p_in, fundamental, product, iip3 in rows:
        assert fundamental == pytest.approx(p_in + GAIN_DB, abs=0.001)
        assert iip3 == pytest.approx(IIP3_DBM, abs=0.2)


def test_linear_model_has_no_two_tone_points(built):
    assert rtl.parse_rows(rtl.run("verilator", KNOWN, "two_tone", built), "two_tone") == []


# BAD PARAMETER FILES
@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_missing_parameter_fails(built, tmp_path, simulator):
    params = variant(tmp_path, "missing.params", drop=("load_half_bandwidth_hz_5",))
    with pytest.raises(rtl.ModelError, match="load_half_bandwidth_hz_5 is missing"):
        rtl.run(simulator, params, folder=built)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
@pytest.mark.parametrize("value", ["0.02x", "2e", "e3", "nan", "--1"])
def test_garbled_value_fails(built, tmp_path, simulator, value):
    params = variant(tmp_path, "garbled.params", {"lnta_gm_s": f"lnta_gm_s {value}"})
    with pytest.raises(rtl.ModelError, match="lnta_gm_s has no number"):
        rtl.run(simulator, params, folder=built)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_unknown_name_fails(built, tmp_path, simulator):
    params = variant(tmp_path, "unknown.params", {"tia_c3": "tia_c_3 0"})
    with pytest.raises(rtl.ModelError, match="unknown parameter tia_c_3"):
        rtl.run(simulator, params, folder=built)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_code_out_of_range_fails(built, tmp_path, simulator):
    params = variant(tmp_path, "code.params", {"code": "code 8"})
    with pytest.raises(rtl.ModelError, match="not 0 to 7"):
        rtl.run(simulator, params, folder=built)


# OUTPUT PARSING
def test_garbled_figure_line_fails():
    with pytest.raises(rtl.ModelError, match="garbled"):
        rtl.parse_figures("gain_db = 53.1dB\n", expected=("gain_db",))


def test_missing_figure_fails():
    with pytest.raises(rtl.ModelError, match="missing figures: nf_db"):
        rtl.parse_figures("# nothing\ngain_db = 53.1\n", expected=("gain_db", "nf_db"))


def test_short_record_fails():
    with pytest.raises(rtl.ModelError, match="1 rows"):
        rtl.parse_rows("-40.0 13.0 -43.4 -11.76\n", "two_tone")


def test_disagreement_fails():
    with pytest.raises(rtl.ModelError, match="gain_db"):
        rtl.compare({"icarus": {"gain_db": 53.0681}, "verilator": {"gain_db": 53.0682}})
    rtl.compare({"icarus": {"gain_db": 53.06810}, "verilator": {"gain_db": 53.068100001}})


def test_record_without_parameters_is_written_down_and_fails(tmp_path):
    from hayrick import records
    with pytest.raises(SystemExit, match="records not made"):
        records.main([str(tmp_path / "runs"), str(tmp_path / "records")])
    text = (tmp_path / "records" / "tt_ir_sweep.txt").read_text()
    assert text.startswith("# Generated by hayrick/records.py")
    assert "# not made:" in text
