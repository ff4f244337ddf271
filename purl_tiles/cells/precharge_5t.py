from purl_tiles.cells import bitcell_5t, precharge

NAME = "precharge_5t"
FILL = "precharge_fill_5t"    # in the dummy columns
NETS = ("VDD", "BL", "VDD")    # contact rows from the bottom


def geometry(sizing):
    return precharge.geometry(bitcell_5t.geometry(sizing), NETS)


def draw(layout, sizing):
    return precharge.draw(layout, NAME, geometry(sizing))


def draw_fill(layout, sizing):
    return precharge.draw_fill(layout, FILL, geometry(sizing))
