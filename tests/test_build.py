import io
import contextlib
from pathlib import Path

import pytest

from purl_tiles import build, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def refused(argv, out):
    """build.main's status and what it printed on stderr."""
    printed = io.StringIO()
    with contextlib.redirect_stderr(printed):
        status = build.main([str(out), *argv])
    return status, printed.getvalue()


@pytest.mark.parametrize("argv, message", [
    (["--array", "17x3"], "ARRAY=17x3: rows and columns must each lie from 2 to 16"),
    (["--array", "3x1"], "ARRAY=3x1: rows and columns must each lie from 2 to 16"),
    (["--array", "12by7"], "ARRAY=12by7 is not a shape of rows x columns, such as 12x7"),
    (["--array", ""], "ARRAY= is not a shape of rows x columns, such as 12x7"),
    (["--array", "4x4", "--cell", "7t"], "CELL=7t is not one of 5t, 6t"),
    (["--array", "4x4", "--sizing", "tests/cases/nowhere.toml"],
     "SIZING=tests/cases/nowhere.toml is not a file"),
    (["--array", "4x4", "--sizing", "tests/cases/garbled.toml"], "does not parse"),
])
def test_a_wrong_input_stops_with_one_line_and_no_view(tmp_path, argv, message):
    status, printed = refused(argv, tmp_path / "build")
    assert status == 1
    assert printed.count("\n") == 1 and printed.startswith("build: ") and message in printed
    assert not (tmp_path / "build").exists() or not any((tmp_path / "build").rglob("*.*"))


def test_the_shape_limits_themselves_are_taken():
    for shape in ("2x2", "16x16", "2x16", "16x2"):
        recipe = build.user_recipe(shape, root=ROOT)
        assert (recipe.rows, recipe.columns) == tuple(int(n) for n in shape.split("x"))
    assert build.user_recipe("12x7", "6t", root=ROOT).name == "array_12x7_6t"


def test_another_sizing_gets_a_name_of_its_own():
    minimum = build.user_recipe("2x2", sizing_path="sizing/bitcell_5t_min.toml", root=ROOT)
    assert minimum.name == "array_2x2_5t_min"
    assert minimum.leaf_name("blb_driver") == "blb_driver_min"
    shipped = build.user_recipe("2x2", sizing_path="sizing/bitcell_5t.toml", root=ROOT)
    assert (shipped.name, shipped.sizing) == ("array_2x2_5t", None)
    assert shipped.leaf_name("blb_driver") == "blb_driver"
    other = build.user_recipe("2x2", sizing_path=str(CASES / "m4_single_width.toml"), root=ROOT)
    assert other.name == "array_2x2_5t_m4_single_width"
    assert build.user_recipe("2x2", "6t", "sizing/bitcell_6t.toml", ROOT).name == "array_2x2_6t"
    with pytest.raises(sizing.SizingError, match="M6 is missing"):
        build.user_recipe("2x2", "6t", "sizing/bitcell_5t_min.toml", ROOT)


def test_an_array_of_another_sizing_must_carry_its_name():
    with pytest.raises(ValueError, match="must end in _min"):
        build.tiler.Recipe("array_3x5_5t", rows=3, columns=5, tap_pitch=8,
                           sizing="sizing/bitcell_5t_min.toml")


def test_a_view_that_fails_leaves_no_partial_view(tmp_path, monkeypatch):
    def broken(*args):
        raise build.BuildError("the Verilog writer failed")
    monkeypatch.setattr(build.verilog, "write", broken)
    recipe = build.user_recipe("3x4", root=ROOT)
    with pytest.raises(build.BuildError, match="Verilog"):
        build.build_one(tmp_path / "build", recipe, ROOT)
    assert list((tmp_path / "build").iterdir()) == []


def test_one_array_gets_its_four_views(tmp_path):
    recipe = build.user_recipe("3x4", root=ROOT)
    build.build_one(tmp_path / "build", recipe, ROOT)
    made = sorted(path.relative_to(tmp_path / "build").as_posix()
                  for path in (tmp_path / "build").rglob("*") if path.is_file())
    assert made == ["gds/array_3x4_5t.gds", "lef/array_3x4_5t.lef", "spice/array_3x4_5t.spice",
                    "verilog/array_3x4_5t.v"]


def test_a_sizing_file_with_a_missing_device_is_refused(tmp_path):
    lines = (ROOT / "sizing" / "bitcell_5t.toml").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("[M3]"))
    cut = [line for index, line in enumerate(lines) if not start <= index < start + 4]
    (tmp_path / "short.toml").write_text("\n".join(cut) + "\n")
    with pytest.raises(sizing.SizingError, match="M3 is missing"):
        build.user_recipe("4x4", sizing_path=str(tmp_path / "short.toml"), root=ROOT)
