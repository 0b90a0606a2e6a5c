# ============================================================================
# test_channel.py   Tests of the channel state checks
# ============================================================================

import math

import pytest

from pectherm import channel
from pectherm.measure import MeasureError

THERMAL_27 = 8.617333e-5 * 300.15 * math.log(8)


def cold_state(**changes):
    values = {"out": 0.51, "sel": 3.3, "gain": 3.29, "sense": 0.05, "q1": 0.70, "q2": 0.70 - 1.02 * THERMAL_27}
    values.update(changes)
    return values


def test_decided_cold_and_hot_states_pass():
    assert channel.judge(cold_state(), 27.0, 3.3) == []
    assert channel.judge(cold_state(sel=1e-7, gain=1e-4, sense=3.2), 27.0, 3.3) == []


def test_undecided_comparator_is_refused():
    reasons = channel.judge(cold_state(sel=0.17, gain=0.14, sense=0.96), 27.0, 3.3)
    assert any("undecided" in reason for reason in reasons)


def test_state_with_mixed_comparator_nodes_is_refused():
    assert channel.judge(cold_state(gain=0.78), 27.0, 3.3)


def test_dead_core_is_refused():
    reasons = channel.judge(cold_state(q2=-0.2), 27.0, 3.3)
    assert any("delta-VBE" in reason for reason in reasons)


def test_output_outside_the_supply_is_refused():
    assert channel.judge(cold_state(out=-17315.8), 27.0, 3.3)


def test_missing_or_garbled_readings_are_refused():
    values = cold_state()
    del values["gain"]
    assert channel.judge(values, 27.0, 3.3) == ["no reading of gain"]
    assert channel.judge(cold_state(out=float("nan")), 27.0, 3.3)


def test_readings_are_parsed_by_label():
    log = "reading point out 0.5\nreading settled out 0.7\nreading point sel 3.3\n"
    assert channel.readings(log, "point") == {"out": 0.5, "sel": 3.3}


def test_unreadable_reading_raises():
    with pytest.raises(MeasureError):
        channel.readings("reading point out 0.5e\n", "point")


def test_setting_pins_hold_both_codes():
    assert channel.Setting(3.3, 129, -3).pins() == [1, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 1, 1]


def test_anchored_nodesets_give_each_node_a_resistor(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(".ic v(xdut.xcore.n1) = 0.5\n.ic v(vdd#branch) = 1e-5\n.ic v(out) = 0.7\n")
    assert channel.anchored(str(path)) == ["Rnodeset0 xdut.xcore.n1 0 1e15", "Rnodeset1 out 0 1e15",
                                           ".nodeset v(xdut.xcore.n1)=0.5", ".nodeset v(out)=0.7"]
