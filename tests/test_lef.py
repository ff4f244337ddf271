import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from purl_tiles import build, tech, tiler
from purl_tiles.cells import thin_cell
from purl_tiles.views import lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VIEWS = ROOT / "views" / "lef"
BUILT = ROOT / "build" / "gds"
RECIPE = tiler.RECIPES["array_3x5_5t"]
TECH_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
WORDLINE_HALF = thin_cell.MET2_LINE // 2
LEF_NAMES = {tech.LI: "li1", tech.MET1: "met1", tech.MET2: "met2"}


# LEF READER
def shapes(body):
    """(layer, rectangle in um) of each RECT in BODY."""
    found, layer = [], None
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.append((layer, tuple(float(word) for word in words[1:5])))
    return found


def parse(text):
    """SIZE, ORIGIN and CLASS of the macro, its PINs with DIRECTION, USE and
    shapes, and its OBS rectangles by layer."""
    macro = {key: re.search(rf"^  {key} (.*) ;$", text, re.M).group(1).split()
             for key in ("SIZE", "ORIGIN", "CLASS")}
    macro["pin names"] = re.findall(r"^  PIN (\S+)$", text, re.M)
    macro["pins"] = {}
    for pin in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        body = pin.group(2)
        macro["pins"][pin.group(1)] = {
            "DIRECTION": re.search(r"DIRECTION (\S+) ;", body).group(1),
            "USE": re.search(r"USE (\S+) ;", body).group(1),
            "shapes": shapes(body)}
    macro["obs"] = {}
    for layer, box in shapes(re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S).group(1)):
        macro["obs"].setdefault(layer, []).append(box)
    return macro


def size_of(text):
    width, _, height = parse(text)["SIZE"]
    return float(width), float(height)


# LAYOUTS
def drawn(recipe, path, change=None):
    layout = build.new_layout()
    tiler.draw(layout, recipe, build.recipe_sizing(recipe, ROOT)[1])
    if change:
        change(layout)
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def array_gds(tmp_path_factory):
    return drawn(RECIPE, tmp_path_factory.mktemp("gds") / f"{RECIPE.name}.gds")


@pytest.fixture(scope="module")
def array_lef(array_gds):
    return parse(lef.lef(array_gds, RECIPE))


def top_labels(path, name):
    """{text: (LEF layer, point in um)} of the labels in the top cell."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    found = {}
    for metal, spec in tech.LABELS.items():
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                found[shape.text.string] = (LEF_NAMES[metal],
                                            (tech.um(shape.text.x), tech.um(shape.text.y)))
    return found


def texts_on(layout, name, spec):
    top = layout.cell(name)
    return top, [shape for shape in top.shapes(layout.layer(*spec)).each() if shape.is_text()]


def drop_label(text):
    def change(layout):
        for metal, spec in tech.LABELS.items():
            top, shapes = texts_on(layout, RECIPE.name, spec)
            for shape in shapes:
                if shape.text.string == text:
                    top.shapes(layout.layer(*spec)).erase(shape)
    return change


def add_label(text, metal, x, y, half=115):
    def change(layout):
        top = layout.cell(RECIPE.name)
        top.shapes(layout.layer(*tech.LABELS[metal])).insert(db.Text(text, db.Trans(x, y)))
        top.shapes(layout.layer(*tech.PINS[metal])).insert(
            db.Box(x - half, y - half, x + half, y + half))
    return change


def move_pin_under(text, dx):
    """The pin shape under TEXT's label moved DX nm to the right."""
    def change(layout):
        for metal, spec in tech.LABELS.items():
            top, shapes = texts_on(layout, RECIPE.name, spec)
            for shape in shapes:
                if shape.text.string != text:
                    continue
                point = db.Point(shape.text.x, shape.text.y)
                pins = top.shapes(layout.layer(*tech.PINS[metal]))
                for pin in list(pins.each()):
                    if pin.bbox().contains(point):
                        pins.replace(pin, pin.bbox().moved(dx, 0))
    return change


# PINS AND SIZE
def test_every_port_has_a_pin_and_every_pin_is_a_port(array_lef):
    ports = tiler.array_ports(RECIPE)
    pins = array_lef["pin names"]
    assert [port for port in ports if port not in pins] == []
    assert [pin for pin in pins if pin not in ports] == []
    assert len(pins) == len(ports) == 25


def test_each_pin_lies_on_the_layer_of_its_label_over_the_label(array_gds, array_lef):
    labels = top_labels(array_gds, RECIPE.name)
    for name, pin in array_lef["pins"].items():
        layer, (x, y) = labels[name]
        assert pin["shapes"], name
        for shape_layer, (left, bottom, right, top) in pin["shapes"]:
            assert shape_layer == layer, name
            assert left <= x <= right and bottom <= y <= top, name
    assert {layer for layer, _ in labels.values()} == {"met1", "met2"}


@pytest.mark.parametrize("port, direction, use", [
    ("BL[0]", "INOUT", "SIGNAL"), ("BLB[4]", "INOUT", "SIGNAL"),
    ("RWL[2]", "INPUT", "SIGNAL"), ("WWL[0]", "INPUT", "SIGNAL"),
    ("PCHG_B", "INPUT", "SIGNAL"), ("WE", "INPUT", "SIGNAL"), ("DIN[3]", "INPUT", "SIGNAL"),
    ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND"),
])
def test_pin_directions(array_lef, port, direction, use):
    pin = array_lef["pins"][port]
    assert (pin["DIRECTION"], pin["USE"]) == (direction, use)


def test_the_word_line_of_the_6t_is_an_input():
    assert lef.direction("WL[7]") == ("INPUT", "SIGNAL")
    with pytest.raises(lef.LefError, match="port QB has no known direction"):
        lef.direction("QB")


def test_size_is_the_drawn_boundary(array_gds, array_lef):
    layout = db.Layout()
    layout.read(str(array_gds))
    top = layout.cell(RECIPE.name)
    box = db.Region(top.shapes(layout.layer(*tech.BOUNDARY))).bbox()
    assert array_lef["SIZE"] == [f"{tech.um(box.width()):g}", "BY", f"{tech.um(box.height()):g}"]
    assert array_lef["SIZE"] == ["44.72", "BY", "17.64"]
    assert array_lef["ORIGIN"] == ["0", "0"]
    assert array_lef["CLASS"] == ["BLOCK"]


def test_obstructions_keep_a_spacing_clear_of_the_pins(array_lef):
    spaces = {"li1": tech.LI_SPACE, "met1": tech.MET1_SPACE, "met2": tech.MET2_SPACE}
    assert set(array_lef["obs"]) == {"li1", "met1", "met2"}
    for name, pin in array_lef["pins"].items():
        for layer, box in pin["shapes"]:
            clear = db.Box(*(tech.nm(value) for value in box)).enlarged(spaces[layer],
                                                                        spaces[layer])
            near = [obs for obs in array_lef["obs"][layer]
                    if db.Box(*(tech.nm(value) for value in obs)).overlaps(clear)]
            assert near == [], name


# RECTANGLES
COMB = [db.Box(0, 0, 100, 10), *(db.Box(x, 10, x + 10, 50) for x in (0, 30, 60, 90))]


@pytest.mark.parametrize("turn", [db.Trans(), db.Trans(db.Trans.R90)])
def test_rectangles_take_the_cut_with_fewer_pieces_either_way(turn):
    shape = db.Region([box.transformed(turn) for box in COMB])
    boxes = lef.rectangles(shape)
    assert len(boxes) == 5
    assert (db.Region(boxes) ^ shape).is_empty()
    assert sum(box.area() for box in boxes) == shape.area()


def test_rectangles_refuse_a_slanted_edge():
    triangle = db.Region(db.Polygon([db.Point(0, 0), db.Point(100, 0), db.Point(0, 100)]))
    with pytest.raises(lef.LefError, match="neither horizontal nor vertical"):
        lef.rectangles(triangle)


# REFUSALS
def renamed(layout):
    layout.cell(RECIPE.name).name = "array_other"


def unbounded(layout):
    layout.cell(RECIPE.name).shapes(layout.layer(*tech.BOUNDARY)).clear()


@pytest.mark.parametrize("change, message", [
    (renamed, "has no top cell array_3x5_5t"),
    (unbounded, "array_3x5_5t: no boundary box on layer 235/4 in the top cell"),
    (drop_label("WE"), "array_3x5_5t: the ports WE of the recipe have no label"),
    (lambda layout: (drop_label("DIN[4]")(layout), drop_label("BL[0]")(layout)),
     "array_3x5_5t: the ports BL[0], DIN[4] of the recipe have no label"),
    (add_label("RBL[0]", tech.MET2, 250, 9000),
     "array_3x5_5t: the labels RBL[0] name no port of the recipe"),
    (move_pin_under("PCHG_B", WORDLINE_HALF + 5),
     "array_3x5_5t: the label PCHG_B on met2 at (0.250, 0.695) um has no pin shape on "
     "69/16 under it"),
])
def test_a_wrong_layout_is_refused_with_its_message(tmp_path, change, message):
    path = drawn(RECIPE, tmp_path / "array.gds", change)
    with pytest.raises(lef.LefError) as refused:
        lef.lef(path, RECIPE)
    assert message in str(refused.value)
    assert "\n" not in str(refused.value)


def test_a_label_on_the_edge_of_its_pin_shape_is_taken(tmp_path):
    path = drawn(RECIPE, tmp_path / "array.gds", move_pin_under("PCHG_B", WORDLINE_HALF))
    pin = parse(lef.lef(path, RECIPE))["pins"]["PCHG_B"]
    assert pin["shapes"][0][1][0] == 0.25


def test_a_recipe_of_other_ports_is_refused(array_gds):
    peer = tiler.Recipe(RECIPE.name, rows=3, columns=5, tap_pitch=8, leaves=tiler.LEAVES_6T)
    with pytest.raises(lef.LefError, match="the labels RWL\\[0\\], RWL\\[1\\]"):
        lef.lef(array_gds, peer)


def test_missing_and_garbled_files_are_refused(tmp_path):
    with pytest.raises(lef.LefError, match="no GDS file"):
        lef.lef(tmp_path / "nowhere.gds", RECIPE)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS stream\n" * 8)
    with pytest.raises(lef.LefError, match="cannot be read"):
        lef.lef(garbled, RECIPE)


def test_the_command_prints_one_line_and_fails(tmp_path, capsys, array_gds):
    out = tmp_path / "out.lef"
    assert lef.main([str(array_gds), "array_2x2_5t", str(out)]) == 1
    printed = capsys.readouterr().err
    assert printed.startswith("lef: array_2x2_5t: ") and printed.count("\n") == 1
    assert not out.exists()
    assert lef.main([str(array_gds), "array_9x9_5t", str(out)]) == 1
    assert "lef: no recipe array_9x9_5t" in capsys.readouterr().err
    assert lef.main([str(array_gds), RECIPE.name, str(out)]) == 0
    assert out.read_text() == lef.lef(array_gds, RECIPE)


# COMMITTED VIEWS
@pytest.mark.parametrize("name", sorted(tiler.RECIPES))
def test_the_committed_view_is_the_generator_output_of_the_build(name):
    gds = BUILT / f"{name}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds.relative_to(ROOT)} is missing: run make views first")
    committed = VIEWS / f"{name}.lef"
    assert committed.is_file(), f"views/lef/{name}.lef is not committed"
    text = committed.read_text()
    assert text.splitlines()[0].startswith(f"# {name}: written by purl_tiles/views/lef.py")
    same = text == lef.lef(gds, name)
    assert same, \
        f"views/lef/{name}.lef differs from the LEF of build/gds/{name}.gds: rewrite it with " \
        f"python3 -m purl_tiles.views.lef build/gds/{name}.gds {name} views/lef/{name}.lef"


# OPENROAD
def tech_lef():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    path = Path(os.environ["PDK_ROOT"]) / TECH_LEF
    if not path.is_file():
        pytest.fail(f"the kit's technology LEF {path} is missing")
    return path


def test_units_and_layers_are_those_of_the_kit_technology_lef():
    kit = tech_lef().read_text()
    ours = (VIEWS / f"{RECIPE.name}.lef").read_text()
    units = r"DATABASE\s+MICRONS\s+(\d+)\s*;"
    assert re.search(units, ours).group(1) == re.search(units, kit).group(1) == "1000"
    routing = set(re.findall(r"LAYER\s+(\S+)\s+TYPE\s+ROUTING\s*;", kit))
    assert set(re.findall(r"LAYER\s+(\S+)\s*;", ours)) <= routing


@pytest.mark.parametrize("name", sorted(tiler.RECIPES))
def test_openroad_places_the_array(tmp_path, name):
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on the path")
    view = VIEWS / f"{name}.lef"
    environment = {**os.environ, "TECH_LEF": str(tech_lef()), "ARRAY_LEF": str(view),
                   "ARRAY": name}
    run = subprocess.run([openroad, "-exit", "-no_init", str(CASES / "place_macro.tcl")],
                         cwd=tmp_path, env=environment, capture_output=True, text=True,
                         timeout=120)
    printed = run.stdout + run.stderr
    assert run.returncode == 0, printed
    assert "[ERROR" not in printed and not re.search(r"^Error", printed, re.M), printed

    width, height = size_of(view.read_text())
    size = re.search(rf"^macro {name} size (\S+) BY (\S+) um$", printed, re.M)
    assert size, printed
    assert (float(size.group(1)), float(size.group(2))) == (width, height)
    placed = re.search(r"^placed u_array at (\S+) (\S+) um, R0, (\S+)$", printed, re.M)
    box = re.search(r"^placed box (\S+) BY (\S+) um$", printed, re.M)
    die = re.search(r"^die (\S+) BY (\S+) um$", printed, re.M)
    assert placed and box and die, printed
    assert (float(box.group(1)), float(box.group(2))) == (width, height)
    x, y = float(placed.group(1)), float(placed.group(2))
    assert 0 < x and x + width < float(die.group(1)) and 0 < y and y + height < float(die.group(2))
    assert placed.group(3) in ("FIRM", "LOCKED", "FIXED")
