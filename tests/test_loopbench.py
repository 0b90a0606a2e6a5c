# ============================================================================
# test_loopbench.py   Tests of the loop gain and operating point checks
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from pectherm import loopbench
from pectherm.measure import MeasureError, phase_margin

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(0, 9, 2000)


def two_pole(freq, second_pole, dc_gain=1e4, first_pole=100.0):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def injections(freq, loop, source_ohm, load_ohm, load_farad):
    """What ngspice reads in both runs on a driver of output resistance source_ohm into an RC load.

    The driver sees the gate voltage and its open gain is chosen so that the
    loaded loop gain is loop.
    """
    s = 2j * np.pi * freq
    zs = source_ohm * np.ones_like(s)
    zl = load_ohm / (1 + s * load_ohm * load_farad)
    gain = loop * (zs + zl) / zl

    # series run: v(ota_out) - v(gate) = 1
    gate_v = -1 / (1 + gain + zs / zl)
    out_v = 1 + gate_v

    # shunt run: 1 A into gate, Vbreak at 0
    node_v = 1 / (1 / zl + (1 + gain) / zs)
    break_i = -(1 + gain) * node_v / zs
    return out_v, gate_v, break_i


def margin_of(loop):
    return phase_margin(FREQ, 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop)))[0]


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("second_pole, expected", [(1e6, 51.83), (3e5, 30.56), (1e12, 90.0)])
def test_both_injections_give_the_loaded_loop(second_pole, expected):
    loop = two_pole(FREQ, second_pole)
    tv, ti = loopbench.injection_ratios(*injections(FREQ, loop, 200e3, 1e6, 2e-12))
    assert margin_of(loopbench.middlebrook(tv, ti)) == pytest.approx(expected, abs=0.3)
    assert np.allclose(loopbench.middlebrook(tv, ti), loop, rtol=1e-9)


def test_either_injection_alone_misses_the_loop():
    loop = two_pole(FREQ, 1e6)
    tv, ti = loopbench.injection_ratios(*injections(FREQ, loop, 200e3, 1e6, 2e-12))
    assert abs(margin_of(tv) - 51.83) > 5
    assert not np.allclose(ti, loop, rtol=0.1)


def test_series_injection_is_exact_on_a_stiff_driver():
    loop = two_pole(FREQ, 1e6)
    tv, ti = loopbench.injection_ratios(*injections(FREQ, loop, 1e-9, 1e6, 2e-12))
    assert np.allclose(tv, loop, rtol=1e-6)
    assert np.allclose(loopbench.middlebrook(tv, ti), loop, rtol=1e-6)


def write_runs(folder, out_v, gate_v, break_i, freq=FREQ):
    series, shunt = folder / "series.dat", folder / "shunt.dat"
    rows = np.column_stack([freq, out_v.real, out_v.imag, gate_v.real, gate_v.imag])
    np.savetxt(series, rows, header="frequency out_re out_im gate_re gate_im", comments="")
    rows = np.column_stack([freq, break_i.real, break_i.imag])
    np.savetxt(shunt, rows, header="frequency break_re break_im", comments="")
    return series, shunt


def test_margin_from_the_two_run_files(tmp_path):
    loop = two_pole(FREQ, 1e6)
    margin, unity, dc_gain = loopbench.loop_margin(*write_runs(tmp_path, *injections(FREQ, loop, 200e3, 1e6, 2e-12)))
    assert margin == pytest.approx(51.83, abs=0.3)
    assert unity == pytest.approx(786e3, rel=0.01)
    assert dc_gain == pytest.approx(80.0, abs=0.01)


def test_runs_at_different_frequencies_fail(tmp_path):
    measured = injections(FREQ, two_pole(FREQ, 1e6), 200e3, 1e6, 2e-12)
    (tmp_path / "shifted").mkdir()
    series, _ = write_runs(tmp_path, *measured)
    _, shunt = write_runs(tmp_path / "shifted", *measured, freq=FREQ * 1.01)
    with pytest.raises(MeasureError):
        loopbench.loop_margin(series, shunt)


def test_shunt_run_without_its_current_fails(tmp_path):
    series, shunt = write_runs(tmp_path, *injections(FREQ, two_pole(FREQ, 1e6), 200e3, 1e6, 2e-12))
    rows = np.column_stack([FREQ, np.ones_like(FREQ)])
    np.savetxt(shunt, rows, header="frequency break_re", comments="")
    with pytest.raises(MeasureError):
        loopbench.loop_margin(series, shunt)


# ----------------------------------------------------------------------------
# Operating point against the transient
# ----------------------------------------------------------------------------

def nodes(name):
    return loopbench.read_nodes(CASES / name)


def test_worst_node_of_the_point():
    deviation, worst = loopbench.max_deviation(nodes("loop_point.ic"), nodes("loop_settled.ic"))
    assert worst == "xout.ns1"
    assert deviation == pytest.approx(0.62e-3, abs=1e-9)


def test_worst_node_in_both_orders():
    point, settled = nodes("loop_point.ic"), nodes("loop_settled.ic")
    assert loopbench.max_deviation(settled, point) == loopbench.max_deviation(point, settled)
    reordered = dict(reversed(list(point.items())))
    assert loopbench.max_deviation(reordered, settled)[1] == "xout.ns1"

    # the lower node now deviates most
    point["xstage.pd"] = settled["xstage.pd"] - 0.9e-3
    deviation, worst = loopbench.max_deviation(point, settled)
    assert worst == "xstage.pd"
    assert deviation == pytest.approx(0.9e-3, abs=1e-9)


def test_comparator_is_not_compared():
    point, settled = nodes("loop_point.ic"), nodes("loop_settled.ic")
    assert abs(point["xlin.xcompare.lower"] - settled["xlin.xcompare.lower"]) > 0.05
    assert not loopbench.compared("xlin.xcompare.lower")
    assert loopbench.compared("xout.source") and loopbench.compared("xout.sink")
    assert loopbench.compared("gate") and loopbench.compared("isel") and loopbench.compared("xota.mirror")


def test_point_within_1_mv_passes():
    deviation, worst = loopbench.compare_point(CASES / "loop_point.ic", CASES / "loop_settled.ic")
    assert (worst, round(deviation * 1e3, 6)) == ("xout.ns1", 0.62)


def test_node_over_1_mv_fails(tmp_path):
    text = (CASES / "loop_point.ic").read_text().replace("v(gate) = 0.868787", "v(gate) = 0.870087")
    (tmp_path / "point.ic").write_text(text)
    with pytest.raises(MeasureError, match="gate 1.300 mV"):
        loopbench.compare_point(tmp_path / "point.ic", CASES / "loop_settled.ic")


@pytest.mark.parametrize("missing_from", ["point", "settled"])
def test_missing_node_fails(tmp_path, missing_from):
    files = {"point": CASES / "loop_point.ic", "settled": CASES / "loop_settled.ic"}
    text = files[missing_from].read_text()
    (tmp_path / "cut.ic").write_text("".join(line for line in text.splitlines(True) if "xota.mirror" not in line))
    files[missing_from] = tmp_path / "cut.ic"
    with pytest.raises(MeasureError, match="xota.mirror"):
        loopbench.compare_point(files["point"], files["settled"])


def test_block_without_nodes_fails(tmp_path):
    for name in ("loop_point.ic", "loop_settled.ic"):
        text = (CASES / name).read_text()
        (tmp_path / name).write_text("".join(line for line in text.splitlines(True) if "xota." not in line))
    with pytest.raises(MeasureError, match="xota"):
        loopbench.compare_point(tmp_path / "loop_point.ic", tmp_path / "loop_settled.ic")


def test_garbled_point_fails():
    with pytest.raises(MeasureError):
        loopbench.compare_point(CASES / "loop_point_garbled.ic", CASES / "loop_settled.ic")
    with pytest.raises(MeasureError):
        loopbench.read_nodes(CASES / "settle_garbled.ic")


@pytest.mark.parametrize("value", ["nan", "0.8x", ""])
def test_unreadable_value_fails(tmp_path, value):
    text = (CASES / "loop_point.ic").read_text().replace("v(xcore.q1) = 0.507531", f"v(xcore.q1) = {value}")
    (tmp_path / "point.ic").write_text(text)
    with pytest.raises(MeasureError):
        loopbench.read_nodes(tmp_path / "point.ic")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        loopbench.compare_point(tmp_path / "absent.ic", CASES / "loop_settled.ic")


def test_ptat_ratio_of_the_point():
    thermal = 8.617333e-5 * 300.15 * math.log(8)
    point = {"xcore.q1": 0.70, "xcore.q2": 0.70 - 1.02 * thermal}
    assert loopbench.ptat_ratio(point, 27.0) == pytest.approx(1.02, abs=1e-6)
    assert loopbench.ptat_ratio(point, 125.0) == pytest.approx(1.02 * 300.15 / 398.15, abs=1e-6)
    with pytest.raises(MeasureError):
        loopbench.ptat_ratio({"xcore.q1": 0.70}, 27.0)


def test_same_point_before_and_after_the_ac_runs():
    point = nodes("loop_point.ic")
    loopbench.same_point(point, dict(point))
    moved = dict(point, **{"xlin.xcompare.lower": point["xlin.xcompare.lower"] + 20e-6})
    with pytest.raises(MeasureError, match="xlin.xcompare.lower"):
        loopbench.same_point(point, moved)
    with pytest.raises(MeasureError, match="xlin.xcompare.lower"):
        loopbench.same_point(moved, point)
    with pytest.raises(MeasureError):
        loopbench.same_point(point, {name: value for name, value in point.items() if name != "gate"})
