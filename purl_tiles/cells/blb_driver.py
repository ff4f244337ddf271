from dataclasses import dataclass

from purl_tiles import netlist, tech
from purl_tiles.cells import bitcell_5t, driver
from purl_tiles.cells.thin_cell import HALF_LICON, MET1_LINE, MET2_LINE
from purl_tiles.primitives import box, boundary, diff_licon, mcon, via1

NAME = "blb_driver"
FILL = "blb_driver_fill"         # in the dummy columns
EDGE = "edge_driver_5t"          # beside the driver row
TOPOLOGY = netlist.BLB_DRIVER
SIZING = "sizing/blb_driver.toml"

# Vertical met1 lines keep one line and one space between their centres
TRACK = MET1_LINE + tech.MET1_SPACE
HALF_LINE = MET1_LINE // 2
END = driver.CONTACT_TO_END
# A gap's poly contacts keep an li space to the contact columns above and
# below them, whose li runs past the diffusion edge
PAD_LI = HALF_LICON + tech.LI_ENCLOSURE_END
PAD_CLEAR = PAD_LI + tech.LI_SPACE + tech.LI_ENCLOSURE_END - tech.LICON_DIFF_ENCLOSURE
# An li rail keeps an li space to the contact columns that it does not join
RAIL_CLEAR = tech.LI_SPACE + tech.LI_ENCLOSURE_END - tech.LICON_DIFF_ENCLOSURE
# Between a gate and the next where no contact stands between them
UNCONTACTED = tech.POLY_SPACE
# The junction between a wide and a narrow gate of one diffusion: the wide
# part runs poly.7 past the wide gate and encloses the contact there, and
# keeps poly.4 from the narrow gate
WIDE = max(tech.POLY_DIFF_EXTENSION,
           tech.LICON_GATE_SPACE + tech.LICON_SIZE + tech.LICON_DIFF_ENCLOSURE_END)
JOG = WIDE + tech.POLY_DIFF_SPACE
# A via1's met1 plate, across the via, from its centre
VIA_PLATE = tech.VIA1_SIZE // 2 + tech.MET1_VIA1_ENCLOSURE
# Lowest diffusion of the row, over the li rail that carries VDD
BOTTOM = 500
# From an n or p band to the tap beside it, and a tap's height
TAP_GAP = tech.DIFF_SPACE
TAP_HEIGHT = tech.LICON_SIZE + 2 * tech.LICON_DIFF_ENCLOSURE
# The n wells run across the row and join the neighbours'; beside a dummy
# column they end on the cell's edge, so p diffusions and taps keep difftap.8
# and difftap.10 from it
WELL_EDGE = tech.NWELL_PDIFF_ENCLOSURE
# The half height of a met1 plate on an mcon, along the line
PLATE = HALF_LICON + tech.MET1_MCON_ENCLOSURE_END
# Half a poly contact's pad across the gate
PAD_SIDE = (tech.LICON_SIZE + 2 * tech.LICON_POLY_ENCLOSURE) // 2


@dataclass(frozen=True)
class Geometry:
    width: int
    height: int
    x: dict                   # centre of each gate and contact column, by name
    y: dict                   # bands, gaps and rails, by name
    w: dict                   # drawn width of each device, nm
    l: dict                   # drawn length of each device, nm
    wordlines: dict           # the met2 line of the row: {"WE": y}
    din: tuple                # x, y of the DIN port on its pad
    met1: dict                # the column's lines where they enter the row


def _to_gate(length):
    """From a contact column's centre to the centre of the gate beside it."""
    return HALF_LICON + tech.LICON_GATE_SPACE + length // 2


def _past_well(edge, pad):
    """The first diffusion past a gap whose other side ends at EDGE, with
    poly contacts at PAD between them: across the n well's edge, clear of
    the lvt mark, and past the contacts."""
    return max(pad + PAD_CLEAR,
               edge + tech.NWELL_PDIFF_ENCLOSURE + tech.NDIFF_NWELL_SPACE,
               edge + tech.VT_GATE_ENCLOSURE + tech.LVT_FET_SPACE)


def _check(sized):
    pairs = (("MP1", "MP2"), ("MN1", "MN2"), ("MN3", "MN4"), ("MN6", "MN7"), ("MP6", "MP7"),
             ("MP5A", "MP5B"))
    for a, b in pairs:
        if sized[a].w_nm != sized[b].w_nm:
            raise ValueError(f"{NAME}: {a} and {b} share one diffusion and so one width")
    if sized["MP4"].w_nm > sized["MP3"].w_nm:
        raise ValueError(f"{NAME}: MP4 may not be wider than MP3, whose diffusion it narrows")


def geometry(sizing, sized=None):
    """The driver row over the top tap row of a 5T array. From the bottom:
    the p band of the inverters and the NAND, the n band of the same gates,
    the VSS rail on a P+ tap and the WE line, the n band of the BLB clamp and the BL
    stack, the p band of the BLB pull-ups and the BL stack, and an n+ tap."""
    cell = bitcell_5t.geometry(sizing)
    sized = driver.read_sizing(TOPOLOGY, SIZING) if sized is None else sized
    _check(sized)
    w = {name: size.w_nm for name, size in sized.items()}
    length = {name: size.l_nm for name, size in sized.items()}
    lines = cell.met1
    W = cell.width

    def column(p, n):
        return max(length[p], length[n])

    # ACROSS: the lower row, inverters then NAND, from the VSS line's new place
    x = {"BL": lines["BL"], "BLB": lines["BLB"]}
    x["VSS"] = lines["BL"] + TRACK
    x["DINB"] = x["VSS"] + HALF_LINE + tech.MET1_SPACE + VIA_PLATE
    x["DIN"] = x["DINB"] + _to_gate(column("MP1", "MN1"))
    x["INV_SUPPLY"] = x["DIN"] + _to_gate(column("MP1", "MN1"))
    x["WE_INV"] = x["INV_SUPPLY"] + _to_gate(column("MP2", "MN2"))
    x["WEB"] = x["WE_INV"] + _to_gate(column("MP2", "MN2"))
    x["NAND_VDD"] = x["WEB"] + 2 * END + tech.DIFF_SPACE
    x["WE_NAND"] = x["NAND_VDD"] + _to_gate(column("MP3", "MN3"))
    x["X_P"] = x["WE_NAND"] + length["MP3"] // 2 + tech.LICON_GATE_SPACE + HALF_LICON
    x["DINB_NAND"] = (x["WE_NAND"] + length["MP3"] // 2 + JOG + length["MP4"] // 2)
    x["NAND_VDD2"] = x["DINB_NAND"] + _to_gate(column("MP4", "MN4"))
    x["X_N"] = x["WE_NAND"] - _to_gate(length["MN3"])
    x["NAND_VSS"] = x["DINB_NAND"] + _to_gate(length["MN4"])
    x["JOG"] = x["WE_NAND"] + length["MP3"] // 2 + WIDE
    if x["X_N"] - x["WEB"] < TRACK:
        raise ValueError(f"{NAME}: the X line does not clear the WEB line")
    if x["NAND_VDD2"] + END > W - WELL_EDGE \
            or x["DINB_NAND"] + HALF_LINE + tech.MET1_SPACE > x["BLB"] - HALF_LINE:
        raise ValueError(f"{NAME}: the lower row does not fit a column {W} nm wide")

    # ACROSS: the upper row, the BL stack on the left and the BLB drive on the right
    x["N_BL"] = lines["BL"]
    x["WE_BL"] = x["N_BL"] + _to_gate(length["MN6"])
    x["DINB_BL"] = x["WE_BL"] + (length["MN6"] + length["MN7"]) // 2 + UNCONTACTED
    x["N_VSS"] = x["DINB_BL"] + _to_gate(length["MN7"])
    x["P_BL"] = x["DINB_BL"] - _to_gate(length["MP7"])
    x["WEB_BL"] = x["DINB_BL"] + (length["MP7"] + length["MP6"]) // 2 + UNCONTACTED
    x["P_VDD"] = x["WEB_BL"] + _to_gate(length["MP6"])
    # MP5B's outer VDD contact stands on the cell's edge and is the neighbour's too
    x["OUT_VDD2"] = W
    x["X_B"] = x["OUT_VDD2"] - _to_gate(length["MP5B"])
    x["P_BLB"] = x["X_B"] - _to_gate(length["MP5B"])
    x["X_A"] = x["P_BLB"] - _to_gate(length["MP5A"])
    x["OUT_VDD"] = x["X_A"] - _to_gate(length["MP5A"])
    x["N_BLB"] = x["X_A"] - _to_gate(length["MN5"])
    x["OUT_VSS"] = x["X_A"] + _to_gate(length["MN5"])
    # The VDD line runs from the BLB line's space over the edge, where its
    # mcons stand on the neighbour's
    x["VDD_EDGE"] = lines["BLB"] + HALF_LINE + tech.MET1_SPACE
    x["VDD"] = W
    if W + HALF_LICON + tech.MET1_MCON_ENCLOSURE - x["VDD_EDGE"] < MET1_LINE:
        raise ValueError(f"{NAME}: no room for the VDD line beside the BLB line")
    # Poly contacts: DIN beside the DINB line, WE pads clear of the lines
    # beside them, X clear of the X line, the clamp's WE pad on the edge
    x["DIN_PAD"] = x["DINB"] + VIA_PLATE + tech.MET1_SPACE + HALF_LINE
    # The DINB via of the NAND's pad stands on the pad's met1, away from the BLB line
    x["DINB_VIA"] = x["DINB_NAND"] - HALF_LINE - VIA_PLATE
    x["WE_INV_PAD"] = x["WEB"] - HALF_LINE - tech.MET1_SPACE - VIA_PLATE
    x["WE_NAND_PAD"] = x["X_N"] + HALF_LINE + tech.MET1_SPACE + VIA_PLATE
    x["X_PAD"] = x["N_BLB"] - TRACK // 2 - HALF_LICON
    # The upper row fits when its two diffusions keep their space, the X line
    # clears the clamp's BLB met1 and MN5's gate clears the NAND's WE pad
    if x["P_BL"] - END < WELL_EDGE or x["P_VDD"] + END + tech.DIFF_SPACE > x["OUT_VDD"] - END \
            or x["N_BLB"] - HALF_LINE - tech.MET1_SPACE < x["X_N"] + HALF_LINE \
            or x["X_A"] - length["MN5"] // 2 - tech.POLY_SPACE < x["WE_NAND_PAD"] + PAD_SIDE:
        raise ValueError(f"{NAME}: the upper row does not fit a column {W} nm wide")

    # UP
    y = {}
    p_low = max(w["MP1"], w["MP3"])
    n_low = max(w["MN1"], w["MN3"])
    n_high = max(w["MN5"], w["MN6"])
    p_high = max(w["MP5A"], w["MP6"])
    y["VDD_RAIL"] = BOTTOM - RAIL_CLEAR - HALF_LICON
    y["P_LOW"] = (BOTTOM, BOTTOM + p_low)
    y["PAD_A"] = y["P_LOW"][1] + PAD_CLEAR
    n_from = _past_well(y["P_LOW"][1], y["PAD_A"])
    y["N_LOW"] = (n_from, n_from + n_low)
    tap_from = y["N_LOW"][1] + TAP_GAP
    y["P_TAP"] = (tap_from, tap_from + TAP_HEIGHT)
    y["VSS_RAIL"] = tap_from + TAP_HEIGHT // 2
    y["PAD_WE"] = max(y["VSS_RAIL"] + HALF_LICON + tech.LI_SPACE + PAD_LI,
                      y["P_TAP"][1] + tech.POLY_LICON_PDIFF_SPACE + HALF_LICON)
    n_from = y["PAD_WE"] + PAD_CLEAR
    y["N_HIGH"] = (n_from, n_from + n_high)
    y["PAD_B"] = y["N_HIGH"][1] + PAD_CLEAR
    p_from = _past_well(y["N_HIGH"][1], y["PAD_B"])
    y["P_HIGH"] = (p_from, p_from + p_high)
    tap_from = y["P_HIGH"][1] + TAP_GAP
    y["TAP"] = (tap_from, tap_from + TAP_HEIGHT)
    height = -(-(y["TAP"][1] + tech.NWELL_NTAP_ENCLOSURE) // 10) * 10
    din = (x["DIN_PAD"], y["PAD_A"])
    return Geometry(W, height, x, y, w, length, {"WE": y["PAD_WE"]}, din, lines)


def _mcons(cell, x, ys):
    """An mcon on every other licon of a contact column keeps mcon.2."""
    for y in ys[::2]:
        mcon(cell, x, y)


def _strip(cell, x, band, names):
    """One diffusion on BAND from the first contact column of NAMES to the
    last, with a contact column at each; returns their licon centres by name."""
    driver.diffusion(cell, (x[names[0]], x[names[-1]]), band)
    return {name: driver.contact(cell, x[name], band) for name in names}


def _tap(cell, x1, x2, band):
    """A tap from X1 to X2 across BAND with licons at the pitch; its
    implant is drawn with the row's."""
    box(cell, tech.TAP, x1, band[0], x2, band[1])
    first = HALF_LICON + tech.LICON_TAP_ENCLOSURE_END
    count = (x2 - x1 - 2 * first) // driver.LICON_PITCH + 1
    y_mid = (band[0] + band[1]) // 2
    for k in range(count):
        diff_licon(cell, x1 + first + k * driver.LICON_PITCH, y_mid)


def _li(cell, x1, y1, x2, y2):
    box(cell, tech.LI, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def draw(layout, sizing, sized=None):
    g = geometry(sizing, sized)
    cell = layout.create_cell(NAME)
    x, y, w, ln = g.x, g.y, g.w, g.l
    W, H = g.width, g.height
    endcap = tech.POLY_ENDCAP
    li_end = tech.LI_ENCLOSURE_END

    # LOWER P BAND: the inverters and the NAND's pull-ups, on its lower edge
    p_low = y["P_LOW"][0]
    inv_p = (p_low, p_low + w["MP1"])
    p_inv = _strip(cell, x, inv_p, ("DINB", "INV_SUPPLY", "WEB"))
    mp3 = (p_low, p_low + w["MP3"])
    mp4 = (p_low, p_low + w["MP4"])
    box(cell, tech.DIFF, x["NAND_VDD"] - END, mp3[0], x["JOG"], mp3[1])
    box(cell, tech.DIFF, x["WE_NAND"], mp4[0], x["NAND_VDD2"] + END, mp4[1])
    driver.contact(cell, x["NAND_VDD"], mp3)
    p_x = driver.contact(cell, x["X_P"], mp3)
    driver.contact(cell, x["NAND_VDD2"], mp4)

    # LOWER N BAND, on its lower edge
    n_low = y["N_LOW"][0]
    inv_n = (n_low, n_low + w["MN1"])
    nand_n = (n_low, n_low + w["MN3"])
    n_inv = _strip(cell, x, inv_n, ("DINB", "INV_SUPPLY", "WEB"))
    n_x = _strip(cell, x, nand_n, ("X_N", "NAND_VSS"))["X_N"]

    # LOWER GATES: each column wide over its pfet, narrow over its nfet
    pad_a, pad_we = y["PAD_A"], y["PAD_WE"]
    for name, p, n, top in (("DIN", "MP1", "MN1", pad_a), ("WE_INV", "MP2", "MN2", pad_we),
                            ("WE_NAND", "MP3", "MN3", pad_we), ("DINB_NAND", "MP4", "MN4", pad_a)):
        p_band = inv_p if p in ("MP1", "MP2") else (mp3 if p == "MP3" else mp4)
        n_band = inv_n if n in ("MN1", "MN2") else nand_n
        driver.gate(cell, x[name], ln[p], p_band[0] - endcap, p_band[1] + endcap)
        driver.gate(cell, x[name], ln[n], p_band[1], max(n_band[1] + endcap, top))
    # DIN on a pad beside its column, DINB on its own
    box(cell, tech.POLY, x["DIN"], pad_a - driver.PAD_HALF, x["DIN_PAD"], pad_a + driver.PAD_HALF)
    driver.pad(cell, x["DIN_PAD"], pad_a)
    box(cell, tech.MET1, x["DIN_PAD"] - HALF_LINE, pad_a - 2 * HALF_LINE,
        x["DIN_PAD"] + HALF_LINE, pad_a + 2 * HALF_LINE)
    driver.pad(cell, x["DINB_NAND"], pad_a)
    via1(cell, x["DINB_VIA"], pad_a)
    box(cell, tech.MET1, x["DINB_VIA"], pad_a - PLATE, x["DINB_NAND"], pad_a + PLATE)

    # X from the NAND's pull-ups to its pull-down, in li across the gap
    _li(cell, x["X_P"] - HALF_LICON, p_x[-1], x["X_P"] + HALF_LICON, pad_a + HALF_LICON)
    _li(cell, x["X_N"] - HALF_LICON, pad_a - HALF_LICON, x["X_P"] + HALF_LICON, pad_a + HALF_LICON)
    _li(cell, x["X_N"] - HALF_LICON, pad_a - HALF_LICON, x["X_N"] + HALF_LICON, n_x[0])

    # UPPER N BAND, on its lower edge: the BL stack and the BLB clamp
    n_high = y["N_HIGH"][0]
    bl_n = (n_high, n_high + w["MN6"])
    out_n = (n_high, n_high + w["MN5"])
    n_bl = _strip(cell, x, bl_n, ("N_BL", "N_VSS"))["N_BL"]
    n_blb = _strip(cell, x, out_n, ("N_BLB", "OUT_VSS"))["N_BLB"]

    # UPPER P BAND, on its upper edge
    p_top = y["P_HIGH"][1]
    bl_p = (p_top - w["MP6"], p_top)
    out_p = (p_top - w["MP5A"], p_top)
    p_bl = _strip(cell, x, bl_p, ("P_BL", "P_VDD"))["P_BL"]
    p_blb = _strip(cell, x, out_p, ("OUT_VDD", "P_BLB", "OUT_VDD2"))["P_BLB"]

    # UPPER GATES
    pad_b = y["PAD_B"]
    # MN6 takes WE from a pad on the cell's edge, shared with the neighbour
    driver.gate(cell, x["WE_BL"], ln["MN6"], pad_we, bl_n[1] + endcap)
    box(cell, tech.POLY, 0, pad_we - driver.PAD_HALF, x["WE_BL"], pad_we + driver.PAD_HALF)
    # DINB: MN7 and MP7 on one column with its pad between them
    driver.gate(cell, x["DINB_BL"], ln["MN7"], bl_n[0] - endcap, bl_p[0])
    driver.gate(cell, x["DINB_BL"], ln["MP7"], pad_b, bl_p[1] + endcap)
    driver.pad(cell, x["DINB_BL"], pad_b)
    driver.gate(cell, x["WEB_BL"], ln["MP6"], pad_b, bl_p[1] + endcap)
    driver.pad(cell, x["WEB_BL"], pad_b)
    # X: MN5 and MP5A on one column, MP5B joined by a bar, the pad to the left
    driver.gate(cell, x["X_A"], ln["MN5"], out_n[0] - endcap, out_p[0])
    driver.gate(cell, x["X_A"], ln["MP5A"], pad_b, out_p[1] + endcap)
    driver.gate(cell, x["X_B"], ln["MP5B"], pad_b - driver.PAD_HALF, out_p[1] + endcap)
    box(cell, tech.POLY, x["X_PAD"], pad_b - driver.PAD_HALF,
        x["X_B"] + ln["MP5B"] // 2, pad_b + driver.PAD_HALF)
    driver.pad(cell, x["X_PAD"], pad_b)

    # WE PADS on the WE line
    for name in ("WE_INV", "WE_NAND"):
        pad_x = x[name + "_PAD"]
        low, high = sorted((pad_x, x[name]))
        box(cell, tech.POLY, low, pad_we - driver.PAD_HALF, high, pad_we + driver.PAD_HALF)
        driver.pad(cell, pad_x, pad_we)
        via1(cell, pad_x, pad_we)
    driver.pad(cell, 0, pad_we)
    via1(cell, 0, pad_we)

    # NPC: one strip under the DINB and WEB pads of the upper gap
    npc = HALF_LICON + tech.NPC_ENCLOSURE
    box(cell, tech.NPC, x["DINB_BL"] - npc, pad_b - npc, x["WEB_BL"] + npc, pad_b + npc)

    # LI RAILS: VDD under the lower p band, VSS between the n bands, VDD on the tap
    rail = HALF_LICON
    y_tap = (y["TAP"][0] + y["TAP"][1]) // 2
    for y_rail in (y["VDD_RAIL"], y["VSS_RAIL"], y_tap):
        box(cell, tech.LI, 0, y_rail - rail, W + rail, y_rail + rail)
    for name, band in (("INV_SUPPLY", inv_p), ("NAND_VDD", mp3), ("NAND_VDD2", mp4)):
        _li(cell, x[name] - HALF_LICON, y["VDD_RAIL"], x[name] + HALF_LICON, band[0] + li_end)
    for name, band in (("INV_SUPPLY", inv_n), ("NAND_VSS", nand_n)):
        _li(cell, x[name] - HALF_LICON, band[1] - li_end, x[name] + HALF_LICON, y["VSS_RAIL"])
    for name, band in (("N_VSS", bl_n), ("OUT_VSS", out_n)):
        _li(cell, x[name] - HALF_LICON, y["VSS_RAIL"], x[name] + HALF_LICON, band[0] + li_end)
    for name, band in (("P_VDD", bl_p), ("OUT_VDD", out_p), ("OUT_VDD2", out_p)):
        _li(cell, x[name] - HALF_LICON, band[1] - li_end, x[name] + HALF_LICON, y_tap)

    # TAPS: P+ under the VSS rail, broken where the WE columns cross it, and
    # N+ over the upper p band for its n well
    gap = tech.POLY_DIFF_SPACE
    cuts = sorted((x[name] - ln[p] // 2 - gap, x[name] + ln[p] // 2 + gap)
                  for name, p in (("WE_INV", "MN2"), ("WE_NAND", "MN3")))
    edges = [0] + [edge_x for cut in cuts for edge_x in cut] + [W]
    for x1, x2 in zip(edges[::2], edges[1::2]):
        _tap(cell, x1, x2, y["P_TAP"])
    _tap(cell, WELL_EDGE, W - WELL_EDGE, y["TAP"])

    # MET1: the column's lines, moved and ended where the row needs them
    lines = g.met1
    vss_turn = 2 * PLATE
    box(cell, tech.MET1, x["VSS"] - HALF_LINE, 0, lines["VSS"] + HALF_LINE, vss_turn)
    driver.line(cell, x["VSS"], 0, y["VSS_RAIL"] + vss_turn // 2)
    mcon(cell, x["VSS"], y["VSS_RAIL"])
    for name in ("VDD_L", "VDD_R"):
        driver.line(cell, lines[name], 0, y["VDD_RAIL"] + vss_turn // 2)
        mcon(cell, lines[name], y["VDD_RAIL"])
    box(cell, tech.MET1, x["VDD_EDGE"], y["VDD_RAIL"] - vss_turn // 2,
        W + HALF_LICON + tech.MET1_MCON_ENCLOSURE, y_tap + vss_turn // 2)
    for y_rail in (y["VDD_RAIL"], y_tap):
        mcon(cell, x["VDD"], y_rail)
    # BL to both of its contacts, BLB to both of its
    driver.line(cell, x["BL"], 0, p_bl[-1] + vss_turn // 2)
    _mcons(cell, x["N_BL"], n_bl)
    mcon(cell, x["P_BL"], p_bl[-1])
    box(cell, tech.MET1, x["BL"] - HALF_LINE, p_bl[-1] - PLATE, x["P_BL"] + HALF_LINE,
        p_bl[-1] + PLATE)
    driver.line(cell, x["BLB"], 0, p_blb[-1] + vss_turn // 2)
    for contact, ys in (("N_BLB", n_blb), ("P_BLB", p_blb)):
        mcon(cell, x[contact], ys[-1])
        box(cell, tech.MET1, x[contact] - HALF_LINE, ys[-1] - PLATE,
            x["BLB"] + HALF_LINE, ys[-1] + PLATE)
    # DINB from the inverter up to the BL stack's pad, and across to the NAND's by met2
    driver.line(cell, x["DINB"], p_inv["DINB"][0] - vss_turn // 2, pad_b + PLATE)
    _mcons(cell, x["DINB"], p_inv["DINB"])
    _mcons(cell, x["DINB"], n_inv["DINB"])
    via1(cell, x["DINB"], pad_a)
    box(cell, tech.MET1, x["DINB_BL"] - HALF_LINE, pad_b - PLATE, x["DINB"] + HALF_LINE,
        pad_b + PLATE)
    box(cell, tech.MET2, x["DINB"], pad_a - MET2_LINE // 2, x["DINB_VIA"],
        pad_a + MET2_LINE // 2)
    # WEB from the inverter up to MP6's pad
    driver.line(cell, x["WEB"], p_inv["WEB"][0] - vss_turn // 2, pad_b + PLATE)
    _mcons(cell, x["WEB"], p_inv["WEB"])
    _mcons(cell, x["WEB"], n_inv["WEB"])
    box(cell, tech.MET1, x["WEB_BL"] - HALF_LINE, pad_b - PLATE, x["WEB"] + HALF_LINE,
        pad_b + PLATE)
    # X from the NAND's pull-down up to the drive's pad
    driver.line(cell, x["X_N"], n_x[0] - vss_turn // 2, pad_b + PLATE)
    _mcons(cell, x["X_N"], n_x)
    box(cell, tech.MET1, x["X_N"] - HALF_LINE, pad_b - PLATE, x["X_PAD"] + HALF_LINE,
        pad_b + PLATE)

    # MET2: the WE line
    reach2 = tech.VIA1_SIZE // 2 + tech.MET2_VIA1_ENCLOSURE_END
    box(cell, tech.MET2, -reach2, pad_we - MET2_LINE // 2, W + reach2, pad_we + MET2_LINE // 2)

    # WELLS, IMPLANTS AND THE LVT MARK, across the cell and shared with the neighbours
    grow = tech.IMPLANT_ENCLOSURE
    p_high_band = y["P_HIGH"]
    box(cell, tech.NWELL, 0, 0, W, y["P_LOW"][1] + tech.NWELL_PDIFF_ENCLOSURE)
    # The upper band's wells and marks run over the edge with MP5B's outer diffusion
    over = W + END + tech.NWELL_PDIFF_ENCLOSURE
    box(cell, tech.NWELL, 0, p_high_band[0] - tech.NWELL_PDIFF_ENCLOSURE, over, H)
    box(cell, tech.PSDM, 0, y["P_LOW"][0] - grow, W, y["P_LOW"][1] + grow)
    box(cell, tech.PSDM, 0, p_high_band[0] - grow, W + END + grow, y["TAP"][0] - grow)
    box(cell, tech.PSDM, 0, y["P_TAP"][0] - grow, W, y["P_TAP"][1] + grow)
    box(cell, tech.NSDM, 0, y["N_LOW"][0] - grow, W, y["P_TAP"][0] - grow)
    box(cell, tech.NSDM, 0, y["P_TAP"][1] + grow, W, y["N_HIGH"][1] + grow)
    box(cell, tech.NSDM, 0, y["TAP"][0] - grow, W, y["TAP"][1] + grow)
    vt = tech.VT_GATE_ENCLOSURE
    box(cell, tech.LVTN, 0, y["P_LOW"][0] - vt, W, y["P_LOW"][1] + vt)
    box(cell, tech.LVTN, 0, p_high_band[0] - vt, over, p_high_band[1] + vt)
    boundary(cell, W, H)
    return cell


def draw_fill(layout, sizing):
    """The WE line, and the lower band's n well, which joins the live
    column's beside it to the dummy column's n-well strip below."""
    g = geometry(sizing)
    cell = driver.draw_fill(layout, FILL, g)
    box(cell, tech.NWELL, 0, 0, g.width, g.y["P_LOW"][1] + tech.NWELL_PDIFF_ENCLOSURE)
    return cell


def draw_edge(layout, sizing):
    return driver.draw_edge(layout, EDGE, geometry(sizing))
