import klayout.db as db

from purl_tiles import tech


def layer(layout, spec):
    return layout.layer(*spec)


def box(cell, spec, x1, y1, x2, y2):
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"empty box on {spec}: {x1} {y1} {x2} {y2}")
    cell.shapes(layer(cell.layout(), spec)).insert(db.Box(x1, y1, x2, y2))


def square(cell, spec, x, y, size):
    half = size // 2
    box(cell, spec, x - half, y - half, x + half, y + half)


def enclosed(cell, spec, x, y, size, across, along, vertical):
    """A square cut of size at (x, y) under a plate that encloses it by
    `along` on the two sides of one axis and `across` on the other two."""
    half = size // 2
    ex, ey = (across, along) if vertical else (along, across)
    box(cell, spec, x - half - ex, y - half - ey, x + half + ex, y + half + ey)


def label(cell, spec, text, x, y, pin_box=None):
    layout = cell.layout()
    cell.shapes(layout.layer(*tech.LABELS[spec])).insert(db.Text(text, db.Trans(x, y)))
    if pin_box is not None:
        cell.shapes(layout.layer(*tech.PINS[spec])).insert(db.Box(*pin_box))


def boundary(cell, width, height):
    box(cell, tech.BOUNDARY, 0, 0, width, height)
