from dataclasses import dataclass

from purl_tiles import tech

# Diffusion length from a gate edge to the end of its junction, as drawn:
# a contact on the cell boundary or between two gates is split at its centre,
# a contact at a diffusion end carries the end enclosure.
SHARED = tech.LICON_GATE_SPACE + tech.LICON_SIZE // 2
END = tech.LICON_GATE_SPACE + tech.LICON_SIZE + tech.LICON_DIFF_ENCLOSURE_END


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    drain_length: int = SHARED   # nm
    source_length: int = SHARED  # nm

    @property
    def polarity(self):
        return "p" if self.bulk == "VDD" else "n"


@dataclass(frozen=True)
class Topology:
    name: str
    ports: tuple
    devices: tuple
    ties: tuple = ()          # (net, supply) pairs that a dummy ties off

    @property
    def device_names(self):
        return tuple(device.name for device in self.devices)

    @property
    def polarities(self):
        return {device.name: device.polarity for device in self.devices}


# TOPOLOGY TABLES
BITCELL_5T = Topology(
    name="bitcell_5t",
    ports=("BL", "BLB", "RWL", "WWL", "VDD", "VSS"),
    devices=(
        Transistor("M1", "Q", "QB", "VSS", "VSS"),
        Transistor("M2", "BL", "RWL", "Q", "VSS"),
        Transistor("M3", "Q", "QB", "VDD", "VDD", drain_length=END),
        Transistor("M4", "BLB", "WWL", "QB", "VSS"),
        Transistor("M5", "QB", "Q", "VDD", "VDD", drain_length=END),
    ),
)

BITCELL_6T = Topology(
    name="bitcell_6t",
    ports=("BL", "BLB", "WL", "VDD", "VSS"),
    devices=(
        Transistor("M1", "Q", "QB", "VSS", "VSS"),
        Transistor("M2", "BL", "WL", "Q", "VSS"),
        Transistor("M3", "Q", "QB", "VDD", "VDD", drain_length=END),
        Transistor("M4", "BLB", "WL", "QB", "VSS"),
        Transistor("M5", "QB", "Q", "VDD", "VDD", drain_length=END),
        Transistor("M6", "QB", "Q", "VSS", "VSS"),
    ),
)


def periphery(name, rows):
    """A write driver's topology from its (name, drain, gate, source, bulk)
    rows. Its netlist gives every junction as an unshared end contact, which
    LVS does not compare and extraction replaces with the drawn ones."""
    return Topology(
        name=name,
        ports=("BL", "BLB", "WE", "DIN", "VDD", "VSS"),
        devices=tuple(Transistor(*row, drain_length=END, source_length=END) for row in rows),
    )


# The 5T column's write driver. X = NAND(WE, DINB) is low only while a 0 is
# written, so MP5 raises BLB and the two stacks MN6/MN7 pull BL down; MP7/MP6
# hold BL at VDD while a 1 is written, and MN5 clamps BLB to VSS at every
# other time. MP5 and MN5 are drawn as two fingers each.
BLB_DRIVER = periphery("blb_driver", (
    ("MP1", "DINB", "DIN", "VDD", "VDD"),
    ("MN1", "DINB", "DIN", "VSS", "VSS"),
    ("MP2", "WEB", "WE", "VDD", "VDD"),
    ("MN2", "WEB", "WE", "VSS", "VSS"),
    ("MP3", "X", "WE", "VDD", "VDD"),
    ("MP4", "X", "DINB", "VDD", "VDD"),
    ("MN4", "X", "DINB", "M", "VSS"),
    ("MN3", "M", "WE", "VSS", "VSS"),
    ("MP5A", "BLB", "X", "VDD", "VDD"),
    ("MP5B", "BLB", "X", "VDD", "VDD"),
    ("MN5A", "BLB", "X", "VSS", "VSS"),
    ("MN5B", "BLB", "X", "VSS", "VSS"),
    ("MN6A", "BL", "WE", "NA", "VSS"),
    ("MN7A", "NA", "DINB", "VSS", "VSS"),
    ("MN6B", "BL", "WE", "NB", "VSS"),
    ("MN7B", "NB", "DINB", "VSS", "VSS"),
    ("MP7", "A", "DINB", "VDD", "VDD"),
    ("MP6", "BL", "WEB", "A", "VDD"),
))

# The 6T column's write driver pulls one precharged line low while WE is
# high: BL for a 0, BLB for a 1.
WRITE_DRIVER_6T = periphery("write_driver_6t", (
    ("MP1", "DINB", "DIN", "VDD", "VDD"),
    ("MN1", "DINB", "DIN", "VSS", "VSS"),
    ("MN2", "BL", "WE", "N0", "VSS"),
    ("MN3", "N0", "DINB", "VSS", "VSS"),
    ("MN4", "BLB", "WE", "N1", "VSS"),
    ("MN5", "N1", "DIN", "VSS", "VSS"),
))


def tied(topology, name, ties):
    """A dummy of TOPOLOGY with the nets in TIES moved onto supplies and
    dropped from its ports."""
    def net(value):
        return ties.get(value, value)
    devices = tuple(
        Transistor(d.name, net(d.drain), net(d.gate), net(d.source), d.bulk,
                   d.drain_length, d.source_length)
        for d in topology.devices)
    ports = tuple(port for port in topology.ports if port not in ties)
    return Topology(name=name, ports=ports, devices=devices, ties=tuple(ties.items()))


# Dummy rows hold their word lines at VSS. Dummy columns keep their word
# lines live and tie their bit lines to the supply lines beside them in the
# layout. Every dummy has Q on VSS, so that it holds a 0.
DUMMY_ROW_5T = tied(BITCELL_5T, "dummy_row_5t", {"RWL": "VSS", "WWL": "VSS", "Q": "VSS"})
DUMMY_COL_5T = tied(BITCELL_5T, "dummy_col_5t", {"BL": "VSS", "BLB": "VDD", "Q": "VSS"})
DUMMY_ROW_6T = tied(BITCELL_6T, "dummy_row_6t", {"WL": "VSS", "Q": "VSS"})
DUMMY_COL_6T = tied(BITCELL_6T, "dummy_col_6t", {"BL": "VSS", "BLB": "VSS", "Q": "VSS"})

TOPOLOGIES = {topology.name: topology for topology in (
    BITCELL_5T, BITCELL_6T, DUMMY_ROW_5T, DUMMY_COL_5T, DUMMY_ROW_6T, DUMMY_COL_6T, BLB_DRIVER,
    WRITE_DRIVER_6T)}


# WRITER
def _junction(w_um, length_nm):
    length = tech.um(length_nm)
    return w_um * length, 2 * (w_um + length)


def _number(value):
    return f"{value:.6g}"


def device_line(device, size):
    ad, pd = _junction(size.w, device.drain_length)
    as_, ps = _junction(size.w, device.source_length)
    fields = [
        f"X{device.name}", device.drain, device.gate, device.source, device.bulk, size.model,
        f"w={_number(size.w)}", f"l={_number(size.l)}",
        f"ad={_number(ad)}", f"as={_number(as_)}", f"pd={_number(pd)}", f"ps={_number(ps)}",
    ]
    return " ".join(fields)


def subckt(topology, sizing, ports=None):
    """Text of one leaf subcircuit. ports may reorder the .subckt line."""
    ports = topology.ports if ports is None else tuple(ports)
    lines = [f".subckt {topology.name} {' '.join(ports)}"]
    for device in topology.devices:
        lines.append(device_line(device, sizing[device.name]))
    lines.append(f".ends {topology.name}")
    return "\n".join(lines) + "\n"


def cell_file(topology, sizing, sizing_name):
    header = (f"* {topology.name}: written by purl_tiles.netlist from its topology table "
              f"and {sizing_name}\n")
    return header + subckt(topology, sizing)
