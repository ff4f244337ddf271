from dataclasses import dataclass

from purl_tiles import netlist, tech
from purl_tiles.cells import bitcell_6t, driver
from purl_tiles.cells.precharge import BUS_Y
from purl_tiles.cells.thin_cell import HALF_LICON, MET1_LINE, MET2_LINE
from purl_tiles.primitives import box, boundary, mcon, via1

NAME = "write_driver_6t"
FILL = "write_driver_fill_6t"    # in the dummy columns
EDGE = "edge_driver_6t"          # beside the driver row
TOPOLOGY = netlist.WRITE_DRIVER_6T
SIZING = "sizing/write_driver_6t.toml"

LENGTH = 150                  # gate length, nm
# From a diffusion contact to the gate beside it, and between two gates of
# the chain with no contact between them, wide enough for the pads and their
# metal to stand beside the next contact
CONTACT_PITCH = 435
GATE_PITCH = 600
INVERTER_PITCH = 400
# Implant of the tap row above its edge zone, which the row's first diffusion
# keeps psdm.1 from
BOTTOM = 300


@dataclass(frozen=True)
class Geometry:
    width: int
    height: int
    inverter: tuple           # x of DINB contact, DIN gate, supply contact
    p_band: tuple             # y from, y to of MP1
    n_band: tuple             # y from, y to of MN1
    chain: tuple              # x of BL, WE, DINB, VSS, DIN, WE, BLB
    chain_band: tuple         # y from, y to of MN2 to MN5
    y_din_pad: int
    y_low_pads: int           # DINB and DIN gates of the chain
    wordlines: dict           # the met2 line of the row: {"WE": y}
    nwell: tuple
    met1: dict
    y_din_label: int

    @property
    def din(self):
        """Where the DIN port stands: on the met1 from its pad, over MN1."""
        return (self.inverter[1], self.y_din_label)


def geometry(sizing, sized=None):
    """The driver row over the top tap row of a 6T array. From the bottom:
    MP1 in the tap row's n-well strip, MN1 over it on one DIN gate, then the
    chain of MN2 to MN5 across the column, with the WE line over it."""
    cell = bitcell_6t.geometry(sizing)
    sized = driver.read_sizing(TOPOLOGY, SIZING) if sized is None else sized
    w_p, w_n = sized["MP1"].w_nm, sized["MN1"].w_nm
    w_chain = sized["MN2"].w_nm
    if any(sized[name].w_nm != w_chain for name in ("MN3", "MN4", "MN5")):
        raise ValueError(f"{NAME}: MN2 to MN5 share one diffusion and so one width")
    lines = cell.met1
    gate = cell.nwell[0] + (cell.nwell[1] - cell.nwell[0]) // 2 // tech.GRID * tech.GRID
    inverter = (gate - INVERTER_PITCH, gate, gate + INVERTER_PITCH)

    p_band = (BOTTOM, BOTTOM + w_p)
    y_din_pad = p_band[1] + tech.POLY_LICON_PDIFF_SPACE + HALF_LICON
    n_from = max(y_din_pad + HALF_LICON + tech.POLY_LICON_DIFF_SPACE,
                 p_band[1] + tech.NWELL_PDIFF_ENCLOSURE + tech.NDIFF_NWELL_SPACE)
    n_band = (n_from, n_from + w_n)
    # The chain's low pads clear the end of the inverter's gate
    y_low_pads = n_band[1] + tech.POLY_ENDCAP + tech.POLY_SPACE + driver.PAD_HALF
    chain_from = y_low_pads + HALF_LICON + tech.POLY_LICON_DIFF_SPACE
    chain_band = (chain_from, chain_from + w_chain)
    y_we = chain_band[1] + tech.POLY_LICON_DIFF_SPACE + HALF_LICON
    height = -(-(y_we + BUS_Y) // 10) * 10

    bl, blb = lines["BL"], lines["BLB"]
    chain = (bl, bl + CONTACT_PITCH, inverter[0], inverter[1],
             inverter[1] + CONTACT_PITCH, blb - CONTACT_PITCH, blb)
    if chain[2] - chain[1] < GATE_PITCH or chain[5] - chain[4] < GATE_PITCH:
        raise ValueError(f"{NAME}: the chain does not fit the column")
    return Geometry(cell.width, height, inverter, p_band, n_band, chain, chain_band, y_din_pad,
                    y_low_pads, {"WE": y_we}, cell.nwell, lines,
                    (n_band[0] + n_band[1]) // 2)


def draw(layout, sizing, sized=None):
    g = geometry(sizing, sized)
    cell = layout.create_cell(NAME)
    lines = g.met1
    endcap = tech.POLY_ENDCAP
    dinb, din, supply = g.inverter

    # INVERTER: MP1 in the n well, MN1 over it, one DIN gate
    driver.diffusion(cell, g.inverter, g.p_band)
    driver.diffusion(cell, g.inverter, g.n_band)
    p_dinb = driver.contact(cell, dinb, g.p_band)
    p_vdd = driver.contact(cell, supply, g.p_band)
    n_dinb = driver.contact(cell, dinb, g.n_band)
    n_vss = driver.contact(cell, supply, g.n_band)
    driver.gate(cell, din, LENGTH, g.p_band[0] - endcap, g.n_band[1] + endcap)
    driver.pad(cell, din, g.y_din_pad)

    # CHAIN: BL, WE, DINB, VSS, DIN, WE, BLB
    bl, we_left, chain_dinb, vss, chain_din, we_right, blb = g.chain
    driver.diffusion(cell, (bl, blb), g.chain_band)
    chain_bl = driver.contact(cell, bl, g.chain_band)
    chain_vss = driver.contact(cell, vss, g.chain_band)
    chain_blb = driver.contact(cell, blb, g.chain_band)
    y_we = g.wordlines["WE"]
    for x in (we_left, we_right):
        driver.gate(cell, x, LENGTH, g.chain_band[0] - endcap, y_we)
        driver.pad(cell, x, y_we)
        via1(cell, x, y_we, vertical=False)
    for x in (chain_dinb, chain_din):
        driver.gate(cell, x, LENGTH, g.y_low_pads, g.chain_band[1] + endcap)
        driver.pad(cell, x, g.y_low_pads)

    # MET1: DINB from the inverter up to its chain gate, DIN from its pad up
    # to the chain's DIN gate, and the column's lines from the tap row below
    top_p, top_n = p_dinb[0], n_dinb[-1]
    for y in (top_p, top_n):
        mcon(cell, dinb, y)
    driver.line(cell, dinb, top_p - MET1_LINE // 2, g.y_low_pads)
    driver.line(cell, din, g.y_din_pad, g.y_low_pads + MET1_LINE // 2)
    half = MET1_LINE // 2
    box(cell, tech.MET1, din - half, g.y_low_pads - half, chain_din + half, g.y_low_pads + half)
    # An mcon on every other licon keeps mcon.2
    for x, ys in ((bl, chain_bl), (blb, chain_blb)):
        for y in ys[::2]:
            mcon(cell, x, y)
        driver.line(cell, x, 0, ys[-1] + half)

    # SUPPLIES: MP1 to VDD_R, MN1 to VSS_R, the chain's VSS to the VSS line
    driver.strap(cell, supply, lines["VDD_R"], p_vdd[0])
    driver.line(cell, lines["VDD_R"], 0, p_vdd[0] + half)
    driver.strap(cell, supply, lines["VSS_R"], n_vss[0])
    driver.line(cell, lines["VSS_R"], 0, n_vss[0] + half)
    driver.strap(cell, vss, lines["VSS"], chain_vss[0])
    driver.line(cell, lines["VSS"], 0, chain_vss[0] + half)

    # MET2: the WE line
    reach2 = tech.VIA1_SIZE // 2 + tech.MET2_VIA1_ENCLOSURE_END
    box(cell, tech.MET2, -reach2, y_we - MET2_LINE // 2, g.width + reach2, y_we + MET2_LINE // 2)

    # WELL AND IMPLANTS
    box(cell, tech.NWELL, g.nwell[0], 0, g.nwell[1], g.p_band[1] + tech.NWELL_PDIFF_ENCLOSURE)
    grow = tech.IMPLANT_ENCLOSURE
    end = driver.CONTACT_TO_END
    box(cell, tech.PSDM, dinb - end - grow, g.p_band[0] - grow, supply + end + grow,
        g.p_band[1] + grow)
    box(cell, tech.NSDM, bl - end - grow, g.n_band[0] - grow, blb + end + grow,
        g.chain_band[1] + grow)
    boundary(cell, g.width, g.height)
    return cell


def draw_fill(layout, sizing):
    return driver.draw_fill(layout, FILL, geometry(sizing))


def draw_edge(layout, sizing):
    return driver.draw_edge(layout, EDGE, geometry(sizing))
