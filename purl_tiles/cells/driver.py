from dataclasses import replace
from pathlib import Path

from purl_tiles import netlist, sizing, tech
from purl_tiles.cells import edge
from purl_tiles.cells.thin_cell import HALF_LICON, MET1_LINE, MET2_LINE
from purl_tiles.primitives import box, boundary, diff_licon, mcon, poly_contact

ROOT = Path(__file__).resolve().parents[2]
PAD_HALF = (tech.LICON_SIZE + 2 * tech.LICON_POLY_ENCLOSURE_END) // 2   # along the gate
REACH = HALF_LICON + tech.LI_ENCLOSURE_END
LICON_PITCH = tech.LICON_SIZE + tech.LICON_SPACE
# From a licon's centre to the end of the diffusion it closes
CONTACT_TO_END = HALF_LICON + tech.LICON_DIFF_ENCLOSURE_END


def read_sizing(topology, path, root=None):
    """The sizing file PATH of a write driver of TOPOLOGY, under ROOT or the
    sources' own root."""
    root = ROOT if root is None else Path(root)
    return sizing.read(root / path, topology.polarities, tech.MODELS)


def subckt(cell, root=None, name=None):
    """The subcircuit of the write driver module CELL, under NAME where given."""
    topology = cell.TOPOLOGY if name is None else replace(cell.TOPOLOGY, name=name)
    return netlist.subckt(topology, read_sizing(cell.TOPOLOGY, cell.SIZING, root))


def cell_file(cell, root=None):
    return netlist.cell_file(cell.TOPOLOGY, read_sizing(cell.TOPOLOGY, cell.SIZING, root),
                             cell.SIZING)


# DRAWING
def licons(low, high):
    """Centres of the licons of one contact column on a diffusion from LOW to HIGH."""
    first = low + tech.LICON_DIFF_ENCLOSURE + HALF_LICON
    last = high - tech.LICON_DIFF_ENCLOSURE - HALF_LICON
    count = (last - first) // LICON_PITCH + 1
    span = (count - 1) * LICON_PITCH
    start = (first + last - span) // 2 // tech.GRID * tech.GRID
    return [start + index * LICON_PITCH for index in range(count)]


def contact(cell, x, band):
    """A contact column on the diffusion BAND with its li; returns the licon centres."""
    ys = licons(*band)
    for y in ys:
        diff_licon(cell, x, y)
    box(cell, tech.LI, x - HALF_LICON, ys[0] - REACH, x + HALF_LICON, ys[-1] + REACH)
    return ys


def diffusion(cell, xs, band):
    """A diffusion from the contact column at XS[0] to the one at XS[-1]."""
    box(cell, tech.DIFF, xs[0] - CONTACT_TO_END, band[0], xs[-1] + CONTACT_TO_END, band[1])


def gate(cell, x, length, low, high):
    box(cell, tech.POLY, x - length // 2, low, x + length // 2, high)


def pad(cell, x, y):
    """A poly contact at (X, Y) with its npc and its mcon."""
    poly_contact(cell, x, y, vertical_pad=True)
    npc = HALF_LICON + tech.NPC_ENCLOSURE
    box(cell, tech.NPC, x - npc, y - npc, x + npc, y + npc)
    mcon(cell, x, y)


def line(cell, x, low, high):
    half = MET1_LINE // 2
    box(cell, tech.MET1, x - half, low, x + half, high)


def strap(cell, x_from, x_to, y):
    """li from a contact column at X_FROM to an mcon on the met1 line at X_TO."""
    low, high = sorted((x_from, x_to))
    box(cell, tech.LI, low - HALF_LICON, y - HALF_LICON, high + REACH, y + HALF_LICON)
    box(cell, tech.LI, low - REACH, y - HALF_LICON, high + HALF_LICON, y + HALF_LICON)
    mcon(cell, x_to, y)


def draw_fill(layout, name, g):
    """A driver row's cell in a dummy column, of geometry G: the WE line only."""
    cell = layout.create_cell(name)
    y = g.wordlines["WE"]
    box(cell, tech.MET2, 0, y - MET2_LINE // 2, g.width, y + MET2_LINE // 2)
    boundary(cell, g.width, g.height)
    return cell


def draw_edge(layout, name, g):
    """Beside a driver row of geometry G: the WE line carried to the array's edge."""
    return edge.draw_side(layout, name, g)
