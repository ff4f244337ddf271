import argparse
import sys
from pathlib import Path

import klayout.db as db

from purl_tiles import netlist, sizing, tech, tiler
from purl_tiles.cells import blb_driver, driver, write_driver_6t

# Each bitcell, its sizing file and the leaves drawn from that sizing
SIZING = {"bitcell_5t": "sizing/bitcell_5t.toml", "bitcell_6t": "sizing/bitcell_6t.toml"}
LEAVES = {"bitcell_5t": tiler.LEAVES_5T, "bitcell_6t": tiler.LEAVES_6T}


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
        path, recipe_sized = recipe_sizing(recipe, root)
        layout = new_layout()
        tiler.draw(layout, recipe, recipe_sized)
        layout.write(str(out / "gds" / f"{recipe.name}.gds"))
        (out / "spice" / f"{recipe.name}.spice").write_text(
            tiler.spice(recipe, recipe_sized, path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m purl_tiles.build")
    parser.add_argument("out", nargs="?", default="build")
    args = parser.parse_args(argv)
    try:
        build(args.out)
    except (sizing.SizingError, ValueError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
