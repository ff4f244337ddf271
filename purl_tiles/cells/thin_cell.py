from dataclasses import dataclass

from purl_tiles import tech
from purl_tiles.primitives import Gate, box, boundary, mcon, poly_contact, stack, via1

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
class Columns:
    """The devices of a thin cell by place. The right n column holds one gate
    in the lower slot and one in the upper slot (None where it has none)."""
    access_left: object       # lower slot of the left n column, gate on the left-edge pad
    pulldown_left: object     # upper slot of the left n column, gate QB
    pullup_left: object       # left p column, gate QB
    pullup_right: object      # right p column, lower slot, gate Q
    right_lower: object       # right n column, lower slot
    right_upper: object       # right n column, upper slot, or None
    right_lower_gate: str     # net of the lower gate: Q, or the right word line
    right_width: int          # drawn width of the right n column


@dataclass(frozen=True)
class Geometry:
    width: int
    height: int
    x_nleft: int          # left edge of the left n column
    w_nleft: int
    x_pleft: int          # left p column
    w_pleft: int
    x_pad: int            # centre of the cross-coupling pads
    x_pright: int         # right p column
    w_pright: int
    x_nright: int         # right n column
    w_nright: int
    nwell: tuple          # x from, x to
    y_q: int              # Q contacts of the left columns
    y_qb_p: int           # QB contact of the right p column
    y_qb_n: int           # QB contact of the right n column
    y_row2: int           # centre of the QB gates and the QB pad
    y_pad_q: int          # centre of the Q pad
    y_left_pad: int       # word-line pad on the left edge
    y_right_pad: int      # word-line pad on the right edge
    wordlines: dict       # name: y centre of each met2 word line
    met1: dict            # name: x centre of each vertical met1 line


def _vt_gap(n_devices, p_device):
    """Across the n-well edge from n diffusion to p diffusion: the well
    spacings, or lvtn.9 where an lvt gate faces an hvt gate."""
    gap = tech.NDIFF_NWELL_SPACE + tech.NWELL_PDIFF_ENCLOSURE
    lvt = any(device is not None and device.type.endswith("_lvt") for device in n_devices)
    if lvt and p_device.type.endswith("_hvt"):
        gap = max(gap, tech.LVT_HVT_FET_SPACE)
    return gap


def geometry(columns, wordlines):
    """The thin cell's geometry. WORDLINES is (left, right): the names of the
    word lines on the left-edge and right-edge pads, equal when one met2 line
    serves both."""
    c = columns
    if c.access_left.w_nm != c.pulldown_left.w_nm or c.access_left.type != c.pulldown_left.type:
        raise ValueError("the left n column holds two devices of one type and width")
    w_n, w_p3, w_p5, w_f = (c.access_left.w_nm, c.pullup_left.w_nm, c.pullup_right.w_nm,
                            c.right_width)
    l2, l1, l3, l5 = (m.l_nm for m in (c.access_left, c.pulldown_left, c.pullup_left,
                                        c.pullup_right))
    l_lower = c.right_lower.l_nm
    l_upper = c.right_upper.l_nm if c.right_upper is not None else 0
    l_row2 = max(l1, l3)

    # ACROSS
    x_nl = EDGE_TO_NDIFF
    left_gap = _vt_gap((c.access_left, c.pulldown_left), c.pullup_left)
    x_pl = x_nl + w_n + left_gap
    nwell_left = x_pl - tech.NWELL_PDIFF_ENCLOSURE
    x_pad = x_pl + w_p3 + tech.POLY_LICON_PDIFF_SPACE + HALF_LICON
    x_pr = x_pad + HALF_LICON + tech.POLY_LICON_PDIFF_SPACE
    nwell_right = x_pr + w_p5 + tech.NWELL_PDIFF_ENCLOSURE
    x_nr = x_pr + w_p5 + _vt_gap((c.right_lower, c.right_upper), c.pullup_right)
    width = x_nr + w_f + EDGE_TO_NDIFF

    # UP
    gate_bottom = CONTACT_TO_GATE
    y_q = gate_bottom + l2 + CONTACT_TO_GATE
    y_qb_p = gate_bottom + l5 + CONTACT_TO_GATE
    # Pads of the mirrored neighbours keep poly.2 across the shared edge
    y_pad_q = (PAD_SHORT + tech.POLY_SPACE) // 2
    y_left_pad = (PAD_LONG + tech.POLY_SPACE) // 2
    # The QB pad clears the Q pad and the end of M5's gate
    y_row2 = max(
        y_pad_q + PAD_SHORT + tech.POLY_SPACE,
        gate_bottom + l5 + tech.POLY_SPACE + PAD_SHORT // 2,
        y_left_pad + PAD_LONG // 2 + tech.POLY_SPACE + l_row2 // 2,
        y_q + CONTACT_TO_GATE + l_row2 // 2,
    )
    right_column = 2 * CONTACT_TO_GATE + l_lower
    if c.right_upper is not None:
        right_column += 2 * CONTACT_TO_GATE + l_upper
    height = max(
        y_row2 + l_row2 // 2 + CONTACT_TO_GATE,
        y_row2 + (PAD_SHORT + tech.POLY_SPACE) // 2,
        right_column,
        y_qb_p + CONTACT_TO_END + tech.DIFF_SPACE // 2 + 1,
    )
    height = -(-height // 10) * 10
    y_qb_n = max(y_qb_p, gate_bottom + l_lower + CONTACT_TO_GATE)
    if c.right_upper is not None:
        y_qb_n = min(y_qb_n, height - CONTACT_TO_GATE - l_upper - CONTACT_TO_GATE)

    # Right-edge pad: clear of the mirrored neighbour's line and of the lower
    # row's poly where the lower gate is Q, and under the upper gate's top end
    left_name, right_name = wordlines
    right_high = min(height - (MET2_LINE + tech.MET2_SPACE) // 2,
                     height - CONTACT_TO_GATE - PAD_SHORT // 2)
    right_low = y_left_pad + MET2_LINE + tech.MET2_SPACE
    if c.right_lower_gate == "Q":
        right_low = max(right_low,
                        gate_bottom + l_lower + tech.POLY_SPACE + PAD_SHORT // 2)
        right_high = min(right_high, height - (PAD_SHORT + tech.POLY_SPACE) // 2)
    if right_low > right_high:
        raise ValueError("thin cell: no room for the right-edge word-line pad")
    y_right_pad = (right_low + right_high) // 2 // 5 * 5
    if left_name == right_name:
        lines = {left_name: y_left_pad}
    else:
        lines = {left_name: y_left_pad, right_name: y_right_pad}

    met1 = {
        "BL": x_nl + w_n // 2,
        "VSS": (x_nl + w_n + x_pl) // 2 // 5 * 5,
        "VDD_L": x_pl + w_p3 // 2,
        "VDD_R": x_pr + w_p5 // 2,
        "BLB": x_nr + w_f // 2,
    }
    if c.right_lower_gate == "Q":
        met1["VSS_R"] = (x_pr + w_p5 + x_nr) // 2 // 5 * 5
    return Geometry(
        width=width, height=height, x_nleft=x_nl, w_nleft=w_n, x_pleft=x_pl, w_pleft=w_p3,
        x_pad=x_pad, x_pright=x_pr, w_pright=w_p5, x_nright=x_nr, w_nright=w_f,
        nwell=(nwell_left, nwell_right), y_q=y_q, y_qb_p=y_qb_p, y_qb_n=y_qb_n,
        y_row2=y_row2, y_pad_q=y_pad_q, y_left_pad=y_left_pad, y_right_pad=y_right_pad,
        wordlines=lines, met1=met1,
    )


def draw(cell, g, columns):
    c = columns
    W, H = g.width, g.height
    gate_bottom = CONTACT_TO_GATE
    endcap = tech.POLY_ENDCAP
    six = c.right_lower_gate == "Q"
    l1, l2, l3, l5 = (m.l_nm for m in (c.pulldown_left, c.access_left, c.pullup_left,
                                        c.pullup_right))
    l_lower = c.right_lower.l_nm

    # DIFFUSION COLUMNS
    row2_bottom1 = g.y_row2 - l1 // 2
    row2_bottom3 = g.y_row2 - l3 // 2
    stack(cell, g.x_nleft, g.w_nleft, [0, g.y_q, H],
          [Gate(gate_bottom, l2), Gate(row2_bottom1, l1)])
    stack(cell, g.x_pleft, g.w_pleft, [g.y_q, H], [Gate(row2_bottom3, l3)])
    stack(cell, g.x_pright, g.w_pright, [0, g.y_qb_p], [Gate(gate_bottom, l5)])
    right_gates = [Gate(gate_bottom, l_lower)]
    if c.right_upper is not None:
        right_gates.append(Gate(H - CONTACT_TO_GATE - c.right_upper.l_nm, c.right_upper.l_nm))
    contacts = [0, g.y_qb_n, H] if len(right_gates) == 2 else [0, g.y_qb_n]
    stack(cell, g.x_nright, g.w_nright, contacts, right_gates)

    # POLY: left word line to the access device, pad on the left edge shared with the neighbour
    box(cell, tech.POLY, -PAD_SHORT // 2, gate_bottom,
        g.x_nleft + g.w_nleft + endcap, gate_bottom + l2)
    poly_contact(cell, 0, g.y_left_pad, vertical_pad=True)

    # POLY: QB gates of the left columns, pad in the gap between the p columns
    box(cell, tech.POLY, g.x_nleft - endcap, row2_bottom1,
        g.x_nleft + g.w_nleft + endcap, row2_bottom1 + l1)
    box(cell, tech.POLY, g.x_pleft - endcap, row2_bottom3, g.x_pad, row2_bottom3 + l3)
    link = min(l1, l3)
    box(cell, tech.POLY, g.x_nleft + g.w_nleft, g.y_row2 - link // 2,
        g.x_pleft, g.y_row2 - link // 2 + link)
    poly_contact(cell, g.x_pad, g.y_row2, li_vertical=False)

    # POLY: Q gate of the right pull-up (and of the right pull-down), pad below the QB pad
    box(cell, tech.POLY, g.x_pright - endcap, gate_bottom,
        g.x_pright + g.w_pright + endcap, gate_bottom + l5)
    # The link fills up to the pad's top so that no poly notch is left
    link_top = min(gate_bottom + l5, g.y_pad_q + PAD_SHORT // 2)
    box(cell, tech.POLY, g.x_pad, gate_bottom, g.x_pright - endcap, link_top)
    poly_contact(cell, g.x_pad, g.y_pad_q, li_vertical=False)
    if six:
        box(cell, tech.POLY, g.x_nright - endcap, gate_bottom,
            g.x_nright + g.w_nright + endcap, gate_bottom + l_lower)
        link = min(l5, l_lower)
        box(cell, tech.POLY, g.x_pright + g.w_pright, gate_bottom,
            g.x_nright, gate_bottom + link)

    # POLY: right word line, joined on the right edge
    word_gates = right_gates[1:] if six else right_gates
    for gate in word_gates:
        box(cell, tech.POLY, g.x_nright - endcap, gate.bottom, W, gate.top)
    strip_bottom = min(word_gates[0].bottom, g.y_right_pad - PAD_SHORT // 2)
    strip_top = max(word_gates[-1].top, g.y_right_pad + PAD_SHORT // 2)
    box(cell, tech.POLY, W - PAD_SHORT // 2, strip_bottom, W + PAD_SHORT // 2, strip_top)
    poly_contact(cell, W, g.y_right_pad, vertical_pad=False)

    # LI: supply and bit-line contacts
    x_bl, x_vdd_l, x_vdd_r, x_blb = (g.met1[n] for n in ("BL", "VDD_L", "VDD_R", "BLB"))
    reach = HALF_LICON + tech.LI_ENCLOSURE_END
    edge_contacts = [(x_bl, 0), (x_vdd_l, H), (x_vdd_r, 0)]
    if six:
        edge_contacts.append((x_blb, H))
    else:
        edge_contacts += [(x_blb, 0), (x_blb, H)][:len(right_gates)]
    for x, y in edge_contacts:
        box(cell, tech.LI, x - reach, y - HALF_LICON, x + reach, y + HALF_LICON)
        mcon(cell, x, y)
    x_vss = g.met1["VSS"]
    box(cell, tech.LI, x_bl - reach, H - HALF_LICON, x_vss + HALF_LICON, H + HALF_LICON)
    mcon(cell, x_vss, H)
    if six:
        x_vss_r = g.met1["VSS_R"]
        box(cell, tech.LI, x_vss_r - HALF_LICON, -HALF_LICON, x_blb + reach, HALF_LICON)
        mcon(cell, x_vss_r, 0)

    # LI: Q from both left columns down to its pad
    x_q_right = x_vdd_l + reach
    box(cell, tech.LI, x_bl - reach, g.y_q - HALF_LICON, x_q_right, g.y_q + HALF_LICON)
    box(cell, tech.LI, x_vdd_l - HALF_LICON, g.y_pad_q - HALF_LICON,
        x_q_right, g.y_q + HALF_LICON)
    box(cell, tech.LI, x_vdd_l - HALF_LICON, g.y_pad_q - HALF_LICON,
        g.x_pad + reach, g.y_pad_q + HALF_LICON)

    # LI: QB from both right columns up to its pad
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
    for x in g.met1.values():
        box(cell, tech.MET1, x - half_line, 0, x + half_line, H)
    plate_x = HALF_LICON + tech.MET1_MCON_ENCLOSURE_END
    plate_y = tech.VIA1_SIZE // 2 + tech.MET1_VIA1_ENCLOSURE_END
    mcon_y = HALF_LICON + tech.MET1_MCON_ENCLOSURE_END
    left_line, right_line = (list(g.wordlines.values()) * 2)[:2]
    for x, y_pad, y_line in ((0, g.y_left_pad, left_line), (W, g.y_right_pad, right_line)):
        mcon(cell, x, y_pad, plate=False)
        via1(cell, x, y_line, met2=False)
        low = min(y_line - plate_y, y_pad - mcon_y)
        high = max(y_line + plate_y, y_pad + mcon_y)
        box(cell, tech.MET1, x - plate_x, low, x + plate_x, high)

    # MET2: word lines
    # Lines run past the edge vias by their end enclosure and overlap the neighbour's
    reach2 = tech.VIA1_SIZE // 2 + tech.MET2_VIA1_ENCLOSURE_END
    for y in g.wordlines.values():
        box(cell, tech.MET2, -reach2, y - MET2_LINE // 2, W + reach2, y + MET2_LINE // 2)

    # WELLS, IMPLANTS, MARKERS
    nwell_left, nwell_right = g.nwell
    box(cell, tech.NWELL, nwell_left, -NWELL_OVERHANG, nwell_right, H + NWELL_OVERHANG)
    if c.pullup_left.type.endswith("_hvt") or c.pullup_right.type.endswith("_hvt"):
        box(cell, tech.HVTP, nwell_left, -IMPLANT_OVERHANG, nwell_right, H + IMPLANT_OVERHANG)
    grow = tech.IMPLANT_ENCLOSURE
    for x, w in ((g.x_pleft, g.w_pleft), (g.x_pright, g.w_pright)):
        box(cell, tech.PSDM, x - grow, -IMPLANT_OVERHANG, x + w + grow, H + IMPLANT_OVERHANG)
    box(cell, tech.NSDM, 0, -IMPLANT_OVERHANG, nwell_left, H + IMPLANT_OVERHANG)
    box(cell, tech.NSDM, nwell_right, -IMPLANT_OVERHANG, W, H + IMPLANT_OVERHANG)
    if any(d is not None and d.type.endswith("_lvt") for d in (c.right_lower, c.right_upper)):
        box(cell, tech.LVTN, g.x_nright - tech.VT_GATE_ENCLOSURE, -IMPLANT_OVERHANG,
            W, H + IMPLANT_OVERHANG)
    if c.pulldown_left.type.endswith("_lvt"):
        box(cell, tech.LVTN, 0, -IMPLANT_OVERHANG,
            g.x_nleft + g.w_nleft + tech.VT_GATE_ENCLOSURE, H + IMPLANT_OVERHANG)
    npc = HALF_LICON + tech.NPC_ENCLOSURE
    for x in (0, g.x_pad, W):
        box(cell, tech.NPC, x - npc, 0, x + npc, H)


def tie_q(cell, g):
    """Dummy: the Q li drops onto the VSS line that crosses it, so that every
    dummy stores 0 (QB high) and loads its lines the same way."""
    mcon(cell, g.met1["VSS"], g.y_q, plate=False)


def tie_wordlines(cell, g):
    """Dummy row: every met2 word line drops to the VSS line."""
    for y in g.wordlines.values():
        via1(cell, g.met1["VSS"], y, vertical=False)


def tie_lines(cell, g, ties):
    """Dummy column: each bit line joins its neighbouring supply line over
    the cell's full height, so that no access drain reaches a live bit line."""
    half_line = MET1_LINE // 2
    for line, supply in ties.items():
        low, high = sorted((g.met1[line], g.met1[supply]))
        box(cell, tech.MET1, low - half_line, 0, high + half_line, g.height)


def new_cell(layout, name, columns, wordlines, ties=None, tied_wordlines=False):
    """The thin cell NAME drawn in LAYOUT, with its boundary. TIES joins bit
    lines to supply lines (a dummy column); TIED_WORDLINES puts the word lines
    on VSS (a dummy row). Either makes a dummy, whose Q is tied to VSS."""
    g = geometry(columns, wordlines)
    cell = layout.create_cell(name)
    draw(cell, g, columns)
    if ties:
        tie_lines(cell, g, ties)
    if tied_wordlines:
        tie_wordlines(cell, g)
    if ties or tied_wordlines:
        tie_q(cell, g)
    boundary(cell, g.width, g.height)
    return cell
