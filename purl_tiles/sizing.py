import tomllib
from dataclasses import dataclass
from pathlib import Path

from purl_tiles import tech


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    w: float                  # um
    l: float                  # um

    @property
    def model(self):
        return tech.MODELS[self.type][0]

    @property
    def polarity(self):
        return tech.MODELS[self.type][1]

    @property
    def w_nm(self):
        return tech.nm(self.w)

    @property
    def l_nm(self):
        return tech.nm(self.l)


def read(path, devices, types=tech.DEVICE_TYPES):
    """Read a sizing file and return {name: Device} for the named devices.
    devices may map each name to its polarity ("n" or "p"), which is then checked.
    TYPES are the device types allowed: the bitcell's, or the periphery's."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: does not parse ({error})") from error
    return check(table, devices, str(path), types)


def check(table, devices, source="sizing", types=tech.DEVICE_TYPES):
    sized = {}
    for name in devices:
        if name not in table:
            raise SizingError(f"{source}: device {name} is missing")
        entry = table[name]
        if not isinstance(entry, dict):
            raise SizingError(f"{source}: device {name} is not a table of type, w and l")
        for key in ("type", "w", "l"):
            if key not in entry:
                raise SizingError(f"{source}: device {name} has no {key}")
        extra = sorted(set(entry) - {"type", "w", "l"})
        if extra:
            raise SizingError(f"{source}: device {name} has unknown keys {', '.join(extra)}")
        kind = entry["type"]
        if kind not in types:
            allowed = ", ".join(sorted(types))
            raise SizingError(f"{source}: device {name} has type {kind!r}, not one of {allowed}")
        _, polarity, w_min, l_min = types[kind]
        wanted = devices.get(name) if isinstance(devices, dict) else None
        if wanted is not None and wanted != polarity:
            raise SizingError(f"{source}: device {name} has type {kind}, which is not "
                              f"an {wanted}-channel device as its place in the cell needs")
        for key, minimum in (("w", w_min), ("l", l_min)):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizingError(f"{source}: device {name} {key} = {value!r} is not a number")
            if tech.nm(value) < minimum:
                raise SizingError(
                    f"{source}: device {name} {key} = {value} um is under the "
                    f"{kind} minimum of {tech.um(minimum):g} um")
            if abs(value * 1000 - round(value * 1000)) > 1e-6 or tech.nm(value) % 5:
                raise SizingError(
                    f"{source}: device {name} {key} = {value} um is off the 5 nm grid")
        sized[name] = Device(name, kind, float(entry["w"]), float(entry["l"]))
    unknown = sorted(set(table) - set(devices))
    if unknown:
        raise SizingError(f"{source}: unknown devices {', '.join(unknown)}")
    return sized
