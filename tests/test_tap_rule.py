import dataclasses
import types
from pathlib import Path

import klayout.db as db
import pytest

from purl_tiles import build, tech, tiler
from purl_tiles.primitives.guard_ring import RING_TAP, RING_WIDTH
from purl_tiles.rules import tap

ROOT = Path(__file__).resolve().parents[1]
SMALL = tiler.RECIPES["array_2x2_5t"]
LARGE = tiler.RECIPES["array_16x16_5t"]


@pytest.fixture(scope="module")
def sizings():
    return build.read_sizings(ROOT)


@pytest.fixture(scope="module")
def good(sizings, tmp_path_factory):
    """A folder with the GDS of array_2x2_5t as drawn."""
    folder = tmp_path_factory.mktemp("good")
    drawn(SMALL, sizings, folder)
    return folder


def drawn(recipe, sizings, folder, placements=None, change=None):
    """RECIPE drawn from PLACEMENTS, changed by CHANGE(layout) and written to FOLDER.
    SIZINGS serve the recipes of the shipped bitcells; a recipe with a sizing of
    its own reads that."""
    layout = build.new_layout()
    tiler.draw(layout, recipe, sized_for(recipe, sizings), placements)
    if change:
        change(layout)
    path = folder / f"{recipe.name}.gds"
    layout.write(str(path))
    return path


def sized_for(recipe, sizings):
    return build.recipe_sizing(recipe, ROOT)[1] if recipe.sizing else sizings[recipe.bitcell.NAME]


def planned(recipe, sizings):
    return tiler.floorplan(recipe, sized_for(recipe, sizings))[0]


def shifted(placements, above, by):
    """PLACEMENTS with every one from the height ABOVE up moved up BY."""
    return [dataclasses.replace(placement, y=placement.y + by) if placement.y >= above
            else placement for placement in placements]


def swapped(placements, row, column, kind):
    """PLACEMENTS with the dummy at ROW, COLUMN made a KIND."""
    return [dataclasses.replace(placement, kind=kind)
            if (placement.row, placement.column) == (row, column)
            and placement.kind.startswith("dummy") else placement
            for placement in placements]


def ring_of(layout, recipe):
    ring = layout.cell(f"{recipe.name}_ring")
    return ring, ring.bbox_per_layer(layout.layer(*tech.BOUNDARY))


def cut(layout, cell, specs, slot):
    for spec in specs:
        shapes = cell.shapes(layout.layer(*spec))
        kept = db.Region(shapes) - db.Region(slot)
        shapes.clear()
        shapes.insert(kept)


# SHIPPED ARRAYS
@pytest.mark.parametrize("name", list(tiler.RECIPES))
def test_shipped_array_passes(name, sizings, tmp_path):
    recipe = tiler.RECIPES[name]
    assert tap.check(recipe, drawn(recipe, sizings, tmp_path)) == []


def test_rule_does_without_the_drawing_code(good, monkeypatch):
    def broken(*args, **kwargs):
        raise AssertionError("the tap rule called the drawing code")

    monkeypatch.setattr(tiler, "floorplan", broken)
    monkeypatch.setattr(tiler, "draw", broken)
    assert tap.check(SMALL, good / f"{SMALL.name}.gds") == []


# TAP ROWS
def test_lost_tap_row_is_found(sizings, tmp_path):
    placements = planned(LARGE, sizings)
    height = LARGE.strap.geometry(sizings[LARGE.bitcell.NAME]).height
    lost = [placement for placement in placements
            if placement.row == 8 and placement.kind in ("strap", "edge_tap")]
    assert len(lost) == LARGE.columns + 4
    kept = [placement for placement in placements if placement not in lost]
    moved = shifted(kept, lost[0].y, -height)
    findings = tap.check(LARGE, drawn(LARGE, sizings, tmp_path, moved))
    assert findings == ["array_16x16_5t: tap row under row 8 missing"]


def test_extra_tap_row_is_found(sizings, tmp_path):
    placements = planned(SMALL, sizings)
    height = SMALL.strap.geometry(sizings[SMALL.bitcell.NAME]).height
    y = next(placement.y for placement in placements if placement.row == 1)
    extra = [dataclasses.replace(placement, y=y) for placement in placements
             if placement.row == tiler.BOTTOM and placement.kind in ("strap", "edge_tap")]
    moved = shifted(placements, y, height)
    findings = tap.check(SMALL, drawn(SMALL, sizings, tmp_path, moved + extra))
    assert findings == [f"array_2x2_5t: extra row at y = {y / 1000:.3f} um (4 strap_5t)"]


PEER = tiler.RECIPES["array_2x2_6t"]


def test_lost_driver_row_is_found(sizings, tmp_path):
    kept = [placement for placement in planned(PEER, sizings)
            if placement.row != tiler.DRIVER]
    findings = tap.check(PEER, drawn(PEER, sizings, tmp_path, kept))
    assert findings == ["array_2x2_6t: driver row missing"]


def test_driver_row_in_a_5t_array_is_extra(sizings, tmp_path):
    # A row of 6T drivers under a 5T array is found as an extra row
    def change(layout):
        top = layout.cell(SMALL.name)
        driver = PEER.leaves.driver.draw(layout, sizings["bitcell_6t"])
        top.insert(db.CellInstArray(driver.cell_index(), db.Trans(0, -20000)))
    findings = tap.check(SMALL, drawn(SMALL, sizings, tmp_path, change=change))
    assert findings == ["array_2x2_5t: extra row at y = -20.000 um (1 write_driver_6t)"]


# THE DRIVER ROW OF A NARROW ODD ARRAY (design review S5)
NARROW = tiler.RECIPES["array_3x5_5t_min"]


def test_narrow_odd_array_has_a_driver_over_every_live_column(sizings, tmp_path):
    assert NARROW.columns % 2 == 1
    assert NARROW.bitcell.geometry(sized_for(NARROW, sizings)).width < 5070
    path = drawn(NARROW, sizings, tmp_path)
    layout, top = tap.read_top(NARROW, path)
    _, skipped = tap.cell_names(NARROW)
    _, driver_row = tap.found_rows(layout, top, skipped)[-1]
    assert driver_row == ["blb_driver_fill_min"] + ["blb_driver_min"] * NARROW.columns \
        + ["blb_driver_fill_min"]
    assert tap.check(NARROW, path) == []


@pytest.mark.parametrize("column", [0, 4])
def test_a_driver_row_one_short_fails(sizings, tmp_path, column):
    placements = planned(NARROW, sizings)
    lost = next(placement for placement in placements
                if placement.kind == "driver" and placement.column == column)
    kept = [placement for placement in placements if placement is not lost]
    findings = tap.check(NARROW, drawn(NARROW, sizings, tmp_path, kept))
    assert findings == ["array_3x5_5t_min: driver row: 6 cells where 7 belong"]


# DUMMY VARIANTS
@pytest.mark.parametrize("row, column, kind, finding", [
    (0, tiler.LEFT, "dummy_row",
     "array_2x2_5t: row 0, column l: dummy_row_5t where dummy_col_5t belongs"),
    (tiler.BOTTOM, 1, "dummy_col",
     "array_2x2_5t: row b, column 1: dummy_col_5t where dummy_row_5t belongs"),
])
def test_wrong_dummy_is_found(row, column, kind, finding, sizings, tmp_path):
    placements = swapped(planned(SMALL, sizings), row, column, kind)
    assert tap.check(SMALL, drawn(SMALL, sizings, tmp_path, placements)) == [finding]


# GUARD RING
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_removed_ring_side_is_found(side, sizings, tmp_path):
    def remove(layout):
        ring, box = ring_of(layout, SMALL)
        width, height = box.width(), box.height()
        band = {"bottom": db.Box(0, 0, width, RING_WIDTH),
                "top": db.Box(0, height - RING_WIDTH, width, height),
                "left": db.Box(0, RING_WIDTH, RING_WIDTH, height - RING_WIDTH),
                "right": db.Box(width - RING_WIDTH, RING_WIDTH, width, height - RING_WIDTH)}[side]
        for index in layout.layer_indexes():
            shapes = ring.shapes(index)
            for shape in [shape for shape in shapes.each()
                          if band.contains(shape.bbox().center())]:
                shapes.erase(shape)

    findings = tap.check(SMALL, drawn(SMALL, sizings, tmp_path, change=remove))
    assert findings == [f"array_2x2_5t: guard ring {side} side missing"]


def test_ring_gap_of_one_grid_step_is_found(sizings, tmp_path):
    def slot(layout):
        ring, box = ring_of(layout, SMALL)
        x = box.center().x
        cut(layout, ring, [tech.TAP], db.Box(x, box.top - RING_WIDTH, x + tech.GRID, box.top))

    findings = tap.check(SMALL, drawn(SMALL, sizings, tmp_path, change=slot))
    assert len(findings) == 1
    assert findings[0].startswith("array_2x2_5t: guard ring top side has a gap at x = ")


@pytest.mark.parametrize("side", ["bottom", "left"])
@pytest.mark.parametrize("past", [0, tech.GRID])
def test_licon_run_limit(side, past, sizings, tmp_path):
    shift = tap.LICON_RUN - tech.LICON_SPACE + past

    def move(layout):
        ring, box = ring_of(layout, SMALL)
        shapes = ring.shapes(layout.layer(*tech.LICON))
        along_x = side == "bottom"
        on_side = [shape.bbox() for shape in shapes.each()
                   if (shape.bbox().top < RING_WIDTH if along_x
                       else shape.bbox().right < RING_WIDTH and shape.bbox().bottom > RING_WIDTH)]
        middle = min(on_side, key=lambda licon: (licon.center() - box.center()).length())
        cut(layout, ring, [tech.LICON], middle)
        shapes.insert(middle.moved(shift, 0) if along_x else middle.moved(0, shift))

    findings = tap.check(SMALL, drawn(SMALL, sizings, tmp_path, change=move))
    if past:
        assert len(findings) == 1
        assert findings[0].startswith(f"array_2x2_5t: guard ring {side} side has no licon at ")
    else:
        assert findings == []


def test_ring_without_its_vss_drops_is_not_on_vss(sizings, tmp_path):
    # The edge_tap cells lose their via1 and the met1 bar to the tap row
    def lift(layout):
        for spec in (tech.VIA1, tech.MET1):
            layout.cell(SMALL.leaves.edge.TAP).shapes(layout.layer(*spec)).clear()

    findings = tap.check(SMALL, drawn(SMALL, sizings, tmp_path, change=lift))
    assert findings == [f"array_2x2_5t: guard ring {side} side not connected to VSS"
                        for side in ("bottom", "top", "left", "right")]


def test_isolated_ring_side_is_not_on_vss(sizings, tmp_path):
    placements = [placement for placement in planned(SMALL, sizings)
                  if not (placement.kind == "edge_tap" and placement.column == tiler.RIGHT)]
    corner = tech.IMPLANT_ENCLOSURE + RING_TAP

    def isolate(layout):
        ring, box = ring_of(layout, SMALL)
        for y in (corner, box.top - corner - tech.GRID):
            cut(layout, ring, [tech.TAP, tech.LI, tech.MET1],
                db.Box(box.right - RING_WIDTH, y, box.right, y + tech.GRID))

    findings = tap.check(SMALL, drawn(SMALL, sizings, tmp_path, placements, isolate))
    assert [finding for finding in findings if "VSS" in finding] == [
        "array_2x2_5t: guard ring right side not connected to VSS"]
    assert len([finding for finding in findings if "right side has a gap" in finding]) == 2
    assert len(findings) == 3


# CHECKS THAT CANNOT RUN
def test_missing_gds_fails(tmp_path):
    with pytest.raises(tap.TapRuleError, match="no GDS file"):
        tap.check(SMALL, tmp_path / "array_2x2_5t.gds")


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "array_2x2_5t.gds"
    path.write_bytes(b"not a stream")
    with pytest.raises(tap.TapRuleError, match="cannot be read"):
        tap.check(SMALL, path)


def test_gds_without_the_top_cell_fails(tmp_path):
    layout = build.new_layout()
    layout.create_cell("array_2x2_6t")
    path = tmp_path / "array_2x2_5t.gds"
    layout.write(str(path))
    with pytest.raises(tap.TapRuleError, match="no top cell array_2x2_5t"):
        tap.check(SMALL, path)


def test_gds_in_another_unit_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM / 2
    layout.create_cell(SMALL.name)
    path = tmp_path / "array_2x2_5t.gds"
    layout.write(str(path))
    with pytest.raises(tap.TapRuleError, match="database unit"):
        tap.check(SMALL, path)


@pytest.mark.parametrize("cell, reason", [
    ("bitcell_5t", "cell bitcell_5t has no boundary box"),
    ("array_2x2_5t", "the top cell has no boundary box"),
])
def test_cell_without_boundary_fails(cell, reason, sizings, tmp_path):
    def strip(layout):
        layout.cell(cell).shapes(layout.layer(*tech.BOUNDARY)).clear()

    with pytest.raises(tap.TapRuleError, match=reason):
        tap.check(SMALL, drawn(SMALL, sizings, tmp_path, change=strip))


def garbled(**fields):
    recipe = dataclasses.replace(SMALL)
    for field, value in fields.items():
        object.__setattr__(recipe, field, value)
    return recipe


@pytest.mark.parametrize("recipe, reason", [
    (garbled(rows="x"), "rows"),
    (garbled(columns=0), "columns"),
    (garbled(tap_pitch=True), "tap_pitch"),
    (garbled(leaves=dataclasses.replace(tiler.LEAVES_5T, dummy_col=types.SimpleNamespace())),
     "no dummy_col cell"),
    (garbled(leaves=dataclasses.replace(tiler.LEAVES_5T, edge=types.SimpleNamespace(SIDE="s"))),
     "no edge tap cell"),
    (garbled(leaves=dataclasses.replace(tiler.LEAVES_5T, dummy_col=tiler.LEAVES_5T.dummy_row)),
     "one cell name to two kinds"),
])
def test_garbled_recipe_fails(recipe, reason, good):
    with pytest.raises(tap.TapRuleError, match=reason):
        tap.check(recipe, good / f"{SMALL.name}.gds")


# COMMAND
def test_command_counts_nothing_on_a_good_array(good, capsys):
    assert tap.main(["--gds", str(good), SMALL.name]) == 0
    out, err = capsys.readouterr()
    assert out == "missing = 0\n"
    assert err == ""


def test_command_counts_findings_and_exits_0(sizings, tmp_path, capsys):
    placements = swapped(planned(SMALL, sizings), 0, tiler.LEFT, "dummy_row")
    drawn(SMALL, sizings, tmp_path, placements)
    assert tap.main(["--gds", str(tmp_path), SMALL.name]) == 0
    out, err = capsys.readouterr()
    assert out == "missing = 1\n"
    assert err == "array_2x2_5t: row 0, column l: dummy_row_5t where dummy_col_5t belongs\n"


@pytest.mark.parametrize("arrays", [[SMALL.name, "array_2x2_6t"], ["array_nokit"]])
def test_command_without_a_gds_gives_no_figure(arrays, good, capsys):
    assert tap.main(["--gds", str(good), *arrays]) == 1
    out, err = capsys.readouterr()
    assert "missing" not in out
    assert err.startswith("tap: ")


# ARRAYS HANDED OVER
def test_arrays_come_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitcell_5t BL BLB RWL WWL VDD VSS\n.ends bitcell_5t\n"
                       ".subckt array_3x5_5t A B\n.ends array_3x5_5t\n"
                       ".SUBCKT array_2x2_6t A B\n.ends array_2x2_6t\n")
    assert tap.handed_over(str(netlist)) == ["array_3x5_5t", "array_2x2_6t"]
    assert tap.handed_over(None) == list(tiler.RECIPES)


@pytest.mark.parametrize("text", [None, ".subckt bitcell_5t BL\n.ends bitcell_5t\n", ""])
def test_a_netlist_without_arrays_gives_no_figure(text, good, tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert tap.main(["--gds", str(good)]) == 1
    assert "missing" not in capsys.readouterr().out


def test_the_netlist_picks_the_arrays_checked(good, tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {SMALL.name} A\n.ends {SMALL.name}\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert tap.main(["--gds", str(good)]) == 0
    assert capsys.readouterr().out == "missing = 0\n"
