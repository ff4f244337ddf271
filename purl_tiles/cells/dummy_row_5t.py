from purl_tiles.cells import bitcell_5t, thin_cell
from purl_tiles.netlist import DUMMY_ROW_5T

NAME = "dummy_row_5t"
TOPOLOGY = DUMMY_ROW_5T


def geometry(sizing):
    return bitcell_5t.geometry(sizing)


def draw(layout, sizing):
    return thin_cell.new_cell(layout, NAME, bitcell_5t.columns(sizing), bitcell_5t.WORDLINES,
                              tied_wordlines=True)
