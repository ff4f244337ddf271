from dataclasses import dataclass

from purl_tiles import tech
from purl_tiles.cells import bitcell_5t
from purl_tiles.primitives import box, boundary, mcon, tap, via1

NAME = "strap_5t"

HALF_LICON = tech.LICON_SIZE // 2
TAP_HEIGHT = tech.LICON_SIZE + 2 * tech.LICON_DIFF_ENCLOSURE
RAIL = tech.VIA1_SIZE + 2 * tech.MET2_VIA1_ENCLOSURE
# Both edges face a bitcell's bottom edge, whose implants reach this far in
EDGE_ZONE = bitcell_5t.IMPLANT_OVERHANG
# One implant band for each tap, full width, so that no implant notch is left.
# A tap keeps difftap.3 to the bitcell's half contacts over the edge.
EDGE_TO_TAP = max(bitcell_5t.DIFF_OVERHANG + tech.DIFF_SPACE,
                  EDGE_ZONE + tech.IMPLANT_ENCLOSURE)
BAND = 2 * (EDGE_TO_TAP - EDGE_ZONE) + TAP_HEIGHT


@dataclass(frozen=True)
class Geometry:
    width: int
    height: int
    y_ntap: int           # centre of the N+ tap and the VDD rail
    y_ptap: int           # centre of the P+ tap and the VSS rail
    y_band: int           # boundary between the nsdm band below and the psdm band above
    ptap: tuple           # x from, x to
    ntap: tuple


def geometry(sizing):
    cell = bitcell_5t.geometry(sizing)
    y_band = EDGE_ZONE + BAND
    height = y_band + BAND + EDGE_ZONE
    y_ntap = EDGE_ZONE + BAND // 2
    y_ptap = y_band + BAND // 2
    nwell_left, nwell_right = cell.nwell
    ptap = (cell.x_nleft, nwell_left - tech.PTAP_NWELL_SPACE)
    ntap = (nwell_left + tech.NWELL_NTAP_ENCLOSURE, nwell_right - tech.NWELL_NTAP_ENCLOSURE)
    return Geometry(cell.width, height, y_ntap, y_ptap, y_band, ptap, ntap)


def draw(layout, sizing):
    cell_geometry = bitcell_5t.geometry(sizing)
    g = geometry(sizing)
    cell = layout.create_cell(NAME)
    W, H = g.width, g.height
    lines = cell_geometry.met1
    half = TAP_HEIGHT // 2
    reach = HALF_LICON + tech.LI_ENCLOSURE_END

    # TAPS: P+ to the substrate beside the n-left column, N+ across the n-well strip
    x_ptap = (g.ptap[0] + g.ptap[1]) // 2
    tap(cell, g.ptap[0], g.y_ptap - half, g.ptap[1], g.y_ptap + half,
        [(x_ptap, g.y_ptap)], "p")
    tap(cell, g.ntap[0], g.y_ntap - half, g.ntap[1], g.y_ntap + half,
        [(lines["VDD_L"], g.y_ntap), (lines["VDD_R"], g.y_ntap)], "n")

    # IMPLANT BANDS
    box(cell, tech.NSDM, 0, EDGE_ZONE, W, g.y_band)
    box(cell, tech.PSDM, 0, g.y_band, W, H - EDGE_ZONE)

    # LI: taps to the VSS and VDD lines
    box(cell, tech.LI, x_ptap - reach, g.y_ptap - HALF_LICON,
        lines["VSS"] + HALF_LICON, g.y_ptap + HALF_LICON)
    box(cell, tech.LI, lines["VDD_L"] - reach, g.y_ntap - HALF_LICON,
        lines["VDD_R"] + reach, g.y_ntap + HALF_LICON)
    mcon(cell, lines["VSS"], g.y_ptap)
    for name in ("VDD_L", "VDD_R"):
        mcon(cell, lines[name], g.y_ntap)

    # MET1: the bitcell's vertical lines run through
    half_line = bitcell_5t.MET1_LINE // 2
    for x in lines.values():
        box(cell, tech.MET1, x - half_line, 0, x + half_line, H)

    # MET2: supply rails over the taps
    via1(cell, lines["VSS"], g.y_ptap, met2=False)
    for name in ("VDD_L", "VDD_R"):
        via1(cell, lines[name], g.y_ntap, met2=False)
    for y in (g.y_ptap, g.y_ntap):
        box(cell, tech.MET2, 0, y - RAIL // 2, W, y + RAIL // 2)

    # WELL
    nwell_left, nwell_right = cell_geometry.nwell
    box(cell, tech.NWELL, nwell_left, 0, nwell_right, H)

    boundary(cell, W, H)
    return cell
