from dataclasses import dataclass

import klayout.db as db

from purl_tiles import netlist, tech
from purl_tiles.cells import bitcell_5t, bitcell_6t, strap_5t, strap_6t, tap_row, thin_cell
from purl_tiles.primitives import boundary, label

# Nets of one bitcell instance in the order the array wires it. The array's
# X lines follow this order, not the leaf's own .subckt line, so a leaf whose
# port list changes no longer matches what the array meant.
BITCELL_5T_PINS = ("BL", "BLB", "RWL", "WWL", "VDD", "VSS")
BITCELL_6T_PINS = ("BL", "BLB", "WL", "VDD", "VSS")
COLUMN_PINS = ("BL", "BLB")
SUPPLY_PINS = ("VDD", "VSS")


@dataclass(frozen=True)
class Recipe:
    name: str
    rows: int
    columns: int
    tap_pitch: int        # bitcell rows between two tap rows, even
    bitcell: object = bitcell_5t
    strap: object = strap_5t
    pins: tuple = BITCELL_5T_PINS

    def __post_init__(self):
        if not (2 <= self.rows <= 16 and 2 <= self.columns <= 16):
            raise ValueError(f"{self.name}: rows and columns must lie from 2 to 16")
        if self.tap_pitch < 2 or self.tap_pitch % 2:
            raise ValueError(f"{self.name}: the tap pitch must be an even number of rows")

    @property
    def wordlines(self):
        return tuple(pin for pin in self.pins if pin not in COLUMN_PINS + SUPPLY_PINS)

    def tap_rows(self):
        """Row indices before which a tap row sits, and a last one after the array."""
        return list(range(0, self.rows, self.tap_pitch)) + [self.rows]


RECIPES = {
    "array_2x2_5t": Recipe("array_2x2_5t", rows=2, columns=2, tap_pitch=2),
    "array_2x2_6t": Recipe("array_2x2_6t", rows=2, columns=2, tap_pitch=2,
                           bitcell=bitcell_6t, strap=strap_6t, pins=BITCELL_6T_PINS),
}


@dataclass(frozen=True)
class Placement:
    kind: str             # bitcell or strap
    row: int              # bitcell row, or the row the tap row precedes
    column: int
    x: int                # lower left of the abutment box
    y: int
    mirror_x: bool        # mirrored about the vertical axis
    mirror_y: bool        # mirrored about the horizontal axis


def floorplan(recipe, sizing):
    """Placements and the array's abutment box (width, height)."""
    cell = recipe.bitcell.geometry(sizing)
    strap = recipe.strap.geometry(sizing)
    taps = recipe.tap_rows()
    placements = []
    y = 0
    for row in range(recipe.rows + 1):
        if row in taps:
            # A tap row faces its neighbours the way they face each other
            for column in range(recipe.columns):
                placements.append(Placement("strap", row, column, column * cell.width, y,
                                            column % 2 == 1, row == recipe.rows))
            y += strap.height
        if row == recipe.rows:
            break
        for column in range(recipe.columns):
            placements.append(Placement("bitcell", row, column, column * cell.width, y,
                                        column % 2 == 1, row % 2 == 1))
        y += cell.height
    return placements, (recipe.columns * cell.width, y)


def _trans(placement, width, height):
    if placement.mirror_x and placement.mirror_y:
        return db.Trans(db.Trans.R180, placement.x + width, placement.y + height)
    if placement.mirror_x:
        return db.Trans(db.Trans.M90, placement.x + width, placement.y)
    if placement.mirror_y:
        return db.Trans(db.Trans.M0, placement.x, placement.y + height)
    return db.Trans(placement.x, placement.y)


def draw(layout, recipe, sizing):
    leaf = recipe.bitcell.draw(layout, sizing)
    strap = recipe.strap.draw(layout, sizing)
    cell_geometry = recipe.bitcell.geometry(sizing)
    strap_geometry = recipe.strap.geometry(sizing)
    top = layout.create_cell(recipe.name)
    placements, (width, height) = floorplan(recipe, sizing)
    for placement in placements:
        if placement.kind == "bitcell":
            child, size = leaf, (cell_geometry.width, cell_geometry.height)
        else:
            child, size = strap, (strap_geometry.width, strap_geometry.height)
        top.insert(db.CellInstArray(child.cell_index(), _trans(placement, *size)))
    _label_ports(top, recipe, placements, cell_geometry, strap_geometry)
    boundary(top, width, height)
    return top


def _label_ports(top, recipe, placements, cell, strap):
    line = thin_cell.MET1_LINE // 2
    wordline = thin_cell.MET2_LINE // 2
    rail = tap_row.RAIL // 2
    for placement in placements:
        if placement.kind == "bitcell" and placement.row == 0:
            for name in ("BL", "BLB"):
                x = placement.x + _local_x(cell.met1[name], cell.width, placement.mirror_x)
                y = placement.y + cell.height // 2
                label(top, tech.MET1, f"{name}[{placement.column}]", x, y,
                      (x - line, y - line, x + line, y + line))
        if placement.kind == "bitcell" and placement.column == 0:
            for name, y_local in cell.wordlines.items():
                y = placement.y + _local_y(y_local, cell.height, placement.mirror_y)
                x = cell.width // 2
                label(top, tech.MET2, f"{name}[{placement.row}]", x, y,
                      (x - wordline, y - wordline, x + wordline, y + wordline))
        if placement.kind == "strap" and placement.row == 0 and placement.column == 0:
            for name, y_local in (("VSS", strap.y_ptap), ("VDD", strap.y_ntap)):
                y = placement.y + _local_y(y_local, strap.height, placement.mirror_y)
                x = cell.width // 2
                label(top, tech.MET2, name, x, y, (x - rail, y - rail, x + rail, y + rail))


def _local_x(x, width, mirrored):
    return width - x if mirrored else x


def _local_y(y, height, mirrored):
    return height - y if mirrored else y


def spice(recipe, sizing, sizing_name, leaf_ports=None):
    """The array's netlist: the leaf subcircuit, then the array that places it
    by position. leaf_ports may reorder the leaf's .subckt line."""
    topology = netlist.TOPOLOGIES[recipe.bitcell.NAME]
    ports = array_ports(recipe)
    lines = [f"* {recipe.name}: written by purl_tiles.tiler from its recipe, the "
             f"{topology.name} topology table and {sizing_name}",
             netlist.subckt(topology, sizing, leaf_ports).rstrip("\n"),
             "",
             f".subckt {recipe.name} {' '.join(ports)}"]
    for row in range(recipe.rows):
        for column in range(recipe.columns):
            nets = {"BL": f"BL[{column}]", "BLB": f"BLB[{column}]", "VDD": "VDD", "VSS": "VSS"}
            nets.update({name: f"{name}[{row}]" for name in recipe.wordlines})
            wired = " ".join(nets[pin] for pin in recipe.pins)
            lines.append(f"Xr{row}c{column} {wired} {topology.name}")
    lines.append(f".ends {recipe.name}")
    return "\n".join(lines) + "\n"


def array_ports(recipe):
    ports = []
    ports += [f"BL[{c}]" for c in range(recipe.columns)]
    ports += [f"BLB[{c}]" for c in range(recipe.columns)]
    for name in recipe.wordlines:
        ports += [f"{name}[{r}]" for r in range(recipe.rows)]
    return ports + ["VDD", "VSS"]
