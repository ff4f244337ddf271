from purl_tiles.cells import bitcell_5t, tap_row

NAME = "strap_5t"


def geometry(sizing):
    return tap_row.geometry(bitcell_5t.geometry(sizing))


def draw(layout, sizing):
    return tap_row.draw(layout, NAME, bitcell_5t.geometry(sizing))
