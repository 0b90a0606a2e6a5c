# ============================================================================
# test_spice.py   Nodesets and fallback checks of the command benches
# ============================================================================

import os

import pytest

from pectherm import spice
from pectherm.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_nodesets_keep_voltages_and_drop_branches():
    lines = spice.nodesets(os.path.join(CASES, "settle.ic"))
    assert lines == [".nodeset v(vdd)=3.3",
                     ".nodeset v(xcore.q1)=0.7377519",
                     ".nodeset v(xcore.q2)=0.6826954",
                     ".nodeset v(gate)=1.0512"]


def test_nodesets_of_garbled_file_fail():
    with pytest.raises(MeasureError):
        spice.nodesets(os.path.join(CASES, "settle_garbled.ic"))


def test_nodesets_of_missing_file_fail():
    with pytest.raises(OSError):
        spice.nodesets(os.path.join(CASES, "no_such_file.ic"))


@pytest.mark.parametrize("note", ["Note: Starting dynamic gmin stepping",
                                  "Note: Starting source stepping",
                                  "Note: Transient op started"])
def test_fallback_operating_point_is_refused(note):
    log = f"Circuit: * pectherm loop gain\n{note}\nptat_ratio 1.0236\n"
    with pytest.raises(MeasureError):
        spice.check_newton(log, "loop_ac")


def test_newton_operating_point_passes():
    spice.check_newton("Circuit: * pectherm loop gain\nptat_ratio 1.0236\n", "loop_ac")


def test_step_limit_retry_cuts_and_never_raises_a_limit():
    text = "  tran 100n 80u 0 50n\ntran 20n 110u 0 20n\ntran 100n 6.5e-04 0 200n\n"
    cut = spice.cut_step_limits(text, 20)
    assert cut == "  tran 100n 80u 0 20n\ntran 20n 110u 0 20n\ntran 100n 6.5e-04 0 20n\n"
    assert spice.cut_step_limits(text, 50) == "  tran 100n 80u 0 50n\ntran 20n 110u 0 20n\ntran 100n 6.5e-04 0 50n\n"
    assert not spice.STEP_LIMIT.search("tran 1u 300u 0 1u\n")
