import argparse
import re
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from purl_tiles import netlist, sizing, tech, tiler
from purl_tiles.cells import blb_driver, driver, write_driver_6t
from purl_tiles.views import lef, verilog

# Each bitcell, its sizing file and the leaves drawn from that sizing
SIZING = {"bitcell_5t": "sizing/bitcell_5t.toml", "bitcell_6t": "sizing/bitcell_6t.toml"}
LEAVES = {"bitcell_5t": tiler.LEAVES_5T, "bitcell_6t": tiler.LEAVES_6T}
CELLS = {"5t": tiler.LEAVES_5T, "6t": tiler.LEAVES_6T}
SHAPE = re.compile(r"(\d+)x(\d+)")
TAP_PITCH = 8             # bitcell rows between two tap rows, as in every shipped recipe
VIEWS = ("gds", "spice", "lef", "verilog")


class BuildError(ValueError):
    pass


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    return layout


def read_sizings(root="."):
    return {name: sizing.read(Path(root) / path, netlist.TOPOLOGIES[name].polarities)
            for name, path in SIZING.items()}


def recipe_sizing(recipe, root="."):
    """The sizing file of RECIPE's bitcell and its devices."""
    name = recipe.bitcell.NAME
    path = recipe.sizing or SIZING[name]
    return path, sizing.read(Path(root) / path, netlist.TOPOLOGIES[name].polarities)


def build(out, root="."):
    root, out = Path(root), Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    sized = read_sizings(root)

    for name, leaves in LEAVES.items():
        layout = new_layout()
        for cell in tiler.draw_leaves(layout, leaves, sized[name]).values():
            cell.write(str(out / "gds" / f"{cell.name}.gds"))
        for leaf in (leaves.bitcell, leaves.dummy_row, leaves.dummy_col):
            (out / "spice" / f"{leaf.NAME}.spice").write_text(
                netlist.cell_file(leaf.TOPOLOGY, sized[name], SIZING[name]))

    for cell in (blb_driver, write_driver_6t):
        (out / "spice" / f"{cell.NAME}.spice").write_text(driver.cell_file(cell, root))

    for recipe in tiler.RECIPES.values():
        write_array(out, recipe, root)


def write_array(out, recipe, root="."):
    """The GDS, SPICE, LEF and Verilog of RECIPE's array in OUT's folders of each view."""
    path, recipe_sized = recipe_sizing(recipe, root)
    out = Path(out)
    for view in VIEWS:
        (out / view).mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    tiler.draw(layout, recipe, recipe_sized)
    gds = out / "gds" / f"{recipe.name}.gds"
    layout.write(str(gds))
    (out / "spice" / f"{recipe.name}.spice").write_text(tiler.spice(recipe, recipe_sized, path))
    lef.write(gds, recipe, out / "lef" / f"{recipe.name}.lef")
    verilog.write(recipe, out / "verilog" / f"{recipe.name}.v")


def user_recipe(shape, cell="5t", sizing_path=None, root="."):
    """The recipe of one array of SHAPE (such as 12x7) of CELL's bitcell, sized by
    SIZING_PATH or the shipped file, refused with one line where an input is wrong."""
    match = SHAPE.fullmatch(shape or "")
    if not match:
        raise BuildError(f"ARRAY={shape} is not a shape of rows x columns, such as 12x7")
    rows, columns = (int(value) for value in match.groups())
    if not (2 <= rows <= 16 and 2 <= columns <= 16):
        raise BuildError(f"ARRAY={shape}: rows and columns must each lie from 2 to 16")
    if cell not in CELLS:
        raise BuildError(f"CELL={cell} is not one of {', '.join(CELLS)}")
    if sizing_path and not (Path(root) / sizing_path).is_file():
        raise BuildError(f"SIZING={sizing_path} is not a file")
    leaves = CELLS[cell]
    shipped = Path(root) / SIZING[leaves.bitcell.NAME]
    if not sizing_path or (Path(root) / sizing_path).resolve() == shipped.resolve():
        sizing_path = None
    # Another sizing's array and leaf cells carry its name, as array_3x5_5t_min
    # and bitcell_5t_min do, so that they never take the place of shipped ones
    name = tiler.tagged(f"array_{rows}x{columns}_{cell}", tiler.sizing_tag(leaves, sizing_path))
    recipe = tiler.Recipe(name, rows=rows, columns=columns, tap_pitch=TAP_PITCH, leaves=leaves,
                          sizing=sizing_path)
    recipe_sizing(recipe, root)
    return recipe


def build_one(out, recipe, root="."):
    """RECIPE's four views into OUT, all or none: they are written to a
    folder of their own and moved into OUT only when every one is made."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out, prefix=".partial-") as partial:
        write_array(partial, recipe, root)
        for view in VIEWS:
            (out / view).mkdir(exist_ok=True)
            for made in (Path(partial) / view).iterdir():
                shutil.move(str(made), str(out / view / made.name))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m purl_tiles.build",
        description="Builds the GDS, SPICE, LEF and Verilog of the shipped arrays and "
                    "their leaf cells, or with --array of one array from the user's inputs")
    parser.add_argument("out", nargs="?", default="build")
    parser.add_argument("--array", help="R rows and C columns, such as 12x7, each from 2 to 16")
    parser.add_argument("--cell", default="5t", help="the bitcell, 5t or 6t (default 5t)")
    parser.add_argument("--sizing", help="the bitcell's sizing file (default: the shipped one)")
    parser.add_argument("--name", action="store_true",
                        help="with --array, print the array's name and build nothing")
    args = parser.parse_args(argv)
    try:
        if args.array is None:
            build(args.out)
        elif args.name:
            print(user_recipe(args.array, args.cell, args.sizing).name)
        else:
            build_one(args.out, user_recipe(args.array, args.cell, args.sizing))
    except (sizing.SizingError, ValueError, lef.LefError, verilog.VerilogError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
