from purl_tiles.primitives import boundary
from purl_tiles.primitives.guard_ring import guard_ring


def draw(layout, name, width, height):
    cell = layout.create_cell(name)
    guard_ring(cell, width, height)
    boundary(cell, width, height)
    return cell
