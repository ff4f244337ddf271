from purl_tiles import tech
from purl_tiles.cells import thin_cell
from purl_tiles.netlist import BITCELL_5T

NAME = "bitcell_5t"
TOPOLOGY = BITCELL_5T
WORDLINES = ("RWL", "WWL")


def fingers_m4(m4):
    """M4 takes both gate slots of the right column when each half is wide
    enough to draw, and the lower slot alone otherwise."""
    return 2 if m4.w_nm >= 2 * tech.FET_WIDTH_MIN else 1


def columns(sizing):
    m1, m2, m3, m4, m5 = (sizing[name] for name in ("M1", "M2", "M3", "M4", "M5"))
    if m1.w_nm != m2.w_nm:
        raise ValueError("bitcell_5t draws M1 and M2 in one column: their widths must agree")
    if m1.type != m2.type:
        raise ValueError("bitcell_5t draws M1 and M2 in one column: their types must agree")
    fingers = fingers_m4(m4)
    if m4.w_nm % (5 * fingers):
        raise ValueError("bitcell_5t folds M4 into two fingers: its width must be a multiple of 10 nm")
    return thin_cell.Columns(
        access_left=m2, pulldown_left=m1, pullup_left=m3, pullup_right=m5,
        right_lower=m4, right_upper=m4 if fingers == 2 else None,
        right_lower_gate="WWL", right_width=m4.w_nm // fingers)


def geometry(sizing):
    return thin_cell.geometry(columns(sizing), WORDLINES)


def draw(layout, sizing):
    return thin_cell.new_cell(layout, NAME, columns(sizing), WORDLINES)
