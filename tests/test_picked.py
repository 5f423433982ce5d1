import pytest

from hayrick import picked, spice

DECK = """* probes
.meas tran bias_start find v(xdut.xtia_i.cmfb) at=0.99u
.meas tran boost_end avg v(xdut.xtia_i.boost_p) from=250n to=300n
.meas tran lnta_end avg v(xlnta.pfeed) from=5.5u to=6u
"""

EXTRACTED = """.subckt baseband in_ip in_in out_ip out_in vdd vss
X1 xtia_i_cmfb vss cap_cmim l=5.77u w=5.77u
X2 xtia_i_boost_p in_ip vss vss sg13_lv_nmos w=70u l=1u
.ends baseband
"""

SCHEMATIC = """.subckt baseband in_ip in_in out_ip out_in vdd vss
xtia_i in_ip in_in out_ip out_in vdd vss tia
.ends baseband
.subckt tia in_p in_n out_p out_n vdd vss
XCM cmfb vss cap_cmim w=5.77e-6 l=5.77e-6
.ends
"""


def test_probes_follow_the_extracted_nets():
    text = picked.flattened(DECK, EXTRACTED)
    assert "v(xdut.xtia_i_cmfb)" in text
    assert "v(xdut.xtia_i_boost_p)" in text
    assert "v(xlnta.pfeed)" in text


def test_probes_of_a_schematic_keep_their_paths():
    assert picked.flattened(DECK, SCHEMATIC) == DECK


def test_measures_are_read_by_name():
    log = "bias_start          =  3.712938e-01\nboost_end           =  5.587111e-01 from=  2.5e-07 to=  3.0e-07\n" \
          "lnta_end            =  6.060183e-01 from=  5.5e-06 to=  6.0e-06\nStack = 0 bytes.\n"
    assert picked.measured(DECK, log) == {"bias_start": "3.712938e-01", "boost_end": "5.587111e-01",
                                          "lnta_end": "6.060183e-01"}


def test_a_missing_measure_fails():
    log = "bias_start          =  3.712938e-01\nlnta_end            =  6.060183e-01\n"
    with pytest.raises(spice.DataError, match="boost_end"):
        picked.measured(DECK, log)


def test_a_deck_without_measures_fails():
    with pytest.raises(spice.DataError, match="no .meas"):
        picked.measured("* nothing\n.tran 1n 1u\n", "x = 1\n")
