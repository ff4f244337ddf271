from purl_tiles.cells import bitcell_6t, precharge

NAME = "precharge_6t"
FILL = "precharge_fill_6t"    # in the dummy columns
NETS = ("BL", "VDD", "BL", "VDD", "BLB", "VDD", "BLB")    # contact rows from the bottom


def geometry(sizing):
    return precharge.geometry(bitcell_6t.geometry(sizing), NETS)


def draw(layout, sizing):
    return precharge.draw(layout, NAME, geometry(sizing))


def draw_fill(layout, sizing):
    return precharge.draw_fill(layout, FILL, geometry(sizing))
