import pytest

from hayrick import contributors, spice


def dump(tmp_path, name, lines, hertz=2.442e9):
    path = tmp_path / name
    path.write_text("\n".join([f"frequency = {hertz:.6e}", "onoise_spectrum = 1e-9", *lines]) + "\n")
    return contributors.read_items(path, 2.442e9)


def test_parts_are_not_counted_twice(tmp_path):
    items = dump(tmp_path, "a.txt", [
        "onoise_n.xlnta.xmn1.nsg13_lv_nmos = 3e-9",
        "onoise_n.xlnta.xmn1.nsg13_lv_nmos_idid = 2.9e-9",
        "onoise_n.xlnta.xmn1.nsg13_lv_nmos_flicker = 1e-10",
        "onoise_n.xlnta.xrn.nr1 = 1e-9",
        "onoise_n.xlnta.xrn.nr1_body thermal noise = 0.9e-9",
    ])
    totals = contributors.by_instance(items)
    assert totals["xlnta.xmn1"] == pytest.approx(9e-18)
    assert totals["xlnta.xrn"] == pytest.approx(1e-18)


def test_shares_against_the_source_at_290_k(tmp_path):
    # The source makes 2e-9 V/sqrt(Hz) at 358 K, so its 290 K reference is 4e-18 x 290/358 V^2/Hz.
    # A device of 1e-9 V/sqrt(Hz) then adds 1e-18 / 3.240e-18 = 0.3086 to F.
    fundamental = dump(tmp_path, "f.txt", ["onoise_rsrc = 2e-9", "onoise_n.xlnta.xmp1.nsg13_lv_pmos = 1e-9"])
    third = dump(tmp_path, "t.txt", ["onoise_rsrc = 0", "onoise_n.xlnta.xmp1.nsg13_lv_pmos = 3e-9"])
    wanted, folded = contributors.rf_shares(fundamental, third, 358.0)
    assert wanted["xlnta.xmp1"] == pytest.approx(0.3086, rel=0.002)
    assert folded["xlnta.xmp1"] == pytest.approx(0.3086, rel=0.002)


def test_larger_first_in_both_orders(tmp_path):
    for order in (["a = 1e-9", "b = 2e-9"], ["b = 2e-9", "a = 1e-9"]):
        lines = [f"onoise_n.{line.split()[0]}.x.nr1 = {line.split()[2]}" for line in order]
        shares = contributors.fractions(dump(tmp_path, "o.txt", lines))
        assert shares["a.x"] == pytest.approx(0.2) and shares["b.x"] == pytest.approx(0.8)
        assert contributors.table("t", shares, "share of output", 2).splitlines()[2].startswith("| b.x |")


def test_missing_and_garbled_dumps_fail(tmp_path):
    with pytest.raises(spice.DataError, match="missing"):
        contributors.read_items(tmp_path / "none.txt", 2.442e9)
    with pytest.raises(spice.DataError, match="not one point"):
        dump(tmp_path, "w.txt", ["onoise_rsrc = 2e-9"], hertz=1.7077e10)
    with pytest.raises(spice.DataError, match="cannot read"):
        dump(tmp_path, "g.txt", ["onoise_rsrc = 2e-9", "onoise_n.x.m1.nsg13 = oops"])
    with pytest.raises(spice.DataError, match="no noise"):
        contributors.rf_shares(dump(tmp_path, "z.txt", ["onoise_rsrc = 0"]), {}, 300.0)


def test_groups_sum_the_halves():
    shares = {"xif.xtia_i.xm4p": 0.1, "xif.xtia_q.xm4n": 0.2, "xif_ring.xring1": 0.3, "xif_ring.xring3": 0.1,
              "xif.xload.xmia1": 0.05, "xif.xload.xrd": 0.05, "xif.xtia_i.xm5p": 0.2}
    groups = contributors.grouped(shares)
    assert groups == pytest.approx({"xif.xtia_*.xm4*": 0.3, "xif_ring.xring*": 0.4, "xif.xload": 0.1, "xif.xtia_*.xm5*": 0.2})
