# ============================================================================
# test_merge.py   Parallel fingers of an extracted netlist
# ============================================================================

import pytest

from pectherm import merge

FINGER = "sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=20u pre_layout=0"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    lines = [".subckt cell A B C VSS\n",
             f"X0 A B C VSS {FINGER}\n",
             f"X1 A B C VSS {FINGER}\n",
             "C0 A VSS 1.5e-15\n",
             f"X2 A B C VSS {FINGER}\n",
             ".ends cell\n"]
    merged = merge.merge_lines(lines)
    found = devices(merged)
    assert len(found) == 1
    params = dict(field.split("=") for field in found[0][6:])
    assert float(params["w"]) == pytest.approx(3e-6)
    assert params["ng"] == "3"
    assert params["l"] == "20u"
    assert float(params["ad"]) == pytest.approx(1.02e-12)
    assert float(params["ps"]) == pytest.approx(8.04e-6)
    assert "C0 A VSS 1.5e-15\n" in merged


def test_swapped_source_and_drain_still_merge():
    lines = [f"X0 A B C VSS {FINGER}\n",
             "X1 C B A VSS sg13_hv_nmos ad=0.2p pd=2u as=0.34p ps=2.68u w=1u l=20u pre_layout=0\n"]
    found = devices(merge.merge_lines(lines))
    assert len(found) == 1
    params = dict(field.split("=") for field in found[0][6:])
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(0.34e-12 * 3 + 0.2e-12)


def test_other_nets_or_sizes_stay_apart():
    lines = [f"X0 A B C VSS {FINGER}\n",
             f"X1 A B D VSS {FINGER}\n",
             f"X2 A B C VSS {FINGER.replace('l=20u', 'l=4u')}\n",
             f"X3 A B C VDD {FINGER.replace('nmos', 'pmos')}\n"]
    assert len(devices(merge.merge_lines(lines))) == 4


def test_unparsed_field_fails():
    with pytest.raises(merge.MergeError):
        merge.merge_lines([f"X0 A B C VSS {FINGER} stray\n"])


def test_device_with_fingers_already_fails():
    with pytest.raises(merge.MergeError):
        merge.merge_lines([f"X0 A B C VSS {FINGER} ng=2\n"])
