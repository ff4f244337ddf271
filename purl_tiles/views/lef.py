import argparse
import bisect
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from purl_tiles import tech, tiler

# As the kit's technology LEF (sky130_fd_sc_hd__nom.tlef)
VERSION = "5.7"
DATABASE_MICRONS = 1000
# Metals from the bottom up: LEF name and the spacing that the pins keep clear
METALS = {
    tech.LI: ("li1", tech.LI_SPACE),
    tech.MET1: ("met1", tech.MET1_SPACE),
    tech.MET2: ("met2", tech.MET2_SPACE),
}
INPUTS = ("RWL", "WWL", "WL", "PCHG_B", "WE", "DIN")
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
SIGNALS = ("BL", "BLB")
TRANSPOSE = db.Trans(db.Trans.M45)


class LefError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    shapes: tuple     # (metal, db.Box) of each labelled shape


@dataclass(frozen=True)
class Abstract:
    name: str
    box: db.Box       # the drawn boundary
    pins: tuple
    obstructions: tuple   # (metal, boxes) from the bottom up


def direction(port):
    """(DIRECTION, USE) of an array port."""
    base = port.split("[")[0]
    if base in SUPPLIES:
        return "INOUT", SUPPLIES[base]
    if base in SIGNALS:
        return "INOUT", "SIGNAL"
    if base in INPUTS:
        return "INPUT", "SIGNAL"
    raise LefError(f"port {port} has no known direction")


# LAYOUT
def read_top(gds_path, name):
    return tiler.read_array(gds_path, name, LefError)


def boundary(layout, top):
    """The boundary box drawn in TOP itself."""
    index = layout.find_layer(*tech.BOUNDARY)
    box = db.Box() if index is None else db.Region(top.shapes(index)).bbox()
    if box.empty():
        raise LefError(f"{top.name}: no boundary box on layer "
                       f"{tech.BOUNDARY[0]}/{tech.BOUNDARY[1]} in the top cell")
    return box


def labels(layout, top):
    """(text, metal, point, db.Box of the pin shape under it or None) of each
    label in TOP."""
    found = []
    for metal, spec in tech.LABELS.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        pin_index = layout.find_layer(*tech.PINS[metal])
        pin_boxes = [] if pin_index is None else \
            [shape.bbox() for shape in top.shapes(pin_index).each() if not shape.is_text()]
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            under = sorted((box for box in pin_boxes if box.contains(point)),
                           key=lambda box: (box.area(), box.left, box.bottom))
            found.append((shape.text.string, metal, point, under[0] if under else None))
    return found


def _slabs(region):
    """REGION cut into horizontal slabs between the heights of its corners,
    each run of one x span stacked into one rectangle."""
    starts, ends = defaultdict(list), defaultdict(list)
    for edge in region.edges().each():
        if edge.x1 == edge.x2:
            starts[min(edge.y1, edge.y2)].append(edge.x1)
            ends[max(edge.y1, edge.y2)].append(edge.x1)
        elif edge.y1 != edge.y2:
            raise LefError(f"the edge {edge} is neither horizontal nor vertical")
    active, stacked, boxes = [], {}, []
    for y in sorted({*starts, *ends}):
        for x in ends[y]:
            active.remove(x)
        for x in starts[y]:
            bisect.insort(active, x)
        spans = set(zip(active[::2], active[1::2]))
        for span in [span for span in stacked if span not in spans]:
            boxes.append(db.Box(span[0], stacked.pop(span), span[1], y))
        for span in spans:
            stacked.setdefault(span, y)
    return boxes


def rectangles(region):
    """REGION merged and cut into rectangles, in slabs across or along, whichever
    gives fewer. The cut follows from the merged shape alone, so it is the same
    whatever version of KLayout merged it."""
    merged = region.merged()
    across = _slabs(merged)
    along = [box.transformed(TRANSPOSE) for box in _slabs(merged.transformed(TRANSPOSE))]
    boxes = along if len(along) < len(across) else across
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def abstract(gds_path, recipe):
    """The abstract of RECIPE's array as drawn in GDS_PATH."""
    layout, top = read_top(gds_path, recipe.name)
    box = boundary(layout, top)
    ports = tiler.array_ports(recipe)
    labelled = labels(layout, top)

    texts = {text for text, _, _, _ in labelled}
    strays = sorted(texts - set(ports))
    if strays:
        raise LefError(f"{recipe.name}: the labels {', '.join(strays)} name no port "
                       f"of the recipe")
    missing = [port for port in ports if port not in texts]
    if missing:
        raise LefError(f"{recipe.name}: the ports {', '.join(missing)} of the recipe "
                       f"have no label")
    for text, metal, point, pin in labelled:
        if pin is None:
            raise LefError(f"{recipe.name}: the label {text} on {METALS[metal][0]} at "
                           f"({tech.um(point.x):.3f}, {tech.um(point.y):.3f}) um has no pin "
                           f"shape on {tech.PINS[metal][0]}/{tech.PINS[metal][1]} under it")

    pins = []
    for port in ports:
        shapes = sorted(((metal, pin) for text, metal, _, pin in labelled if text == port),
                        key=lambda shape: (list(METALS).index(shape[0]), shape[1].bottom,
                                           shape[1].left))
        pins.append(Pin(port, *direction(port), tuple(shapes)))

    # The rest of each metal, kept one spacing clear of the pins so that a
    # router can reach them; signoff counts that gap as covered
    obstructions = []
    for metal, (_, space) in METALS.items():
        index = layout.find_layer(*metal)
        if index is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(index))
        clear = db.Region([pin.enlarged(space, space) for _, shape_metal, _, pin in labelled
                           if shape_metal == metal])
        boxes = rectangles(drawn - clear)
        if boxes:
            obstructions.append((metal, tuple(boxes)))
    return Abstract(recipe.name, box, tuple(pins), tuple(obstructions))


# LEF TEXT
def _um(value):
    """VALUE in nm as microns, with no trailing zeros."""
    whole, part = divmod(abs(value), DATABASE_MICRONS)
    text = f"{whole}.{part:03d}".rstrip("0").rstrip(".")
    return f"-{text}" if value < 0 else text


def _rect(box, indent):
    return f"{indent}RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def render(abstract):
    lines = [f"# {abstract.name}: written by purl_tiles/views/lef.py from the array's GDS "
             f"and recipe",
             f"VERSION {VERSION} ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "UNITS",
             f"  DATABASE MICRONS {DATABASE_MICRONS} ;",
             "END UNITS",
             "",
             f"MACRO {abstract.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {abstract.name} ;",
             f"  ORIGIN {_um(-abstract.box.left)} {_um(-abstract.box.bottom)} ;",
             f"  SIZE {_um(abstract.box.width())} BY {_um(abstract.box.height())} ;",
             "  SYMMETRY X Y ;"]
    for pin in abstract.pins:
        lines += [f"  PIN {pin.name}",
                  f"    DIRECTION {pin.direction} ;",
                  f"    USE {pin.use} ;",
                  "    PORT"]
        for metal, box in pin.shapes:
            lines += [f"      LAYER {METALS[metal][0]} ;", _rect(box, "        ")]
        lines += ["    END", f"  END {pin.name}"]
    lines.append("  OBS")
    for metal, boxes in abstract.obstructions:
        lines.append(f"    LAYER {METALS[metal][0]} ;")
        lines += [_rect(box, "      ") for box in boxes]
    lines += ["  END", f"END {abstract.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def recipe_of(recipe):
    if isinstance(recipe, tiler.Recipe):
        return recipe
    if recipe not in tiler.RECIPES:
        raise LefError(f"no recipe {recipe}; the recipes are {', '.join(tiler.RECIPES)}")
    return tiler.RECIPES[recipe]


def lef(gds_path, recipe):
    """The LEF text of RECIPE (a tiler.Recipe or its name) as drawn in GDS_PATH."""
    return render(abstract(gds_path, recipe_of(recipe)))


def write(gds_path, recipe, out_path):
    written = lef(gds_path, recipe)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(written)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m purl_tiles.views.lef",
        description="Write the LEF abstract of an array from its GDS and recipe.")
    parser.add_argument("gds", metavar="GDS", help="the array's GDS, whose top cell is the array")
    parser.add_argument("recipe", metavar="RECIPE_NAME",
                        help=f"the array's recipe: {', '.join(tiler.RECIPES)}")
    parser.add_argument("out", metavar="OUT", help="the LEF file to write")
    args = parser.parse_args(argv)
    try:
        write(args.gds, args.recipe, args.out)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
