# =============================================================================
# test_merge.py
# Finger merging of an extracted netlist
# =============================================================================

import pytest

from aldtick.merge import merge, value

NETLIST = """* cell, extracted
.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=4u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=0.5p pd=2u as=0.76p ps=4.38u w=4u l=4u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=4u ng=2 pre_layout=0
X3 a g b vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=1.36p pd=8.68u as=0.2n ps=1m w=4u l=6.5u pre_layout=0
C0 a vss 1.5f
.ends
""".splitlines()


def devices(lines):
    out = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            out[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return out


def test_fingers_between_the_same_nets_become_one_device():
    merged = devices(merge(NETLIST))
    assert set(merged) == {"X0", "X3"}
    nets, parameters = merged["X0"]
    assert nets == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    assert value(parameters["w"]) == pytest.approx(10e-6)
    assert parameters["ng"] == "4"
    assert parameters["pre_layout"] == "0"


def test_junctions_follow_their_net_when_drain_and_source_swap():
    nets, parameters = devices(merge(NETLIST))["X0"]
    # net a: 0.76p (X0 drain) + 0.76p (X1 source) + 0.76p (X2 drain)
    assert value(parameters["ad"]) == pytest.approx(2.28e-12)
    # net b: 1.36p (X0 source) + 0.5p (X1 drain) + 0.76p (X2 source)
    assert value(parameters["as"]) == pytest.approx(2.62e-12)
    assert value(parameters["pd"]) == pytest.approx(13.14e-6)
    assert value(parameters["ps"]) == pytest.approx(15.06e-6)


def test_another_length_stays_apart():
    _, parameters = devices(merge(NETLIST))["X3"]
    assert parameters["l"] == "2u"
    assert value(parameters["w"]) == pytest.approx(4e-6)


def test_dummies_are_dropped_and_other_lines_kept_in_order():
    merged = merge(NETLIST)
    assert not any(line.startswith("X4") for line in merged)
    assert merged[0] == "* cell, extracted"
    assert merged.index("C0 a vss 1.5f") > merged.index(next(line for line in merged if line.startswith("X3")))
    assert merged[-1] == ".ends"


def test_a_garbled_number_is_an_error():
    with pytest.raises(ValueError):
        merge(["X0 a g b vss sg13_hv_nmos w=4q l=4u"])
