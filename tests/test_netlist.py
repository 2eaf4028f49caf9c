import pytest

import netlist

TWO = """* two fingers
.subckt pair a b g VSS
X0 a g b VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 b g a VSS sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.5u pre_layout=0
X2 a b VSS cap_cmim l=10u w=10u
Cw0 a VSS 1.5e-16
.ends pair
"""


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_hv" in line]


def test_fingers_joined():
    (device,) = devices(netlist.merge_fingers(TWO))
    params = dict(word.split("=") for word in device if "=" in word)
    assert device[1:6] == ["a", "g", "b", "VSS", "sg13_hv_nmos"]
    assert float(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    # the second finger's source is on a, so its source junction adds to the drain side
    assert float(params["ad"]) == pytest.approx(6e-12)
    assert float(params["as"]) == pytest.approx(5e-12)
    assert float(params["pd"]) == pytest.approx(14e-6)
    assert params["pre_layout"] == "0"


def test_other_lines_kept():
    text = netlist.merge_fingers(TWO)
    assert "X2 a b VSS cap_cmim l=10u w=10u" in text
    assert "Cw0 a VSS 1.5e-16" in text
    assert text.index("X0 ") < text.index(".ends pair")


def test_different_devices_kept_apart():
    text = TWO.replace("X1 b g a VSS", "X1 b h a VSS")
    assert len(devices(netlist.merge_fingers(text))) == 2
    text = TWO.replace("w=2u l=0.5u pre_layout=0\nX2", "w=1u l=0.5u pre_layout=0\nX2")
    assert len(devices(netlist.merge_fingers(text))) == 2


def test_multi_finger_instances_joined():
    text = TWO.replace("w=2u l=0.5u pre_layout=0\nX1", "w=4u l=0.5u ng=2 pre_layout=0\nX1")
    (device,) = devices(netlist.merge_fingers(text))
    assert "ng=3" in device
    assert float(dict(word.split("=") for word in device if "=" in word)["w"]) == pytest.approx(6e-6)


@pytest.mark.parametrize("bad, message", [
    ("L1 a b 1n", "cannot read"),
    ("X9 a g b sg13_hv_nmos w=1u l=1u", "needs d g s b"),
    ("X9 a g b VSS sg13_hv_nmos l=1u", "needs d g s b"),
    ("X9 a g b VSS sg13_hv_nmos w=u1 l=1u", "not a SPICE number"),
])
def test_unreadable_line(bad, message):
    with pytest.raises(ValueError, match=message):
        netlist.merge_fingers(TWO.replace("Cw0 a VSS 1.5e-16", bad))


def test_unfinished_subcircuit():
    with pytest.raises(ValueError, match="ends inside a subcircuit"):
        netlist.merge_fingers(TWO.replace(".ends pair\n", ""))


FLAT = """* flat leaf
.subckt leaf n1 x2 VSS VDDA
Cw0 xcc2_gp VSS 2e-15
Cw1 xcc2_gp xcc2_xcore_g1a 0.5f
Cw2 xcc2_gp n1 1e-15
Cw3 x2 VSS 3e-15
Cw4 n1 VDDA 7e-15
Cw5 xcc3_gp VSS 4e-15
.ends leaf
"""


def test_wire_loads_inside_instances():
    lines = netlist.wire_loads(FLAT, {"xcc2": {"x2": "x2", "n1": "y3"}})
    assert lines == ["cw0 xcc2.gp 0 2e-15", "cw1 xcc2.gp xcc2.xcore.g1a 5e-16", "cw2 xcc2.gp y3 1e-15"]


def test_wire_loads_between_instances():
    lines = netlist.wire_loads("Cw0 xcc3_gp xcc2_d2 1f\nCw1 n1 xcc3_gp 2f\n", {"xcc2": {}, "xcc3": {"n1": "y3"}})
    assert lines == ["cw0 xcc3.gp xcc2.d2 1e-15", "cw1 xcc3.gp y3 2e-15"]


def test_wire_loads_need_a_capacitor():
    with pytest.raises(ValueError, match="no capacitor"):
        netlist.wire_loads(FLAT, {"xcc9": {}})


@pytest.mark.parametrize("line", ["Cw0 xcc2_gp VSS", "Cw0 xcc2_gp VSS 2f 3f", "Cw0 xcc2_gp VSS two", "Cw0 xcc2_gp VSS -1f"])
def test_wire_loads_garbled(line):
    with pytest.raises(ValueError):
        netlist.wire_loads(line + "\n", {"xcc2": {}})


SCHEMATIC = """.subckt inner a b VSS
xm a b VSS VSS sg13_hv_nmos w=1u l=1u $ a comment
.ends inner
.subckt outer a b VSS
xi a b VSS inner
xr a VSS rppd w=1u l=5u
.ends outer
"""


def test_drawn_devices_and_names():
    text = netlist.drawn(SCHEMATIC, ["inner", "outer"])
    assert ".subckt inner_drawn a b VSS" in text
    assert "xm a b VSS VSS sg13_hv_nmos w=1u l=1u pre_layout=0" in text
    assert "xi a b VSS inner_drawn" in text
    assert "xr a VSS rppd w=1u l=5u" in text
    assert ".ends outer_drawn" in text


def test_drawn_needs_every_cell():
    with pytest.raises(ValueError, match="no subcircuit other"):
        netlist.drawn(SCHEMATIC, ["inner", "other"])


def test_drawn_refuses_a_set_flag():
    with pytest.raises(ValueError, match="already set"):
        netlist.drawn(SCHEMATIC.replace("l=1u", "l=1u pre_layout=1"), ["inner"])
