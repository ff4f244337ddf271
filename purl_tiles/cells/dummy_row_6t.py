from purl_tiles.cells import bitcell_6t, thin_cell
from purl_tiles.netlist import DUMMY_ROW_6T

NAME = "dummy_row_6t"
TOPOLOGY = DUMMY_ROW_6T


def geometry(sizing):
    return bitcell_6t.geometry(sizing)


def draw(layout, sizing):
    return thin_cell.new_cell(layout, NAME, bitcell_6t.columns(sizing), bitcell_6t.WORDLINES,
                              tied_wordlines=True)
