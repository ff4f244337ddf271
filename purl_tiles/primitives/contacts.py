from purl_tiles import tech
from purl_tiles.primitives.shapes import box, enclosed, square


def diff_licon(cell, x, y):
    """A licon on diffusion, no plates: the caller draws the diffusion and li."""
    square(cell, tech.LICON, x, y, tech.LICON_SIZE)


def poly_contact(cell, x, y, vertical_pad=False, li=True, li_vertical=True):
    """A licon on a poly pad with its li cover.

    The pad encloses the licon by the end enclosure across x, or across y
    when vertical_pad is set. The li cover runs past the licon along y, or
    along x when li_vertical is false.
    """
    square(cell, tech.LICON, x, y, tech.LICON_SIZE)
    enclosed(cell, tech.POLY, x, y, tech.LICON_SIZE,
             tech.LICON_POLY_ENCLOSURE, tech.LICON_POLY_ENCLOSURE_END, vertical_pad)
    if li:
        enclosed(cell, tech.LI, x, y, tech.LICON_SIZE, 0, tech.LI_ENCLOSURE_END, li_vertical)


def mcon(cell, x, y, vertical=True, plate=True):
    """An mcon with a met1 plate that runs past it along y (or x)."""
    square(cell, tech.MCON, x, y, tech.MCON_SIZE)
    if plate:
        enclosed(cell, tech.MET1, x, y, tech.MCON_SIZE,
                 tech.MET1_MCON_ENCLOSURE, tech.MET1_MCON_ENCLOSURE_END, vertical)


def via1(cell, x, y, vertical=True, met2=True):
    """A via1 with met1 and met2 plates that run past it along y (or x)."""
    square(cell, tech.VIA1, x, y, tech.VIA1_SIZE)
    enclosed(cell, tech.MET1, x, y, tech.VIA1_SIZE,
             tech.MET1_VIA1_ENCLOSURE, tech.MET1_VIA1_ENCLOSURE_END, vertical)
    if met2:
        enclosed(cell, tech.MET2, x, y, tech.VIA1_SIZE,
                 tech.MET2_VIA1_ENCLOSURE, tech.MET2_VIA1_ENCLOSURE_END, vertical)


def tap(cell, x1, y1, x2, y2, licons, kind):
    """A tap with licons at the given centres and its implant."""
    box(cell, tech.TAP, x1, y1, x2, y2)
    for x, y in licons:
        square(cell, tech.LICON, x, y, tech.LICON_SIZE)
    implant = tech.PSDM if kind == "p" else tech.NSDM
    grow = tech.IMPLANT_ENCLOSURE
    box(cell, implant, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
