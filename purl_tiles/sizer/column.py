import dataclasses

from purl_tiles import netlist, sizing
from purl_tiles.benches import timing
from purl_tiles.benches.waves import Wave, write_cycle
from purl_tiles.cells import blb_driver, driver, precharge, precharge_5t
from purl_tiles.netlist import Transistor


# Lumped 16-row column: the addressed cell, the access devices of the 15
# other cells, the precharge device, the column's blb_driver and the wire.
# The wire is the extracted array_16x2_5t's BL and BLB coupling, taken to VSS.
ROWS = 16
BL_WIRE_FF = 7.57             # per 960 nm of cell height, summed over 16 rows
BLB_WIRE_FF = 6.63
CELL_HEIGHT_NM = 960
# The wiring of Q and QB inside the cell, to VSS: what extraction gives each
# node of a cell of attempt 8's array_16x2_5t (5.290 um wide), scaled with the
# cell's width, since the li of both nodes runs across the cell. The guard
# band of tier 4 measures what this estimate misses.
Q_WIRE_FF = 0.585
QB_WIRE_FF = 0.778
CELL_WIDTH_NM = 5290

# The 5T with its gate inputs split from Q and QB, so that a deck can open
# the loop (butterfly), hold the gates at an end state (retention) or close it
SPLIT_5T = netlist.Topology(
    name="split_5t",
    ports=("BL", "BLB", "RWL", "WWL", "VDD", "VSS", "Q", "QB", "QIN", "QBIN"),
    devices=(
        Transistor("M1", "Q", "QBIN", "VSS", "VSS"),
        Transistor("M2", "BL", "RWL", "Q", "VSS"),
        Transistor("M3", "Q", "QBIN", "VDD", "VDD", drain_length=netlist.END),
        Transistor("M4", "BLB", "WWL", "QB", "VSS"),
        Transistor("M5", "QB", "QIN", "VDD", "VDD", drain_length=netlist.END),
    ))

SPLIT_6T = netlist.Topology(
    name="split_6t",
    ports=("BL", "BLB", "WL", "VDD", "VSS", "Q", "QB", "QIN", "QBIN"),
    devices=(
        Transistor("M1", "Q", "QBIN", "VSS", "VSS"),
        Transistor("M2", "BL", "WL", "Q", "VSS"),
        Transistor("M3", "Q", "QBIN", "VDD", "VDD", drain_length=netlist.END),
        Transistor("M4", "BLB", "WL", "QB", "VSS"),
        Transistor("M5", "QB", "QIN", "VDD", "VDD", drain_length=netlist.END),
        Transistor("M6", "QB", "QIN", "VSS", "VSS"),
    ))


def renamed(topology, name):
    return dataclasses.replace(topology, name=name)


def with_wiring(text, width_nm):
    """A split cell's subcircuit text with the wiring of Q and QB added."""
    scale = width_nm / CELL_WIDTH_NM
    lines = text.rstrip("\n").splitlines()
    lines[-1:-1] = [f"Cq Q VSS {Q_WIRE_FF * scale:.4g}f", f"Cqb QB VSS {QB_WIRE_FF * scale:.4g}f"]
    return "\n".join(lines) + "\n"


def single_width(sized):
    """The planted fault's cell: M4 a standard nfet at M2's width."""
    m2, m4 = sized["M2"], sized["M4"]
    return {**sized, "M4": sizing.Device("M4", "nfet_01v8", m2.w, m4.l)}


def loads(name, sized, height_nm):
    """Subcircuit NAME: what a 16-row column hangs on BL and BLB besides the
    addressed cell. The other cells store 1 (Q at VDD, QB at VSS), the hard
    case for reading a 0."""
    m2, m4 = sized["M2"], sized["M4"]
    other_m2 = Transistor("M2", "BL", "VSS", "VDD", "VSS")
    other_m4 = Transistor("M4", "BLB", "VSS", "VSS", "VSS")
    lines = [f".subckt {name} BL BLB PCHG_B WE DIN VDD VSS"]
    for row in range(1, ROWS):
        for device, size in ((other_m2, m2), (other_m4, m4)):
            line = netlist.device_line(device, size)
            lines.append(line.replace(f"X{device.name} ", f"X{device.name}_{row} ", 1))
    pre = precharge_5t.geometry(sized)
    pre_lines = precharge_5t_lines(pre)
    lines += pre_lines
    lines.append("Xdriver BL BLB WE DIN VDD VSS blb_driver")
    scale = height_nm / CELL_HEIGHT_NM
    lines += [f"Cbl BL VSS {BL_WIRE_FF * scale:.4g}f", f"Cblb BLB VSS {BLB_WIRE_FF * scale:.4g}f",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


def precharge_5t_lines(g):
    text = precharge.subckt("pre", g).splitlines()
    return [line.replace("XM", "XPRE", 1) for line in text[1:-1]]


def driver_subckt():
    return driver.subckt(blb_driver)


# CYCLE
@dataclasses.dataclass(frozen=True)
class Schedule:
    """Times in ns of the transient that every trial of a batch shares."""
    waves: dict
    end: float
    writes: tuple        # (value, word-line 50 percent, read's RWL 50 percent, strobe, read end)


def schedule(cycle=timing.WriteCycle(), read=timing.ReadCycle()):
    """From a held 1, a write of 0 read back one precharge interval after WE
    falls, then a write of 1 read back, through the column's own driver and
    precharge device as write_read_16x2 cycles them."""
    timing.check_write(cycle)
    timing.check_read(read)
    waves = {name: Wave(level, cycle.edge) for name, level in
             (("we", 0), ("din", 1), ("pchg_b", 0), ("rwl", 0), ("wwl", 0))}
    writes = []
    at = 4.0
    for value in (0, 1):
        waves["din"].to(at - cycle.din_setup, value)
        we_fall = write_cycle(waves, at, cycle)
        waves["din"].to(we_fall + cycle.din_hold, 1)
        read_at = we_fall + read.precharge
        strobe = read_at + read.strobe
        waves["pchg_b"].to(read_at, 1).to(strobe, 0)
        waves["rwl"].to(read_at, 1).to(strobe, 0)
        end = strobe + timing.MAX_EDGE_NS + 1.0
        writes.append((value, at + cycle.setup + cycle.skew, read_at, strobe, end))
        at = end + read.pchg_lead + cycle.din_setup + 1.0
    return Schedule(waves, at, tuple(writes))
