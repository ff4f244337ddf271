from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from purl_tiles import build, tech
from purl_tiles.cells import bitcell_5t, blb_driver, driver

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cell_sizing():
    return build.read_sizings(ROOT)["bitcell_5t"]


@pytest.fixture(scope="module")
def shipped():
    return driver.read_sizing(blb_driver.TOPOLOGY, blb_driver.SIZING, ROOT)


def with_m5(cell_sizing, width_um):
    changed = dict(cell_sizing)
    changed["M5"] = replace(cell_sizing["M5"], w=width_um)
    return changed


def test_the_shipped_column_and_the_narrowest_that_fits(cell_sizing, shipped):
    # M5 sets the column's width: 1.10 um gives 5.290 um, 0.88 um gives 5.070 um
    for width_um, column in ((1.10, 5290), (0.88, 5070)):
        sized = with_m5(cell_sizing, width_um)
        assert bitcell_5t.geometry(sized).width == column
        assert blb_driver.geometry(sized, shipped).width == column


def test_a_column_just_under_the_floor_is_refused(cell_sizing, shipped):
    sized = with_m5(cell_sizing, 0.87)
    with pytest.raises(ValueError, match="does not fit a column 5060 nm wide"):
        blb_driver.geometry(sized, shipped)


@pytest.mark.parametrize("pair", [("MP1", "MP2"), ("MP2", "MP1"), ("MN6", "MN7"), ("MN7", "MN6")])
def test_devices_of_one_diffusion_must_share_their_width(cell_sizing, shipped, pair):
    wider, other = pair
    sized = dict(shipped)
    sized[wider] = replace(shipped[wider], w=shipped[other].w + 0.01)
    with pytest.raises(ValueError, match="share one diffusion"):
        blb_driver.geometry(cell_sizing, sized)


def test_mp4_may_not_be_wider_than_mp3(cell_sizing, shipped):
    sized = dict(shipped)
    sized["MP4"] = replace(shipped["MP4"], w=shipped["MP3"].w + 0.01)
    with pytest.raises(ValueError, match="MP4 may not be wider than MP3"):
        blb_driver.geometry(cell_sizing, sized)
    sized["MP4"] = replace(shipped["MP4"], w=shipped["MP3"].w)
    assert blb_driver.geometry(cell_sizing, sized).width == 5290


def test_drawn_cell_has_its_boundary_and_every_device(cell_sizing):
    # Fifteen gates: each poly shape over diffusion is one device's channel
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = blb_driver.draw(layout, cell_sizing)
    g = blb_driver.geometry(cell_sizing)
    bound = db.Region(cell.begin_shapes_rec(layout.layer(*tech.BOUNDARY)))
    assert bound.bbox() == db.Box(0, 0, g.width, g.height)
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.POLY))).merged()
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.DIFF))).merged()
    assert (poly & diff).count() == 15
