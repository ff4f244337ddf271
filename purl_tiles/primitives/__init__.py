from purl_tiles.primitives.contacts import diff_licon, mcon, poly_contact, tap, via1
from purl_tiles.primitives.shapes import box, boundary, label, layer, square
from purl_tiles.primitives.transistor import Gate, stack

__all__ = [
    "Gate", "box", "boundary", "diff_licon", "label", "layer", "mcon", "poly_contact",
    "square", "stack", "tap", "via1",
]
