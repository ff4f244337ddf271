from dataclasses import dataclass

from purl_tiles import netlist, tech
from purl_tiles.cells import bitcell_5t, driver
from purl_tiles.cells.precharge import RING_GAP
from purl_tiles.cells.thin_cell import CONTACT_TO_END as END
from purl_tiles.cells.thin_cell import HALF_LICON, MET1_LINE, MET2_LINE
from purl_tiles.primitives import box, boundary, diff_licon, mcon, poly_contact, via1

NAME = "blb_driver"
FILL = "blb_driver_fill"         # in the dummy columns
EDGE = "edge_driver_5t"          # beside the driver row
TOPOLOGY = netlist.BLB_DRIVER
SIZING = "sizing/blb_driver.toml"

# The three diffusion strips and the devices of each
LEFT = ("MN6A", "MN7A", "MN6B", "MN7B")
MIDDLE = ("MP1", "MP2", "MP3", "MP4", "MP5A", "MP5B", "MP6", "MP7")
RIGHT = ("MN1", "MN2", "MN3", "MN4", "MN5A", "MN5B")

# A WE pad on the left edge, shared with the mirrored neighbour, keeps
# licon.14 to the left strip; on the right edge the gates' end caps face the
# neighbour's and keep poly.2 to them
EDGE_LEFT = HALF_LICON + tech.POLY_LICON_DIFF_SPACE
EDGE_RIGHT = tech.POLY_ENDCAP + tech.POLY_SPACE // 2
# Between the left strip and the p strip only the well separates them; the
# right gap holds pads, which keep licon.14 to the n strip and licon.9 to the
# p strip's implant
GAP_LEFT = tech.NDIFF_NWELL_SPACE + tech.NWELL_PDIFF_ENCLOSURE
PAD_TO_N = HALF_LICON + tech.POLY_LICON_DIFF_SPACE
PAD_TO_P = HALF_LICON + tech.POLY_LICON_PDIFF_SPACE
GAP_RIGHT = PAD_TO_N + PAD_TO_P
# From a gate row's centre to the contact rows beside it: a pad's li on the
# gate row keeps li.3 to a contact's li that crosses the same gap
ROW_TO_CONTACT = HALF_LICON + tech.LI_SPACE + HALF_LICON
THIN = tech.POLY_WIDTH        # poly that joins gates across a gap
# The lowest diffusion keeps difftap.9 to the tap row's n well, which ends on
# the row's lower edge
BOTTOM = tech.NDIFF_NWELL_SPACE + END
# The second BL stack's WE gate lies over the left strip alone, between the
# DINB gate under it and the BL contact row over it: its pad on the left edge
# keeps poly.2 to the DINB gate's end cap and li.3 to the contact row's li
PAD_HALF = HALF_LICON + tech.LICON_POLY_ENCLOSURE
WE_OVER_DINB = THIN // 2 + tech.POLY_SPACE + PAD_HALF
WE_UNDER_CONTACT = ROW_TO_CONTACT
LI_REACH = driver.REACH
PLATE = HALF_LICON + tech.MET1_MCON_ENCLOSURE_END


@dataclass(frozen=True)
class Geometry:
    width: int
    height: int
    x: dict                   # strip edges, pads and met1 tracks, by name
    y: dict                   # gate and contact rows, by name
    l: dict                   # drawn length of each device, nm
    wordlines: dict           # the met2 line of the row: {"WE": y}
    din: tuple                # x, y of the DIN port on its pad
    met1: dict                # the column's lines where they enter the row


# ROWS: (name, net of each strip's contact, or the devices on the gate row by strip)
CONTACT, GATE, BREAK = "contact", "gate", "break"
ROWS = (
    (CONTACT, "L0", {"p": "VDD", "r": "VSS"}),
    (GATE, "a0", {"p": "MP5A", "r": "MN5A"}),
    (CONTACT, "L1", {"p": "BLB", "r": "BLB"}),
    (GATE, "a1", {"p": "MP5B", "r": "MN5B"}),
    (CONTACT, "L2", {"p": "VDD", "r": "VSS", "l": "BL"}),
    (GATE, "b0", {"p": "MP3", "r": "MN3", "l": "MN6A"}),
    (CONTACT, "L3", {"p": "X", "r": None, "l": None}),
    (GATE, "b1", {"p": "MP4", "r": "MN4", "l": "MN7A"}),
    (CONTACT, "L4", {"p": "VDD", "r": "X", "l": "VSS"}),
    (GATE, "b2", {"p": "MP7", "l": "MN7B"}),
    (GATE, "b3", {"p": "MP6"}),
    (CONTACT, "L6", {"p": "BL", "l": "BL"}),
    (BREAK, None, {}),
    (CONTACT, "L7", {"p": "WEB", "r": "WEB"}),
    (GATE, "c0", {"p": "MP2", "r": "MN2"}),
    (CONTACT, "L8", {"p": "VDD", "r": "VSS"}),
    (GATE, "c1", {"p": "MP1", "r": "MN1"}),
    (CONTACT, "L9", {"p": "DINB", "r": "DINB"}),
)


def _check(sized):
    for strip in (LEFT, MIDDLE, RIGHT):
        widths = {sized[name].w_nm for name in strip}
        if len(widths) != 1:
            raise ValueError(f"{NAME}: {', '.join(strip)} share one diffusion strip and so "
                             f"one width")


def _rows(length):
    """The y centre of every gate and contact row of ROWS, by name."""
    y, previous, kind_before = {}, None, None
    at = BOTTOM
    for kind, name, strips in ROWS:
        if kind == BREAK:
            kind_before = BREAK
            continue
        row_length = max(length[d] for d in strips.values()) if kind == GATE else 0
        if previous is not None:
            before_kind, before_length = previous
            if kind_before == BREAK:
                at += 2 * END + tech.DIFF_SPACE
            elif kind == GATE and before_kind == GATE:
                at += before_length // 2 + tech.POLY_SPACE + row_length // 2
            else:
                gate_length = row_length if kind == GATE else before_length
                at += max(ROW_TO_CONTACT, gate_length // 2 + tech.LICON_GATE_SPACE + HALF_LICON)
        y[name] = at
        previous, kind_before = (kind, row_length), kind
    return y


def geometry(sizing, sized=None):
    """The driver row over the top tap row of a 5T array of the bitcell SIZING."""
    sized = driver.read_sizing(TOPOLOGY, SIZING) if sized is None else sized
    return fit(bitcell_5t.geometry(sizing), sized)


def fit(cell, sized):
    """The driver row over a column of the thin-cell geometry CELL: a p strip
    in the column's n well between an n strip beside BL and one beside BLB,
    with the gates running across the column."""
    _check(sized)
    w = {name: size.w_nm for name, size in sized.items()}
    length = {name: size.l_nm for name, size in sized.items()}
    lines = cell.met1
    W = cell.width
    w_left, w_p, w_right = w[LEFT[0]], w[MIDDLE[0]], w[RIGHT[0]]

    # ACROSS
    x = {"l": (EDGE_LEFT, EDGE_LEFT + w_left)}
    x["r"] = (W - EDGE_RIGHT - w_right, W - EDGE_RIGHT)
    # The p strip stands in the middle of the column's n well where the column
    # leaves room, and as far right as the right gap allows where it does not
    centre = (cell.nwell[0] + cell.nwell[1]) // 2
    p_from = max(x["l"][1] + GAP_LEFT,
                 min((centre - w_p // 2) // tech.GRID * tech.GRID,
                     x["r"][0] - GAP_RIGHT - w_p))
    x["p"] = (p_from, p_from + w_p)
    if x["r"][0] - x["p"][1] < GAP_RIGHT:
        raise ValueError(f"{NAME}: the strips do not fit a column {W} nm wide")
    x["PAD_R"] = x["r"][0] - PAD_TO_N
    x["PAD_L"] = x["p"][0] - PAD_TO_P
    x["VDD"] = (x["p"][0] + x["p"][1]) // 2 // tech.GRID * tech.GRID
    for name in ("BL", "VSS", "BLB", "VDD_L", "VDD_R"):
        x[name] = lines[name]
    # BL and BLB come up from the column onto the contacts of the strips under them
    for line, strip in (("BL", "l"), ("BLB", "r")):
        low, high = x[strip]
        if not low + tech.LICON_DIFF_ENCLOSURE + HALF_LICON <= x[line] \
                <= high - tech.LICON_DIFF_ENCLOSURE - HALF_LICON:
            raise ValueError(f"{NAME}: the {line} line of a column {W} nm wide misses its strip")

    # UP
    y = _rows(length)
    y["w2"] = y["b2"] + WE_OVER_DINB
    if y["w2"] > y["L6"] - WE_UNDER_CONTACT:
        raise ValueError(f"{NAME}: no room for the second BL stack's WE gate")
    top = y["L9"] + END
    height = -(-(top + tech.NWELL_PDIFF_ENCLOSURE) // 10) * 10
    y["WE"] = (y["L4"] + y["b2"]) // 2
    y["VSS_STRAP"] = y["a0"]
    return Geometry(W, height, x, y, length, {"WE": y["WE"]}, (x["PAD_L"], y["c1"]), lines)


# DRAWING
def _strip(cell, g, strip, names):
    """One diffusion of STRIP from the contact row NAMES[0] to NAMES[-1], with
    licons across it on every contact row whose net is given."""
    low, high = g.x[strip]
    bottom, top = g.y[names[0]] - END, g.y[names[-1]] + END
    box(cell, tech.DIFF, low, bottom, high, top)
    for row in names:
        contact = next(nets for kind, name, nets in ROWS if name == row)
        if contact.get(strip):
            for x in driver.licons(low, high):
                diff_licon(cell, x, g.y[row])


def _li(cell, x1, x2, y):
    """A contact row's li, across from X1 to X2."""
    box(cell, tech.LI, min(x1, x2), y - HALF_LICON, max(x1, x2), y + HALF_LICON)


def _li_up(cell, x, y1, y2):
    box(cell, tech.LI, x - HALF_LICON, min(y1, y2) - HALF_LICON, x + HALF_LICON,
        max(y1, y2) + HALF_LICON)


def _reach(g, strip):
    """The li of a strip's contact row runs its end enclosure past the outer licons."""
    low, high = g.x[strip]
    centres = driver.licons(low, high)
    return centres[0] - LI_REACH, centres[-1] + LI_REACH


def _pad(cell, x, y):
    """A gate's poly pad in a gap or on the edge, with its npc; its li lies along the row."""
    poly_contact(cell, x, y, vertical_pad=False, li_vertical=False)


def _npc(cell, x, y1, y2):
    grow = HALF_LICON + tech.NPC_ENCLOSURE
    box(cell, tech.NPC, x - grow, y1 - grow, x + grow, y2 + grow)


def _line(cell, x, y1, y2):
    """A vertical met1 track from the mcon plate at Y1 to the one at Y2."""
    half = MET1_LINE // 2
    box(cell, tech.MET1, x - half, y1, x + half, y2)


def draw(layout, sizing, sized=None):
    g = geometry(sizing, sized)
    cell = layout.create_cell(NAME)
    x, y, ln = g.x, g.y, g.l
    W, H = g.width, g.height
    endcap = tech.POLY_ENDCAP
    p_low, p_high = x["p"]
    r_low, r_high = x["r"]
    l_low, l_high = x["l"]

    # DIFFUSION STRIPS
    _strip(cell, g, "p", ("L0", "L1", "L2", "L3", "L4", "L6"))
    _strip(cell, g, "p", ("L7", "L8", "L9"))
    _strip(cell, g, "r", ("L0", "L1", "L2", "L3", "L4"))
    _strip(cell, g, "r", ("L7", "L8", "L9"))
    _strip(cell, g, "l", ("L2", "L3", "L4", "L6"))

    # GATES: each over its strip with its end caps, joined across the gaps
    def gate(row, low, high, name):
        half = ln[name] // 2
        box(cell, tech.POLY, low - endcap, y[row] - half, high + endcap, y[row] + half)

    def link(row, x1, x2, length=THIN):
        box(cell, tech.POLY, x1, y[row] - length // 2, x2, y[row] + length // 2)

    for kind, row, devices in ROWS:
        if kind != GATE:
            continue
        for strip, name in devices.items():
            low, high = x[strip]
            gate(row, low, high, name)
    # Between the p strip and a pad or bar the poly keeps the p gate's length,
    # so that no notch under poly.2 opens beside the end cap
    pad_reach = HALF_LICON + tech.LICON_POLY_ENCLOSURE_END
    # X on MP5 and MN5, with a bar and its pad in the right gap
    for row in ("a0", "a1"):
        link(row, p_high, x["PAD_R"] + pad_reach, ln["MP5A"])
        link(row, p_high, r_low)
    box(cell, tech.POLY, x["PAD_R"] - THIN // 2, y["a0"], x["PAD_R"] + THIN // 2, y["a1"])
    _pad(cell, x["PAD_R"], y["a0"])
    # WE on MN6A, MP3 and MN3, on MN6B, and on MP2 and MN2, from pads on the left edge
    for row in ("b0", "c0"):
        link(row, 0, r_low)
        _pad(cell, 0, y[row])
    gate("w2", l_low, l_high, "MN6B")
    link("w2", 0, l_low)
    _pad(cell, 0, y["w2"])
    # DINB on MN7A, MP4 and MN4, and on MN7B and MP7, with a bar to its pad in the right gap
    link("b1", l_high, r_low)
    link("b2", l_high, p_low)
    link("b1", p_high, x["PAD_R"] + THIN // 2, ln["MP4"])
    link("b2", p_high, x["PAD_R"] + pad_reach, ln["MP7"])
    box(cell, tech.POLY, x["PAD_R"] - THIN // 2, y["b1"], x["PAD_R"] + THIN // 2, y["b2"])
    _pad(cell, x["PAD_R"], y["b2"])
    # WEB on MP6, from its pad in the right gap
    link("b3", p_high, x["PAD_R"] + pad_reach, ln["MP6"])
    _pad(cell, x["PAD_R"], y["b3"])
    # DIN on MP1 and MN1, from the port's pad in the left gap
    link("c1", x["PAD_L"] - pad_reach, p_low, ln["MP1"])
    link("c1", p_high, r_low)
    _pad(cell, x["PAD_L"], y["c1"])
    _npc(cell, x["PAD_R"], y["a0"], y["a0"])
    _npc(cell, x["PAD_R"], y["b2"], y["b3"])
    _npc(cell, x["PAD_L"], y["c1"], y["c1"])
    for row in ("b0", "w2", "c0"):
        _npc(cell, 0, y[row], y[row])

    # LI: every contact row, and the routes that leave it
    p_li, r_li, l_li = _reach(g, "p"), _reach(g, "r"), _reach(g, "l")
    for row in ("L0", "L2", "L4", "L8"):
        _li(cell, *p_li, y[row])
    for row in ("L0", "L2", "L8"):
        _li(cell, r_li[0], W + LI_REACH, y[row])           # VSS, to the right edge
    _li(cell, p_li[0], r_li[1], y["L1"])                      # BLB
    _li(cell, *l_li, y["L2"])                                 # BL
    _li(cell, l_li[0], max(l_li[1], x["VSS"] + LI_REACH), y["L4"])   # VSS
    _li(cell, p_li[0], x["PAD_R"] + HALF_LICON, y["L3"])      # X, from the p strip
    _li(cell, x["PAD_R"] - HALF_LICON, r_li[1], y["L4"])      # X, from the n strip
    _li_up(cell, x["PAD_R"], y["L3"], y["L4"])
    _li(cell, min(x["BL"] - HALF_LICON, l_li[0]), p_li[1], y["L6"])    # BL, from the p strip
    _li(cell, p_li[0], r_li[1], y["L7"])                      # WEB
    _li_up(cell, x["PAD_R"], y["b3"], y["L7"])
    _li(cell, p_li[0], r_li[1], y["L9"])                      # DINB

    # MET1 TRACKS, each with its mcons
    def track(name, low, high, rows):
        _line(cell, x[name], low, high)
        for row in rows:
            mcon(cell, x[name], y[row])

    track("BL", 0, y["L6"] + PLATE, ("L2", "L6"))
    track("BLB", 0, y["L1"] + PLATE, ("L1",))
    track("VSS", 0, y["L4"] + PLATE, ("L4",))
    track("VDD", 0, y["L8"] + PLATE, ("L0", "L2", "L4", "L8"))
    _line(cell, x["PAD_R"], y["a0"] - PLATE, y["L3"] + PLATE)             # X
    for row in ("a0", "L3"):
        mcon(cell, x["PAD_R"], y[row])
    _line(cell, x["PAD_R"], y["b2"] - PLATE, y["L9"] + PLATE)             # DINB
    for row in ("b2", "L9"):
        mcon(cell, x["PAD_R"], y[row])
    _line(cell, W, y["L0"] - PLATE, y["L8"] + PLATE)                      # VSS on the edge
    for row in ("L0", "L2", "L8"):
        mcon(cell, W, y[row])
    _line(cell, 0, y["b0"] - PLATE, y["c0"] + PLATE)                      # WE on the edge
    for row in ("b0", "w2", "c0"):
        mcon(cell, 0, y[row])
    # VDD_L and VDD_R end on a bar at the bottom, which the VDD track joins
    box(cell, tech.MET1, x["VDD_L"] - MET1_LINE // 2, 0, x["VDD_R"] + MET1_LINE // 2, MET1_LINE)
    # DIN's pad carries the port
    box(cell, tech.MET1, x["PAD_L"] - MET1_LINE // 2, y["c1"] - 2 * PLATE + HALF_LICON,
        x["PAD_L"] + MET1_LINE // 2, y["c1"] + 2 * PLATE - HALF_LICON)
    mcon(cell, x["PAD_L"], y["c1"])

    # MET2: the WE line, and VSS from the VSS track to the right edge
    reach2 = tech.VIA1_SIZE // 2 + tech.MET2_VIA1_ENCLOSURE_END
    via1(cell, 0, y["WE"])
    box(cell, tech.MET2, -reach2, y["WE"] - MET2_LINE // 2, W + reach2, y["WE"] + MET2_LINE // 2)
    for x_via in (x["VSS"], W):
        via1(cell, x_via, y["VSS_STRAP"], vertical=False)
    box(cell, tech.MET2, x["VSS"] - reach2, y["VSS_STRAP"] - MET2_LINE // 2, W + reach2,
        y["VSS_STRAP"] + MET2_LINE // 2)

    # WELL, IMPLANTS AND THE LVT MARK
    grow = tech.IMPLANT_ENCLOSURE
    bottom = y["L0"] - END - grow
    box(cell, tech.NWELL, p_low - tech.NWELL_PDIFF_ENCLOSURE, 0,
        p_high + tech.NWELL_PDIFF_ENCLOSURE, H)
    # The guard ring's implant starts RING_GAP over the row, and the p strip's psdm runs into it
    box(cell, tech.PSDM, p_low - grow, bottom, p_high + grow, H + RING_GAP)
    box(cell, tech.NSDM, 0, bottom, p_low - grow, H)
    box(cell, tech.NSDM, p_high + grow, bottom, W, H)
    box(cell, tech.LVTN, 0, 0, W, H)
    boundary(cell, W, H)
    return cell


def draw_fill(layout, sizing):
    """The WE line across a dummy column."""
    return driver.draw_fill(layout, FILL, geometry(sizing))


def draw_edge(layout, sizing):
    return driver.draw_edge(layout, EDGE, geometry(sizing))
