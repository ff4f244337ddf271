import math

import pytest

from purl_tiles.benches import sweep

TABLE = {"M5": {"type": "pfet_01v8_hvt", "w": 0.42, "l": 0.25}}


def test_a_change_is_read():
    assert sweep.parse_change("M5.l=0.22", TABLE) == ("M5", "l", 0.22)
    assert sweep.parse_change("M5.type=nfet_01v8", TABLE) == ("M5", "type", "nfet_01v8")


@pytest.mark.parametrize("text, message", [
    ("M5.l", "DEVICE.FIELD=VALUE"), ("M5=0.2", "DEVICE.FIELD=VALUE"),
    ("M9.w=1", "no device M9"), ("M5.q=1", "type, w or l"), ("M5.w=wide", "not a number")])
def test_a_garbled_change_fails(text, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.parse_change(text, TABLE)


@pytest.mark.parametrize("text, message", [
    ("snm2@fs", "unknown figure"), ("snm1", "FIGURE@CORNER"), ("snm1@nokit", "FIGURE@CORNER")])
def test_a_garbled_run_fails(text, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.parse_run(text)


def test_summary_by_hand():
    row = sweep.summary({0: 5.0, 1: 1.0, 2: 2.0, 3: 3.0})
    assert (row["nominal"], row["mean"], row["sigma"]) == (5.0, 2.0, 1.0)
    assert row["ratio"] == 0.5


@pytest.mark.parametrize("values, low, high", [
    ({0: 0.0, 1: 2.0, 2: 7.0}, 1, 2), ({0: 0.0, 1: 7.0, 2: 2.0}, 2, 1)])
def test_summary_names_the_seeds_of_the_least_and_greatest(values, low, high):
    row = sweep.summary(values)
    assert (row["min_seed"], row["max_seed"]) == (low, high)


def test_samples_just_past_a_bound_are_counted():
    values = {0: 60.0, 1: 59.999, 2: 60.0, 3: 61.0}
    assert sweep.summary(values, {"min": 60})["past"] == 1
    values = {0: 1.0, 1: 50.001, 2: 50.0}
    assert sweep.summary(values, {"max": 50})["past"] == 1


@pytest.mark.parametrize("values", [{1: 1.0, 2: 2.0}, {0: 1.0, 1: 2.0}, {0: 1.0, 1: math.nan, 2: 1.0}])
def test_a_summary_without_its_points_fails(values):
    with pytest.raises(sweep.SweepError):
        sweep.summary(values)


def test_a_crashed_sample_is_reported(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)   # the sample moves into its own folder
    netlist = tmp_path / "array.spice"
    netlist.write_text("* no array here\n")
    figure, corner, seed, value, error = sweep.sample(
        (str(tmp_path), str(netlist), "/nonexistent", "snm1", "tt", 0))
    assert value is None and "array_2x2_5t" in error


def test_the_header_switches_mismatch_with_the_seed(tmp_path):
    assert "MC_MM_SWITCH=0" in sweep.kit_header(str(tmp_path), "tt", 0)
    header = sweep.kit_header(str(tmp_path), "fs", 7)
    assert "MC_MM_SWITCH=1" in header and "seed=7" in header and "corners/fs.spice" in header


@pytest.mark.parametrize("printed, bound", [
    ("snm1_mv", {"min": 60}), ("write0_ns", {"max": 50}), ("read_held1_mv", {"min": 0}),
    ("halfselect_duty_max", {"min": 0.9119})])
def test_bounds_come_from_the_rows(printed, bound):
    assert sweep.bounds(printed) == bound


def test_the_tighter_of_two_rows_bounds_a_figure(tmp_path):
    (tmp_path / "signoff").mkdir()
    rows = ['[[spec]]\nname = "a"\nfigure = "bitcell.x_mv"\nmin = {}\n'.format(value)
            for value in (60, 70)]
    for name, row in zip(sweep.CONFIGURATIONS, rows):
        (tmp_path / name).write_text(row)
    assert sweep.bounds("x_mv", tmp_path) == {"min": 70}
    for name, row in zip(sweep.CONFIGURATIONS, reversed(rows)):
        (tmp_path / name).write_text(row)
    assert sweep.bounds("x_mv", tmp_path) == {"min": 70}


def test_a_figure_without_a_row_fails():
    with pytest.raises(sweep.SweepError, match="no row"):
        sweep.bounds("snm2_mv")
