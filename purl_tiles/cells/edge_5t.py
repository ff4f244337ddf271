from purl_tiles.cells import bitcell_5t, edge, strap_5t

SIDE = "edge_side_5t"    # beside a bitcell row
TAP = "edge_tap_5t"      # beside a tap row


def draw(layout, sizing):
    return (edge.draw_side(layout, SIDE, bitcell_5t.geometry(sizing)),
            edge.draw_tap(layout, TAP, strap_5t.geometry(sizing)))
