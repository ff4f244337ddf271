from dataclasses import dataclass

from purl_tiles import tech
from purl_tiles.cells.thin_cell import DIFF_OVERHANG, IMPLANT_OVERHANG, MET1_LINE
from purl_tiles.primitives import box, boundary, mcon, tap, via1

HALF_LICON = tech.LICON_SIZE // 2
TAP_HEIGHT = tech.LICON_SIZE + 2 * tech.LICON_DIFF_ENCLOSURE
RAIL = tech.VIA1_SIZE + 2 * tech.MET2_VIA1_ENCLOSURE
# Both edges face a bitcell's bottom edge, whose implants reach this far in
EDGE_ZONE = IMPLANT_OVERHANG
# One implant band for each tap, full width, so that no implant notch is left.
# A tap keeps difftap.3 to the bitcell's half contacts over the edge.
EDGE_TO_TAP = max(DIFF_OVERHANG + tech.DIFF_SPACE, EDGE_ZONE + tech.IMPLANT_ENCLOSURE)
BAND = 2 * (EDGE_TO_TAP - EDGE_ZONE) + TAP_HEIGHT


@dataclass(frozen=True)
class Geometry:
    width: int
    height: int
    y_ntap: int           # centre of the N+ tap and the VDD rail
    y_ptap: int           # centre of the P+ tap and the VSS rail
    y_band: int           # boundary between the nsdm band below and the psdm band above
    ptaps: tuple          # (x from, x to, VSS line) of each P+ tap
    ntap: tuple           # x from, x to


def geometry(cell):
    """The tap row under a thin cell of geometry CELL: a P+ tap beside each n
    column whose VSS line the cell carries, and an N+ tap across the n well."""
    y_band = EDGE_ZONE + BAND
    height = y_band + BAND + EDGE_ZONE
    y_ntap = EDGE_ZONE + BAND // 2
    y_ptap = y_band + BAND // 2
    nwell_left, nwell_right = cell.nwell
    ptaps = [(cell.x_nleft, nwell_left - tech.PTAP_NWELL_SPACE, "VSS")]
    # Every n column gets a P+ tap, so that the tap rows reach each p channel
    # between the wells. Without a VSS line over the right one, its li runs
    # under the BLB line to a via stack on the cell edge, shared with the
    # mirrored neighbour.
    right = (nwell_right + tech.PTAP_NWELL_SPACE, cell.x_nright + cell.w_nright)
    ptaps.append((*right, "VSS_R" if "VSS_R" in cell.met1 else None))
    ntap = (nwell_left + tech.NWELL_NTAP_ENCLOSURE, nwell_right - tech.NWELL_NTAP_ENCLOSURE)
    return Geometry(cell.width, height, y_ntap, y_ptap, y_band, tuple(ptaps), ntap)


def draw(layout, name, cell_geometry):
    g = geometry(cell_geometry)
    cell = layout.create_cell(name)
    W, H = g.width, g.height
    lines = cell_geometry.met1
    half = TAP_HEIGHT // 2
    reach = HALF_LICON + tech.LI_ENCLOSURE_END

    # TAPS: P+ to the substrate beside the n columns, N+ across the n-well strip
    for x1, x2, line in g.ptaps:
        x_ptap = (x1 + x2) // 2 // tech.GRID * tech.GRID
        tap(cell, x1, g.y_ptap - half, x2, g.y_ptap + half, [(x_ptap, g.y_ptap)], "p")
        if line is None:
            box(cell, tech.LI, x_ptap - reach, g.y_ptap - HALF_LICON, W + reach,
                g.y_ptap + HALF_LICON)
            mcon(cell, W, g.y_ptap, vertical=False)
            via1(cell, W, g.y_ptap, vertical=False, met2=False)
            continue
        x_line = lines[line]
        box(cell, tech.LI, min(x_ptap - reach, x_line - HALF_LICON), g.y_ptap - HALF_LICON,
            max(x_ptap + reach, x_line + HALF_LICON), g.y_ptap + HALF_LICON)
        mcon(cell, lines[line], g.y_ptap)
        via1(cell, lines[line], g.y_ptap, met2=False)
    tap(cell, g.ntap[0], g.y_ntap - half, g.ntap[1], g.y_ntap + half,
        [(lines["VDD_L"], g.y_ntap), (lines["VDD_R"], g.y_ntap)], "n")

    # IMPLANT BANDS
    box(cell, tech.NSDM, 0, EDGE_ZONE, W, g.y_band)
    box(cell, tech.PSDM, 0, g.y_band, W, H - EDGE_ZONE)

    # LI: N+ tap to the VDD lines
    box(cell, tech.LI, lines["VDD_L"] - reach, g.y_ntap - HALF_LICON,
        lines["VDD_R"] + reach, g.y_ntap + HALF_LICON)
    for line in ("VDD_L", "VDD_R"):
        mcon(cell, lines[line], g.y_ntap)
        via1(cell, lines[line], g.y_ntap, met2=False)

    # MET1: the bitcell's vertical lines run through
    half_line = MET1_LINE // 2
    for x in lines.values():
        box(cell, tech.MET1, x - half_line, 0, x + half_line, H)

    # MET2: supply rails over the taps
    for y in (g.y_ptap, g.y_ntap):
        box(cell, tech.MET2, 0, y - RAIL // 2, W, y + RAIL // 2)

    # WELL
    nwell_left, nwell_right = cell_geometry.nwell
    box(cell, tech.NWELL, nwell_left, 0, nwell_right, H)

    boundary(cell, W, H)
    return cell
