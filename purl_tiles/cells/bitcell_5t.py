from dataclasses import dataclass

import klayout.db as db

from purl_tiles import tech
from purl_tiles.netlist import BITCELL_5T
from purl_tiles.primitives import Gate, box, boundary, mcon, poly_contact, stack, via1

NAME = "bitcell_5t"
TOPOLOGY = BITCELL_5T

HALF_LICON = tech.LICON_SIZE // 2
CONTACT_TO_GATE = HALF_LICON + tech.LICON_GATE_SPACE
CONTACT_TO_END = HALF_LICON + tech.LICON_DIFF_ENCLOSURE_END
# Poly pads: the licon plus the end enclosure across one axis, 50 nm across the other
PAD_LONG = tech.LICON_SIZE + 2 * tech.LICON_POLY_ENCLOSURE_END
PAD_SHORT = tech.LICON_SIZE + 2 * tech.LICON_POLY_ENCLOSURE
# A word-line pad on the cell edge keeps licon.14 to the diffusion beside it
EDGE_TO_NDIFF = HALF_LICON + tech.POLY_LICON_DIFF_SPACE
# Metal lines that carry a contact
MET1_LINE = tech.MCON_SIZE + 2 * tech.MET1_MCON_ENCLOSURE
MET2_LINE = tech.VIA1_SIZE + 2 * tech.MET2_VIA1_ENCLOSURE
# Implants and wells run past the cell edge over the half contacts there
DIFF_OVERHANG = CONTACT_TO_END
IMPLANT_OVERHANG = DIFF_OVERHANG + tech.IMPLANT_ENCLOSURE
NWELL_OVERHANG = DIFF_OVERHANG + tech.NWELL_PDIFF_ENCLOSURE


@dataclass(frozen=True)
class Geometry:
    width: int
    height: int
    x_nleft: int          # left edge of the M1/M2 column
    w_nleft: int
    x_pleft: int          # M3 column
    w_pleft: int
    x_pad: int            # centre of the cross-coupling pads
    x_pright: int         # M5 column
    w_pright: int
    x_nright: int         # M4 column, one finger wide
    w_nright: int
    nwell: tuple          # x from, x to
    y_q: int              # Q contacts of the M1/M2 and M3 columns
    y_qb_p: int           # QB contact of the M5 column
    y_qb_n: int           # QB contact of the M4 column
    y_row2: int           # centre of the M1/M3 gate and the QB pad
    y_pad_q: int          # centre of the Q pad
    y_rwl: int            # RWL pad and met2 line
    y_wwl: int            # WWL pad and met2 line
    met1: dict            # name: x centre of each vertical met1 line


def fingers_m4(m4):
    """M4 takes both gate slots of the right column when each half is wide
    enough to draw, and the lower slot alone otherwise."""
    return 2 if m4.w_nm >= 2 * tech.FET_WIDTH_MIN else 1


def geometry(sizing):
    m1, m2, m3, m4, m5 = (sizing[name] for name in ("M1", "M2", "M3", "M4", "M5"))
    if m1.w_nm != m2.w_nm:
        raise ValueError("bitcell_5t draws M1 and M2 in one column: their widths must agree")
    if m1.type != m2.type:
        raise ValueError("bitcell_5t draws M1 and M2 in one column: their types must agree")
    fingers = fingers_m4(m4)
    if m4.w_nm % (5 * fingers):
        raise ValueError("bitcell_5t folds M4 into two fingers: its width must be a multiple of 10 nm")
    w_n, w_p3, w_p5, w_f = m1.w_nm, m3.w_nm, m5.w_nm, m4.w_nm // fingers
    l1, l2, l3, l4, l5 = (m.l_nm for m in (m1, m2, m3, m4, m5))

    # ACROSS
    x_nl = EDGE_TO_NDIFF
    nwell_left = x_nl + w_n + tech.NDIFF_NWELL_SPACE
    x_pl = nwell_left + tech.NWELL_PDIFF_ENCLOSURE
    if m1.type.endswith("_lvt"):
        x_pl = max(x_pl, x_nl + w_n + tech.LVT_HVT_FET_SPACE)
        nwell_left = x_pl - tech.NWELL_PDIFF_ENCLOSURE
    x_pad = x_pl + w_p3 + tech.POLY_LICON_PDIFF_SPACE + HALF_LICON
    x_pr = x_pad + HALF_LICON + tech.POLY_LICON_PDIFF_SPACE
    nwell_right = x_pr + w_p5 + tech.NWELL_PDIFF_ENCLOSURE
    x_nr = max(nwell_right + tech.NDIFF_NWELL_SPACE, x_pr + w_p5 + tech.LVT_HVT_FET_SPACE)
    width = x_nr + w_f + EDGE_TO_NDIFF

    # UP
    gate_bottom = CONTACT_TO_GATE
    y_q = gate_bottom + l2 + CONTACT_TO_GATE
    y_qb_p = gate_bottom + l5 + CONTACT_TO_GATE
    # Pads of the mirrored neighbours keep poly.2 across the shared edge
    y_pad_q = (PAD_SHORT + tech.POLY_SPACE) // 2
    y_rwl = (PAD_LONG + tech.POLY_SPACE) // 2
    # The QB pad clears the Q pad and the end of M5's gate
    y_row2 = max(
        y_pad_q + PAD_SHORT + tech.POLY_SPACE,
        gate_bottom + l5 + tech.POLY_SPACE + PAD_SHORT // 2,
        y_rwl + PAD_LONG // 2 + tech.POLY_SPACE + max(l1, l3) // 2,
        y_q + CONTACT_TO_GATE + max(l1, l3) // 2,
    )
    height = max(
        y_row2 + max(l1, l3) // 2 + CONTACT_TO_GATE,
        y_row2 + (PAD_SHORT + tech.POLY_SPACE) // 2,
        4 * CONTACT_TO_GATE + 2 * l4,
        y_qb_p + CONTACT_TO_END + tech.DIFF_SPACE // 2 + 1,
    )
    height = -(-height // 10) * 10
    y_qb_n = min(max(y_qb_p, gate_bottom + l4 + CONTACT_TO_GATE),
                 height - CONTACT_TO_GATE - l4 - CONTACT_TO_GATE)
    # Word lines: RWL low, WWL high, each clear of the mirrored neighbour's line
    wwl_low = y_rwl + MET2_LINE + tech.MET2_SPACE
    wwl_high = min(height - (MET2_LINE + tech.MET2_SPACE) // 2,
                   height - CONTACT_TO_GATE - PAD_SHORT // 2)
    if wwl_low > wwl_high:
        raise ValueError("bitcell_5t: no room for the WWL line")
    y_wwl = (wwl_low + wwl_high) // 2 // 5 * 5

    met1 = {
        "BL": x_nl + w_n // 2,
        "VSS": (x_nl + w_n + x_pl) // 2 // 5 * 5,
        "VDD_L": x_pl + w_p3 // 2,
        "VDD_R": x_pr + w_p5 // 2,
        "BLB": x_nr + w_f // 2,
    }
    return Geometry(
        width=width, height=height, x_nleft=x_nl, w_nleft=w_n, x_pleft=x_pl, w_pleft=w_p3,
        x_pad=x_pad, x_pright=x_pr, w_pright=w_p5, x_nright=x_nr, w_nright=w_f,
        nwell=(nwell_left, nwell_right), y_q=y_q, y_qb_p=y_qb_p, y_qb_n=y_qb_n,
        y_row2=y_row2, y_pad_q=y_pad_q, y_rwl=y_rwl, y_wwl=y_wwl, met1=met1,
    )


def draw(layout, sizing):
    g = geometry(sizing)
    m1, m2, m3, m4, m5 = (sizing[name] for name in ("M1", "M2", "M3", "M4", "M5"))
    cell = layout.create_cell(NAME)
    W, H = g.width, g.height
    gate_bottom = CONTACT_TO_GATE

    # DIFFUSION COLUMNS
    row2_bottom1 = g.y_row2 - m1.l_nm // 2
    row2_bottom3 = g.y_row2 - m3.l_nm // 2
    stack(cell, g.x_nleft, g.w_nleft, [0, g.y_q, H],
          [Gate(gate_bottom, m2.l_nm), Gate(row2_bottom1, m1.l_nm)])
    stack(cell, g.x_pleft, g.w_pleft, [g.y_q, H], [Gate(row2_bottom3, m3.l_nm)])
    stack(cell, g.x_pright, g.w_pright, [0, g.y_qb_p], [Gate(gate_bottom, m5.l_nm)])
    finger2_bottom = H - CONTACT_TO_GATE - m4.l_nm
    fingers = fingers_m4(m4)
    finger_bottoms = (gate_bottom, finger2_bottom)[:fingers]
    stack(cell, g.x_nright, g.w_nright, [0, g.y_qb_n, H][:fingers + 1],
          [Gate(bottom, m4.l_nm) for bottom in finger_bottoms])

    # POLY: RWL to M2, pad on the left edge shared with the mirrored neighbour
    endcap = tech.POLY_ENDCAP
    box(cell, tech.POLY, -PAD_SHORT // 2, gate_bottom,
        g.x_nleft + g.w_nleft + endcap, gate_bottom + m2.l_nm)
    poly_contact(cell, 0, g.y_rwl, vertical_pad=True)

    # POLY: QB gate of M1 and M3, pad in the gap between the p columns
    box(cell, tech.POLY, g.x_nleft - endcap, row2_bottom1,
        g.x_nleft + g.w_nleft + endcap, row2_bottom1 + m1.l_nm)
    box(cell, tech.POLY, g.x_pleft - endcap, row2_bottom3, g.x_pad, row2_bottom3 + m3.l_nm)
    link = min(m1.l_nm, m3.l_nm)
    box(cell, tech.POLY, g.x_nleft + g.w_nleft, g.y_row2 - link // 2,
        g.x_pleft, g.y_row2 - link // 2 + link)
    poly_contact(cell, g.x_pad, g.y_row2, li_vertical=False)

    # POLY: Q gate of M5, pad below the QB pad
    box(cell, tech.POLY, g.x_pright - endcap, gate_bottom,
        g.x_pright + g.w_pright + endcap, gate_bottom + m5.l_nm)
    # The link fills up to the pad's top so that no poly notch is left
    link_top = min(gate_bottom + m5.l_nm, g.y_pad_q + PAD_SHORT // 2)
    box(cell, tech.POLY, g.x_pad, gate_bottom, g.x_pright - endcap, link_top)
    poly_contact(cell, g.x_pad, g.y_pad_q, li_vertical=False)

    # POLY: WWL fingers of M4, joined on the right edge
    for bottom in finger_bottoms:
        box(cell, tech.POLY, g.x_nright - endcap, bottom, W, bottom + m4.l_nm)
    box(cell, tech.POLY, W - PAD_SHORT // 2, gate_bottom, W + PAD_SHORT // 2,
        finger2_bottom + m4.l_nm)
    poly_contact(cell, W, g.y_wwl, vertical_pad=False)

    # LI: supply and bit-line contacts
    x_bl, x_vdd_l, x_vdd_r, x_blb = (g.met1[n] for n in ("BL", "VDD_L", "VDD_R", "BLB"))
    reach = HALF_LICON + tech.LI_ENCLOSURE_END
    bit_contacts = [(x_bl, 0), (x_vdd_l, H), (x_vdd_r, 0), (x_blb, 0), (x_blb, H)]
    for x, y in bit_contacts[:3 + fingers]:
        box(cell, tech.LI, x - reach, y - HALF_LICON, x + reach, y + HALF_LICON)
        mcon(cell, x, y)
    x_vss = g.met1["VSS"]
    box(cell, tech.LI, x_bl - reach, H - HALF_LICON, x_vss + HALF_LICON, H + HALF_LICON)
    mcon(cell, x_vss, H)

    # LI: Q from both columns down to its pad
    x_q_right = x_vdd_l + reach
    box(cell, tech.LI, x_bl - reach, g.y_q - HALF_LICON, x_q_right, g.y_q + HALF_LICON)
    box(cell, tech.LI, x_vdd_l - HALF_LICON, g.y_pad_q - HALF_LICON,
        x_q_right, g.y_q + HALF_LICON)
    box(cell, tech.LI, x_vdd_l - HALF_LICON, g.y_pad_q - HALF_LICON,
        g.x_pad + reach, g.y_pad_q + HALF_LICON)

    # LI: QB from both columns up to its pad
    box(cell, tech.LI, x_vdd_r - HALF_LICON, g.y_qb_p - reach,
        x_vdd_r + HALF_LICON, g.y_row2 + HALF_LICON)
    box(cell, tech.LI, g.x_pad - reach, g.y_row2 - HALF_LICON,
        x_vdd_r + HALF_LICON, g.y_row2 + HALF_LICON)
    box(cell, tech.LI, x_vdd_r - HALF_LICON, g.y_qb_n - HALF_LICON,
        x_blb + reach, g.y_qb_n + HALF_LICON)
    if g.y_qb_n != g.y_qb_p:
        low, high = sorted((g.y_qb_n, g.y_qb_p))
        box(cell, tech.LI, x_vdd_r - HALF_LICON, low - HALF_LICON,
            x_vdd_r + HALF_LICON, high + HALF_LICON)

    # MET1: vertical lines, word-line plates on the edges
    half_line = MET1_LINE // 2
    for name in ("BL", "VSS", "VDD_L", "VDD_R", "BLB"):
        x = g.met1[name]
        box(cell, tech.MET1, x - half_line, 0, x + half_line, H)
    plate_x = HALF_LICON + tech.MET1_MCON_ENCLOSURE_END
    plate_y = tech.VIA1_SIZE // 2 + tech.MET1_VIA1_ENCLOSURE_END
    for x, y in ((0, g.y_rwl), (W, g.y_wwl)):
        mcon(cell, x, y, plate=False)
        via1(cell, x, y, met2=False)
        box(cell, tech.MET1, x - plate_x, y - plate_y, x + plate_x, y + plate_y)

    # MET2: word lines
    # Lines run past the edge vias by their end enclosure and overlap the neighbour's
    reach2 = tech.VIA1_SIZE // 2 + tech.MET2_VIA1_ENCLOSURE_END
    for y in (g.y_rwl, g.y_wwl):
        box(cell, tech.MET2, -reach2, y - MET2_LINE // 2, W + reach2, y + MET2_LINE // 2)

    # WELLS, IMPLANTS, MARKERS
    nwell_left, nwell_right = g.nwell
    box(cell, tech.NWELL, nwell_left, -NWELL_OVERHANG, nwell_right, H + NWELL_OVERHANG)
    if m3.type.endswith("_hvt") or m5.type.endswith("_hvt"):
        box(cell, tech.HVTP, nwell_left, -IMPLANT_OVERHANG, nwell_right, H + IMPLANT_OVERHANG)
    grow = tech.IMPLANT_ENCLOSURE
    for x, w in ((g.x_pleft, g.w_pleft), (g.x_pright, g.w_pright)):
        box(cell, tech.PSDM, x - grow, -IMPLANT_OVERHANG, x + w + grow, H + IMPLANT_OVERHANG)
    box(cell, tech.NSDM, 0, -IMPLANT_OVERHANG, nwell_left, H + IMPLANT_OVERHANG)
    box(cell, tech.NSDM, nwell_right, -IMPLANT_OVERHANG, W, H + IMPLANT_OVERHANG)
    if m4.type.endswith("_lvt"):
        box(cell, tech.LVTN, g.x_nright - tech.VT_GATE_ENCLOSURE, -IMPLANT_OVERHANG,
            W, H + IMPLANT_OVERHANG)
    if m1.type.endswith("_lvt"):
        box(cell, tech.LVTN, 0, -IMPLANT_OVERHANG,
            g.x_nleft + g.w_nleft + tech.VT_GATE_ENCLOSURE, H + IMPLANT_OVERHANG)
    npc = HALF_LICON + tech.NPC_ENCLOSURE
    for x in (0, g.x_pad, W):
        box(cell, tech.NPC, x - npc, 0, x + npc, H)

    boundary(cell, W, H)
    return cell


def write(path, sizing):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    draw(layout, sizing)
    layout.write(str(path))
    return layout
