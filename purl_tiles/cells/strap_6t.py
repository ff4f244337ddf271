from purl_tiles.cells import bitcell_6t, tap_row

NAME = "strap_6t"


def geometry(sizing):
    return tap_row.geometry(bitcell_6t.geometry(sizing))


def draw(layout, sizing):
    return tap_row.draw(layout, NAME, bitcell_6t.geometry(sizing))
