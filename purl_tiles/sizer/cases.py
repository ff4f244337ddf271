import math
import tomllib
from pathlib import Path

from . import space

HEADER = "# A sizer case, written by python3 -m purl_tiles.sizer ({command})\n"
TIERS = {0: "refused by the geometry or the grid screen", 1: "geometry and grid screen",
         2: "nominal rows at five corners on the lumped column",
         3: "rows over mismatch copies", 4: "read after a write on the extracted 16-row column"}


class CaseError(ValueError):
    pass


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise CaseError(f"{value} cannot be written")
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise CaseError(f"{value!r} cannot be written")


def dumps(table, prefix=""):
    """TOML text of a table of scalars, lists and tables."""
    lines, tables = [], []
    for key, value in table.items():
        if isinstance(value, dict):
            tables.append((key, value))
        else:
            lines.append(f"{_quote(key)} = {_value(value)}")
    for key, value in tables:
        name = f"{prefix}.{_quote(key)}" if prefix else _quote(key)
        lines += ["", f"[{name}]", dumps(value, name).rstrip("\n")]
    return "\n".join(line for line in lines if line is not None) + "\n"


def _quote(key):
    key = str(key)
    return key if key.replace("_", "").replace("-", "").isalnum() else f'"{key}"'


def write(path, case, command):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(HEADER.format(command=command) + dumps(case))


def read(path):
    """A case as a table, with its point checked; CaseError if it is missing or garbled."""
    path = Path(path)
    try:
        case = tomllib.loads(path.read_text())
    except OSError as error:
        raise CaseError(f"{path}: cannot read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: does not parse ({error})") from error
    for key in ("trial", "tier", "point", "area_um2"):
        if key not in case:
            raise CaseError(f"{path}: no {key}")
    if case["tier"] not in TIERS:
        raise CaseError(f"{path}: tier {case['tier']!r} is not one of {sorted(TIERS)}")
    case["point"] = point_of(case["point"], path)
    return case


def point_of(table, source="case"):
    try:
        return space.Point(**table).check()
    except (TypeError, space.SpaceError) as error:
        raise CaseError(f"{source}: point {table}: {error}") from error


def read_all(folder):
    paths = sorted(Path(folder).glob("trial_*.toml"))
    if not paths:
        raise CaseError(f"{folder}: no case files")
    return [read(path) for path in paths]
