from purl_tiles.cells import bitcell_5t, thin_cell
from purl_tiles.netlist import DUMMY_COL_5T

NAME = "dummy_col_5t"
TOPOLOGY = DUMMY_COL_5T
TIES = {"BL": "VSS", "BLB": "VDD_R"}     # bit line: the met1 supply line it joins


def geometry(sizing):
    return bitcell_5t.geometry(sizing)


def draw(layout, sizing):
    return thin_cell.new_cell(layout, NAME, bitcell_5t.columns(sizing), bitcell_5t.WORDLINES,
                              ties=TIES)
