from purl_tiles import tech

from .rewrite import RewriteError, _fields, _statements

KIT_MODELS = frozenset(model.lower() for model, *_ in tech.MODELS.values())
GROUND = frozenset(("0", "gnd"))


# READER
def _split(words):
    """(nets and model, parameters) of the words after a device's name."""
    for index, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            return words[:index], words[index:]
    return words, []


def _subcircuits(text):
    """{name in lower case: (name, ports, header tail, statements, lines)} of
    every subcircuit of TEXT. The statements are the fields of each line
    inside it, continuations joined; the lines are the subcircuit as written."""
    found, current = {}, None
    for item in _statements(text):
        fields = _fields(item)
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            if len(fields) < 2:
                raise RewriteError(".subckt line has no subcircuit name")
            if current is not None:
                raise RewriteError(f"subcircuit {fields[1]} starts inside {current[0]}")
            ports, tail = _split(fields[2:])
            current = (fields[1], ports, tail, [], list(item))
        elif current is not None:
            current[4].extend(item)
            if keyword == ".ends":
                key = current[0].lower()
                if key in found and found[key][1:4] != current[1:4]:
                    raise RewriteError(f"subcircuit {current[0]} is defined twice, differently")
                found.setdefault(key, current)
                current = None
            elif fields:
                current[3].append(fields)
        elif keyword == ".ends":
            raise RewriteError(".ends line outside a subcircuit")
    if current is not None:
        raise RewriteError(f"subcircuit {current[0]} has no .ends line")
    return found


def _top(subcircuits, top):
    if top.lower() not in subcircuits:
        raise RewriteError(f"no subcircuit {top} in the netlist")
    return subcircuits[top.lower()]


# FLATTENER
def _net(net, mapping, prefix):
    if net.lower() in mapping:
        return mapping[net.lower()]
    if not prefix or net.lower() in GROUND:
        return net
    return f"{prefix}_{net}".lower()


def _expand(subcircuits, name, nets, prefix, outer):
    """Device lines of subcircuit NAME with NETS on its ports. Below the top,
    PREFIX (the instance path in lower case) leads each device name and inner net."""
    name, ports, _, body, _ = subcircuits[name.lower()]
    mapping = {port.lower(): net for port, net in zip(ports, nets)}
    lines = []
    for fields in body:
        if fields[0][0] not in "Xx":
            raise RewriteError(f"{name}: cannot flatten the line {' '.join(fields)}")
        device = f"{prefix}_{fields[0]}".lower() if prefix else fields[0]
        words, params = _split(fields[1:])
        if len(words) < 2:
            raise RewriteError(f"{name}: {fields[0]} has no nets or no model")
        model = words[-1]
        terminals = [_net(net, mapping, prefix) for net in words[:-1]]

        # Kit device
        if model.lower() not in subcircuits:
            if model.lower() not in KIT_MODELS:
                raise RewriteError(f"{name}: {fields[0]} instantiates {model}, which is neither "
                                   f"a subcircuit of the netlist nor a device of the kit")
            lines.append(" ".join([device, *terminals, model, *params]))
            continue

        # Instance
        _, inner_ports, tail, _, _ = subcircuits[model.lower()]
        path = outer + (name.lower(),)
        if model.lower() in path:
            raise RewriteError(f"{name}: {fields[0]} instantiates {model}, which contains it")
        if params or tail:
            raise RewriteError(f"{name}: {fields[0]} instantiates {model} with parameters, "
                               f"which flattening cannot carry")
        if len(terminals) != len(inner_ports):
            raise RewriteError(f"{name}: {fields[0]} joins {len(terminals)} nets to the "
                               f"{len(inner_ports)} ports of {model}")
        lines += _expand(subcircuits, model, terminals, device, path)
    return lines


def flatten(text, top):
    """The subcircuit TOP of TEXT as one flat subcircuit.

    Each instance of a subcircuit of TEXT gives way to that subcircuit's
    devices, nested instances included, with the instance's nets on its
    ports. The devices are named INSTANCE_DEVICE and the inner nets
    INSTANCE_NET, both in lower case (xr0c0_xm1, xr0c0_q), which names the
    cell nets as Magic's extraction does. Every device must be a kit device
    (tech.MODELS) or an instance of a subcircuit of TEXT.
    """
    subcircuits = _subcircuits(text)
    name, ports, _, _, _ = _top(subcircuits, top)
    lines = _expand(subcircuits, name, ports, "", ())
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"]) + "\n"


def flat_subckt(text, top):
    """The subcircuit TOP of TEXT as written when it instantiates none of
    TEXT's subcircuits (an extracted netlist), else flatten(TEXT, TOP)."""
    subcircuits = _subcircuits(text)
    _, _, _, body, lines = _top(subcircuits, top)
    for fields in body:
        words, _ = _split(fields[1:])
        if fields[0][0] in "Xx" and words and words[-1].lower() in subcircuits:
            return flatten(text, top)
    return "\n".join(lines) + "\n"
