from pathlib import Path

import klayout.db as db
import pytest

from purl_tiles import build, tech
from purl_tiles.benches import flatten

ROOT = Path(__file__).resolve().parents[1]
OTHER_SIZING = "sizing/attempts/bitcell_5t_attempt8.toml"


def gds_contents(path):
    """{cell name: its own shapes, labels and instances} of one GDS file."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"no GDS file {path}")
    layout = db.Layout()
    layout.read(str(path))
    contents = {}
    for cell in layout.each_cell():
        items = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                drawn = shape.text if shape.is_text() else shape.polygon
                items.append(f"{info.layer}/{info.datatype} {drawn}")
        items += [f"{inst.cell.name} {inst.cell_inst}" for inst in cell.each_inst()]
        contents[cell.name] = tuple(sorted(items))
    return contents


def spice_contents(path):
    """{subcircuit name: its ports and statements} of one SPICE file."""
    return {name: (tuple(ports), tuple(tail), tuple(map(tuple, statements)))
            for name, ports, tail, statements, _ in
            flatten._subcircuits(Path(path).read_text()).values()}


def clashes(files, read):
    """Names that two of FILES give to different contents, each with the
    files of each content."""
    seen = {}
    for path in files:
        for name, content in read(path).items():
            seen.setdefault(name, {}).setdefault(content, []).append(Path(path).name)
    return {name: sorted(sorted(paths) for paths in by_content.values())
            for name, by_content in seen.items() if len(by_content) > 1}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The views that make builds, and one array of another sizing file."""
    out = tmp_path_factory.mktemp("names") / "build"
    build.build(out, ROOT)
    build.build_one(out, build.user_recipe("4x3", sizing_path=OTHER_SIZING, root=ROOT), ROOT)
    return out


def test_each_gds_cell_name_has_one_content(built):
    files = sorted((built / "gds").glob("*.gds"))
    assert built / "gds" / "array_4x3_5t_attempt8.gds" in files
    assert clashes(files, gds_contents) == {}


def test_each_subcircuit_name_has_one_content(built):
    files = sorted((built / "spice").glob("*.spice"))
    assert built / "spice" / "array_4x3_5t_attempt8.spice" in files
    assert clashes(files, spice_contents) == {}


# THE CHECK ITSELF
def leaf_gds(path, width):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell("leaf")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, width, 100))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_one_gds_cell_name_of_two_contents_is_found(tmp_path, order):
    files = [leaf_gds(tmp_path / "a.gds", 100), leaf_gds(tmp_path / "b.gds", 110),
             leaf_gds(tmp_path / "c.gds", 100)][::order]
    assert clashes(files, gds_contents) == {"leaf": [["a.gds", "c.gds"], ["b.gds"]]}


def test_one_content_under_one_name_is_no_clash(tmp_path):
    files = [leaf_gds(tmp_path / "a.gds", 100), leaf_gds(tmp_path / "b.gds", 100)]
    assert clashes(files, gds_contents) == {}


SUBCKT = ".subckt leaf A B\nXM1 A B VSS VSS nfet_01v8 w={w} l=0.15\n.ends leaf\n"


@pytest.mark.parametrize("order", [1, -1])
def test_one_subcircuit_name_of_two_contents_is_found(tmp_path, order):
    (tmp_path / "a.spice").write_text("* first\n" + SUBCKT.format(w=0.42))
    (tmp_path / "b.spice").write_text(SUBCKT.format(w=0.43))
    files = [tmp_path / "a.spice", tmp_path / "b.spice"][::order]
    assert clashes(files, spice_contents) == {"leaf": [["a.spice"], ["b.spice"]]}


@pytest.mark.parametrize("text, reason", [
    (".subckt leaf A\nXM1 A A VSS VSS nfet_01v8 w=1 l=1\n", "no .ends"),
    (".ends leaf\n", "outside a subcircuit"),
    (".subckt leaf A\n.subckt inner A\n.ends inner\n.ends leaf\n", "inside leaf"),
    (".subckt\n.ends\n", "no subcircuit name"),
])
def test_a_garbled_netlist_fails(tmp_path, text, reason):
    (tmp_path / "bad.spice").write_text(text)
    with pytest.raises(ValueError, match=reason):
        clashes([tmp_path / "bad.spice"], spice_contents)


@pytest.mark.parametrize("read, name", [(gds_contents, "none.gds"),
                                        (spice_contents, "none.spice")])
def test_a_missing_file_fails(tmp_path, read, name):
    with pytest.raises(FileNotFoundError):
        clashes([tmp_path / name], read)


def test_a_garbled_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_text("not a layout\n")
    with pytest.raises(RuntimeError):
        clashes([tmp_path / "bad.gds"], gds_contents)
