# ============================================================================
# test_modelbench.py   Model error against the transistor sweep
# ============================================================================

import numpy as np
import pytest

from pectherm import modelbench
from pectherm.measure import MeasureError

TEMPS = np.arange(-40.0, 125.1, 5.0)
LINE = 0.5 + 0.005 * (TEMPS - 25.0)


def test_error_is_percent_of_the_transistor_span():
    model = LINE.copy()
    model[10] += 1e-3
    error, where = modelbench.error_pct(TEMPS, model, LINE)
    assert error == pytest.approx(1e-3 / 0.825 * 100.0)
    assert where == TEMPS[10]


def test_error_picks_the_worst_point_of_either_sign_in_either_order():
    model = LINE.copy()
    model[3] -= 2.0e-3
    model[30] += 1.5e-3
    assert modelbench.error_pct(TEMPS, model, LINE) == pytest.approx((2e-3 / 0.825 * 100.0, TEMPS[3]))
    flipped = modelbench.error_pct(TEMPS[::-1], model[::-1], LINE[::-1])
    assert flipped[1] == TEMPS[3]


def test_unequal_or_flat_inputs_fail():
    with pytest.raises(MeasureError):
        modelbench.error_pct(TEMPS, LINE[:-1], LINE)
    with pytest.raises(MeasureError):
        modelbench.error_pct(TEMPS, LINE, np.full_like(LINE, 0.5))
