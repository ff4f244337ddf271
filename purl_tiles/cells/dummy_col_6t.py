from purl_tiles.cells import bitcell_6t, thin_cell
from purl_tiles.netlist import DUMMY_COL_6T

NAME = "dummy_col_6t"
TOPOLOGY = DUMMY_COL_6T
TIES = {"BL": "VSS", "BLB": "VSS_R"}     # bit line: the met1 supply line it joins


def geometry(sizing):
    return bitcell_6t.geometry(sizing)


def draw(layout, sizing):
    return thin_cell.new_cell(layout, NAME, bitcell_6t.columns(sizing), bitcell_6t.WORDLINES,
                              ties=TIES)
