import pytest

from hayrick import compression, spice


def test_source_level_and_emf():
    # -60 dBm into 50 ohm: EMF amplitude sqrt(8 x 50 x 1e-9) = 632.456 uV; 0 dBm is 0.632456 V.
    assert compression.emf_of_dbm(-60) == pytest.approx(632.456e-6, rel=1e-6)
    assert compression.emf_of_dbm(0) == pytest.approx(0.632456, rel=1e-6)
    assert compression.dbm_of_emf(0.2) == pytest.approx(-9.9999, abs=1e-3)


def test_one_db_point_on_a_point_and_between_points():
    # Gain 10 flat, then 8.9125 (-1.000 dB) at input 4: the crossing is 4.
    assert compression.crossing([(1, 10), (2, 10), (4, 8.9125), (8, 5)]) == pytest.approx(4, rel=1e-4)
    # Gain 0 dB at 1 and -2 dB at 100: -1 dB is reached halfway in dB of input, at 10.
    assert compression.crossing([(1, 1.0), (100, 10 ** (-2 / 20))]) == pytest.approx(10, rel=1e-6)


def test_expansion_before_compression_counts_from_the_smallest_input():
    # A gain that rises 0.7 dB first and falls 1 dB below its small-signal value only at 8.
    points = [(1, 1.0), (2, 10 ** (0.7 / 20)), (4, 10 ** (0.0 / 20)), (8, 10 ** (-1 / 20)), (16, 0.5)]
    assert compression.crossing(points) == pytest.approx(8, rel=1e-6)


def test_no_compression_or_bad_curve_fails():
    with pytest.raises(spice.DataError, match="does not fall"):
        compression.crossing([(1, 1.0), (2, 0.95), (4, 0.93)])
    with pytest.raises(spice.DataError, match="rise"):
        compression.crossing([(2, 1.0), (1, 0.5)])
    with pytest.raises(spice.DataError, match="positive"):
        compression.crossing([(1, 1.0), (2, 0.0)])


def test_amplitude_between_inputs():
    # 0.1 V at 1 and 0.4 V at 4: 0.2 V at 2, halfway in log.
    assert compression.amplitude_at([(1, 0.1), (4, 0.4)], 2) == pytest.approx(0.2, rel=1e-9)
    with pytest.raises(spice.DataError, match="outside"):
        compression.amplitude_at([(1, 0.1), (4, 0.4)], 5)
