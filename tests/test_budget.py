from pathlib import Path

import pytest

from hayrick import budget, spice

CASES = Path(__file__).parent / "cases"
STAGE_NODES = ("rf_in", "sn", "dn1", "out")


def stage():
    return budget.probe((CASES / "budget_stage.spice").read_text(), "stage", STAGE_NODES, ("rf_in", "sn", "out"))


def test_ideal_current_into_85_ohm():
    # Available power 1 V^2 / (8 x 50 ohm) = 2.5 mW into 85 ohm: I = sqrt(2 x 2.5 mW / 85 ohm) = 7.670 mA.
    assert budget.IDEAL_MS == pytest.approx(7.670, abs=0.0005)


def test_ammeter_at_every_terminal_on_the_nodes():
    text, probes = stage()
    found = [(one.node, one.device, one.pin) for one in probes]
    assert found == [
        ("rf_in", "XCN", "plus"), ("rf_in", "XD1", "pad"), ("rf_in", "XCPAD", "plus"), ("rf_in", "port", "-"),
        ("sn", "XCN", "minus"), ("sn", "XRN", "1"), ("sn", "XMN1", "s"),
        ("dn1", "XMN1", "d"), ("dn1", "XMP2", "s"), ("dn1", "XMP2", "b"),
        ("out", "XMP2", "d"), ("out", "XLOAD", "top"), ("out", "port", "-"),
    ]
    lines = text.splitlines()
    assert lines[0] == ".subckt stage_budget port__rf_in port__out ibias vdd vss"
    assert lines[-1] == ".ends stage_budget"
    assert "vprobe__sn__xmn1__s sn sn__xmn1__s 0" in lines
    assert "vprobe__out__port out port__out 0" in lines
    assert "vprobe__rf_in__port rf_in port__rf_in 0" in lines
    assert "XRN sn__xrn__1 vss vss rppd w=4e-6 l=7.43e-6 m=1 b=0" in lines
    assert "XMN1 dn1__xmn1__d ngate sn__xmn1__s vss sg13_lv_nmos w=90u l=0.13u ng=15 m=1" in lines
    assert "XMP2 out__xmp2__d pcas dn1__xmp2__s dn1__xmp2__b sg13_lv_pmos w=20u l=0.13u ng=6 m=1" in lines
    assert "XLOAD out__xload__top vss load" in lines
    assert "rbias ngate ibias 10k" in lines
    assert sum(line.startswith("vprobe__") for line in lines) == 13


def test_unknown_device_and_missing_node_fail():
    text = (CASES / "budget_stage.spice").read_text()
    with pytest.raises(spice.DataError, match="pin order of mystery"):
        budget.probe(text.replace("XLOAD out vss load", "XLOAD out vss mystery"), "stage", STAGE_NODES)
    with pytest.raises(spice.DataError, match="no node sp"):
        budget.probe(text, "stage", STAGE_NODES, ("rf_in", "sp"))
    with pytest.raises(spice.DataError, match="2 nets where rppd has 3 pins"):
        budget.probe(text.replace("XRN sn vss vss rppd", "XRN sn vss rppd"), "stage", STAGE_NODES)
    with pytest.raises(spice.DataError, match="no subcircuit lnta"):
        budget.probe(text, "lnta")


def test_one_instance_of_the_copy():
    assert budget.instance(CASES / "budget_split.sp", "split_budget") == "xsplit"
    with pytest.raises(spice.DataError, match="0 instances"):
        budget.instance(CASES / "budget_split.sp", "lnta_budget")


def test_known_split_through_ngspice(tmp_path, monkeypatch):
    # At 159.15 MHz 10 pF is -j100 ohm, so rf_in sees 100 || (100 - j100) = 60 - j20 ohm. From 1 V behind
    # 50 ohm: I = 1 / (110 - j20) = 8.8 + j1.6 mA, V = 0.56 - j0.08 V, 5.6 - j0.8 mA in the resistor and
    # 3.2 + j2.4 mA through the capacitor and on out of the port, worked by hand.
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "budget_split.spice"))
    rows = budget.measure(CASES / "budget_split.sp", tmp_path, "split", ("in", "out"), ("in", "out"))
    found = {(row.node, row.device, row.pin): row.current for row in rows}
    expected = {
        ("in", "r1", "1"): 5.6e-3 - 0.8e-3j,
        ("in", "xc1", "plus"): 3.2e-3 + 2.4e-3j,
        ("in", "port", "-"): -8.8e-3 - 1.6e-3j,
        ("out", "xc1", "minus"): -3.2e-3 - 2.4e-3j,
        ("out", "port", "-"): 3.2e-3 + 2.4e-3j,
        ("tia", "vmon", "-"): 3.2e-3 + 2.4e-3j,
    }
    assert set(found) == set(expected)
    for key, value in expected.items():
        assert abs(found[key] - value) < 1e-6 * abs(value), key
    assert max(budget.check_kirchhoff(rows).values()) < 1e-9


# Currents leaving each node in mA, real and in phase, written by hand so that every node sums to zero
HAND = [
    ("rf_in", "XCN", "plus", 5.0), ("rf_in", "XCP", "plus", 5.0), ("rf_in", "port", "-", -10.0),
    ("sn", "XCN", "minus", -5.0), ("sn", "XRN", "1", 1.0), ("sn", "XMN1", "s", 4.0),
    ("sp", "XCP", "minus", -5.0), ("sp", "XRP", "2", 1.5), ("sp", "XMP1", "s", 3.5),
    ("dn1", "XMN1", "d", -3.6), ("dn1", "XMN2", "s", 3.6),
    ("dp1", "XMP1", "d", -2.8), ("dp1", "XMP2", "s", 2.8),
    ("out", "XMN2", "d", -3.5), ("out", "XMP2", "d", -2.7), ("out", "XRO", "1", 0.2), ("out", "port", "-", 6.0),
    ("tia", "vmon", "-", 5.5),
]


def hand_rows():
    return [budget.Row(node, device, pin, complex(value * 1e-3, 0)) for node, device, pin, value in HAND]


def test_paths_of_a_hand_table():
    # 10 mA into sn and sp, 2.5 mA of it into XRN and XRP (25 %), XMN1 keeps 3.6 of 4 mA (10 % lost),
    # XMP1 2.8 of 3.5 mA (20 % lost), 6.0 of the 6.2 mA into out reach the port (96.8 %).
    found = {label.strip(): (current, note) for label, current, note in budget.paths(hand_rows())}
    assert abs(found["into the CG source nodes"][0]) == pytest.approx(10e-3)
    assert found["other devices on sn and sp"][1].startswith("25.0 % of the CG node current")
    assert found["CG XMN1 out of its drain into dn1"][1].startswith("10.0 % lost")
    assert found["CG XMP1 out of its drain into dp1"][1].startswith("20.0 % lost")
    assert abs(found["into out from XMN2, XMP2"][0]) == pytest.approx(6.2e-3)
    assert "96.8 % of the current into out" in found["port"][1]
    assert abs(found["into the TIA (vmon)"][0]) == pytest.approx(5.5e-3)


def test_garbled_table_fails_kirchhoff(tmp_path):
    path = tmp_path / budget.TABLE
    budget.write_table(path, hand_rows(), "tt")
    rows, corner = budget.read_table(path)
    assert corner == "tt" and budget.check_kirchhoff(rows)["out"] < 1e-12

    text = path.read_text()
    path.write_text(text.replace("sp XRP 2 0.0015 ", "sp XRP 2 0.0015001 "))
    with pytest.raises(spice.DataError, match="at sp do not sum to zero"):
        budget.check_kirchhoff(budget.read_table(path)[0])

    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("dn1 XMN2")) + "\n")
    with pytest.raises(spice.DataError, match="cannot be checked at dn1"):
        budget.check_kirchhoff(budget.read_table(path)[0])

    path.write_text(text.replace("out XRO 1 0.0002 0.0", "out XRO 1 0.0002 nan"))
    with pytest.raises(spice.DataError, match="cannot read"):
        budget.read_table(path)


def test_printed_currents_are_read(tmp_path):
    names = ["v.xlnta.vprobe__sn__xrn__1", "vmon"]
    lines = budget.print_commands(names * 6, "c.txt")
    assert lines[0] == "set numdgt=12" and len(lines) == 3
    path = tmp_path / "c.txt"
    path.write_text("i(v.xlnta.vprobe__sn__xrn__1) = 1.000000000000e-03,-2.500000000000e-04\n")
    with pytest.raises(spice.DataError, match="no current for vmon"):
        budget.read_currents(path, names)
    path.write_text(path.read_text() + "i(vmon) = 4.000000000000e-03,1.000000000000e-04\n")
    assert budget.read_currents(path, names) == {names[0]: 1e-3 - 2.5e-4j, "vmon": 4e-3 + 1e-4j}
    path.write_text(path.read_text() + "i(vmon) = 4.0e-03\n")
    with pytest.raises(spice.DataError, match="cannot read"):
        budget.read_currents(path, names)


def test_conversion_from_a_chain_run(tmp_path):
    (tmp_path / "command.log").write_text("code = 4\ncrf_ff = 94.6\nconversion_ms = 0.8781\ngain_db = 51.4\n")
    assert budget.read_conversion(tmp_path) == pytest.approx(0.8781)
    (tmp_path / "command.log").write_text("code = 4\n")
    with pytest.raises(spice.DataError, match="0 conversion_ms"):
        budget.read_conversion(tmp_path)
