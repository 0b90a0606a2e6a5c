# ============================================================================
# test_blocks.py   Fits of the block testbench
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from pectherm import blocks, model
from pectherm.measure import MeasureError

CASES = Path(__file__).parent / "cases"

KNOWN = {
    "dvbe0": 0.05505, "dvbe1": 1.9266e-4, "dvbe2": 3.25e-8,
    "vbe0": 0.66552, "vbe1": -1.3183e-3, "vbe2": -4.32e-7, "vbe3": 1.34e-10,
    "rtc1": 1.684e-4, "rtc2": 3.99e-7, "rp": 13680.0, "rv": 82789.0,
    "beta_cold": 2.875, "a_cold": 0.7578, "off_cold": 1.6e-8,
    "beta_hot": 2.9492, "a_hot": 0.7988, "off_hot": -6.6e-8,
    "theta": 1.8153, "hyst": 0.0078,
    "gain0": 2.00002, "gain_step": 9.766e-4, "unit0": 1.0022e-8, "unit1": 2.79e-5,
    "rload": 49989.0,
}
OFFS_RESISTORS = {"rp_offs": 109445.0, "rv_offs": 662317.0}
TEMPS = np.arange(-40.0, 125.5, 1.0)


def reference_table(params=KNOWN, temp=TEMPS):
    t = temp - 27.0
    dvbe = params["dvbe0"] + params["dvbe1"] * t + params["dvbe2"] * t * t
    vbe = params["vbe0"] + params["vbe1"] * t + params["vbe2"] * t * t + params["vbe3"] * t ** 3
    ratio = 1.0 + params["rtc1"] * t + params["rtc2"] * t * t
    return {"temp": temp, "dvbe": dvbe, "vbe": vbe,
            "i_p": dvbe / (params["rp"] * ratio), "i_v": vbe / (params["rv"] * ratio),
            "i_p_offs": dvbe / (OFFS_RESISTORS["rp_offs"] * ratio),
            "i_v_offs": vbe / (OFFS_RESISTORS["rv_offs"] * ratio),
            "r_l": params["rload"] * ratio}


def ratio_at(temp):
    return model.ratio(KNOWN, np.asarray(temp, dtype=float))


# ----------------------------------------------------------------------------
# References
# ----------------------------------------------------------------------------

def test_reference_fit_recovers_known_parameters():
    params, extra = blocks.fit_references(reference_table())
    for name in ("dvbe0", "dvbe1", "dvbe2", "vbe0", "vbe1", "vbe2", "vbe3", "rtc1", "rtc2", "rp", "rv"):
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-6), name
    assert extra["rp_offs"] == pytest.approx(OFFS_RESISTORS["rp_offs"], rel=1e-6)
    assert extra["rv_offs"] == pytest.approx(OFFS_RESISTORS["rv_offs"], rel=1e-6)
    assert extra["rload_replica"] == pytest.approx(KNOWN["rload"], rel=1e-9)
    assert extra["fit_dvbe_uv"] < 1e-3


def test_reference_fit_follows_a_doubled_resistor():
    doubled = dict(KNOWN, rp=2 * KNOWN["rp"], rtc1=-KNOWN["rtc1"])
    params, _ = blocks.fit_references(reference_table(doubled))
    assert params["rp"] == pytest.approx(2 * KNOWN["rp"], rel=1e-6)
    assert params["rtc1"] == pytest.approx(-KNOWN["rtc1"], rel=1e-6)


@pytest.mark.parametrize("damage", ["short", "nan", "unsorted", "narrow", "ragged"])
def test_reference_fit_refuses_a_bad_table(damage):
    table = reference_table()
    if damage == "short":
        table = {key: values[:5] for key, values in table.items()}
    elif damage == "nan":
        table["i_v"] = table["i_v"].copy()
        table["i_v"][40] = np.nan
    elif damage == "unsorted":
        table["temp"] = table["temp"].copy()
        table["temp"][[10, 11]] = table["temp"][[11, 10]]
    elif damage == "narrow":
        table = reference_table(temp=np.arange(-20.0, 100.5, 1.0))
    else:
        table["r_l"] = table["r_l"][:-1]
    with pytest.raises(MeasureError):
        blocks.fit_references(table)


def test_source_expressions_match_the_model():
    texts = blocks.current_texts(KNOWN, OFFS_RESISTORS)
    for temp in (-40.0, 27.0, 125.0):
        i_p, i_v, _ = model.references(KNOWN, temp)
        assert eval(texts["i_p"], {"temper": temp}) == pytest.approx(i_p, rel=1e-9)
        assert eval(texts["i_v"], {"temper": temp}) == pytest.approx(i_v, rel=1e-9)
        assert eval(texts["i_p_offs"], {"temper": temp}) == pytest.approx(
            i_p * KNOWN["rp"] / OFFS_RESISTORS["rp_offs"], rel=1e-9)


# ----------------------------------------------------------------------------
# Load voltages
# ----------------------------------------------------------------------------

COLD_NODES = CASES / "channel_cold.ic"
HOT_NODES = CASES / "channel_hot.ic"
LOADS = {
    "ip_lin":  (1.08963, 1.23014),
    "iv_lin":  (2.04275, 2.16228),
    "ip_offs": (1.43354, 1.12793),
    "iv_offs": (1.56076, 2.0668),
    "isel":    (2.31458, 1.92518),
}


def test_loads_read_from_the_channel_nodes():
    assert blocks.channel_loads(COLD_NODES, HOT_NODES) == LOADS
    swapped = blocks.channel_loads(HOT_NODES, COLD_NODES)
    assert swapped == {name: levels[::-1] for name, levels in LOADS.items()}


@pytest.mark.parametrize("damage", ["missing node", "garbled value", "not finite", "no nodes"])
def test_loads_refuse_a_damaged_node_file(tmp_path, damage):
    text = HOT_NODES.read_text()
    if damage == "missing node":
        text = text.replace(".ic v(xdut.isel) = 1.92518\n", "")
    elif damage == "garbled value":
        text = text.replace("= 1.92518", "= 1.92.518")
    elif damage == "not finite":
        text = text.replace("= 1.92518", "= nan")
    else:
        text = "\n".join(text.splitlines()[:3]) + "\n"
    damaged = tmp_path / "hot.ic"
    damaged.write_text(text)
    assert text != HOT_NODES.read_text()
    with pytest.raises(MeasureError):
        blocks.channel_loads(COLD_NODES, damaged)
    with pytest.raises(MeasureError):
        blocks.channel_loads(damaged, COLD_NODES)


def test_loads_need_both_files(tmp_path):
    with pytest.raises(OSError):
        blocks.channel_loads(COLD_NODES, tmp_path / "absent.ic")


@pytest.mark.parametrize("change", [{"isel": (2.31458, 3.4)}, {"ip_lin": (-0.1, 1.23014)}, {"iv_offs": None}])
def test_characterization_refuses_loads_outside_the_supply(change):
    levels = {name: value for name, value in dict(LOADS, **change).items() if value is not None}
    with pytest.raises(MeasureError):
        blocks.characterize(3.3, levels)


# ----------------------------------------------------------------------------
# Linearizer
# ----------------------------------------------------------------------------

def test_line_fit_recovers_both_lines():
    i_p, i_v, _ = model.references(KNOWN, TEMPS)
    for segment, current in zip(("cold", "hot"), model.lines(KNOWN, i_p, i_v)):
        beta, a, offset = blocks.fit_line(i_p, i_v, current)
        assert beta == pytest.approx(KNOWN[f"beta_{segment}"], rel=1e-6)
        assert a == pytest.approx(KNOWN[f"a_{segment}"], rel=1e-6)
        assert offset == pytest.approx(KNOWN[f"off_{segment}"], abs=1e-12)


def test_switch_point_of_a_rising_sweep():
    temp = np.array([44.96, 44.98, 45.00])
    switch, ratio = blocks.switch_ratio(temp, ratio_at(temp))
    assert switch == pytest.approx(45.01)
    assert ratio == pytest.approx(float(ratio_at(45.01)), rel=1e-7)


def test_switch_point_of_a_falling_sweep():
    temp = np.array([44.26, 44.24, 44.22])
    switch, ratio = blocks.switch_ratio(temp, ratio_at(temp))
    assert switch == pytest.approx(44.21)
    assert ratio == pytest.approx(float(ratio_at(44.21)), rel=1e-7)


def test_switch_point_needs_two_distinct_points():
    with pytest.raises(MeasureError):
        blocks.switch_ratio([45.0], [1.8])
    with pytest.raises(MeasureError):
        blocks.switch_ratio([45.0, 45.0], [1.81, 1.80])


def line_sweeps(rising_end=45.0, falling_end=44.22):
    cold_temp = np.arange(-40.0, rising_end + 0.25, 0.5)
    hot_temp = np.arange(125.0, falling_end - 0.25, -0.5)
    sweeps = []
    for temp, segment, fine in ((cold_temp, "cold", rising_end - np.array([0.04, 0.02, 0.0])),
                                (hot_temp, "hot", falling_end + np.array([0.04, 0.02, 0.0]))):
        current = model.line_currents(KNOWN, temp)[0 if segment == "cold" else 1]
        sweeps.append({"temp": temp, "i_sel": current, "fine_temp": fine})
    return sweeps


def test_line_fits_give_lines_threshold_and_hysteresis():
    cold, hot = line_sweeps()
    params = {key: KNOWN[key] for key in ("dvbe0", "dvbe1", "dvbe2", "vbe0", "vbe1", "vbe2", "vbe3",
                                          "rtc1", "rtc2", "rp", "rv")}
    result, switches = blocks.fit_lines(params, cold, hot)
    for name in ("beta_cold", "a_cold", "beta_hot", "a_hot"):
        assert result[name] == pytest.approx(KNOWN[name], rel=1e-6), name
    rise, fall = float(ratio_at(45.01)), float(ratio_at(44.21))
    assert result["theta"] == pytest.approx(0.5 * (rise + fall), rel=1e-7)
    assert result["hyst"] == pytest.approx(fall - rise, rel=1e-5)
    assert result["hyst"] > 0
    assert switches == pytest.approx({"switch_rising_c": 45.01, "switch_falling_c": 44.21})


def test_line_fits_refuse_swapped_sweeps_and_negative_hysteresis():
    cold, hot = line_sweeps()
    with pytest.raises(MeasureError):
        blocks.fit_lines(KNOWN, hot, cold)
    cold, hot = line_sweeps(rising_end=43.0, falling_end=44.5)
    with pytest.raises(MeasureError):
        blocks.fit_lines(KNOWN, cold, hot)


def test_line_fits_refuse_a_short_sweep():
    cold, hot = line_sweeps()
    short = {"temp": hot["temp"][-5:], "i_sel": hot["i_sel"][-5:], "fine_temp": hot["fine_temp"]}
    with pytest.raises(MeasureError):
        blocks.fit_lines(KNOWN, cold, short)


def test_held_state_ends_at_the_first_flip():
    table = {"temp": np.arange(5.0), "sel": np.array([3.3, 3.3, 3.3, 0.0, 3.3]), "i_sel": np.arange(5.0)}
    assert list(blocks.held_state(table, True, 3.3)["temp"]) == [0.0, 1.0, 2.0]
    assert list(blocks.held_state(table, False, 3.3)["temp"]) == []


def test_runaway_tells_a_switch_from_a_failed_step():
    switch = {"temp": np.array([44.98, 45.0]), "sense": np.array([0.534, 0.542]), "gain": np.array([3.155, 2.09])}
    failed = {"temp": np.array([43.1, 43.2]), "sense": np.array([0.268, 0.286]), "gain": np.array([3.5998, 3.5997])}
    hot = {"temp": np.array([44.24, 44.22]), "sense": np.array([2.511, 1.879]), "gain": np.array([2.9e-4, 3.9e-4])}
    assert blocks.runaway(switch) and blocks.runaway(hot)
    assert not blocks.runaway(failed)


# ----------------------------------------------------------------------------
# Output mirror
# ----------------------------------------------------------------------------

def output_table(params):
    temp = np.arange(-40.0, 125.5, 1.0)
    isel = blocks.isel_trajectory(params, temp)
    return temp, {(gain, offs): model.out_volts(params, temp, isel, gain, offs) for gain, offs in blocks.CODES}


def test_output_bench_drives_the_target_line():
    temp = np.array([-40.0, 25.0, 125.0])
    volts = model.out_volts(dict(KNOWN, gain0=blocks.MIRROR_GAIN), temp, blocks.isel_trajectory(KNOWN, temp))
    assert volts == pytest.approx([0.175, 0.500, 1.000], rel=1e-12)


@pytest.mark.parametrize("changes", [{}, {"gain0": 4.0, "unit1": -5.6e-5, "gain_step": -9.766e-4}])
def test_output_fit_recovers_gain_and_offset_unit(changes):
    params = dict(KNOWN, **changes)
    temp, outputs = output_table(params)
    result = blocks.fit_output(params, temp, outputs)
    for name in ("gain0", "gain_step", "unit0", "unit1"):
        assert result[name] == pytest.approx(params[name], rel=1e-6), name
    assert blocks.output_residual(dict(params, **result), temp, outputs) < 1e-9


def test_output_fit_needs_every_code():
    temp, outputs = output_table(KNOWN)
    del outputs[(128, -127)]
    with pytest.raises(MeasureError):
        blocks.fit_output(KNOWN, temp, outputs)


def test_output_residual_finds_the_worst_code_in_either_order():
    temp, outputs = output_table(KNOWN)
    for first, second in (((0, 0), (128, 127)), ((128, 127), (0, 0))):
        damaged = {code: volts.copy() for code, volts in outputs.items()}
        damaged[first][10] += 1e-3
        damaged[second][100] -= 2e-3
        assert blocks.output_residual(KNOWN, temp, damaged) == pytest.approx(2e-3, rel=1e-6)


# ----------------------------------------------------------------------------
# Residuals weighed at OUT
# ----------------------------------------------------------------------------

def volts_per_amp(temp):
    return KNOWN["rload"] * model.references(KNOWN, temp)[2] * KNOWN["gain0"] * 1e6


def test_exact_tables_leave_no_residual():
    cold, hot = line_sweeps()
    result = blocks.residuals(KNOWN, reference_table(), cold, hot)
    assert result["fit_refs_uv"] < 1e-6
    assert result["fit_lines_uv"] < 1e-6


@pytest.mark.parametrize("temp, segment", [(0.0, "cold"), (100.0, "hot")])
def test_reference_residual_is_weighed_on_its_own_line(temp, segment):
    table = reference_table()
    index = int(np.flatnonzero(TEMPS == temp)[0])
    table["i_p"] = table["i_p"].copy()
    table["i_p"][index] += 1e-9
    result = blocks.residuals(KNOWN, table, *line_sweeps())
    assert result["fit_refs_uv"] == pytest.approx(KNOWN[f"beta_{segment}"] * 1e-9 * volts_per_amp(temp), rel=1e-6)


@pytest.mark.parametrize("damaged", [0, 1])
def test_line_residual_takes_the_worse_line(damaged):
    sweeps = line_sweeps()
    for index, size in ((damaged, -2e-9), (1 - damaged, 1e-9)):
        sweeps[index]["i_sel"] = sweeps[index]["i_sel"].copy()
        sweeps[index]["i_sel"][4] += size
    result = blocks.residuals(KNOWN, reference_table(), *sweeps)
    expected = 2e-9 * volts_per_amp(sweeps[damaged]["temp"][4])
    assert result["fit_lines_uv"] == pytest.approx(expected, rel=1e-6)


def test_end_found_by_moves_lies_within_the_finest_step(monkeypatch):
    switch = {"hot": 47.63, "cold": 45.17}

    def fake_move(name, lines, nodes, temp):
        return temp

    def fake_voltages(nodes):
        # hot state (SEL low) above 47.63 degC, cold state (SEL high) below 45.17 degC
        state = switch["now"]
        return {"sel": 0.0 if (nodes > switch["hot"] if state == "hot" else nodes > switch["cold"]) else 3.3}

    monkeypatch.setattr(blocks, "move", fake_move)
    monkeypatch.setattr(blocks, "node_voltages", fake_voltages)
    # hot state held at 47.8, gone at 47.5 on the way down
    switch["now"] = "hot"
    held = blocks.ends_by_moves("end", [], 47.8, 47.8, 47.5, cold=False, supply=3.3)
    assert held[1] - held[0] == pytest.approx(-blocks.LINE_STEPS_C[-1])
    assert switch["hot"] <= held[1] <= switch["hot"] + blocks.LINE_STEPS_C[-1]
    # cold state held at 45.0, gone at 45.3 on the way up
    switch["now"] = "cold"
    held = blocks.ends_by_moves("end", [], 45.0, 45.0, 45.3, cold=True, supply=3.3)
    assert held[1] - held[0] == pytest.approx(blocks.LINE_STEPS_C[-1])
    assert switch["cold"] - blocks.LINE_STEPS_C[-1] <= held[1] <= switch["cold"]
