# ============================================================================
# test_plots.py   Run-file readers of the datasheet plots
# ============================================================================

from pathlib import Path

import pytest

from pectherm import plots
from pectherm.measure import MeasureError

CASES = Path(__file__).parent / "cases"
RUN = CASES / "plots_run"
STEPS = RUN / "spec" / "step"


# ----------------------------------------------------------------------------
# Values table
# ----------------------------------------------------------------------------

def test_values_table_is_read():
    table = plots.read_table(RUN / "spec" / "values.csv")
    assert table["temperature_error"] == [(0.3504, "tt"), (0.382, "slow_cold")]
    assert [value for value, _ in table["segment_step"]] == [-0.1, 0.5]
    assert table["segment_step"][0][1] == "tt, 3sigma of 3 samples"


@pytest.mark.parametrize("name", ["plots_values_garbled.csv", "plots_values_short_row.csv", "no_such_values.csv"])
def test_bad_values_table_fails(name):
    with pytest.raises(MeasureError):
        plots.read_table(CASES / name)


# ----------------------------------------------------------------------------
# Sweeps and logs
# ----------------------------------------------------------------------------

def test_sweep_is_read():
    temp, out = plots.read_sweep(CASES / "plots_sweep.dat")
    assert list(temp) == [-40.0, 0.0, 40.0, 85.0, 125.0]
    assert out[2] == pytest.approx(0.575)


@pytest.mark.parametrize("name", ["plots_sweep_short.dat", "plots_sweep_garbled.dat", "no_such_sweep.dat"])
def test_bad_sweep_fails(name):
    with pytest.raises(MeasureError):
        plots.read_sweep(CASES / name)


def test_sweep_without_the_named_column_fails():
    with pytest.raises(MeasureError, match="temp-sweep"):
        plots.read_sweep(CASES / "plots_sweep.dat", "temp-sweep")


def test_logged_figure_is_read():
    assert plots.logged_figure(STEPS / "tt_sample_2" / "command.log", "step_pct") == 0.2
    assert plots.logged_figure(STEPS / "tt_sample_2" / "command.log", "switch_c") == 53.4


@pytest.mark.parametrize("name", ["plots_step_twice.log", "no_such.log"])
def test_bad_log_fails(name):
    with pytest.raises(MeasureError):
        plots.logged_figure(CASES / name, "step_pct")


# ----------------------------------------------------------------------------
# Netlists of the runs
# ----------------------------------------------------------------------------

def test_source_names_the_extracted_linearizer():
    words = plots.source(plots.sample_folders(STEPS))
    assert words == "extracted linearizer in the channel, other blocks schematic"
    assert plots.source([CASES / "plots_schematic"]) == "schematic of every block"


def test_runs_of_different_netlists_fail():
    with pytest.raises(MeasureError):
        plots.source([STEPS / "tt_sample_1", CASES / "plots_schematic"])


# ----------------------------------------------------------------------------
# Segment step
# ----------------------------------------------------------------------------

def test_samples_are_in_numeric_order():
    assert [path.name for path in plots.sample_folders(STEPS)] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]


def test_step_plot_agrees_with_the_table():
    # steps of 0.1, 0.2 and 0.3 % have a mean of 0.2 % and a sigma of 0.1 %
    axis = plots.step_plot(RUN, "segment_step", 3, -1.0, 1.0).axes[0]
    labels = [text.get_text() for text in axis.get_legend().get_texts()]
    assert "mean ± 3σ, -0.10 to 0.50 %" in labels
    assert sorted(line.get_xdata()[0] for line in axis.get_lines()) == [-1.0, 1.0]


def test_step_plot_fails_on_other_table_values():
    with pytest.raises(MeasureError, match="step logs give -0.1 and 0.5"):
        plots.step_plot(RUN, "segment_step_other", 3, -1.0, 1.0)


def test_step_plot_fails_on_missing_samples():
    with pytest.raises(MeasureError, match="3 mismatch samples, not 30"):
        plots.step_plot(RUN, "segment_step", 30, -1.0, 1.0)
