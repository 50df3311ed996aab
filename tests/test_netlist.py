# ---------------------------------------------------------------------------
# test_netlist.py  device lookup by net and show tables
# ---------------------------------------------------------------------------

import pytest

from bugle_tick import MeasurementError
from bugle_tick import netlist

SCHEMATIC = """
.subckt amp VDD OUT IN TAIL
XMa mid IN TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.35 W=10 nf=1
XMb OUT IN TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.35 W=10
+ nf=1
.ends
.subckt core VDD VSS IN ITAIL
xamp VDD out IN ITAIL amp
XMtc out vtc VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=16
.ends
"""

# the same core drawn and extracted, with one channel listed source first
EXTRACTED = """
.subckt core VDD VSS IN ITAIL
X7 xamp_mid IN ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=10 l=0.35
X12 out IN ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=10 l=0.35
X3 VSS vtc out VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2
X9 ITAIL tie ITAIL ITAIL sky130_fd_pr__pfet_01v8 w=10 l=0.35
.ends
"""

SHOW = """
headroom_code = 127
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xcore.x3.msky130_fd m.xcore.x7.msky130_fd
      model xcore.x3:nlowvt_mo xcore.x7:pshort_mod
        vds                -0.03               -0.25
      vdsat                 0.10                0.05
        vgs                 0.08                -0.9
        vth                 0.50                -1.0

headroom_code = 0
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xcore.x3.msky130_fd
        vds                 0.02
      vdsat                 0.10
        vgs                 0.60
        vth                 0.50
"""


def test_schematic_devices_by_net():
    found = netlist.devices(SCHEMATIC, "core", "xcore")
    assert len(found) == 3
    pair = netlist.find(found, "sky130_fd_pr__pfet_01v8", source="itail")
    assert [device.path for device in pair] == ["xcore.xamp.xma", "xcore.xamp.xmb"]
    assert pair[0].nets == ("xcore.xamp.mid", "in", "itail", "itail")
    assert pair[1].nets[0] == "xcore.out"
    tc = netlist.find(found, "sky130_fd_pr__nfet_01v8_lvt", gate="xcore.vtc", source="vss")
    assert tc[0].spice_name == "m.xcore.xmtc.msky130_fd_pr__nfet_01v8_lvt"


def test_extracted_source_at_either_end():
    found = netlist.devices(EXTRACTED, "core", "xcore")
    tc = netlist.find(found, "sky130_fd_pr__nfet_01v8_lvt", gate="xcore.vtc", source="vss")
    assert [device.path for device in tc] == ["xcore.x3"]
    pair = netlist.find(found, "sky130_fd_pr__pfet_01v8", source="itail")
    assert [device.path for device in pair] == ["xcore.x7", "xcore.x12"]
    with pytest.raises(MeasurementError):
        netlist.find(found, "sky130_fd_pr__pfet_01v8", source="itc")


def test_show_tables_and_turned_source():
    tables = netlist.read_show(SHOW, "headroom_code")
    assert set(tables) == {"127", "0"}
    found = netlist.devices(EXTRACTED, "core", "xcore")
    tc = netlist.find(found, "sky130_fd_pr__nfet_01v8_lvt", gate="xcore.vtc", source="vss")[0]

    # listed drain is the real source: vgs 0.08 from the listed source is 0.11 from VSS
    point = netlist.operating_point(tables["127"], tc, source="vss")
    assert point["vds"] == pytest.approx(0.03)
    assert point["vgs"] == pytest.approx(0.11)
    assert point["vgs"] - point["vth"] - 2 * point["vds"] == pytest.approx(-0.45)
    assert netlist.operating_point(tables["0"], tc)["vds"] == pytest.approx(0.02)


@pytest.mark.parametrize("text, message", [
    (".subckt core A\nX1 a b c d sky130_fd_pr__pfet_01v8\n", "no .ends"),
    ("+ w=1\n.subckt core A\n.ends\n", "continuation"),
    (".subckt other A\n.ends\n", "no .subckt core"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        netlist.devices(text, "core", "xcore")


def test_garbled_or_missing_show_fails():
    found = netlist.devices(EXTRACTED, "core", "xcore")
    garbled = SHOW.replace("-0.25", "n/a")
    with pytest.raises(MeasurementError):
        netlist.read_show(garbled, "headroom_code")
    twice = SHOW.replace("m.xcore.x7.msky130_fd", "m.xcore.x3.msky130_fd")
    with pytest.raises(MeasurementError):
        netlist.read_show(twice, "headroom_code")
    tables = netlist.read_show(SHOW, "headroom_code")
    pair = netlist.find(found, "sky130_fd_pr__pfet_01v8", source="itail")
    with pytest.raises(MeasurementError):
        netlist.operating_point(tables["0"], pair[0])
