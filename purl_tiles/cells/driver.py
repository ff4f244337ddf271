from pathlib import Path

from purl_tiles import netlist, sizing, tech

ROOT = Path(__file__).resolve().parents[2]


def read_sizing(topology, path, root=None):
    """The sizing file PATH of a write driver of TOPOLOGY, under ROOT or the
    sources' own root."""
    root = ROOT if root is None else Path(root)
    return sizing.read(root / path, topology.polarities, tech.MODELS)


def subckt(cell, root=None):
    """The subcircuit of the write driver module CELL."""
    return netlist.subckt(cell.TOPOLOGY, read_sizing(cell.TOPOLOGY, cell.SIZING, root))


def cell_file(cell, root=None):
    return netlist.cell_file(cell.TOPOLOGY, read_sizing(cell.TOPOLOGY, cell.SIZING, root),
                             cell.SIZING)
