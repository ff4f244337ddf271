import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from purl_tiles import tiler                       # noqa: E402
from purl_tiles.benches import timing              # noqa: E402

RECIPE = tiler.RECIPES["array_16x2_5t"]
ADDRESSED = RECIPE.rows - 1      # the row farthest from the periphery, which sits under row 0
SWING_AFTER_NS = 20.0
START_NS = 1.0


def instance(name, bl0, bl1):
    # WE low: the array's blb_driver row clamps BLB to VSS and leaves BL to the precharge row
    nets = {"BL[0]": bl0, "BL[1]": bl1, "BLB[0]": "0", "BLB[1]": "0", "PCHG_B": "pchg_b",
            "WE": "0", "DIN[0]": "0", "DIN[1]": "0", "VDD": "vdd", "VSS": "0"}
    nets.update({f"RWL[{row}]": "rwl" if row == ADDRESSED else "0" for row in range(RECIPE.rows)})
    nets.update({f"WWL[{row}]": "0" for row in range(RECIPE.rows)})
    return f"X{name} " + " ".join(nets[port] for port in tiler.array_ports(RECIPE)) \
        + f" {RECIPE.name}"


def states(name, addressed, others):
    """Nodeset lines: the addressed cell of column 0 stores ADDRESSED, the
    rest of column 0 OTHERS, and column 1 stores 1."""
    lines = []
    for row in range(RECIPE.rows):
        for column in (0, 1):
            stored = (addressed if row == ADDRESSED else others) if column == 0 else 1
            q, qb = ("{vsup}", "0") if stored else ("0", "{vsup}")
            lines.append(f"+ v(x{name}.xr{row}c{column}.q)={q} "
                         f"v(x{name}.xr{row}c{column}.qb)={qb}")
    return lines


def deck(swing_others=1, droop_others=0, after_ns=SWING_AFTER_NS):
    edge = timing.EDGE_NS
    rise = START_NS + edge / 2
    strobe = rise + after_ns
    lines = [
        f"* column bench: bit-line development on {RECIPE.name}",
        "* Written by benches/column.py. Copy swing reads a 0 from the row farthest",
        "* from the periphery, copy droop reads a 1 there. The array's precharge",
        "* row holds BL at VDD until PCHG_B rises with RWL.",
        ".param vsup={vdd}",
        "Vdd vdd 0 {vsup}",
        f"Vrwl rwl 0 PWL(0 0 {START_NS}n 0 {START_NS + edge}n {{vsup}})",
        f"Vpchg pchg_b 0 PWL(0 0 {START_NS}n 0 {START_NS + edge}n {{vsup}})",
    ]
    for name in ("swing", "droop"):
        lines.append(instance(name, f"bl{name}0", f"bl{name}1"))
    lines.append(".nodeset")
    lines += states("swing", 0, swing_others)
    lines += states("droop", 1, droop_others)
    lines += [
        f".tran 0.05n {strobe + 2}n 0 0.2n",
        f".meas tran bl_swing_end find v(blswing0) at={strobe}n",
        f".meas tran bl_droop_end find v(bldroop0) at={strobe}n",
        ".meas tran bl_swing_mv param='1000*(vsup - bl_swing_end)'",
        ".meas tran bl_droop1_mv param='1000*(vsup - bl_droop_end)'",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (Path(__file__).resolve().parent / "column.sp").write_text(deck())
