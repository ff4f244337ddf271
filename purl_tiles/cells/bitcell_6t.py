from purl_tiles.cells import thin_cell
from purl_tiles.netlist import BITCELL_6T

NAME = "bitcell_6t"
TOPOLOGY = BITCELL_6T
WORDLINES = ("WL", "WL")


def columns(sizing):
    m1, m2, m3, m4, m5, m6 = (sizing[name] for name in ("M1", "M2", "M3", "M4", "M5", "M6"))
    for lower, upper in ((m2, m1), (m6, m4)):
        if lower.w_nm != upper.w_nm or lower.type != upper.type:
            raise ValueError(f"bitcell_6t draws {lower.name} and {upper.name} in one column: "
                             "their widths and types must agree")
    return thin_cell.Columns(
        access_left=m2, pulldown_left=m1, pullup_left=m3, pullup_right=m5,
        right_lower=m6, right_upper=m4, right_lower_gate="Q", right_width=m4.w_nm)


def geometry(sizing):
    return thin_cell.geometry(columns(sizing), WORDLINES)


def draw(layout, sizing):
    return thin_cell.new_cell(layout, NAME, columns(sizing), WORDLINES)
