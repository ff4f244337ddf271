from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from purl_tiles import netlist, tech
from purl_tiles.cells import (bitcell_5t, bitcell_6t, blb_driver, dummy_col_5t, dummy_col_6t,
                              dummy_row_5t, dummy_row_6t, edge, edge_5t, edge_6t, guard_ring,
                              precharge, precharge_5t, precharge_6t, strap_5t, strap_6t, tap_row,
                              thin_cell, write_driver_6t)
from purl_tiles.cells import driver as drivers
from purl_tiles.primitives import boundary, label

# Nets of one bitcell instance in the order the array wires it. The array's
# X lines follow this order, not the leaf's own .subckt line, so a leaf whose
# port list changes no longer matches what the array meant.
BITCELL_5T_PINS = ("BL", "BLB", "RWL", "WWL", "VDD", "VSS")
BITCELL_6T_PINS = ("BL", "BLB", "WL", "VDD", "VSS")
COLUMN_PINS = ("BL", "BLB")
SUPPLY_PINS = ("VDD", "VSS")
# Magic's latch-up rules (LU.2, LU.3): every diffusion within 15 um of a tap
LATCHUP_REACH = 15000
# Row and column labels of the dummies, and the label of the precharge row
BOTTOM, TOP, LEFT, RIGHT = "b", "t", "l", "r"
PRECHARGE = "p"
DRIVER = "w"


@dataclass(frozen=True)
class Leaves:
    """The leaf cells of one bitcell's arrays."""
    bitcell: object
    strap: object
    dummy_row: object
    dummy_col: object
    edge: object
    precharge: object
    pins: tuple
    driver: object = None     # the write driver row over the top tap row, if drawn

    @property
    def wordlines(self):
        return tuple(pin for pin in self.pins if pin not in COLUMN_PINS + SUPPLY_PINS)


LEAVES_5T = Leaves(bitcell_5t, strap_5t, dummy_row_5t, dummy_col_5t, edge_5t, precharge_5t,
                   BITCELL_5T_PINS, blb_driver)
LEAVES_6T = Leaves(bitcell_6t, strap_6t, dummy_row_6t, dummy_col_6t, edge_6t, precharge_6t,
                   BITCELL_6T_PINS, write_driver_6t)


def sizing_tag(leaves, path):
    """The part of another sizing file's name that an array and its leaf
    cells carry: its stem less the bitcell's name. The shipped file (None)
    gives none."""
    if path is None:
        return ""
    return Path(path).stem.removeprefix(f"{leaves.bitcell.NAME}_")


def tagged(name, tag):
    return f"{name}_{tag}" if tag else name


@dataclass(frozen=True)
class Recipe:
    """An array of ROWS x COLUMNS bitcells with one dummy row and column on
    each side, a tap row under the bottom dummy row, over the top one and
    after every TAP_PITCH rows, the precharge row at the bottom, edge cells
    on both sides and the guard ring."""
    name: str
    rows: int
    columns: int
    tap_pitch: int        # bitcell rows between two tap rows
    leaves: Leaves = LEAVES_5T
    sizing: str = None    # the bitcell's sizing file, where it is not the shipped one

    def __post_init__(self):
        if not (2 <= self.rows <= 16 and 2 <= self.columns <= 16):
            raise ValueError(f"{self.name}: rows and columns must lie from 2 to 16")
        if self.tap_pitch < 1:
            raise ValueError(f"{self.name}: the tap pitch must be one row or more")
        if self.tag and not self.name.endswith(f"_{self.tag}"):
            raise ValueError(f"{self.name}: an array of {self.sizing} must end in _{self.tag}")

    @property
    def tag(self):
        return sizing_tag(self.leaves, self.sizing)

    def leaf_name(self, name):
        """NAME of a leaf cell as this array's GDS and netlist hold it."""
        return tagged(name, self.tag)

    @property
    def bitcell(self):
        return self.leaves.bitcell

    @property
    def strap(self):
        return self.leaves.strap

    @property
    def pins(self):
        return self.leaves.pins

    @property
    def wordlines(self):
        return self.leaves.wordlines

    def row_labels(self):
        """Bitcell rows from the bottom: the dummy rows b and t around 0 to rows - 1."""
        return [BOTTOM, *range(self.rows), TOP]

    def column_labels(self):
        return [LEFT, *range(self.columns), RIGHT]

    def tap_rows(self):
        """The rows under which a tap row sits, and None for the one over the top."""
        return [BOTTOM, *range(self.tap_pitch, self.rows, self.tap_pitch), None]

    def precharge_kind(self, column):
        """The precharge row's cell: a filler in the dummy columns, whose bit
        lines are tied to the supplies."""
        return "precharge_fill" if column in (LEFT, RIGHT) else "precharge"

    def driver_kind(self, column):
        """The driver row's cell: a filler in the dummy columns."""
        return "driver_fill" if column in (LEFT, RIGHT) else "driver"

    def cell_kind(self, row, column):
        if row in (BOTTOM, TOP):
            return "dummy_row"
        if column in (LEFT, RIGHT):
            return "dummy_col"
        return "bitcell"


RECIPES = {recipe.name: recipe for recipe in (
    Recipe("array_2x2_5t", rows=2, columns=2, tap_pitch=8),
    Recipe("array_2x2_6t", rows=2, columns=2, tap_pitch=8, leaves=LEAVES_6T),
    Recipe("array_16x2_5t", rows=16, columns=2, tap_pitch=8),
    Recipe("array_8x8_5t", rows=8, columns=8, tap_pitch=8),
    Recipe("array_8x8_6t", rows=8, columns=8, tap_pitch=8, leaves=LEAVES_6T),
    Recipe("array_16x16_5t", rows=16, columns=16, tap_pitch=8),
    Recipe("array_3x5_5t", rows=3, columns=5, tap_pitch=8),
    Recipe("array_3x5_5t_min", rows=3, columns=5, tap_pitch=8,
           sizing="sizing/bitcell_5t_min.toml"),
)}


@dataclass(frozen=True)
class Placement:
    kind: str             # bitcell, dummy_row, dummy_col, strap, precharge, precharge_fill,
                          # edge_side, edge_tap, edge_precharge
    row: object           # row label; for a tap row and its edges, the row above it, and
                          # PRECHARGE for the precharge row
    column: object        # column label; LEFT or RIGHT edge for an edge cell
    x: int                # lower left of the abutment box
    y: int
    mirror_x: bool        # mirrored about the vertical axis
    mirror_y: bool        # mirrored about the horizontal axis


def _index(label, count):
    """Position of a row or column label among COUNT live ones."""
    return {BOTTOM: -1, LEFT: -1, TOP: count, RIGHT: count}.get(label, label)


def latchup_distance(recipe, sizing):
    """The farthest that a diffusion of a tap pitch's rows can lie from a tap
    of the rows around them, in nm: half of the pitch and one dummy row, and
    the way from a tap row's edge into its farther tap. Magic grows the taps
    by squares, and each column has its own taps, so the rows set the reach."""
    cell = recipe.bitcell.geometry(sizing)
    strap = recipe.strap.geometry(sizing)
    centres = (strap.y_ntap, strap.y_ptap)
    to_tap = max(max(y, strap.height - y) for y in centres) - tap_row.TAP_HEIGHT // 2
    return (recipe.tap_pitch + 1) * cell.height // 2 + to_tap


def floorplan(recipe, sizing):
    """Placements and the array's abutment box (width, height)."""
    distance = latchup_distance(recipe, sizing)
    if distance > LATCHUP_REACH:
        raise ValueError(f"{recipe.name}: a tap pitch of {recipe.tap_pitch} rows leaves a "
                         f"diffusion {distance} nm from a tap, over the latch-up reach of "
                         f"{LATCHUP_REACH} nm")
    cell = recipe.bitcell.geometry(sizing)
    strap = recipe.strap.geometry(sizing)
    columns = recipe.column_labels()
    right = edge.WIDTH + len(columns) * cell.width
    taps = recipe.tap_rows()
    placements = []

    def row_of(kind, side_kind, row, y, mirror_y):
        for column in columns:
            x = edge.WIDTH + (_index(column, recipe.columns) + 1) * cell.width
            placements.append(Placement(kind(column), row, column, x, y,
                                        _index(column, recipe.columns) % 2 == 1, mirror_y))
        placements.append(Placement(side_kind, row, LEFT, 0, y, False, mirror_y))
        placements.append(Placement(side_kind, row, RIGHT, right, y, True, mirror_y))

    y = edge.MARGIN
    row_of(recipe.precharge_kind, "edge_precharge", PRECHARGE, y, False)
    y += recipe.leaves.precharge.geometry(sizing).height
    for row in recipe.row_labels() + [None]:
        if row in taps:
            row_of(lambda column: "strap", "edge_tap", row, y, row is None)
            y += strap.height
        if row is None:
            break
        row_of(lambda column: recipe.cell_kind(row, column), "edge_side", row, y,
               _index(row, recipe.rows) % 2 == 1)
        y += cell.height
    driver = recipe.leaves.driver
    if driver is not None:
        row_of(recipe.driver_kind, "edge_driver", DRIVER, y, False)
        y += driver.geometry(sizing).height
    return placements, (right + edge.WIDTH, y + edge.MARGIN)


def _trans(placement, width, height):
    if placement.mirror_x and placement.mirror_y:
        return db.Trans(db.Trans.R180, placement.x + width, placement.y + height)
    if placement.mirror_x:
        return db.Trans(db.Trans.M90, placement.x + width, placement.y)
    if placement.mirror_y:
        return db.Trans(db.Trans.M0, placement.x, placement.y + height)
    return db.Trans(placement.x, placement.y)


def draw_leaves(layout, leaves, sizing, tag=""):
    """Each of LEAVES drawn once into LAYOUT, by placement kind, each name
    carrying TAG."""
    side, tap, beside_precharge = leaves.edge.draw(layout, sizing)
    driver_cells = {}
    if leaves.driver is not None:
        driver_cells = {"driver": leaves.driver.draw(layout, sizing),
                        "driver_fill": leaves.driver.draw_fill(layout, sizing),
                        "edge_driver": leaves.driver.draw_edge(layout, sizing)}
    cells = {
        **driver_cells,
        "precharge": leaves.precharge.draw(layout, sizing),
        "precharge_fill": leaves.precharge.draw_fill(layout, sizing),
        "edge_precharge": beside_precharge,
        "bitcell": leaves.bitcell.draw(layout, sizing),
        "dummy_row": leaves.dummy_row.draw(layout, sizing),
        "dummy_col": leaves.dummy_col.draw(layout, sizing),
        "strap": leaves.strap.draw(layout, sizing),
        "edge_side": side,
        "edge_tap": tap,
    }
    for cell in cells.values():
        cell.name = tagged(cell.name, tag)
    return cells


def draw(layout, recipe, sizing, placements=None):
    """RECIPE drawn into LAYOUT; PLACEMENTS may replace the floorplan's own."""
    cells = draw_leaves(layout, recipe.leaves, sizing, recipe.tag)
    planned, (width, height) = floorplan(recipe, sizing)
    placements = planned if placements is None else placements
    top = layout.create_cell(recipe.name)
    for placement in placements:
        child = cells[placement.kind]
        size = child.bbox_per_layer(layout.layer(*tech.BOUNDARY))
        top.insert(db.CellInstArray(child.cell_index(),
                                    _trans(placement, size.width(), size.height())))
    ring = guard_ring.draw(layout, f"{recipe.name}_ring", width, height)
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    driver = recipe.leaves.driver
    _label_ports(top, recipe, placements, recipe.bitcell.geometry(sizing),
                 recipe.strap.geometry(sizing),
                 None if driver is None else driver.geometry(sizing))
    boundary(top, width, height)
    return top


def _label_ports(top, recipe, placements, cell, strap, driver=None):
    line = thin_cell.MET1_LINE // 2
    wordline = thin_cell.MET2_LINE // 2
    rail = tap_row.RAIL // 2
    x_edge = edge.RING_CENTRE
    for placement in placements:
        if placement.kind == "bitcell" and placement.row == 0:
            for name in ("BL", "BLB"):
                x = placement.x + _local_x(cell.met1[name], cell.width, placement.mirror_x)
                y = placement.y + cell.height // 2
                label(top, tech.MET1, f"{name}[{placement.column}]", x, y,
                      (x - line, y - line, x + line, y + line))
        if placement.kind == "edge_side" and placement.column == LEFT \
                and placement.row not in (BOTTOM, TOP):
            for name, y_local in cell.wordlines.items():
                y = placement.y + _local_y(y_local, cell.height, placement.mirror_y)
                label(top, tech.MET2, f"{name}[{placement.row}]", x_edge, y,
                      (x_edge - wordline, y - wordline, x_edge + wordline, y + wordline))
        if placement.kind == "edge_precharge" and placement.column == LEFT:
            y = placement.y + precharge.BUS_Y
            label(top, tech.MET2, "PCHG_B", x_edge, y,
                  (x_edge - wordline, y - wordline, x_edge + wordline, y + wordline))
        if placement.kind == "edge_driver" and placement.column == LEFT:
            y = placement.y + driver.wordlines["WE"]
            label(top, tech.MET2, "WE", x_edge, y,
                  (x_edge - wordline, y - wordline, x_edge + wordline, y + wordline))
        if placement.kind == "driver":
            x = placement.x + _local_x(driver.din[0], driver.width, placement.mirror_x)
            y = placement.y + driver.din[1]
            label(top, tech.MET1, f"DIN[{placement.column}]", x, y,
                  (x - line, y - line, x + line, y + line))
        if placement.kind == "edge_tap" and placement.row == BOTTOM \
                and placement.column == LEFT:
            for name, y_local in (("VSS", strap.y_ptap), ("VDD", strap.y_ntap)):
                y = placement.y + _local_y(y_local, strap.height, placement.mirror_y)
                x = edge.WIDTH // 2
                label(top, tech.MET2, name, x, y, (x - rail, y - rail, x + rail, y + rail))


def _local_x(x, width, mirrored):
    return width - x if mirrored else x


def _local_y(y, height, mirrored):
    return height - y if mirrored else y


def instance_name(row, column):
    return f"Xr{row}c{column}"


def spice(recipe, sizing, sizing_name, leaf_ports=None):
    """The array's netlist: the leaf subcircuits, then the array that places
    them by position. leaf_ports may reorder the bitcell's .subckt line."""
    leaves = recipe.leaves
    topology, dummy_row, dummy_col = (
        replace(table, name=recipe.leaf_name(table.name))
        for table in (netlist.TOPOLOGIES[leaves.bitcell.NAME], leaves.dummy_row.TOPOLOGY,
                      leaves.dummy_col.TOPOLOGY))
    charge = leaves.precharge
    charge_name = recipe.leaf_name(charge.NAME)
    charge_text = precharge.subckt(charge_name, charge.geometry(sizing))
    driver_name = None if leaves.driver is None else recipe.leaf_name(leaves.driver.NAME)
    ports = array_ports(recipe)
    lines = [f"* {recipe.name}: written by purl_tiles.tiler from its recipe, the "
             f"{leaves.bitcell.NAME}, {leaves.dummy_row.NAME} and {leaves.dummy_col.NAME} "
             f"topology tables, the geometry of {charge.NAME} and {sizing_name}",
             netlist.subckt(topology, sizing, leaf_ports).rstrip("\n"),
             "",
             netlist.subckt(dummy_row, sizing).rstrip("\n"),
             "",
             netlist.subckt(dummy_col, sizing).rstrip("\n"),
             "",
             charge_text.rstrip("\n"),
             "",
             *([] if leaves.driver is None else
               [drivers.subckt(leaves.driver, name=driver_name).rstrip("\n"), ""]),
             f".subckt {recipe.name} {' '.join(ports)}"]
    # A corner dummy sits on the dummy column's bit lines, tied as that column ties them
    ties = {net: supply for net, supply in dummy_col.ties if net in COLUMN_PINS}
    for row in recipe.row_labels():
        for column in recipe.column_labels():
            nets = {"VDD": "VDD", "VSS": "VSS"}
            if column in (LEFT, RIGHT):
                nets.update(ties)
            else:
                nets.update({"BL": f"BL[{column}]", "BLB": f"BLB[{column}]"})
            nets.update({name: f"{name}[{row}]" for name in recipe.wordlines})
            kind = recipe.cell_kind(row, column)
            if kind == "bitcell":
                wired, model = [nets[pin] for pin in recipe.pins], topology.name
            else:
                tied = dummy_row if kind == "dummy_row" else dummy_col
                wired, model = [nets[pin] for pin in tied.ports], tied.name
            lines.append(f"{instance_name(row, column)} {' '.join(wired)} {model}")
    charge_ports = precharge.ports(charge.geometry(sizing))
    for column in range(recipe.columns):
        nets = {"BL": f"BL[{column}]", "BLB": f"BLB[{column}]", "PCHG_B": "PCHG_B", "VDD": "VDD"}
        wired = " ".join(nets[port] for port in charge_ports)
        lines.append(f"{instance_name(PRECHARGE, column)} {wired} {charge_name}")
    if leaves.driver is not None:
        for column in range(recipe.columns):
            nets = {"BL": f"BL[{column}]", "BLB": f"BLB[{column}]", "WE": "WE",
                    "DIN": f"DIN[{column}]", "VDD": "VDD", "VSS": "VSS"}
            wired = " ".join(nets[port] for port in leaves.driver.TOPOLOGY.ports)
            lines.append(f"{instance_name(DRIVER, column)} {wired} {driver_name}")
    lines.append(f".ends {recipe.name}")
    return "\n".join(lines) + "\n"


def array_ports(recipe):
    ports = []
    ports += [f"BL[{c}]" for c in range(recipe.columns)]
    ports += [f"BLB[{c}]" for c in range(recipe.columns)]
    for name in recipe.wordlines:
        ports += [f"{name}[{r}]" for r in range(recipe.rows)]
    ports.append("PCHG_B")
    if recipe.leaves.driver is not None:
        ports += ["WE"] + [f"DIN[{c}]" for c in range(recipe.columns)]
    return ports + ["VDD", "VSS"]


def read_array(gds_path, name, error=ValueError):
    """(layout, top cell NAME) of an array's GDS, or ERROR with the reason."""
    path = Path(gds_path)
    if not path.is_file():
        raise error(f"{name}: no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{name}: {path} cannot be read: {failure}") from failure
    if abs(layout.dbu - tech.DBU_UM) > 1e-9:
        raise error(f"{name}: {path} has a database unit of {layout.dbu} um, "
                    f"not {tech.DBU_UM} um")
    top = layout.cell(name)
    if top is None:
        raise error(f"{name}: {path} has no top cell {name}")
    return layout, top
