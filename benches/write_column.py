import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from purl_tiles import tiler                       # noqa: E402
from purl_tiles.benches import recovery, timing    # noqa: E402
from purl_tiles.benches.waves import Wave, write_cycle  # noqa: E402

RECIPE = tiler.RECIPES["array_16x2_5t"]
PEER = tiler.RECIPES["array_8x8_6t"]
ADDRESSED = RECIPE.rows - 1      # the row farthest from the periphery
NEIGHBOUR = RECIPE.rows - 2      # the row that the driver bench writes
START_NS = 3.0
CYCLES = 3                       # back-to-back write cycles of the driver bench
HOLD_NS = 1.0                    # BLB's hold level, before the first write


def inputs(cycle, din0, din1):
    """The deck's inputs, all low but the data at the start."""
    starts = {"we": 0, "pchg_b": 0, "din0": din0, "din1": din1, "rwl": 0, "wwl": 0}
    return {name: Wave(level, cycle.edge) for name, level in starts.items()}


def header(title, lines):
    return [f"* {title}", "* Written by benches/write_column.py from the cycle times.",
            ".param vsup={vdd}", "Vdd vdd 0 {vsup}", *lines]


def array(wordlines):
    """The array with its own blb_driver row on WE and DIN[0], DIN[1]."""
    nets = {"BL[0]": "bl0", "BL[1]": "bl1", "BLB[0]": "blb0", "BLB[1]": "blb1",
            "PCHG_B": "pchg_b", "WE": "we", "DIN[0]": "din0", "DIN[1]": "din1",
            "VDD": "vdd", "VSS": "0"}
    for row in range(RECIPE.rows):
        for name in ("RWL", "WWL"):
            nets[f"{name}[{row}]"] = wordlines.get((name, row), "0")
    return ["Xarray " + " ".join(nets[port] for port in tiler.array_ports(RECIPE))
            + f" {RECIPE.name}"]


def states(stored, recipe=RECIPE):
    """Nodeset lines for STORED, a function of (row, column) giving 0 or 1."""
    lines = []
    for row in range(recipe.rows):
        for column in (0, 1):
            q, qb = ("{vsup}", "0") if stored(row, column) else ("0", "{vsup}")
            lines.append(f"+ v(xarray.xr{row}c{column}.q)={q} v(xarray.xr{row}c{column}.qb)={qb}")
    return [".nodeset"] + lines


def write_then_read(waves, cycle, read):
    """Two writes of the addressed row into WAVES, each read back one
    precharge interval after WE falls: column 0 takes 0 then 1, column 1
    takes 1 then 0. Returns (number, strobe, ((column, value), ...)) for
    each read, and the time the last one ends."""
    reads, at = [], START_NS
    for number, (din0, din1) in enumerate(((0, 1), (1, 0)), start=1):
        waves["din0"].to(at - cycle.din_setup, din0)
        waves["din1"].to(at - cycle.din_setup, din1)
        we_fall = write_cycle(waves, at, cycle)
        waves["din0"].to(we_fall + cycle.din_hold, 1 - din0)
        waves["din1"].to(we_fall + cycle.din_hold, 1 - din1)
        rise = we_fall + read.precharge
        strobe = rise + read.strobe
        waves["pchg_b"].to(rise, 1).to(strobe, 0)
        waves["rwl"].to(rise, 1).to(strobe, 0)
        reads.append((number, strobe, ((0, din0), (1, din1))))
        at = strobe + read.precharge + read.pchg_lead
    return reads, at


def write_read_deck(cycle=timing.WriteCycle(), read=timing.ReadCycle()):
    """Row 15 of both columns written and read back twice: column 0 takes
    0 then 1, column 1 takes 1 then 0, each against its old value. The other
    cells of column 0 store 1 (the hard case for reading a 0) and those of
    column 1 store 0 (the hard case for reading a 1)."""
    timing.check_write(cycle)
    timing.check_read(read)
    waves = inputs(cycle, din0=1, din1=0)
    measures = []
    reads, end = write_then_read(waves, cycle, read)
    for number, strobe, values in reads:
        for column, value in values:
            name = f"bl{column}_read{number}"
            measures.append(f".meas tran {name} find v(bl{column}) at={strobe:.4g}n")
            difference = f"{name} - vsup/2" if value else f"vsup/2 - {name}"
            measures.append(f".meas tran margin{column}_{number} param='1000*({difference})'")
    margins = [f"margin{column}_{number}" for number in (1, 2) for column in (0, 1)]
    lines = header(f"write_read bench: write and read back row {ADDRESSED} of {RECIPE.name}",
                   [waves[name].source(name, name) for name in waves])
    lines += array({("RWL", ADDRESSED): "rwl", ("WWL", ADDRESSED): "wwl"})
    lines += states(lambda row, column: 1 - column)
    lines += [f".tran 0.05n {end:.4g}n 0 0.5n", *measures,
              f".meas tran margin_mv param='min(min({margins[0]}, {margins[1]}), "
              f"min({margins[2]}, {margins[3]}))'",
              ".end"]
    return "\n".join(lines) + "\n"


def recovery_deck(delays=recovery.DELAYS_NS, cycle=timing.WriteCycle(), read=timing.ReadCycle()):
    """For each delay: row 15 restored (column 0 to 1, column 1 to 0), then
    written (column 0 to 0, column 1 to 1) and read back that long after WE
    falls, with BL precharged in between. The other cells store 1 in column
    0 and 0 in column 1, as in write_read_deck."""
    timing.check_write(cycle)
    waves = inputs(cycle, din0=1, din1=0)
    measures, at = [], START_NS
    for index, wait in enumerate(delays):
        for din0, din1, last in ((1, 0, False), (0, 1, True)):
            waves["din0"].to(at - cycle.din_setup, din0)
            waves["din1"].to(at - cycle.din_setup, din1)
            we_fall = write_cycle(waves, at, cycle)
            at = we_fall + cycle.we_low
        rise = we_fall + wait
        strobe = rise + read.strobe
        waves["pchg_b"].to(rise, 1).to(strobe, 0)
        waves["rwl"].to(rise, 1).to(strobe, 0)
        measures += [f".meas tran start{index} find v(bl0) at={rise - cycle.edge / 2:.4g}n",
                     f".meas tran low{index} find v(bl0) at={strobe:.4g}n",
                     f".meas tran margin0_{index} param='1000*(vsup/2 - low{index})'",
                     f".meas tran high{index} find v(bl1) at={strobe:.4g}n",
                     f".meas tran margin1_{index} param='1000*(high{index} - vsup/2)'"]
        at = strobe + read.precharge + read.pchg_lead
    delays_text = ", ".join(f"{value:g}" for value in delays)
    lines = header(f"write recovery bench: row {ADDRESSED} of {RECIPE.name} read back "
                   f"{delays_text} ns after WE falls",
                   [waves[name].source(name, name) for name in waves])
    lines += array({("RWL", ADDRESSED): "rwl", ("WWL", ADDRESSED): "wwl"})
    lines += states(lambda row, column: 1 - column)
    lines += [f".tran 0.05n {at:.4g}n 0 0.5n", *measures, ".end"]
    return "\n".join(lines) + "\n"


def delay(name, trigger, trigger_edge, target, level, target_edge):
    """A delay in the last cycle from TRIGGER's 50 percent point to TARGET
    crossing LEVEL, printed in ns."""
    return [f".meas tran {name} trig v({trigger}) val='vsup/2' {trigger_edge}={CYCLES} "
            f"targ v({target}) val='{level}' {target_edge}={CYCLES}",
            f".meas tran {name}_ns param='1e9*{name}'"]


def driver_deck(cycle=timing.WriteCycle()):
    """Back-to-back writes on row 14 at the widest WE and its shortest low
    time: column 0 takes 0 each time, column 1 takes 1. Every other cell
    stores 1. The figures come from the last cycle, and BLB's level in hold,
    where the clamp holds it against the leakage of the pull-ups, from the
    operating point before the first write."""
    timing.check_write(cycle)
    waves = inputs(cycle, din0=0, din1=1)
    at = START_NS
    for _ in range(CYCLES):
        last = at
        we_fall = write_cycle(waves, at, cycle)
        at = we_fall + cycle.we_low
    low = "vsup/10"
    lines = header(f"driver bench: the blb_driver row of {RECIPE.name}",
                   [waves[name].source(name, name) for name in waves])
    lines += array({("RWL", NEIGHBOUR): "rwl", ("WWL", NEIGHBOUR): "wwl"})
    lines += states(lambda row, column: 1)
    period = cycle.we_width + cycle.we_low
    lines += [
        f".tran 0.05n {at + 2:.4g}n 0 0.5n",
        f".meas tran blb_up when v(blb0)={low} rise={CYCLES}",
        f".meas tran blb_down when v(blb0)={low} fall={CYCLES}",
        f".meas tran blb_high_fraction param='(blb_down - blb_up)/{period:.4g}n'",
        *delay("blb_rise", "we", "rise", "blb0", "0.9*vsup", "rise"),
        *delay("bl_fall", "we", "rise", "bl0", "0.1*vsup", "fall"),
        *delay("blb_fall", "we", "fall", "blb0", "0.1*vsup", "fall"),
        f".meas tran bl_write1_low min v(bl1) from={last + cycle.setup:.4g}n "
        f"to={last + cycle.we_width:.4g}n",
        ".meas tran bl_write1_mv param='1000*bl_write1_low'",
        f".meas tran blb_hold find v(blb0) at={HOLD_NS:.4g}n",
        ".meas tran blb_hold_mv param='1000*blb_hold'",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def peer_write_read_deck(cycle=timing.WriteCycle(), read=timing.ReadCycle()):
    """The 6T peer's column: row 7 of array_8x8_6t, the row farthest from the
    precharge row, written and read back as in write_read_deck through the
    array's own write_driver_6t on columns 0 and 1. A differential read gives a value only
    when BL and BLB each clear VDD/2 by the margin, so each read's margin is
    the smaller of the two."""
    timing.check_write(cycle)
    timing.check_read(read)
    row = PEER.rows - 1
    waves = inputs(cycle, din0=1, din1=0)
    del waves["wwl"]
    measures = []
    reads, end = write_then_read(waves, cycle, read)
    for number, strobe, values in reads:
        for column, value in values:
            for line in ("bl", "blb"):
                measures.append(f".meas tran {line}{column}_read{number} "
                                f"find v({line}{column}) at={strobe:.4g}n")
            high, low = (f"bl{column}", f"blb{column}") if value else (f"blb{column}",
                                                                         f"bl{column}")
            measures.append(
                f".meas tran margin{column}_{number} param='1000*min({high}_read{number} "
                f"- vsup/2, vsup/2 - {low}_read{number})'")
    margins = [f"margin{column}_{number}" for number in (1, 2) for column in (0, 1)]
    nets = {"PCHG_B": "pchg_b", "WE": "we", "VDD": "vdd", "VSS": "0"}
    for column in range(PEER.columns):
        for line in ("BL", "BLB"):
            nets[f"{line}[{column}]"] = f"{line.lower()}{column}"
        nets[f"DIN[{column}]"] = f"din{column}" if column < 2 else "0"
    for number in range(PEER.rows):
        nets[f"WL[{number}]"] = "rwl" if number == row else "0"
    lines = header(f"peer write_read bench: write and read back row {row} of {PEER.name}",
                   [waves[name].source(name, name) for name in waves])
    lines += ["Xarray " + " ".join(nets[port] for port in tiler.array_ports(PEER))
              + f" {PEER.name}"]
    lines += states(lambda number, column: 1 - column if column < 2 else 1, PEER)
    lines += [f".tran 0.05n {end:.4g}n 0 0.5n", *measures,
              f".meas tran peer_margin_mv param='min(min({margins[0]}, {margins[1]}), "
              f"min({margins[2]}, {margins[3]}))'",
              ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    (here / "write_read.sp").write_text(write_read_deck())
    (here / "driver.sp").write_text(driver_deck())
    (here / "peer_write_read.sp").write_text(peer_write_read_deck())
    (here / "write_recovery.sp").write_text(recovery_deck())
