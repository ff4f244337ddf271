import os
import sys
from pathlib import Path

import pytest

from purl_tiles.benches import rewrite

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import driver_study                                    # noqa: E402
import write_column                                    # noqa: E402
from test_column import header                         # noqa: E402
from test_write_column import run as run_bench         # noqa: E402

CASE = (ROOT / "tests" / "cases" / "driver_column.spice").read_text()
COMPLETE = "\n".join(f"{name} = {value}" for name, value in zip(
    driver_study.FIGURES, (0.87, 2.5, 3.0, 2.0, 780.0)))


def test_every_candidate_sizes_each_device_of_its_topology():
    for name, (topology, sized) in driver_study.candidates().items():
        assert set(sized) == {device.name for device in topology.devices}, name


def test_the_shipped_candidate_is_the_sizing_file():
    topology, sized = driver_study.candidates()["shipped"]
    assert len(topology.devices) == 18
    assert sized["MN6B"][:3] == ("nfet_01v8_lvt", 0.8, 0.15)
    assert sized["MP5A"][:3] == ("pfet_01v8_lvt", 0.65, 0.35)


def test_fingers_of_unequal_width_are_written_one_by_one():
    text = driver_study.subckt(*driver_study.candidates()["clamp_left"])
    fingers = [line for line in text.splitlines() if line.startswith("XMN5A_")]
    assert [line.split()[:6] + [line.split()[6]] for line in fingers] == [
        ["XMN5A_0", "BLB", "X", "VSS", "VSS", "sky130_fd_pr__nfet_01v8_lvt", "w=0.6"],
        ["XMN5A_1", "BLB", "X", "VSS", "VSS", "sky130_fd_pr__nfet_01v8_lvt", "w=0.835"]]


def test_the_deck_drives_both_columns_and_names_nets_as_extraction_does(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "pdk")
    text = driver_study.deck("* array", *driver_study.candidates()["shipped"], "fs", -40,
                             "pdk", seed=3)
    assert "Xdriver0 bl0 blb0 we din0 vdd 0 blb_driver" in text.splitlines()
    assert "Xdriver1 bl1 blb1 we din1 vdd 0 blb_driver" in text.splitlines()
    assert ".temp -40" in text and ".param MC_MM_SWITCH=1" in text
    assert "v(xarray.xr15c0_q)" in text and "xarray.xr15c0.q" not in text


def test_a_figure_ngspice_did_not_print_is_none():
    values = driver_study.figures(COMPLETE.replace("bl_fall_ns = 3.0", "bl_fall_ns failed"))
    assert values["bl_fall_ns"] is None
    assert values["blb_rise_ns"] == 2.5


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_lowest_level_and_the_longest_times(order):
    runs = [driver_study.figures(COMPLETE),
            driver_study.figures(COMPLETE.replace("2.5", "2.6").replace("780.0", "779.0"))]
    worst = driver_study.worst([runs[index] for index in order])
    assert (worst["blb_rise_ns"], worst["bl_write1_mv"]) == (2.6, 779.0)
    assert worst["blb_high_fraction"] == 0.87


def test_worst_of_runs_with_a_missing_figure_is_none():
    runs = [driver_study.figures(COMPLETE), driver_study.figures("blb_rise_ns = 1.0")]
    assert driver_study.worst(runs)["bl_fall_ns"] is None


def test_a_run_that_lacks_a_figure_fails_the_study(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "column.spice"
    netlist.write_text(CASE)
    monkeypatch.setenv("PDK_ROOT", "pdk")
    monkeypatch.setattr(driver_study, "run", lambda text: driver_study.figures("blb_rise_ns = 1"))
    assert driver_study.main(["--netlist", str(netlist), "--only", "shipped",
                              "--corners", "tt:27"]) == 1
    assert "failed" in capsys.readouterr().out


def test_the_shipped_candidate_matches_the_drawn_driver(extracted_column):
    # Second simulation: the schematic driver beside the column whose drawn
    # drivers are cut out, against the driver bench on the drawn driver. The
    # drawn driver carries its wiring and its drawn junctions.
    drawn, _, _ = run_bench(write_column.driver_deck(), extracted_column)
    array, cut, columns = rewrite.without_drivers(extracted_column)
    assert (cut, columns) == (36, 2)
    header("tt")
    study = driver_study.run(driver_study.deck(array, *driver_study.candidates()["shipped"],
                                               "tt", 27, os.environ["PDK_ROOT"]))
    assert study["blb_high_fraction"] == pytest.approx(drawn["blb_high_fraction"], abs=0.005)
    for figure in ("blb_rise_ns", "bl_fall_ns", "blb_fall_ns"):
        assert study[figure] == pytest.approx(drawn[figure], rel=0.25), figure
    assert study["bl_write1_mv"] == pytest.approx(drawn["bl_write1_mv"], abs=5)
