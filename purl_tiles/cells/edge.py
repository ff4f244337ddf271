from purl_tiles import tech
from purl_tiles.cells.tap_row import EDGE_ZONE, RAIL
from purl_tiles.cells.thin_cell import HALF_LICON, MET2_LINE, PAD_SHORT
from purl_tiles.primitives import box, boundary, via1
from purl_tiles.primitives.guard_ring import RING_MET1, RING_TAP, RING_WIDTH

# Beside the rows the word-line pads, their npc and their met1 plates hang
# over the core's edge, and the pad's licon keeps licon.9 to the ring's implant
SIDE_GAP = max(
    HALF_LICON + tech.POLY_LICON_PDIFF_SPACE,
    PAD_SHORT // 2 + tech.POLY_DIFF_SPACE,
    HALF_LICON + tech.NPC_ENCLOSURE + tech.DIFF_LICON_NPC_SPACE - tech.LICON_DIFF_ENCLOSURE,
    HALF_LICON + tech.MET1_MCON_ENCLOSURE_END + tech.MET1_SPACE - (RING_TAP - RING_MET1) // 2,
)
# Above and below the outer tap rows the n wells and the met1 lines end on the edge
END_GAP = max(tech.PTAP_NWELL_SPACE, tech.MET1_SPACE - (RING_TAP - RING_MET1) // 2)
RING_INSIDE = RING_WIDTH - tech.IMPLANT_ENCLOSURE   # outer edge to the tap's inner edge
WIDTH = RING_INSIDE + SIDE_GAP                      # edge column, outer edge to the core
MARGIN = RING_INSIDE + END_GAP                      # below and above the outer tap rows
RING_CENTRE = tech.IMPLANT_ENCLOSURE + RING_TAP // 2


def draw_side(layout, name, cell_geometry):
    """Beside a bitcell row or the precharge row: its met2 lines carried over
    the guard ring to the array's edge. The outer edge is at x = 0."""
    cell = layout.create_cell(name)
    half = MET2_LINE // 2
    for y in cell_geometry.wordlines.values():
        box(cell, tech.MET2, 0, y - half, WIDTH, y + half)
    boundary(cell, WIDTH, cell_geometry.height)
    return cell


def draw_tap(layout, name, strap_geometry):
    """Beside a tap row: both rails carried to the array's edge, VSS dropped
    onto the guard ring, and the row's psdm band joined to the ring's."""
    g = strap_geometry
    cell = layout.create_cell(name)
    for y in (g.y_ntap, g.y_ptap):
        box(cell, tech.MET2, 0, y - RAIL // 2, WIDTH, y + RAIL // 2)
    via1(cell, RING_CENTRE, g.y_ptap, vertical=False)
    # met1 from the ring to the core joins the half via stack that a tap row
    # may have on its edge, which a bare via plate would stand too close to
    plate = tech.VIA1_SIZE // 2 + tech.MET1_VIA1_ENCLOSURE
    box(cell, tech.MET1, RING_CENTRE, g.y_ptap - plate, WIDTH, g.y_ptap + plate)
    box(cell, tech.PSDM, RING_CENTRE, g.y_band, WIDTH, g.height - EDGE_ZONE)
    boundary(cell, WIDTH, g.height)
    return cell
