import pytest

from hayrick import fingers, spice

LINES = [
    ".subckt baseband a b vdd vss",
    "X0 out g in vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u pre_layout=0",
    "X1 in g out vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0",
    "X2 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=8u l=2u pre_layout=0",
    "X3 out h in vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0",
    "Cw0 out vss 2.07e-17",
    ".ends baseband",
]


def test_parallel_fingers_in_either_orientation_merge():
    merged = fingers.merge(LINES)
    devices = [line for line in merged if "sg13_lv" in line]
    assert len(devices) == 2
    first = dict(item.split("=") for item in devices[0].split()[6:])
    assert devices[0].split()[:6] == ["X0", "out", "g", "in", "vss", "sg13_lv_nmos"]
    assert fingers.number(first["w"]) == pytest.approx(10e-6)
    assert first["ng"] == "2"
    # X1 is flipped, so its source side (0.95p) adds to X0's drain side (0.95p).
    assert fingers.number(first["ad"]) == pytest.approx(1.9e-12)
    assert fingers.number(first["as"]) == pytest.approx(2.65e-12)


def test_shorted_dummy_goes_and_other_lines_stay():
    merged = fingers.merge(LINES)
    assert not any(line.startswith("X2 ") for line in merged)
    assert "Cw0 out vss 2.07e-17" in merged and merged[0] == LINES[0] and merged[-1] == LINES[-1]


def test_garbled_size_fails():
    with pytest.raises(spice.DataError):
        fingers.merge(["X0 a g b vss sg13_lv_nmos ad=1p w=5x l=1u"])
    with pytest.raises(spice.DataError, match="no w or l"):
        fingers.merge(["X0 a g b vss sg13_lv_nmos ad=1p l=1u"])
