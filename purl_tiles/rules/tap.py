import argparse
import os
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from purl_tiles import tech, tiler
from purl_tiles.primitives.guard_ring import LICON_PITCH, RING_TAP

KINDS = ("bitcell", "strap", "dummy_row", "dummy_col", "precharge")
# The ring's licons sit a pitch apart, so one left out leaves a run of two
# spaces and a licon, over this limit
LICON_RUN = LICON_PITCH
# Layers from the ring's tap up to the met2 VSS rail
CONDUCTORS = (tech.TAP, tech.LICON, tech.LI, tech.MCON, tech.MET1, tech.VIA1, tech.MET2)


class TapRuleError(ValueError):
    pass


# RECIPE
def cell_names(recipe):
    """The leaf cell of each placement kind, and the cells that are no part
    of the core: the edge cells and the ring."""
    name = getattr(recipe, "name", None)
    if not isinstance(name, str) or not name:
        raise TapRuleError(f"recipe {name!r}: no array name")
    for field in ("rows", "columns", "tap_pitch"):
        value = getattr(recipe, field, None)
        if type(value) is not int or value < 1:
            raise TapRuleError(f"{name}: {field} is {value!r}, not a positive whole number")

    leaves = getattr(recipe, "leaves", None)
    names = {kind: getattr(getattr(leaves, kind, None), "NAME", None) for kind in KINDS}
    names["precharge_fill"] = getattr(getattr(leaves, "precharge", None), "FILL", None)
    edge = getattr(leaves, "edge", None)
    edges = {"edge side": getattr(edge, "SIDE", None), "edge tap": getattr(edge, "TAP", None),
             "edge precharge": getattr(edge, "PRECHARGE", None)}
    driver = getattr(leaves, "driver", None)
    if driver is not None:
        names["driver"] = getattr(driver, "NAME", None)
        names["driver_fill"] = getattr(driver, "FILL", None)
        edges["edge driver"] = getattr(driver, "EDGE", None)
    for kind, cell in {**names, **edges}.items():
        if not isinstance(cell, str) or not cell:
            raise TapRuleError(f"{name}: the recipe's leaves name no {kind} cell")
    if len({*names.values(), *edges.values()}) < len(names) + len(edges):
        raise TapRuleError(f"{name}: the recipe's leaves give one cell name to two kinds")
    names = {kind: recipe.leaf_name(cell) for kind, cell in names.items()}
    return names, {*(recipe.leaf_name(cell) for cell in edges.values()), f"{name}_ring"}


def expected_rows(recipe, names):
    """(place, cell names from left to right) of each row, from the bottom."""
    labels = recipe.row_labels()
    columns = recipe.column_labels()
    taps = recipe.tap_rows()
    rows = [("precharge row", [names[recipe.precharge_kind(column)] for column in columns])]
    for row in labels + [None]:
        if row in taps:
            place = f"tap row over row {labels[-1]}" if row is None else f"tap row under row {row}"
            rows.append((place, [names["strap"]] * len(columns)))
        if row is None:
            break
        kinds = [recipe.cell_kind(row, column) for column in columns]
        unknown = set(kinds) - set(names)
        if unknown:
            raise TapRuleError(f"{recipe.name}: row {row} holds a kind the leaves lack: "
                               f"{', '.join(sorted(unknown))}")
        rows.append((f"row {row}", [names[kind] for kind in kinds]))
    if "driver" in names:
        rows.append(("driver row", [names[recipe.driver_kind(column)] for column in columns]))
    return rows


# LAYOUT
def read_top(recipe, gds_path):
    return tiler.read_array(gds_path, recipe.name, TapRuleError)


def found_rows(layout, top, skipped):
    """(bottom, cell names from left to right) of each row of the core's
    instances, from the bottom, placed by their cells' boundary boxes."""
    boundary = layout.layer(*tech.BOUNDARY)
    rows = {}
    for instance in top.each_inst():
        cell = instance.cell
        if cell.name in skipped:
            continue
        size = cell.bbox_per_layer(boundary)
        if size.empty():
            raise TapRuleError(f"{top.name}: cell {cell.name} has no boundary box")
        for trans in instance.cell_inst.each_cplx_trans():
            placed = size.transformed(trans)
            rows.setdefault(placed.bottom, []).append((placed.left, cell.name))
    return [(y, [name for _, name in sorted(cells)]) for y, cells in sorted(rows.items())]


def differences(wanted, cells):
    if len(wanted) != len(cells):
        return max(len(wanted), len(cells))
    return sum(want != cell for want, cell in zip(wanted, cells))


def align(expected, found):
    """Pairs (expected index, found index) that match the rows from the
    bottom up at the least cost; None on one side marks a row left unmatched.
    A pair costs the cells that differ, a row left unmatched all of its
    cells, so a lost row does not shift every row above it. Live rows hold
    the same cells, so a lost one is named as the lowest of its run."""
    wanted = [cells for _, cells in expected]
    placed = [cells for _, cells in found]

    def steps(i, j):
        if i and j:
            yield i - 1, j - 1, differences(wanted[i - 1], placed[j - 1])
        if i:
            yield i - 1, j, len(wanted[i - 1])
        if j:
            yield i, j - 1, len(placed[j - 1])

    cost = {(0, 0): 0}
    for i in range(len(wanted) + 1):
        for j in range(len(placed) + 1):
            if i or j:
                cost[i, j] = min(cost[a, b] + step for a, b, step in steps(i, j))

    pairs = []
    i, j = len(wanted), len(placed)
    while i or j:
        a, b = next((a, b) for a, b, step in steps(i, j) if cost[a, b] + step == cost[i, j])
        pairs.append((a if a < i else None, b if b < j else None))
        i, j = a, b
    return pairs[::-1]


def row_findings(recipe, expected, found, dbu):
    findings = []
    columns = recipe.column_labels()
    for i, j in align(expected, found):
        if j is None:
            findings.append(f"{recipe.name}: {expected[i][0]} missing")
            continue
        y, cells = found[j]
        if i is None:
            counts = ", ".join(f"{count} {cell}" for cell, count in Counter(cells).items())
            findings.append(f"{recipe.name}: extra row at y = {y * dbu:.3f} um ({counts})")
            continue
        place, wanted = expected[i]
        if len(cells) != len(wanted):
            findings.append(f"{recipe.name}: {place}: {len(cells)} cells where "
                            f"{len(wanted)} belong")
            continue
        for column, want, cell in zip(columns, wanted, cells):
            if cell != want:
                findings.append(f"{recipe.name}: {place}, column {column}: {cell} where "
                                f"{want} belongs")
    return findings


# GUARD RING
def ring_sides(box):
    """(tap strip, stretch that carries licons, along x) of each side. The
    bottom and top sides run the full width and hold the corners, where no
    licons sit; the left and right sides run between them."""
    inset = tech.IMPLANT_ENCLOSURE
    left, bottom = box.left + inset, box.bottom + inset
    right, top = box.right - inset, box.top - inset
    bottom_strip = db.Box(left, bottom, right, bottom + RING_TAP)
    top_strip = db.Box(left, top - RING_TAP, right, top)
    left_strip = db.Box(left, bottom + RING_TAP, left + RING_TAP, top - RING_TAP)
    right_strip = db.Box(right - RING_TAP, bottom + RING_TAP, right, top - RING_TAP)
    return {
        "bottom": (bottom_strip, bottom_strip.enlarged(-RING_TAP, 0), True),
        "top": (top_strip, top_strip.enlarged(-RING_TAP, 0), True),
        "left": (left_strip, left_strip, False),
        "right": (right_strip, right_strip, False),
    }


def vss_taps(layout, top):
    """The tap shapes, anywhere under TOP, on a net labelled VSS on met2."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = [l2n.make_layer(layout.layer(*spec), f"{spec[0]}_{spec[1]}") for spec in CONDUCTORS]
    labels = l2n.make_text_layer(layout.layer(*tech.LABELS[tech.MET2]), "met2_label")
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers[-1], labels)
    l2n.extract_netlist()

    taps = db.Region()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return taps
    for net in circuit.each_net():
        if "VSS" in net.name.split(","):
            taps += l2n.shapes_of_net(net, layers[0], True)
    return taps


def ring_findings(recipe, layout, top):
    boundary = db.Region(top.shapes(layout.layer(*tech.BOUNDARY))).bbox()
    if boundary.empty():
        raise TapRuleError(f"{recipe.name}: the top cell has no boundary box")
    tap = db.Region(top.begin_shapes_rec(layout.layer(*tech.TAP)))
    licons = db.Region(top.begin_shapes_rec(layout.layer(*tech.LICON)))
    connected = vss_taps(layout, top)
    findings = []

    def span(piece, along_x):
        box = piece.bbox()
        axis, low, high = ("x", box.left, box.right) if along_x else ("y", box.bottom, box.top)
        return f"{axis} = {low * layout.dbu:.3f} to {high * layout.dbu:.3f} um"

    for side, (strip, stretch, along_x) in ring_sides(boundary).items():
        place = f"{recipe.name}: guard ring {side} side"
        side_tap = tap & db.Region(strip)
        if side_tap.is_empty():
            findings.append(f"{place} missing")
            continue
        for gap in (db.Region(strip) - side_tap).merged().each():
            findings.append(f"{place} has a gap at {span(gap, along_x)}")

        # licons projected across the stretch
        shadows = db.Region()
        for licon in (licons & side_tap).each():
            box = licon.bbox()
            shadows.insert(db.Box(box.left, stretch.bottom, box.right, stretch.top) if along_x
                           else db.Box(stretch.left, box.bottom, stretch.right, box.top))
        for run in (db.Region(stretch) - shadows).merged().each():
            box = run.bbox()
            if (box.width() if along_x else box.height()) > LICON_RUN:
                findings.append(f"{place} has no licon at {span(run, along_x)}")

        loose = (side_tap - connected).merged()
        if loose.area() == side_tap.area():
            findings.append(f"{place} not connected to VSS")
        else:
            findings.extend(f"{place} not connected to VSS at {span(piece, along_x)}"
                            for piece in loose.each())
    return findings


# CHECK
def handed_over(netlist):
    """The arrays whose subcircuits the netlist that signoff hands over
    holds, or every recipe when no netlist is given."""
    if netlist is None:
        return list(tiler.RECIPES)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise TapRuleError(f"the netlist {netlist} cannot be read: {error}") from error
    names = [words[1] for words in (line.split() for line in text.splitlines())
             if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in tiler.RECIPES]
    if not names:
        raise TapRuleError(f"the netlist {netlist} holds no array of a recipe")
    return names


def check(recipe, gds_path):
    """The places where the array's GDS differs from its recipe in tap rows,
    dummy variants and guard-ring sides, one string each."""
    names, skipped = cell_names(recipe)
    expected = expected_rows(recipe, names)
    layout, top = read_top(recipe, gds_path)
    found = found_rows(layout, top, skipped)
    return row_findings(recipe, expected, found, layout.dbu) + ring_findings(recipe, layout, top)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m purl_tiles.rules.tap",
        description="Check each array's GDS against its recipe: the tap rows, the dummy "
                    "variants and the guard ring's sides. Each finding goes to stderr, and "
                    "stdout gets one line 'missing = N', the count of findings over all "
                    "arrays. A GDS that cannot be checked exits 1 with no count. Without "
                    "ARRAY, the arrays are those whose subcircuits $SIGNOFF_NETLIST holds, or "
                    "every recipe when it is not set.")
    parser.add_argument("arrays", nargs="*", metavar="ARRAY",
                        help="arrays to check")
    parser.add_argument("--gds", default="build/gds",
                        help="folder holding ARRAY.gds (default: build/gds)")
    args = parser.parse_args(argv)

    total = 0
    try:
        for name in args.arrays or handed_over(os.environ.get("SIGNOFF_NETLIST")):
            if name not in tiler.RECIPES:
                raise TapRuleError(f"no recipe named {name}")
            findings = check(tiler.RECIPES[name], Path(args.gds) / f"{name}.gds")
            for finding in findings:
                print(finding, file=sys.stderr)
            total += len(findings)
    except TapRuleError as error:
        print(f"tap: {error}", file=sys.stderr)
        return 1
    print(f"missing = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
