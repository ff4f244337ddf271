from purl_tiles.cells import bitcell_5t, edge, precharge_5t, strap_5t

SIDE = "edge_side_5t"            # beside a bitcell row
TAP = "edge_tap_5t"              # beside a tap row
PRECHARGE = "edge_precharge_5t"  # beside the precharge row


def draw(layout, sizing):
    return (edge.draw_side(layout, SIDE, bitcell_5t.geometry(sizing)),
            edge.draw_tap(layout, TAP, strap_5t.geometry(sizing)),
            edge.draw_side(layout, PRECHARGE, precharge_5t.geometry(sizing)))
