import math
import shutil
from pathlib import Path

import pytest

from hayrick import model, rtl, trim

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "model_known.params"

# HAND-WORKED ANSWERS
# Pole at 2 MHz, half bandwidth 1 MHz, zt 100 kohm at every code, g1 = 0.02 S, conversion 0.2251.
# The second-order stage of model_known.params has K = 1 and both poles 1e12 Hz wide, so it passes
# 2 MHz with a gain of 1 - 2e-12 and leaves these figures.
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

# The same first stage followed by a stage of poles at 1 and 3 MHz, both 1 MHz wide, and K = 2.
# At +2 MHz (1 + j)(1 - j) = 2, so |H2|^2 = 1; at -2 MHz |1 - 3j|^2 |1 - 5j|^2 = 10 x 26 = 260,
# so |H2|^2 = 4 / 260 = 1 / 65 and the stage rejects 10 log10(65) = 18.1291 dB.
STAGE = {"stage_pole1_centre_hz": "1e6", "stage_pole1_half_bandwidth_hz": "1e6",
         "stage_pole2_centre_hz": "3e6", "stage_pole2_half_bandwidth_hz": "1e6",
         "stage_gain_re": "2", "stage_gain_im": "0"}
STAGE_REJECTION_DB = 30.4336       # 10 log10(17 x 65) = 10 log10(1105)
# Mirrored stage, poles at -1 and -3 MHz: |H2(+2 MHz)|^2 = 1 / 65 and |H2(-2 MHz)|^2 = 1.
MIRRORED_REJECTION_DB = -5.8246    # 10 log10(17 / 65)
MIRRORED_GAIN_DB = 34.9390         # 53.0681 - 18.1291
# Sweep of code 4 at 1 MHz: first stage 1 / 2 and 1 / 10 as above; stage |1 + 0j|^2 |1 - 2j|^2 = 5
# gives 4 / 5 at +1 MHz and |1 - 2j|^2 |1 - 4j|^2 = 85 gives 4 / 85 at -1 MHz.
STAGE_WANTED_1MHZ_DB = 49.0887     # 53.0681 + 10 log10(0.4)
STAGE_IMAGE_1MHZ_DB = 29.7945      # 53.0681 + 10 log10(0.4 / 85)
STAGE_REJECTION_1MHZ_DB = 19.2942  # 10 log10(85)
FIRST_REJECTION_1MHZ_DB = 6.9897   # 10 log10(5)
# Poles at 2 MHz 0.2 MHz wide and at 2 MHz 1 MHz wide, K = 1: H2(+2 MHz) = 1, and at -2 MHz
# |1 - 20j|^2 |1 - 4j|^2 = 401 x 17 = 6817. Settling for the 1 MHz poles alone would leave about
# exp(-2) of the narrow pole's start in the window.
NARROW_REJECTION_DB = 50.6399      # 10 log10(17 x 6817) = 10 log10(115889)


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


def every_code(values, codes=range(8)):
    """Replacement lines that give each of codes the per-code values."""
    return {f"{name}_{code}": f"{name}_{code} {value}" for name, value in values.items() for code in codes}


def staged(folder, name, values=STAGE, replacements=()):
    """The known parameter set with values as every code's stage."""
    return variant(folder, name, {**every_code(values), **dict(replacements)})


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
    assert figures["first_image_rejection_db"] == pytest.approx(REJECTION_DB, abs=0.001)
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


# SECOND-ORDER STAGE
@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_known_stage_behind_the_known_pole(built, tmp_path, simulator):
    figures = rtl.parse_figures(rtl.run(simulator, staged(tmp_path, "stage.params"), folder=built))
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.001)
    assert figures["image_rejection_db"] == pytest.approx(STAGE_REJECTION_DB, abs=0.001)
    assert figures["first_image_rejection_db"] == pytest.approx(REJECTION_DB, abs=0.001)
    assert figures["nf_db"] == pytest.approx(NF_DB, abs=0.001)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_complex_stage_gain_turns_and_keeps_the_figures(built, tmp_path, simulator):
    # K = 2j has the magnitude of K = 2.
    params = staged(tmp_path, "turned.params", {**STAGE, "stage_gain_re": "0", "stage_gain_im": "2"})
    figures = rtl.parse_figures(rtl.run(simulator, params, folder=built))
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.001)
    assert figures["image_rejection_db"] == pytest.approx(STAGE_REJECTION_DB, abs=0.001)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_mirrored_stage_passes_the_image(built, tmp_path, simulator):
    params = staged(tmp_path, "mirrored.params", {**STAGE, "stage_pole1_centre_hz": "-1e6", "stage_pole2_centre_hz": "-3e6"})
    figures = rtl.parse_figures(rtl.run(simulator, params, folder=built))
    assert figures["gain_db"] == pytest.approx(MIRRORED_GAIN_DB, abs=0.001)
    assert figures["image_rejection_db"] == pytest.approx(MIRRORED_REJECTION_DB, abs=0.001)
    assert figures["first_image_rejection_db"] == pytest.approx(REJECTION_DB, abs=0.001)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_mirrored_first_stage_under_the_stage(built, tmp_path, simulator):
    # The first stage's polarity fault: its rejection changes sign, the stage's 18.1291 dB stays.
    params = staged(tmp_path, "fault.params", replacements=every_code({"load_centre_hz": "-2e6"}))
    figures = rtl.parse_figures(rtl.run(simulator, params, folder=built))
    assert figures["first_image_rejection_db"] == pytest.approx(-REJECTION_DB, abs=0.001)
    assert figures["image_rejection_db"] == pytest.approx(18.1291 - REJECTION_DB, abs=0.001)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
@pytest.mark.parametrize("narrow", [1, 2])
def test_settling_covers_the_narrower_stage_pole(built, tmp_path, simulator, narrow):
    wide = 3 - narrow
    params = staged(tmp_path, "narrow.params", {
        f"stage_pole{narrow}_centre_hz": "2e6", f"stage_pole{narrow}_half_bandwidth_hz": "0.2e6",
        f"stage_pole{wide}_centre_hz": "2e6", f"stage_pole{wide}_half_bandwidth_hz": "1e6",
        "stage_gain_re": "1", "stage_gain_im": "0"})
    figures = rtl.parse_figures(rtl.run(simulator, params, folder=built))
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.001)
    assert figures["image_rejection_db"] == pytest.approx(NARROW_REJECTION_DB, abs=0.001)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_trimmed_code_selects_its_stage(built, tmp_path, simulator):
    # Only code 6 has the stage, at K = 1: the gain falls by 20 log10(2) = 6.0206 dB.
    params = variant(tmp_path, "code6.params", {"code": "code 6", **every_code({**STAGE, "stage_gain_re": "1"}, [6])})
    figures = rtl.parse_figures(rtl.run(simulator, params, folder=built))
    assert figures["code"] == 6
    assert figures["gain_db"] == pytest.approx(GAIN_DB - 6.0206, abs=0.001)
    assert figures["image_rejection_db"] == pytest.approx(STAGE_REJECTION_DB, abs=0.001)
    assert figures["first_image_rejection_db"] == pytest.approx(REJECTION_DB, abs=0.001)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_image_mode_prints_the_image_figures_alone(built, tmp_path, simulator):
    text = rtl.run(simulator, staged(tmp_path, "stage.params"), "image", built)
    figures = rtl.parse_figures(text, rtl.FIGURES["image"])
    assert set(figures) == {"code", "image_rejection_db", "first_image_rejection_db"}
    assert figures["code"] == 4
    assert figures["image_rejection_db"] == pytest.approx(STAGE_REJECTION_DB, abs=0.001)
    assert figures["first_image_rejection_db"] == pytest.approx(REJECTION_DB, abs=0.001)


def test_image_run_from_the_search_tables(built, tmp_path):
    # model_total's tables (make_cases.py) hold the known pole and, at code 4, the known stage;
    # the other codes' stages lie 0.5 MHz higher. Both simulators must agree.
    params = tmp_path / "model.params"
    model.write_parameters(params, model.image_parameters(CASES / "model_total", 4, 290.0))
    figures = rtl.run_both(params, "image", built)
    assert figures["code"] == 4
    assert figures["image_rejection_db"] == pytest.approx(STAGE_REJECTION_DB, abs=0.001)
    assert figures["first_image_rejection_db"] == pytest.approx(REJECTION_DB, abs=0.001)


@pytest.fixture
def short_bench(built, tmp_path, monkeypatch):
    """The short bench on model_total's tables in place of the search's run, which picks code 4."""
    for path in (CASES / "model_total").iterdir():
        shutil.copy(path, tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    result = trim.Result(4, 2e6, 0.0, 2e6, {}, [])
    monkeypatch.setattr(trim, "trimmed", lambda template, folder: (94.9, result, []))
    both = rtl.run_both
    monkeypatch.setattr(rtl, "run_both", lambda params, mode: both(params, mode, built))
    return tmp_path


def test_short_bench_prints_the_image_figures(short_bench, capsys):
    model.main(["total", "benches/trim.sp"])
    text = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    assert set(figures) == {"crf_ff", "code", "image_rejection_db", "first_image_rejection_db"}
    assert figures["code"] == "4"
    assert float(figures["image_rejection_db"]) == pytest.approx(STAGE_REJECTION_DB, abs=0.001)
    assert float(figures["first_image_rejection_db"]) == pytest.approx(REJECTION_DB, abs=0.001)
    assert "placeholders, not measured by this bench, which reads only the image rejection: lnta_gm_s 1," in text
    assert (short_bench / "model.params").is_file()


def test_short_bench_without_a_stage_table_fails(short_bench):
    (short_bench / trim.first_phasor_name(3, trim.IMAGE)).unlink()
    with pytest.raises(SystemExit, match="model: code 3: .*trim_code3_image_first_iq.txt is missing"):
        model.main(["total", "benches/trim.sp"])


def test_simulators_agree(built, cubic):
    figures = rtl.run_both(cubic, "figures", built)
    assert figures["iip3_oob_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)


# RECORDS
# Icarus takes about 30 s for the sweep, so the records run in Verilator alone here.
def test_image_sweep_record(built):
    rows = rtl.parse_rows(rtl.run("verilator", KNOWN, "ir_sweep", built), "ir_sweep")
    point = {(row[0], row[1]): row for row in rows}
    assert point[(4, 2e6)][4] == pytest.approx(REJECTION_DB, abs=0.001)
    assert point[(4, 2e6)][5] == pytest.approx(REJECTION_DB, abs=0.001)
    assert point[(4, 2e6)][2] == pytest.approx(GAIN_DB, abs=0.001)
    assert point[(4, 1e6)][2] == pytest.approx(SWEEP_WANTED_1MHZ_DB, abs=0.001)
    assert point[(4, 1e6)][3] == pytest.approx(SWEEP_IMAGE_1MHZ_DB, abs=0.001)


def test_image_sweep_record_with_the_stage(built, tmp_path):
    # The sweep's 1 ns step leaves up to 0.001 dB at these points.
    rows = rtl.parse_rows(rtl.run("verilator", staged(tmp_path, "stage.params"), "ir_sweep", built), "ir_sweep")
    point = {(row[0], row[1]): row for row in rows}
    assert point[(4, 2e6)][4] == pytest.approx(STAGE_REJECTION_DB, abs=0.002)
    assert point[(4, 2e6)][5] == pytest.approx(REJECTION_DB, abs=0.002)
    assert point[(4, 1e6)][2] == pytest.approx(STAGE_WANTED_1MHZ_DB, abs=0.002)
    assert point[(4, 1e6)][3] == pytest.approx(STAGE_IMAGE_1MHZ_DB, abs=0.002)
    assert point[(4, 1e6)][4] == pytest.approx(STAGE_REJECTION_1MHZ_DB, abs=0.002)
    assert point[(4, 1e6)][5] == pytest.approx(FIRST_REJECTION_1MHZ_DB, abs=0.002)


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
def test_missing_stage_parameter_fails(built, tmp_path, simulator):
    params = variant(tmp_path, "missing.params", drop=("stage_gain_im_7",))
    with pytest.raises(rtl.ModelError, match="stage_gain_im_7 is missing"):
        rtl.run(simulator, params, folder=built)


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
@pytest.mark.parametrize("replacement, message", [
    ({"stage_pole1_half_bandwidth_hz_3": "stage_pole1_half_bandwidth_hz_3 -1e6"}, "code 3 must have positive half bandwidths"),
    ({"stage_pole2_half_bandwidth_hz_5": "stage_pole2_half_bandwidth_hz_5 0"}, "code 5 must have positive half bandwidths"),
    ({"stage_gain_re_2": "stage_gain_re_2 0"}, "code 2 has no gain"),
    ({"stage_pole1_centre_hz_0": "stage_pole1_centre_hz_0 1.0e6e"}, "stage_pole1_centre_hz_0 has no number")])
def test_bad_stage_parameter_fails(built, tmp_path, simulator, replacement, message):
    params = variant(tmp_path, "bad.params", replacement)
    with pytest.raises(rtl.ModelError, match=message):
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


def test_sweep_row_without_the_first_stage_fails():
    with pytest.raises(rtl.ModelError, match="garbled"):
        rtl.parse_rows("4 2000000 53.068 40.764 12.304\n", "ir_sweep")


def test_image_figures_missing_the_first_stage_fail():
    with pytest.raises(rtl.ModelError, match="missing figures: first_image_rejection_db"):
        rtl.parse_figures("code = 4\nimage_rejection_db = 30.4\n", rtl.FIGURES["image"])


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
