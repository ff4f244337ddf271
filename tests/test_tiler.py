from pathlib import Path

import klayout.db as db
import pytest

from purl_tiles import netlist, sizing, tech, tiler
from purl_tiles.cells import bitcell_5t

ROOT = Path(__file__).resolve().parents[1]
RECIPE = tiler.RECIPES["array_2x2_5t"]
TERMINALS = ("drain", "gate", "source", "bulk")


@pytest.fixture(scope="module")
def sized():
    return sizing.read(ROOT / "sizing" / "bitcell_5t.toml", netlist.BITCELL_5T.device_names)


@pytest.fixture(scope="module")
def drawn(sized, tmp_path_factory):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    tiler.draw(layout, RECIPE, sized)
    path = tmp_path_factory.mktemp("gds") / "array.gds"
    layout.write(str(path))
    readback = db.Layout()
    readback.read(str(path))
    return readback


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


# GEOMETRY
def test_leaf_geometry_matches_boundary(sized, drawn):
    geometry = bitcell_5t.geometry(sized)
    assert boundary_box(drawn, "bitcell_5t") == db.Box(0, 0, geometry.width, geometry.height)


def test_array_size_matches_leaves(sized, drawn):
    cell = boundary_box(drawn, "bitcell_5t")
    strap = boundary_box(drawn, "strap_5t")
    width = RECIPE.columns * cell.width()
    height = RECIPE.rows * cell.height() + 2 * strap.height()

    _, size = tiler.floorplan(RECIPE, sized)
    assert size == (width, height)
    assert boundary_box(drawn, RECIPE.name) == db.Box(0, 0, width, height)
    top = drawn.cell(RECIPE.name)
    assert top.bbox_per_layer(drawn.layer(*tech.BOUNDARY)) == db.Box(0, 0, width, height)


def test_placements_tile_array(sized, drawn):
    boxes = {"bitcell": boundary_box(drawn, "bitcell_5t"), "strap": boundary_box(drawn, "strap_5t")}
    placements, (width, height) = tiler.floorplan(RECIPE, sized)

    # floorplan against the leaf boundaries
    for column in range(RECIPE.columns):
        y = 0
        stacked = sorted((p for p in placements if p.column == column), key=lambda p: p.y)
        for placement in stacked:
            assert (placement.x, placement.y) == (column * boxes["bitcell"].width(), y)
            y += boxes[placement.kind].height()
        assert y == height

    # drawn instances against the floorplan
    layer = drawn.layer(*tech.BOUNDARY)
    placed = [instance.cell.bbox_per_layer(layer).transformed(instance.trans)
              for instance in drawn.cell(RECIPE.name).each_inst()]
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
