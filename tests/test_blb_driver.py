from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from purl_tiles import build, netlist, sizing, tech
from purl_tiles.cells import bitcell_5t, blb_driver, driver

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def cell_sizing():
    return build.read_sizings(ROOT)["bitcell_5t"]


@pytest.fixture(scope="module")
def shipped():
    return driver.read_sizing(blb_driver.TOPOLOGY, blb_driver.SIZING, ROOT)


@pytest.fixture(scope="module")
def narrowest():
    """The all-minimum cell of the planted single-width fault, 3.910 um wide,
    the 6T peer's pitch."""
    return sizing.read(CASES / "m4_single_width.toml", netlist.BITCELL_5T.polarities)


def narrower(cell, by):
    """CELL's geometry BY nm narrower, its right-hand lines moved with the edge."""
    lines = {name: x - by if name in ("VDD_R", "BLB") else x for name, x in cell.met1.items()}
    return replace(cell, width=cell.width - by, met1=lines)


def test_the_driver_fits_the_peers_pitch_and_the_shipped_column(cell_sizing, shipped,
                                                               narrowest):
    for sized, column in ((narrowest, 3910), (cell_sizing, 6190)):
        assert bitcell_5t.geometry(sized).width == column
        assert blb_driver.geometry(sized, shipped).width == column


def test_a_column_5_nm_under_the_peers_pitch_is_refused(shipped, narrowest):
    cell = bitcell_5t.geometry(narrowest)
    assert blb_driver.fit(cell, shipped).width == 3910
    with pytest.raises(ValueError, match="do not fit a column 3905 nm wide"):
        blb_driver.fit(narrower(cell, 5), shipped)


def test_the_strips_by_hand(shipped, narrowest):
    # 0.275 um to the left strip (0.800), 0.520 um across the well to the p
    # strip (0.650), 0.595 um of pad gap to the right strip (0.835) and 0.235 um
    # to the right edge: 3.910 um
    g = blb_driver.fit(bitcell_5t.geometry(narrowest), shipped)
    assert (g.x["l"], g.x["p"], g.x["r"]) == ((275, 1075), (1595, 2245), (2840, 3675))


def test_the_rows_by_hand(shipped, cell_sizing):
    # Contact rows 0.340 um from the gate rows beside them, 0.560 um between the
    # uncontacted MP7 and MP6 and across the p strip's break, the lowest
    # contact 0.485 um up and 0.325 um from the highest one to the top
    g = blb_driver.geometry(cell_sizing, shipped)
    assert (g.y["L0"], g.y["L4"], g.y["b3"], g.y["L6"], g.y["L7"], g.y["L9"]) == (
        485, 485 + 8 * 340, 485 + 9 * 340 + 560, 485 + 10 * 340 + 560, 485 + 10 * 340 + 1120,
        485 + 14 * 340 + 1120)
    assert g.height == 485 + 14 * 340 + 1120 + 325
    assert g.y["w2"] == g.y["b2"] + 75 + 210 + 135


@pytest.mark.parametrize("pair", [("MP1", "MP5A"), ("MP5A", "MP1"), ("MN6A", "MN7B"),
                                  ("MN7B", "MN6A"), ("MN3", "MN5B"), ("MN5B", "MN3")])
def test_devices_of_one_strip_must_share_their_width(cell_sizing, shipped, pair):
    wider, other = pair
    sized = dict(shipped)
    sized[wider] = replace(shipped[wider], w=shipped[other].w + 0.01)
    with pytest.raises(ValueError, match="share one diffusion strip"):
        blb_driver.geometry(cell_sizing, sized)


def test_a_line_that_misses_its_strip_is_refused(shipped, narrowest):
    cell = bitcell_5t.geometry(narrowest)
    moved = replace(cell, met1={**cell.met1, "BL": 1100})
    with pytest.raises(ValueError, match="BL line of a column 3910 nm wide misses its strip"):
        blb_driver.fit(moved, shipped)


def channels(layout, cell):
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.POLY))).merged()
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.DIFF))).merged()
    return poly & diff


@pytest.mark.parametrize("fixture", ["narrowest", "cell_sizing"])
def test_drawn_cell_has_its_boundary_and_every_device(fixture, request):
    # Each poly shape over diffusion is one device's channel: 18 of them
    cell_sizing = request.getfixturevalue(fixture)
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = blb_driver.draw(layout, cell_sizing)
    g = blb_driver.geometry(cell_sizing)
    bound = db.Region(cell.begin_shapes_rec(layout.layer(*tech.BOUNDARY)))
    assert bound.bbox() == db.Box(0, 0, g.width, g.height)
    assert channels(layout, cell).count() == len(blb_driver.TOPOLOGY.devices) == 18


def test_each_channel_has_its_device_width(cell_sizing, shipped):
    # Across the column a channel is as wide as its device, along it as long
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    found = sorted((box.width(), box.height()) for box in
                   (shape.bbox() for shape in channels(layout, blb_driver.draw(
                       layout, cell_sizing)).each()))
    wanted = sorted((size.w_nm, size.l_nm) for size in shipped.values())
    assert found == wanted
