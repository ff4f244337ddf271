from pathlib import Path

from purl_tiles import netlist, sizing, tech

NAME = "blb_driver"
TOPOLOGY = netlist.BLB_DRIVER
SIZING = "sizing/blb_driver.toml"


def read_sizing(root=None):
    root = Path(__file__).resolve().parents[2] if root is None else Path(root)
    return sizing.read(root / SIZING, TOPOLOGY.polarities, tech.MODELS)


def subckt(sized):
    return netlist.subckt(TOPOLOGY, sized)


def cell_file(sized):
    return netlist.cell_file(TOPOLOGY, sized, SIZING)
