from dataclasses import dataclass

from purl_tiles import netlist, sizing, tech
from purl_tiles.cells import edge
from purl_tiles.cells.thin_cell import (CONTACT_TO_END, CONTACT_TO_GATE, HALF_LICON, MET1_LINE,
                                       MET2_LINE)
from purl_tiles.primitives import boundary, box, diff_licon, mcon, poly_contact, via1
from purl_tiles.primitives.guard_ring import LICON_PITCH, RING_WIDTH

LENGTH = 150                  # gate length, nm
# The PCHG_B bus runs in poly along the bottom of the row and is contacted in
# the fillers of the dummy columns, where no met1 line runs. Its licon keeps
# the npc enclosure inside the row and licon.9 to the guard ring's implant,
# which ends RING_GAP under the row.
RING_GAP = edge.MARGIN - RING_WIDTH
BUS_Y = -(-max(HALF_LICON + tech.NPC_ENCLOSURE,
               HALF_LICON + tech.POLY_LICON_PDIFF_SPACE - tech.IMPLANT_ENCLOSURE - RING_GAP)
          // tech.GRID) * tech.GRID
BUS_WIDTH = tech.LICON_SIZE


@dataclass(frozen=True)
class Geometry:
    width: int
    height: int
    x_diff: tuple             # p diffusion, x from, x to
    contacts: tuple           # (y, net) of each contact row, from the bottom
    wordlines: dict           # the met2 line of the row: {"PCHG_B": y}
    nwell: tuple
    met1: dict


def geometry(cell, nets):
    """The precharge row under a thin cell of geometry CELL: one p diffusion
    across its n-well strip, with contact rows on NETS (VDD, BL or BLB) from
    the bottom and a PCHG_B gate between each two."""
    x_from = cell.nwell[0] + tech.NWELL_PDIFF_ENCLOSURE
    x_to = cell.nwell[1] - tech.NWELL_PDIFF_ENCLOSURE
    bottom = BUS_Y + BUS_WIDTH // 2 + tech.POLY_DIFF_SPACE
    contacts, y = [], bottom + CONTACT_TO_END
    for net in nets:
        contacts.append((y, net))
        y += 2 * CONTACT_TO_GATE + LENGTH
    top = contacts[-1][0] + CONTACT_TO_END
    height = -(-top // 10) * 10
    return Geometry(cell.width, height, (x_from, x_to), tuple(contacts), {"PCHG_B": BUS_Y},
                    cell.nwell, cell.met1)


def ports(g):
    nets = [net for _, net in g.contacts]
    return [net for net in ("BL", "BLB") if net in nets] + ["PCHG_B", "VDD"]


def subckt(name, g):
    """The cell's netlist: one pfet_01v8 for each gate, from the bottom, with
    the junctions as drawn (a contact row between two gates is shared)."""
    nets = [net for _, net in g.contacts]
    width = tech.um(g.x_diff[1] - g.x_diff[0])
    lines = [f".subckt {name} {' '.join(ports(g))}"]
    for index in range(len(nets) - 1):
        rows = (index, index + 1)
        drain = next(row for row in rows if nets[row] != "VDD")
        source = next(row for row in rows if nets[row] == "VDD")
        length = {row: netlist.END if row in (0, len(nets) - 1) else netlist.SHARED
                  for row in rows}
        device = netlist.Transistor(f"M{index + 1}", nets[drain], "PCHG_B", "VDD", "VDD",
                                    length[drain], length[source])
        size = sizing.Device(device.name, "pfet_01v8", width, tech.um(LENGTH))
        lines.append(netlist.device_line(device, size))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _bus(cell, g):
    half = BUS_WIDTH // 2
    box(cell, tech.POLY, 0, BUS_Y - half, g.width, BUS_Y + half)
    box(cell, tech.MET2, 0, BUS_Y - MET2_LINE // 2, g.width, BUS_Y + MET2_LINE // 2)
    box(cell, tech.NWELL, g.nwell[0], 0, g.nwell[1], g.height)


def draw(layout, name, g):
    cell = layout.create_cell(name)
    x_from, x_to = g.x_diff
    ys = [y for y, _ in g.contacts]
    bottom, top = ys[0] - CONTACT_TO_END, ys[-1] + CONTACT_TO_END

    # DIFFUSION AND CONTACT ROWS
    box(cell, tech.DIFF, x_from, bottom, x_to, top)
    count = (x_to - x_from - 2 * tech.LICON_DIFF_ENCLOSURE - tech.LICON_SIZE) // LICON_PITCH + 1
    first = ((x_from + x_to) // 2 - (count - 1) * LICON_PITCH // 2) // tech.GRID * tech.GRID
    licons = [first + index * LICON_PITCH for index in range(count)]
    reach = HALF_LICON + tech.LI_ENCLOSURE_END
    for y, net in g.contacts:
        for x in licons:
            diff_licon(cell, x, y)
        low, high = licons[0] - reach, licons[-1] + reach
        for line in ("VDD_L", "VDD_R") if net == "VDD" else (net,):
            low, high = min(low, g.met1[line] - reach), max(high, g.met1[line] + reach)
            mcon(cell, g.met1[line], y)
        box(cell, tech.LI, low, y - HALF_LICON, high, y + HALF_LICON)

    # GATES: each joins a poly stub beside the diffusion that runs down to the bus
    stub_right = x_from - tech.POLY_DIFF_SPACE
    stub_left = stub_right - tech.POLY_WIDTH
    gates = [y + CONTACT_TO_GATE for y in ys[:-1]]
    for gate in gates:
        box(cell, tech.POLY, stub_left, gate, x_to + tech.POLY_ENDCAP, gate + LENGTH)
    box(cell, tech.POLY, stub_left, BUS_Y, stub_right, gates[-1] + LENGTH)
    _bus(cell, g)

    # MET1: the bitcell's vertical lines run through
    for x in g.met1.values():
        box(cell, tech.MET1, x - MET1_LINE // 2, 0, x + MET1_LINE // 2, g.height)

    # IMPLANT: down to the guard ring's, which psdm.1 would not let stand apart
    grow = tech.IMPLANT_ENCLOSURE
    box(cell, tech.PSDM, x_from - grow, -RING_GAP, x_to + grow, top + grow)
    boundary(cell, g.width, g.height)
    return cell


def draw_fill(layout, name, g):
    """The precharge row's cell in a dummy column: no device, and the
    contact from the PCHG_B bus up to its met2 line."""
    cell = layout.create_cell(name)
    _bus(cell, g)
    x = g.width // 2 // tech.GRID * tech.GRID
    poly_contact(cell, x, BUS_Y, vertical_pad=False, li_vertical=False)
    npc = HALF_LICON + tech.NPC_ENCLOSURE
    box(cell, tech.NPC, x - npc, BUS_Y - npc, x + npc, BUS_Y + npc)
    mcon(cell, x, BUS_Y, vertical=False)
    via1(cell, x, BUS_Y, vertical=False)
    boundary(cell, g.width, g.height)
    return cell
