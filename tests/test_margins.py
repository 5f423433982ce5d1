import pytest

from hayrick import margins, spice

LISTING = """   289 : n.xdut.xbias.xm1.nsg13_lv_nmos iref iref vss vss xdut.xbias.xm1:sg13g2_lv_nmos_psp w= 4e-06
   290 : n.xdut.xlnta.xmp1.nsg13_lv_pmos dp1 pgate sp vdd xdut.xlnta.xmp1:sg13g2_lv_pmos_psp w= 1.6e-04
   291 : n.xdut.xmixer.xm2.nsg13_lv_nmos xdut.xmixer.rfnode xdut.xmixer.g90 xdut.if_qp vss xdut.xmixer.xm2:sg13g2_lv_nmos_psp w= 2e-05
   292 : n.xdut.xbaseband.xload.xms1ip.nsg13_lv_nmos xdut.xbaseband.xload.b1ip trim1 vss vss x w= 4e-06
   293 : r.xdut.xlnta.xrn.r1 sn vss 1000
   294 : n.xdut.xbias.xm10.nsg13_lv_nmos vdrop vgate vsense vss xdut.xbias.xm10:sg13g2_lv_nmos_psp w= 2e-05
   295 : n.xdut.xbias.xm9.nsg13_lv_nmos vgate vgate chan vss xdut.xbias.xm9:sg13g2_lv_nmos_psp w= 3.2e-04
"""


def test_switches_and_other_devices_are_left_out(tmp_path):
    (tmp_path / "listing.txt").write_text(LISTING)
    assert margins.read_devices(tmp_path / "listing.txt") == [
        "n.xdut.xbias.xm1.nsg13_lv_nmos", "n.xdut.xlnta.xmp1.nsg13_lv_pmos", "n.xdut.xbias.xm9.nsg13_lv_nmos"]


def test_worst_in_both_orders(tmp_path):
    names = ["n.a.xm1.nsg13_lv_nmos", "n.b.xm2.nsg13_lv_pmos"]
    for values in ((0.25, -0.03), (-0.03, 0.25)):
        lines = [f"@{name}[vsat] = {value:e}" for name, value in zip(names, values)]
        (tmp_path / "m.txt").write_text("\n".join(lines) + "\n")
        found = margins.read_margins(tmp_path / "m.txt", names)
        assert margins.worst(found) == (names[values.index(-0.03)], -0.03)
        assert margins.label(names[0]) == "a.xm1"


def test_missing_and_garbled_margins_fail(tmp_path):
    names = ["n.a.xm1.nsg13_lv_nmos", "n.b.xm2.nsg13_lv_pmos"]
    (tmp_path / "m.txt").write_text("@n.a.xm1.nsg13_lv_nmos[vsat] = 1.0e-01\n")
    with pytest.raises(spice.DataError, match="no margin"):
        margins.read_margins(tmp_path / "m.txt", names)
    (tmp_path / "m.txt").write_text("@n.a.xm1.nsg13_lv_nmos[vsat] = 1.0e-01\nvsat unknown\n")
    with pytest.raises(spice.DataError, match="cannot read"):
        margins.read_margins(tmp_path / "m.txt", names)
    with pytest.raises(spice.DataError, match="missing"):
        margins.read_devices(tmp_path / "none.txt")


def test_print_commands_cover_every_device():
    names = [f"n.x.xm{index}.nsg13_lv_nmos" for index in range(45)]
    lines = margins.print_commands(names, "m.txt")
    assert lines[0] == "op" and len(lines) == 4
    assert sum(line.count("[vsat]") for line in lines) == 45
