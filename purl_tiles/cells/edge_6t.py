from purl_tiles.cells import bitcell_6t, edge, precharge_6t, strap_6t

SIDE = "edge_side_6t"            # beside a bitcell row
TAP = "edge_tap_6t"              # beside a tap row
PRECHARGE = "edge_precharge_6t"  # beside the precharge row


def draw(layout, sizing):
    return (edge.draw_side(layout, SIDE, bitcell_6t.geometry(sizing)),
            edge.draw_tap(layout, TAP, strap_6t.geometry(sizing)),
            edge.draw_side(layout, PRECHARGE, precharge_6t.geometry(sizing)))
