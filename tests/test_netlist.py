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
