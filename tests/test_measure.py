# ============================================================================
# test_measure.py   Bench measurements against known signals
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from pectherm import measure, trim

VDD = 3.3


def channel(temp, switch=40.0, step=0.0, bend=0.0):
    """Ideal output with a segment change, a step and a parabolic bend."""
    temp = np.asarray(temp, dtype=float)
    out = 0.5 + 0.005 * (temp - 25.0) + bend * ((temp - 42.5) / 82.5) ** 2
    out = out + np.where(temp > switch, step, 0.0)
    sel = np.where(temp > switch, 0.0, VDD)
    return out, sel


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

def test_transfer_of_ideal_line():
    temp = np.arange(-40.0, 126.0, 1.0)
    out, sel = channel(temp)
    figures = measure.transfer(temp, out, sel, VDD)
    assert figures["slope_mv_per_c"] == pytest.approx(5.0, rel=1e-9)
    assert figures["local_slope_min_mv_per_c"] == pytest.approx(5.0, rel=1e-9)
    assert figures["switches"] == 1
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-9)


def test_transfer_nonlinearity_of_known_bend():
    temp = np.arange(-40.0, 126.0, 0.5)
    out, sel = channel(temp, bend=0.004)
    inl = measure.transfer(temp, out, sel, VDD)["inl_pct"]
    # least squares leaves two thirds of a parabola's height at its ends
    assert inl == pytest.approx(0.004 * 2 / 3 / 0.825 * 100, rel=0.05)


def test_transfer_local_slope_sees_a_dip():
    temp = np.arange(-40.0, 126.0, 1.0)
    out, sel = channel(temp, step=-0.004)
    figures = measure.transfer(temp, out, sel, VDD)
    assert figures["local_slope_min_mv_per_c"] == pytest.approx(1.0, abs=1e-9)


def test_transfer_needs_full_range():
    temp = np.arange(-30.0, 126.0, 1.0)
    out, sel = channel(temp)
    with pytest.raises(measure.MeasureError):
        measure.transfer(temp, out, sel, VDD)


def test_switch_count_ignores_the_dead_band():
    assert measure.count_switches([0, 1.5, 0, 1.6, 3.3, 3.3], VDD) == 1
    assert measure.count_switches([3.3, 0, 3.3, 0], VDD) == 3
    with pytest.raises(measure.MeasureError):
        measure.count_switches([1.5, 1.6], VDD)


# ----------------------------------------------------------------------------
# Segment step
# ----------------------------------------------------------------------------

BISECTION = np.array([42.5, 1.25, 21.875, 32.19, 37.34, 39.92, 41.21, 40.56, 40.24, 40.08,
                      40.0, 40.04, 40.06, 39.0, 39.5, 40.56, 41.06])


@pytest.mark.parametrize("step", [0.004, -0.004, 0.0])
def test_segment_step_of_known_jump(step):
    out, sel = channel(BISECTION, switch=40.05, step=step)
    assert measure.segment_step(BISECTION, out, sel, VDD) == pytest.approx(step / 0.825 * 100, abs=1e-6)


def test_segment_step_in_either_order():
    out, sel = channel(BISECTION, switch=40.05, step=0.003)
    forward = measure.segment_step(BISECTION, out, sel, VDD)
    backward = measure.segment_step(BISECTION[::-1], out[::-1], sel[::-1], VDD)
    assert forward == pytest.approx(backward)


def test_segment_step_needs_one_change():
    out, _ = channel(BISECTION)
    with pytest.raises(measure.MeasureError):
        measure.segment_step(BISECTION, out, np.zeros_like(BISECTION), VDD)


def test_segment_step_needs_points_near_the_change():
    temp = np.array([30.0, 35.0, 40.0, 40.1, 45.0, 50.0])
    out, sel = channel(temp, switch=40.05)
    with pytest.raises(measure.MeasureError):
        measure.segment_step(temp, out, sel, VDD)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settle_time_of_exponential():
    time = np.linspace(0, 100e-6, 20001)
    start = 10e-6
    tau = 2e-6
    out = np.where(time > start, 0.5 * (1 - np.exp(-(time - start) / tau)), 0.0)
    settle = measure.settle_time(time, out, start)
    assert settle == pytest.approx(tau * np.log(100), rel=0.01)


def test_settle_time_sees_a_late_glitch():
    time = np.linspace(0, 100e-6, 10001)
    out = np.full_like(time, 0.5)
    out[(time > 60e-6) & (time < 61e-6)] = 0.45
    assert measure.settle_time(time, out, 10e-6) == pytest.approx(51e-6, abs=0.02e-6)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-5, 101)
    out = np.linspace(0.1, 0.5, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, out, 0.0)


def write_power_up(path, tau, start=2e-6, stop=32e-6, final=0.3):
    """wrdata file of an exponential power-up from an EN edge at start."""
    time = np.linspace(0.0, stop, 3001)
    out = np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)
    en = np.where(time > start, VDD, 0.0)
    rows = "".join(f" {t:.9e} {o:.9e} {e:.9e}\n" for t, o, e in zip(time, out, en))
    path.write_text(" time out en\n" + rows)


GAINS, OFFSETS = (0, 255), (-127, 0, 127)


def enable_files(folder, slow, tau_slow=3e-6, tau=1e-6):
    """Files of six code sets, the set slow with time constant tau_slow."""
    for gain in GAINS:
        for offs in OFFSETS:
            pins = 255 if offs == -127 else offs
            write_power_up(folder / f"enable_g{gain}_o{pins}.dat", tau_slow if (gain, offs) == slow else tau)


def test_enable_sets_are_those_of_the_deck():
    deck = (Path(__file__).parents[1] / "benches" / "enable.sp").read_text()
    gains = re.search(r"^foreach gain (.+)$", deck, re.M).group(1).split()
    offsets = re.search(r"^\s*foreach offs (.+)$", deck, re.M).group(1).split()
    assert [int(g) for g in gains] == list(measure.ENABLE_GAINS)
    assert [int(o) for o in offsets] == [trim.offs_pins(o) for o in measure.ENABLE_OFFSETS]


@pytest.mark.parametrize("slow", [(0, -127), (255, 127)])
def test_enable_settling_takes_the_slowest_code_set(tmp_path, slow):
    enable_files(tmp_path, slow)
    figures = measure.enable_settling(tmp_path, VDD, GAINS, OFFSETS)
    name = "settle_us_" + measure.code_name(*slow)
    # 1 % of final after an exponential is ln(100) time constants
    assert figures[name] == pytest.approx(3.0 * np.log(100), abs=0.02)
    assert figures["settle_us"] == figures[name]
    others = [value for key, value in figures.items() if key not in (name, "settle_us")]
    assert len(others) == 5
    assert max(others) == pytest.approx(np.log(100), abs=0.02)


def test_enable_code_names():
    assert measure.code_name(0, -127) == "g0_om127"
    assert measure.code_name(255, 127) == "g255_o127"
    assert measure.code_name(255, 0) == "g255_o0"


def test_enable_settling_fails_on_missing_code_set(tmp_path):
    enable_files(tmp_path, (0, 0))
    (tmp_path / "enable_g255_o255.dat").unlink()
    with pytest.raises(OSError):
        measure.enable_settling(tmp_path, VDD, GAINS, OFFSETS)
    assert measure.main(["enable", str(tmp_path), "3.3"]) == 1


def test_enable_settling_fails_on_garbled_file(tmp_path):
    enable_files(tmp_path, (0, 0))
    path = tmp_path / "enable_g0_o255.dat"
    path.write_text(path.read_text().replace("e-06", "e-O6", 1))
    with pytest.raises(measure.MeasureError):
        measure.enable_settling(tmp_path, VDD, GAINS, OFFSETS)
    assert measure.main(["enable", str(tmp_path), "3.3"]) == 1


def test_enable_settling_fails_when_a_code_set_never_settles(tmp_path):
    enable_files(tmp_path, (255, -127), tau_slow=20e-6)
    with pytest.raises(measure.MeasureError, match="enable_g255_o255"):
        measure.enable_settling(tmp_path, VDD, GAINS, OFFSETS)


def test_crossing_time_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.crossing_time(time, np.array([0.0, 0.0, 3.3]), 1.65) == pytest.approx(1.5)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("second_pole, expected", [(1e6, 51.83), (3e5, 30.56), (1e12, 90.0)])
def test_phase_margin_of_two_pole_loop(second_pole, expected):
    freq = np.logspace(0, 9, 2000)
    s = 2j * np.pi * freq
    dc_gain = 1e4
    first_pole = 1e6 / dc_gain
    loop = dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))
    margin, unity, dc = measure.phase_margin(freq, 20 * np.log10(abs(loop)), np.degrees(np.angle(loop)))
    assert margin == pytest.approx(expected, abs=0.5)
    assert dc == pytest.approx(80.0, abs=0.01)


def test_phase_margin_needs_gain_above_unity():
    freq = np.logspace(0, 6, 50)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -np.ones(50), np.zeros(50))


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_wrdata_reader(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" temp-sweep temp out sel\n -4.0e1 -4.0e1 1.75e-1 3.3\n 1.25e2 1.25e2 1.0 0\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["temp-sweep", "temp", "out", "sel"]
    assert data["out"][1] == 1.0


def test_wrdata_reader_rejects_garbled_file(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("temp out\n1.0 2.0\n1.0 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)
    path.write_text("temp out\n1.0 2.0 3.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_command_line_fails_on_missing_file(tmp_path):
    assert measure.main(["transfer", str(tmp_path / "none.dat"), "3.3"]) == 1


# ----------------------------------------------------------------------------
# Linearizer alone
# ----------------------------------------------------------------------------

def branches(step, up=68.0, down=66.0):
    """Cold and hot DC sweeps of two lines of 10 nA/C, hot offset by step."""
    cold_temp = np.arange(-40.0, up, 0.25)
    hot_temp = np.arange(125.0, down, -0.25)
    cold = (cold_temp, 5.0 + 0.01 * cold_temp, np.full(cold_temp.shape, VDD))
    hot = (hot_temp, 5.0 + step + 0.01 * hot_temp, np.zeros(hot_temp.shape))
    return cold, hot


def test_selected_line_step_and_hysteresis():
    cold, hot = branches(0.0165)
    figures = measure.selected_line(cold, hot, VDD)
    span = (5.0165 + 1.25) - (5.0 - 0.4)
    assert figures["span_ua"] == pytest.approx(span, rel=1e-9)
    assert figures["step_pct"] == pytest.approx(0.0165 / span * 100.0, rel=1e-6)
    assert figures["switch_c"] == pytest.approx(67.875, abs=1e-9)
    assert figures["hysteresis_c"] == pytest.approx(67.875 - 66.125, abs=1e-9)


def test_selected_line_negative_step_keeps_sign():
    cold, hot = branches(-0.02)
    assert measure.selected_line(cold, hot, VDD)["step_pct"] < 0


def test_selected_line_refuses_sweep_that_leaves_its_state():
    cold, hot = branches(0.0)
    sel = cold[2].copy()
    sel[-3] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.selected_line((cold[0], cold[1], sel), hot, VDD)


def test_selected_line_refuses_sweep_without_switch():
    cold, hot = branches(0.0, up=125.25)
    with pytest.raises(measure.MeasureError):
        measure.selected_line(cold, hot, VDD)
