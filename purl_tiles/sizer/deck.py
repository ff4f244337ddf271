from dataclasses import dataclass

from purl_tiles import netlist
from purl_tiles.benches import bitcell
from purl_tiles.cells import bitcell_5t

from . import column
from .batch import VDD


@dataclass(frozen=True)
class Entry:
    """One 5T in a batch deck: its sizing's key and its sizing."""
    key: str
    sized: dict


def _subckt(topology, name, sized):
    return netlist.subckt(column.renamed(topology, name), sized)


def _loop(prefix, q, qb):
    """The gate inputs of one cell. While DRIVE is low they are switched onto
    Q and QB, so that a transient sees the real loop and its gate load. While
    DRIVE is high they follow B sources: open on the sweep node X (OPEN = 1),
    or moved from an end state (QE, QBE) to the closed loop as LAM goes from
    1 to 0, which at LAM = 0 is the closed loop again in DC."""
    lines = []
    for gate, node, end in (("qin", q, "qe"), ("qbin", qb, "qbe")):
        lines += [f"B{gate}_{prefix} d{gate}_{prefix} 0 V = v(open)*v(x) + (1-v(open))*"
                  f"(v(lam)*v({end}_{prefix}) + (1-v(lam))*v({node}))",
                  f"V{end}_{prefix} {end}_{prefix} 0 0",
                  f"S{gate}_{prefix} {gate}_{prefix} d{gate}_{prefix} drive 0 force",
                  f"Sc{gate}_{prefix} {gate}_{prefix} {node} 0 drive closed"]
    return lines


def deck(entries, peer_sized, peers, faults=True):
    """The batch deck: every entry's 5T on its own lumped 16-row column,
    PEERS copies of the 6T peer at the hold bias, and, where FAULTS, each
    entry's single-width fault at the hold bias for its butterfly."""
    schedule = column.schedule()
    kinds, lines = {}, []
    for entry in entries:
        kinds.setdefault(entry.key, entry.sized)
    for number, (key, sized) in enumerate(kinds.items()):
        width, height = _size(sized)
        lines.append(column.with_wiring(_subckt(column.SPLIT_5T, f"cell{number}", sized), width))
        lines.append(column.loads(f"load{number}", sized, height))
        if faults:
            lines.append(_subckt(column.SPLIT_5T, f"fault{number}", column.single_width(sized)))
    kind_number = {key: number for number, key in enumerate(kinds)}
    lines.append(_subckt(column.SPLIT_6T, "peer", peer_sized))
    lines.append(column.driver_subckt())

    # SHARED SOURCES: each input is its transient wave in series with an offset
    # The transient starts from each cell's end-state source (set to a held 1):
    # LAM and DRIVE start high in its initial operating point and fall in
    # the first nanosecond, while every DC analysis sees their DC values
    lines += [f"Vvdd vdd 0 {VDD}", "Vx x 0 0", "Vopen open 0 0",
              "Vlam lam 0 DC 0 PWL(0 1 0.5n 1 1n 0)", "Vfen fen 0 0",
              "Vdrive drive 0 DC 0 PWL(0 1 1.1n 1 1.2n 0)",
              ".model force sw vt=0.5 vh=0.1 ron=1 roff=1e20",
              ".model closed sw vt=-0.5 vh=0.1 ron=1 roff=1e20"]
    for name, wave in schedule.waves.items():
        lines += [f"V{name} {name} {name}_o {wave.pwl(VDD)}", f"V{name}_o {name}_o 0 0"]

    # 5T CELLS ON THEIR COLUMNS
    nodeset = []
    for index, entry in enumerate(entries):
        number, c = kind_number[entry.key], f"c{index}"
        lines += [
            f"X{c} blc_{c} blb_{c} rwl wwl vddc_{c} 0 q_{c} qb_{c} qin_{c} qbin_{c} cell{number}",
            f"Vsup_{c} vdd vddc_{c} 0", f"Vsbl_{c} bl_{c} blc_{c} 0",
            f"Xload_{c} bl_{c} blb_{c} pchg_b we din vdd 0 load{number}",
            f"S{c} qb_{c} fq_{c} fen 0 force", f"Vm_{c} fq_{c} x 0",
            *_loop(c, f"q_{c}", f"qb_{c}")]
        nodeset += [f"v(q_{c})={VDD}", f"v(qb_{c})=0"]
    if faults:
        for number in range(len(kinds)):
            f = f"f{number}"
            # The fault's loop stays open on X: closed, a cell with no hold-1
            # state leaves every DC analysis of the deck hunting for one
            lines += [f"X{f} vdd 0 0 0 vdd 0 q_{f} qb_{f} x x fault{number}"]
    for index in range(peers):
        p = f"p{index}"
        lines += [f"X{p} blp_{p} blbp_{p} 0 vddp_{p} 0 q_{p} qb_{p} qin_{p} qbin_{p} peer",
                  f"Vpsup_{p} vdd vddp_{p} 0", f"Vpbl_{p} vdd blp_{p} 0",
                  f"Vpblb_{p} vdd blbp_{p} 0", *_loop(p, f"q_{p}", f"qb_{p}")]
        nodeset += [f"v(q_{p})={VDD}", f"v(qb_{p})=0"]
    text = ["* sizer batch", "{header}", bitcell.OPTIONS, *lines,
            ".nodeset " + " ".join(nodeset), ".end"]
    return "\n".join(text) + "\n"


def _size(sized):
    g = bitcell_5t.geometry(sized)
    return g.width, g.height
