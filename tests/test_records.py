# ============================================================================
# test_records.py   Trim on the model and parts drawn from samples
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from pectherm import model, records, trim
from pectherm.measure import MeasureError

EXAMPLE = Path(__file__).parent / "cases" / "model_params_example.json"


@pytest.fixture
def params():
    return model.load(EXAMPLE)


def test_trim_recovers_a_known_gain_error(params):
    nominal = records.trimmed(params)
    params["rload"] *= 1.05
    heavy = records.trimmed(params)
    assert nominal.gain - heavy.gain == pytest.approx(1024 * (1 - 1 / 1.05), abs=1.0)


def test_trimmed_model_lands_on_the_target_at_the_trim_points(params):
    solution = records.trimmed(params)
    for temp in trim.TRIM_TEMPS:
        volts = records.settled(params, temp, solution.gain, solution.offs)
        assert abs(trim.reported_temp(volts) - temp) < 0.3


def test_error_after_trim_sees_a_bent_line(params):
    solution = records.trimmed(params)
    straight = records.error_after_trim(params, solution, records.grid(5.0))
    params["vbe2"] += 2e-6
    bent = records.error_after_trim(params, records.trimmed(params), records.grid(5.0))
    assert bent > straight + 0.2


def test_parts_keep_each_block_together_and_mix_the_blocks(params):
    sets = []
    for index, scale in enumerate((0.99, 1.0, 1.01, 1.02)):
        varied = dict(params)
        varied["rload"] = params["rload"] * scale
        varied["rp"] = params["rp"] * scale
        varied["beta_cold"] = params["beta_cold"] + index
        varied["a_cold"] = params["a_cold"] + 10 * index
        sets.append(varied)
    parts = records.draw(sets, 4000)
    assert all(part["rp"] / params["rp"] == pytest.approx(part["rload"] / params["rload"]) for part in parts)
    assert all(part["a_cold"] - params["a_cold"] == pytest.approx(10 * (part["beta_cold"] - params["beta_cold"]))
               for part in parts)
    mixed = {(round(part["rload"]), round(part["beta_cold"] - params["beta_cold"])) for part in parts}
    assert len(mixed) == 16
    loads = np.array([part["rload"] for part in parts])
    assert loads.mean() == pytest.approx(params["rload"] * 1.005, rel=1e-3)


def test_too_few_or_garbled_sets_fail(params, tmp_path):
    with pytest.raises(MeasureError):
        records.draw([params, params], 10)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(dict(params, theta="high")))
    with pytest.raises(model.ModelError):
        records.load_sets([garbled])
    with pytest.raises(MeasureError):
        records.load_sets([])


def test_yield_of_identical_good_parts_is_whole(params, tmp_path):
    paths = []
    for index, scale in enumerate((1.0, 1.0001, 0.9999)):
        path = tmp_path / f"set_{index}.json"
        path.write_text(json.dumps(dict(params, rload=params["rload"] * scale)))
        paths.append(path)
    figures = records.trim_yield(paths, count=20)
    assert figures["yield_2c_pct"] == 100.0
    assert figures["trim_refused"] == 0
