from pathlib import Path

import klayout.db as db
import pytest

from purl_tiles import netlist, sizing, tech, tiler

ROOT = Path(__file__).resolve().parents[1]
RECIPE = tiler.RECIPES["array_2x2_5t"]
TERMINALS = ("drain", "gate", "source", "bulk")


def read_sizing(recipe):
    name = recipe.bitcell.NAME
    return sizing.read(ROOT / "sizing" / f"{name}.toml", netlist.TOPOLOGIES[name].device_names)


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
    assert reaches(text, RECIPE.name, "BL[0]") == {("Xr0c0/XM2", "drain"), ("Xr1c0/XM2", "drain")}


def test_swapped_leaf_ports_move_bl_to_m4(sized):
    ports = ("BLB", "BL", "RWL", "WWL", "VDD", "VSS")
    text = tiler.spice(RECIPE, sized, "sizing/bitcell_5t.toml", leaf_ports=ports)
    assert reaches(text, RECIPE.name, "BL[0]") == {("Xr0c0/XM4", "drain"), ("Xr1c0/XM4", "drain")}


def test_6t_bit_lines_reach_both_access_devices_and_wl_both_gates():
    recipe = tiler.RECIPES["array_2x2_6t"]
    text = tiler.spice(recipe, read_sizing(recipe), "sizing/bitcell_6t.toml")
    assert reaches(text, recipe.name, "BL[1]") == {("Xr0c1/XM2", "drain"), ("Xr1c1/XM2", "drain")}
    assert reaches(text, recipe.name, "BLB[1]") == {("Xr0c1/XM4", "drain"),
                                                     ("Xr1c1/XM4", "drain")}
    assert reaches(text, recipe.name, "WL[1]") == {("Xr1c0/XM2", "gate"), ("Xr1c0/XM4", "gate"),
                                                   ("Xr1c1/XM2", "gate"), ("Xr1c1/XM4", "gate")}
    assert tiler.array_ports(recipe) == ["BL[0]", "BL[1]", "BLB[0]", "BLB[1]", "WL[0]", "WL[1]",
                                         "VDD", "VSS"]


# GEOMETRY
def test_leaf_geometry_matches_boundary(tiled):
    recipe, sized, drawn = tiled
    geometry = recipe.bitcell.geometry(sized)
    assert boundary_box(drawn, recipe.bitcell.NAME) == db.Box(0, 0, geometry.width,
                                                              geometry.height)


def test_array_size_matches_leaves(tiled):
    recipe, sized, drawn = tiled
    cell = boundary_box(drawn, recipe.bitcell.NAME)
    strap = boundary_box(drawn, recipe.strap.NAME)
    width = recipe.columns * cell.width()
    height = recipe.rows * cell.height() + 2 * strap.height()

    _, size = tiler.floorplan(recipe, sized)
    assert size == (width, height)
    assert boundary_box(drawn, recipe.name) == db.Box(0, 0, width, height)
    top = drawn.cell(recipe.name)
    assert top.bbox_per_layer(drawn.layer(*tech.BOUNDARY)) == db.Box(0, 0, width, height)


def test_placements_tile_array(tiled):
    recipe, sized, drawn = tiled
    boxes = {"bitcell": boundary_box(drawn, recipe.bitcell.NAME),
             "strap": boundary_box(drawn, recipe.strap.NAME)}
    placements, (width, height) = tiler.floorplan(recipe, sized)

    # floorplan against the leaf boundaries
    for column in range(recipe.columns):
        y = 0
        stacked = sorted((p for p in placements if p.column == column), key=lambda p: p.y)
        for placement in stacked:
            assert (placement.x, placement.y) == (column * boxes["bitcell"].width(), y)
            y += boxes[placement.kind].height()
        assert y == height

    # drawn instances against the floorplan
    layer = drawn.layer(*tech.BOUNDARY)
    placed = [instance.cell.bbox_per_layer(layer).transformed(instance.trans)
              for instance in drawn.cell(recipe.name).each_inst()]
    planned = [db.Box(p.x, p.y, p.x + boxes[p.kind].width(), p.y + boxes[p.kind].height())
               for p in placements]
    assert sorted(map(corners, placed)) == sorted(map(corners, planned))

    # no gaps, no overlaps
    outline = db.Region(db.Box(0, 0, width, height))
    assert sum(tile.area() for tile in placed) == width * height
    assert (db.Region(placed) ^ outline).is_empty()


# RECIPE CHECKS
@pytest.mark.parametrize("pitch", [1, 3, 5])
def test_odd_tap_pitch_rejected(pitch):
    with pytest.raises(ValueError, match="tap pitch"):
        tiler.Recipe("odd", rows=4, columns=4, tap_pitch=pitch)


@pytest.mark.parametrize("rows, columns", [(1, 2), (2, 1), (17, 2), (2, 17), (0, 0)])
def test_shape_outside_range_rejected(rows, columns):
    with pytest.raises(ValueError, match="from 2 to 16"):
        tiler.Recipe("shape", rows=rows, columns=columns, tap_pitch=2)


@pytest.mark.parametrize("rows, columns", [(2, 2), (16, 16), (2, 16)])
def test_shape_at_range_ends_accepted(rows, columns):
    tiler.Recipe("shape", rows=rows, columns=columns, tap_pitch=2)
