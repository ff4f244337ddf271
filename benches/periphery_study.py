import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from purl_tiles import tiler                        # noqa: E402
from purl_tiles.benches import sweep, timing        # noqa: E402
from purl_tiles.benches.spice import Ngspice        # noqa: E402

RECIPE = tiler.RECIPES["array_16x2_5t"]
PEER = tiler.RECIPES["array_8x8_6t"]
CORNERS = ("tt", "ss", "ff", "sf", "fs")
WIDTHS_UM = (0.84, 1.68, 2.52, 4.32)     # total width, drawn as fingers of at most 2.16 um
FINGER_UM = 2.16
SETTLE_MV = 10.0                         # a line counts as at its rail within this much
START_NS = 1.0
END_NS = 12.0

# line driven: (device, the rail it pulls to, the level the line starts from);
# the array's own precharge row drives when no width is given
DRIVES = {
    "precharge row": ("pfet_01v8", "BL[0]", "vdd", 0.0),
    "precharge BL": ("pfet_01v8", "BL[0]", "vdd", 0.0),
    "raise BLB": ("pfet_01v8", "BLB[0]", "vdd", 0.0),
    "pull BL down": ("nfet_01v8", "BL[0]", "0", 1.0),
}


def fingers(width):
    count = -(-round(width * 100) // round(FINGER_UM * 100))
    return [width / count] * count


def deck(netlist, header, drive, width, vdd, recipe=RECIPE):
    """The extracted column with every cell holding its state (the last row a 0,
    the rest 1), the word lines low, and one device of WIDTH (or, with no
    WIDTH, the array's own precharge row) that starts driving its line at
    START_NS; the line is held at its start level until then. A device of
    WIDTH drives beside the precharge row, which PCHG_B holds off."""
    device, line, rail, start_level = DRIVES[drive]
    own = width is None
    six = recipe.leaves is tiler.LEAVES_6T
    # The other columns rest precharged, BLB of a 5T column on its clamp
    nets = {"PCHG_B": "gate" if own else "vdd", "WE": "0", "VDD": "vdd", "VSS": "0"}
    for column in range(recipe.columns):
        nets[f"BL[{column}]"] = "bl" if column == 0 else "vdd"
        nets[f"BLB[{column}]"] = "blb" if column == 0 else ("vdd" if six else "0")
        nets[f"DIN[{column}]"] = "0"
    for name in recipe.wordlines:
        nets.update({f"{name}[{row}]": "0" for row in range(recipe.rows)})
    node = nets[line]
    other = "blb" if node == "bl" else "bl"
    rest = {"bl": vdd, "blb": vdd if six else 0.0}[other]
    gate_on, gate_off = (0.0, vdd) if device.startswith("p") else (vdd, 0.0)
    lines = [f"* periphery study: {drive}, {width} um", header, netlist,
             f"Vvdd vdd 0 {vdd}", f"V{other} {other} 0 {rest}",
             f"Vgate gate 0 PWL(0 {gate_off} {START_NS}n {gate_off} "
             f"{START_NS + timing.EDGE_NS}n {gate_on})",
             f"Vhold hold 0 PWL(0 1 {START_NS}n 1 {START_NS + 0.01}n 0)",
             ".model release sw vt=0.5 vh=0.1 ron=1 roff=1e15",
             f"Vstart start 0 {start_level * vdd}",
             f"Shold {node} start hold 0 release",
             "X" + recipe.name + " " + " ".join(nets[port] for port in tiler.array_ports(recipe))
             + f" {recipe.name}"]
    bulk = "vdd" if device.startswith("p") else "0"
    for index, finger in enumerate([] if own else fingers(width)):
        lines.append(f"Xdrive{index} {node} gate {rail} {bulk} sky130_fd_pr__{device} "
                     f"w={finger:.3f} l=0.15")
    states = []
    for row in range(recipe.rows):
        for column in range(recipe.columns):
            stored = 0 if (row == recipe.rows - 1 and column == 0) else 1
            q, qb = (vdd, 0.0) if stored else (0.0, vdd)
            states.append(f"v(x{recipe.name}.xr{row}c{column}_q)={q} "
                          f"v(x{recipe.name}.xr{row}c{column}_qb)={qb}")
    lines.append(".nodeset " + " ".join(states))
    lines.append(".end")
    return "\n".join(lines), node


def settle_ns(times, values, target, rising):
    """The last time the line crosses into the band around TARGET, from START_NS."""
    band = SETTLE_MV / 1000
    inside = [(abs(v - target) <= band) for v in values]
    if not inside[-1]:
        return None
    index = len(inside) - 1
    while index > 0 and inside[index - 1]:
        index -= 1
    return times[index] - START_NS


def half_ns(times, values, level):
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if t0 >= START_NS and (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0) - START_NS
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 benches/periphery_study.py",
        description="Study of the column periphery's device widths on the extracted "
                    "array_16x2_5t: for each corner, each drive (BL precharged by the "
                    "array's own precharge row, and by a device of each width beside it, "
                    "BLB raised for a write 0, BL pulled down for a write 0) and each "
                    "width, the time from the gate's edge to the line's 50 percent point "
                    "and to within 10 mV of its rail. Prints a table.")
    parser.add_argument("--netlist", default="build/signoff/sram/netlists/array_16x2_5t.spice",
                        help="the extracted array_16x2_5t (signoff run ... --only pex)")
    parser.add_argument("--peer", action="store_true",
                        help="the array's own precharge row on the extracted array_8x8_6t "
                             "(give its netlist), in place of the 5T study")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("periphery study: PDK_ROOT is not set", file=sys.stderr)
        return 1
    netlist = Path(args.netlist).read_text()
    vdd = sweep.VDD
    spice = Ngspice()
    print("# written by python3 benches/periphery_study.py from "
          f"{args.netlist} (times in ns from the gate's edge)")
    print(f"{'corner':6s} {'drive':14s} {'W um':>5s} {'to 50% ns':>10s} {'to rail ns':>11s}")
    recipe = PEER if args.peer else RECIPE
    for corner in CORNERS:
        header = sweep.kit_header(pdk_root, corner, 0)
        for drive in ["precharge row"] if args.peer else DRIVES:
            for width in (None,) if drive == "precharge row" else WIDTHS_UM:
                text, node = deck(netlist, header, drive, width, vdd, recipe)
                spice.load(text)
                spice.command(f"tran 0.01n {END_NS}n 0 0.05n")
                times = [1e9 * t for t in spice.vector("time")]
                values = spice.vector(node)
                rail = vdd if DRIVES[drive][2] == "vdd" else 0.0
                half = half_ns(times, values, vdd / 2)
                full = settle_ns(times, values, rail, rail > 0)
                shown = [f"{x:10.3f}" if x is not None else f"{'none':>10s}" for x in (half, full)]
                size = "row" if width is None else f"{width:5.2f}"
                print(f"{corner:6s} {drive:14s} {size:>5s} {shown[0]} {shown[1]:>11s}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
