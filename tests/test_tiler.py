from pathlib import Path

import klayout.db as db
import pytest

from purl_tiles import build, tech, tiler
from purl_tiles.cells import edge
from purl_tiles.primitives import guard_ring

ROOT = Path(__file__).resolve().parents[1]
RECIPE = tiler.RECIPES["array_2x2_5t"]
TERMINALS = ("drain", "gate", "source", "bulk")


def read_sizing(recipe):
    return build.recipe_sizing(recipe, ROOT)[1]


@pytest.fixture(scope="module")
def sized():
    return read_sizing(RECIPE)


@pytest.fixture(scope="module", params=sorted(tiler.RECIPES))
def tiled(request, tmp_path_factory):
    """(recipe, sizing, layout read back from GDS) of each shipped array."""
    recipe = tiler.RECIPES[request.param]
    sized = read_sizing(recipe)
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    tiler.draw(layout, recipe, sized)
    path = tmp_path_factory.mktemp("gds") / f"{recipe.name}.gds"
    layout.write(str(path))
    readback = db.Layout()
    readback.read(str(path))
    return recipe, sized, readback


def boundary_box(layout, name):
    cell = layout.cell(name)
    shapes = list(cell.shapes(layout.layer(*tech.BOUNDARY)).each())
    assert len(shapes) == 1
    return shapes[0].box


def corners(box):
    return box.left, box.bottom, box.right, box.top


# NETLIST RESOLVER
def subcircuits(text):
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = found[words[1]] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append([word for word in words if "=" not in word])
    return found


def reaches(text, top, net):
    cells = subcircuits(text)

    def walk(name, net, path):
        hits = set()
        for words in cells[name][1]:
            instance, nodes, model = words[0], words[1:-1], words[-1]
            if model in cells:
                for port, node in zip(cells[model][0], nodes):
                    if node == net:
                        hits |= walk(model, port, path + (instance,))
            else:
                hits |= {("/".join(path + (instance,)), terminal)
                         for terminal, node in zip(TERMINALS, nodes) if node == net}
        return hits

    return walk(top, net, ())


def test_bl_reaches_m2_drains(sized):
    text = tiler.spice(RECIPE, sized, "sizing/bitcell_5t.toml")
    assert reaches(text, RECIPE.name, "BL[0]") == {
        ("Xr0c0/XM2", "drain"), ("Xr1c0/XM2", "drain"),
        ("Xrbc0/XM2", "drain"), ("Xrtc0/XM2", "drain"),
        ("Xrpc0/XM1", "drain"), ("Xrpc0/XM2", "drain"),
        ("Xrwc0/XMN6A", "drain"), ("Xrwc0/XMN6B", "drain"), ("Xrwc0/XMP6", "drain")}


def test_swapped_leaf_ports_move_bl_to_m4(sized):
    ports = ("BLB", "BL", "RWL", "WWL", "VDD", "VSS")
    text = tiler.spice(RECIPE, sized, "sizing/bitcell_5t.toml", leaf_ports=ports)
    assert {("Xr0c0/XM4", "drain"), ("Xr1c0/XM4", "drain")} <= reaches(text, RECIPE.name, "BL[0]")
    assert not {("Xr0c0/XM2", "drain"), ("Xr1c0/XM2", "drain")} & reaches(text, RECIPE.name,
                                                                             "BL[0]")


def test_6t_bit_lines_reach_both_access_devices_and_wl_both_gates():
    recipe = tiler.RECIPES["array_2x2_6t"]
    text = tiler.spice(recipe, read_sizing(recipe), "sizing/bitcell_6t.toml")
    dummies = {(f"Xr{row}c1/XM{device}", "drain") for row in "bt" for device in (2, 4)}
    assert reaches(text, recipe.name, "BL[1]") == {("Xr0c1/XM2", "drain"), ("Xr1c1/XM2", "drain"),
                                                   *[d for d in dummies if "XM2" in d[0]],
                                                   *[(f"Xrpc1/XM{finger}", "drain")
                                                     for finger in (1, 2, 3)],
                                                   ("Xrwc1/XMN2", "drain")}
    assert reaches(text, recipe.name, "BLB[1]") == {("Xr0c1/XM4", "drain"),
                                                    ("Xr1c1/XM4", "drain"),
                                                    *[d for d in dummies if "XM4" in d[0]],
                                                    *[(f"Xrpc1/XM{finger}", "drain")
                                                      for finger in (4, 5, 6)],
                                                    ("Xrwc1/XMN4", "drain")}
    assert reaches(text, recipe.name, "WL[1]") == {
        (f"Xr1c{column}/XM{device}", "gate") for column in ("l", 0, 1, "r") for device in (2, 4)}
    assert tiler.array_ports(recipe) == ["BL[0]", "BL[1]", "BLB[0]", "BLB[1]", "WL[0]", "WL[1]",
                                         "PCHG_B", "WE", "DIN[0]", "DIN[1]", "VDD", "VSS"]


@pytest.mark.parametrize("name", sorted(tiler.RECIPES))
def test_dummy_columns_keep_off_the_bit_lines(name):
    recipe = tiler.RECIPES[name]
    text = tiler.spice(recipe, read_sizing(recipe), "test")
    for column in range(recipe.columns):
        for line in ("BL", "BLB"):
            reached = {instance.split("/")[0] for instance, _ in
                       reaches(text, recipe.name, f"{line}[{column}]")}
            assert not {name for name in reached if name.endswith(("cl", "cr"))}
            charged = line in recipe.leaves.precharge.NETS     # the 5T precharges BL alone
            rows = [*recipe.row_labels(), *(["p"] if charged else []),
                    *(["w"] if recipe.leaves.driver is not None else [])]
            assert reached == {f"Xr{row}c{column}" for row in rows}


@pytest.mark.parametrize("name", ["array_2x2_5t", "array_8x8_6t"])
def test_pchg_b_reaches_every_precharge_gate_and_nothing_else(name):
    recipe = tiler.RECIPES[name]
    text = tiler.spice(recipe, read_sizing(recipe), "test")
    fingers = 2 if recipe.leaves is tiler.LEAVES_5T else 6
    assert reaches(text, recipe.name, "PCHG_B") == {
        (f"Xrpc{column}/XM{finger}", "gate") for column in range(recipe.columns)
        for finger in range(1, fingers + 1)}


@pytest.mark.parametrize("name", sorted(tiler.RECIPES))
def test_dummy_rows_hold_their_word_gates_on_vss(name):
    recipe = tiler.RECIPES[name]
    text = tiler.spice(recipe, read_sizing(recipe), "test")
    on_vss = reaches(text, recipe.name, "VSS")
    for row in ("b", "t"):
        for column in recipe.column_labels():
            for device in (2, 4):
                assert (f"Xr{row}c{column}/XM{device}", "gate") in on_vss
    # the live word lines reach no dummy row
    for word in recipe.wordlines:
        for row in range(recipe.rows):
            reached = reaches(text, recipe.name, f"{word}[{row}]")
            assert {instance.split("/")[0] for instance, _ in reached} == {
                f"Xr{row}c{column}" for column in recipe.column_labels()}


# GEOMETRY
def test_leaf_geometry_matches_boundary(tiled):
    recipe, sized, drawn = tiled
    geometry = recipe.bitcell.geometry(sized)
    for leaf in (recipe.bitcell, recipe.leaves.dummy_row, recipe.leaves.dummy_col):
        assert boundary_box(drawn, recipe.leaf_name(leaf.NAME)) == \
            db.Box(0, 0, geometry.width, geometry.height)


# Hand counts: columns and rows with their dummies, tap rows at a pitch of 8
@pytest.mark.parametrize("name, columns, rows, taps", [
    ("array_3x5_5t", 7, 5, 2),
    ("array_16x16_5t", 18, 18, 3),
    ("array_2x2_6t", 4, 4, 2),
])
def test_array_size_by_hand(name, columns, rows, taps, tmp_path):
    recipe = tiler.RECIPES[name]
    sized = read_sizing(recipe)
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    tiler.draw(layout, recipe, sized)
    cell = boundary_box(layout, recipe.bitcell.NAME)
    strap = boundary_box(layout, recipe.strap.NAME)
    side = boundary_box(layout, recipe.leaves.edge.SIDE)
    charge = boundary_box(layout, recipe.leaves.precharge.NAME)
    driver = recipe.leaves.driver
    periphery = charge.height() + (0 if driver is None else
                                   boundary_box(layout, driver.NAME).height())
    ring = layout.cell(f"{name}_ring").bbox_per_layer(layout.layer(*tech.TAP))

    # Edge columns on both sides; above and below, the ring's tap and its gap
    # to the precharge row and the top tap row
    margin = ring.bottom + guard_ring.RING_TAP + edge.END_GAP
    width = 2 * side.width() + columns * cell.width()
    height = 2 * margin + periphery + rows * cell.height() + taps * strap.height()
    assert boundary_box(layout, name) == db.Box(0, 0, width, height)
    assert tiler.floorplan(recipe, sized)[1] == (width, height)
    assert ring == db.Box(tech.IMPLANT_ENCLOSURE, tech.IMPLANT_ENCLOSURE,
                          width - tech.IMPLANT_ENCLOSURE, height - tech.IMPLANT_ENCLOSURE)


def test_3x5_and_16x16_in_nanometres():
    # 6.190 x 1.040 um bitcells, 1.620 um tap rows, a 1.500 um precharge row,
    # a 6.690 um driver row, 0.695 um edges and 0.505 um margins
    sized = read_sizing(RECIPE)
    assert tiler.floorplan(tiler.RECIPES["array_3x5_5t"], sized)[1] == (
        2 * 695 + 7 * 6190, 2 * 505 + 1500 + 5 * 1040 + 2 * 1620 + 6690)
    assert tiler.floorplan(tiler.RECIPES["array_16x16_5t"], sized)[1] == (
        2 * 695 + 18 * 6190, 2 * 505 + 1500 + 18 * 1040 + 3 * 1620 + 6690)


def test_placements_tile_array(tiled):
    recipe, sized, drawn = tiled
    names = {"bitcell": recipe.bitcell.NAME, "dummy_row": recipe.leaves.dummy_row.NAME,
             "dummy_col": recipe.leaves.dummy_col.NAME, "strap": recipe.strap.NAME,
             "precharge": recipe.leaves.precharge.NAME,
             "precharge_fill": recipe.leaves.precharge.FILL,
             "edge_side": recipe.leaves.edge.SIDE, "edge_tap": recipe.leaves.edge.TAP,
             "edge_precharge": recipe.leaves.edge.PRECHARGE}
    if recipe.leaves.driver is not None:
        names.update({"driver": recipe.leaves.driver.NAME,
                      "driver_fill": recipe.leaves.driver.FILL,
                      "edge_driver": recipe.leaves.driver.EDGE})
    boxes = {kind: boundary_box(drawn, recipe.leaf_name(name)) for kind, name in names.items()}
    placements, (width, height) = tiler.floorplan(recipe, sized)

    # every column, bottom to top, from the lower margin to the upper one
    for column in ["l", *range(recipe.columns), "r"]:
        stacked = sorted((p for p in placements if p.column == column
                          and not p.kind.startswith("edge")), key=lambda p: p.y)
        y = edge.MARGIN
        for placement in stacked:
            assert placement.y == y
            y += boxes[placement.kind].height()
        assert y == height - edge.MARGIN

    # drawn instances against the floorplan, the ring aside
    layer = drawn.layer(*tech.BOUNDARY)
    placed = [instance.cell.bbox_per_layer(layer).transformed(instance.trans)
              for instance in drawn.cell(recipe.name).each_inst()
              if not instance.cell.name.endswith("_ring")]
    planned = [db.Box(p.x, p.y, p.x + boxes[p.kind].width(), p.y + boxes[p.kind].height())
               for p in placements]
    assert sorted(map(corners, placed)) == sorted(map(corners, planned))

    # no gaps, no overlaps between the margins
    core = db.Region(db.Box(0, edge.MARGIN, width, height - edge.MARGIN))
    assert sum(tile.area() for tile in placed) == core.area()
    assert (db.Region(placed) ^ core).is_empty()


def test_dummies_sit_where_the_recipe_names_them():
    recipe = tiler.RECIPES["array_3x5_5t"]
    placements, _ = tiler.floorplan(recipe, read_sizing(recipe))
    kinds = {(p.row, p.column): p.kind for p in placements
             if p.kind in ("bitcell", "dummy_row", "dummy_col")}
    assert {place for place, kind in kinds.items() if kind == "dummy_row"} == {
        (row, column) for row in "bt" for column in ["l", 0, 1, 2, 3, 4, "r"]}
    assert {place for place, kind in kinds.items() if kind == "dummy_col"} == {
        (row, column) for row in range(3) for column in "lr"}
    assert len(kinds) == 5 * 7


def test_precharge_row_under_the_bottom_tap_row():
    recipe = tiler.RECIPES["array_3x5_5t"]
    placements, _ = tiler.floorplan(recipe, read_sizing(recipe))
    bottom = sorted(placements, key=lambda p: (p.y, p.x))
    row = [p for p in bottom if p.y == edge.MARGIN and not p.kind.startswith("edge")]
    assert [p.kind for p in row] == ["precharge_fill"] + ["precharge"] * 5 + ["precharge_fill"]
    straps = min(p.y for p in placements if p.kind == "strap")
    assert straps == edge.MARGIN + recipe.leaves.precharge.geometry(read_sizing(recipe)).height


def test_driver_row_over_the_top_tap_row_of_the_6t_arrays_only():
    for name, recipe in tiler.RECIPES.items():
        placements, (_, height) = tiler.floorplan(recipe, read_sizing(recipe))
        row = sorted((p for p in placements if p.row == tiler.DRIVER
                      and not p.kind.startswith("edge")), key=lambda p: p.x)
        if recipe.leaves.driver is None:
            assert row == []
            continue
        assert [p.kind for p in row] == ["driver_fill"] + ["driver"] * recipe.columns \
            + ["driver_fill"]
        driver = recipe.leaves.driver.geometry(read_sizing(recipe))
        assert {p.y for p in row} == {height - edge.MARGIN - driver.height}


def test_6t_driver_height_by_hand():
    # MP1 from 0.300 to 1.300 um, its DIN pad 0.320 over it, MN1 from 1.895 um
    # (pad, licon.14), the chain's low pads 0.505 um over MN1, the chain 2.0 um
    # from 3.675 um, the WE pad 0.275 um over it and 0.190 um to the edge
    recipe = tiler.RECIPES["array_2x2_6t"]
    driver = recipe.leaves.driver.geometry(read_sizing(recipe))
    assert (driver.p_band, driver.n_band, driver.chain_band) == (
        (300, 1300), (1895, 2895), (3675, 5675))
    assert (driver.y_low_pads, driver.wordlines["WE"], driver.height) == (3400, 5950, 6140)


@pytest.mark.parametrize("name", ["array_2x2_6t", "array_8x8_6t"])
def test_we_and_din_reach_their_driver_gates(name):
    recipe = tiler.RECIPES[name]
    text = tiler.spice(recipe, read_sizing(recipe), "test")
    assert reaches(text, recipe.name, "WE") == {
        (f"Xrwc{column}/X{device}", "gate") for column in range(recipe.columns)
        for device in ("MN2", "MN4")}
    for column in range(recipe.columns):
        assert reaches(text, recipe.name, f"DIN[{column}]") == {
            (f"Xrwc{column}/X{device}", "gate") for device in ("MP1", "MN1", "MN5")}


def test_tap_rows_at_the_pitch():
    recipe = tiler.RECIPES["array_16x16_5t"]
    placements, _ = tiler.floorplan(recipe, read_sizing(recipe))
    rows = sorted({(p.y, p.row) for p in placements if p.kind == "strap"})
    assert [row for _, row in rows] == ["b", 8, None]


# RECIPE CHECKS
# A pitch of P rows leaves P + 1 rows (one a dummy) between two tap rows.
# With 1.040 um rows and 0.955 um from a tap row's edge into its farther
# tap, 27 rows reach 14.995 um and 28 rows 15.515 um.
@pytest.mark.parametrize("pitch, fits", [(26, True), (27, False), (25, True)])
def test_tap_pitch_against_the_latchup_reach(pitch, fits):
    recipe = tiler.Recipe("reach", rows=16, columns=2, tap_pitch=pitch)
    sized = read_sizing(recipe)
    assert tiler.latchup_distance(recipe, sized) == 27 * 520 + 955 + (pitch - 26) * 520
    if fits:
        tiler.floorplan(recipe, sized)
    else:
        with pytest.raises(ValueError, match="latch-up reach"):
            tiler.floorplan(recipe, sized)


@pytest.mark.parametrize("pitch", [0, -2])
def test_tap_pitch_under_one_row_rejected(pitch):
    with pytest.raises(ValueError, match="tap pitch"):
        tiler.Recipe("none", rows=4, columns=4, tap_pitch=pitch)


@pytest.mark.parametrize("rows, columns", [(1, 2), (2, 1), (17, 2), (2, 17), (0, 0)])
def test_shape_outside_range_rejected(rows, columns):
    with pytest.raises(ValueError, match="from 2 to 16"):
        tiler.Recipe("shape", rows=rows, columns=columns, tap_pitch=2)


@pytest.mark.parametrize("rows, columns", [(2, 2), (16, 16), (2, 16)])
def test_shape_at_range_ends_accepted(rows, columns):
    tiler.Recipe("shape", rows=rows, columns=columns, tap_pitch=2)
