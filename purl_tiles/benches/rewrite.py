BENCH_PORTS = ("QIN", "QBIN", "VDD_CELL", "VSS_CELL", "BL_CELL", "BLB_CELL")


class RewriteError(ValueError):
    pass


# READER
def _blank(line):
    stripped = line.strip()
    return not stripped or stripped.startswith("*")


def _statements(text):
    items, pending, statement = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        if _blank(line):
            pending.append(line)
        elif line.lstrip().startswith("+"):
            if statement is None:
                raise RewriteError(f"line {number}: continuation line with nothing to continue")
            # Comments between a statement and its continuation stay inside it, in place.
            statement += pending + [line]
            pending = []
        else:
            items += [[comment] for comment in pending]
            pending, statement = [], [line]
            items.append(statement)
    return items + [[comment] for comment in pending]


def _fields(item):
    if _blank(item[0]):
        return []
    words = []
    for line in item:
        if not _blank(line):
            words += line.lstrip().removeprefix("+").split()
    return words


def _keyword(item):
    fields = _fields(item)
    return fields[0].lower() if fields else ""


def _device(fields):
    name, rest = fields[0], fields[1:]
    if len(rest) < 5:
        raise RewriteError(
            f"device {name}: {len(rest)} fields after the name, "
            f"expected drain gate source bulk model: {' '.join(fields)}")
    if any("=" in word for word in rest[:5]):
        raise RewriteError(
            f"device {name}: a parameter stands where drain gate source bulk model "
            f"are expected: {' '.join(fields)}")
    return name, rest[:4], rest[4:]


def _is_device(fields):
    return bool(fields) and fields[0][0] in "XxMm"


# REWRITER
def rewrite(text, cell="xr0c0", column=0):
    """Bench copy of an extracted array subcircuit with one cell's loop broken.

    Gates on the cell's q and qb nets move to QIN and QBIN, and the cell's own
    supply and bit-line terminals move to VDD_CELL, VSS_CELL, BL_CELL and
    BLB_CELL. The new subcircuit NAME_bench has the old ports, then QIN, QBIN,
    VDD_CELL, VSS_CELL, BL_CELL, BLB_CELL and the cell's q and qb nets, so that
    a bench can close the loop through sources of its own. Every other line is
    kept as written.
    """
    items = _statements(text)
    keywords = [_keyword(item) for item in items]

    # SUBCIRCUIT BOUNDS
    starts = [index for index, keyword in enumerate(keywords) if keyword == ".subckt"]
    ends = [index for index, keyword in enumerate(keywords) if keyword == ".ends"]
    if not starts:
        raise RewriteError("no .subckt line in the netlist")
    if len(starts) > 1:
        raise RewriteError(f"{len(starts)} .subckt lines in the netlist, expected exactly one")
    if not ends:
        raise RewriteError("no .ends line in the netlist")
    if len(ends) > 1 or ends[0] < starts[0]:
        raise RewriteError("expected exactly one .ends line, after the .subckt line")
    start, end = starts[0], ends[0]

    # PORTS
    header = _fields(items[start])
    if len(header) < 2:
        raise RewriteError(".subckt line has no subcircuit name")
    name = header[1]
    ports = []
    for word in header[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    tail = header[2 + len(ports):]
    moves = {
        "vdd": "VDD_CELL",
        "vss": "VSS_CELL",
        f"bl[{column}]": "BL_CELL",
        f"blb[{column}]": "BLB_CELL",
    }
    lowered_ports = {port.lower() for port in ports}
    missing = [net.upper() for net in moves if net not in lowered_ports]
    if missing:
        raise RewriteError(f"port list of {name} lacks {', '.join(missing)}")

    # DEVICES AND NETS
    body = items[start + 1:end]
    nets = set(lowered_ports)
    devices = {}
    for index, item in enumerate(body):
        fields = _fields(item)
        if _is_device(fields):
            devices[index] = _device(fields)
            nets.update(terminal.lower() for terminal in devices[index][1])
        else:
            nets.update(word.lower() for word in fields[1:] if "=" not in word)

    # CELL NETS
    q, qb = f"{cell}_q", f"{cell}_qb"
    for net in (q, qb):
        if net.lower() not in nets:
            raise RewriteError(f"net {net} not found in {name}")
    gates = {q.lower(): "QIN", qb.lower(): "QBIN"}
    driven = {terminals[1].lower() for _, terminals, _ in devices.values()}
    for net in (q, qb):
        if net.lower() not in driven:
            raise RewriteError(f"no device in {name} has its gate on {net}")
    clashes = [port for port in BENCH_PORTS if port.lower() in nets]
    if clashes:
        raise RewriteError(f"{name} already uses net names {', '.join(clashes)}")

    # REWRITE
    lines = [line for item in items[:start] for line in item]
    lines.append(" ".join([header[0], f"{name}_bench", *ports, *BENCH_PORTS, q, qb, *tail]))
    for index, item in enumerate(body):
        if index not in devices:
            lines += item
            continue
        device, terminals, rest = devices[index]
        if not {terminal.lower() for terminal in terminals} & set(gates):
            lines += item
            continue
        drain, gate, source, bulk = terminals
        drain, source, bulk = (moves.get(net.lower(), net) for net in (drain, source, bulk))
        gate = gates.get(gate.lower(), gate)
        lines.append(" ".join([device, drain, gate, source, bulk, *rest]))
        lines += [line for line in item if _blank(line)]
    lines.append(f"{_fields(items[end])[0]} {name}_bench")
    lines += [line for item in items[end + 1:] for line in item]
    return "\n".join(lines) + "\n"


# WRITE DRIVERS
def without_drivers(text):
    """The extracted array subcircuit TEXT without its write drivers: every
    device that the ports WE and DIN[c] reach through nets other than ports,
    and the capacitors and resistors on those inner nets. The ports stay.
    Returns the text, the count of devices taken out and the count of DIN
    ports."""
    items = _statements(text)
    keywords = [_keyword(item) for item in items]
    if keywords.count(".subckt") != 1 or keywords.count(".ends") != 1:
        raise RewriteError("expected exactly one .subckt and one .ends line")
    start, end = keywords.index(".subckt"), keywords.index(".ends")
    ports = [word.lower() for word in _fields(items[start])[2:] if "=" not in word]
    inputs = {port for port in ports if port == "we" or port.startswith("din[")}
    stops = set(ports) - inputs
    devices = {}
    for index in range(start + 1, end):
        fields = _fields(items[index])
        if _is_device(fields):
            devices[index] = {net.lower() for net in _device(fields)[1]}
    reached, inner, cut = set(inputs), set(), set()
    while True:
        found = {index for index, nets in devices.items() if nets & reached} - cut
        if not found:
            break
        cut |= found
        new = {net for index in found for net in devices[index]} - stops - reached
        inner |= new
        reached |= new
    kept = []
    for index, item in enumerate(items):
        fields = _fields(item)
        if index in cut:
            continue
        if start < index < end and fields and fields[0][0] in "CcRr" \
                and {word.lower() for word in fields[1:3]} & inner:
            continue
        kept += item
    return "\n".join(kept) + "\n", len(cut), sum(port.startswith("din[") for port in inputs)

