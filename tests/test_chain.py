import pytest

from hayrick import chain, spice


def test_gain_from_conversion_and_transimpedance():
    # 0.96 mS per volt into 209 kohm is a voltage gain of 200.6, or 46.05 dB.
    assert chain.gain_db(0.96, 209.0) == pytest.approx(46.05, abs=0.01)


def test_dead_chain_fails():
    with pytest.raises(spice.DataError):
        chain.gain_db(0.0, 209.0)
    with pytest.raises(spice.DataError):
        chain.gain_db(0.96, -1.0)
