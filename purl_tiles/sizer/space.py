from dataclasses import asdict, dataclass

from purl_tiles import sizing, tech
from purl_tiles.cells import bitcell_5t

LEFT_TYPES = ("nfet_01v8", "nfet_01v8_lvt")
STEP_NM = tech.GRID
# Ranges in nm
LEFT_WIDTH = (420, 840)       # M1 and M2; M4 follows at twice
LENGTH = (150, 350)           # every device
PULLUP_WIDTH = (420, 1200)    # M3 and M5


class SpaceError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Point:
    """One sizing of bitcell_5t, lengths and widths in nm."""
    left_type: str
    w_left: int
    l1: int
    l2: int
    l3: int
    l4: int
    l5: int
    w3: int
    w5: int

    def check(self):
        if self.left_type not in LEFT_TYPES:
            raise SpaceError(f"left column type {self.left_type!r} is not one of "
                             f"{', '.join(LEFT_TYPES)}")
        ranges = {"w_left": LEFT_WIDTH, "w3": PULLUP_WIDTH, "w5": PULLUP_WIDTH,
                  **{f"l{n}": LENGTH for n in range(1, 6)}}
        for name, (low, high) in ranges.items():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int):
                raise SpaceError(f"{name} = {value!r} is not a whole number of nm")
            if not low <= value <= high:
                raise SpaceError(f"{name} = {value} nm lies outside {low} to {high} nm")
            if value % STEP_NM:
                raise SpaceError(f"{name} = {value} nm is off the {STEP_NM} nm grid")
        return self

    def sizing(self):
        """{name: Device} as a sizing file would give it."""
        um = tech.um
        left = self.left_type
        table = {
            "M1": {"type": left, "w": um(self.w_left), "l": um(self.l1)},
            "M2": {"type": left, "w": um(self.w_left), "l": um(self.l2)},
            "M3": {"type": "pfet_01v8_hvt", "w": um(self.w3), "l": um(self.l3)},
            "M4": {"type": "nfet_01v8_lvt", "w": um(2 * self.w_left), "l": um(self.l4)},
            "M5": {"type": "pfet_01v8_hvt", "w": um(self.w5), "l": um(self.l5)},
        }
        table = {name: {key: round(value, 4) if isinstance(value, float) else value
                        for key, value in fields.items()} for name, fields in table.items()}
        return sizing.check(table, bitcell_5t.TOPOLOGY.polarities)

    def toml(self):
        lines = []
        for name, device in self.sizing().items():
            lines += [f"[{name}]", f'type = "{device.type}"', f"w = {device.w:g}",
                      f"l = {device.l:g}", ""]
        return "\n".join(lines)

    def devices(self):
        """(type, drawn finger width, length) of every device as drawn and as the
        schematic gives it: M4 is one device of twice the left width in the
        schematic and two fingers of the left width in the layout."""
        sized = self.sizing()
        points = {(d.type, d.w_nm, d.l_nm) for d in sized.values()}
        points.add(("nfet_01v8_lvt", self.w_left, self.l4))
        return sorted(points)

    def key(self):
        return "_".join([self.left_type.removeprefix("nfet_01v8").lstrip("_") or "svt",
                         *(str(getattr(self, name)) for name in
                           ("w_left", "l1", "l2", "l3", "l4", "l5", "w3", "w5"))])

    def as_dict(self):
        return asdict(self)


def from_sizing(sized):
    """The point of a {name: Device} sizing, which must keep the 5T's rules:
    M1 and M2 of one type and width, M4 lvt at twice their width, hvt pull-ups."""
    m1, m2, m3, m4, m5 = (sized[name] for name in ("M1", "M2", "M3", "M4", "M5"))
    if m1.type != m2.type or m1.w_nm != m2.w_nm:
        raise SpaceError("M1 and M2 must share a type and a width")
    if m4.type != "nfet_01v8_lvt" or m4.w_nm != 2 * m1.w_nm:
        raise SpaceError("M4 must be nfet_01v8_lvt at twice the width of M2")
    if m3.type != "pfet_01v8_hvt" or m5.type != "pfet_01v8_hvt":
        raise SpaceError("M3 and M5 must be pfet_01v8_hvt")
    return Point(m1.type, m1.w_nm, m1.l_nm, m2.l_nm, m3.l_nm, m4.l_nm, m5.l_nm,
                 m3.w_nm, m5.w_nm).check()


def geometry(point):
    """Tier 1: width and height in nm of the drawn cell, or SpaceError where
    the cell cannot be drawn."""
    try:
        g = bitcell_5t.geometry(point.sizing())
    except (ValueError, sizing.SizingError) as error:
        raise SpaceError(f"cannot be drawn: {error}") from error
    return g.width, g.height


def area_um2(point):
    width, height = geometry(point)
    return tech.um(width) * tech.um(height)
