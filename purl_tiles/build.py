import argparse
import sys
from pathlib import Path

import klayout.db as db

from purl_tiles import netlist, sizing, tech, tiler
from purl_tiles.cells import bitcell_5t, strap_5t

SIZING = {"bitcell_5t": "sizing/bitcell_5t.toml"}
LEAVES = (bitcell_5t, strap_5t)


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    return layout


def build(out, root="."):
    root, out = Path(root), Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    sizing_name = SIZING["bitcell_5t"]
    sized = sizing.read(root / sizing_name, netlist.BITCELL_5T.polarities)

    for leaf in LEAVES:
        layout = new_layout()
        leaf.draw(layout, sized)
        layout.write(str(out / "gds" / f"{leaf.NAME}.gds"))
    (out / "spice" / "bitcell_5t.spice").write_text(
        netlist.cell_file(netlist.BITCELL_5T, sized, sizing_name))

    for recipe in tiler.RECIPES.values():
        layout = new_layout()
        tiler.draw(layout, recipe, sized)
        layout.write(str(out / "gds" / f"{recipe.name}.gds"))
        (out / "spice" / f"{recipe.name}.spice").write_text(
            tiler.spice(recipe, sized, sizing_name))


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
