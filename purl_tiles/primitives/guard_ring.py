from purl_tiles import tech
from purl_tiles.primitives.shapes import box, square

RING_TAP = tech.LICON_SIZE + 2 * tech.LICON_DIFF_ENCLOSURE
RING_MET1 = tech.MCON_SIZE + 2 * tech.MET1_MCON_ENCLOSURE
# The implant runs outside the tap by its enclosure on both sides
RING_WIDTH = RING_TAP + 2 * tech.IMPLANT_ENCLOSURE
LICON_PITCH = tech.LICON_SIZE + tech.LICON_SPACE
MCON_PITCH = tech.MCON_SIZE + tech.MCON_SPACE


def _band(cell, spec, x1, y1, x2, y2, width):
    """A closed band of WIDTH whose outer edge is the box x1 y1 x2 y2."""
    box(cell, spec, x1, y1, x2, y1 + width)
    box(cell, spec, x1, y2 - width, x2, y2)
    box(cell, spec, x1, y1 + width, x1 + width, y2 - width)
    box(cell, spec, x2 - width, y1 + width, x2, y2 - width)


def _cuts(start, end, pitch, size):
    """Centres of as many cuts of SIZE at PITCH as fit between START and END,
    centred on the 5 nm grid."""
    count = (end - start - size - 2 * tech.GRID) // pitch + 1
    if count < 1:
        return []
    first = -(-((start + end - (count - 1) * pitch) // 2) // tech.GRID) * tech.GRID
    return [first + index * pitch for index in range(count)]


def guard_ring(cell, width, height):
    """A P+ tap ring in CELL whose implant's outer edge is the box 0 0 WIDTH
    HEIGHT, with licons, li, mcons and met1 all the way round."""
    inner = 2 * RING_WIDTH + 2 * tech.LICON_SPACE
    if width < inner or height < inner:
        raise ValueError(f"guard ring of {width} x {height} nm: each side must be at least {inner} nm")
    grow = tech.IMPLANT_ENCLOSURE
    _band(cell, tech.PSDM, 0, 0, width, height, RING_WIDTH)
    _band(cell, tech.TAP, grow, grow, width - grow, height - grow, RING_TAP)
    middle = grow + RING_TAP // 2
    half_li = tech.LI_WIDTH // 2
    _band(cell, tech.LI, middle - half_li, middle - half_li, width - middle + half_li,
          height - middle + half_li, tech.LI_WIDTH)
    half_met1 = RING_MET1 // 2
    _band(cell, tech.MET1, middle - half_met1, middle - half_met1, width - middle + half_met1,
          height - middle + half_met1, RING_MET1)

    # Cuts stay out of the corners, where the plates would enclose them on
    # two adjacent sides only, and the left and right sides keep a cut's
    # spacing from the bottom and top ones
    far_x, far_y = width - middle, height - middle
    for spec, size, pitch in ((tech.LICON, tech.LICON_SIZE, LICON_PITCH),
                              (tech.MCON, tech.MCON_SIZE, MCON_PITCH)):
        for x in _cuts(middle + size // 2, far_x - size // 2, pitch, size):
            square(cell, spec, x, middle, size)
            square(cell, spec, x, far_y, size)
        for y in _cuts(middle + size // 2 + pitch - size, far_y - size // 2 - pitch + size,
                       pitch, size):
            square(cell, spec, middle, y, size)
            square(cell, spec, far_x, y, size)
