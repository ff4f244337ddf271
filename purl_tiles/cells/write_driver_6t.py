from pathlib import Path

from purl_tiles import netlist, sizing, tech

NAME = "write_driver_6t"
TOPOLOGY = netlist.WRITE_DRIVER_6T
SIZING = "sizing/write_driver_6t.toml"


def read_sizing(root="."):
    return sizing.read(Path(root) / SIZING, TOPOLOGY.polarities, tech.MODELS)


def subckt(sized):
    return netlist.subckt(TOPOLOGY, sized)


def cell_file(sized):
    return netlist.cell_file(TOPOLOGY, sized, SIZING)
